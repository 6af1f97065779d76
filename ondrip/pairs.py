import argparse
import os
import sys
from pathlib import Path

from ondrip import balance, extract, topology


class PairsError(RuntimeError):
    pass


def names(true_net, false_net, clock):
    """Figure names of one pair, by the field of the pair table that each one prints."""
    true_net, false_net, clock = true_net.lower(), false_net.lower(), clock.lower()
    return {
        "true_ff": f"{true_net}_ff",
        "false_ff": f"{false_net}_ff",
        "true_clock_ff": f"{true_net}_{clock}_ff",
        "false_clock_ff": f"{false_net}_{clock}_ff",
        "between_ff": f"{true_net}_{false_net}_ff",
        "difference_ff": f"{true_net}_{false_net}_diff_ff",
        "true_sources_ff": f"{true_net}_sources_ff",
        "false_sources_ff": f"{false_net}_sources_ff",
        "true_ground_ff": f"{true_net}_ground_ff",
        "false_ground_ff": f"{false_net}_ground_ff",
        "true_rest_ff": f"{true_net}_rest_ff",
        "false_rest_ff": f"{false_net}_rest_ff",
        "clock_difference_ff": f"{true_net}_{false_net}_{clock}_diff_ff",
        "sources_difference_ff": f"{true_net}_{false_net}_sources_diff_ff",
        "ground_difference_ff": f"{true_net}_{false_net}_ground_diff_ff",
        "rest_difference_ff": f"{true_net}_{false_net}_rest_diff_ff",
    }


def figures(rows, clock):
    """Figures of every pair, in fF."""
    found = []
    for row in rows:
        found += [(name, getattr(row, field)) for field, name in names(row.true_net, row.false_net, clock).items()]
    every = [name for name, _ in found]
    repeated = sorted({name for name in every if every.count(name) > 1})
    if repeated:
        raise PairsError(f"the figure names {', '.join(repeated)} would be printed twice")
    return found


def measure(cell, netlist):
    """Figures and log lines of one netlist."""
    capacitance = extract.read_netlist(netlist, cell.name)
    rows = extract.pair_table(capacitance, cell)
    lines = [f"# {cell.name}, every capacitor of {netlist}"]
    lines += [f"# {line}" for line in extract.format_table(rows).splitlines()]
    return figures(rows, cell.clock), lines


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise PairsError(f"{name} is not set; run this under signoff or give --netlist")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.pairs",
                                     description="Capacitance of the mirror pairs of a cell in the netlist that "
                                                 "signoff simulates.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="read this extracted netlist outside signoff")
    arguments = parser.parse_args(argv)

    try:
        cell = topology.load(arguments.cell)
        if arguments.netlist:
            corner_name, netlist = "no corner, outside signoff", arguments.netlist
        else:
            corner_name, netlist = _environment("SIGNOFF_CORNER"), Path(_environment("SIGNOFF_NETLIST"))
        rows, lines = measure(cell, netlist)
    except (PairsError, extract.ExtractError, topology.TopologyError) as error:
        print(f"pairs: FAIL, {error}", file=sys.stderr)
        return 1

    balance.print_run(corner_name, lines, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
