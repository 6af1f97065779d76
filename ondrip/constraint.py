import math
import time as clock_time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ondrip import balance, characterise, spice
from ondrip.characterise import CharacteriseError, Source

# TEMPLATE
# The kit's vio_3_3_1: CLK transition on index_1, the constrained rail's on index_2.
TEMPLATE = "vio_3_3_1"
TEMPLATE_SLEWS = (0.01, 0.5, 1.5)  # ns, 20-80%
TIMING_TYPES = {"rise": "setup_falling", "fall": "setup_rising"}
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

# SCAN
# About a fifth of the 0.3 fJ that 1% NED is worth in sabl_and2_1.
BOUND = 0.1  # fJ
# A scan starts on the coarsest grid and takes the next finer one while its first point already
# fails, so that the step never exceeds the window. A late fall of A moves the energy by 5 to
# 10 fJ/ns, one of B by under 0.1 fJ/ns, and a late rise of A_N at slow slews stays within 0.1 fJ for
# up to about 1.4 ns.
GRIDS = (0.16, 0.04, 0.01, 0.0025)  # ns between arrivals
# A round adds as many grid points to an open scan as it has passed so far, up to BATCH.
BATCH = 4
CHAIN_CYCLES = 60  # longest transient, since ngspice refuses an alter line of about 15000 characters

# SIMULATION
# The bench's reltol with a looser step limit than its 5 ps. At reltol 1e-4 two of the eight scans of
# one template point at ss ended one 80 ps step away from a run with the bench's options.
STEP_LIMIT = 0.02  # ns
OPTIONS = "method=gear reltol=3e-5 chgtol=1e-16 abstol=1e-12"
START = 1.0  # ns


class ConstraintError(CharacteriseError):
    pass


# PICKING

def deviations(reference, measured):
    """Energy of every measured cycle less that of the same cycle at the bench's timing, in fJ."""
    if set(reference) != set(measured):
        raise ConstraintError(f"the measured cycles {sorted(measured)} are not those of the reference {sorted(reference)}")
    found = {}
    for key, value in measured.items():
        values = (float(value), float(reference[key]))
        if not all(math.isfinite(item) for item in values):
            raise ConstraintError(f"cycle {key} has an energy that is not finite: {values}")
        found[key] = values[0] - values[1]
    if not found:
        raise ConstraintError("no measured cycle")
    return found


def first_failure(points, bound=BOUND):
    """Grid step (from 1) of the first point whose worst cycle moves by more than the bound, else None.

    points lists, for the steps 1, 2, ... in order, each cycle's energy less its reference. A point
    after the first failure is never looked at, because the energy moves both ways with arrival.
    """
    for step, moved in enumerate(points, start=1):
        values = [float(value) for value in moved]
        if not values:
            raise ConstraintError(f"grid step {step} has no measured cycle")
        if not all(math.isfinite(value) for value in values):
            raise ConstraintError(f"grid step {step} has a deviation that is not finite: {values}")
        if max(abs(value) for value in values) > bound:
            return step
    return None


def last_good(points, grid, bound=BOUND, complete=True):
    """Grid step of the latest arrival that keeps every cycle within the bound.

    With complete, points reaches the end of the scanned range, so a scan with no failure raises.
    A failure at the first step leaves no arrival past the bench's own and raises too.
    """
    failed = first_failure(points, bound)
    if failed == 1:
        raise ConstraintError(f"the first grid point, {grid * 1e3:g} ps after the bench's timing, already moves "
                              f"a cycle by more than {bound:g} fJ, so no scanned arrival passes")
    if failed is None:
        if complete:
            raise ConstraintError(f"no grid point up to the end of the range ({len(points)} steps) moves a cycle "
                                  f"by more than {bound:g} fJ, so the window's end was not found")
        return None
    return failed - 1


# TIMING

@dataclass(frozen=True)
class Scan:
    kind: str  # rise: setup_falling, fall: setup_rising
    rail: str
    clock_slew: float  # ns, 20-80%
    rail_slew: float
    grid: float = GRIDS[0]  # ns
    stretch: float = 0.0  # ns added to both CLK phases, for the phase study only

    @property
    def clock_ramp(self):
        return self.clock_slew * characterise.RAMP

    @property
    def rail_ramp(self):
        return self.rail_slew * characterise.RAMP

    @property
    def high(self):
        """CLK 50% rise to 50% fall; the flat top stays the bench's at every slew."""
        return balance.HIGH + self.stretch - balance.CLOCK_SLEW * characterise.RAMP + self.clock_ramp

    @property
    def low(self):
        return balance.LOW + self.stretch - balance.CLOCK_SLEW * characterise.RAMP + self.clock_ramp


def bench_edges(result, clock_slew):
    """Driver edges at the bench's load and the given CLK slew, from this characterisation's CLK tables.

    The slew axis is interpolated linearly, since 0.5 ns lies between two points of the delay grid.
    """
    slews = list(result["slews"])
    if not slews[0] <= clock_slew <= slews[-1]:
        raise ConstraintError(f"CLK slew {clock_slew} ns lies outside the delay tables")
    upper = next(index for index, value in enumerate(slews) if value >= clock_slew - 1e-12)
    lower = max(upper - 1, 0)
    share = 0.0 if upper == lower else (clock_slew - slews[lower]) / (slews[upper] - slews[lower])
    column = characterise.LOADS.index(balance.LOAD)

    def value(table):
        return (1 - share) * table[lower][column] + share * table[upper][column]

    edges = {}
    for rail in ("X", "X_N"):
        arcs = result["clock_arcs"][rail]
        edges[rail] = balance.Edges(value(arcs["delay_rise"]), value(arcs["slew_rise"]) * characterise.RAMP,
                                    value(arcs["delay_fall"]), value(arcs["slew_fall"]) * characterise.RAMP)
    return edges


def moved_edge(scan, edge):
    """50% time of the constrained edge at the bench's timing, and the latest the range allows.

    Times count from the 50% point of the CLK rise. A late rise may go up to the CLK fall and must
    end before the rail's own fall starts. A late fall may go on into the next evaluation, up to the
    time at which the rail would rise again, because the cycle after it leaves the rail low.
    """
    if scan.kind == "rise":
        bench = edge.rise_delay
        latest = min(scan.high, scan.high + edge.fall_delay - edge.fall_ramp / 2 - scan.rail_ramp / 2)
    else:
        bench = scan.high + edge.fall_delay
        latest = scan.high + scan.low + edge.rise_delay
    return bench, latest


def steps_in_range(scan, edge):
    bench, latest = moved_edge(scan, edge)
    return int(math.floor((latest - bench) / scan.grid + 1e-9))


def constraint_value(scan, edge, step):
    """Rise: time from the rail's 50% to the CLK fall's 50%. Fall: to the next CLK rise's 50%."""
    bench, _ = moved_edge(scan, edge)
    arrival = bench + step * scan.grid
    end = scan.high if scan.kind == "rise" else scan.high + scan.low
    return end - arrival


# STIMULUS

def complement(vector, cell):
    flipped = {}
    for true_rail, false_rail in cell.inputs:
        flipped[true_rail], flipped[false_rail] = vector[false_rail], vector[true_rail]
    return flipped


def unit_cycles(cell, scan):
    """Each vector that moves the rail, after the vector that flips every pair.

    For a late fall the flipped vector of the last moved one follows, because the fall spills into it.
    """
    moving = [index for index, vector in enumerate(characterise.vectors(cell)) if vector[scan.rail]]
    vectors = list(characterise.vectors(cell))
    cycles = []
    for index in moving:
        cycles += [("before", vectors.index(complement(vectors[index], cell))), ("moved", index)]
    if scan.kind == "fall":
        cycles.append(("after", vectors.index(complement(vectors[moving[-1]], cell))))
    return cycles


@dataclass
class Slot:
    scan: Scan
    step: int
    role: str
    vector: int
    start: float  # ns, CLK starts to rise
    fall: float  # ns, CLK starts to fall
    end: float  # ns, the next rise starts


def chain(cell, units, edges, start=START):
    """Sources and cycles of one transient; units are (scan, grid step), edges the bench's by CLK slew and input rail."""
    vectors = list(characterise.vectors(cell))
    sources = {port: Source(0) for port in characterise.driven(cell)}
    slots = []
    time = start
    for scan, step in units:
        ramp = scan.clock_ramp
        for role, index in unit_cycles(cell, scan):
            fall, end = time + scan.high, time + scan.high + scan.low
            sources[cell.clock].move(time, 1, ramp)
            sources[cell.clock].move(fall, 0, ramp)
            rise_middle, fall_middle = time + ramp / 2, fall + ramp / 2
            for rail, level in vectors[index].items():
                if not level:
                    continue
                edge = edges[scan.clock_slew][rail]
                up, up_ramp = rise_middle + edge.rise_delay, edge.rise_ramp
                down, down_ramp = fall_middle + edge.fall_delay, edge.fall_ramp
                if rail == scan.rail:
                    shift = step * scan.grid if role == "moved" else 0.0
                    if scan.kind == "rise":
                        up, up_ramp = up + shift, scan.rail_ramp
                    else:
                        down, down_ramp = down + shift, scan.rail_ramp
                sources[rail].move(up - up_ramp / 2, 1, up_ramp)
                sources[rail].move(down - down_ramp / 2, 0, down_ramp)
            slots.append(Slot(scan, step, role, index, time, fall, end))
            time = end
    return sources, slots


def split(units, cell):
    """Consecutive runs of units, each within the longest transient."""
    groups, current, cycles = [], [], 0
    for unit in units:
        count = len(unit_cycles(cell, unit[0]))
        if current and cycles + count > CHAIN_CYCLES:
            groups.append(current)
            current, cycles = [], 0
        current.append(unit)
        cycles += count
    if current:
        groups.append(current)
    return groups


# SESSION

def deck(cell, corner, netlist):
    load = balance.LOAD
    lines = [f"constraint scan of {cell.name} at {corner.name}", spice.header(corner).rstrip(),
             f".include {Path(netlist).resolve()}", "", characterise.instance(cell, "xdut", "vpwr"),
             f"vpwr vpwr 0 {corner.vdd:g}"]
    for port in characterise.driven(cell):
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl 0 0 1 0")
    for rail in characterise.output_rails(cell):
        lines.append(f"c{rail.lower()} {rail.lower()} 0 {load * 1e-12:.6g}")
    lines += ["", f".option {OPTIONS} gmin={characterise.GMIN:g}", ".end"]
    return "\n".join(lines) + "\n"


def saved(cell):
    names = [f"v({rail.lower()})" for rail in characterise.output_rails(cell)]
    names += [f"v(xdut.{net.lower()})" for net in cell.probes]
    return names + ["i(vpwr)"]


def session_transient(session, sources, vdd, end, names, name, options=OPTIONS, step=STEP_LIMIT):
    """One transient of a pipe session: new sources, the run, the saved waves, and the waves cleared again."""
    session.command(f"option {options}")
    for port, source in sources.items():
        session.command(f"alter @v{port.lower()}[pwl] = {characterise.vector_text(source.pwl(vdd))}")
    session.command(f"tran {step / 5:g}n {end:.6g}n 0 {step:g}n")
    session.command(f"write {name}.raw {' '.join(names)}")
    session.command("destroy all")
    path = session.folder / f"{name}.raw"
    return characterise.Waves(spice.read_raw(path), vdd, path.name)


def transient(session, cell, vdd, sources, slots, name, options=OPTIONS, step=STEP_LIMIT):
    return session_transient(session, sources, vdd, slots[-1].end, saved(cell), name, options, step)


def measure(cell, waves, slots):
    """Energy of every measured cycle (fJ) and the residual of every moved cycle (share of VDD), by key.

    A key is (scan, step, role, vector). A late rise is judged on its own cycle, a late fall on its own
    cycle and the one after it.
    """
    vdd, time = waves.vdd, waves.time
    supply = vdd * waves.delivered("pwr")
    if time[-1] < slots[-1].end - 1e-3:
        raise ConstraintError(f"{waves.where} ends at {time[-1]:.3f} ns, before the last cycle ends at {slots[-1].end:.3f} ns")
    energies, residuals = {}, {}
    for index, slot in enumerate(slots):
        key = (slot.scan, slot.step, slot.role, slot.vector)
        if slot.role == "moved":
            energies[key] = characterise.integral(time, supply, slot.start, slot.end) * 1e15
            # read at the 50% point of the CLK fall, because a slow clock keeps the foot on well into its ramp
            end = slot.fall + slot.scan.clock_ramp / 2
            residuals[key] = max(float(np.interp(end, time, waves.voltage(f"xdut.{net}"))) for net in cell.probes) / vdd
            if slot.scan.kind == "fall":
                following = slots[index + 1]
                energies[(slot.scan, slot.step, "next", slot.vector)] = characterise.integral(
                    time, supply, following.start, following.end) * 1e15
    for key, value in energies.items():
        if not math.isfinite(value):
            raise ConstraintError(f"{waves.where}: the energy of cycle {key} is not finite")
    return energies, residuals


# SCAN

def scans(cell):
    return [Scan(kind, rail, clock_slew, rail_slew)
            for kind in TIMING_TYPES for pair in cell.inputs for rail in pair
            for clock_slew in TEMPLATE_SLEWS for rail_slew in TEMPLATE_SLEWS]


def cycles_of(energies, scan, step):
    return {(role, vector): value for (owner, at, role, vector), value in energies.items()
            if owner == scan and at == step}


def run_scans(cell, edges, simulate, wanted=None):
    """Scan every constraint; simulate(units, name) returns (energies, residuals) of those units.

    Each round adds grid points to every scan that has not failed yet, so the cost follows the
    latest failure and not the whole range. A scan whose first point fails starts again
    on the next finer grid, and raises on the finest.
    """
    wanted = wanted or scans(cell)
    energies, residuals = {}, {}
    reached, limits, results = {}, {}, {}
    units = []

    def begin(scan, first):
        limits[scan] = steps_in_range(scan, edges[scan.clock_slew][scan.rail])
        reached[scan] = min(1, limits[scan])
        return [(scan, step) for step in range(first, reached[scan] + 1)]

    for scan in wanted:
        units += begin(scan, 0)
    round_number = 0
    while units:
        found, moved = simulate(units, f"round{round_number}")
        energies.update(found)
        residuals.update(moved)
        units = []
        for scan in list(reached):
            if scan in results:
                continue
            reference = cycles_of(energies, scan, 0)
            points = [list(deviations(reference, cycles_of(energies, scan, step)).values())
                      for step in range(1, reached[scan] + 1)]
            try:
                good = last_good(points, scan.grid, complete=reached[scan] >= limits[scan])
            except ConstraintError as error:
                finer = [grid for grid in GRIDS if grid < scan.grid - 1e-12]
                if first_failure(points) == 1 and finer:
                    refined = replace(scan, grid=finer[0])
                    # the reference cycles do not depend on the grid
                    for (owner, at, role, vector), value in list(energies.items()):
                        if owner == scan and at == 0:
                            energies[(refined, 0, role, vector)] = value
                    for (owner, at, role, vector), value in list(residuals.items()):
                        if owner == scan and at == 0:
                            residuals[(refined, 0, role, vector)] = value
                    results[scan] = None
                    units += begin(refined, 1)
                    continue
                raise ConstraintError(f"{scan.kind} of {scan.rail} at CLK slew {scan.clock_slew:g} ns and rail slew "
                                      f"{scan.rail_slew:g} ns: {error}") from None
            if good is None:
                last = min(reached[scan] + min(reached[scan], BATCH), limits[scan])
                units += [(scan, step) for step in range(reached[scan] + 1, last + 1)]
                reached[scan] = last
            else:
                results[scan] = good
        round_number += 1
    results = {scan: good for scan, good in results.items() if good is not None}
    return results, energies, residuals, reached


def summary(cell, edges, results, energies, residuals, reached):
    """Tables, every scan's figures and NED over the moved cycles at both ends of the window."""
    tables = {pair_rail: {kind: [[None] * len(TEMPLATE_SLEWS) for _ in TEMPLATE_SLEWS] for kind in TIMING_TYPES}
              for pair in cell.inputs for pair_rail in pair}
    scanned = []
    ends = {}
    for scan, good in results.items():
        edge = edges[scan.clock_slew][scan.rail]
        value = constraint_value(scan, edge, good)
        tables[scan.rail][scan.kind][TEMPLATE_SLEWS.index(scan.clock_slew)][TEMPLATE_SLEWS.index(scan.rail_slew)] = round(value, 7)
        reference = cycles_of(energies, scan, 0)
        worst = [max(abs(value) for value in deviations(reference, cycles_of(energies, scan, step)).values())
                 for step in range(1, reached[scan] + 1)]
        residual = max(value for (owner, at, _, _), value in residuals.items() if owner == scan and at == good)
        scanned.append({"kind": scan.kind, "rail": scan.rail, "clock_slew": scan.clock_slew, "rail_slew": scan.rail_slew,
                        "grid_ns": scan.grid, "step": good, "value": round(value, 7), "bench_value": round(constraint_value(scan, edge, 0), 7),
                        "residual_pct": round(100 * residual, 4),
                        "worst_fj": [round(value, 4) for value in worst]})
        point = ends.setdefault((scan.kind, scan.clock_slew, scan.rail_slew), {"bench": [], "window": []})
        point["bench"] += [value for (role, _), value in reference.items() if role == "moved"]
        point["window"] += [value for (role, _), value in cycles_of(energies, scan, good).items() if role == "moved"]
    for rail, kinds in tables.items():
        for kind, rows in kinds.items():
            if any(value is None for row in rows for value in row):
                raise ConstraintError(f"the {kind} constraint of {rail} misses a template point")
    window = [{"kind": kind, "clock_slew": clock_slew, "rail_slew": rail_slew,
               "ned_bench_pct": round(balance.ned(point["bench"]), 4), "ned_window_pct": round(balance.ned(point["window"]), 4)}
              for (kind, clock_slew, rail_slew), point in sorted(ends.items())]
    return {
        "template": list(TEMPLATE_SLEWS),
        "grids_ns": list(GRIDS),
        "bound_fj": BOUND,
        "tables": tables,
        "scans": scanned,
        "window_ends": window,
        "residual_pct": max(entry["residual_pct"] for entry in scanned),
    }


def characterise_constraints(cell, corner, netlist, folder, result, options=OPTIONS, step=STEP_LIMIT, wanted=None):
    """One pipe session of ngspice for every scan of a cell at a corner; result gives the bench's edges."""
    # the upstream cells see the template's CLK slew too, so their edges come from that row
    edges = {slew: balance.rail_edges(cell, bench_edges(result, slew), "direct") for slew in TEMPLATE_SLEWS}
    folder = Path(folder)
    counted = {"cycles": 0, "simulated_ns": 0.0}
    began = clock_time.monotonic()
    with spice.Session(deck(cell, corner, netlist), folder, "constraint") as session:
        def simulate(units, name):
            energies, residuals = {}, {}
            for part, group in enumerate(split(units, cell)):
                sources, slots = chain(cell, group, edges)
                waves = transient(session, cell, corner.vdd, sources, slots, f"{name}_{part}", options, step)
                found, moved = measure(cell, waves, slots)
                energies.update(found)
                residuals.update(moved)
                counted["cycles"] += len(slots)
                counted["simulated_ns"] += slots[-1].end
            return energies, residuals

        results, energies, residuals, reached = run_scans(cell, edges, simulate, wanted)
    cost = {"cycles": counted["cycles"], "seconds": clock_time.monotonic() - began}
    values = {scan: constraint_value(scan, edges[scan.clock_slew][scan.rail], good) for scan, good in results.items()}
    if wanted is not None:
        return None, values, cost
    return summary(cell, edges, results, energies, residuals, reached), values, cost


# CHAIN DEPTH

def chain_depth(clock_to_output, arc_delay, setup, high):
    """Largest n with clock_to_output + (n - 1) arc_delay + setup <= high, or 0 when none fits."""
    values = (clock_to_output, arc_delay, setup, high)
    if not all(math.isfinite(value) for value in values) or arc_delay <= 0:
        raise ConstraintError(f"a chain depth needs finite figures and a positive arc delay: {values}")
    spare = high - clock_to_output - setup
    if spare < 0:
        return 0
    return int(math.floor(spare / arc_delay + 1e-9)) + 1


def depth_figures(result, slew=None, load=None):
    """CLK to X rise, the slowest input arc and the largest setup_falling value at one slew and load."""
    from ondrip.verilog import interpolate

    slew = characterise.SLEWS[2] if slew is None else slew
    load = characterise.STATED_LOAD if load is None else load
    row, column = characterise.SLEWS.index(slew), characterise.LOADS.index(load)
    clock_to_output = max(result["clock_arcs"][rail]["delay_rise"][row][column] for rail in ("X", "X_N"))
    arc_delay = max(arc["delay"][row][column] for arc in result["input_arcs"])
    template = result["constraints"]["template"]
    setup = max(interpolate(template, template, kinds["rise"], slew, slew)
                for kinds in result["constraints"]["tables"].values())
    return clock_to_output, arc_delay, setup


# REPORT

def report_text(results, commit):
    """A short rst report of the constraint tables, window ends and residuals; results by corner."""
    lines = ["Constraint scan of sabl_and2_1", "==============================", "",
             f"This file is generated by ``python -m ondrip.constraint {' '.join(results)} --out FILE`` on commit",
             f"{commit} from build/characterise/CORNER/sabl_and2_1.json as ``make views`` left it. The scan is",
             "described in the note on the constraint arcs.", ""]
    for corner, result in results.items():
        found = result.get("constraints")
        if found is None:
            raise ConstraintError(f"the result of {corner} holds no constraint scan")
        title = f"{corner}, {result['vdd']:g} V, {result['temp']:g} C"
        lines += [title, "-" * len(title), "",
                  f"Values in ns. Each column is one CLK slew, and each entry lists the values at the rail slews "
                  f"{', '.join(f'{slew:g}' for slew in found['template'])} ns.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - rail", "     - kind"]
        lines += [f"     - CLK {slew:g}" for slew in found["template"]]
        for rail, kinds in found["tables"].items():
            for kind, rows in kinds.items():
                lines += [f"   * - {rail}", f"     - {TABLES[kind]}"]
                lines += ["     - " + " / ".join(f"{value:.4f}" for value in row) for row in rows]
        scanned = found["scans"]
        grids = sorted({entry["grid_ns"] for entry in scanned})
        worst = max(scanned, key=lambda entry: entry["residual_pct"])
        lines += ["", f"Grids used: {', '.join(f'{grid * 1e3:g} ps' for grid in grids)}. "
                      f"Highest residual at a window's end: {worst['residual_pct']:.3f}% of VDD "
                      f"({worst['kind']} of {worst['rail']}, CLK slew {worst['clock_slew']:g} ns, "
                      f"rail slew {worst['rail_slew']:g} ns).", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - kind", "     - CLK slew", "     - rail slew",
                  "     - NED at the bench's time", "     - NED at the window's end"]
        for entry in found["window_ends"]:
            lines += [f"   * - {entry['kind']}", f"     - {entry['clock_slew']:g}", f"     - {entry['rail_slew']:g}",
                      f"     - {entry['ned_bench_pct']:.3f}%", f"     - {entry['ned_window_pct']:.3f}%"]
        clock_to_output, arc_delay, setup = depth_figures(result)
        lines += ["", f"The scan simulated {found['cost']['cycles']} cycles.", "",
                  f"Chain depth at slew {characterise.SLEWS[2] * 1e3:g} ps and {characterise.STATED_LOAD * 1e3:g} fF: "
                  f"CLK to output rise {clock_to_output:.4f} ns, slowest input arc {arc_delay:.4f} ns, "
                  f"largest setup_falling {setup:.4f} ns, so n cells fit a high phase H when "
                  f"{clock_to_output:.4f} + (n - 1) x {arc_delay:.4f} + {setup:.4f} <= H.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - high phase", "     - cells"]
        for high in (balance.HIGH, 5.0):
            lines += [f"   * - {high:g} ns", f"     - {chain_depth(clock_to_output, arc_delay, setup, high)}"]
        lines.append("")
    return "\n".join(lines)


def compare(cell, corner, netlist, folder, result, clock_slew, rail_slew):
    """Every scan of one template point with the scan's options and with the balance bench's."""
    wanted = [Scan(kind, rail, clock_slew, rail_slew) for kind in TIMING_TYPES for pair in cell.inputs for rail in pair]
    found = {}
    for name, options, step in (("scan", OPTIONS, STEP_LIMIT), ("bench", balance.OPTIONS, balance.STEP_LIMIT)):
        _, values, cost = characterise_constraints(cell, corner, netlist, Path(folder) / name, result, options, step, wanted)
        found[name] = ({(scan.kind, scan.rail): (scan.grid, value) for scan, value in values.items()}, cost)
    return found


def phase_study(cell, corner, netlist, folder, result, clock_slew, rail_slew, stretches):
    """Every scan of one template point with both CLK phases lengthened by each stretch."""
    found = {}
    for stretch in stretches:
        wanted = [Scan(kind, rail, clock_slew, rail_slew, stretch=stretch)
                  for kind in TIMING_TYPES for pair in cell.inputs for rail in pair]
        _, values, cost = characterise_constraints(cell, corner, netlist, Path(folder) / f"stretch_{stretch:g}",
                                                   result, wanted=wanted)
        found[stretch] = ({(scan.kind, scan.rail): (scan.grid, value) for scan, value in values.items()}, cost)
    return found


def main(argv=None):
    import argparse
    import json
    import subprocess
    import sys

    from ondrip import topology

    parser = argparse.ArgumentParser(prog="python -m ondrip.constraint")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cell", default="sabl_and2_1")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out", help="rst file, default standard output")
    parser.add_argument("--compare", nargs=2, type=float, metavar=("CLOCK_SLEW", "RAIL_SLEW"),
                        help="scan one template point of the first corner with the scan's and the bench's options")
    parser.add_argument("--stretch", nargs="+", type=float, metavar="NS",
                        help="with --compare, scan that point with both CLK phases longer by each NS instead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.compare:
            cell = topology.load(arguments.cell)
            corner = characterise.read_corner(Path("signoff/ondrip.limits.toml"), arguments.corners[0])
            folder = Path(arguments.results) / corner.name / cell.name
            result = json.loads((folder / "tables.json").read_text())
            if arguments.stretch:
                found = phase_study(cell, corner, Path("build/extracted") / f"{cell.name}.spice", folder / "phases",
                                    result, *arguments.compare, arguments.stretch)
                for stretch, (values, cost) in found.items():
                    print(f"# phases {balance.HIGH + stretch:g} ns: {cost['cycles']} cycles in {cost['seconds']:.1f} s")
                    for key in sorted(values):
                        grid, value = values[key]
                        print(f"{key[0]:4s} {key[1]:3s} {value:.4f} ns on {grid * 1e3:g} ps, "
                              f"{value - stretch:.4f} ns less the stretch")
                return 0
            found = compare(cell, corner, Path("build/extracted") / f"{cell.name}.spice", folder / "compare", result,
                            *arguments.compare)
            for name, (values, cost) in found.items():
                print(f"# {name} options: {cost['cycles']} cycles in {cost['seconds']:.1f} s")
            for key in sorted(found["scan"][0]):
                (grid, ours), (bench_grid, theirs) = found["scan"][0][key], found["bench"][0][key]
                print(f"{key[0]:4s} {key[1]:3s} scan {ours:.4f} ns on {grid * 1e3:g} ps, "
                      f"bench options {theirs:.4f} ns on {bench_grid * 1e3:g} ps, difference {(ours - theirs) * 1e3:+.1f} ps")
            return 0
        results = {}
        for corner in arguments.corners:
            path = Path(arguments.results) / corner / f"{arguments.cell}.json"
            try:
                results[corner] = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise ConstraintError(f"cannot read {path}: {error}") from error
        try:
            commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                    check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise ConstraintError(f"cannot name the commit of the report: {error}") from error
        text = report_text(results, commit)
    except (ConstraintError, CharacteriseError, spice.SpiceError, KeyError, OSError, ValueError) as error:
        print(f"constraint: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
