import csv
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

GRID = 0.005  # um
MIN_LENGTH = 0.15  # um
MIN_WIDTH = 0.42  # um
SPECIAL_NFET_WIDTHS = (0.36, 0.39)  # um
TOLERANCE = 1e-6

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
}
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
TERMINALS = ("drain", "gate", "source", "body")
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")


class TopologyError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass
class Cell:
    name: str
    ports: list
    supplies: dict
    clock: str
    precharge: str
    inputs: list
    outputs: list
    single_rail: list
    function: dict
    nets: list
    probes: list
    mirror: list
    widths: dict
    variables: dict
    devices: list = field(default_factory=list)
    sense_sources: list = field(default_factory=list)  # [true side, false side], or empty
    trims: dict = field(default_factory=dict)  # layout trim to its value, um
    trim_bounds: dict = field(default_factory=dict)
    variant: str = ""  # chosen pull-down variant, empty when the topology names none
    variants: list = field(default_factory=list)
    source: str = ""  # topology cell, when the cell is drawn under another name

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


# FILE ACCESS

def load(cell, root=".", sizing=None):
    """The checked cell. A sizing mapping given here replaces sizing/CELL.yaml."""
    root = Path(root)
    topology = _read_yaml(cell, root / "topology" / f"{cell}.yaml")
    if sizing is None:
        sizing = _read_yaml(cell, root / "sizing" / f"{cell}.yaml")
    bounds = read_bounds(root / "sizing" / "bounds.csv", cell)
    parsed = parse(topology, sizing, bounds)
    if parsed.name != cell:
        raise TopologyError(f"{cell}: topology file names cell {parsed.name}")
    return parsed


def sizing_file(cell, root="."):
    return _read_yaml(cell, Path(root) / "sizing" / f"{cell}.yaml")


def read_bounds(path, cell="?"):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TopologyError(f"{cell}: cannot read bounds {path}: {error}") from error
    return rows


def _read_yaml(cell, path):
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except (OSError, UnicodeDecodeError) as error:
        raise TopologyError(f"{cell}: cannot read {path}: {error}") from error
    except yaml.YAMLError as error:
        raise TopologyError(f"{cell}: {path} is not valid YAML: {error}") from error
    if not isinstance(data, dict):
        raise TopologyError(f"{cell}: {path} does not hold a mapping")
    return data


# PARSING

def parse(topology, sizing, bounds_rows):
    if not isinstance(topology, dict):
        raise TopologyError("topology is not a mapping")
    name = topology.get("cell")
    if not isinstance(name, str) or not name:
        raise TopologyError("topology has no cell name")
    check = _Checker(name)

    ports = check.names(topology.get("ports"), "ports")
    check.unique(ports, "port")
    supplies = _supplies(check, topology.get("supplies"), ports)
    clock = topology.get("clock")
    if clock not in ports:
        check.fail(f"clock {clock!r} is not a port")
    precharge = topology.get("precharge", "")
    if not isinstance(precharge, str):
        check.fail("precharge is not a string")

    inputs = _pairs(check, topology.get("inputs", []), "input")
    outputs = _pairs(check, topology.get("outputs", []), "output")
    single_rail = _single_rail(check, topology.get("single_rail") or [], ports)
    _check_rails(check, ports, supplies, clock, inputs, outputs, single_rail)
    variant, variants, device_entries, functions = _variant(check, topology, sizing)
    function = _functions(check, functions, inputs, outputs, single_rail, clock)

    nets = check.names(topology.get("nets", []), "nets")
    check.unique(nets, "inner net")
    for net in nets:
        if net in ports:
            check.fail(f"net {net} is both a port and an inner net")

    widths, variables, length, trims, trim_bounds = _sizing(check, topology, sizing, bounds_rows)
    devices = [_device(check, entry, widths, length) for entry in device_entries]
    _check_narrow(check, topology, variables)
    if not devices:
        check.fail("has no devices")
    check.unique([device.name for device in devices], "device")
    _check_nets(check, ports, nets, devices)

    known = set(ports) | set(nets)
    probes = check.names(topology.get("probes", []), "probes")
    for probe in probes:
        if probe not in known:
            check.fail(f"probe {probe} is not a net of the cell")
    mirror = [_known_pair(check, entry, known, "mirror entry")
              for entry in _list(check, topology.get("mirror", []), "mirror")]
    sense_sources = []
    pairs = mirror + inputs + outputs
    if "sense_sources" in topology:
        sense_sources = _known_pair(check, topology["sense_sources"], known, "sense_sources")
        pairs.append(sense_sources)
    _check_pairs(check, pairs)

    return Cell(
        name=name,
        ports=ports,
        supplies=supplies,
        clock=clock,
        precharge=precharge,
        inputs=inputs,
        outputs=outputs,
        single_rail=single_rail,
        function=function,
        nets=nets,
        probes=probes,
        mirror=mirror,
        widths=widths,
        variables=variables,
        devices=devices,
        sense_sources=sense_sources,
        trims=trims,
        trim_bounds=trim_bounds,
        variant=variant,
        variants=variants,
        source=name,
    )


def _known_pair(check, entry, known, what):
    pair = check.names(entry, what)
    if len(pair) != 2 or pair[0] == pair[1]:
        check.fail(f"{what} {entry} is not a pair of two nets")
    for net in pair:
        if net not in known:
            check.fail(f"{what} {pair} names unknown net {net}")
    return pair


def _check_pairs(check, pairs):
    # A pair may be listed twice in the same order (an output rail pair is also a mirror pair).
    owner = {}
    for pair in pairs:
        for net in pair:
            if owner.setdefault(net, pair) != pair:
                check.fail(f"net {net} is in two pairs, {owner[net]} and {pair}")


class _Checker:
    def __init__(self, cell):
        self.cell = cell

    def fail(self, message):
        raise TopologyError(f"{self.cell}: {message}")

    def names(self, value, what):
        if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
            self.fail(f"{what} must be a list of names, got {value!r}")
        return list(value)

    def unique(self, names, what):
        for name in names:
            if names.count(name) > 1:
                self.fail(f"{what} {name} is listed twice")

    def number(self, value, what):
        if isinstance(value, bool):
            self.fail(f"{what} is not a number: {value!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            self.fail(f"{what} is not a number: {value!r}")
        if not math.isfinite(number):
            self.fail(f"{what} is not a finite number: {value!r}")
        return number


def _list(check, value, what):
    if not isinstance(value, list):
        check.fail(f"{what} must be a list, got {value!r}")
    return value


def _supplies(check, value, ports):
    if not isinstance(value, dict):
        check.fail("supplies must map power, ground, nwell and pwell to ports")
    for role in SUPPLY_ROLES:
        if value.get(role) not in ports:
            check.fail(f"supply {role} ({value.get(role)!r}) is not a port")
    for role in value:
        if role not in SUPPLY_ROLES:
            check.fail(f"unknown supply role {role}")
    return {role: value[role] for role in SUPPLY_ROLES}


# RAILS

def _pairs(check, value, direction):
    pairs = []
    for entry in _list(check, value, f"{direction}s"):
        if not isinstance(entry, list) or len(entry) != 2 or len(set(map(str, entry))) != 2:
            check.fail(f"{direction} pair {entry!r} needs exactly two distinct rails")
        pairs.append(check.names(entry, f"{direction} pair"))
    return pairs


def _single_rail(check, value, ports):
    entries = []
    for entry in _list(check, value, "single_rail"):
        if not isinstance(entry, dict) or "name" not in entry:
            check.fail(f"single-rail entry {entry!r} has no name")
        name = entry["name"]
        if name not in ports:
            check.fail(f"single-rail entry {name!r} is not a port")
        if entry.get("direction") not in ("input", "output"):
            check.fail(f"single-rail {name} has direction {entry.get('direction')!r}, not input or output")
        unknown = set(entry) - {"name", "direction", "function"}
        if unknown:
            check.fail(f"single-rail {name} has unknown keys {sorted(unknown)}")
        if "function" in entry and not isinstance(entry["function"], str):
            check.fail(f"single-rail {name} has a function that is not a string")
        entries.append(dict(entry))
    return entries


def _check_rails(check, ports, supplies, clock, inputs, outputs, single_rail):
    seen_pairs = []
    owner = {}
    for pair in inputs + outputs:
        if sorted(pair) in seen_pairs:
            check.fail(f"rail pair {pair} is named twice")
        seen_pairs.append(sorted(pair))
        for rail in pair:
            if rail not in ports:
                check.fail(f"rail {rail} of pair {pair} is not a port")
            if rail in owner:
                check.fail(f"rail {rail} is in two pairs, {owner[rail]} and {pair}")
            if rail == clock or rail in supplies.values():
                check.fail(f"rail {rail} is also the clock or a supply")
            owner[rail] = pair
    for entry in single_rail:
        name = entry["name"]
        if name in owner or name == clock or name in supplies.values():
            check.fail(f"single-rail {name} is also a rail, the clock or a supply")
        owner[name] = entry
    for port in ports:
        if port not in owner and port != clock and port not in supplies.values():
            check.fail(f"port {port} is in no rail pair and is not declared single-rail")


# FUNCTIONS

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|()]))")


def expression_names(text):
    """Return the names in a function string, or raise ValueError if it is not of the form a & (b | c)."""
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ValueError(f"unexpected {text[position:].strip()!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    names = []

    def factor(index):
        if index >= len(tokens):
            raise ValueError("expression ends early")
        if tokens[index] == "(":
            index = expr(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise ValueError("unbalanced parentheses")
            return index + 1
        if tokens[index] in "&|)":
            raise ValueError(f"unexpected {tokens[index]!r}")
        names.append(tokens[index])
        return index + 1

    def expr(index):
        index = factor(index)
        while index < len(tokens) and tokens[index] in ("&", "|"):
            index = factor(index + 1)
        return index

    if expr(0) != len(tokens):
        raise ValueError("unbalanced parentheses")
    return names


def evaluate(text, values):
    """Evaluate a function string for a dict of 0/1 values."""
    python = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: str(int(values[match.group(0)])), text)
    return bool(eval(python, {"__builtins__": {}}))  # only digits, &, | and parentheses reach eval


def _functions(check, value, inputs, outputs, single_rail, clock):
    if not isinstance(value, dict):
        check.fail("function must map outputs to expressions")
    input_names = [rail for pair in inputs for rail in pair]
    input_names += [entry["name"] for entry in single_rail if entry["direction"] == "input"]
    output_rails = [rail for pair in outputs for rail in pair]

    for output, text in value.items():
        if output not in output_rails:
            check.fail(f"function names {output}, which is not a dual-rail output")
        _check_expression(check, output, text, input_names)
    for entry in single_rail:
        if "function" in entry:
            _check_expression(check, entry["name"], entry["function"], input_names + [clock])

    # Complements are compared over valid dual-rail codes only, so X_N may be written on the false rails.
    single_inputs = [entry["name"] for entry in single_rail if entry["direction"] == "input"]
    for true_rail, false_rail in outputs:
        if true_rail not in value or false_rail not in value:
            continue
        for bits in itertools.product((0, 1), repeat=len(inputs) + len(single_inputs)):
            values = {clock: 1}
            for (rail, complement), bit in zip(inputs, bits):
                values[rail], values[complement] = bit, 1 - bit
            values.update(zip(single_inputs, bits[len(inputs):]))
            if evaluate(value[true_rail], values) == evaluate(value[false_rail], values):
                check.fail(f"function of {false_rail} is not the complement of {true_rail} for inputs {values}")
    return dict(value)


def _check_expression(check, output, text, allowed):
    if not isinstance(text, str):
        check.fail(f"function of {output} is not a string")
    try:
        names = expression_names(text)
    except ValueError as error:
        check.fail(f"function of {output} ({text!r}) is malformed: {error}")
    for name in names:
        if name not in allowed:
            check.fail(f"function of {output} uses {name}, which is not an input")


# VARIANTS

def _variant(check, topology, sizing):
    """The chosen variant, every variant's name, and the device list and functions it gives.

    A variant replaces the devices it names and may give new functions for the outputs.
    """
    devices = _list(check, topology.get("devices"), "devices")
    functions = topology.get("function") or {}
    declared = topology.get("variants")
    chosen = sizing.get("variant") if isinstance(sizing, dict) else None
    if declared is None:
        if chosen is not None:
            check.fail(f"sizing file names variant {chosen!r}, but the topology has no variants")
        return "", [], devices, functions
    if not isinstance(declared, dict) or not declared:
        check.fail("variants must map each variant name to its changes")
    if chosen is None:
        check.fail(f"sizing file names no variant of {sorted(declared)}")
    if chosen not in declared:
        check.fail(f"sizing file names unknown variant {chosen!r}, not one of {sorted(declared)}")
    for name, change in declared.items():
        change = change or {}
        if not isinstance(change, dict) or set(change) - {"devices", "function"}:
            check.fail(f"variant {name} may give only devices and function")
    change = declared[chosen] or {}
    replaced = {}
    for entry in _list(check, change.get("devices", []), f"devices of variant {chosen}"):
        if not isinstance(entry, dict) or not entry.get("name"):
            check.fail(f"variant {chosen} has a device without a name")
        replaced[entry["name"]] = entry
    names = [entry.get("name") for entry in devices if isinstance(entry, dict)]
    for name in replaced:
        if name not in names:
            check.fail(f"variant {chosen} replaces unknown device {name}")
    devices = [replaced.get(entry.get("name"), entry) if isinstance(entry, dict) else entry for entry in devices]
    given = change.get("function") or {}
    if not isinstance(given, dict):
        check.fail(f"function of variant {chosen} must be a mapping")
    if not isinstance(functions, dict):
        check.fail("function must map outputs to expressions")
    return chosen, list(declared), devices, dict(functions, **given)


# SIZING

def _sizing(check, topology, sizing, bounds_rows):
    free = topology.get("variables") or {}
    fixed = topology.get("fixed") or {}
    if not isinstance(free, dict) or not isinstance(fixed, dict):
        check.fail("variables and fixed must be mappings")
    for name in free:
        if name in fixed:
            check.fail(f"variable {name} is both free and fixed")
    if not isinstance(sizing, dict):
        check.fail("sizing is not a mapping")
    if sizing.get("cell", check.cell) != check.cell:
        check.fail(f"sizing file is for cell {sizing.get('cell')}")
    given = sizing.get("widths")
    if not isinstance(given, dict):
        check.fail("sizing file has no widths mapping")

    length = check.number(sizing.get("length", MIN_LENGTH), "sizing length")
    _check_length(check, length, "sizing length")

    bounds = _bounds(check, bounds_rows)
    widths = {}
    variables = {}
    for name in given:
        if name not in free and name not in fixed:
            check.fail(f"sizing file names unknown variable {name}")
    for name, value in fixed.items():
        widths[name] = check.number(value, f"fixed {name}")
        if name in given and not _close(check.number(given[name], f"sizing {name}"), widths[name]):
            check.fail(f"sizing file changes fixed {name} from {value} to {given[name]}")
    for name in free:
        if name not in given:
            check.fail(f"sizing file misses variable {name}")
        if name not in bounds:
            check.fail(f"free variable {name} has no bounds row")
        row = bounds[name]
        value = _in_bounds(check, name, check.number(given[name], f"sizing {name}"), row)
        widths[name] = value
        variables[name] = row

    given_trims = sizing.get("trims") or {}
    if not isinstance(given_trims, dict):
        check.fail("trims of the sizing file must be a mapping")
    trims, trim_bounds = {}, {}
    for name, row in bounds.items():
        if name in free or name in fixed:
            continue
        if name not in given_trims:
            check.fail(f"sizing file misses trim {name}")
        if row["narrow"]:
            check.fail(f"trim {name} cannot take narrow device widths")
        trims[name] = _in_bounds(check, name, check.number(given_trims[name], f"trim {name}"), row)
        trim_bounds[name] = row
    for name in given_trims:
        if name not in trims:
            check.fail(f"sizing file names trim {name}, which has no bounds row")
    return widths, variables, length, trims, trim_bounds


def values(row):
    """Every value that a bounds row allows, least first."""
    count = int(round((row["maximum"] - row["minimum"]) / row["step"]))
    grid = [round(row["minimum"] + k * row["step"], 6) for k in range(count + 1)]
    return sorted(row["narrow"]) + grid


def _in_bounds(check, name, value, row):
    if any(_close(value, narrow) for narrow in row["narrow"]):
        return value
    if value < row["minimum"] - TOLERANCE or value > row["maximum"] + TOLERANCE:
        check.fail(f"{name} = {value} is outside its bounds [{row['minimum']}, {row['maximum']}]")
    if not _on_grid(value - row["minimum"], row["step"]):
        check.fail(f"{name} = {value} is off its step {row['step']} from {row['minimum']}")
    return value


def _check_narrow(check, topology, variables):
    """A narrow width is a special_nfet_01v8, so every device on that variable must be an nfet_01v8."""
    entries = list(topology.get("devices") or [])
    for change in (topology.get("variants") or {}).values():
        if isinstance(change, dict):
            entries += list(change.get("devices") or [])
    for name, row in variables.items():
        if not row["narrow"]:
            continue
        kinds = {entry.get("kind") for entry in entries if isinstance(entry, dict) and entry.get("width") == name}
        if kinds - {"nfet_01v8"}:
            check.fail(f"variable {name} allows narrow widths {row['narrow']} but sets {sorted(map(str, kinds))}")


def _bounds(check, rows):
    bounds = {}
    for row in _list(check, rows, "bounds rows"):
        if not isinstance(row, dict):
            check.fail(f"bounds row {row!r} is not a mapping")
        if row.get("cell") != check.cell:
            continue
        name = row.get("variable")
        if not isinstance(name, str) or not name:
            check.fail(f"bounds row {row!r} names no variable")
        if name in bounds:
            check.fail(f"variable {name} has two bounds rows")
        parsed = {key: check.number(row.get(key), f"bounds {key} of {name}") for key in ("minimum", "maximum", "step")}
        if parsed["step"] <= 0 or parsed["minimum"] > parsed["maximum"]:
            check.fail(f"bounds row of {name} is empty or has no positive step")
        if not _on_grid(parsed["maximum"] - parsed["minimum"], parsed["step"]):
            check.fail(f"bounds row of {name} does not end on its step")
        narrow = row.get("narrow") or ""
        if not isinstance(narrow, str):
            check.fail(f"bounds row of {name} has more fields than the header")
        parsed["narrow"] = [check.number(item, f"narrow width of {name}") for item in narrow.split()]
        for width in parsed["narrow"]:
            if not any(_close(width, special) for special in SPECIAL_NFET_WIDTHS):
                check.fail(f"narrow width {width} of {name} is not one of {SPECIAL_NFET_WIDTHS}")
            if width >= parsed["minimum"] - TOLERANCE:
                check.fail(f"narrow width {width} of {name} is not under its minimum {parsed['minimum']}")
        if len(set(parsed["narrow"])) != len(parsed["narrow"]):
            check.fail(f"bounds row of {name} lists a narrow width twice")
        if None in row:
            check.fail(f"bounds row of {name} has more fields than the header")
        bounds[name] = parsed
    return bounds


def _close(first, second):
    return abs(first - second) < TOLERANCE


def _on_grid(value, step):
    ratio = value / step
    return abs(ratio - round(ratio)) < TOLERANCE * max(1.0, abs(ratio))


def _check_length(check, length, what):
    if length < MIN_LENGTH - TOLERANCE:
        check.fail(f"{what} {length} is under {MIN_LENGTH} um")
    if not _on_grid(length, GRID):
        check.fail(f"{what} {length} is off the {GRID} um grid")


# DEVICES

def _device(check, entry, widths, default_length):
    if not isinstance(entry, dict):
        check.fail(f"device entry {entry!r} is not a mapping")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        check.fail(f"device entry {entry!r} has no name")
    # The CDL element letter comes from the name, so every device must read as a MOSFET.
    if not name.upper().startswith("M"):
        check.fail(f"device {name} does not start with M")
    kind = entry.get("kind")
    if not isinstance(kind, str) or kind not in MODELS:
        check.fail(f"device {name} has unknown kind {kind!r}")
    terminals = {}
    for terminal in TERMINALS:
        net = entry.get(terminal)
        if not isinstance(net, str) or not net:
            check.fail(f"device {name} misses its {terminal}")
        terminals[terminal] = net
    unknown = set(entry) - {"name", "kind", "width", "length", *TERMINALS}
    if unknown:
        check.fail(f"device {name} has unknown keys {sorted(unknown)}")

    if "width" not in entry or entry["width"] is None:
        check.fail(f"device {name} has no width")
    width = entry["width"]
    if isinstance(width, str):
        if width not in widths:
            check.fail(f"device {name} uses undefined width variable {width}")
        width = widths[width]
    else:
        width = check.number(width, f"width of device {name}")
    model = _model(check, name, kind, width)

    length = default_length
    if "length" in entry:
        length = check.number(entry["length"], f"length of device {name}")
        _check_length(check, length, f"device {name} length")

    return Device(name=name, kind=kind, model=model, width=width, length=length, **terminals)


def _model(check, name, kind, width):
    if not _on_grid(width, GRID):
        check.fail(f"device {name} width {width} is off the {GRID} um grid")
    if width >= MIN_WIDTH - TOLERANCE:
        return MODELS[kind]
    if kind == "nfet_01v8" and any(_close(width, special) for special in SPECIAL_NFET_WIDTHS):
        return SPECIAL_NFET
    check.fail(f"device {name} width {width} has no {kind} model in the kit")


# CONNECTIVITY

def _check_nets(check, ports, nets, devices):
    count = {net: 0 for net in ports + nets}
    for port in ports:
        count[port] += 1
    for device in devices:
        for terminal in TERMINALS:
            net = getattr(device, terminal)
            if net not in count:
                check.fail(f"device {device.name} {terminal} uses net {net}, which is neither a port nor an inner net")
            count[net] += 1
    for net, terminals in count.items():
        if terminals < 2:
            check.fail(f"net {net} has fewer than two terminals")
