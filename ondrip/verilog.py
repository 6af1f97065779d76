import argparse
import sys
from pathlib import Path

from ondrip import characterise, liberty, topology

SUPPLY_NETS = {"power": "supply1", "ground": "supply0", "nwell": "supply1", "pwell": "supply0"}
SPECIFY_SLEW = characterise.SLEWS[2]  # ns
SPECIFY_LOAD = characterise.STATED_LOAD  # pF


def functional_text(cell, specify=()):
    supplies = {net: role for role, net in cell.supplies.items()}
    signals = [port for port in cell.ports if port not in supplies]
    power = [port for port in cell.ports if port in supplies]
    outputs = {rail for pair in cell.outputs for rail in pair}
    outputs |= {entry["name"] for entry in cell.single_rail if entry["direction"] == "output"}
    for rail in (rail for pair in cell.outputs for rail in pair):
        if rail not in cell.function:
            raise ValueError(f"{cell.name}: no function for output {rail}")

    lines = [
        f"// Behavioural model of {cell.name}, with both output rails low while {cell.clock} is low.",
        "// Written by python -m ondrip.verilog from the topology and the typical Liberty.",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {cell.name} (",
    ]
    lines += [f"    {port}," for port in signals[:-1]] + [f"    {signals[-1]}"]
    if power:
        # The comma opens the block so the port list stays legal with the block left out.
        lines += ["`ifdef USE_POWER_PINS", "    ,"]
        lines += [f"    {port}," for port in power[:-1]] + [f"    {power[-1]}", "`endif"]
    lines += [");", ""]

    # PORTS
    for port in signals:
        lines.append(f"    {'output' if port in outputs else 'input '} {port};")
    if power:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    input  {port};" for port in power]
        lines.append("`else")
        lines += [f"    {SUPPLY_NETS[supplies[port]]} {port};" for port in power]
        lines.append("`endif")
    lines.append("")

    # FUNCTION
    for pair in cell.outputs:
        for rail in pair:
            lines.append(f"    assign {rail} = {cell.clock} & ({cell.function[rail]});")
    for entry in cell.single_rail:
        if entry["direction"] == "output" and "function" in entry:
            lines.append(f"    assign {entry['name']} = {entry['function']};")

    if specify:
        lines += ["", "    specify"] + [f"        {line}" for line in specify] + ["    endspecify"]

    lines += ["", "endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def write_functional(cell, path, specify=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(functional_text(cell, specify))
    return path


# SPECIFY

def specify_lines(cell, library):
    """Path delays read from the Liberty tables at one grid point (SPECIFY_SLEW, SPECIFY_LOAD)."""
    cell_group = liberty.find_cell(library, cell.name)
    lines = [f"// delays in ns from the Liberty tables at slew {SPECIFY_SLEW * 1000:g} ps and load {SPECIFY_LOAD * 1000:g} fF"]
    for rail in [rail for pair in cell.outputs for rail in pair]:
        pin = liberty.find_pin(cell_group, rail)
        rise = liberty.arcs(pin, cell.clock, "rising_edge")
        fall = liberty.arcs(pin, cell.clock, "falling_edge")
        if len(rise) != 1 or len(fall) != 1:
            raise liberty.LibertyError(f"{cell.name}/{rail}: needs one rising_edge and one falling_edge arc from {cell.clock}")
        evaluate = liberty.table_value(rise[0], "cell_rise", SPECIFY_SLEW, SPECIFY_LOAD)
        precharge = liberty.table_value(fall[0], "cell_fall", SPECIFY_SLEW, SPECIFY_LOAD)
        lines.append(f"({cell.clock} => {rail}) = ({evaluate:.3f}, {precharge:.3f});")
        for pair in cell.inputs:
            for source in pair:
                found = liberty.arcs(pin, source, "combinational")
                if not found:
                    continue
                if len(found) != 1:
                    raise liberty.LibertyError(f"{cell.name}/{rail}: more than one arc from {source}")
                # Inputs only rise while the clock is high, so one delay covers the path.
                lines.append(f"({source} => {rail}) = {liberty.table_value(found[0], 'cell_rise', SPECIFY_SLEW, SPECIFY_LOAD):.3f};")
    lines += setup_lines(cell, cell_group)
    return lines


def interpolate(first, second, values, x, y):
    """Bilinear value of a table inside its index range."""
    if not first[0] <= x <= first[-1] or not second[0] <= y <= second[-1]:
        raise liberty.LibertyError(f"({x}, {y}) lies outside the table")
    row = min(max(index for index, value in enumerate(first) if value <= x), len(first) - 2)
    column = min(max(index for index, value in enumerate(second) if value <= y), len(second) - 2)
    u = (x - first[row]) / (first[row + 1] - first[row])
    v = (y - second[column]) / (second[column + 1] - second[column])
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def setup_lines(cell, cell_group):
    """Setup limits of every input rail, interpolated at the specify slew on CLK and on the rail."""
    lines = [f"// setup in ns from the constraint tables at slew {SPECIFY_SLEW * 1000:g} ps on {cell.clock} and on the rail"]
    for pair in cell.inputs:
        for rail in pair:
            pin = liberty.find_pin(cell_group, rail)
            for timing_type, table, data, reference in (("setup_falling", "rise_constraint", "posedge", "negedge"),
                                                        ("setup_rising", "fall_constraint", "negedge", "posedge")):
                value = interpolate(*liberty.constraint_table(pin, cell.clock, timing_type, table), SPECIFY_SLEW, SPECIFY_SLEW)
                lines.append(f"$setup({data} {rail}, {reference} {cell.clock}, {value:.3f});")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt", help="corner whose Liberty gives the specify delays")
    parser.add_argument("--root", default=".")
    parser.add_argument("--limits", default="signoff/ondrip.limits.toml")
    parser.add_argument("--libraries", default="build/lib")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    try:
        corner = characterise.read_corner(root / arguments.limits, arguments.corner)
        library = liberty.load(root / arguments.libraries / f"{corner.library}.lib")
        for name in arguments.cells:
            cell = topology.load(name, root)
            path = write_functional(cell, root / arguments.out / f"{name}.v", specify_lines(cell, library))
            print(f"{name}: {path}")
    except (liberty.LibertyError, characterise.CharacteriseError, topology.TopologyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
