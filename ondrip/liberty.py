import argparse
import json
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ondrip import characterise, constraint, spice, topology

# Energy in pJ, capacitance in pF, time in ns, as the kit's hd libraries.
HEADER = """\
/* Written by python -m ondrip.liberty from the ngspice runs of python -m ondrip.characterise. */
library ("{library}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "{conditions}";
    operating_conditions ("{conditions}") {{
        voltage : {vdd:.10f};
        process : 1.0000000000;
        temperature : {temp:.10f};
        tree_type : "balanced_tree";
    }}
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : {temp:.10f};
    nom_voltage : {vdd:.10f};
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", {vdd:.10f});
    voltage_map ("VPWR", {vdd:.10f});
    lu_table_template ("del_1_7_7") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
    power_lut_template ("power_outputs_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
    lu_table_template ("constraint_3_0_1") {{
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }}
    lu_table_template ("vio_3_3_1") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    lu_table_template ("driver_waveform_template") {{
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }}
    normalized_driver_waveform ("driver_waveform_template") {{
        index_1 ("{slews}");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ({ramps});
    }}
"""

TABLE_INDENT = " " * 16


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.10f}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def table(name, template, rows, index_1, index_2=None, indent=TABLE_INDENT):
    lines = [f'{indent}{name} ("{template}") {{', f'{indent}    index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{indent}    index_2 ("{numbers(index_2)}");')
        body = ", \\\n".join(f'{indent}        "{numbers(row)}"' for row in rows).lstrip()
        lines.append(f"{indent}    values ({body});")
    else:
        lines.append(f'{indent}    values ("{numbers(rows)}");')
    lines.append(f"{indent}}}")
    return lines


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def liberty_function(cell, rail):
    text = f"{cell.clock}&({cell.function[rail]})"
    return re.sub(r"\s+", "", text)


# CELL

def constraint_groups(cell, result, rail):
    """setup_falling with the latest rise and setup_rising with the latest fall, both set by energy."""
    found = result.get("constraints")
    if found is None:
        raise LibertyError(f"{cell.name} at {result['corner']}: the characterisation holds no constraint scan")
    template = found["template"]
    lines = []
    for kind in constraint.TIMING_TYPES:
        try:
            rows = found["tables"][rail][kind]
        except KeyError:
            raise LibertyError(f"{cell.name} at {result['corner']}: no {kind} constraint of {rail}") from None
        if len(rows) != len(template) or any(len(row) != len(template) for row in rows):
            raise LibertyError(f"{cell.name} at {result['corner']}: the {kind} constraint of {rail} is not {len(template)} by {len(template)}")
        lines.append("            timing () {")
        lines += table(constraint.TABLES[kind], constraint.TEMPLATE, rows, template, template)
        lines += [f'                related_pin : "{cell.clock}";',
                  f'                timing_type : "{constraint.TIMING_TYPES[kind]}";', "            }"]
    return lines


def cell_text(cell, result, area):
    slews, loads = result["slews"], result["loads"]
    lines = [f'    cell ("{cell.name}") {{']
    leakage = result["leakage"]
    for entry in leakage:
        lines += ["        leakage_power () {", f'            value : {number(entry["power_nw"])};',
                  f'            when : "{condition(entry["state"])}";', "        }"]
    lines += [f"        area : {number(area)};",
              f"        cell_leakage_power : {number(sum(e['power_nw'] for e in leakage) / len(leakage))};",
              '        driver_waveform_fall : "ramp";',
              '        driver_waveform_rise : "ramp";']
    for role, kind in (("ground", "primary_ground"), ("pwell", "pwell"), ("nwell", "nwell"), ("power", "primary_power")):
        net = cell.supplies[role]
        lines += [f'        pg_pin ("{net}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{net}";', "        }"]

    pins = result["pins"]
    for pair in cell.inputs:
        for rail in pair:
            figures = pins[rail]
            rise, fall = figures["quiet_rise_capacitance"], figures["quiet_fall_capacitance"]
            lines += [f'        pin ("{rail}") {{',
                      f"            capacitance : {number((rise + fall) / 2)};",
                      '            clock : "false";',
                      '            direction : "input";',
                      f"            fall_capacitance : {number(fall)};",
                      "            internal_power () {",
                      f'                fall_power ("scalar") {{ values ("{number(figures["energy_fall"])}"); }}',
                      f'                rise_power ("scalar") {{ values ("{number(figures["energy_rise"])}"); }}',
                      "            }",
                      f"            max_transition : {number(slews[-1])};",
                      f'            related_ground_pin : "{cell.supplies["ground"]}";',
                      f'            related_power_pin : "{cell.supplies["power"]}";',
                      f"            rise_capacitance : {number(rise)};"]
            lines += constraint_groups(cell, result, rail)
            lines.append("        }")

    clock = pins[cell.clock]
    pulse_slews = result["pulse_slews"]
    lines += [f'        pin ("{cell.clock}") {{',
              f"            capacitance : {number((clock['rise_capacitance'] + clock['fall_capacitance']) / 2)};",
              '            clock : "true";',
              '            direction : "input";',
              f"            fall_capacitance : {number(clock['fall_capacitance'])};",
              f"            max_transition : {number(slews[-1])};",
              f'            related_ground_pin : "{cell.supplies["ground"]}";',
              f'            related_power_pin : "{cell.supplies["power"]}";',
              f"            rise_capacitance : {number(clock['rise_capacitance'])};",
              "            timing () {"]
    lines += table("fall_constraint", "constraint_3_0_1", result["pulse_low"], pulse_slews)
    lines.append(f'                related_pin : "{cell.clock}";')
    lines += table("rise_constraint", "constraint_3_0_1", result["pulse_high"], pulse_slews)
    lines += ['                timing_type : "min_pulse_width";', "            }", "        }"]

    for pair in cell.outputs:
        for rail in pair:
            arcs = result["clock_arcs"][rail]
            power = result["clock_power"][rail]
            lines += [f'        pin ("{rail}") {{',
                      '            direction : "output";',
                      f'            function : "{liberty_function(cell, rail)}";',
                      "            internal_power () {"]
            lines += table("fall_power", "power_outputs_1", power["fall"], slews, loads)
            lines.append(f'                related_pin : "{cell.clock}";')
            lines += table("rise_power", "power_outputs_1", power["rise"], slews, loads)
            lines += ["            }",
                      f"            max_capacitance : {number(loads[-1])};",
                      f"            max_transition : {number(max(max(row) for row in arcs['slew_rise'] + arcs['slew_fall']))};",
                      f'            related_ground_pin : "{cell.supplies["ground"]}";',
                      f'            related_power_pin : "{cell.supplies["power"]}";']
            # Edge arcs end the clock at CLK, so a timer launches the rail as data and never
            # traces it as a clock net.
            for kind, delay, slew, table_delay, table_slew in (("rising_edge", "cell_rise", "rise_transition", "delay_rise", "slew_rise"),
                                                                ("falling_edge", "cell_fall", "fall_transition", "delay_fall", "slew_fall")):
                lines.append("            timing () {")
                lines += table(delay, "del_1_7_7", arcs[table_delay], slews, loads)
                lines.append(f'                related_pin : "{cell.clock}";')
                lines += table(slew, "del_1_7_7", arcs[table_slew], slews, loads)
                lines += ['                timing_sense : "non_unate";', f'                timing_type : "{kind}";', "            }"]
            for arc in result["input_arcs"]:
                if arc["output"] != rail:
                    continue
                lines.append("            timing () {")
                lines += table("cell_rise", "del_1_7_7", arc["delay"], slews, loads)
                lines.append(f'                related_pin : "{arc["rail"]}";')
                lines += table("rise_transition", "del_1_7_7", arc["slew"], slews, loads)
                lines += ['                timing_sense : "positive_unate";', '                timing_type : "combinational";', "            }"]
            lines.append("        }")
    lines.append("    }")
    return "\n".join(lines) + "\n"


def library_text(corner, cells):
    """cells: (topology cell, characterisation result, area in um2) in library order."""
    slews = characterise.SLEWS
    ramps = ", \\\n            ".join(f'"0.0000000000, {number(slew * characterise.RAMP / 2)}, {number(slew * characterise.RAMP)}"' for slew in slews)
    text = HEADER.format(library=corner.library, conditions=corner.library.split("__", 1)[1],
                         vdd=corner.vdd, temp=corner.temp, slews=numbers(slews), ramps=ramps)
    for cell, result, area in cells:
        if result["corner"] != corner.name or abs(result["vdd"] - corner.vdd) > 1e-9:
            raise LibertyError(f"{cell.name}: result is for {result['corner']}, not {corner.name}")
        text += cell_text(cell, result, area)
    return text + "}\n"


def lef_area(path):
    text = Path(path).read_text()
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# READING

def load(path):
    """Parse a Liberty file; a missing or garbled file raises LibertyError."""
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    except Exception as error:  # the parser raises lark's own exceptions
        raise LibertyError(f"{path} is not valid Liberty: {error}") from error


def unquote(value):
    return str(value).strip('"')


def find_cell(library, name):
    for group in library.get_groups("cell"):
        if unquote(group.args[0]) == name:
            return group
    raise LibertyError(f"no cell {name}")


def find_pin(cell, name):
    for group in cell.get_groups("pin"):
        if unquote(group.args[0]) == name:
            return group
    raise LibertyError(f"cell {unquote(cell.args[0])} has no pin {name}")


def arcs(pin, related, timing_type=None):
    found = []
    for group in pin.get_groups("timing"):
        if unquote(group["related_pin"]) != related:
            continue
        if timing_type is not None and unquote(group["timing_type"]) != timing_type:
            continue
        found.append(group)
    return found


def table_value(timing, name, slew, load):
    """Value of a two-index table at one of its grid points; a point off the grid raises."""
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise LibertyError(f"{len(groups)} tables named {name}")
    group = groups[0]
    try:
        first = [float(value) for value in group.get_array("index_1")[0]]
        second = [float(value) for value in group.get_array("index_2")[0]]
        values = group.get_array("values")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise LibertyError(f"table {name} is garbled: {error}") from error
    row = [index for index, value in enumerate(first) if abs(value - slew) <= 1e-9]
    column = [index for index, value in enumerate(second) if abs(value - load) <= 1e-12]
    if not row or not column:
        raise LibertyError(f"table {name} has no grid point at slew {slew} and load {load}")
    return float(values[row[0]][column[0]])


def constraint_table(pin, related, timing_type, name):
    """Rows (related pin transition) and columns (constrained pin transition) of one constraint group."""
    groups = arcs(pin, related, timing_type)
    if len(groups) != 1:
        raise LibertyError(f"{len(groups)} {timing_type} groups from {related}")
    tables = groups[0].get_groups(name)
    if len(tables) != 1:
        raise LibertyError(f"the {timing_type} group from {related} has {len(tables)} {name} tables")
    table_group = tables[0]
    try:
        first = [float(value) for value in table_group.get_array("index_1")[0]]
        second = [float(value) for value in table_group.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in table_group.get_array("values")]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise LibertyError(f"table {name} of {timing_type} is garbled: {error}") from error
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyError(f"table {name} of {timing_type} does not match its indices")
    return first, second, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.liberty")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--limits", default="signoff/ondrip.limits.toml")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    try:
        corner = characterise.read_corner(root / arguments.limits, arguments.corner)
        cells = []
        for name in arguments.cells:
            path = root / arguments.results / corner.name / f"{name}.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise LibertyError(f"cannot read characterisation {path}: {error}") from error
            cells.append((topology.load(name, root), result, lef_area(root / "build" / "lef" / f"{name}.lef")))
        text = library_text(corner, cells)
    except (LibertyError, characterise.CharacteriseError, topology.TopologyError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out = root / arguments.out / f"{corner.library}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    load(out)
    print(f"{corner.name}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
