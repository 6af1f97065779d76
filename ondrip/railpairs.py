import argparse
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from ondrip import blockpower, blocktiming, second_opinion, spef, topology
from ondrip.blocktiming import TimingError

ROOT = Path(__file__).resolve().parents[1]
# The hand estimate uses one figure per um for each layer, with no width, spacing or neighbour,
# so it is held to a band that a factor of 2 leaves in either direction.
HAND_BAND = (0.7, 1.4)
WIRE_LINE = re.compile(r"Net (\S+) detailed route wire length: ([\d.]+)um")
LAYER_LINE = re.compile(r"^\s*Layer (\S+) :\s*([\d.]+)um$")
LAYER_RC = re.compile(r"set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)")


@dataclass
class Rail:
    net: str
    wire_ff: float
    pins_ff: float
    ports: list

    @property
    def total_ff(self):
        return self.wire_ff + self.pins_ff


@dataclass
class Pair:
    true: Rail
    false: Rail
    where: str  # instance pins that make the two nets a pair

    @property
    def difference_ff(self):
        return self.true.total_ff - self.false.total_ff

    @property
    def wire_difference_ff(self):
        return self.true.wire_ff - self.false.wire_ff


def rail_pairs(cells):
    """Pin pairs of each project cell, true rail first, from the topology files."""
    pairs = {}
    for name in cells:
        cell = topology.load(name, ROOT)
        pairs[name] = [tuple(pair) for pair in cell.inputs + cell.outputs]
    return pairs


def find_pairs(nets, pin_pairs, pin_capacitance):
    """Every pair of rail nets that meets at the pins of one project cell, with its capacitances in fF."""
    net_of = {}
    cell_of = {}
    for net in nets.values():
        for instance, pin, _ in net.pins:
            net_of[(instance, pin)] = net.name
        cell_of.update(net.cells)

    def rail(name):
        net = nets[name]
        pins = sum(pin_capacitance(cell_of[instance], pin) for instance, pin, kind in net.pins if kind == "I")
        return Rail(name, net.total_ff, pins, list(net.ports))

    pairs, partner = [], {}
    for instance in sorted(cell_of):
        cell = cell_of[instance]
        if cell not in pin_pairs:
            continue
        for true_pin, false_pin in pin_pairs[cell]:
            ends = [net_of.get((instance, pin)) for pin in (true_pin, false_pin)]
            if None in ends:
                raise TimingError(f"{instance} ({cell}) has no net on {true_pin if ends[0] is None else false_pin}")
            true_net, false_net = ends
            if true_net == false_net:
                raise TimingError(f"{instance} has {true_pin} and {false_pin} on the same net {true_net}")
            for net, other in ((true_net, false_net), (false_net, true_net)):
                if partner.setdefault(net, other) != other:
                    raise TimingError(f"net {net} pairs with {partner[net]} at one cell and {other} at {instance}")
            if any(pair.true.net == true_net for pair in pairs):
                continue
            if any(pair.true.net == false_net for pair in pairs):
                raise TimingError(f"{instance} swaps the rails {true_net} and {false_net}")
            pairs.append(Pair(rail(true_net), rail(false_net), f"{instance}/{true_pin} {false_pin}"))
    if not pairs:
        raise TimingError("no rail pair found in the SPEF")
    return pairs


def largest(pairs):
    return max(pairs, key=lambda pair: abs(pair.difference_ff))


# HAND ESTIMATE

def layer_capacitance(path):
    """Capacitance per um of each routing layer in fF, from the platform's set_layer_rc lines in pF/um."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LAYER_RC.search(line)
        if match:
            found[match.group(1)] = float(match.group(2)) * 1e3
    if not found:
        raise TimingError(f"{path} has no set_layer_rc -capacitance line")
    return found


def parse_wire_length(text, net):
    """Routed length of each layer of one net, in um, from report_wire_length -detailed_route -verbose."""
    layers, total, inside = {}, None, False
    for line in text.splitlines():
        match = WIRE_LINE.search(line)
        if match:
            inside = match.group(1) == net
            if inside:
                total = float(match.group(2))
            continue
        match = LAYER_LINE.match(line)
        if match and inside:
            layers[match.group(1)] = layers.get(match.group(1), 0.0) + float(match.group(2))
    if total is None:
        raise TimingError(f"no detailed route wire length of {net}")
    if not layers or abs(sum(layers.values()) - total) > 0.02 + 1e-3 * total:
        raise TimingError(f"the layers of {net} do not add to its length {total} um")
    return layers


def wire_length(odb, net, timeout=300):
    script = f"read_db {{{Path(odb).resolve()}}}\nreport_wire_length -net {{{net}}} -detailed_route -verbose\n"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=script,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise TimingError("openroad is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise TimingError(f"openroad ran past {timeout} s") from error
    if result.returncode:
        raise TimingError(f"openroad exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_wire_length(result.stdout, net)


def hand_estimate(layers, per_um):
    missing = [layer for layer in layers if layer not in per_um]
    if missing:
        raise TimingError(f"no capacitance per um for {', '.join(missing)}")
    return sum(length * per_um[layer] for layer, length in layers.items())


def hand_agrees(ratio):
    return HAND_BAND[0] <= ratio <= HAND_BAND[1]


# REPORT

def _paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def write_report(path, pairs, run, hand):
    lines = ["Routed rail pairs", "=================", ""]
    lines += _paragraph(f"This file is generated by ``python -m ondrip.railpairs`` from {run}, so the figures "
                        "are that run's.")
    lines += _paragraph("Every pair of nets that meets the true and false pins of one project cell is listed, "
                        "ports included. The wire is the net's total in the flow's SPEF (OpenRCX, ground and "
                        "coupling capacitors), and the pins are the Liberty capacitance at tt of every cell input "
                        "on the net. The load that the SDC sets on an output port is not counted. The difference "
                        "is the true rail's total less the false rail's.")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - true rail",
        "     - false rail",
        "     - wire true (fF)",
        "     - wire false (fF)",
        "     - pins true (fF)",
        "     - pins false (fF)",
        "     - difference (fF)",
    ]
    for pair in pairs:
        lines += [
            f"   * - {pair.true.net}",
            f"     - {pair.false.net}",
            f"     - {pair.true.wire_ff:.3f}",
            f"     - {pair.false.wire_ff:.3f}",
            f"     - {pair.true.pins_ff:.3f}",
            f"     - {pair.false.pins_ff:.3f}",
            f"     - {pair.difference_ff:.3f}",
        ]
    worst = largest(pairs)
    lines += [""]
    lines += _paragraph(f"The largest difference is {worst.difference_ff:.3f} fF, on {worst.true.net} and "
                        f"{worst.false.net}.")
    lines += ["Hand estimate", "-------------", ""]
    routes = ", ".join(f"{layer} for {length:.2f} um" for layer, length in sorted(hand["layers"].items()))
    lines += _paragraph(
        f"The longest rail, {hand['net']}, is routed on {routes} (report_wire_length on the final odb). At the "
        f"platform's capacitance per um of each layer (setRC.tcl of sky130hd) the wire holds "
        f"{hand['estimate_ff']:.3f} fF against {hand['spef_ff']:.3f} fF in the SPEF, a ratio of {hand['ratio']:.3f} "
        f"(band {HAND_BAND[0]} to {HAND_BAND[1]}). With its {hand['pins_ff']:.3f} fF of pins the totals are "
        f"{hand['estimate_ff'] + hand['pins_ff']:.3f} and {hand['spef_ff'] + hand['pins_ff']:.3f} fF.")
    Path(path).write_text("\n".join(lines[:-1]) + "\n")


def run_name(results):
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an unknown commit"
    return f"the flow results in ``{results}`` of ``make block`` on commit {commit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.railpairs")
    parser.add_argument("--results", required=True, type=Path, help="flow results folder of the block")
    parser.add_argument("--report", required=True, type=Path)
    parser.add_argument("--cells", nargs="+", default=list(blockpower.CELLS))
    parser.add_argument("--run", help="the run to name in the report, by default the flow results and this commit")
    parser.add_argument("--platform", type=Path, help="the flow's sky130hd platform, by default under $FLOW_HOME")
    args = parser.parse_args(argv)
    if args.platform is None:
        if not os.environ.get("FLOW_HOME"):
            print("railpairs: FLOW_HOME is not set and no --platform is given", file=sys.stderr)
            return 1
        args.platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd"

    try:
        nets = spef.read(args.results / "6_final.spef")
        project_libs, _ = blocktiming.corner_libraries("tt")
        library = second_opinion.read_library(project_libs[0])

        def pin_capacitance(cell, pin):
            return 1e3 * blockpower.pin_capacitance(library, cell, pin)

        pairs = find_pairs(nets, rail_pairs(args.cells), pin_capacitance)
        longest = max((rail for pair in pairs for rail in (pair.true, pair.false)), key=lambda rail: rail.wire_ff)
        layers = wire_length(args.results / "6_final.odb", longest.net)
        estimate = hand_estimate(layers, layer_capacitance(args.platform / "setRC.tcl"))
    except (TimingError, spef.SpefError, second_opinion.SecondOpinionError, topology.TopologyError, OSError) as error:
        print(f"railpairs: {error}", file=sys.stderr)
        return 1

    hand = {"net": longest.net, "layers": layers, "estimate_ff": estimate, "spef_ff": longest.wire_ff,
            "pins_ff": longest.pins_ff, "ratio": estimate / longest.wire_ff}
    write_report(args.report, pairs, args.run or run_name(args.results), hand)
    worst = largest(pairs)
    print(f"railpairs: {len(pairs)} pairs, largest difference {worst.difference_ff:.3f} fF on "
          f"{worst.true.net}/{worst.false.net}; hand estimate of {longest.net} {estimate:.3f} fF against "
          f"{longest.wire_ff:.3f} fF in the SPEF (ratio {hand['ratio']:.3f})")
    if not hand_agrees(hand["ratio"]):
        print(f"railpairs: the hand estimate is outside {HAND_BAND[0]} to {HAND_BAND[1]} of the SPEF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
