import argparse
import copy
import dataclasses
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from ondrip import balance, characterise, extract, netlist, spice, topology
from ondrip.layout import draw, gds, lef

# The configuration, corners and Liberty come from the project folder of a task, and the cell
# files from its root, so that a worker elsewhere needs only the two paths.
CONFIG = Path("signoff") / "ondrip.toml"
LIMITS = Path("signoff") / "ondrip.limits.toml"
CORNERS = ("tt", "ss")
TIE_BAND = 0.05  # NED points, the noise floor of the balance bench
PER_VARIABLE = 30  # least evaluations for each variable
SEED = 18
VARIANT = "variant"  # the discrete variable of the DPDN variants
SWEEP_SHARE = 0.5  # of the budget, spent on the sweeps

# Figures that a good record must hold at every corner, with the range that is not garbage.
# Energies and the delay must be above their lower end, the percentages may reach it.
FIGURES = {
    "ned_pct": (0.0, 100.0),
    "ned_supply_pct": (0.0, 100.0),
    "ned_all_pct": (0.0, 100.0),
    "nsd_pct": (0.0, 100.0),
    "energy_fj": (0.0, 1e4),
    "energy_all_fj": (0.0, 1e4),
    "residual_pct": (0.0, 100.0),
    "delay_ns": (0.0, 4.0),
}
ABOVE = ("energy_fj", "energy_all_fj", "delay_ns")


class SizeError(RuntimeError):
    pass


# SEARCH SPACE

@dataclass(frozen=True)
class Variable:
    name: str
    choices: tuple  # allowed values, in increasing order, or variant names
    base: object  # value of the sizing file

    def index(self, value):
        return self.choices.index(value)


def grid(minimum, maximum, step):
    count = int(round((maximum - minimum) / step))
    if count < 0 or not math.isclose(minimum + count * step, maximum, abs_tol=1e-6):
        raise SizeError(f"bounds {minimum} to {maximum} are not a whole number of {step} steps")
    return [round(minimum + index * step, 6) for index in range(count + 1)]


def holder(sizing, name):
    """The mapping of the sizing file that holds a variable (widths today, trims too once they exist)."""
    for key, value in sizing.items():
        if isinstance(value, dict) and name in value:
            return key
    raise SizeError(f"the sizing file holds no value for {name}")


def with_values(sizing, values):
    """A copy of the sizing file with the point's values in place."""
    result = copy.deepcopy(sizing)
    for name, value in values.items():
        if name == VARIANT:
            result[VARIANT] = value
        else:
            result[holder(result, name)][name] = value
    return result


@dataclass
class Space:
    cell: str
    root: Path
    topology: dict
    sizing: dict
    bounds: list
    variables: list

    def base(self):
        return {variable.name: variable.base for variable in self.variables}

    def parse(self, values, name=None):
        parsed = topology.parse(self.topology, with_values(self.sizing, values), self.bounds)
        return dataclasses.replace(parsed, name=name) if name else parsed


def read_space(cell, root="."):
    """Variables of the cell from its bounds rows, and its variants, each with the values the reader takes."""
    root = Path(root)
    topology.load(cell, root)
    description = topology._read_yaml(cell, root / "topology" / f"{cell}.yaml")
    sizing = topology._read_yaml(cell, root / "sizing" / f"{cell}.yaml")
    bounds = topology.read_bounds(root / "sizing" / "bounds.csv", cell)
    space = Space(cell, root, description, sizing, bounds, [])

    for row in bounds:
        if row.get("cell") != cell:
            continue
        name = row["variable"]
        try:
            values = grid(float(row["minimum"]), float(row["maximum"]), float(row["step"]))
            values = sorted({float(text) for text in (row.get("narrow") or "").split()} | set(values))
        except (TypeError, ValueError) as error:
            raise SizeError(f"{cell}: bounds row of {name} is not numeric: {error}") from error
        start = float(sizing[holder(sizing, name)][name])

        # Values that the reader refuses (an nfet between 0.39 and 0.42 um) are not choices.
        allowed = []
        for value in values:
            try:
                space.parse({name: value})
            except topology.TopologyError:
                continue
            allowed.append(value)
        if not allowed:
            raise SizeError(f"{cell}: no value of {name} in its bounds is accepted")
        start = min(allowed, key=lambda value: abs(value - start))
        space.variables.append(Variable(name, tuple(allowed), start))

    variants = description.get("variants")
    if isinstance(variants, dict) and len(variants) > 1:
        names = tuple(variants)
        space.variables.append(Variable(VARIANT, names, sizing.get(VARIANT, names[0])))
    if not space.variables:
        raise SizeError(f"{cell}: no variable has a bounds row")
    return space


# ONE CANDIDATE

@dataclass
class Task:
    cell: str
    index: int
    values: dict
    root: str
    folder: str
    project: str = "."

    @property
    def name(self):
        return f"{self.cell}_s{self.index:04d}"


def candidate_config(name, library_config):
    """A signoff configuration that lists the candidate alone, with the cell rows of the library's."""
    cells = [entry for entry in library_config.get("cell", []) if entry.get("name") == library_config["cell_name"]]
    lines = [f'name = "{name}"', 'kind = "cells"', 'kit = "sky130"', "", "[library]", f'cells = ["{name}"]', 'layout = "gds/{cell}.gds"',
             'schematic = "cdl/{cell}.cdl"', 'lef = ["lef/{cell}.lef"]']
    precharge = library_config.get("library", {}).get("precharge")
    if precharge:
        lines.append(f'precharge = "{precharge}"')
    for entry in cells:
        lines += ["", "[[cell]]", f'name = "{name}"']
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items() if key != "name"]
    return "\n".join(lines) + "\n"


def lef_area(path):
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2].upper() == "BY":
            return float(words[1]) * float(words[3])
    raise SizeError(f"{path} has no SIZE line")


def draw_candidate(space, task, folder):
    cell = space.parse(task.values, task.name)
    paths = {kind: folder / kind / f"{task.name}.{kind}" for kind in ("cdl", "gds", "lef")}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_cdl(cell, paths["cdl"])
    plan = draw.load_plan(space.cell, space.root)
    # A reader that keeps the topology's own name in source checks the plan against that.
    if not getattr(cell, "source", ""):
        plan = dict(plan, cell=task.name)
    design = draw.generate(cell, plan)
    gds.write(design, paths["gds"], task.name)
    lef.write_lef(cell, paths["gds"], paths["lef"])
    return cell, paths


def extract_candidate(space, task, folder):
    with open(Path(task.project) / CONFIG, "rb") as handle:
        library_config = tomllib.load(handle)
    library_config["cell_name"] = space.cell
    config = folder / "signoff.toml"
    config.write_text(candidate_config(task.name, library_config))
    netlist_path = folder / "build" / "extracted" / f"{task.name}.spice"
    netlist_path.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", config.name, task.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise SizeError(f"signoff extract exited with status {result.returncode}: {tail}")
    if not netlist_path.is_file():
        raise SizeError(f"signoff extract wrote no {netlist_path}")
    return netlist_path


def rising_delay(cell, waves, timeline):
    """Latest CLK 50% to rising output 50% over the measured cycles, in ns."""
    clock_half = balance.CLOCK_SLEW * characterise.RAMP / 2
    vectors = list(characterise.vectors(cell))
    latest = None
    for cycle in timeline[1:-1]:
        for rail in characterise.output_rails(cell):
            if not characterise.rises(cell, rail, vectors[cycle.vector]):
                continue
            when = characterise.crossing(waves.time, waves.voltage(rail), 0.5 * waves.vdd, True,
                                         cycle.start, cycle.fall)
            if when is None:
                raise SizeError(f"{rail} does not cross half VDD in cycle {cycle.index}")
            delay = when - cycle.start - clock_half
            latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise SizeError("no output rail rises in the measured cycles")
    return latest


def simulate_corner(cell, corner, netlist_path, library, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    _, transients, results = balance.balance(cell, header.resolve(), netlist_path.resolve(), library,
                                             corner.vdd, folder)
    count = len(list(characterise.vectors(cell)))
    rows = dict(balance.figures(cell, results, corner.vdd, count, balance.rail_difference(cell, netlist_path)))
    delays = []
    for index, transient in enumerate(transients):
        path = folder / f"balance{index}.raw"
        waves = characterise.Waves(spice.read_raw(path), corner.vdd, path.name)
        delays.append(rising_delay(cell, waves, transient.timeline))
    rows["delay_ns"] = max(delays)
    return rows


def check_figures(corner, rows):
    """Refuse a corner's figures that are missing, not finite or outside any sensible range."""
    for name, (low, high) in FIGURES.items():
        value = rows.get(name)
        usable = isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high
        if not usable or (name in ABOVE and value == low):
            raise SizeError(f"{corner}: {name} reads {value!r}, outside {low} to {high}")


def evaluate(task):
    """Draw, extract and simulate one candidate; a failure at any step comes back as a failed record."""
    started = time.monotonic()
    folder = Path(task.folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {"index": task.index, "name": task.name, "values": task.values, "status": "failed",
              "step": "draw", "error": None, "corners": {}, "area_um2": None}
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        space = read_space(task.cell, task.root)
        cell, paths = draw_candidate(space, task, folder)
        record["area_um2"] = lef_area(paths["lef"])
        record["step"] = "extract"
        netlist_path = extract_candidate(space, task, folder)
        record["step"] = "simulate"
        project = Path(task.project)
        limits = characterise.read_corners(project / LIMITS)
        for corner_name in CORNERS:
            library = balance.corner_library(CONFIG, corner_name, project)
            rows = simulate_corner(cell, limits[corner_name], netlist_path, library, folder / corner_name)
            check_figures(corner_name, rows)
            record["corners"][corner_name] = rows
        record["status"] = "ok"
        record["step"] = None
    except Exception as error:  # every failure of a candidate is a result, never a crash of the loop
        record["error"] = f"{type(error).__name__}: {error}"
    record["seconds"] = round(time.monotonic() - started, 2)
    return record


# RECORDS

def objective(record):
    """Worst NED over the corners, then the delay, then the area; a failed record sorts last."""
    if record.get("status") != "ok":
        return (math.inf, math.inf, math.inf)
    corners = record["corners"]
    return (max(rows["ned_pct"] for rows in corners.values()),
            max(rows["delay_ns"] for rows in corners.values()),
            record["area_um2"])


def check_record(record):
    """A record read back must be failed, or hold every figure at every corner."""
    if not isinstance(record, dict) or "index" not in record or "values" not in record:
        raise SizeError(f"record {record!r} lacks its index or values")
    if record.get("status") == "failed":
        return record
    if record.get("status") != "ok":
        raise SizeError(f"record {record.get('index')} has status {record.get('status')!r}")
    for corner in CORNERS:
        if corner not in record.get("corners", {}):
            raise SizeError(f"record {record['index']} has no figures at {corner}")
        check_figures(corner, record["corners"][corner])
    area = record.get("area_um2")
    if not isinstance(area, (int, float)) or not area > 0:
        raise SizeError(f"record {record['index']} has area {area!r}")
    return record


def read_records(path):
    records = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            records.append(check_record(json.loads(line)))
        except json.JSONDecodeError as error:
            raise SizeError(f"{path}:{number}: not a JSON record: {error}") from error
        except SizeError as error:
            raise SizeError(f"{path}:{number}: {error}") from error
    return records


def rank(records, band=TIE_BAND):
    """Finished records, best first. NED within the band of the best left counts as equal."""
    left = [record for record in records if record.get("status") == "ok"]
    ranked = []
    while left:
        best_ned = min(objective(record)[0] for record in left)
        tied = [record for record in left if objective(record)[0] <= best_ned + band + 1e-12]
        chosen = min(tied, key=lambda record: (objective(record)[1], objective(record)[2], objective(record)[0],
                                               record["index"]))
        ranked.append(chosen)
        left.remove(chosen)
    return ranked


# SEARCH

def key_of(values):
    return json.dumps(values, sort_keys=True)


def sweep_points(space, share):
    """Each variable over its whole bound, the others at the start, spread evenly over at most share points."""
    points = []
    base = space.base()
    for variable in space.variables:
        count = len(variable.choices)
        take = count if count <= share else share
        picks = sorted({int(round(position)) for position in np.linspace(0, count - 1, take)})
        points += [{**base, variable.name: variable.choices[pick]} for pick in picks]
    return points


def stride_of(variable, fraction):
    return max(1, int(round(fraction * (len(variable.choices) - 1))))


def neighbours(space, values, fraction):
    """One step up and down of every variable, each step that fraction of its own range, at least one value."""
    found = []
    for variable in space.variables:
        position = variable.index(values[variable.name])
        if variable.name == VARIANT:
            found += [{**values, VARIANT: other} for other in variable.choices if other != values[VARIANT]]
            continue
        stride = stride_of(variable, fraction)
        for move in (-stride, stride):
            other = position + move
            if 0 <= other < len(variable.choices):
                found.append({**values, variable.name: variable.choices[other]})
    return found


def combined_point(space, records):
    """Each variable at the best value of its own sweep."""
    base = space.base()
    point = dict(base)
    for variable in space.variables:
        own = [record for record in records if record.get("status") == "ok" and all(
            record["values"][other] == base[other] for other in base if other != variable.name)]
        if own:
            point[variable.name] = min(own, key=objective)["values"][variable.name]
    return point


class Search:
    """Sweep, then a local search with shrinking strides around the best points, within a budget by count."""

    def __init__(self, space, budget, seed=SEED, jobs=1):
        self.space = space
        self.budget = budget
        self.rng = np.random.default_rng(seed)
        self.batch = max(1, jobs)
        self.records = []
        self.seen = set()
        self.fraction = 1 / 8  # of each variable's range, halved as the points around the best run out

    def finest(self):
        return all(stride_of(variable, self.fraction) == 1 for variable in self.space.variables
                   if variable.name != VARIANT)

    def take(self, points, room):
        """Up to room points not evaluated yet, in order; only these count as seen."""
        taken = []
        for point in points:
            key = key_of(point)
            if key not in self.seen and len(taken) < room:
                self.seen.add(key)
                taken.append(point)
        return taken

    def shuffled(self, points):
        return [points[position] for position in self.rng.permutation(len(points))]

    def first(self):
        share = max(2, int(self.budget * SWEEP_SHARE) // len(self.space.variables))
        points = [self.space.base()] + sweep_points(self.space, share)
        return self.take(points, len(points))

    def unseen(self, points):
        return [point for point in points if key_of(point) not in self.seen]

    def next(self, room):
        """Up to room new points around the best records so far, then anywhere once those run out."""
        ranked = sorted((record for record in self.records if record["status"] == "ok"), key=objective)
        points = self.unseen([combined_point(self.space, self.records)]) if ranked else []
        while len(points) < room:
            for record in ranked[:3]:
                points += self.shuffled(self.unseen(neighbours(self.space, record["values"], self.fraction)))
            if len(points) >= room or self.finest():
                break
            self.fraction /= 2
        for record in ranked[3:]:
            if len(points) >= room:
                break
            points += self.shuffled(self.unseen(neighbours(self.space, record["values"], 0)))
        for _ in range(50 * room):
            if len(self.unseen(points)) >= room:
                break
            points.append({variable.name: variable.choices[self.rng.integers(len(variable.choices))]
                           for variable in self.space.variables})
        return self.take(points, room)


def run(space, budget, executor, folder, seed=SEED, jobs=1, progress=print, records_path=None):
    """Evaluate up to budget candidates through the executor; returns every record in evaluation order."""
    search = Search(space, budget, seed, jobs)
    pending = search.first()
    index = 0
    folder = Path(folder)
    if records_path is not None:
        Path(records_path).parent.mkdir(parents=True, exist_ok=True)
        Path(records_path).write_text("")
    while index < budget:
        if not pending:
            pending = search.next(min(search.batch, budget - index))
            if not pending:
                break
        wave, pending = pending[:min(search.batch, budget - index)], pending[min(search.batch, budget - index):]
        tasks = []
        for values in wave:
            task = Task(space.cell, index, values, str(space.root.resolve()), "", str(Path.cwd()))
            task.folder = str((folder / task.name).resolve())
            tasks.append(task)
            index += 1
        futures = [executor.submit(evaluate, task) for task in tasks]
        wait(futures)
        records = [future.result() for future in futures]
        search.records += records
        for record in records:
            if records_path is not None:
                with open(records_path, "a") as handle:
                    handle.write(json.dumps(record) + "\n")
        best = min(search.records, key=objective)
        progress(report_line(len(search.records), budget, best, records))
    return search.records


def report_line(done, budget, best, latest):
    failed = sum(record["status"] != "ok" for record in latest)
    text = f"size: {done} of {budget} evaluations"
    if best["status"] == "ok":
        ned, delay, area = objective(best)
        text += f", best {best['name']} ned {ned:.3f}% delay {delay * 1e3:.1f} ps area {area:.2f} um2"
    else:
        text += ", no good point yet"
    if failed:
        text += f", {failed} of the last {len(latest)} failed"
    return text


def budget_for(space, per_variable=PER_VARIABLE, given=None):
    least = per_variable * len(space.variables)
    if given is None:
        return least
    if given < least:
        raise SizeError(f"a budget of {given} is under {per_variable} evaluations for each of "
                        f"{len(space.variables)} variables ({least})")
    return given


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.size",
                                     description="Sizing loop: draw, extract and simulate candidates of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--budget", type=int, help=f"evaluations, at least {PER_VARIABLE} for each variable")
    parser.add_argument("--jobs", type=int, default=1, help="candidates evaluated at once, one ngspice thread each")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", type=Path, help="default build/size/CELL")
    parser.add_argument("--variables", nargs="+", help="search these alone, the others held at the sizing file")
    arguments = parser.parse_args(argv)

    try:
        space = read_space(arguments.cell, arguments.root)
        if arguments.variables:
            unknown = set(arguments.variables) - {variable.name for variable in space.variables}
            if unknown:
                raise SizeError(f"no bounds row or variant for {', '.join(sorted(unknown))}")
            held = {variable.name: variable.base for variable in space.variables
                    if variable.name not in arguments.variables}
            space.variables = [variable for variable in space.variables if variable.name in arguments.variables]
        else:
            held = {}
        budget = budget_for(space, given=arguments.budget)
    except (SizeError, topology.TopologyError) as error:
        print(f"size: FAIL, {error}", file=sys.stderr)
        return 1
    folder = arguments.folder or arguments.root / "build" / "size" / arguments.cell
    folder.mkdir(parents=True, exist_ok=True)
    records_path = folder / "evaluations.jsonl"
    print(f"size: {arguments.cell}, {len(space.variables)} variables "
          f"({', '.join(v.name for v in space.variables)}), budget {budget}, seed {arguments.seed}, "
          f"{arguments.jobs} jobs", flush=True)

    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=arguments.jobs) as executor:
        records = run(space, budget, executor, folder / "runs", arguments.seed, arguments.jobs,
                      progress=lambda line: print(line, flush=True), records_path=records_path)
    wall = time.monotonic() - started
    run_record = {"cell": arguments.cell, "seed": arguments.seed, "budget": budget, "evaluations": len(records),
                  "failed": sum(record["status"] != "ok" for record in records), "jobs": arguments.jobs,
                  "wall_s": round(wall, 1), "variables": [v.name for v in space.variables],
                  "start": space.base(), "held": held,
                  "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    (folder / "run.json").write_text(json.dumps(run_record, indent=1) + "\n")
    ranked = rank(records)
    if not ranked:
        print("size: FAIL, no candidate finished", file=sys.stderr)
        return 1
    best = ranked[0]
    print(f"size: chose {best['name']} {json.dumps(best['values'])}, "
          + ", ".join(f"ned {corner} {best['corners'][corner]['ned_pct']:.3f}%" for corner in CORNERS)
          + f", {len(records)} evaluations in {wall:.0f} s on {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
