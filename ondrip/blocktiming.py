import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ondrip import second_opinion

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "sta.tcl"
CONFIG = ROOT / "signoff" / "ondrip.toml"
KIT_PREFIX = "sky130_fd_sc_hd__"
PROJECT_PREFIX = "ondrip__"
STA_TIMEOUT = 600  # s
SLACK_TOLERANCE = 2e-4  # ns, two units of the fourth printed digit

END_HEADERS = ("Required", "Endpoint", "Delay")
END_ROW = re.compile(r"^(\S+) \((\w+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP_LINE = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
PULSE_NUMBER = r"(-?\d+\.\d+)"


class TimingError(RuntimeError):
    pass


@dataclass
class Endpoint:
    name: str
    kind: str
    group: str
    required: float
    actual: float
    slack: float


@dataclass
class PulseCheck:
    pin: str
    sense: str
    required: float
    actual: float
    slack: float


# REPORT PARSERS

def parse_endpoints(text, check):
    """Rows of a report_checks -format end report; an empty list where no path was found."""
    title = {"setup": "max_delay/setup", "hold": "min_delay/hold"}[check]
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TimingError(f"{check} report is empty")
    if lines == ["No paths found."]:
        return []
    rows, group = [], None
    for line in lines:
        stripped = line.strip()
        header = GROUP_LINE.match(stripped)
        if header:
            if header.group(1) != title:
                raise TimingError(f"{check} report holds a {header.group(1)} group")
            group = header.group(2)
            continue
        if stripped.startswith(END_HEADERS) or set(stripped) == {"-"}:
            continue
        row = END_ROW.match(stripped)
        if not row or group is None:
            raise TimingError(f"{check} report: unparsed line {stripped!r}")
        name, kind, required, actual, slack, state = row.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE:
            raise TimingError(f"{check} report: {name} has slack {slack} against {expected:.4f} from its times")
        if (slack < 0) != (state == "VIOLATED"):
            raise TimingError(f"{check} report: {name} has slack {slack} marked {state}")
        rows.append(Endpoint(name, kind, group, required, actual, slack))
    if not rows:
        raise TimingError(f"{check} report has headers but no endpoint")
    return rows


def parse_pulse(text):
    """Checks of a report_check_types -min_pulse_width -verbose report."""
    checks, current = [], None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Pin:"):
            if current is not None:
                raise TimingError(f"pulse report: check of {current['pin']} has no slack")
            current = {"pin": stripped.split(None, 1)[1]}
            continue
        match = re.match(PULSE_NUMBER + r"\s+required pulse width \((high|low)\)$", stripped)
        if match:
            if current is None:
                raise TimingError("pulse report: a required width before any Pin line")
            current["required"], current["sense"] = float(match.group(1)), match.group(2)
            continue
        match = re.match(PULSE_NUMBER + r"\s+actual pulse width$", stripped)
        if match and current is not None:
            current["actual"] = float(match.group(1))
            continue
        match = re.match(PULSE_NUMBER + r"\s+slack \((MET|VIOLATED)\)$", stripped)
        if match and current is not None:
            missing = {"required", "actual"} - set(current)
            if missing:
                raise TimingError(f"pulse report: check of {current['pin']} has no {' or '.join(sorted(missing))} width")
            slack = float(match.group(1))
            if abs(current["actual"] - current["required"] - slack) > SLACK_TOLERANCE:
                raise TimingError(f"pulse report: {current['pin']} slack {slack} does not match its widths")
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise TimingError(f"pulse report: {current['pin']} has slack {slack} marked {match.group(2)}")
            checks.append(PulseCheck(current["pin"], current["sense"], current["required"], current["actual"], slack))
            current = None
    if current is not None:
        raise TimingError(f"pulse report: check of {current['pin']} has no slack")
    if not checks:
        raise TimingError("pulse report holds no check")
    return checks


def parse_limits(text):
    """Pulse widths that the script set on each CLK pin, from the project Liberty."""
    limits = []
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise TimingError("pulse limit list is cut short")
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 6 or words[0] != "limit":
            raise TimingError(f"pulse limit list: unparsed line {line!r}")
        limits.append({"pin": words[1], "cell": words[2], "slew": float(words[3]),
                       "high": float(words[4]), "low": float(words[5])})
    return limits


def parse_clock(text):
    """Nets, buffers and inverters, and sinks of the clock network walk."""
    nets, cells, sinks = [], [], []
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise TimingError("clock network list is cut short")
    for line in lines[:-1]:
        words = line.split()
        if words[:1] == ["net"] and len(words) == 2:
            nets.append(words[1])
        elif words[:1] == ["cell"] and len(words) == 4 and words[3] in ("buffer", "inverter"):
            cells.append((words[1], words[2], words[3]))
        elif words[:1] == ["sink"] and len(words) == 3:
            sinks.append((words[1], words[2]))
        else:
            raise TimingError(f"clock network list: unparsed line {line!r}")
    if not nets:
        raise TimingError("clock network list holds no net")
    return nets, cells, sinks


def parse_annotation(text):
    """Driver pins that the SPEF leaves wholly or partly unannotated."""
    found, current, counts = {"unannotated": [], "partial": []}, None, {}
    for line in text.splitlines():
        stripped = line.strip()
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", stripped)
        if match:
            current = "unannotated" if match.group(2) == "unannotated" else "partial"
            counts[current] = int(match.group(1))
        elif stripped and current is not None and len(stripped.split()) == 1:
            found[current].append(stripped)
        elif stripped:
            raise TimingError(f"parasitic annotation report: unparsed line {stripped!r}")
    if set(counts) != {"unannotated", "partial"}:
        raise TimingError("parasitic annotation report lacks a count")
    for key, count in counts.items():
        if len(found[key]) != count:
            raise TimingError(f"parasitic annotation report counts {count} {key} drivers and lists {len(found[key])}")
    return found


def worst(rows):
    return min(rows, key=lambda row: row.slack) if rows else None


# LIBERTY

def corner_libraries(corner, config=CONFIG, pdk_root=None):
    """The project Liberty of a corner from the signoff configuration, and the kit's of the same name."""
    with open(config, "rb") as stream:
        corners = {entry["name"]: entry["lib"] for entry in tomllib.load(stream).get("corner", [])}
    if corner not in corners:
        raise TimingError(f"corner {corner} is not in {config}")
    project = [ROOT / path for path in corners[corner]]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TimingError("PDK_ROOT is not set")
    kit = []
    for path in project:
        if not path.name.startswith(PROJECT_PREFIX):
            raise TimingError(f"{path.name} does not start with {PROJECT_PREFIX}, so its kit corner is unknown")
        kit.append(Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                   / (KIT_PREFIX + path.name[len(PROJECT_PREFIX):]))
    for path in project + kit:
        if not path.is_file():
            raise TimingError(f"Liberty {path} is missing")
    return project, kit


def pulse_tables(paths):
    """Tcl dict of each project cell's CLK min_pulse_width tables: pin, index, high and low widths in ns."""
    entries = []
    for path in paths:
        try:
            library = second_opinion.read_library(path)
            time_scale, _ = second_opinion.units(library)
        except second_opinion.SecondOpinionError as error:
            raise TimingError(str(error)) from error
        for cell in library.get_groups("cell"):
            name = second_opinion._text(cell.args[0])
            found = []
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    if second_opinion._text(timing.get("timing_type", "")) == "min_pulse_width":
                        found.append((second_opinion._text(pin.args[0]), timing))
            if len(found) != 1:
                raise TimingError(f"{path}: cell {name} has {len(found)} min_pulse_width groups")
            pin, timing = found[0]
            axes, widths = None, []
            for constraint in ("rise_constraint", "fall_constraint"):
                tables = timing.get_groups(constraint)
                if len(tables) != 1:
                    raise TimingError(f"{path}: {name} {pin} has {len(tables)} {constraint} tables")
                try:
                    axis = second_opinion._axis(tables[0], "index_1")
                    values = second_opinion._array(tables[0], "values").ravel()
                except second_opinion.SecondOpinionError as error:
                    raise TimingError(f"{path}: {name} {constraint}: {error}") from error
                if axis is None or len(axis) != len(values) or len(axis) < 2:
                    raise TimingError(f"{path}: {name} {constraint} has no usable index_1")
                if axes is not None and list(axes) != list(axis):
                    raise TimingError(f"{path}: {name} has high and low tables on different axes")
                axes = axis
                widths.append([value * time_scale for value in values])
            index = " ".join(f"{value * time_scale:.6g}" for value in axes)
            high, low = (" ".join(f"{value:.6g}" for value in table) for table in widths)
            entries.append(f"{name} {{{pin} {{{index}}} {{{high}}} {{{low}}}}}")
    if not entries:
        raise TimingError("no project cell has a min_pulse_width table")
    return "set pulse_tables [dict create " + " ".join(entries) + "]\n"


# RUN

def run_sta(corner, netlist, design, sdc, spef, out, clocks="propagated", clock_slew=0.0, project_libs=None,
            kit_libs=None, script=SCRIPT, timeout=STA_TIMEOUT):
    """Run OpenSTA with block/sta.tcl and return the parsed reports."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if project_libs is None:
        project_libs, kit_libs = corner_libraries(corner)
    for path in (netlist, sdc) + ((spef,) if spef else ()):
        if not Path(path).is_file():
            raise TimingError(f"{path} is missing")
    pulse = out / "pulse_tables.tcl"
    pulse.write_text(pulse_tables(project_libs))
    for name in ("setup.rpt", "hold.rpt", "pulse.rpt", "pulse_limits.txt", "clock.txt", "parasitics.rpt"):
        (out / name).unlink(missing_ok=True)

    run_script(script, out, timeout,
               ONDRIP_LIBS=" ".join(str(Path(path).resolve()) for path in list(project_libs) + list(kit_libs)),
               ONDRIP_NETLIST=str(Path(netlist).resolve()), ONDRIP_DESIGN=design,
               ONDRIP_SPEF=str(Path(spef).resolve()) if spef else "", ONDRIP_SDC=str(Path(sdc).resolve()),
               ONDRIP_CLOCKS=clocks, ONDRIP_CLOCK_SLEW=f"{clock_slew:g}",
               ONDRIP_PULSE=str(pulse.resolve()), ONDRIP_OUT=str(out.resolve()))
    found = read_reports(out)
    if not spef:
        found["annotation"] = None
        found["parasitics"] = "no SPEF read, so every net has no wire load"
    return found


def run_script(script, out, timeout=STA_TIMEOUT, **variables):
    """Run one OpenSTA script with its ONDRIP_ variables; any error line or exit status fails."""
    environment = dict(os.environ, **variables)
    command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise TimingError("sta is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise TimingError(f"sta ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (Path(out) / "sta.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if result.returncode or errors:
        raise TimingError(f"sta exited with {result.returncode} ({'; '.join(errors[:3]) or 'see sta.log'}) in {out}")
    return log


def read_reports(out):
    out = Path(out)

    def text(name):
        path = out / name
        if not path.is_file():
            raise TimingError(f"{path} was not written")
        return path.read_text()

    nets, cells, sinks = parse_clock(text("clock.txt"))
    return {
        "setup": parse_endpoints(text("setup.rpt"), "setup"),
        "hold": parse_endpoints(text("hold.rpt"), "hold"),
        "pulse": parse_pulse(text("pulse.rpt")),
        "limits": parse_limits(text("pulse_limits.txt")),
        "clock_nets": nets,
        "clock_cells": cells,
        "clock_sinks": sinks,
        "parasitics": text("parasitics.rpt").strip(),
        "annotation": parse_annotation(text("parasitics.rpt")),
    }


def verdict(reports):
    """Failures of one corner: negative setup, hold or pulse slack."""
    failures = []
    if not reports["setup"]:
        failures.append("no setup check on any path, so nothing was timed")
    for check in ("setup", "hold"):
        for row in reports[check]:
            if row.slack < 0:
                failures.append(f"{check} slack {row.slack:.4f} ns at {row.name}")
    for check in reports["pulse"]:
        if check.slack < 0:
            failures.append(f"{check.sense} pulse slack {check.slack:.4f} ns at {check.pin}")
    # only the output of an unloaded dummy in the clock tree may lack parasitics
    dummies = {name for name, _, _ in reports["clock_cells"]}
    annotation = reports["annotation"] or {"unannotated": [], "partial": []}
    for pin in annotation["unannotated"] + annotation["partial"]:
        if pin.rpartition("/")[0] not in dummies:
            failures.append(f"driver {pin} has no or partial parasitics")
    if not reports["limits"]:
        failures.append("no CLK pin of a project cell got a pulse width limit")
    return failures


def summary(corner, reports):
    lines = [f"corner {corner}"]
    for check in ("setup", "hold"):
        rows = reports[check]
        if not rows:
            lines.append(f"  worst {check} slack: no {check} check on any path")
            continue
        kinds = {}
        for row in rows:
            kinds.setdefault(row.kind, []).append(row)
        where = ", ".join(f"{len(found)} on {'output ports' if kind == 'output' else f'{kind} pins'} "
                          f"(worst {worst(found).slack:.4f})" for kind, found in sorted(kinds.items()))
        lines.append(f"  worst {check} slack: {worst(rows).slack:.4f} ns at {worst(rows).name}; endpoints {where}")
    pulse = worst(reports["pulse"])
    lines.append(f"  worst pulse width slack: {pulse.slack:.4f} ns at {pulse.pin} ({pulse.sense}), "
                 f"required {pulse.required:.4f} ns, actual {pulse.actual:.4f} ns")
    limits = reports["limits"]
    lines.append(f"  CLK pulse limits from the Liberty at the pin slews: high {min(l['high'] for l in limits):.4f} "
                 f"to {max(l['high'] for l in limits):.4f} ns, low {min(l['low'] for l in limits):.4f} to "
                 f"{max(l['low'] for l in limits):.4f} ns, CLK slew {min(l['slew'] for l in limits):.4f} to "
                 f"{max(l['slew'] for l in limits):.4f} ns, {len(limits)} pins")
    lines.append(f"  clock nets: {' '.join(reports['clock_nets'])}")
    cells = reports["clock_cells"]
    lines.append(f"  clock buffers and inverters: "
                 + (" ".join(f"{name} ({ref})" for name, ref, _ in cells) if cells else "none"))
    lines.append(f"  clock sinks: {len(reports['clock_sinks'])}")
    lines += [f"  {line}" for line in reports["parasitics"].splitlines()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.blocktiming")
    parser.add_argument("--results", required=True, type=Path, help="flow results folder of the block")
    parser.add_argument("--design", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    lines, failures = [], []
    try:
        for corner in args.corners:
            reports = run_sta(corner, args.results / "6_final.v", args.design, args.results / "6_final.sdc",
                              args.results / "6_final.spef", args.out / corner)
            lines += summary(corner, reports)
            failures += [f"{corner}: {failure}" for failure in verdict(reports)]
    except TimingError as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1
    lines.append("result: " + ("FAIL" if failures else "PASS"))
    lines += [f"  {failure}" for failure in failures]
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
