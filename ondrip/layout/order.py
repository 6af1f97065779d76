import argparse
import itertools
import sys
from dataclasses import dataclass, field

from ondrip import topology
from ondrip.layout.template import FLOOR, RULES

# WIRE KINDS
DOWN = "down"  # contact li1 runs down to the ground rail
LOWER = "lower"  # mcon on the lower met1 track
BAR = "bar"  # li1 bar over the diffusion, above short ground contacts
MID = "mid"  # li1 arc midway between the two sense rows
MET2 = "met2"  # the one met2 segment of the fallback
TRACKS = {BAR: 0, MID: 1, MET2: 2}

HALF_GATE = RULES["gate_length"] // 2
HALF_LI = RULES["licon"] // 2
LI_SPACE = RULES["li_space"]


class OrderError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    inner: str  # net of the terminal that faces the centre
    outer: str
    gate: str
    kind: str  # input, clock, static, sense or dummy


@dataclass
class Network:
    cell: str
    ground: str
    lower: str
    sources: tuple  # sense sources, true side first
    pairs: list  # (true-side device, false-side device), each a topology Device
    single: list  # devices with no mirror partner
    inputs: set  # every input rail
    clock: str


@dataclass
class Region:
    x: int  # nm from the centre line, contact centre
    net: str
    ends: int  # device terminals on the region
    free: int = None  # x of the part of a wide region that holds no contact


@dataclass
class Arrangement:
    strips: list  # left to right, as region net, device, region net, ...
    wide: list  # shared regions two pitches wide: a net for all of its regions, DEVICE:NET for one
    wires: dict  # net to wire kind
    gates: dict  # device to gate x, nm from the centre line
    regions: list
    leg: int  # x of the under-pass leg, right of the centre line
    risers: tuple  # mid-track risers on the left and the right
    width: int  # nm from the outermost left region to the outermost right one

    @property
    def met2(self):
        return [net for net, kind in self.wires.items() if kind == MET2]

    def score(self):
        left, right = self.risers
        return (len(self.met2), self.width, abs(left - right), left + right)


# NETWORK

def network(cell, lower):
    """The pull-down network of a SABL stage: every nfet that is neither an output inverter nor a sense nfet."""
    if not cell.sense_sources or not cell.mirror:
        raise OrderError(f"{cell.name}: the topology names no sense sources or no mirror pair")
    sense_nodes = set(cell.mirror[0])
    outputs = {net for pair in cell.outputs for net in pair}
    devices = [d for d in cell.devices if d.kind.startswith("nfet") and d.drain not in outputs
               and d.source not in outputs]
    sense = [d for d in devices if d.drain in sense_nodes]
    if len(sense) != 2:
        raise OrderError(f"{cell.name}: expected two sense nfets, found {len(sense)}")
    sense.sort(key=lambda d: d.source != cell.sense_sources[0])
    rest = [d for d in devices if d not in sense]

    pairs = [tuple(sense)]
    used = set()
    feet = [d for d in rest if d.gate == cell.clock]
    if len(feet) != 2:
        raise OrderError(f"{cell.name}: expected two foot fingers on {cell.clock}, found {len(feet)}")
    pairs.append(tuple(feet))
    used.update(d.name for d in feet)
    for true_rail, false_rail in cell.inputs:
        first = [d for d in rest if d.gate == true_rail]
        second = [d for d in rest if d.gate == false_rail]
        if len(first) != 1 or len(second) != 1:
            raise OrderError(f"{cell.name}: input pair {true_rail}/{false_rail} must drive one device each")
        pairs.append((first[0], second[0]))
        used.update((first[0].name, second[0].name))
    single = [d for d in rest if d.name not in used]
    inputs = {net for pair in cell.inputs for net in pair}
    if lower not in cell.sense_sources:
        raise OrderError(f"{cell.name}: the lower track net {lower} is not a sense source")
    return Network(cell=cell.name, ground=cell.supplies["ground"], lower=lower,
                   sources=tuple(cell.sense_sources), pairs=pairs, single=single, inputs=inputs,
                   clock=cell.clock)


def _kind(net_work, device):
    if device.gate in net_work.inputs:
        return "input"
    if device.gate == net_work.clock:
        return "clock"
    return "static"


def _parts(net_work, device):
    kind = _kind(net_work, device)
    return [Part(device.name, device.drain, device.source, device.gate, kind),
            Part(device.name, device.source, device.drain, device.gate, kind)]


# PLACEMENT

def pitch_steps(gap):
    """nm from one gate to the next across a shared, wide or broken region."""
    if gap == "share":
        return FLOOR["gate_pitch"]
    if gap == "wide":
        return 2 * FLOOR["gate_pitch"]
    end = HALF_GATE + RULES["licon_gate"] + RULES["licon"] + RULES["licon_diff_end"]
    return 2 * end + RULES["diff_space"]


def _side(levels, gaps, centre_net):
    """Regions and gate x of one side, outward from the centre line, from its parts and the gaps."""
    half = FLOOR["gate_pitch"] // 2
    end_contact = HALF_GATE + RULES["licon_gate"] + HALF_LI
    regions = [Region(0, centre_net, 2)]
    gates = []
    x = half
    for k, part in enumerate(levels):
        gates.append((part, x))
        if k + 1 == len(levels):
            regions.append(Region(x + end_contact, part.outer, 1))
            break
        gap = gaps[k]
        step = pitch_steps(gap)
        if levels[k + 1].kind == "sense" and gap != "break":
            step += FLOOR["sense_pitch"] - FLOOR["gate_pitch"]
        if gap == "break":
            regions.append(Region(x + end_contact, part.outer, 1))
            regions.append(Region(x + step - end_contact, levels[k + 1].inner, 1))
        else:
            region = Region(x + half, part.outer, 2)
            if gap == "wide":
                region.free = x + step - half
            regions.append(region)
        x += step
    return regions, gates


# WIRING

def _contacted(regions, net_work):
    """Regions that need a contact: every region of a net that has more than one region, or a supply."""
    count = {}
    for region in regions:
        count[region.net] = count.get(region.net, 0) + 1
    return [r for r in regions if count[r.net] > 1 or r.net in (net_work.ground, net_work.lower)]


def _span(xs):
    return min(xs) - HALF_LI, max(xs) + HALF_LI


def _apart(first, second):
    return first[1] + LI_SPACE <= second[0] or second[1] + LI_SPACE <= first[0]


def wire(regions, gates, net_work, allow_met2):
    """Wire kinds of every net, the leg of the under-pass and the riser counts, or None with a reason."""
    keep_out = FLOOR["riser_keep_out"] + HALF_LI
    contacted = _contacted(regions, net_work)
    by_net = {}
    for region in contacted:
        by_net.setdefault(region.net, []).append(region)

    wires, spans = {}, {}
    straddling = []
    for net, found in by_net.items():
        if net == net_work.ground:
            wires[net] = DOWN
        elif net == net_work.lower:
            wires[net] = LOWER
        elif all(r.x < 0 for r in found) or all(r.x > 0 for r in found):
            wires[net] = MID
        else:
            straddling.append(net)
        if len(found) > 1:
            spans[net] = _span([r.x for r in found])

    # Each net that crosses the centre line takes the bar or the met2 segment, one net each.
    kinds = (BAR, MET2) if allow_met2 else (BAR,)
    options = [dict(zip(straddling, chosen)) for chosen in itertools.permutations(kinds, len(straddling))]
    if not options:
        return None, f"{len(straddling)} nets cross the centre line"

    reasons = []
    for option in options:
        trial = dict(wires, **option)
        result = _check(trial, spans, by_net, contacted, gates, net_work, keep_out)
        if isinstance(result, str):
            reasons.append(result)
            continue
        return (trial, *result), None
    return None, "; or ".join(reasons)


def _check(wires, spans, by_net, contacted, gates, net_work, keep_out):
    ground, lower = net_work.ground, net_work.lower

    # KEEP-OUT
    for region in contacted:
        if abs(region.x) < keep_out and wires[region.net] not in (DOWN, LOWER, BAR):
            return f"{region.net} rises {abs(region.x)} nm from the centre line"

    # BAR
    bars = [net for net, kind in wires.items() if kind == BAR and net in spans]
    for net in bars:
        low, high = spans[net]
        for region in contacted:
            if region.net != net and low - LI_SPACE < region.x < high + LI_SPACE and region.net != ground:
                return f"the bar of {net} passes over the {region.net} contact at {region.x} nm"

    # MID ARCS
    arcs = {net: spans[net] for net, kind in wires.items() if kind == MID and net in spans}
    for (first, one), (second, other) in itertools.combinations(arcs.items(), 2):
        if not _apart(one, other):
            return f"the arcs of {first} and {second} cross"
    for net, (low, high) in arcs.items():
        for region in contacted:
            if region.net != net and wires[region.net] == MET2 and low < region.x < high:
                return f"the met2 riser of {region.net} passes through the arc of {net}"
    for net in [n for n, kind in wires.items() if kind == MET2]:
        for region in by_net[net]:
            for other in bars:
                low, high = spans[other]
                if low - LI_SPACE < region.x < high + LI_SPACE:
                    return f"the met2 riser of {net} passes through the bar of {other}"

    # STEP
    leg = _leg(wires, spans, contacted, gates, net_work)
    if leg is None:
        return "no place for the under-pass leg"
    step = (-FLOOR["under_pass_left"] - HALF_LI, leg + HALF_LI)
    for net, span in arcs.items():
        if not _apart(span, step):
            return f"the arc of {net} runs under the step"
    for part, x in gates:
        if part.kind == "input" and step[0] - HALF_GATE < x < step[1] + HALF_GATE:
            return f"input {part.gate} runs under the step"
        if part.kind == "input" and (x - FLOOR["gate_pitch"] // 2) % FLOOR["gate_pitch"]:
            return f"input {part.gate} is off the routing grid"

    # RISERS
    left = sum(1 for net in arcs for r in by_net[net] if r.x < 0)
    right = sum(1 for net in arcs for r in by_net[net] if r.x > 0)
    return leg, (left, right)


def _leg(wires, spans, contacted, gates, net_work):
    """Least x right of the centre where the under-pass can drop to the lower sense row."""
    least = FLOOR["leg_least"]
    candidates = sorted(x for x in _leg_spots(contacted, gates, wires, net_work) if x >= least)
    for x in candidates:
        leg = (x - HALF_LI, x + HALF_LI)
        clear = True
        for net, kind in wires.items():
            if kind in (BAR, MID) and net in spans and not _apart(spans[net], leg):
                clear = False
        for region in contacted:
            if wires[region.net] in (MID, MET2, BAR) and leg[0] - LI_SPACE < region.x < leg[1] + LI_SPACE:
                clear = False
        if clear:
            return x
    return None


def _leg_spots(contacted, gates, wires, net_work):
    spots = [r.free for r in contacted if r.free is not None and r.x > 0]
    spots += [r.x for r in contacted if r.x > 0 and wires[r.net] in (DOWN, LOWER)]
    spots += [x for part, x in gates if x > 0 and part.kind != "input"]
    return spots


# SEARCH

def _dummy(opposite, net):
    return Part(f"{opposite}_DUMMY", net, net, None, "dummy")


def search(net_work, allow_met2=False):
    """Every mirror-symmetric order of the network that wires, best first, and the count of orders tried."""
    sense, *inner_pairs = net_work.pairs
    items = [("pair", pair) for pair in inner_pairs] + [("single", device) for device in net_work.single]
    true_sense = Part(sense[0].name, sense[0].source, sense[0].drain, sense[0].gate, "sense")
    false_sense = Part(sense[1].name, sense[1].source, sense[1].drain, sense[1].gate, "sense")
    found, tried = [], 0
    for order in itertools.permutations(items):
        for left, right, gaps in _levels(net_work, list(order), [], [], []):
            for gap in _joins(left[-1], right[-1], true_sense, false_sense):
                tried += 1
                result = _finish(net_work, left + [true_sense], right + [false_sense], gaps + [gap])
                if isinstance(result, Arrangement) and (allow_met2 or not result.met2):
                    found.append(result)
    return sorted(found, key=Arrangement.score), tried


def _choices(net_work, item):
    """Left and right parts of one level, in every orientation and on either side."""
    kind, entry = item
    if kind == "pair":
        for first, second in (entry, entry[::-1]):
            for left in _parts(net_work, first):
                for right in _parts(net_work, second):
                    yield left, right
        return
    for part in _parts(net_work, entry):
        yield part, None
        yield None, part


def _levels(net_work, items, left, right, gaps):
    if not items:
        yield left, right, gaps
        return
    for one, other in _choices(net_work, items[0]):
        for one, other in _dummies(net_work, one, other, left, right):
            if not left:
                if one.inner != other.inner or one.inner not in (net_work.ground, net_work.lower):
                    continue
                yield from _levels(net_work, items[1:], [one], [other], [])
                continue
            for gap in _joins(left[-1], right[-1], one, other):
                yield from _levels(net_work, items[1:], left + [one], right + [other], gaps + [gap])


def _dummies(net_work, one, other, left, right):
    """Fills the empty side of a single device with a shorted dummy on a net it can share."""
    if one is not None and other is not None:
        yield one, other
        return
    real = one or other
    side = left if one is None else right
    nets = {net_work.lower, real.inner}
    if side:
        nets.add(side[-1].outer)
    for net in sorted(nets):
        dummy = _dummy(real.name, net)
        yield (dummy, other) if one is None else (one, dummy)


def _joins(left_last, right_last, left_next, right_next):
    joined = [a.outer == b.inner or b.kind == "dummy" and b.inner == a.outer
              for a, b in ((left_last, left_next), (right_last, right_next))]
    if all(joined):
        return ("share", "wide", "break")
    return ("break",)


def _finish(net_work, left, right, gaps):
    centre = left[0].inner
    left_regions, left_gates = _side(left, gaps, centre)
    right_regions, right_gates = _side(right, gaps, centre)
    regions = [Region(-r.x, r.net, r.ends, None if r.free is None else -r.free) for r in left_regions[1:]]
    regions += right_regions
    regions = [r for r in regions if r.net not in (left[-1].outer, right[-1].outer)]
    gates = [(part, -x) for part, x in left_gates] + right_gates
    wired, reason = wire(regions, gates, net_work, True)
    if wired is None:
        return reason
    wires, leg, risers = wired
    wide = set()
    for k, gap in enumerate(gaps):
        if gap != "wide":
            continue
        net = right[k].outer
        shared = any(other == "share" and right[j].outer == net for j, other in enumerate(gaps))
        wide.add(f"{right[k].name}:{net}" if shared else net)
    wide = sorted(wide)
    return Arrangement(strips=_strip_lists(left, right, gaps, centre), wide=wide, wires=wires,
                       gates={part.name: x for part, x in gates}, regions=regions, leg=leg, risers=risers,
                       width=2 * max(abs(r.x) for r in regions))


def _strip_lists(left, right, gaps, centre):
    """Strips left to right, each as region net, device, region net, ..."""
    strips, current = [], [centre]
    for k, part in enumerate(right):
        current += [part.name, part.outer]
        if k < len(gaps) and gaps[k] == "break":
            strips.append(current)
            current = [right[k + 1].inner]
    strips.append(current)

    mirrored, current = [], [centre]
    for k, part in enumerate(left):
        current = [part.outer, part.name] + current
        if k < len(gaps) and gaps[k] == "break":
            mirrored.insert(0, current)
            current = [left[k + 1].inner]
    mirrored.insert(0, current)

    joined = mirrored[-1][:-1] + strips[0]
    return mirrored[:-1] + [joined] + strips[1:]


def shares(arrangement, name):
    """True when a device shares a region with a neighbouring gate at the gate pitch."""
    x = arrangement.gates[name]
    return any(abs(other - x) == FLOOR["gate_pitch"] for device, other in arrangement.gates.items() if device != name)


# CHECK OF A GIVEN ORDER

def _partner(net_work, name):
    """The device that must sit at the mirror position of a named one."""
    for first, second in net_work.pairs:
        if name == first.name:
            return second.name
        if name == second.name:
            return first.name
    if name.endswith("_DUMMY"):
        return name[:-len("_DUMMY")]
    return f"{name}_DUMMY"


def check(net_work, strips, wide, allow_met2=True):
    """Wires one written order, or raises OrderError with the reason it does not wire."""
    devices = {d.name: d for pair in net_work.pairs for d in pair}
    devices.update({d.name: d for d in net_work.single})
    for strip in strips:
        if len(strip) % 2 == 0 or len(strip) < 3:
            raise OrderError(f"{net_work.cell}: a strip must alternate region nets and devices: {strip}")
    sequence = []
    for number, strip in enumerate(strips):
        for k in range(1, len(strip), 2):
            sequence.append((strip[k], strip[k - 1], strip[k + 1], number))
    middle = len(sequence) // 2
    if len(sequence) % 2:
        raise OrderError(f"{net_work.cell}: an odd number of gates has no centre contact")
    left_seq, right_seq = sequence[:middle][::-1], sequence[middle:]
    if left_seq[0][3] != right_seq[0][3]:
        raise OrderError(f"{net_work.cell}: the centre line falls on a break")
    centre = right_seq[0][1]

    sides = []
    for seq, inward in ((left_seq, 2), (right_seq, 1)):
        parts = []
        for name, first, second, _ in seq:
            inner, outer = (second, first) if inward == 2 else (first, second)
            if name in devices:
                device = devices[name]
                if {inner, outer} != {device.drain, device.source}:
                    raise OrderError(f"{net_work.cell}: {name} sits between {inner} and {outer}, "
                                     f"not its drain and source")
                kind = "sense" if device is net_work.pairs[0][0] or device is net_work.pairs[0][1] \
                    else _kind(net_work, device)
                parts.append(Part(name, inner, outer, device.gate, kind))
            elif name.endswith("_DUMMY"):
                if inner != outer:
                    raise OrderError(f"{net_work.cell}: dummy {name} must have one net on both sides")
                parts.append(Part(name, inner, outer, None, "dummy"))
            else:
                raise OrderError(f"{net_work.cell}: strip names unknown device {name}")
        sides.append(parts)
    left, right = sides
    if len(left) != len(right):
        raise OrderError(f"{net_work.cell}: the two sides hold {len(left)} and {len(right)} gates")
    for one, other in zip(left, right):
        expected = _partner(net_work, one.name)
        if other.name != expected:
            raise OrderError(f"{net_work.cell}: {one.name} faces {other.name}, not {expected}")
    placed = [part.name for part in left + right]
    for name in devices:
        if name not in placed:
            raise OrderError(f"{net_work.cell}: device {name} is in no strip")

    gaps = []
    for k in range(len(right) - 1):
        if right_seq[k][3] != right_seq[k + 1][3]:
            gaps.append("break")
        elif right[k].outer in wide or f"{right[k].name}:{right[k].outer}" in wide:
            gaps.append("wide")
        else:
            gaps.append("share")
        mirror = "break" if left_seq[k][3] != left_seq[k + 1][3] else None
        if (mirror == "break") != (gaps[-1] == "break"):
            raise OrderError(f"{net_work.cell}: the breaks are not mirror images")
    result = _finish(net_work, left, right, gaps)
    if not isinstance(result, Arrangement):
        raise OrderError(f"{net_work.cell}: the order does not wire: {result}")
    if result.met2 and not allow_met2:
        raise OrderError(f"{net_work.cell}: the order needs the met2 segment for {', '.join(result.met2)}")
    return result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.order",
                                     description="Mirror-symmetric orders of a cell's pull-down network that wire, best first.")
    parser.add_argument("cell")
    parser.add_argument("--lower", default=None, help="net of the lower met1 track, default the false sense source")
    parser.add_argument("--met2", action="store_true", help="allow the one met2 segment of the fallback")
    parser.add_argument("--show", type=int, default=5, help="orders to print")
    parser.add_argument("--variant", default=None, help="pull-down variant, default the one sizing/CELL.yaml names")
    parser.add_argument("--apart", action="append", default=[],
                        help="a device that may share no region with a neighbour at the gate pitch, as one of another width")
    arguments = parser.parse_args(argv)
    try:
        sizing = None
        if arguments.variant:
            sizing = topology.sizing_file(arguments.cell)
            sizing["variant"] = arguments.variant
        cell = topology.load(arguments.cell, sizing=sizing)
        lower = arguments.lower or (cell.sense_sources[1] if cell.sense_sources else None)
        net_work = network(cell, lower)
    except (topology.TopologyError, OrderError) as error:
        print(f"order: {error}", file=sys.stderr)
        return 1

    found, tried = search(net_work, allow_met2=arguments.met2)
    found = [arrangement for arrangement in found if not any(shares(arrangement, name) for name in arguments.apart)]
    unique = []
    for arrangement in found:
        if all(arrangement.strips != other.strips for other in unique):
            unique.append(arrangement)
    print(f"{cell.name}: {tried} orders tried, {len(found)} wire, {len(unique)} with distinct strips")
    for arrangement in unique[:arguments.show]:
        left, right = arrangement.risers
        wired = ", ".join(f"{net} {kind}" for net, kind in sorted(arrangement.wires.items()))
        print(f"  network span {arrangement.width / 1000:.2f} um, arc risers {left} left and {right} right, {wired}")
        for strip in arrangement.strips:
            print("    " + " ".join(strip))
        print("    wide: " + " ".join(arrangement.wide))
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main())
