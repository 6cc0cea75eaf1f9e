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
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
VIA_PAD = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 1.26, "TopVia2": 2.0}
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

    def via(self, x, y, lower, upper):
        """Vias with landing pads from metal `lower` up to metal `upper`."""
        first, last = METALS.index(lower), METALS.index(upper)
        for step in range(first, last):
            cut = VIAS[step]
            self.square(cut, x, y, VIA_SIZE[cut])
            for metal in (step, step + 1):
                inner = first < metal < last
                self.square(METALS[metal], x, y, max(VIA_PAD[cut], 0.4 if inner else 0))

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
    top = y + finger + 0.25
    for stripe in even:
        canvas.box("Metal1", x + stripe.left, y + finger - 0.1, x + stripe.right, top + 0.3)
    left = x + even[0].left - 0.6
    canvas.box("Metal1", left, top, x + even[-1].right, top + 0.3)
    drain = (left + 0.15, top + 0.15)
    canvas.via(*drain, "Metal1", "Metal2")

    # SOURCES
    middle = y + finger / 2
    for stripe in odd:
        canvas.via(x + stripe.center().x, middle, "Metal1", "Metal2")
    canvas.wire("Metal2", x + odd[0].center().x, middle, x + odd[-1].center().x, middle)
    source = (x + odd[0].center().x, middle)

    # GATES
    low, high = x + gates[0].left - 0.1, x + gates[-1].right + 0.1
    centre = (low + high) / 2
    low, high = min(low, centre - 0.2), max(high, centre + 0.2)
    canvas.box("GatPoly", low, y - 0.7, high, y + gates[0].bottom + 0.01)
    gate = (centre, y - 0.44)
    canvas.square("Cont", *gate, 0.16)
    canvas.box("Metal1", centre - 0.25, y - 0.66, centre + 0.25, y - 0.22)
    canvas.via(*gate, "Metal1", "Metal2")
    return {"d": drain, "s": source, "g": gate, "right": x + cell.dbbox().right}
