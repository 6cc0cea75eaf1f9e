"""Drawing helpers shared by the layout scripts: layers, vias, wired transistors and labels."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
VIA_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}
CROWDED_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}  # more than 3 rows and 3 columns
# enclosure of a cut by the layer below and the metal above, endcaps included
ENCLOSURE = {"Cont": (0.07, 0.05), "Via1": (0.05, 0.05), "Via2": (0.05, 0.05), "Via3": (0.05, 0.05),
             "Via4": (0.05, 0.05), "TopVia1": (0.1, 0.42), "TopVia2": (0.5, 0.5)}
VIA_PAD = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 1.26, "TopVia2": 2.0}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
WIDTH = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.8, "Metal4": 0.6, "Metal5": 0.6,
         "TopMetal1": 2.0, "TopMetal2": 2.0}


class Canvas:
    """Top cell of one block, drawn in um through an optional mirror."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.trans = pya.DTrans()

    def mirrored(self, axis):
        """Copy that draws mirrored about the vertical line x = axis."""
        other = Canvas.__new__(Canvas)
        other.__dict__.update(self.__dict__)
        other.trans = pya.DTrans(pya.DTrans.M90, 2 * axis, 0) * self.trans
        return other

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.top.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, cut, x, y, width, height):
        """As many cuts as fit in a width by height box centred on (x, y), with the enclosure of
        both layers inside the box, and at least one. Returns the array's width and height."""
        size = VIA_SIZE[cut]
        enclosure = max(ENCLOSURE[cut])

        def count(span, space):
            return max(1, int((span - 2 * enclosure - size) / (size + space) + 1e-6) + 1)

        space = VIA_SPACE[cut]
        columns, rows = count(width, space), count(height, space)
        if columns > 3 and rows > 3 and cut in CROWDED_SPACE:
            space = CROWDED_SPACE[cut]
            columns, rows = count(width, space), count(height, space)
        pitch = size + space
        for column in range(columns):
            for row in range(rows):
                self.square(cut, round(x + (column - (columns - 1) / 2) * pitch, 3),
                            round(y + (row - (rows - 1) / 2) * pitch, 3), size)
        return (columns - 1) * pitch + size, (rows - 1) * pitch + size

    def via(self, x, y, lower, upper, width=0.3, height=0.7):
        """Via arrays with landing pads from metal `lower` up to metal `upper`, each level filling
        a width by height box centred on (x, y). The default fits a 0.3 um wire on a 0.8 um bus."""
        x, y = round(x, 3), round(y, 3)
        first, last = METALS.index(lower), METALS.index(upper)
        for step in range(first, last):
            cut = VIAS[step]
            span_x, span_y = self.cuts(cut, x, y, width, height)
            for metal, enclosure in zip(METALS[step:step + 2], ENCLOSURE[cut]):
                inner = first < METALS.index(metal) < last
                least = max(VIA_PAD[cut], MIN_WIDTH[metal], 0.4 if inner else 0)
                pad_x, pad_y = max(span_x + 2 * enclosure, least), max(span_y + 2 * enclosure, least)
                self.box(metal, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """Straight horizontal or vertical wire between two centre points."""
        half = (width or WIDTH[layer]) / 2
        if x1 == x2:
            self.box(layer, x1 - half, y1, x2 + half, y2)
        else:
            self.box(layer, x1, y1 - half, x2, y2 + half)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(x, y)))
        return cell

    def label(self, layer, x, y, text):
        """Port label: a pin shape and its text on the metal's pin purpose."""
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, 2)
        point = self.trans * pya.DPoint(x, y)
        self.top.shapes(pin).insert(pya.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1))
        self.top.shapes(pin).insert(pya.DText(text, pya.DTrans(point.x, point.y)))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(point.x, point.y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def boxes(cell, layer):
    index = cell.layout().layer(*LAYERS[layer])
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


def rppd(canvas, device, x, y, ends=(True, True)):
    """Straight rppd with a via array up to Metal2 on each contact bar that `ends` selects, bottom
    then top: True for the whole bar, or (left, right) for part of it, to clear a stub that passes.
    Each array's landing grows 0.5 um away from the body, so that it holds two rows of cuts.
    Returns the centres of the bottom and top bars and the height of the cell."""
    cell = canvas.pcell("rppd", x, y, w=f"{device.um('w'):.3f}u", l=f"{device.um('l'):.3f}u", b=0)
    bars = sorted(boxes(cell, "Metal1"), key=lambda bar: bar.bottom)
    bars = [bars[0].moved(x, y), bars[-1].moved(x, y)]
    for bar, span, outward in zip(bars, ends, (-1, 1)):
        if not span:
            continue
        left, right = (bar.left, bar.right) if span is True else span
        inner, outer = (bar.top, bar.bottom - 0.5) if outward < 0 else (bar.bottom, bar.top + 0.5)
        canvas.box("Metal1", left, inner, right, outer)
        canvas.via((left + right) / 2, (inner + outer) / 2, "Metal1", "Metal2", width=right - left,
                   height=abs(outer - inner))
    return [(bar.center().x, bar.center().y) for bar in bars], cell.dbbox().height()


def mos(canvas, device, x, y, kind="nmos"):
    """Transistor with its gates joined below, even diffusions joined on Metal1 above and odd
    diffusions on a Metal2 bar across the middle. Returns the stub points of the drain (even),
    source (odd) and gate, and the right edge of the device."""
    fingers = device.count("ng")
    finger = device.um("w") / fingers
    cell = canvas.pcell(kind, x, y, w=f"{device.um('w'):.3f}u", l=f"{device.um('l'):.3f}u", ng=fingers)
    # The pmos PCell draws each diffusion's Metal1 and each gate twice, so shapes are taken once by position.
    stripes = sorted({b.left: b for b in boxes(cell, "Metal1") if b.height() >= finger - 1e-3}.values(),
                     key=lambda b: b.left)
    gates = sorted({b.left: b for b in boxes(cell, "GatPoly") if b.height() > finger}.values(),
                   key=lambda b: b.left)
    assert len(stripes) == fingers + 1 and len(gates) == fingers, f"{device.name}: unexpected PCell"
    even, odd = stripes[0::2], stripes[1::2]

    # DRAINS
    # The bar ends on the left in a landing wide enough for a via array, clear of the first source.
    top = y + finger + 0.25
    for stripe in even:
        canvas.box("Metal1", x + stripe.left, y + finger - 0.1, x + stripe.right, top + 0.3)
    left = x + even[0].left - 0.6
    canvas.box("Metal1", left, top, x + even[-1].right, top + 0.3)
    drain = (left + 0.35, top + 0.6)
    canvas.box("Metal1", left, top, left + 0.7, top + 1.2)
    canvas.via(*drain, "Metal1", "Metal2", width=0.7, height=1.2)

    # SOURCES
    middle = y + finger / 2
    reach = min(finger - 0.4, 1.5)
    for stripe in odd:
        canvas.via(x + stripe.center().x, middle, "Metal1", "Metal2", height=reach)
    bar = max(0.3, reach - 0.1)
    canvas.wire("Metal2", x + odd[0].center().x, middle, x + odd[-1].center().x, middle, width=bar)
    source = (x + odd[0].center().x, middle)

    # GATES
    low, high = x + gates[0].left - 0.1, x + gates[-1].right + 0.1
    centre = (low + high) / 2
    low, high = min(low, centre - 0.2), max(high, centre + 0.2)
    canvas.box("GatPoly", low, y - 0.7, high, y + gates[0].bottom + 0.01)
    gate = (centre, y - 0.44)
    span, _ = canvas.cuts("Cont", *gate, high - low, 0.3)
    strip = max(span + 0.1, 0.5)
    canvas.box("Metal1", centre - strip / 2, y - 0.66, centre + strip / 2, y - 0.22)
    canvas.via(*gate, "Metal1", "Metal2", width=strip, height=0.44)
    return {"d": drain, "s": source, "g": gate, "right": x + cell.dbbox().right}
