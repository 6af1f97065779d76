from pathlib import Path

SUPPLY_NETS = {"power": "supply1", "ground": "supply0", "nwell": "supply1", "pwell": "supply0"}


def functional_text(cell):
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

    lines += ["", "endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def write_functional(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(functional_text(cell))
    return path
