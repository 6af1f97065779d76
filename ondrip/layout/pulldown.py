from dataclasses import dataclass
from pathlib import Path

import yaml

from ondrip.layout import order

FIELDS = {"cell", "sites", "strips", "wide", "tracks", "lower"}


class LayoutError(ValueError):
    pass


@dataclass
class Section:
    cell: str
    sites: int
    lower: str
    tracks: dict  # net to track index: 0 bar, 1 arc, 2 met2
    arrangement: order.Arrangement


def load_plan(cell, root="."):
    path = Path(root) / "layout" / f"{cell}.yaml"
    try:
        plan = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise LayoutError(f"{cell}: cannot read {path}: {error}") from error
    if not isinstance(plan, dict):
        raise LayoutError(f"{cell}: {path} holds no mapping")
    return plan


def section(cell, plan):
    """The pull-down section of a cell, checked against its topology and wired by the order rules."""
    name = cell.name
    unknown = set(plan) - FIELDS
    missing = FIELDS - set(plan)
    if unknown or missing:
        raise LayoutError(f"{name}: layout plan has unknown fields {sorted(unknown)} "
                          f"and lacks {sorted(missing)}")
    if plan["cell"] != name:
        raise LayoutError(f"{name}: layout plan is for cell {plan['cell']}")
    if not isinstance(plan["sites"], int) or plan["sites"] <= 0 or plan["sites"] % 2:
        raise LayoutError(f"{name}: sites must be an even count, so the centre line falls between columns")
    strips = plan["strips"]
    if not isinstance(strips, list) or not all(isinstance(s, list) and all(isinstance(w, str) for w in s)
                                               for s in strips):
        raise LayoutError(f"{name}: strips must be lists of region nets and device names")
    tracks = plan["tracks"]
    if not isinstance(tracks, dict) or not all(v in order.TRACKS.values() for v in tracks.values()):
        raise LayoutError(f"{name}: tracks must give each wired net a track index of {sorted(order.TRACKS.values())}")

    try:
        network = order.network(cell, plan["lower"])
        arrangement = order.check(network, strips, list(plan["wide"] or []))
    except order.OrderError as error:
        raise LayoutError(str(error)) from error

    wanted = {net: order.TRACKS[kind] for net, kind in arrangement.wires.items() if kind in order.TRACKS}
    if wanted != tracks:
        raise LayoutError(f"{name}: the plan's tracks {tracks} differ from the wiring of its order {wanted}")
    return Section(cell=name, sites=plan["sites"], lower=plan["lower"], tracks=tracks, arrangement=arrangement)
