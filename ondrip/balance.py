import argparse
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ondrip import characterise, extract, liberty, second_opinion, spice, topology
from ondrip.characterise import CharacteriseError, Source

# DRIVE
# The inputs come from a sabl_and2_1 at its stated load, so their edges follow its CLK arcs.
DRIVER = "sabl_and2_1"
CLOCK_SLEW = characterise.SLEWS[2]  # ns, 20-80%
LOAD = characterise.STATED_LOAD  # pF on each output rail

# TIMELINE (ns)
START = 1.0
HIGH = 2.0
LOW = 2.0
FALL_SCALES = (1.0,)  # one upstream precharge delay

# SIMULATION
STEP_LIMIT = 0.005  # ns
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12"
GMIN = characterise.GMIN

REPEAT_LIMIT = 0.05  # %, where two cycles of the same pair must agree


class BalanceError(RuntimeError):
    pass


# SEQUENCE

def de_bruijn(count):
    """Cyclic sequence of 0..count-1 in which every ordered pair follows once."""
    if count < 1:
        raise BalanceError("a sequence needs at least one vector")
    if count == 1:
        return [0]
    sequence, word = [], [0] * 3

    def grow(position, period):
        if position > 2:
            if 2 % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        grow(position + 1, period)
        for symbol in range(word[position - period] + 1, count):
            word[position] = symbol
            grow(position + 1, position)

    grow(1, 1)
    return sequence


def cycles(count):
    """The start-up cycle holding the last vector, the k^2 measured ones, and one repeat of the first pair."""
    sequence = de_bruijn(count)
    return [sequence[-1]] + sequence + [sequence[0]]


def measured_pairs(order, count):
    """Ordered pairs of the measured cycles; each of the count^2 pairs must appear exactly once."""
    pairs = list(zip(order[:count * count], order[1:count * count + 1]))
    seen = {}
    for pair in pairs:
        seen[pair] = seen.get(pair, 0) + 1
    wanted = set(itertools.product(range(count), repeat=2))
    missing = sorted(wanted - set(seen))
    twice = sorted(pair for pair, times in seen.items() if times > 1)
    foreign = sorted(set(seen) - wanted)
    if missing or twice or foreign or len(pairs) != count * count:
        raise BalanceError(f"the measured cycles hold {len(pairs)} pairs; missing {missing}, "
                           f"repeated {twice}, outside the vectors {foreign}")
    return pairs


# FIGURES

def ned(energies):
    values = _energies(energies)
    return 100 * (max(values) - min(values)) / max(values)


def nsd(energies):
    values = _energies(energies)
    return 100 * float(np.std(values)) / float(np.mean(values))


def _energies(energies):
    values = [float(value) for value in energies]
    if len(values) < 2:
        raise BalanceError(f"{len(values)} energies, at least two are needed")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BalanceError(f"every energy must be positive and finite: {values}")
    return values


def repeat_pct(first, again):
    return 100 * abs(again - first) / first


# TIMING FROM THE LIBERTY

@dataclass(frozen=True)
class Edges:
    rise_delay: float  # ns after the CLK rise threshold
    rise_ramp: float  # ns, 0-100%
    fall_delay: float
    fall_ramp: float


def driver_edges(library_path, cell=DRIVER, slew=CLOCK_SLEW, load=LOAD):
    """Evaluation and precharge delays of the driver's later rail, with its transitions as ramps."""
    try:
        cell_group = liberty.find_cell(liberty.load(library_path), cell)
        found = {}
        for rail in ("X", "X_N"):
            pin = liberty.find_pin(cell_group, rail)
            for edge, timing_type, delay, transition in (
                    ("rise", "rising_edge", "cell_rise", "rise_transition"),
                    ("fall", "falling_edge", "cell_fall", "fall_transition")):
                groups = liberty.arcs(pin, "CLK", timing_type)
                if len(groups) != 1:
                    raise BalanceError(f"{library_path}: {cell} has {len(groups)} {timing_type} arcs from CLK to {rail}")
                found[rail, edge] = (liberty.table_value(groups[0], delay, slew, load),
                                     liberty.table_value(groups[0], transition, slew, load))
    except liberty.LibertyError as error:
        raise BalanceError(f"{library_path}: {error}") from error
    rise = max(found["X", "rise"], found["X_N", "rise"])
    fall = max(found["X", "fall"], found["X_N", "fall"])
    if not all(value > 0 for value in rise + fall):
        raise BalanceError(f"{library_path}: the CLK arcs of {cell} hold a delay or transition that is not positive")
    return Edges(rise[0], rise[1] * characterise.RAMP, fall[0], fall[1] * characterise.RAMP)


# STIMULUS

@dataclass
class Cycle:
    index: int
    vector: int
    start: float  # ns, CLK starts to rise
    fall: float  # ns, CLK starts to fall
    end: float  # ns, the next rise starts
    rails: dict  # rail -> (start of its rise, start of its fall), for the rails that rise


def stimulus(cell, order, edges, fall_scale=1.0):
    vectors = list(characterise.vectors(cell))
    clock_ramp = CLOCK_SLEW * characterise.RAMP
    period = HIGH + LOW
    sources = {port: Source(0) for port in characterise.driven(cell)}
    timeline = []
    for index, vector in enumerate(order):
        start = START + index * period
        fall = start + HIGH
        sources[cell.clock].move(start, 1, clock_ramp)
        sources[cell.clock].move(fall, 0, clock_ramp)
        rails = {}
        for rail, level in vectors[vector].items():
            if not level:
                continue
            up = start + clock_ramp / 2 + edges.rise_delay - edges.rise_ramp / 2
            down = fall + clock_ramp / 2 + fall_scale * edges.fall_delay - edges.fall_ramp / 2
            sources[rail].move(up, 1, edges.rise_ramp)
            sources[rail].move(down, 0, edges.fall_ramp)
            rails[rail] = (up, down)
        timeline.append(Cycle(index, vector, start, fall, start + period, rails))
    if timeline[-1].end < max(down + edges.fall_ramp for cycle in timeline for _, down in cycle.rails.values()):
        raise BalanceError("an input still falls after the last cycle ends")
    for cycle in timeline:
        for rail, (up, down) in cycle.rails.items():
            if not cycle.start < up < cycle.fall or not down + edges.fall_ramp < cycle.end:
                raise BalanceError(f"cycle {cycle.index}: {rail} must rise while CLK is high and be low "
                                   f"before the next cycle (rise {up:.3f} ns, fall {down:.3f} ns)")
    return sources, timeline


def deck(cell, header, netlist, sources, timeline, vdd, load=LOAD):
    lines = [f"balance of {cell.name}", f".include {header}", f".include {netlist}", "",
             characterise.instance(cell, "xdut", "vpwr"),
             f"vpwr vpwr 0 {vdd:g}"]
    for port, source in sources.items():
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl {' '.join(f'{v:.9g}' for v in source.pwl(vdd))}")
    for rail in characterise.output_rails(cell):
        lines.append(f"c{rail.lower()} {rail.lower()} 0 {load * 1e-12:.6g}")

    saved = [f"v({rail.lower()})" for rail in characterise.output_rails(cell)]
    saved += [f"v(xdut.{net.lower()})" for net in cell.probes]
    saved += ["i(vpwr)"] + [f"i(v{port.lower()})" for port in characterise.driven(cell)]
    stop = timeline[-1].end
    lines += ["", f".option {OPTIONS} gmin={GMIN:g}", ".control",
              f"tran {STEP_LIMIT / 5:g}n {stop:.6g}n 0 {STEP_LIMIT:g}n",
              f"write balance.raw {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

@dataclass
class Measured:
    supply: list  # fJ per cycle, the cell's VPWR source
    every_source: list  # fJ per cycle, with the CLK and input sources
    residual: float  # share of VDD
    charges: dict  # input rail -> fC per rise
    order: list


def measure(cell, waves, timeline):
    vdd, time = waves.vdd, waves.time
    vectors = list(characterise.vectors(cell))
    supply = vdd * waves.delivered("pwr")
    clock = waves.delivered(cell.clock)
    supply_energy, every_energy, residual = [], [], 0.0
    charges = {rail: [] for pair in cell.inputs for rail in pair}

    for cycle in timeline:
        vector = vectors[cycle.vector]
        where = f"{cell.name} {waves.where}, cycle {cycle.index} at {cycle.start:.2f} ns"
        for rail in characterise.output_rails(cell):
            wave = waves.voltage(rail)
            evaluated = float(np.interp(cycle.fall, time, wave))
            if characterise.rises(cell, rail, vector):
                if evaluated < characterise.LOGIC_HIGH * vdd:
                    raise BalanceError(f"{where}: {rail} reads {evaluated:.3f} V at the end of evaluation")
            elif characterise.peak(time, wave, cycle.start, cycle.end) > characterise.LOGIC_LOW * vdd:
                raise BalanceError(f"{where}: {rail} rises but should stay low")
            if float(np.interp(cycle.end, time, wave)) > characterise.LOGIC_LOW * vdd:
                raise BalanceError(f"{where}: {rail} is not precharged low when the cycle ends")

        energy = characterise.integral(time, supply, cycle.start, cycle.end)
        drawn = vdd * characterise.integral(time, clock, cycle.start, cycle.fall)
        for rail, (up, down) in cycle.rails.items():
            charge = characterise.integral(time, waves.delivered(rail), up, down)
            drawn += vdd * charge
            if 0 < cycle.index < len(timeline) - 1:
                charges[rail].append(charge * 1e15)
        supply_energy.append(energy * 1e15)
        every_energy.append((energy + drawn) * 1e15)
        if 0 < cycle.index < len(timeline) - 1:
            for net in cell.probes:
                level = float(np.interp(cycle.fall, time, waves.voltage(f"xdut.{net}")))
                residual = max(residual, level / vdd)

    for rail, values in charges.items():
        if not values:
            raise BalanceError(f"{cell.name}: input {rail} never rose in the measured cycles")
    return Measured(supply_energy, every_energy, residual, {rail: float(np.mean(v)) for rail, v in charges.items()},
                    [cycle.vector for cycle in timeline])


def figures(cell, measured, vdd, count, rails_capacitance=None):
    measured_pairs(measured.order, count)
    inside = slice(1, count * count + 1)
    supply, every = measured.supply[inside], measured.every_source[inside]
    ned_supply, ned_every = ned(supply), ned(every)
    rows = [
        ("ned_pct", max(ned_supply, ned_every)),
        ("ned_supply_pct", ned_supply),
        ("ned_all_pct", ned_every),
        ("nsd_pct", max(nsd(supply), nsd(every))),
        ("energy_fj", float(np.mean(supply))),
        ("energy_all_fj", float(np.mean(every))),
        ("residual_pct", 100 * measured.residual),
        ("repeat_pct", max(repeat_pct(measured.supply[1], measured.supply[-1]),
                           repeat_pct(measured.every_source[1], measured.every_source[-1]))),
    ]
    for true_rail, false_rail in cell.inputs:
        # fC over V gives fF
        difference = (measured.charges[true_rail] - measured.charges[false_rail]) / vdd
        rows.append((f"{true_rail.lower()}_pair_ff", difference))
    if rails_capacitance is not None:
        rows.append(("rail_dc_pct", rails_capacitance))
    return rows


def has_capacitors(netlist):
    return any(line.split()[0][0] in "cC" for line in Path(netlist).read_text().splitlines() if line.strip())


def rail_difference(cell, netlist):
    """Capacitance of the true output rail less the false one, in percent of the larger."""
    capacitance = extract.read_netlist(netlist, cell.name)
    rows = extract.rail_table(capacitance, [tuple(pair) for pair in cell.outputs])
    return max((row.difference_pct for row in rows), key=abs)


# RUN

def balance(cell, header, netlist, library_path, vdd, folder, fall_scale=1.0, load=LOAD):
    edges = driver_edges(library_path)
    order = cycles(len(list(characterise.vectors(cell))))
    sources, timeline = stimulus(cell, order, edges, fall_scale)
    folder = Path(folder)
    spice.run(deck(cell, header, netlist, sources, timeline, vdd, load), folder, "balance")
    path = folder / "balance.raw"
    try:
        waves = characterise.Waves(spice.read_raw(path), vdd, path.name)
        return edges, timeline, measure(cell, waves, timeline)
    except CharacteriseError as error:
        raise BalanceError(str(error)) from error


def report_cycles(cell, measured, timeline):
    vectors = list(characterise.vectors(cell))
    names = [rail for rail, _ in cell.inputs]
    lines = []
    for cycle, supply, every in zip(timeline, measured.supply, measured.every_source):
        vector = vectors[cycle.vector]
        label = " ".join(f"{name}={vector[name]}" for name in names)
        role = "start-up" if cycle.index == 0 else "repeat" if cycle.index == len(timeline) - 1 else "measured"
        lines.append(f"# cycle {cycle.index:2d} {label} {role:8s} VPWR {supply:8.3f} fJ, every source {every:8.3f} fJ")
    return lines


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BalanceError(f"{name} is not set; run this under signoff or give --corner")
    return value


def corner_library(config, corner_name):
    libraries = second_opinion.corner_libraries(config, corner_name)
    library = next((path for path in libraries if DRIVER in path.read_text()), None)
    if library is None:
        raise BalanceError(f"no Liberty of corner {corner_name} holds {DRIVER}")
    return library


def run_once(cell, header, netlist, library, vdd, folder, fall_scale, load):
    """Figures of one run and the lines that describe it."""
    if not Path(netlist).is_file():
        raise BalanceError(f"no netlist {netlist}")
    edges, timeline, measured = balance(cell, Path(header).resolve(), Path(netlist).resolve(), library, vdd,
                                        folder, fall_scale, load)
    count = len(list(characterise.vectors(cell)))
    # A schematic has no wiring, so it has no rail difference to print.
    schematic = not has_capacitors(netlist)
    rows = figures(cell, measured, vdd, count, None if schematic else rail_difference(cell, netlist))
    lines = [f"# {cell.name}, {load * 1e3:g} fF on each rail, CLK slew {CLOCK_SLEW:g} ns, inputs from {library}",
             f"# inputs rise {edges.rise_delay * 1e3:.1f} ps after CLK with a {edges.rise_ramp * 1e3:.1f} ps ramp, "
             f"fall {fall_scale:g} x {edges.fall_delay * 1e3:.1f} ps after it with a {edges.fall_ramp * 1e3:.1f} ps ramp"]
    if schematic:
        lines.append("# the netlist holds no capacitor, so it is read as a schematic and rail_dc_pct is left out")
    return rows, lines + report_cycles(cell, measured, timeline)


def mismatch_batch(cell, corner, netlist, library, folder, samples, jobs, fall_scale, load):
    """One run for each seed from 1, each in its own folder; the mean plus three sigma of each figure."""
    def one(seed):
        where = Path(folder) / f"sample_{seed}"
        where.mkdir(parents=True, exist_ok=True)
        header = where / "header.spice"
        header.write_text(spice.header(corner, seed=seed))
        rows, _ = run_once(cell, header, netlist, library, corner.vdd, where, fall_scale, load)
        return dict(rows)

    if samples < 2:
        raise BalanceError("a mismatch batch needs at least two samples")
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        results = list(executor.map(one, range(1, samples + 1)))
    lines = [f"# sample {seed}: ned_pct {result['ned_pct']:.4g}, energy_fj {result['energy_fj']:.4g}"
             for seed, result in enumerate(results, start=1)]
    rows = []
    for name in results[0]:
        values = [result[name] for result in results]
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        rows += [(f"{name}_mean", mean), (f"{name}_sigma", sigma), (f"{name}_3sigma", mean + 3 * sigma)]
    return rows, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.balance",
                                     description="Energy per cycle of a cell over every ordered pair of input vectors.")
    parser.add_argument("cell")
    parser.add_argument("--config", type=Path, default=Path("signoff/ondrip.toml"))
    parser.add_argument("--fall-scale", type=float, default=1.0,
                        help="multiplies the upstream precharge delay at which the inputs fall")
    parser.add_argument("--load-pf", type=float, default=LOAD, help="on each output rail")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--netlist", type=Path, help="outside signoff, default build/extracted/CELL.spice")
    parser.add_argument("--folder", type=Path, help="outside signoff, default build/balance/CORNER/CELL")
    parser.add_argument("--samples", type=int, default=0, help="outside signoff, mismatch runs with seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs of a mismatch batch")
    arguments = parser.parse_args(argv)

    try:
        cell = topology.load(arguments.cell)
        if arguments.corner:
            corner = characterise.read_corner(Path("signoff/ondrip.limits.toml"), arguments.corner)
            folder = arguments.folder or Path("build/balance") / corner.name / cell.name
            folder.mkdir(parents=True, exist_ok=True)
            netlist = arguments.netlist or Path("build/extracted") / f"{cell.name}.spice"
            library = corner_library(arguments.config, corner.name)
            if arguments.samples:
                rows, lines = mismatch_batch(cell, corner, netlist, library, folder, arguments.samples,
                                             arguments.jobs, arguments.fall_scale, arguments.load_pf)
            else:
                header = folder / "header.spice"
                header.write_text(spice.header(corner))
                rows, lines = run_once(cell, header, netlist, library, corner.vdd, folder,
                                       arguments.fall_scale, arguments.load_pf)
            corner_name = corner.name
        else:
            corner_name = _environment("SIGNOFF_CORNER")
            rows, lines = run_once(cell, _environment("SIGNOFF_HEADER"), Path(_environment("SIGNOFF_NETLIST")),
                                   corner_library(arguments.config, corner_name), float(_environment("SIGNOFF_VDD")),
                                   Path(_environment("SIGNOFF_DIR")), arguments.fall_scale, arguments.load_pf)
    except (BalanceError, CharacteriseError, second_opinion.SecondOpinionError, spice.SpiceError,
            topology.TopologyError, extract.ExtractError, OSError) as error:
        print(f"balance: FAIL, {error}", file=sys.stderr)
        return 1

    print(f"# at {corner_name}")
    for line in lines:
        print(line)
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
