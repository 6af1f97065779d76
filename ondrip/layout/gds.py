import gdstk
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from ondrip.layout.template import LABEL_LAYERS, LAYERS, PIN_LAYERS, um


def _layer(layer):
    name, purpose = layer
    table = {"drawing": LAYERS, "pin": PIN_LAYERS, "label": LABEL_LAYERS}[purpose]
    return table[name]


def _box(xy, offset=(0, 0)):
    (x0, y0), (x1, y1) = xy
    return (um(x0 + offset[0]), um(y0 + offset[1])), (um(x1 + offset[0]), um(y1 + offset[1]))


def shapes(design):
    """Flat list of (gds layer, box) and labels of a laygo2 design."""
    boxes, labels = [], []
    for item in design.elements.values():
        if isinstance(item, VirtualInstance):
            if item.transform != "R0":
                raise ValueError(f"{item.name}: only R0 instances are flattened")
            for element in item.native_elements.values():
                if isinstance(element, Rect):
                    boxes.append((_layer(element.layer), _box(element.xy, item.xy)))
        elif isinstance(item, Pin):
            boxes.append((_layer(item.layer), _box(item.xy)))
        elif isinstance(item, Rect):
            boxes.append((_layer(item.layer), _box(item.xy)))
        elif isinstance(item, Text):
            layer, texttype = _layer(item.layer)
            labels.append(gdstk.Label(item.text, _box(item.xy)[0], layer=layer, texttype=texttype))
    return boxes, labels


def write(design, path, cellname):
    """Writes the design as one flat GDS cell with merged shapes per layer.

    laygo2's own GDS export needs gdspy and drops instance transforms and texts, so the
    database is written here with gdstk.
    """
    boxes, labels = shapes(design)
    cell = gdstk.Cell(cellname)
    by_layer = {}
    for layer, (lower, upper) in boxes:
        by_layer.setdefault(layer, []).append(gdstk.rectangle(lower, upper, layer=layer[0],
                                                               datatype=layer[1]))
    for (layer, datatype), polygons in sorted(by_layer.items()):
        if (layer, datatype) in (LAYERS["licon"], LAYERS["mcon"], LAYERS["via"]):
            cell.add(*polygons)
            continue
        merged = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=layer, datatype=datatype)
        cell.add(*merged)
    cell.add(*labels)
    library = gdstk.Library("ondrip", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path
