from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from ondrip.layout import template
from ondrip.layout.primitives import MCON, MOS_STRIP, POLY_CONTACT, VIA_STACK, rect
from ondrip.layout.pulldown import LayoutError, load_plan, section  # noqa: F401
from ondrip.layout.template import RULES, SITE


class Canvas:
    """A laygo2 design with the drawing steps that every cell family shares."""

    def __init__(self, cell, sites):
        self.cell = cell
        self.width = sites * SITE
        self.centre = self.width // 2
        self.design = Design(name=cell.name, libname="ondrip")
        self.count = 0

    # SHAPES
    def add(self, shape):
        self.design.append(shape)
        return shape

    def box(self, x0, y0, x1, y1, layer, net=None):
        return self.add(rect(x0, y0, x1, y1, layer, net))

    def li(self, x0, y0, x1, y1, net):
        return self.box(x0, y0, x1, y1, "li1", net)

    def met1(self, x0, y0, x1, y1, net):
        return self.box(x0, y0, x1, y1, "met1", net)

    def wire(self, x0, x1, y, net):
        half = RULES["met1_width"] // 2
        return self.box(min(x0, x1), y - half, max(x0, x1), y + half, "met1", net)

    def instance(self, template_, params):
        self.count += 1
        instance = template_.generate(name=f"{template_.name}{self.count}", params=params)
        self.design.append(instance)
        return instance

    def mcon(self, x, y, net, long="x"):
        return self.instance(MCON, {"x": x, "y": y, "net": net, "long": long})

    def stack(self, x, y, net):
        return self.instance(VIA_STACK, {"x": x, "y": y, "net": net})

    def pad(self, x, y, net, long="y", li="y"):
        """Poly contact with its licon centred on x and its bottom at y."""
        half = RULES["licon"] // 2
        return self.instance(POLY_CONTACT, {"x": x - half, "y": y, "net": net, "long": long, "li": li})

    def strip(self, row, gates, regions):
        return self.instance(MOS_STRIP, {"row": row, "gates": gates, "regions": regions})

    # BACKGROUND
    def draw_template(self):
        for name in ("nwell", "nsdm", "psdm", "hvtp", "areaid.standardc"):
            bottom, top, left, right = template.edge(name)
            self.box(-left, bottom, self.width + right, top, name)
        for net in (self.cell.supplies["ground"], self.cell.supplies["power"]):
            for layer in ("li1", "met1"):
                bottom, top = template.rail(net, layer)
                self.box(0, bottom, self.width, top, layer, net)
            bottom, top = template.rail(net, "li1")
            for k in range(self.width // SITE):
                x = k * SITE + SITE // 2 - RULES["mcon"] // 2
                self.box(x, bottom, x + RULES["mcon"], top, "mcon")

    # NPC
    def join_npc(self):
        """Bridges npc boxes that sit closer than the npc spacing, corner to corner or side by side.

        The bridge overlaps each box by the npc width, so the joined shape has no notch or neck
        under the rule, and it stays between the two boxes to keep clear of gates.
        """
        space, width = RULES["npc_space"], RULES["npc_width"]
        boxes = []
        for item in self.design.elements.values():
            for shape in getattr(item, "native_elements", {"": item}).values():
                if getattr(shape, "layer", [None])[0] == "npc":
                    offset = item.xy if hasattr(item, "native_elements") else (0, 0)
                    (x0, y0), (x1, y1) = shape.xy
                    boxes.append((x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1]))
        for k, first in enumerate(boxes):
            for second in boxes[k + 1:]:
                left, right = sorted((first, second))
                gap_x = right[0] - left[2]
                below, above = sorted((first, second), key=lambda b: b[1])
                gap_y = above[1] - below[3]
                if gap_x >= space or gap_y >= space or (gap_x < 0 and gap_y < 0):
                    continue
                if (max(gap_x, 0) ** 2 + max(gap_y, 0) ** 2) ** 0.5 >= space:
                    continue
                x0 = min(left[2], right[0]) - (width if gap_x >= 0 else 0)
                x1 = max(left[2], right[0]) + (width if gap_x >= 0 else 0)
                y0 = min(below[3], above[1]) - (width if gap_y >= 0 else 0)
                y1 = max(below[3], above[1]) + (width if gap_y >= 0 else 0)
                if gap_x < 0:
                    x0, x1 = max(left[0], right[0]), min(left[2], right[2])
                if gap_y < 0:
                    y0, y1 = max(below[1], above[1]), min(below[3], above[3])
                self.box(x0, y0, x1, y1, "npc")

    # PORTS
    def label(self, net, xy, layer="li1", pin=True):
        (x0, y0), (x1, y1) = xy
        centre = [(x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5]
        self.add(Text(xy=[centre, centre], layer=[layer, "label"], text=net))
        if pin:
            self.add(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net))

    def label_supplies(self):
        supplies = self.cell.supplies
        for net in (supplies["ground"], supplies["power"]):
            bottom, top = template.rail(net, "met1")
            self.label(net, [[0, bottom], [SITE, top]], "met1")
        nwell_bottom, nwell_top, _, _ = template.edge("nwell")
        self.label(supplies["nwell"], [[0, nwell_bottom], [SITE, nwell_top]], "nwell")
        self.label(supplies["pwell"], [[0, 0], [SITE, nwell_bottom]], "pwell")


def generate(cell, plan):
    """Returns the laygo2 design of a cell from its topology and layout plan."""
    from ondrip.layout import sabl

    return sabl.draw(cell, section(cell, plan))
