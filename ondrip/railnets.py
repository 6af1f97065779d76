import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ondrip import topology

DUMP_SCRIPT = Path(__file__).with_name("railnets_dump.tcl")
DUMP_VERSION = "1"
FALSE_SUFFIX = "_n"


class RailNetError(Exception):
    pass


@dataclass
class Netlist:
    module: str
    ports: list
    wires: set
    instances: dict  # name: (cell, {pin: net})


@dataclass
class Net:
    kind: str
    dont_touch: bool
    ports: set = field(default_factory=set)
    pins: set = field(default_factory=set)  # (instance, master, pin)


@dataclass
class Dump:
    design: str
    nets: dict
    instances: dict  # name: (master, dont_touch)


@dataclass
class Stage:
    name: str
    problems: list
    rail_nets: int
    cells: int
    added: Counter
    clock_nets: list  # (net, pin count, masters of the cells on it)


# STRUCTURAL VERILOG

_NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
_MODULE = re.compile(rf"module\s+({_NAME})\s*\((.*)\)", re.S)
_DECLARATION = re.compile(rf"(input|output|wire)\s+({_NAME}(?:\s*,\s*{_NAME})*)", re.S)
_INSTANCE = re.compile(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", re.S)
_CONNECTION = re.compile(rf"\s*\.({_NAME})\s*\(\s*({_NAME})\s*\)\s*")


def _split_names(text):
    return [name.strip() for name in text.split(",")]


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise RailNetError(f"{path}: no such netlist")
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    body, ended, rest = text.partition("endmodule")
    if not ended or rest.strip():
        raise RailNetError(f"{path}: expected one module ending in endmodule")

    module, ports, declared, wires, instances = None, [], {}, set(), {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        if module is None:
            match = _MODULE.fullmatch(statement)
            if not match:
                raise RailNetError(f"{path}: expected a module header, found {statement[:40]!r}")
            module = match.group(1)
            ports = _split_names(match.group(2))
            if not all(re.fullmatch(_NAME, port) for port in ports):
                raise RailNetError(f"{path}: unreadable port list of {module}")
            continue
        match = _DECLARATION.fullmatch(statement)
        if match:
            for name in _split_names(match.group(2)):
                if name in declared:
                    raise RailNetError(f"{path}: {name} declared twice")
                declared[name] = match.group(1)
            continue
        match = _INSTANCE.fullmatch(statement)
        if not match or match.group(1) in ("module", "input", "output", "wire", "assign"):
            raise RailNetError(f"{path}: unreadable statement {statement[:40]!r}")
        cell, name, connections = match.groups()
        if name in instances:
            raise RailNetError(f"{path}: instance {name} twice")
        pins = {}
        for connection in connections.split(","):
            found = _CONNECTION.fullmatch(connection)
            if not found:
                raise RailNetError(f"{path}: unreadable connection {connection.strip()!r} of {name}")
            pin, net = found.groups()
            if pin in pins:
                raise RailNetError(f"{path}: pin {pin} of {name} connected twice")
            pins[pin] = net
        instances[name] = (cell, pins)

    if module is None or not instances:
        raise RailNetError(f"{path}: no module with instances")
    undeclared = [port for port in ports if declared.get(port) not in ("input", "output")]
    if undeclared:
        raise RailNetError(f"{path}: port {undeclared[0]} has no direction")
    for name, kind in declared.items():
        if kind == "wire":
            wires.add(name)
        elif name not in ports:
            raise RailNetError(f"{path}: {kind} {name} is not in the port list")
    for name, (cell, pins) in instances.items():
        for pin, net in pins.items():
            if net not in declared:
                raise RailNetError(f"{path}: {name}.{pin} is on undeclared net {net}")
    return Netlist(module, ports, wires, instances)


def rail_pins(cell, root="."):
    try:
        parsed = topology.load(cell, root)
    except (OSError, topology.TopologyError) as error:
        raise RailNetError(f"cell {cell} has no readable topology ({error})") from error
    return [tuple(pair) for pair in parsed.inputs + parsed.outputs]


def expected_rails(netlist, pairs_of):
    """Rail net: {"pins": {(instance, cell, pin)}, "ports": {port}} from the netlist."""
    rails = {}
    for name, (cell, pins) in sorted(netlist.instances.items()):
        if cell not in pairs_of:
            raise RailNetError(f"instance {name} is a {cell}, which is no ONDRIP cell")
        for true_pin, false_pin in pairs_of[cell]:
            if true_pin not in pins or false_pin not in pins:
                raise RailNetError(f"{name}: pair {true_pin}/{false_pin} is not connected")
            true_net, false_net = pins[true_pin], pins[false_pin]
            if false_net != true_net + FALSE_SUFFIX:
                raise RailNetError(f"{name}: {true_pin} on {true_net} and {false_pin} on {false_net} "
                                   f"are not the two rails of one pair")
            for pin, net in ((true_pin, true_net), (false_pin, false_net)):
                rail = rails.setdefault(net, {"pins": set(), "ports": set()})
                rail["pins"].add((name, cell, pin))
    for net, rail in rails.items():
        if net in netlist.ports:
            rail["ports"].add(net)
    return rails


# STAGE DUMPS

def read_dump(path):
    path = Path(path)
    if not path.is_file():
        raise RailNetError(f"{path}: no dump")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"railnets {DUMP_VERSION}":
        raise RailNetError(f"{path}: not a rail net dump of version {DUMP_VERSION}")
    design, nets, instances, counts = None, {}, {}, None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        where = f"{path}:{number}"
        if counts is not None:
            raise RailNetError(f"{where}: text after the end line")
        if not words:
            raise RailNetError(f"{where}: empty line")
        key = words[0]
        if key == "design" and len(words) == 2 and design is None:
            design = words[1]
        elif key == "net" and len(words) == 4 and words[3] in ("0", "1"):
            if words[1] in nets:
                raise RailNetError(f"{where}: net {words[1]} twice")
            nets[words[1]] = Net(words[2], words[3] == "1")
        elif key == "port" and len(words) == 3 and words[1] in nets:
            nets[words[1]].ports.add(words[2])
        elif key == "pin" and len(words) == 5 and words[1] in nets:
            nets[words[1]].pins.add(tuple(words[2:]))
        elif key == "inst" and len(words) == 4 and words[3] in ("0", "1"):
            if words[1] in instances:
                raise RailNetError(f"{where}: instance {words[1]} twice")
            instances[words[1]] = (words[2], words[3] == "1")
        elif key == "end" and len(words) == 3 and all(word.isdigit() for word in words[1:]):
            counts = (int(words[1]), int(words[2]))
        else:
            raise RailNetError(f"{where}: unreadable line {line[:60]!r}")
    if counts is None:
        raise RailNetError(f"{path}: no end line, the dump is cut short")
    if design is None:
        raise RailNetError(f"{path}: no design line")
    if counts != (len(nets), len(instances)):
        raise RailNetError(f"{path}: end line counts {counts[0]} nets and {counts[1]} instances, "
                           f"the dump holds {len(nets)} and {len(instances)}")
    return Dump(design, nets, instances)


def dump_odb(odb, out, openroad="openroad"):
    odb, out = Path(odb), Path(out)
    if not odb.is_file():
        raise RailNetError(f"{odb}: no such database")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    environment = dict(os.environ, RAILNETS_ODB=str(odb), RAILNETS_OUT=str(out))
    result = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", "-threads", "1", str(DUMP_SCRIPT)],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RailNetError(f"{odb}: openroad failed to dump the nets ({' / '.join(tail)})")


# COMPARISON

def compare(netlist, rails, dump):
    problems = []
    if dump.design != netlist.module:
        problems.append(f"design {dump.design}, the netlist's module is {netlist.module}")

    for name, (cell, _) in sorted(netlist.instances.items()):
        if name not in dump.instances:
            problems.append(f"cell {name} is gone")
        elif dump.instances[name][0] != cell:
            problems.append(f"cell {name} is a {dump.instances[name][0]}, the netlist has {cell}")

    for net_name, rail in sorted(rails.items()):
        net = dump.nets.get(net_name)
        if net is None:
            problems.append(f"rail {net_name} is missing or renamed")
            continue
        if not net.dont_touch:
            problems.append(f"rail {net_name} is not dont_touch")
        expected = {(instance, pin) for instance, _, pin in rail["pins"]}
        found = {(instance, pin) for instance, _, pin in net.pins}
        masters = {(instance, pin): master for instance, master, pin in net.pins}
        for instance, pin in sorted(found - expected):
            problems.append(f"rail {net_name} gained {instance}/{pin} ({masters[instance, pin]})")
        for instance, pin in sorted(expected - found):
            problems.append(f"rail {net_name} lost {instance}/{pin}")
        for port in sorted(net.ports - rail["ports"]):
            problems.append(f"rail {net_name} gained port {port}")
        for port in sorted(rail["ports"] - net.ports):
            problems.append(f"rail {net_name} lost port {port}")
    return problems


def clock_nets(netlist, dump):
    found = []
    for name, net in sorted(dump.nets.items()):
        if net.kind != "CLOCK":
            continue
        masters = Counter(master for instance, master, _ in net.pins if instance not in netlist.instances)
        found.append((name, len(net.pins), masters))
    return found


def check_stage(name, netlist, rails, dump):
    added = Counter(master for instance, (master, _) in dump.instances.items() if instance not in netlist.instances)
    return Stage(name, compare(netlist, rails, dump), len(rails), len(netlist.instances), added,
                 clock_nets(netlist, dump))


def report(stages):
    lines = []
    for stage in stages:
        verdict = "FAIL" if stage.problems else "pass"
        lines.append(f"{stage.name}: {stage.rail_nets} rail nets and {stage.cells} ONDRIP cells against the netlist, "
                     f"{len(stage.problems)} differences, {verdict}")
        lines.extend(f"  {problem}" for problem in stage.problems)
        added = ", ".join(f"{count} {master}" for master, count in sorted(stage.added.items())) or "none"
        lines.append(f"  cells added by the flow: {added}")
        for net, pins, masters in stage.clock_nets:
            on_net = ", ".join(f"{count} {master}" for master, count in sorted(masters.items())) or "no added cell"
            lines.append(f"  clock net {net}: {pins} pins, {on_net}")
    return lines


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.railnets",
                                     description="Compare every rail net of a block's stage databases with the "
                                                 "pins that its structural netlist gives it.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--results", type=Path, help="flow results folder that holds STAGE.odb")
    parser.add_argument("--stages", nargs="+", required=True, metavar="STAGE")
    parser.add_argument("--dumps", type=Path, required=True, help="folder of the dumps, STAGE.txt")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root with topology/ and sizing/")
    parser.add_argument("--openroad", default="openroad")
    arguments = parser.parse_args(argv)

    try:
        netlist = read_verilog(arguments.netlist)
        cells = sorted({cell for cell, _ in netlist.instances.values()})
        rails = expected_rails(netlist, {cell: rail_pins(cell, arguments.root) for cell in cells})
    except RailNetError as error:
        print(f"railnets: FAIL, {error}")
        return 1

    status, stages, lines = 0, [], []
    for name in arguments.stages:
        dump = arguments.dumps / f"{name}.txt"
        try:
            if arguments.results is not None:
                dump_odb(arguments.results / f"{name}.odb", dump, arguments.openroad)
            stage = check_stage(name, netlist, rails, read_dump(dump))
        except RailNetError as error:
            lines.append(f"{name}: FAIL, {error}")
            status = 1
            continue
        stages.append(stage)
        status |= bool(stage.problems)
    lines = report(stages) + lines
    verdict = "FAIL" if status else "pass"
    lines.append(f"railnets {arguments.netlist}: {len(arguments.stages)} stages, {len(rails)} rail nets, {verdict}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.report is not None:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
