import argparse
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ondrip import characterise, extract, liberty, second_opinion, spice, topology
from ondrip.characterise import CharacteriseError, Source

# DRIVE
# The inputs come from a sabl_and2_1, so their edges follow its CLK arcs. A dual-rail pair may
# be wired either way round, so the true rails take the X arcs in one run and the X_N arcs in
# the other.
DRIVER = "sabl_and2_1"
POLARITIES = {"direct": ("X", "X_N"), "swapped": ("X_N", "X")}
CLOCK_SLEW = characterise.SLEWS[2]  # ns, 20-80%
# One input pin of about 1.06 fF and about 3 um of wire. NED grows as the load gets lighter.
LOAD = characterise.LOADS[1]  # pF on each output rail

# TIMELINE (ns)
START = 1.0
HIGH = 2.0
LOW = 2.0

# SLOW RAILS
# The tables take input slews up to 1.5 ns, and the cell's own X rises that slowly at the largest
# loads. These runs feed every rail one straight ramp of each slew, arriving 1.5 ns after CLK and
# falling 1.5 ns after it falls, with phases long enough for the slowest ramp.
SLOW_SLEWS = (0.5, 1.0, 1.5)  # ns, 20-80%
SLOW_AFTER = 1.5  # ns, between 50% points
SLOW_PHASE = 5.0  # ns, high and low
# A wrong cycle needs no energy accuracy, so these runs take a coarser step limit. Sample 1 of the
# cell of commit 8c910d1 gave the same counts at 5, 10 and 20 ps.
SLOW_STEP = 0.01  # ns

# SIMULATION
STEP_LIMIT = 0.005  # ns
OPTIONS = "method=gear reltol=3e-5 chgtol=1e-16 abstol=1e-12"
GMIN = characterise.GMIN
# The accuracy check runs the direct polarity again with these.
REFERENCE_STEP = 0.001  # ns
REFERENCE_OPTIONS = "method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-12"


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
    """Evaluation and precharge edges of each output rail of the driver, with its transitions as ramps."""
    edges = {}
    try:
        cell_group = liberty.find_cell(liberty.load(library_path), cell)
        for rail in ("X", "X_N"):
            pin = liberty.find_pin(cell_group, rail)
            found = []
            for timing_type, delay, transition in (("rising_edge", "cell_rise", "rise_transition"),
                                                   ("falling_edge", "cell_fall", "fall_transition")):
                groups = liberty.arcs(pin, "CLK", timing_type)
                if len(groups) != 1:
                    raise BalanceError(f"{library_path}: {cell} has {len(groups)} {timing_type} arcs from CLK to {rail}")
                found += [liberty.table_value(groups[0], delay, slew, load),
                          liberty.table_value(groups[0], transition, slew, load) * characterise.RAMP]
            if not all(value > 0 for value in found):
                raise BalanceError(f"{library_path}: the CLK arcs of {cell} to {rail} hold a value that is not positive")
            edges[rail] = Edges(*found)
    except liberty.LibertyError as error:
        raise BalanceError(f"{library_path}: {error}") from error
    return edges


def rail_edges(cell, edges, polarity):
    """Edges of every input rail, the true rails on one driver rail and the false rails on the other."""
    true_source, false_source = POLARITIES[polarity]
    found = {}
    for true_rail, false_rail in cell.inputs:
        found[true_rail], found[false_rail] = edges[true_source], edges[false_source]
    return found


# STIMULUS

@dataclass
class Cycle:
    index: int
    vector: int
    start: float  # ns, CLK starts to rise
    fall: float  # ns, CLK starts to fall
    end: float  # ns, the next rise starts
    rails: dict  # rail -> (start of its rise, start of its fall), for the rails that rise


def stimulus(cell, order, edges, fall_scale=1.0, late=None, high=HIGH, low=LOW):
    """Sources and cycles; edges gives each input rail its own driver edges.

    With late (ns), every rail rises that long before CLK falls, measured between 50% points,
    as the last cell of a long chain sees its inputs. high and low are the CLK phases (ns).
    """
    vectors = list(characterise.vectors(cell))
    clock_ramp = CLOCK_SLEW * characterise.RAMP
    period = high + low
    sources = {port: Source(0) for port in characterise.driven(cell)}
    timeline = []
    for index, vector in enumerate(order):
        start = START + index * period
        fall = start + high
        sources[cell.clock].move(start, 1, clock_ramp)
        sources[cell.clock].move(fall, 0, clock_ramp)
        rails = {}
        for rail, level in vectors[vector].items():
            if not level:
                continue
            edge = edges[rail]
            if late is None:
                up = start + clock_ramp / 2 + edge.rise_delay - edge.rise_ramp / 2
            else:
                up = fall + clock_ramp / 2 - late - edge.rise_ramp / 2
            down = fall + clock_ramp / 2 + fall_scale * edge.fall_delay - edge.fall_ramp / 2
            if not start < up < fall or not down + edge.fall_ramp < start + period:
                raise BalanceError(f"cycle {index}: {rail} must rise while CLK is high and be low "
                                   f"before the next cycle (rise {up:.3f} ns, fall {down:.3f} ns)")
            sources[rail].move(up, 1, edge.rise_ramp)
            sources[rail].move(down, 0, edge.fall_ramp)
            rails[rail] = (up, down)
        timeline.append(Cycle(index, vector, start, fall, start + period, rails))
    return sources, timeline


@dataclass
class Transient:
    name: str
    sources: dict
    timeline: list
    options: str = OPTIONS
    step: float = STEP_LIMIT


def deck(cell, header, netlist, transients, vdd, load=LOAD):
    """One session: the models load once, and each transient sets its options and sources again."""
    lines = [f"balance of {cell.name}", f".include {header}", f".include {netlist}", "",
             characterise.instance(cell, "xdut", "vpwr"),
             f"vpwr vpwr 0 {vdd:g}"]
    for port, source in transients[0].sources.items():
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl {' '.join(f'{v:.9g}' for v in source.pwl(vdd))}")
    for rail in characterise.output_rails(cell):
        lines.append(f"c{rail.lower()} {rail.lower()} 0 {load * 1e-12:.6g}")

    saved = [f"v({rail.lower()})" for rail in characterise.output_rails(cell)]
    saved += [f"v(xdut.{net.lower()})" for net in cell.probes]
    saved += ["i(vpwr)"] + [f"i(v{port.lower()})" for port in characterise.driven(cell)]
    lines += ["", f".option {OPTIONS} gmin={GMIN:g}", ".control"]
    for index, transient in enumerate(transients):
        lines.append(f"option {transient.options}")
        for port, source in transient.sources.items():
            lines.append(f"alter @v{port.lower()}[pwl] = {characterise.vector_text(source.pwl(vdd))}")
        lines += [f"tran {transient.step / 5:g}n {transient.timeline[-1].end:.6g}n 0 {transient.step:g}n",
                  f"write balance{index}.raw {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

@dataclass
class Measured:
    supply: list  # fJ per cycle, the cell's VPWR source
    every_source: list  # fJ per cycle, with the CLK and input sources
    residual: float  # share of VDD
    charges: dict  # input rail -> fC per rise
    order: list
    wrong: list = field(default_factory=list)  # what is wrong in each cycle that evaluates wrong


def output_problem(cell, rail, vector, time, wave, cycle, vdd):
    """What is wrong with one output rail in one cycle, or None when it evaluates and precharges."""
    evaluated = float(np.interp(cycle.fall, time, wave))
    if characterise.rises(cell, rail, vector):
        if evaluated < characterise.LOGIC_HIGH * vdd:
            return f"reads {evaluated:.3f} V at the end of evaluation"
    elif characterise.peak(time, wave, cycle.start, cycle.end) > characterise.LOGIC_LOW * vdd:
        return "rises but should stay low"
    if float(np.interp(cycle.end, time, wave)) > characterise.LOGIC_LOW * vdd:
        return "is not precharged low when the cycle ends"
    return None


def measure(cell, waves, timeline, count_wrong=False):
    """Energies, residual and pin charges of every cycle.

    A cycle whose outputs do not evaluate and precharge as the function says stops the run, or with
    count_wrong is listed in Measured.wrong and measured like the others.
    """
    vdd, time = waves.vdd, waves.time
    vectors = list(characterise.vectors(cell))
    supply = vdd * waves.delivered("pwr")
    clock = waves.delivered(cell.clock)
    supply_energy, every_energy, residual = [], [], 0.0
    charges = {rail: [] for pair in cell.inputs for rail in pair}
    wrong = []

    for cycle in timeline:
        vector = vectors[cycle.vector]
        where = f"{cell.name} {waves.where}, cycle {cycle.index} at {cycle.start:.2f} ns"
        problems = [f"{rail} {problem}" for rail in characterise.output_rails(cell)
                    if (problem := output_problem(cell, rail, vector, time, waves.voltage(rail), cycle, vdd))]
        if problems and not count_wrong:
            raise BalanceError(f"{where}: {problems[0]}")
        if problems:
            wrong.append(f"{where}: {', '.join(problems)}")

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
                    [cycle.vector for cycle in timeline], wrong)


def polarity_figures(measured, count):
    measured_pairs(measured.order, count)
    inside = slice(1, count * count + 1)
    supply, every = measured.supply[inside], measured.every_source[inside]
    return {
        "ned_supply": ned(supply),
        "ned_all": ned(every),
        "nsd": max(nsd(supply), nsd(every)),
        "repeat": max(repeat_pct(measured.supply[1], measured.supply[-1]),
                      repeat_pct(measured.every_source[1], measured.every_source[-1])),
    }


def figures(cell, results, vdd, count, rails_capacitance=None):
    """Each figure over the polarities (name -> Measured), the worse where a limit applies."""
    each = {name: polarity_figures(measured, count) for name, measured in results.items()}
    inside = slice(1, count * count + 1)
    rows = [
        ("ned_pct", max(max(value["ned_supply"], value["ned_all"]) for value in each.values())),
        ("ned_supply_pct", max(value["ned_supply"] for value in each.values())),
        ("ned_all_pct", max(value["ned_all"] for value in each.values())),
        ("nsd_pct", max(value["nsd"] for value in each.values())),
        ("energy_fj", float(np.mean([m.supply[inside] for m in results.values()]))),
        ("energy_all_fj", float(np.mean([m.every_source[inside] for m in results.values()]))),
        ("residual_pct", 100 * max(m.residual for m in results.values())),
        ("repeat_pct", max(value["repeat"] for value in each.values())),
        ("wrong_cycles", sum(len(m.wrong) for m in results.values())),
    ]
    for name, value in each.items():
        rows += [(f"ned_supply_{name}_pct", value["ned_supply"]), (f"ned_all_{name}_pct", value["ned_all"])]
    for true_rail, false_rail in cell.inputs:
        # fC over V gives fF, and the row takes the larger difference of the two polarities
        differences = {name: (m.charges[true_rail] - m.charges[false_rail]) / vdd for name, m in results.items()}
        rows.append((f"{true_rail.lower()}_pair_ff", max(differences.values(), key=abs)))
        rows += [(f"{true_rail.lower()}_pair_{name}_ff", value) for name, value in differences.items()]
    if rails_capacitance is not None:
        rows.append(("rail_dc_pct", rails_capacitance))
    return rows


def accuracy(measured, reference, count):
    """Largest difference of a measured cycle from the reference run, in percent, both energy lists."""
    worst = 0.0
    for index in range(1, count * count + 1):
        for ours, theirs in ((measured.supply, reference.supply), (measured.every_source, reference.every_source)):
            worst = max(worst, repeat_pct(theirs[index], ours[index]))
    return worst


def has_capacitors(netlist):
    return any(line.split()[0][0] in "cC" for line in Path(netlist).read_text().splitlines() if line.strip())


def rail_difference(cell, netlist):
    """Capacitance of the true output rail less the false one, in percent of the larger."""
    capacitance = extract.read_netlist(netlist, cell.name)
    rows = extract.pair_rows(capacitance, cell.clock, [(pair, extract.LIMIT) for pair in cell.outputs],
                             cell.sense_sources, list(cell.supplies.values()))
    return max((row.difference_pct for row in rows), key=abs)


# RUN

def plan(cell, library_path, fall_scale=1.0, reference=False, late=None):
    edges = driver_edges(library_path)
    order = cycles(len(list(characterise.vectors(cell))))
    transients = []
    for name in POLARITIES:
        sources, timeline = stimulus(cell, order, rail_edges(cell, edges, name), fall_scale, late)
        transients.append(Transient(name, sources, timeline))
        if reference:
            transients.append(Transient("reference", sources, timeline, REFERENCE_OPTIONS, REFERENCE_STEP))
            break
    return edges, transients


def slow_plan(cell, slews):
    """One transient for each slew (ns, 20-80%), every rail on the same ramp."""
    if not slews:
        raise BalanceError("slow rails need at least one slew")
    order = cycles(len(list(characterise.vectors(cell))))
    transients = []
    for slew in slews:
        if not slew > 0:
            raise BalanceError(f"a rail slew must be positive, not {slew:g} ns")
        edge = Edges(SLOW_AFTER, slew * characterise.RAMP, SLOW_AFTER, slew * characterise.RAMP)
        edges = {rail: edge for pair in cell.inputs for rail in pair}
        sources, timeline = stimulus(cell, order, edges, high=SLOW_PHASE, low=SLOW_PHASE)
        transients.append(Transient(slow_name(slew), sources, timeline, step=SLOW_STEP))
    return transients


def slow_name(slew):
    return f"slew_{slew * 1e3:.0f}ps"


def slow_figures(results):
    """Wrong cycles of every slow run together and of each run."""
    rows = [("wrong_cycles", sum(len(m.wrong) for m in results.values()))]
    rows += [(f"wrong_cycles_{name}", len(measured.wrong)) for name, measured in results.items()]
    return rows


def balance(cell, header, netlist, library_path, vdd, folder, fall_scale=1.0, load=LOAD, reference=False,
            late=None, count_wrong=False, slews=None):
    """Measured cycles of each transient, by name; with slews, the slow-rail runs instead of the bench's."""
    if slews:
        edges, transients = None, slow_plan(cell, slews)
    else:
        edges, transients = plan(cell, library_path, fall_scale, reference, late)
    folder = Path(folder)
    spice.run(deck(cell, header, netlist, transients, vdd, load), folder, "balance")
    results = {}
    for index, transient in enumerate(transients):
        path = folder / f"balance{index}.raw"
        try:
            waves = characterise.Waves(spice.read_raw(path), vdd, f"{path.name} ({transient.name})")
            results[transient.name] = measure(cell, waves, transient.timeline, count_wrong)
        except CharacteriseError as error:
            raise BalanceError(str(error)) from error
    return edges, transients, results


def report_cycles(cell, name, measured, timeline):
    vectors = list(characterise.vectors(cell))
    names = [rail for rail, _ in cell.inputs]
    lines = []
    for cycle, supply, every in zip(timeline, measured.supply, measured.every_source):
        vector = vectors[cycle.vector]
        label = " ".join(f"{rail}={vector[rail]}" for rail in names)
        role = "start-up" if cycle.index == 0 else "repeat" if cycle.index == len(timeline) - 1 else "measured"
        lines.append(f"# {name} cycle {cycle.index:2d} {label} {role:8s} "
                     f"VPWR {supply:8.3f} fJ, every source {every:8.3f} fJ")
    return lines


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BalanceError(f"{name} is not set; run this under signoff or give --corner")
    return value


def bench_setting(corner_option, folder_option, netlist_option, default_folder, cell_name):
    """Corner name, header, netlist, VDD and run folder, of --corner outside signoff or of signoff's environment."""
    if corner_option:
        corner = characterise.read_corner(Path("signoff/ondrip.limits.toml"), corner_option)
        folder = folder_option or Path(default_folder) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header(corner))
        netlist = netlist_option or Path("build/extracted") / f"{cell_name}.spice"
        return corner.name, header, netlist, corner.vdd, folder
    return (_environment("SIGNOFF_CORNER"), _environment("SIGNOFF_HEADER"), Path(_environment("SIGNOFF_NETLIST")),
            float(_environment("SIGNOFF_VDD")), Path(_environment("SIGNOFF_DIR")))


def corner_library(config, corner_name, root="."):
    libraries = second_opinion.corner_libraries(config, corner_name, root)
    library = next((path for path in libraries if DRIVER in path.read_text()), None)
    if library is None:
        raise BalanceError(f"no Liberty of corner {corner_name} holds {DRIVER}")
    return library


def run_once(cell, header, netlist, library, vdd, folder, fall_scale, load, reference=False, late=None,
             count_wrong=False, slews=None):
    """Figures of one run and the lines that describe it."""
    if not Path(netlist).is_file():
        raise BalanceError(f"no netlist {netlist}")
    edges, transients, results = balance(cell, Path(header).resolve(), Path(netlist).resolve(), library, vdd,
                                         folder, fall_scale, load, reference, late, count_wrong, slews)
    count = len(list(characterise.vectors(cell)))
    if slews:
        lines = [f"# {cell.name}, {load * 1e3:g} fF on each rail, CLK slew {CLOCK_SLEW:g} ns, phases of "
                 f"{SLOW_PHASE:g} ns, every rail rising {SLOW_AFTER:g} ns after CLK and falling {SLOW_AFTER:g} ns "
                 f"after it falls, at slews (20-80%) of {', '.join(f'{slew:g}' for slew in slews)} ns"]
        for transient in transients:
            lines += [f"# {transient.name} wrong: {problem}" for problem in results[transient.name].wrong]
        return slow_figures(results), lines
    lines = [f"# {cell.name}, {load * 1e3:g} fF on each rail, CLK slew {CLOCK_SLEW:g} ns, inputs from {library}"]
    for rail, edge in edges.items():
        lines.append(f"# {DRIVER} {rail}: rises {edge.rise_delay * 1e3:.1f} ps after CLK with a "
                     f"{edge.rise_ramp * 1e3:.1f} ps ramp, falls {fall_scale:g} x {edge.fall_delay * 1e3:.1f} ps "
                     f"after it with a {edge.fall_ramp * 1e3:.1f} ps ramp")
    if late is not None:
        lines.append(f"# every input rises {late * 1e3:.1f} ps before CLK falls instead")
    for transient in transients:
        lines += report_cycles(cell, transient.name, results[transient.name], transient.timeline)
        lines += [f"# {transient.name} wrong: {problem}" for problem in results[transient.name].wrong]

    if reference:
        direct = results["direct"]
        rows = [("accuracy_pct", accuracy(direct, results["reference"], count)),
                ("ned_direct_pct", polarity_figures(direct, count)["ned_supply"]),
                ("ned_reference_pct", polarity_figures(results["reference"], count)["ned_supply"])]
        return rows, lines

    # A schematic has no wiring, so it has no rail difference to print.
    schematic = not has_capacitors(netlist)
    if schematic:
        lines.append("# the netlist holds no capacitor, so it is read as a schematic and rail_dc_pct is left out")
    rows = figures(cell, results, vdd, count, None if schematic else rail_difference(cell, netlist))
    return rows, lines


def mismatch_batch(cell, corner, netlist, library, folder, samples, jobs, fall_scale, load, count_wrong=False,
                   slews=None):
    """One run for each seed from 1, each in its own folder; the mean plus three sigma of each figure."""
    def one(seed):
        where = Path(folder) / f"sample_{seed}"
        where.mkdir(parents=True, exist_ok=True)
        header = where / "header.spice"
        header.write_text(spice.header(corner, seed=seed))
        rows, _ = run_once(cell, header, netlist, library, corner.vdd, where, fall_scale, load,
                           count_wrong=count_wrong, slews=slews)
        return dict(rows)

    if samples < 2:
        raise BalanceError("a mismatch batch needs at least two samples")
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        results = list(executor.map(one, range(1, samples + 1)))
    shown = [name for name in ("ned_pct", "energy_fj") if name in results[0]]
    lines = [f"# sample {seed}: " + ", ".join([f"{name} {result[name]:.4g}" for name in shown]
                                             + [f"wrong_cycles {result['wrong_cycles']:g}"])
             for seed, result in enumerate(results, start=1)]
    rows = []
    for name in results[0]:
        values = [result[name] for result in results]
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        rows += [(f"{name}_mean", mean), (f"{name}_sigma", sigma), (f"{name}_3sigma", mean + 3 * sigma)]
    return rows, lines


def print_run(corner_name, lines, rows):
    """The lines for the log, then each figure as signoff reads it."""
    print(f"# at {corner_name}")
    for line in lines:
        print(line)
    for name, value in rows:
        print(f"{name} = {value:.6g}")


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
    parser.add_argument("--late-ns", type=float, help="inputs rise this long before CLK falls")
    parser.add_argument("--reference", action="store_true",
                        help="run the direct polarity again with a 1 ps step and reltol 1e-5, and print accuracy_pct")
    parser.add_argument("--samples", type=int, default=0, help="outside signoff, mismatch runs with seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs of a mismatch batch")
    parser.add_argument("--count-wrong", action="store_true",
                        help="count the cycles that evaluate wrong in wrong_cycles instead of stopping at the first")
    parser.add_argument("--slow-rails", action="store_true",
                        help=f"count the wrong cycles with every rail at slews of "
                             f"{', '.join(f'{slew:g}' for slew in SLOW_SLEWS)} ns instead of the driver's edges")
    arguments = parser.parse_args(argv)

    slews = SLOW_SLEWS if arguments.slow_rails else None
    if slews and (arguments.reference or arguments.late_ns is not None or arguments.fall_scale != 1.0):
        print("balance: FAIL, --slow-rails sets every edge itself and takes no --reference, --late-ns or --fall-scale",
              file=sys.stderr)
        return 1
    count_wrong = arguments.count_wrong or bool(slews)
    try:
        cell = topology.load(arguments.cell)
        if arguments.corner:
            corner = characterise.read_corner(Path("signoff/ondrip.limits.toml"), arguments.corner)
            folder = arguments.folder or Path("build/balance") / corner.name / cell.name
            folder.mkdir(parents=True, exist_ok=True)
            netlist = arguments.netlist or Path("build/extracted") / f"{cell.name}.spice"
            library = None if slews else corner_library(arguments.config, corner.name)
            if arguments.samples:
                rows, lines = mismatch_batch(cell, corner, netlist, library, folder, arguments.samples,
                                             arguments.jobs, arguments.fall_scale, arguments.load_pf,
                                             count_wrong, slews)
            else:
                header = folder / "header.spice"
                header.write_text(spice.header(corner))
                rows, lines = run_once(cell, header, netlist, library, corner.vdd, folder,
                                       arguments.fall_scale, arguments.load_pf, arguments.reference,
                                       arguments.late_ns, count_wrong, slews)
            corner_name = corner.name
        else:
            corner_name = _environment("SIGNOFF_CORNER")
            rows, lines = run_once(cell, _environment("SIGNOFF_HEADER"), Path(_environment("SIGNOFF_NETLIST")),
                                   None if slews else corner_library(arguments.config, corner_name),
                                   float(_environment("SIGNOFF_VDD")),
                                   Path(_environment("SIGNOFF_DIR")), arguments.fall_scale, arguments.load_pf,
                                   arguments.reference, arguments.late_ns, count_wrong, slews)
    except (BalanceError, CharacteriseError, second_opinion.SecondOpinionError, spice.SpiceError,
            topology.TopologyError, extract.ExtractError, OSError) as error:
        print(f"balance: FAIL, {error}", file=sys.stderr)
        return 1

    print_run(corner_name, lines, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
