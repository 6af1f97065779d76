import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROUTE_LOG = "5_2_route.log"

_ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")
_ITERATION = re.compile(r"Start (\d+)(?:st|nd|rd|th) ([a-z ]+) iteration")
_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations")
_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class FlowLogError(Exception):
    pass


@dataclass
class Step:
    name: str
    wall_s: float
    cpu_s: float


def read_steps(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FlowLogError(f"{folder}: no log folder")
    steps = []
    for path in sorted(folder.glob("*.log")):
        if path.name.endswith(".tmp.log"):
            raise FlowLogError(f"{path}: a step that did not finish")
        times = _ELAPSED.findall(path.read_text(errors="replace"))
        if not times:
            continue
        hours, minutes, seconds, user, system = times[-1]
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps.append(Step(path.name[:-len(".log")], wall, float(user) + float(system)))
    if not steps:
        raise FlowLogError(f"{folder}: no step log with an elapsed time")
    return steps


def read_route(path):
    """Violations after each detailed-route iteration as (iteration, kind, count), and the antenna
    check's net and pin counts that follow the route, or None where the log has none."""
    path = Path(path)
    if not path.is_file():
        raise FlowLogError(f"{path}: no detailed-route log")
    rows, iteration, antennas = [], None, {}
    for line in path.read_text(errors="replace").splitlines():
        match = _ITERATION.search(line)
        if match:
            if iteration is not None:
                raise FlowLogError(f"{path}: iteration {iteration[0]} has no violation count")
            iteration = (int(match.group(1)), match.group(2))
            continue
        match = _VIOLATIONS.search(line)
        if match:
            if iteration is None:
                raise FlowLogError(f"{path}: a violation count outside an iteration")
            rows.append((*iteration, int(match.group(1))))
            iteration = None
            continue
        match = _ANTENNA.search(line)
        if match:
            antennas[match.group(3)] = int(match.group(2))
    if iteration is not None:
        raise FlowLogError(f"{path}: iteration {iteration[0]} has no violation count")
    if not rows:
        raise FlowLogError(f"{path}: no detailed-route iteration")
    if antennas and set(antennas) != {"net", "pin"}:
        raise FlowLogError(f"{path}: the antenna check gives only its {', '.join(antennas)} count")
    return rows, (antennas["net"], antennas["pin"]) if antennas else None


def summary(folder, stages=None):
    steps = read_steps(folder)
    route, antennas = read_route(Path(folder) / ROUTE_LOG)
    if stages:
        found = {step.name for step in steps}
        missing = [stage for stage in stages if stage not in found]
        if missing:
            raise FlowLogError(f"{folder}: no finished log of {', '.join(missing)}")
    lines = ["step                        wall s    cpu s"]
    lines += [f"{step.name:<26} {step.wall_s:7.1f} {step.cpu_s:8.1f}" for step in steps]
    lines.append(f"{'total':<26} {sum(step.wall_s for step in steps):7.1f} {sum(step.cpu_s for step in steps):8.1f}")
    lines.append("")
    lines.append("detailed route iteration        violations")
    lines += [f"{iteration:<3} {kind:<27} {count:10d}" for iteration, kind, count in route]
    lines.append("")
    if antennas is None:
        lines.append("antenna check after routing: not in the log")
    else:
        lines.append(f"antenna check after routing: {antennas[0]} nets and {antennas[1]} pins in violation")
    return lines, route[-1][2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.flowlog",
                                     description="Step times and detailed-route violations of one flow run.")
    parser.add_argument("logs", type=Path, help="the run's log folder")
    parser.add_argument("--stages", nargs="*", default=[], metavar="STEP", help="steps that must have a log")
    parser.add_argument("--summary", type=Path)
    arguments = parser.parse_args(argv)

    try:
        lines, last = summary(arguments.logs, arguments.stages)
    except FlowLogError as error:
        print(f"flowlog: FAIL, {error}")
        return 1
    verdict = "FAIL" if last else "pass"
    lines.append(f"flowlog {arguments.logs}: {last} violations after the last iteration, {verdict}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.summary is not None:
        arguments.summary.parent.mkdir(parents=True, exist_ok=True)
        arguments.summary.write_text(text)
    return 1 if last else 0


if __name__ == "__main__":
    sys.exit(main())
