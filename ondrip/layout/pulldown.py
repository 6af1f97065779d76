from dataclasses import dataclass
from pathlib import Path

import yaml

from ondrip.layout import order

FIELDS = {"cell", "sites", "strips", "wide", "tracks", "lower"}
VARIANT_FIELDS = {"variant", "variants"}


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


def chosen(cell, plan):
    """The plan of the cell's chosen variant.

    The top-level section draws the variant that the plan's variant names, and variants holds a
    section for each other one. Every variant of the topology needs a section.
    """
    name = cell.source or cell.name
    if not (VARIANT_FIELDS & set(plan)):
        if cell.variants:
            raise LayoutError(f"{name}: the layout plan has no pull-down section for variants {cell.variants}")
        return plan
    top = plan.get("variant")
    others = plan.get("variants") or {}
    if not isinstance(top, str) or not isinstance(others, dict):
        raise LayoutError(f"{name}: the layout plan needs a variant name and a variants mapping")
    sections = {top: {key: plan[key] for key in plan if key not in VARIANT_FIELDS}}
    for variant, entry in others.items():
        if variant in sections or not isinstance(entry, dict) or "cell" in entry:
            raise LayoutError(f"{name}: pull-down section of variant {variant} is repeated or not a mapping")
        sections[variant] = dict(entry, cell=plan.get("cell"))
    for variant in cell.variants:
        if variant not in sections:
            raise LayoutError(f"{name}: variant {variant} has no pull-down section in the layout plan")
    for variant in sections:
        if variant not in cell.variants:
            raise LayoutError(f"{name}: the layout plan has a section for unknown variant {variant}")
    return sections[cell.variant]


def section(cell, plan):
    """The pull-down section of a cell, checked against its topology and wired by the order rules."""
    name = cell.source or cell.name
    plan = chosen(cell, plan)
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
    return Section(cell=cell.name, sites=plan["sites"], lower=plan["lower"], tracks=tracks, arrangement=arrangement)
