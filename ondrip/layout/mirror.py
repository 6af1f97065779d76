import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ondrip.layout import connect
from ondrip.layout.connect import ConnectError

LAYERS = ("li1", "mcon", "met1", "licon", "diff")
TOLERANCE = 1e-6  # um2


class MirrorError(Exception):
    pass


@dataclass
class LayerResult:
    layer: str
    first_area: float
    second_area: float
    xor_area: float
    offset: float  # um, largest distance from an edge on one side to the nearest edge on the other

    @property
    def passed(self):
        return self.xor_area <= TOLERANCE


@dataclass
class Comparison:
    cell: str
    pair: tuple
    centre: float
    layers: list

    @property
    def passed(self):
        return all(result.passed for result in self.layers)

    def table(self):
        first, second = self.pair
        lines = [
            f"{self.cell}: {first} against {second} reflected about x = {self.centre:.3f} um",
            f"{'layer':<6} {first + ' um2':>12} {second + ' um2':>12} {'xor um2':>12} {'offset um':>10}  result",
        ]
        for result in self.layers:
            offset = "-" if math.isinf(result.offset) else f"{result.offset:.3f}"
            lines.append(
                f"{result.layer:<6} {result.first_area:>12.6f} {result.second_area:>12.6f} "
                f"{result.xor_area:>12.6f} {offset:>10}  {'pass' if result.passed else 'DIFFERS'}"
            )
        lines.append(f"mirror {first}/{second}: {'pass' if self.passed else 'FAIL'}")
        return "\n".join(lines) + "\n"


# COMPARISON

def compare(gds_path, pair=("X", "X_N")):
    first, second = pair
    try:
        layout = connect.read_layout(gds_path)
        if layout.box is None:
            raise MirrorError(f"{layout.name}: no areaid.standardc box (81/4), so the centre line is unknown")
        nets = connect.extract(layout)
    except ConnectError as error:
        raise MirrorError(str(error)) from error
    for net in pair:
        if net not in nets.named:
            raise MirrorError(f"{layout.name}: net {net} has no labelled shape")

    centre = (layout.box[0][0] + layout.box[1][0]) / 2
    first_shapes = _net_shapes(nets, first)
    second_shapes = _net_shapes(nets, second)
    results = []
    for layer in LAYERS:
        left = first_shapes[layer]
        right = [polygon.copy().mirror((centre, 0), (centre, 1)) for polygon in second_shapes[layer]]
        xor = gdstk.boolean(left, right, "xor", precision=connect.PRECISION)
        xor_area = sum(polygon.area() for polygon in xor)
        offset = 0.0 if xor_area <= TOLERANCE else _offset(left, right)
        results.append(LayerResult(layer, connect.area(left), connect.area(right), xor_area, offset))
    return Comparison(cell=layout.name, pair=tuple(pair), centre=centre, layers=results)


def _net_shapes(nets, net):
    shapes = {layer: list(nets.shapes(net, layer)) for layer in ("li1", "mcon", "met1")}
    shapes.update(connect.under(nets, net))
    return shapes


def _offset(first, second):
    first_outline = gdstk.boolean(first, [], "or", precision=connect.PRECISION)
    second_outline = gdstk.boolean(second, [], "or", precision=connect.PRECISION)
    if not first_outline or not second_outline:
        return math.inf
    return max(_farthest(first_outline, second_outline), _farthest(second_outline, first_outline))


def _farthest(points_from, edges_of):
    segments = [edge for polygon in edges_of for edge in connect.edges(polygon)]
    farthest = 0.0
    for polygon in points_from:
        for point in polygon.points:
            farthest = max(farthest, min(_distance(point, segment) for segment in segments))
    return farthest


def _distance(point, segment):
    (ax, ay), (bx, by) = segment
    px, py = point
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / span))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondrip.layout.mirror", description="Compare a net with its mirror partner.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--pair", nargs=2, default=("X", "X_N"), metavar=("NET", "MIRROR"))
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)

    try:
        comparison = compare(arguments.gds, tuple(arguments.pair))
    except MirrorError as error:
        text = f"mirror {'/'.join(arguments.pair)}: FAIL, {error}\n"
        sys.stderr.write(text)
        status = 1
    else:
        text = comparison.table()
        sys.stdout.write(text)
        status = 0 if comparison.passed else 1
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
