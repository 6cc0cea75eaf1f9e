import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import netlist  # noqa: E402

NETLIST = "circuits/opamp.spice"
devices = netlist.read(NETLIST, "opamp")
ports = netlist.ports(NETLIST, "opamp")

BUS_PITCH = 1.6
SPINE_WIDTH = 1.0
STUB_WIDTH = 0.5
STUB_CLEARANCE = 0.84  # a 0.7 um landing beside a passing stub, 0.24 um apart
GAP = 3.5
SEGMENTS = 8   # each bias resistor as this many straight rppd pieces in series
MEANDER_X = 150.0
row_ends = []  # right end of every transistor row, checked against the meander


def mos(name, parts=1):
    return devices[name].part(parts)


def dummy(like, net):
    """Two shorted fingers of `like`, every terminal on `net`."""
    finger = like.params["w"] / like.count("ng")
    return netlist.Device("DUMMY", [net] * 4, like.model, {"w": 2 * finger, "l": like.params["l"], "ng": 2})


def pattern(letters, pieces):
    """Interleave equal parts of devices by letter, for example 'ABBA'."""
    return [pieces[letter] if letter == "D" else mos(pieces[letter], letters.count(letter))
            for letter in letters]


# ROWS
# Bottom up. Gates are wired to the band below a row, drains and sources to the band above.
pair = devices["XINP"]
NMOS_ROW = ([mos("XRESET_REF"), mos("XRESET_RST"), mos("XRESET_OUT"), mos("XDRIVER")]
            + pattern("ABABBABA", {"A": "XDIODE", "B": "XMIRROR"}) + [mos("XREFRESH")])
PAIR_ROW = pattern("DABBAD", {"A": "XINN", "B": "XINP", "D": dummy(pair, pair.nodes[3])})
PMOS_ROW = [mos("XTAIL", 2), mos("XTAIL", 2), mos("XLOAD")]
CHAIN = ["XBIAS1", "XBIAS2", "XBIAS3", "XBIAS4"]
COMPENSATION = [["XCC1", "XCC2", "XCC3", "XCC4"]]
LOADS = [["XCOUPLE1", "XCOUPLE2", "XCOUPLE3"], ["XCOUT1", "XCOUT2"]]
RESISTORS = ["XNULL", "XDEGEN_DIODE", "XDEGEN_MIRROR"]
drawn = {device.name for device in NMOS_ROW + PAIR_ROW + PMOS_ROW} | set(CHAIN) | set(RESISTORS)
drawn |= {name for group in COMPENSATION + LOADS for name in group}
assert drawn - {"DUMMY"} == set(devices), f"not placed: {set(devices) - drawn}"


def transistors(canvas, y, entries, below, above, pins, kind):
    x, height = 0.0, 0.0
    for device in entries:
        points = draw.mos(canvas, device, x, y, kind)
        drain, gate, source, bulk = device.nodes[:4]
        pins += [(above, drain, points["d"]), (above, source, points["s"]), (below, gate, points["g"])]
        height = max(height, device.um("w") / device.count("ng") + 0.6)
        x = points["right"] + GAP

    # WELL AND SUBSTRATE TIES
    # A tie runs under the whole row, so no diffusion is more than 20 um from it (LU.a).
    if kind == "pmos":
        assert len({device.nodes[3] for device in entries}) == 1, "one well a row"
        canvas.box("NWell", -1.5, y - 3.8, x + 0.5, y + height + 0.8)
        canvas.pcell("ntap1", -1.0, y - 3.2, w=f"{x:.2f}u", l="1u")
        canvas.via(-0.5, y - 2.7, "Metal1", "Metal2")
        pins.append((below, bulk, (-0.5, y - 2.7)))
    else:
        canvas.pcell("ptap1", -2.5, y - 3.2, w=f"{x + 2.0:.2f}u", l="0.78u")
        canvas.via(-2.0, y - 2.81, "Metal1", "Metal2")
        pins.append((below, "vss", (-2.0, y - 2.81)))
    row_ends.append(x)
    return height


def capacitors(canvas, y, groups, below, pins, x=0.0):
    """Groups of MIM units side by side, each on a shared bottom plate, with its top plates bridged
    on TopMetal1 and brought out below the group to a Metal5 island well clear of the bottom plate."""
    height = 0.0
    for group in groups:
        side = devices[group[0]].um("w")
        top, bottom = devices[group[0]].nodes
        start = x
        for index, name in enumerate(group):
            assert devices[name].nodes == [top, bottom] and devices[name].um("w") == side
            cell = canvas.pcell("cmim", x, y + 4.0, w=f"{side}u", l=f"{devices[name].um('l')}u")
            plate = draw.boxes(cell, "TopMetal1")[0]  # its inset from the MIM edge varies with the size
            if index:
                canvas.box("Metal5", x - 3.0, y + 3.4, x, y + 4.6 + side)
                canvas.box("TopMetal1", x - 3.0 - plate.left - 0.5, y + 4.0 + side / 2 - 2,
                           x + plate.left + 0.5, y + 4.0 + side / 2 + 2)
            x += side + 3.0
        canvas.box("TopMetal1", start + 0.5, y - 1.0, start + 3.5, y + 5.0)
        canvas.via(start + 2.0, y + 0.5, "Metal2", "TopMetal1", width=3.0, height=3.0)
        pins.append((below, top, (start + 2.0, y + 0.5)))
        # the bottom plate grows down to a landing clear of the MIM
        canvas.box("Metal5", start + 4.5, y + 1.0, start + 7.5, y + 3.5)
        canvas.via(start + 6.0, y + 2.2, "Metal2", "Metal5", width=3.0, height=2.2)
        pins.append((below, bottom, (start + 6.0, y + 2.2)))
        height = max(height, side + 5.0)
        x += 4.0
    return height, x


def compensation(canvas, y, below, pins):
    """The nulling resistor, Cc and the two degeneration resistors. The nulling resistor sits
    beside Cc's top-plate landing, because a bus between them adds to its value."""

    def resistor(name, x):
        device = devices[name]
        width = device.um("w")
        # the top end's stub runs down past the bottom bar on the left
        (low, high), tall = draw.rppd(canvas, device, x, y + 1.0, ends=((x + 1.0, x + width - 0.02), True))
        for net, point in ((device.nodes[0], (low[0] + width / 2 - 0.5, low[1])),
                           (device.nodes[1], (high[0] - width / 2 + 0.5, high[1]))):
            pins.append((below, net, point))
        return tall + 1.0, x + width + 2.0

    height, x = resistor(RESISTORS[0], 0.0)
    tall, x = capacitors(canvas, y, COMPENSATION, below, pins, x)
    height = max(height, tall)
    for name in RESISTORS[1:]:
        tall, x = resistor(name, x)
        height = max(height, tall)
    return height


def meander(canvas, y, below, pins, x):
    """The bias resistors as one meander of straight pieces, joined alternately at top and bottom."""
    pieces = [devices[name].part(1, l=devices[name].params["l"] / SEGMENTS)
              for name in CHAIN for _ in range(SEGMENTS)]
    assert len(pieces) % 2 == 0
    bars, height = [], 0.0
    for index, piece in enumerate(pieces):
        chain_end = index in (0, len(pieces) - 1)
        ends, height = draw.rppd(canvas, piece, x, y + 1.0, ends=(chain_end, False))
        bars.append(ends)
        x += piece.um("w") + 1.2
    for index in range(len(bars) - 1):
        end = 1 if index % 2 == 0 else 0
        canvas.wire("Metal1", bars[index][end][0], bars[index][end][1], bars[index + 1][end][0], bars[index][end][1])
    for net, point in ((devices[CHAIN[0]].nodes[0], bars[0][0]), (devices[CHAIN[-1]].nodes[1], bars[-1][0])):
        pins.append((below, net, point))
    return height + 1.0


def switches(canvas, y, pins):
    """The NMOS row, with the bias meander beside it. The meander rises past the two PMOS rows,
    whose bands end well left of it, so it adds nothing to the height of the row."""
    height = transistors(canvas, y, NMOS_ROW, 0, 1, pins, "nmos")
    meander(canvas, y, 0, pins, MEANDER_X)
    return height


ROWS = [switches,
        lambda canvas, y, pins: transistors(canvas, y, PAIR_ROW, 1, 2, pins, "pmos"),
        lambda canvas, y, pins: transistors(canvas, y, PMOS_ROW, 2, 3, pins, "pmos"),
        lambda canvas, y, pins: compensation(canvas, y, 3, pins),
        lambda canvas, y, pins: capacitors(canvas, y, LOADS, 4, pins)[0]]


def build(canvas, bands):
    """Rows and the bands below them; `bands` lists each band's nets bottom up."""
    pins, bases, y = [], [], 0.0
    for index, row in enumerate(ROWS):
        bases.append(y)
        y += BUS_PITCH * len(bands[index]) + 6.0
        y += row(canvas, y, pins) + 2.5
    return pins, bases


def order(pins, band, base):
    """Nets of a band: those reached from below first, then those reached from both sides."""
    below = {net for (number, net, (x, y)) in pins if number == band and y < base}
    above = {net for (number, net, (x, y)) in pins if number == band and y >= base}
    return sorted(below - above) + sorted(below & above) + sorted(above - below)


# PLACEMENT
# A first pass on a scratch layout finds the nets of every band, so that the bands can be sized.
scratch = draw.Canvas("scratch")
pins, bases = build(scratch, [[]] * len(ROWS))
bands = [order(pins, band, bases[band] + 1.0) for band in range(len(ROWS))]
canvas = draw.Canvas("opamp")
pins, bases = build(canvas, bands)

# BUSES AND STUBS
bus = {}
for band, nets in enumerate(bands):
    for index, net in enumerate(nets):
        bus[band, net] = bases[band] + 2.0 + BUS_PITCH * index
spanning = sorted({net for (band, net) in bus if sum(net == other for (_, other) in bus) > 1})
spine = {net: -6.0 - 1.5 * index for index, net in enumerate(spanning)}

stubs = []
for band, net, (x, y) in pins:
    target = bus[band, net]
    canvas.wire("Metal2", x, y, x, target, STUB_WIDTH)
    canvas.via(x, target, "Metal2", "Metal3", width=0.7, height=0.8)
    stubs.append((x, min(y, target), max(y, target), net))
for first in range(len(stubs)):
    for second in range(first):
        a, b = stubs[first], stubs[second]
        if a[3] != b[3] and abs(a[0] - b[0]) < STUB_CLEARANCE - 1e-6 and a[1] < b[2] and b[1] < a[2]:
            raise RuntimeError(f"stubs of {a[3]} and {b[3]} overlap at x = {a[0]:.2f}")

reach = defaultdict(list)
for band, net, (x, y) in pins:
    reach[band, net].append(x)
for (band, net), y in bus.items():
    xs = reach[band, net] + ([spine[net]] if net in spine else [])
    canvas.wire("Metal3", min(xs) - 0.5, y, max(xs) + 0.5, y)
    if net in spine:
        canvas.via(spine[net], y, "Metal3", "Metal4", width=SPINE_WIDTH, height=0.8)
for net, x in spine.items():
    ys = [y for (band, other), y in bus.items() if other == net]
    canvas.wire("Metal4", x, min(ys), x, max(ys), SPINE_WIDTH)

# The meander must clear every bus and row that it rises past.
tallest = max(devices[name].um("l") / SEGMENTS for name in CHAIN) + bases[1] + 4.0
assert tallest < bases[3], "the meander reaches the compensation band"
assert max(row_ends) + 3.0 < MEANDER_X, "a transistor row runs into the meander"
for (band, net), y in bus.items():
    if 0 < band < 3:
        assert max(reach[band, net]) + 3.0 < MEANDER_X, f"bus {net} runs into the meander"

# PORTS
for net in ports:
    band = min(band for (band, other) in bus if other == net)
    x = min(reach[band, net] + ([spine[net]] if net in spine else []))
    canvas.label("Metal3", x - 0.3, bus[band, net], net)

canvas.write(globals().get("output") or "build/gds/opamp.gds")
