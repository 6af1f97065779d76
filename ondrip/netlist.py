import argparse
import sys
from pathlib import Path

from ondrip import topology


def number(value):
    return f"{round(value, 4):g}"


def cdl_text(cell):
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{device.model} w={number(device.width)} l={number(device.length)}"
        )
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def write_cdl(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_text(cell))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.netlist", description="Write the CDL netlist of a cell from its topology.")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--root", default=".", help="repository root holding topology/ and sizing/")
    arguments = parser.parse_args(argv)
    try:
        cell = topology.load(arguments.cell, arguments.root)
    except topology.TopologyError as error:
        print(error, file=sys.stderr)
        return 1
    write_cdl(cell, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
