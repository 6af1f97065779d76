import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from ondrip import topology, wirecap
from ondrip.topology import TopologyError

CONFIG = Path("signoff") / "ondrip.toml"
NETLISTS = Path("build") / "extracted"
TABLES = Path("build") / "extract"
GDS = Path("build") / "gds"
LIMIT = 0.1  # fF, largest difference allowed between the nets of a mirror pair
FEMTO = 1e15
HAND_CELL, HAND_NET = "sabl_and2_1", "X"
HAND_COUPLING = ("OUT_F", "W")  # the largest part difference of the sense pair, net and neighbour

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
WIDTH = 96  # report line length

# PARTS OF A TOTAL
# Every capacitor on a net falls into exactly one part, by the net at its other end.
PARTS = ("clock", "sources", "between", "ground", "rest")
HEADINGS = {"clock": "CLK", "sources": "sources", "between": "other", "ground": "ground", "rest": "rest"}
ROLES = {"clock": "the clock", "sources": "a sense source", "between": "a net of the pair", "ground": "a supply"}
# Magic names a substrate without a label VSUBS (the kit's magicrc sets SUB), and 0 is SPICE ground.
SUBSTRATES = ("VSUBS", "0")

CSV_FIELDS = ("cell", "true_net", "false_net", "true_ff", "false_ff", "true_clock_ff", "false_clock_ff", "between_ff",
              "difference_ff", "difference_pct", "limit_ff", "result", "true_sources_ff", "false_sources_ff",
              "true_ground_ff", "false_ground_ff", "true_rest_ff", "false_rest_ff", "clock_difference_ff",
              "sources_difference_ff", "ground_difference_ff", "rest_difference_ff")


class ExtractError(Exception):
    pass


@dataclass
class Capacitance:
    cell: str
    path: Path
    couplings: dict  # net -> {other net: fF}

    def net(self, name):
        matches = [net for net in self.couplings if net.lower() == name.lower()]
        if not matches:
            raise ExtractError(f"{self.cell}: net {name} has no capacitor in {self.path}")
        return matches[0]

    def total(self, name):
        return sum(self.couplings[self.net(name)].values())

    def coupling(self, name, other):
        return self.couplings[self.net(name)].get(self.net(other), 0.0)


@dataclass
class PairRow:
    cell: str
    true_net: str
    false_net: str
    true_ff: float  # every capacitor on the net
    false_ff: float
    true_clock_ff: float  # to the clock
    false_clock_ff: float
    between_ff: float  # from one net of the pair to the other
    true_sources_ff: float  # to the sense sources that are not in the pair
    false_sources_ff: float
    true_ground_ff: float  # to the supplies and the substrate
    false_ground_ff: float
    true_rest_ff: float  # to every other net
    false_rest_ff: float
    limit_ff: float = None  # None for a pair that is only reported

    def parts(self, side):
        """Parts of the total of the true or the false net."""
        return {"clock": getattr(self, f"{side}_clock_ff"), "sources": getattr(self, f"{side}_sources_ff"),
                "between": self.between_ff, "ground": getattr(self, f"{side}_ground_ff"),
                "rest": getattr(self, f"{side}_rest_ff")}

    def part_differences(self):
        true_parts, false_parts = self.parts("true"), self.parts("false")
        return {part: true_parts[part] - false_parts[part] for part in PARTS}

    @property
    def difference_ff(self):
        return self.true_ff - self.false_ff

    @property
    def clock_difference_ff(self):
        return self.true_clock_ff - self.false_clock_ff

    @property
    def sources_difference_ff(self):
        return self.true_sources_ff - self.false_sources_ff

    @property
    def ground_difference_ff(self):
        return self.true_ground_ff - self.false_ground_ff

    @property
    def rest_difference_ff(self):
        return self.true_rest_ff - self.false_rest_ff

    @property
    def difference_pct(self):
        return 100 * self.difference_ff / max(self.true_ff, self.false_ff)

    @property
    def passed(self):
        return self.limit_ff is None or abs(self.difference_ff) < self.limit_ff

    @property
    def result(self):
        if self.limit_ff is None:
            return "reported"
        return "pass" if self.passed else "fail"


# NETLIST READER

def parse_value(text):
    """Return a SPICE value in farads, or None if the text is not one."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def _statements(path, cell):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractError(f"{cell}: no extracted netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"{cell}: cannot read {path}: {error}") from error

    # Continuation lines join the statement above, which keeps its own line number.
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ExtractError(f"{cell}: {path}:{number}: continuation with nothing to continue")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def read_netlist(path, cell):
    path = Path(path)
    couplings = {}
    subcircuits = []
    for number, words in _statements(path, cell):
        where = f"{cell}: {path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractError(f"{where}: .subckt without a name")
            subcircuits.append(words[1])
            continue
        if head[0] == "r":
            # Resistors would split a net into sub-nodes and its total would be lost.
            raise ExtractError(f"{where}: resistor {words[0]} in a netlist that must hold capacitors only")
        if head[0] != "c":
            continue

        if len(words) != 4:
            raise ExtractError(f"{where}: capacitor line needs a name, two nets and a value: {' '.join(words)}")
        _, first, second, text = words
        value = parse_value(text)
        if value is None:
            raise ExtractError(f"{where}: capacitor {words[0]} has a value that is not a number: {text}")
        if first == second:
            raise ExtractError(f"{where}: capacitor {words[0]} has both ends on {first}")
        for net, other in ((first, second), (second, first)):
            row = couplings.setdefault(net, {})
            row[other] = row.get(other, 0.0) + value * FEMTO

    if [name.lower() for name in subcircuits] != [cell.lower()]:
        found = ", ".join(subcircuits) or "none"
        raise ExtractError(f"{cell}: {path} must hold exactly the subcircuit {cell}, found {found}")
    if not couplings:
        raise ExtractError(f"{cell}: {path} holds no capacitor, as a schematic would")
    by_case = {}
    for net in couplings:
        if net.lower() in by_case:
            raise ExtractError(f"{cell}: {path} has nets {by_case[net.lower()]} and {net}, which differ only in case")
        by_case[net.lower()] = net
    return Capacitance(cell=cell, path=path, couplings=couplings)


# PAIR TABLE

def mirror_pairs(description):
    """Each pair of the cell with its limit, or None where the pair is only reported.

    The mirror pairs and the output rails are held, then the sources of the sense amplifier
    and the input rails follow without a limit.
    """
    held = [list(pair) for pair in description.mirror]
    held += [list(pair) for pair in description.outputs if list(pair) not in held]
    pairs = [(pair, LIMIT) for pair in held]
    if description.sense_sources:
        pairs.append((list(description.sense_sources), None))
    pairs += [(list(pair), None) for pair in description.inputs if list(pair) not in held]
    return pairs


def part_of_neighbour(capacitance, pair, clock, sources, supplies):
    """The part that each named neighbour of the pair falls into, by its name in lower case."""
    pair = [capacitance.net(net) for net in pair]
    named = [(net, "between") for net in pair] + [(clock, "clock")]
    named += [(net, "sources") for net in sources if capacitance.net(net) not in pair]
    named += [(net, "ground") for net in supplies]
    named += [(net, "ground") for net in SUBSTRATES
              if any(name.lower() == net.lower() for name in capacitance.couplings)]

    # A net named twice would be counted in two parts, so the sum would no longer be the total.
    kinds = {}
    for net, kind in named:
        key = capacitance.net(net).lower()
        if kinds.setdefault(key, kind) != kind:
            raise ExtractError(f"{capacitance.cell}: net {net} is both {ROLES[kinds[key]]} and {ROLES[kind]} "
                               f"for the pair {'/'.join(pair)}")
    return kinds


def split(capacitance, net, kinds):
    parts = dict.fromkeys(PARTS, 0.0)
    for other, value in capacitance.couplings[capacitance.net(net)].items():
        parts[kinds.get(other.lower(), "rest")] += value
    return parts


def pair_rows(capacitance, clock, pairs, sources, supplies):
    rows = []
    for (true_net, false_net), limit in pairs:
        kinds = part_of_neighbour(capacitance, (true_net, false_net), clock, sources, supplies)
        true_parts = split(capacitance, true_net, kinds)
        false_parts = split(capacitance, false_net, kinds)
        row = PairRow(
            cell=capacitance.cell,
            true_net=true_net,
            false_net=false_net,
            true_ff=capacitance.total(true_net),
            false_ff=capacitance.total(false_net),
            true_clock_ff=true_parts["clock"],
            false_clock_ff=false_parts["clock"],
            between_ff=true_parts["between"],
            true_sources_ff=true_parts["sources"],
            false_sources_ff=false_parts["sources"],
            true_ground_ff=true_parts["ground"],
            false_ground_ff=false_parts["ground"],
            true_rest_ff=true_parts["rest"],
            false_rest_ff=false_parts["rest"],
            limit_ff=limit,
        )
        if row.true_ff <= 0 or row.false_ff <= 0:
            raise ExtractError(f"{capacitance.cell}: nets {true_net} and {false_net} need a positive total, "
                               f"got {row.true_ff:.6f} and {row.false_ff:.6f} fF in {capacitance.path}")
        rows.append(row)
    return rows


def pair_table(capacitance, description):
    return pair_rows(capacitance, description.clock, mirror_pairs(description), description.sense_sources,
                     list(description.supplies.values()))


def format_table(rows):
    lines = [f"{'cell':<14} {'pair':<12} {'net':<10} {'total':>8} "
             + " ".join(f"{HEADINGS[part]:>8}" for part in PARTS) + f" {'diff %':>7} {'limit':>6}  result  (fF)"]
    for row in rows:
        start = f"{row.cell:<14} {row.true_net + '/' + row.false_net:<12}"
        for net, side, total in ((row.true_net, "true", row.true_ff), (row.false_net, "false", row.false_ff)):
            lines.append(f"{start} {net:<10} {total:>8.4f} "
                         + " ".join(f"{value:>8.4f}" for value in row.parts(side).values()))
        limit = "" if row.limit_ff is None else f"{row.limit_ff:g}"
        lines.append(
            f"{start} {'difference':<10} {row.difference_ff:>+8.4f} "
            + " ".join(f"{difference:>+8.4f}" for difference in row.part_differences().values())
            + f" {row.difference_pct:>+7.2f} {limit:>6}  {row.result if row.passed else 'FAIL'}"
        )
    return "\n".join(lines) + "\n"


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for row in rows:
            writer.writerow([
                row.cell, row.true_net, row.false_net,
                *(f"{value:.6f}" for value in (row.true_ff, row.false_ff, row.true_clock_ff, row.false_clock_ff,
                                               row.between_ff, row.difference_ff)),
                f"{row.difference_pct:.4f}", "" if row.limit_ff is None else f"{row.limit_ff:g}", row.result,
                *(f"{getattr(row, field):.6f}" for field in CSV_FIELDS[12:]),
            ])


# SIGNOFF

def signoff_extract(cell, root):
    netlist = root / NETLISTS / f"{cell}.spice"
    command = ["signoff", "extract", str(CONFIG), cell]

    # The old netlist goes first, so a run that writes nothing cannot leave it to be read as new.
    netlist.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError(f"{cell}: signoff is not on PATH") from None
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise ExtractError(f"{cell}: {' '.join(command)} exited with status {result.returncode}: {tail}")
    if not netlist.exists():
        raise ExtractError(f"{cell}: {' '.join(command)} did not write {netlist}")
    return netlist


def extract_cell(cell, root):
    try:
        description = topology.load(cell, root)
    except TopologyError as error:
        raise ExtractError(str(error)) from error
    if not description.outputs:
        raise ExtractError(f"{cell}: the topology file lists no dual-rail output")
    capacitance = read_netlist(signoff_extract(cell, root), cell)
    rows = pair_table(capacitance, description)
    write_csv(rows, root / TABLES / f"{cell}.csv")
    return description, capacitance, rows


# HAND CHECK

def hand_check(root, description, capacitance):
    kit = wirecap.read_tech(wirecap.tech_path())
    gds = root / GDS / f"{HAND_CELL}.gds"
    substrates = (description.supplies["pwell"], description.supplies["nwell"])
    return wirecap.compare(gds, capacitance, HAND_NET, substrates, kit, description.devices)


def hand_coupling_check(root, description, capacitance):
    kit = wirecap.read_tech(wirecap.tech_path())
    gds = root / GDS / f"{HAND_CELL}.gds"
    return wirecap.compare_coupling(gds, capacitance, *HAND_COUPLING, kit, description.devices)


def format_check(check):
    return (
        f"hand check {check.hand.cell} {check.hand.net}: "
        f"substrate {check.hand.substrate_af:.1f} aF against Magic {check.magic_substrate_af:.1f} aF "
        f"({100 * check.substrate_error:+.1f}%), "
        f"total {check.hand.total_af:.1f} aF against Magic {check.magic_total_af:.1f} aF "
        f"({100 * check.total_error:+.1f}%), "
        f"limit {100 * wirecap.TOLERANCE:.0f}%: {'pass' if check.passed else 'FAIL'}\n"
    )


def format_coupling(check):
    return (
        f"hand check {check.hand.cell} {check.hand.net} to {check.other}: "
        f"sidewall {check.hand_af:.1f} aF against Magic {check.magic_af:.1f} aF ({100 * check.error:+.1f}%), "
        f"limit {100 * wirecap.TOLERANCE:.0f}%: {'pass' if check.passed else 'FAIL'}\n"
    )


# REPORT

def _list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines + [""]


def _neighbour_rows(check, capacitance):
    hand = check.hand
    faced = {}
    for wiring in hand.wiring:
        for side in wiring.sides:
            if math.isinf(side.distance) or side.neighbour == hand.net:
                continue
            length, gap = faced.get(side.neighbour, (0.0, math.inf))
            faced[side.neighbour] = (length + side.length, min(gap, side.distance))

    magic = {}
    for net, value in capacitance.couplings[capacitance.net(hand.net)].items():
        if net.lower() not in [substrate.lower() for substrate in check.substrates]:
            magic[net] = value * 1000
    rows = []
    for net, (length, gap) in sorted(faced.items(), key=lambda item: -hand.sidewall_af[item[0]]):
        matched = next((name for name in magic if name.lower() == net.lower()), None)
        value = f"{magic.pop(matched):.1f}" if matched else ""
        rows.append([net, f"{length:.3f}", f"{gap:.3f}", f"{hand.sidewall_af[net]:.1f}", value])
    for net, value in sorted(magic.items(), key=lambda item: -item[1]):
        rows.append([net, "", "", "", f"{value:.1f}"])
    return rows


def _paragraph(text, bullet=False):
    # Literals are kept whole so that a command never breaks across lines.
    text = re.sub(r"``[^`]*``", lambda match: match.group(0).replace(" ", "\0"), text)
    if bullet:
        wrapped = textwrap.fill(text, WIDTH, initial_indent="- ", subsequent_indent="  ", break_on_hyphens=False)
    else:
        wrapped = textwrap.fill(text, WIDTH, break_on_hyphens=False) + "\n"
    return wrapped.replace("\0", " ").split("\n")


def _coupling_rows(check):
    rows = []
    for wiring in check.hand.wiring:
        figures = check.hand.kit.layers[wiring.layer]
        faced = [side for side in wiring.sides if side.neighbour.lower() == check.other.lower()]
        if not faced:
            continue
        sidewall = sum(figures.sidewall * side.length / (side.distance + figures.offset) for side in faced)
        rows.append([wiring.layer, f"{sum(side.length for side in faced):.3f}",
                     f"{min(side.distance for side in faced):.3f}", f"{sidewall:.1f}"])
    return rows


def report_text(rows, description, check, coupling, capacitance, command, commit):
    hand = check.hand
    cells = list(dict.fromkeys(row.cell for row in rows))
    substrates = " and ".join(check.substrates)
    tolerance = f"{100 * wirecap.TOLERANCE:.0f}%"

    lines = ["Pair capacitance", "================", ""]
    lines += _paragraph(f"This file is generated by ``{' '.join(command)}`` on commit {commit} from the built layout, "
                        "so changes go into the generator.")
    lines += _paragraph(
        "Exactly one net of each mirror pair of a SABL cell switches in every cycle, so the two nets must carry "
        "the same capacitance. Each cell is extracted with ``signoff extract signoff/ondrip.toml CELL``, which "
        "runs Magic on the drawn layout with the kit's nominal wire capacitance and writes a flat netlist of "
        "capacitors between pairs of nets. The capacitance of a net is the sum of every capacitor on it. The "
        "difference is the true net less the false net, and its percentage is taken of the larger net."
    )
    lines += _paragraph(
        "The pairs come from the topology file. The mirror pairs (the sense nodes and the output rails) and "
        f"every output pair must differ by less than {LIMIT:g} fF. The sources of the sense amplifier and the "
        "input rails are reported without a limit. The limit applies to the total. The CLK part counts about "
        "twice in the energy, because CLK swings against the net, so the parts show where a pair within the "
        "limit can still differ in energy."
    )
    sources = " and ".join(description.sense_sources)
    supplies = ", ".join(description.supplies.values())
    lines += ["Parts of a total", "----------------", ""]
    lines += _paragraph(
        "The total of each net is split by the net at the other end of each capacitor, so the parts add up to "
        "the total and the difference of the parts adds up to the difference of the totals.")
    lines += _list_table(
        ["part", "capacitors to"],
        [
            ["CLK", f"the clock net ({description.clock})"],
            ["sources", f"the sources of the sense amplifier ({sources}), except a net of the pair itself"],
            ["other", "the other net of the pair, one capacitor counted on both nets, so its difference is "
                      "always zero"],
            ["ground", f"the supplies ({supplies}) and the substrate"],
            ["rest", "every other net (the rails of the other pairs and the inner nets of the pull-down network)"],
        ],
    )
    lines += _paragraph(
        f"For the pair {sources} the sources part holds nothing, and their coupling to each other is in the "
        "other part. Magic names the substrate node after the label on the p-well, which is "
        f"{description.supplies['pwell']}. A substrate without a label would come out as {SUBSTRATES[0]} "
        f"(the kit's magicrc sets this name), so a net named {SUBSTRATES[0]} or {SUBSTRATES[1]} is counted as "
        "ground too. A supply, the clock or a sense source that has no capacitor in the netlist fails the "
        "extraction, as does a net that would fall into two parts."
    )
    lines += ["Pairs", "-----", ""]
    table = []
    for row in rows:
        pair = f"{row.true_net}/{row.false_net}"
        for net, side, total in ((row.true_net, "true", row.true_ff), (row.false_net, "false", row.false_ff)):
            table.append([row.cell, pair, net, f"{total:.4f}", *(f"{value:.4f}" for value in row.parts(side).values()),
                          "", "", ""])
        table.append([row.cell, pair, "difference", f"{row.difference_ff:+.4f}",
                      *(f"{difference:+.4f}" for difference in row.part_differences().values()),
                      f"{row.difference_pct:+.2f}", "" if row.limit_ff is None else f"{row.limit_ff:g}", row.result])
    lines += _list_table(
        ["cell", "pair", "net", "total (fF)", *(f"{HEADINGS[part]} (fF)" for part in PARTS), "difference (%)",
         "limit (fF)", "result"],
        table,
    )

    # HAND CALCULATION
    lines += ["Hand calculation", "----------------", ""]
    lines += _paragraph(
        f"Two entries of the table for {hand.cell} are checked against a hand calculation from the wire "
        "capacitance figures of the kit's Magic technology file (extract section, style "
        f"{wirecap.STYLE}, nominal variant): C of {hand.net}, and the coupling of {coupling.hand.net} to "
        f"{coupling.other}. A net without a label in the layout is named here by the lower left corner of its "
        "shapes, except for a gate net that the topology places alone on the devices of a labelled net (the "
        "sense nodes are the gates of the output inverters). Magic's netlist names every net after the schematic."
    )
    lines += [f"C of {hand.net}", "~" * len(f"C of {hand.net}"), ""]
    used = [wiring.layer for wiring in hand.wiring]
    lines += _paragraph(f"{hand.net} is drawn on {' and '.join(used)} alone, with these figures:")
    lines += _list_table(
        ["layer", "area (aF/um2)", "perimeter (aF/um)", "sidewall (aF)", "sidewall offset (um)", "height (um)"],
        [[name, f"{item.area:g}", f"{item.perimeter:g}", f"{item.sidewall:g}", f"{item.offset:g}", f"{item.height:g}"]
         for name, item in hand.kit.layers.items() if name in used],
    )
    lines += _paragraph("The hand figure has four parts.")
    lines += _paragraph("Area. The wiring outside diffusion and poly (for met1, also outside li1), times the area "
                        "figure.", bullet=True)
    lines += _paragraph("Open edges. Every edge that no shape on the same layer faces within the side halo of "
                        f"{hand.kit.halo:g} um, times the perimeter figure.", bullet=True)
    lines += _paragraph("Gap fringe. An edge faced by another shape at a distance d keeps the share 2/pi atan(d/h) "
                        "of its perimeter figure. This is the part of the fringe field of a line at height h that "
                        "lands on the substrate within d.", bullet=True)
    lines += _paragraph("Sidewall. The sidewall figure times L / (d + offset), to the net across the gap.", bullet=True)
    lines += [""]
    lines += _list_table(
        ["layer", "area (um2)", "over diffusion or poly (um2)", "perimeter (um)", "open edges (um)"],
        [[wiring.layer, f"{wiring.area:.4f}", f"{wiring.covered:.4f}", f"{wiring.perimeter:.3f}",
          f"{sum(side.length for side in wiring.sides if math.isinf(side.distance)):.3f}"] for wiring in hand.wiring],
    )
    lines += _paragraph(f"The nets beside {hand.net} on its own layers, and every other net that Magic couples to it:")
    lines += _list_table(
        ["net", "faced length (um)", "nearest gap (um)", "hand sidewall (aF)", "Magic (aF)"],
        _neighbour_rows(check, capacitance),
    )
    lines += _list_table(
        ["part", "hand (aF)", "Magic (aF)", "hand against Magic"],
        [
            ["area", f"{hand.area_af:.1f}", "", ""],
            ["open edges", f"{hand.open_af:.1f}", "", ""],
            ["gap fringe", f"{hand.gap_af:.1f}", "", ""],
            [f"substrate and wells ({substrates})", f"{hand.substrate_af:.1f}", f"{check.magic_substrate_af:.1f}",
             f"{100 * check.substrate_error:+.1f}%"],
            ["other nets", f"{sum(hand.sidewall_af.values()):.1f}",
             f"{check.magic_total_af - check.magic_substrate_af:.1f}", ""],
            ["total", f"{hand.total_af:.1f}", f"{check.magic_total_af:.1f}", f"{100 * check.total_error:+.1f}%"],
        ],
    )
    lines += _paragraph(
        f"The substrate part and the total must each agree with Magic within {tolerance}, and "
        f"{'both do' if check.passed else 'they do not'}. The substrate part is the cleaner comparison, because "
        f"it rests on the area and perimeter figures alone. It is compared as the sum of {substrates}, because "
        "the share of a fringe that lands on the n-well rather than the substrate depends on how far the well "
        "reaches past the edge."
    )
    lines += _paragraph(
        "The hand figure counts wiring against wiring of the same layer and against the substrate only. Magic "
        "also counts the fringe from the edges of the net onto poly, diffusion and met1 of other nets nearby, "
        "which pulls the hand total below Magic's. Magic also spreads the fringe further than the line-charge "
        "share, so less of a faced edge reaches the substrate, and part of an open edge lands on diffusion or "
        "poly instead. Both pull the hand substrate figure above Magic's."
    )

    title = f"Coupling of {coupling.hand.net} to {coupling.other}"
    lines += [title, "~" * len(title), ""]
    lines += _paragraph(
        f"The hand figure is the sidewall figure times L / (d + offset), summed over every edge of "
        f"{coupling.hand.net} that faces {coupling.other} across a gap d on the same layer, within the side halo."
    )
    lines += _list_table(["layer", "faced length (um)", "nearest gap (um)", "hand sidewall (aF)"],
                         _coupling_rows(coupling))
    net, other = coupling.hand.net, coupling.other
    entries = [[f"{net} to {other}", f"{coupling.hand_af:.1f}", f"{coupling.magic_af:.1f}", f"{100 * coupling.error:+.1f}%"]]
    twin = next((row.false_net if row.true_net == net else row.true_net for row in rows
                 if row.cell == capacitance.cell and net in (row.true_net, row.false_net)), None)
    if twin:
        swapped = 1000 * capacitance.coupling(twin, other)
        entries.append([f"{twin} to {other}, as a swapped pair would print it", "", f"{swapped:.1f}",
                        f"{100 * (coupling.hand_af / swapped - 1):+.1f}%" if swapped > 0 else ""])
    lines += _list_table(["entry", "hand (aF)", "Magic (aF)", "hand against Magic"], entries)
    lines += _paragraph(
        f"The hand figure must agree with Magic within {tolerance}, which a factor of 2 cannot, and "
        f"{'it does' if coupling.passed else 'it does not'}. It leaves out the fringe from the edges of one layer "
        "onto the other and any coupling through poly, which pull it below Magic's."
    )

    # RUN
    lines += ["Run", "---", ""]
    for cell in cells:
        lines += _paragraph(f"``signoff extract signoff/ondrip.toml {cell}``, read from "
                            f"``{NETLISTS.as_posix()}/{cell}.spice``.", bullet=True)
    lines += _paragraph(f"The shapes of {hand.net} and {coupling.hand.net} from ``{GDS.as_posix()}/{hand.cell}.gds``, "
                        "traced by ``ondrip.layout.connect``.", bullet=True)
    lines += _paragraph(f"The kit figures from ``$PDK_ROOT/{wirecap.TECH.as_posix()}``.", bullet=True)
    return "\n".join(lines) + "\n"


def write_report(path, rows, description, check, coupling, capacitance, command, commit):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(rows, description, check, coupling, capacitance, command, commit))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ondrip.extract",
        description="Extract cells with signoff and write the capacitance tables of their mirror pairs.",
    )
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--report", type=Path, help="write the pair capacitance report (reStructuredText)")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root")
    parser.add_argument("--keep-going", action="store_true",
                        help="exit 0 when a pair misses its limit, since signoff's pair rows judge it; "
                             "a netlist that cannot be read still fails")
    arguments = parser.parse_args(argv)

    status = 0
    failed = False
    tables = []
    reference = None
    for cell in arguments.cells:
        try:
            description, capacitance, rows = extract_cell(cell, arguments.root)
        except ExtractError as error:
            sys.stderr.write(f"extract {cell}: FAIL, {error}\n")
            failed = True
            continue
        sys.stdout.write(format_table(rows))
        tables.extend(rows)
        if not all(row.passed for row in rows) and not arguments.keep_going:
            status = 1
        if cell == HAND_CELL:
            reference = (description, capacitance)

    if failed:
        return 1
    if arguments.report is None:
        return status
    if reference is None:
        sys.stderr.write(f"extract: FAIL, the report needs {HAND_CELL}, which carries the hand calculation\n")
        return 1
    try:
        check = hand_check(arguments.root, *reference)
        coupling = hand_coupling_check(arguments.root, *reference)
    except (wirecap.WireCapError, ExtractError) as error:
        sys.stderr.write(f"extract: FAIL, hand check of {HAND_CELL}: {error}\n")
        return 1
    sys.stdout.write(format_check(check))
    sys.stdout.write(format_coupling(coupling))
    if not check.passed or not coupling.passed:
        status = 1

    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=arguments.root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        sys.stderr.write(f"extract: FAIL, cannot name the commit of the report: {error}\n")
        return 1
    command = ["python", "-m", "ondrip.extract", *arguments.cells, "--report", arguments.report.as_posix()]
    write_report(arguments.report, tables, reference[0], check, coupling, reference[1], command, commit)
    return status


if __name__ == "__main__":
    sys.exit(main())
