import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ondrip import balance, characterise, constraint, liberty, spice, topology, verilog
from ondrip.characterise import CharacteriseError, Source

CELL = "sabl_and2_1"
RAIL = "A"  # the second cell's rail that the first cell's X drives
CLOCK_SLEW = 0.01  # ns, the first point of the template on both clocks
LOAD = balance.LOAD  # pF on the second cell's outputs and on the first cell's X_N

# ARRIVALS (ns)
# Inside is a little earlier than the window's end and outside a little later, by about one grid
# step of the scan that set the table.
MARGINS = {"rise": (0.01, 0.04), "fall": (0.002, 0.008)}

# UPSTREAM
# The first cell's data settle before its CLK rises, so its X follows the CLK arcs. They stay
# within 0.2 ns of its CLK, so that a CLK moved by a nanosecond does not meet the next data.
UPSTREAM_LEAD = 0.2  # ns before CLK rises
UPSTREAM_HOLD = 0.2  # ns after CLK falls
UPSTREAM_RAMP = 0.05  # ns
TIMING_LIMIT = 0.001  # ns, largest miss of the first cell's X against its target
ATTEMPTS = 4

START = 1.0  # ns
OPTIONS = f"{balance.OPTIONS} gmin={balance.GMIN:g}"


class ChainError(RuntimeError):
    pass


# FIGURES

def worst_deviation(reference, measured):
    """Largest change of a cycle's energy from the reference run, in fJ, keeping its sign."""
    if len(reference) != len(measured) or not reference:
        raise ChainError(f"{len(measured)} cycles against {len(reference)} in the reference")
    values = [float(ours) - float(theirs) for ours, theirs in zip(measured, reference)]
    if not all(math.isfinite(value) for value in values):
        raise ChainError(f"an energy is not finite: {measured} against {reference}")
    return max(values, key=abs)


# LIBERTY

def constraint_at(library_path, kind, slew):
    """The Liberty's constraint of RAIL at CLOCK_SLEW on CLK and the given slew on the rail."""
    timing_type, table = {"rise": ("setup_falling", "rise_constraint"),
                          "fall": ("setup_rising", "fall_constraint")}[kind]
    try:
        pin = liberty.find_pin(liberty.find_cell(liberty.load(library_path), CELL), RAIL)
        return verilog.interpolate(*liberty.constraint_table(pin, "CLK", timing_type, table), CLOCK_SLEW, slew)
    except liberty.LibertyError as error:
        raise ChainError(f"{library_path}: {error}") from error


# STIMULUS

@dataclass
class Cycle:
    vector: dict  # the second cell's inputs
    start: float  # ns, CLK starts to rise
    fall: float
    end: float
    measured: bool


def cycles(cell, kind):
    """A lead cycle, then each vector that raises RAIL after the vector that flips every pair."""
    vectors = list(characterise.vectors(cell))
    flip = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B"}
    ramp = CLOCK_SLEW * characterise.RAMP
    high = balance.HIGH - balance.CLOCK_SLEW * characterise.RAMP + ramp
    order = []
    for vector in vectors:
        if vector[RAIL]:
            order += [({flip[rail]: level for rail, level in vector.items()}, False), (vector, True)]
    order = [(order[-2][0], False)] + order
    if kind == "fall":
        order.append((order[-2][0], False))
    found, time = [], START
    for vector, measured in order:
        found.append(Cycle(vector, time, time + high, time + 2 * high, measured))
        time += 2 * high
    return found


def stimulus(cell, kind, timeline, edges, shift):
    """Sources of both cells; shift moves the first cell's CLK edge that sets RAIL's rise or fall."""
    ramp = CLOCK_SLEW * characterise.RAMP
    sources = {name: Source(0) for name in ("clk_a", "clk_b", "a_a", "b_a", "a_n_a", "b_n_a", "a_n", "b", "b_n")}
    for cycle in timeline:
        moved = cycle.measured
        sources["clk_b"].move(cycle.start, 1, ramp)
        sources["clk_b"].move(cycle.fall, 0, ramp)
        rise = cycle.start + (shift if moved and kind == "rise" else 0.0)
        fall = cycle.fall + (shift if moved and kind == "fall" else 0.0)
        sources["clk_a"].move(rise, 1, ramp)
        sources["clk_a"].move(fall, 0, ramp)
        # the first cell computes A & B, so A = B = 1 raises its X and A = B = 0 its X_N
        level = cycle.vector[RAIL]
        for name in (("a_a", "b_a") if level else ("a_n_a", "b_n_a")):
            sources[name].move(rise - UPSTREAM_LEAD, 1, UPSTREAM_RAMP)
            sources[name].move(fall + UPSTREAM_HOLD, 0, UPSTREAM_RAMP)
        for rail in ("A_N", "B", "B_N"):
            if not cycle.vector[rail]:
                continue
            edge = edges[rail]
            up = cycle.start + ramp / 2 + edge.rise_delay - edge.rise_ramp / 2
            down = cycle.fall + ramp / 2 + edge.fall_delay - edge.fall_ramp / 2
            sources[rail.lower()].move(up, 1, edge.rise_ramp)
            sources[rail.lower()].move(down, 0, edge.fall_ramp)
    return sources


def deck(cell, header, netlist, vdd):
    roles = {net: role for role, net in cell.supplies.items()}

    def instance(name, nodes, power):
        return f"{name} " + " ".join(
            "0" if roles.get(port) in ("ground", "pwell") else power if roles.get(port) in ("power", "nwell")
            else nodes[port] for port in cell.ports) + f" {cell.name}"

    first = {"A": "a_a", "A_N": "a_n_a", "B": "b_a", "B_N": "b_n_a", "CLK": "clk_a", "X": "a", "X_N": "x_n_a"}
    second = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "CLK": "clk_b", "X": "x", "X_N": "x_n"}
    lines = [f"second opinion on the constraint arcs of {cell.name}", f".include {header}", f".include {netlist}", "",
             instance("xup", first, "vpwr_a"), instance("xdut", second, "vpwr_b"),
             f"vpwr_a vpwr_a 0 {vdd:g}", f"vpwr_b vpwr_b 0 {vdd:g}",
             f"cx_n_a x_n_a 0 {LOAD * 1e-12:.6g}", f"cx x 0 {LOAD * 1e-12:.6g}", f"cx_n x_n 0 {LOAD * 1e-12:.6g}"]
    for name in ("clk_a", "clk_b", "a_a", "b_a", "a_n_a", "b_n_a", "a_n", "b", "b_n"):
        lines.append(f"v{name} {name} 0 pwl 0 0 1 0")
    lines += ["", f".option {OPTIONS}", ".end"]
    return "\n".join(lines) + "\n"


def transient(session, sources, timeline, vdd, name):
    return constraint.session_transient(session, sources, vdd, timeline[-1].end,
                                        ["v(a)", "v(clk_a)", "v(clk_b)", "i(vpwr_b)"], name, OPTIONS, balance.STEP_LIMIT)


# MEASUREMENT

def rail_edges(waves, timeline, kind):
    """50% time and 20-80% time of the driven rail's rise or fall in every measured cycle."""
    vdd, wave = waves.vdd, waves.voltage("a")
    found = []
    for cycle in timeline:
        if not cycle.measured:
            continue
        # wide enough for a table twice or half its size, which moves the edge by a phase or more
        half = cycle.fall - cycle.start
        start, stop = (cycle.start - half, cycle.fall + half) if kind == "rise" else (cycle.start, cycle.end + 2 * half)
        middle, slew = characterise.edge(waves, wave, kind == "rise", 0.0, start, stop, f"{waves.where} {RAIL}")
        found.append((middle, slew))
    return found


def energies(waves, timeline, kind):
    supply = waves.vdd * waves.delivered("pwr_b")
    found = []
    for index, cycle in enumerate(timeline):
        if cycle.measured:
            found.append(characterise.integral(waves.time, supply, cycle.start, cycle.end) * 1e15)
            if kind == "fall":
                after = timeline[index + 1]
                found.append(characterise.integral(waves.time, supply, after.start, after.end) * 1e15)
    return found


def targets(kind, timeline, edges, constraint, margin):
    """50% times of the rail for the reference, just inside and just outside, in each measured cycle."""
    ramp = CLOCK_SLEW * characterise.RAMP
    found = {"reference": [], "inside": [], "outside": []}
    for cycle in (cycle for cycle in timeline if cycle.measured):
        if kind == "rise":
            reference = cycle.start + ramp / 2 + edges[RAIL].rise_delay
            end = cycle.fall + ramp / 2 - constraint
        else:
            reference = cycle.fall + ramp / 2 + edges[RAIL].fall_delay
            end = cycle.end + ramp / 2 - constraint
        inside, outside = margin
        found["reference"].append(reference)
        found["inside"].append(end - inside)
        found["outside"].append(end + outside)
    return found


def run(cell, header, netlist, library, vdd, folder):
    edges = balance.rail_edges(cell, balance.driver_edges(library, slew=CLOCK_SLEW), "direct")
    rows, lines = [], []
    with spice.Session(deck(cell, header, netlist, vdd), folder, "chain") as session:
        for kind in ("rise", "fall"):
            timeline = cycles(cell, kind)
            calibration = rail_edges(transient(session, stimulus(cell, kind, timeline, edges, 0.0), timeline, vdd,
                                               f"{kind}_calibration"), timeline, kind)
            slew = float(np.mean([value for _, value in calibration]))
            constraint = constraint_at(library, kind, slew)
            wanted = targets(kind, timeline, edges, constraint, MARGINS[kind])
            lines.append(f"# {kind}: the first cell's X has a {slew * 1e3:.1f} ps 20-80% {kind}, "
                         f"the Liberty gives {constraint * 1e3:.1f} ps at CLK slew {CLOCK_SLEW:g} ns")
            measured, missed = {}, 0.0
            for name, times in wanted.items():
                # The first cell's delay moves by a few ps with the time its CLK moves, so the shifts
                # are corrected by the last miss, up to ATTEMPTS runs.
                shifts = [target - found for target, (found, _) in zip(times, calibration)]
                for attempt in range(ATTEMPTS):
                    waves = transient(session, stimulus_shifted(cell, kind, timeline, edges, shifts), timeline, vdd,
                                      f"{kind}_{name}_{attempt}")
                    arrived = rail_edges(waves, timeline, kind)
                    misses = [target - found for (found, _), target in zip(arrived, times)]
                    if max(abs(miss) for miss in misses) <= TIMING_LIMIT:
                        break
                    shifts = [shift + miss for shift, miss in zip(shifts, misses)]
                missed = max([missed] + [abs(miss) for miss in misses])
                measured[name] = energies(waves, timeline, kind)
                lines.append(f"# {kind} {name}: {RAIL} at " + ", ".join(f"{found:.4f}" for found, _ in arrived)
                             + " ns, cycles " + ", ".join(f"{value:.3f}" for value in measured[name]) + " fJ")
            if missed > TIMING_LIMIT:
                raise ChainError(f"{kind}: the first cell's X missed its target by {missed * 1e3:.2f} ps")
            rows += [(f"{kind}_constraint_ns", constraint), (f"{kind}_slew_ns", slew),
                     (f"{kind}_inside_fj", abs(worst_deviation(measured["reference"], measured["inside"]))),
                     (f"{kind}_outside_fj", abs(worst_deviation(measured["reference"], measured["outside"]))),
                     (f"{kind}_timing_ps", missed * 1e3)]
    return rows, lines


def stimulus_shifted(cell, kind, timeline, edges, shifts):
    """As stimulus, with its own shift of the first cell's CLK, and of its data, in every measured cycle."""
    measured = [cycle for cycle in timeline if cycle.measured]
    if len(shifts) != len(measured):
        raise ChainError(f"{len(shifts)} shifts for {len(measured)} measured cycles")
    ramp = CLOCK_SLEW * characterise.RAMP
    sources = stimulus(cell, kind, timeline, edges, 0.0)
    for name in ("clk_a", "a_a", "b_a", "a_n_a", "b_n_a"):
        sources[name] = Source(0)
    lookup = dict(zip((cycle.start for cycle in measured), shifts))
    for cycle in timeline:
        shift = lookup.get(cycle.start, 0.0)
        rise = cycle.start + (shift if kind == "rise" else 0.0)
        fall = cycle.fall + (shift if kind == "fall" else 0.0)
        sources["clk_a"].move(rise, 1, ramp)
        sources["clk_a"].move(fall, 0, ramp)
        for name in (("a_a", "b_a") if cycle.vector[RAIL] else ("a_n_a", "b_n_a")):
            sources[name].move(rise - UPSTREAM_LEAD, 1, UPSTREAM_RAMP)
            sources[name].move(fall + UPSTREAM_HOLD, 0, UPSTREAM_RAMP)
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.second_opinion_constraint",
                                     description="Two extracted sabl_and2_1 in a chain, the second's A just inside "
                                                 "and just outside the window of its constraint arcs.")
    parser.add_argument("--config", type=Path, default=Path("signoff/ondrip.toml"))
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--netlist", type=Path, help="outside signoff, default build/extracted/CELL.spice")
    parser.add_argument("--folder", type=Path, help="outside signoff, default build/second_opinion_constraint/CORNER")
    parser.add_argument("--library", type=Path, help="this Liberty in place of the corner's from the configuration")
    arguments = parser.parse_args(argv)
    try:
        cell = topology.load(CELL)
        corner_name, header, netlist, vdd, folder = balance.bench_setting(
            arguments.corner, arguments.folder, arguments.netlist, "build/second_opinion_constraint", CELL)
        library = arguments.library or balance.corner_library(arguments.config, corner_name)
        rows, lines = run(cell, Path(header).resolve(), Path(netlist).resolve(), library, vdd, folder)
    except (ChainError, balance.BalanceError, CharacteriseError, spice.SpiceError, topology.TopologyError,
            OSError) as error:
        print(f"second opinion on constraints: FAIL, {error}", file=sys.stderr)
        return 1
    balance.print_run(corner_name, lines, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
