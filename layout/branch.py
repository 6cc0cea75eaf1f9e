import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import netlist  # noqa: E402

devices = netlist.read("circuits/branch.spice", "branch")
canvas = draw.Canvas("branch")

# FLOORPLAN
# y = 0 is the base of the switch row; the bus band, the top-plate buses and the array lie above it.
PITCH = 19.0
ROWS, COLUMNS = 6, 8
PHASE_BUSES = {"phi1": -5.0, "phi2": -6.6, "phi2d": -8.2}
PORT_Y = -10.5
BAND = ["xp", "xn", "outp", "outn", "bottom_p", "bottom_n", "gp", "gn", "top_p", "top_n", "vref", "vss"]
BUS = {net: 15.0 + 1.6 * index for index, net in enumerate(BAND)}
TOP_NETS = ["gp", "gn", "top_p", "top_n"]
PLATE_BUS = {net: 36.0 + 5.6 * index for index, net in enumerate(TOP_NETS)}
PLATE_WIDTH = 3.9  # two TopVia2 rows where each track lands
DROP_WIDTH = 1.4
BOTTOM_NETS = ["xp", "xn", "outp", "outn", "bottom_p", "bottom_n"]
ARRAY_Y = 57.6 + PITCH

unit = devices["XC1P1"]
side = unit.um("w")
axis = 3.5 * PITCH + side / 2
left_edge = -PITCH - 7.0
right_edge = 2 * axis - left_edge


def partner(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def bus_via(x, net):
    canvas.via(x, BUS[net], "Metal2", "Metal3")


def stub(x, y, net, drawing=canvas):
    """Metal2 from a device pin to its bus, or down to a port pad."""
    if net in PHASE_BUSES:
        target = PHASE_BUSES[net]
    elif net in BUS:
        target = BUS[net]
    else:
        target = PORT_Y
    drawing.wire("Metal2", x, y, x, target)
    if target == PORT_Y:
        drawing.square("Metal2", x, target, 1.0)
        drawing.label("Metal2", x, target, net)
    else:
        drawing.via(x, target, "Metal2", "Metal3")


# ARRAY PLACEMENT
# One quadrant is filled in reading order with C1, Cf, C2 in turn, alternating the half of each
# kind. The mirror about the axis swaps the halves and the point reflection keeps them, so every
# capacitor has its centroid at the array centre and a unit in every quadrant.
quadrant, seen = {}, {}
for index in range(ROWS // 2 * COLUMNS // 2):
    row, column = divmod(index, COLUMNS // 2)
    kind = "1F2"[index % 3]
    half = "PN"[seen.get(kind, 0) % 2]
    seen[kind] = seen.get(kind, 0) + 1
    quadrant[row, column] = (kind, half)

grid = {}
for (row, column), (kind, half) in quadrant.items():
    other = {"P": "N", "N": "P"}[half]
    grid[row, column] = grid[ROWS - 1 - row, COLUMNS - 1 - column] = f"C{kind}{half}"
    grid[row, COLUMNS - 1 - column] = grid[ROWS - 1 - row, column] = f"C{kind}{other}"

placed = {}
for name in sorted(set(grid.values())):
    units = sorted(key for key in devices if re.fullmatch(f"X{name}[0-9]+", key))
    spots = sorted(spot for spot, owner in grid.items() if owner == name)
    assert len(units) == len(spots), f"{name}: {len(units)} units for {len(spots)} places"
    for key, spot in zip(units, spots):
        placed[spot] = devices[key]


def corner(row, column):
    return column * PITCH, ARRAY_Y + row * PITCH


def offset(net, column, nets, first, step):
    """Track position in a column; the right half mirrors the left with the halves swapped."""
    if column < COLUMNS // 2:
        return first + step * nets.index(net)
    return side - first - step * nets.index(partner(net))


# UNITS AND TRACKS
# Top plates reach TopMetal2 tracks over each column and bottom plates Metal4 tracks under it.
highest = {}
for (row, column), device in placed.items():
    x, y = corner(row, column)
    canvas.pcell("cmim", x, y, w=f"{device.um('w')}u", l=f"{device.um('l')}u")
    top, bottom = device.nodes
    top_x = x + offset(top, column, TOP_NETS, 2.0, 4.0)
    bottom_x = x + offset(bottom, column, BOTTOM_NETS, 1.0, 2.5)
    canvas.via(top_x, y + side / 2, "TopMetal1", "TopMetal2", width=2.0, height=6.0)
    canvas.via(bottom_x, y - 0.3, "Metal4", "Metal5", width=1.6, height=0.6)
    for net, track in ((top, top_x), (bottom, bottom_x)):
        highest[net, track] = max(highest.get((net, track), 0), y)

for (net, x), y in highest.items():
    if net in TOP_NETS:
        canvas.wire("TopMetal2", x, PLATE_BUS[net], x, y + side / 2)
        canvas.via(x, PLATE_BUS[net], "TopMetal1", "TopMetal2", width=2.0, height=PLATE_WIDTH)
    else:
        canvas.wire("Metal4", x, BUS[net], x, y - 0.3)
        canvas.via(x, BUS[net], "Metal3", "Metal4", width=1.0, height=0.8)

# TOP-PLATE BUSES
# TopMetal1 under the array, each dropped to its Metal3 bus outside the array on its own side.
for index, net in enumerate(TOP_NETS):
    drop = -PITCH - 3.0 - 2.5 * (index // 2)
    if net.endswith("n"):
        drop = 2 * axis - drop
    tracks = [x for (owner, x) in highest if owner == net] + [drop]
    canvas.wire("TopMetal1", min(tracks) - 1.0, PLATE_BUS[net], max(tracks) + 1.0, PLATE_BUS[net], PLATE_WIDTH)
    canvas.via(drop, PLATE_BUS[net], "Metal4", "TopMetal1", width=2.4, height=PLATE_WIDTH)
    canvas.wire("Metal4", drop, BUS[net], drop, PLATE_BUS[net], DROP_WIDTH)
    canvas.via(drop, BUS[net], "Metal3", "Metal4", width=DROP_WIDTH, height=0.8)

# DUMMY RING
# The ring's plates are merged into one Metal5 and one TopMetal1 net, shorted and tied to vss.
ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
        if (row, column) not in placed]
for row, column in ring:
    x, y = corner(row, column)
    canvas.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    if (row, column + 1) in ring:
        canvas.box("Metal5", x + side, y - 0.6, x + PITCH, y + side + 0.6)
        canvas.box("TopMetal1", x + side - 0.5, y + side / 2 - 2, x + PITCH + 0.5, y + side / 2 + 2)
    if (row + 1, column) in ring:
        canvas.box("Metal5", x - 0.6, y + side, x + side + 0.6, y + PITCH)
        canvas.box("TopMetal1", x + side / 2 - 2, y + side - 0.5, x + side / 2 + 2, y + PITCH + 0.5)
x, y = corner(-1, -1)
canvas.via(x + (side + PITCH) / 2, y + side / 2, "Metal5", "TopMetal1")
canvas.via(x + side / 2, y - 0.3, "Metal4", "Metal5", width=1.6, height=0.6)
canvas.wire("Metal4", x + side / 2, BUS["vss"], x + side / 2, y - 0.3)
canvas.via(x + side / 2, BUS["vss"], "Metal3", "Metal4")

# BUSES
# The n half's ports are labelled at the right end, where opamp_n sits in the floorplan.
for net, y in list(BUS.items()) + list(PHASE_BUSES.items()):
    canvas.wire("Metal3", left_edge, y, right_edge, y)
    if net in BOTTOM_NETS + ["gp", "gn", "vref", "vss"] or net in PHASE_BUSES:
        end = right_edge - 0.5 if net.endswith("n") and net in BOTTOM_NETS + ["gn"] else left_edge + 0.5
        canvas.label("Metal3", end, y, net)

# SWITCH ROW
# The p half is drawn left of the axis and the n half as its mirror image. The two input
# resistors sit either side of the axis with a dummy outside each.
SWITCHES = ["S1", "MBOTX", "MTOPG", "MTOPR", "MBOTR"]
resistor = devices["XRP"]
width, length = resistor.um("w"), resistor.um("l")
for half, drawing in (("P", canvas), ("N", canvas.mirrored(axis))):
    x = axis - 0.8 - width
    for name in (f"XR{half}", None):
        draw.rppd(drawing, resistor, x, 0)
        top, bottom = (x + 0.5, length + 0.28), (x + width - 0.5, -0.28)
        if name:
            low, high = devices[name].nodes[:2]
            stub(*top, high, drawing)
            stub(*bottom, low, drawing)
        else:
            stub(*top, "vss", drawing)
            drawing.wire("Metal2", bottom[0], bottom[1], bottom[0], BUS["vss"])
            drawing.via(bottom[0], BUS["vss"], "Metal2", "Metal3")
        x -= width + 1.6
    tap = x + width - 1.0
    for name in SWITCHES:
        device = devices[f"X{name}{half}"]
        fingers = device.count("ng")
        x -= 0.51 * fingers + 4.0
        pins = draw.mos(drawing, device, x, 0)
        drain, gate, source = device.nodes[:3]
        stub(*pins["d"], drain, drawing)
        stub(*pins["s"], source, drawing)
        stub(*pins["g"], gate, drawing)

    # SUBSTRATE TIE
    drawing.pcell("ptap1", x - 2.0, -3.2, w=f"{tap - x + 3.0:.2f}u", l="0.78u")
    drawing.via(tap, -2.81, "Metal1", "Metal2")
    drawing.wire("Metal2", tap, -2.81, tap, BUS["vss"])
    drawing.via(tap, BUS["vss"], "Metal2", "Metal3")

canvas.write(globals().get("output") or "build/gds/branch.gds")
