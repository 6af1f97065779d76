import argparse
import json
import re
import sys
from pathlib import Path

import numpy

from ondrip import blocktiming, second_opinion, spef
from ondrip.blocktiming import TimingError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "power.tcl"
CELLS = ("sabl_and2_1",)
HAND_BAND = (0.97, 1.03)  # of OpenSTA's figure; a rail counted twice or activity per second is far outside
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"(-?\d\.\d+e[-+]\d+)"
GROUP_ROW = re.compile(rf"^(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(-?[\d.]+|nan)%$")
INSTANCE_ROW = re.compile(rf"^{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)$")
BENCH_FIGURE = "spec.sabl_and2_1_energy"


# REPORT PARSERS

def parse_power(text):
    """Rows of report_power by group, each (internal, switching, leakage, total) in W."""
    rows = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped.startswith(("Group", "Power")):
            continue
        if re.fullmatch(r"(-?[\d.]+%\s*){3}", stripped):
            continue
        match = GROUP_ROW.match(stripped)
        if not match:
            raise TimingError(f"power report: unparsed line {stripped!r}")
        name = match.group(1)
        if name not in GROUPS or name in rows:
            raise TimingError(f"power report: group {name} unknown or given twice")
        values = tuple(float(value) for value in match.groups()[1:5])
        if abs(sum(values[:3]) - values[3]) > 1e-4 * abs(values[3]) + 1e-15:
            raise TimingError(f"power report: {name} parts do not add to its total")
        rows[name] = values
    missing = [name for name in GROUPS if name not in rows]
    if missing:
        raise TimingError(f"power report: no {', '.join(missing)} row")
    summed = sum(rows[name][3] for name in GROUPS[:-1])
    if abs(summed - rows["Total"][3]) > 1e-4 * abs(rows["Total"][3]) + 1e-15:
        raise TimingError("power report: the groups do not add to the total")
    return rows


def parse_instances(text):
    rows = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped.startswith(("Internal", "Power")):
            continue
        match = INSTANCE_ROW.match(stripped)
        if not match:
            raise TimingError(f"instance power report: unparsed line {stripped!r}")
        name = match.group(5)
        if name in rows:
            raise TimingError(f"instance power report: {name} is given twice")
        rows[name] = tuple(float(value) for value in match.groups()[:4])
    if not rows:
        raise TimingError("instance power report holds no instance")
    return rows


def parse_design(text):
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise TimingError("design list of the power run is cut short")
    design = {"instances": {}, "clock_pins": set(), "output_ports": set()}
    for line in lines[:-1]:
        words = line.split()
        if words[:1] == ["period"] and len(words) == 2:
            design["period"] = float(words[1])
        elif words[:1] == ["clocks"] and len(words) == 2:
            design["clocks"] = int(words[1])
        elif words[:1] == ["rail_nets"] and len(words) == 2:
            design["rail_nets"] = int(words[1])
        elif words[:1] == ["instance"] and len(words) == 5:
            design["instances"][words[1]] = {"cell": words[2], "slew_rise": float(words[3]), "slew_fall": float(words[4])}
        elif words[:1] == ["clock_pin"] and len(words) == 2:
            design["clock_pins"].add(words[1])
        elif words[:1] == ["output_port"] and len(words) == 2:
            design["output_ports"].add(words[1])
        else:
            raise TimingError(f"design list of the power run: unparsed line {line!r}")
    for key in ("period", "clocks", "rail_nets"):
        if key not in design:
            raise TimingError(f"design list of the power run has no {key}")
    if design["clocks"] != 1:
        raise TimingError(f"the power run needs exactly one clock, the design has {design['clocks']}")
    if not design["instances"]:
        raise TimingError("the power run found no project cell")
    return design


def parse_activity(text):
    """Pins that report_activity_annotation lists as unannotated."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TimingError("activity report is empty")
    unannotated, listing = [], False
    for line in lines:
        if line == "Unannotated pins:":
            listing = True
        elif listing:
            unannotated.append(line)
        elif not re.fullmatch(r"\w+\s+\d+", line):
            raise TimingError(f"activity report: unparsed line {line!r}")
    return unannotated


# HAND CALCULATION

def interpolate(axis_1, axis_2, values, x, y):
    """Bilinear value of a table, extrapolated from the outer cells as OpenSTA does."""
    def bracket(axis, point):
        index = int(numpy.clip(numpy.searchsorted(axis, point) - 1, 0, len(axis) - 2))
        return index, (point - axis[index]) / (axis[index + 1] - axis[index])

    i, u = bracket(axis_1, x)
    j, v = bracket(axis_2, y)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _table(library, group, name):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise TimingError(f"{name} appears {len(tables)} times")
    table = tables[0]
    template_name = second_opinion._text(table.args[0]) if table.args else ""
    templates = library.get_groups("power_lut_template", template_name) + library.get_groups("lu_table_template", template_name)
    if len(templates) != 1:
        raise TimingError(f"{name}: template {template_name or 'missing'} is not defined once")
    template = templates[0]
    try:
        axes = []
        for key in ("index_1", "index_2"):
            axis = second_opinion._axis(table, key)
            axes.append(axis if axis is not None else second_opinion._axis(template, key))
        values = second_opinion._array(table, "values")
    except second_opinion.SecondOpinionError as error:
        raise TimingError(str(error)) from error
    variables = (second_opinion._text(template.get("variable_1", "")), second_opinion._text(template.get("variable_2", "")))
    return variables, axes, values


def output_energy(library, cell, pin, slew_rise, slew_fall, load_pf):
    """Mean of the rise and fall internal energy of an output pin's CLK table, in pJ."""
    pins = cell.get_groups("pin", pin)
    if len(pins) != 1:
        raise TimingError(f"pin {pin} is defined {len(pins)} times")
    groups = pins[0].get_groups("internal_power")
    if len(groups) != 1:
        raise TimingError(f"pin {pin} has {len(groups)} internal_power groups; the hand check reads exactly one")
    energies = []
    for name, slew in (("rise_power", slew_rise), ("fall_power", slew_fall)):
        variables, axes, values = _table(library, groups[0], name)
        if variables == ("input_transition_time", "total_output_net_capacitance"):
            energies.append(interpolate(axes[0], axes[1], values, slew, load_pf))
        elif variables == ("total_output_net_capacitance", "input_transition_time"):
            energies.append(interpolate(axes[0], axes[1], values, load_pf, slew))
        else:
            raise TimingError(f"pin {pin} {name}: template variables {variables}")
    return sum(energies) / 2


def input_energy(cell, pin):
    """Mean of the scalar rise and fall internal energy of an input pin, in pJ, or 0 without a group."""
    pins = cell.get_groups("pin", pin)
    if len(pins) != 1:
        raise TimingError(f"pin {pin} is defined {len(pins)} times")
    groups = pins[0].get_groups("internal_power")
    if not groups:
        return 0.0
    if len(groups) != 1 or "when" in groups[0]:
        raise TimingError(f"pin {pin}: the hand check reads one unconditional internal_power group")
    energies = []
    for name in ("rise_power", "fall_power"):
        tables = groups[0].get_groups(name)
        if len(tables) != 1:
            raise TimingError(f"pin {pin}: {name} appears {len(tables)} times")
        energies.append(float(second_opinion._array(tables[0], "values").ravel()[0]))
    return sum(energies) / 2


def pin_capacitance(library, cell_name, pin):
    cells = [cell for cell in library.get_groups("cell") if second_opinion._text(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise TimingError(f"cell {cell_name} is defined {len(cells)} times")
    pins = cells[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise TimingError(f"{cell_name} pin {pin} is defined {len(pins)} times")
    values = [float(pins[0][key]) for key in ("rise_capacitance", "fall_capacitance", "capacitance") if key in pins[0]]
    if not values:
        raise TimingError(f"{cell_name} pin {pin} has no capacitance")
    return max(values)


def hand_energy(library_path, instance, cell_name, slew_rise, slew_fall, nets, cell_of):
    """Energy per cycle of one cell in fJ from the Liberty tables and the SPEF, at one transition per rail a cycle."""
    library = second_opinion.read_library(library_path)
    vdd = float(library["nom_voltage"])
    cell = [cell for cell in library.get_groups("cell") if second_opinion._text(cell.args[0]) == cell_name][0]
    parts = {"internal": 0.0, "switching": 0.0, "loads_ff": {}}
    for net in nets.values():
        for owner, pin, direction in net.pins:
            if owner != instance:
                continue
            if direction == "O":
                if net.ports:
                    raise TimingError(f"{instance}/{pin} drives the port {net.ports[0]}, whose load the hand check does not hold")
                load_ff = net.total_ff + 1e3 * sum(pin_capacitance(library, cell_of[sink], sink_pin)
                                                   for sink, sink_pin, kind in net.pins if kind == "I")
                parts["loads_ff"][pin] = load_ff
                parts["internal"] += 1e3 * output_energy(library, cell, pin, slew_rise, slew_fall, load_ff * 1e-3)
                parts["switching"] += 0.5 * load_ff * vdd ** 2
            elif direction == "I" and pin != "CLK":
                parts["internal"] += 1e3 * input_energy(cell, pin)
    if len(parts["loads_ff"]) < 2:
        raise TimingError(f"{instance} drives {len(parts['loads_ff'])} rails in the SPEF, not two")
    parts["total"] = parts["internal"] + parts["switching"]
    return parts


def pick_instance(design, nets):
    """The first project cell by name whose rails feed only other cells, so that no port load enters."""
    driving = {}
    for net in nets.values():
        for owner, pin, direction in net.pins:
            if direction == "O":
                driving.setdefault(owner, []).append(net)
    for name in sorted(design["instances"]):
        outputs = driving.get(name, [])
        if len(outputs) == 2 and not any(net.ports for net in outputs):
            return name
    raise TimingError("no project cell drives two rails without a port")


def hand_agrees(ratio):
    return HAND_BAND[0] <= ratio <= HAND_BAND[1]


# RUN

def bench_energy(report):
    path = Path(report)
    if not path.is_file():
        return None, f"no signoff report at {path}"
    try:
        value = json.loads(path.read_text())["figures"][BENCH_FIGURE]
    except (KeyError, ValueError) as error:
        raise TimingError(f"{path} has no figure {BENCH_FIGURE}") from error
    return float(value), f"{BENCH_FIGURE} of {path}"


def run_power(netlist, design_name, sdc, spef_path, out, corner="tt", clocks="propagated", clock_slew=0.0,
              project_libs=None, kit_libs=None, cells=CELLS, script=SCRIPT):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if project_libs is None:
        project_libs, kit_libs = blocktiming.corner_libraries(corner)
    for name in ("design.txt", "activity.rpt", "power.rpt", "instances.rpt"):
        (out / name).unlink(missing_ok=True)
    blocktiming.run_script(script, out,
                           ONDRIP_LIBS=" ".join(str(Path(path).resolve()) for path in list(project_libs) + list(kit_libs)),
                           ONDRIP_NETLIST=str(Path(netlist).resolve()), ONDRIP_DESIGN=design_name,
                           ONDRIP_SPEF=str(Path(spef_path).resolve()) if spef_path else "",
                           ONDRIP_SDC=str(Path(sdc).resolve()), ONDRIP_CLOCKS=clocks,
                           ONDRIP_CLOCK_SLEW=f"{clock_slew:g}", ONDRIP_CELLS=" ".join(cells), ONDRIP_OUT=str(out.resolve()))

    def text(name):
        path = out / name
        if not path.is_file():
            raise TimingError(f"{path} was not written")
        return path.read_text()

    design = parse_design(text("design.txt"))
    unannotated = parse_activity(text("activity.rpt"))
    stray = [pin for pin in unannotated if pin not in design["clock_pins"] and pin not in design["output_ports"]]
    if stray:
        raise TimingError(f"pins without a set activity outside the clock network: {', '.join(stray[:5])}")
    return design, parse_power(text("power.rpt")), parse_instances(text("instances.rpt"))


def energies(design, power, instances):
    """Energy per cycle in fJ: the design over its project cells, and each project cell."""
    period = design["period"] * 1e-9
    count = len(design["instances"])
    cells = {}
    for name in design["instances"]:
        if name not in instances:
            raise TimingError(f"the instance report has no {name}")
        cells[name] = instances[name][3] * period * 1e15
    return {
        "per_cell_fj": power["Total"][3] * period * 1e15 / count,
        "clock_per_cell_fj": power["Clock"][3] * period * 1e15 / count,
        "cells_fj": cells,
        "count": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.blockpower")
    parser.add_argument("--results", required=True, type=Path, help="flow results folder of the block")
    parser.add_argument("--design", required=True)
    parser.add_argument("--out", required=True, type=Path)
    # make block runs before signoff, so the bench's figure is read only from a report that is named
    parser.add_argument("--bench", type=Path, help="signoff report.json that holds the bench's energy")
    args = parser.parse_args(argv)

    spef_path = args.results / "6_final.spef"
    try:
        design, power, instances = run_power(args.results / "6_final.v", args.design, args.results / "6_final.sdc",
                                             spef_path, args.out)
        figures = energies(design, power, instances)
        nets = spef.read(spef_path)
        cell_of = {name: entry["cell"] for name, entry in design["instances"].items()}
        instance = pick_instance(design, nets)
        entry = design["instances"][instance]
        project_libs, _ = blocktiming.corner_libraries("tt")
        hand = hand_energy(project_libs[0], instance, entry["cell"], entry["slew_rise"], entry["slew_fall"], nets, cell_of)
        bench, bench_source = (None, "no signoff report given") if args.bench is None else bench_energy(args.bench)
    except (TimingError, spef.SpefError, second_opinion.SecondOpinionError) as error:
        print(f"blockpower: {error}", file=sys.stderr)
        return 1

    reported = figures["cells_fj"][instance]
    ratio = hand["total"] / reported
    cells = figures["cells_fj"].values()
    lines = [
        f"power at tt, one transition a cycle and duty 0.25 on every rail, period {design['period']:.4f} ns, "
        f"{figures['count']} project cells, {design['rail_nets']} rail nets",
        f"  design total {power['Total'][3] * 1e6:.3f} uW, clock network {power['Clock'][3] * 1e6:.3f} uW",
        f"  energy per cycle per project cell, whole design: {figures['per_cell_fj']:.2f} fJ "
        f"(clock network {figures['clock_per_cell_fj']:.2f} fJ of it)",
        f"  energy per cycle of each project cell, with the switching of its own rails: mean "
        f"{sum(cells) / len(cells):.2f} fJ, least {min(cells):.2f} fJ, most {max(cells):.2f} fJ",
    ]
    if bench is None:
        lines.append(f"  balance bench: not compared, {bench_source}")
    else:
        lines.append(f"  balance bench: {bench:.3f} fJ with 1.3 fF on each rail ({bench_source}); "
                     f"mean cell over bench {sum(cells) / len(cells) / bench:.3f}")
    loads = ", ".join(f"{pin} {value:.3f} fF" for pin, value in sorted(hand["loads_ff"].items()))
    lines.append(f"  hand check of {instance}: internal {hand['internal']:.2f} fJ + switching {hand['switching']:.2f} fJ "
                 f"= {hand['total']:.2f} fJ against OpenSTA's {reported:.2f} fJ (ratio {ratio:.4f}, loads {loads})")
    failed = not hand_agrees(ratio)
    lines.append("result: " + (f"FAIL, the hand check is outside {HAND_BAND[0]} to {HAND_BAND[1]}" if failed else "PASS"))
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
