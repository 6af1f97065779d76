import re
from dataclasses import dataclass, field
from pathlib import Path


class SpefError(RuntimeError):
    pass


# Units of *C_UNIT, to fF
CAP_SCALE = {"FF": 1.0, "PF": 1e3, "NF": 1e6}

# A ground capacitor has one node, a coupling capacitor two
CAP_LINE = re.compile(r"^\d+\s+(\S+)(?:\s+(\S+))?\s+([-+\d.eE]+)$")


@dataclass
class Net:
    name: str
    total_ff: float
    ports: list = field(default_factory=list)
    pins: list = field(default_factory=list)  # (instance, pin, direction)
    cells: dict = field(default_factory=dict)  # instance, cell from the *D field
    ground_ff: float = 0.0
    coupling: list = field(default_factory=list)  # (node, node, fF) as written
    coupling_ff: dict = field(default_factory=dict)  # other net, fF


def _unit(header, keyword, path):
    if keyword not in header:
        raise SpefError(f"{path}: no {keyword} line")
    value, unit = header[keyword]
    if unit.upper() not in CAP_SCALE:
        raise SpefError(f"{path}: unknown {keyword} unit {unit}")
    return float(value) * CAP_SCALE[unit.upper()]


def read(path):
    """Every D_NET of a SPEF file by net name, with its totals and connections in fF."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"{path}: {error}") from error
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpefError(f"{path}: not a SPEF file")

    header, names, nets = {}, {}, {}
    section, net = None, None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        where = f"{path}:{number}"
        words = line.split()

        if line.startswith("*D_NET"):
            if net is not None:
                raise SpefError(f"{where}: *D_NET inside {net.name}, which has no *END")
            if len(words) != 3:
                raise SpefError(f"{where}: garbled *D_NET line")
            name = names.get(words[1], words[1])
            try:
                total = float(words[2]) * scale
            except (ValueError, NameError) as error:
                raise SpefError(f"{where}: garbled *D_NET total or no *C_UNIT before it") from error
            if name in nets:
                raise SpefError(f"{where}: net {name} is given twice")
            net, section = Net(name, total), None
            continue

        if net is None:
            if line in ("*NAME_MAP", "*PORTS"):
                section = line
            elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
                names[words[0]] = words[1]
            elif section == "*PORTS" and not line.startswith("*") and len(words) >= 2:
                pass
            elif words[0] in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                section = None
                if len(words) != 3:
                    raise SpefError(f"{where}: garbled {words[0]} line")
                header[words[0]] = (words[1], words[2])
                if words[0] == "*C_UNIT":
                    scale = _unit(header, "*C_UNIT", path)
            elif re.match(r"\*[A-Z_]", line):
                section = None
            else:
                raise SpefError(f"{where}: unexpected line {line!r}")
            continue

        if line in ("*CONN", "*CAP", "*RES"):
            section = line
        elif line == "*END":
            counted = net.ground_ff + sum(value for _, _, value in net.coupling)
            if abs(counted - net.total_ff) > 1e-3 * max(1.0, net.total_ff):
                raise SpefError(f"{where}: net {net.name} totals {net.total_ff:.6f} fF but its capacitors add to {counted:.6f} fF")
            nets[net.name] = net
            net, section = None, None
        elif section == "*CONN":
            if len(words) < 3 or words[0] not in ("*P", "*I"):
                raise SpefError(f"{where}: garbled connection {line!r}")
            node = words[1]
            if words[0] == "*P":
                net.ports.append(names.get(node, node))
            else:
                instance, _, pin = node.rpartition(":")
                if not instance:
                    raise SpefError(f"{where}: instance pin without a colon {node!r}")
                instance = names.get(instance, instance)
                net.pins.append((instance, pin, words[2]))
                if "*D" in words[3:-1]:
                    net.cells[instance] = words[words.index("*D", 3) + 1]
        elif section == "*CAP":
            match = CAP_LINE.match(line)
            if not match:
                raise SpefError(f"{where}: garbled capacitor {line!r}")
            first, second, value = match.groups()
            value = float(value) * scale
            if second is None:
                net.ground_ff += value
            else:
                net.coupling.append((first, second, value))
        elif section == "*RES":
            continue
        else:
            raise SpefError(f"{where}: unexpected line {line!r} in net {net.name}")

    if net is not None:
        raise SpefError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    _resolve_coupling(nets, names, path)
    return nets


def _resolve_coupling(nets, names, path):
    """Name the net at the far end of every coupling capacitor."""
    owner = {}
    for net in nets.values():
        for port in net.ports:
            owner[port] = net.name
        for instance, pin, _ in net.pins:
            owner[f"{instance}:{pin}"] = net.name

    def net_of(node):
        head, _, tail = node.rpartition(":")
        if not head:
            return owner.get(names.get(node, node), names.get(node, node))
        head = names.get(head, head)
        if f"{head}:{tail}" in owner:
            return owner[f"{head}:{tail}"]
        if head in nets and tail.isdigit():
            return head
        raise SpefError(f"{path}: coupling node {node} is on no net of the file")

    for net in nets.values():
        for first, second, value in net.coupling:
            ends = {net_of(first), net_of(second)}
            if net.name not in ends:
                raise SpefError(f"{path}: a coupling capacitor of {net.name} touches neither of its nodes")
            ends.discard(net.name)
            other = ends.pop() if ends else net.name
            net.coupling_ff[other] = net.coupling_ff.get(other, 0.0) + value
