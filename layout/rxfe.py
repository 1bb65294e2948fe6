import os
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
          "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "nwell": (31, 0)}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4"}
VIA = {1: "v1", 2: "v2", 3: "v3"}
TRACK = 0.2
PITCH = 0.55
GAP = 0.9

library = db.Library.library_by_name("SG13_dev")
if library is None:
    sys.stderr.write("rxfe.py: the PCell library SG13_dev is not loaded; run klayout with KLAYOUT_PATH set to the kit's klayout folder\n")
    sys.exit(1)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# drawing helpers

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def pcell(cell, name, x, y, **params):
    master = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if master is None:
        sys.stderr.write(f"rxfe.py: SG13_dev has no PCell {name}\n")
        sys.exit(1)
    cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(snap(x), snap(y))))
    return master


def via(cell, x, y, low, high):
    """Cuts from metal low up to metal high; the metals are the wires' own, but for a pad on Metal1."""
    x, y = snap(x), snap(y)
    for level in range(low, high):
        rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level == 1:
            rect(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def hwire(cell, level, y, x0, x1, width=TRACK):
    rect(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def vwire(cell, level, x, y0, y1, width=TRACK):
    rect(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def lane(cell, x, ys, low=2, level=3, ends=()):
    """A vertical wire on Metal3 through the points ys, each reached by a via from the wire below it."""
    for y in ys:
        via(cell, x, y, low, level)
    points = list(ys) + list(ends)
    vwire(cell, level, x, min(points) - 0.15, max(points) + 0.15)


def label(cell, net, level, x, y):
    number = LAYERS[METAL[level]][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def tap(cell, kind, x0, x1, y):
    """A tie strip 1 um high (NBL.a for the ntap's buried layer), with its Metal2 rail along the middle."""
    pcell(cell, kind, x0, y - 0.5, w=f"{x1 - x0:g}u", l="1u")
    hwire(cell, 2, y, x0 + 0.25, x1 - 0.25)
    steps = int((x1 - x0 - 1.0) / 1.5)
    for n in range(steps + 1):
        via(cell, x0 + 0.5 + n * (x1 - x0 - 1.0) / max(steps, 1), y, 1, 2)


class Device:
    def __init__(self, cell, kind, w, l, ng, x, y):
        self.finger = w / ng
        self.pitch = l + 0.38
        self.stripes = [x + 0.15 + n * self.pitch for n in range(ng + 1)]
        self.gates = [x + 0.34 + n * self.pitch for n in range(ng)]
        self.right = x + 0.3 + ng * self.pitch
        model = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}[kind]
        master = pcell(cell, kind, x, y, model=model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        # the kit's PCell draws a finger it cannot contact without contacts, and KLayout goes on
        active = db.Region(master.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).merged()
        contacts = db.Region(master.begin_shapes_rec(layout.layer(*LAYERS["cont"]))).count()
        box = active.bbox().to_dtype(layout.dbu)
        if abs(box.width() - (self.right - x)) > 1e-3 or abs(box.height() - self.finger) > 1e-3 or contacts < ng + 1:
            sys.stderr.write(f"rxfe.py: {kind} w={w} l={l} ng={ng} came out as {box} with {contacts} contacts\n")
            sys.exit(1)


class Row:
    """Transistors on one baseline. Sources and drains are strapped down to Metal2 tracks below the row
    and gates up to tracks above it. Nets named together share a track, so their spans must not overlap."""

    def __init__(self, cell, y, height, below, above, x=1.0):
        self.cell, self.y, self.height = cell, y, height
        self.below, self.above = below, above
        self.x = x
        self.points = {}

    def track(self, net, side):
        tracks = self.below if side == "below" else self.above
        index = next(n for n, nets in enumerate(tracks) if net in nets.split())
        if side == "below":
            return self.y - 0.75 - index * PITCH
        return self.y + self.height + 1.21 + index * PITCH

    def carries(self, net, side):
        return any(net in nets.split() for nets in (self.below if side == "below" else self.above))

    def top(self):
        return self.y + self.height + 1.21 + (len(self.above) - 1) * PITCH + 0.15

    def device(self, kind, w, l, ng, stripes, gate, x=None):
        x = self.x if x is None else x
        device = Device(self.cell, kind, w, l, ng, x, self.y)
        self.x = device.right + GAP
        for place, net in zip(device.stripes, stripes):
            y = self.track(net, "below")
            vwire(self.cell, 1, place, y - 0.145, self.y + 0.2, 0.16)
            via(self.cell, place, y, 1, 2)
            self.points.setdefault((net, "below"), []).append(place)
        top = self.y + device.finger
        left, right = device.gates[0], device.gates[-1] + l
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        rect(self.cell, "poly", left, top + 0.16, right, top + 0.5)
        centres = [min(max(place + l / 2, left + 0.15), right - 0.15) for place in device.gates]
        for centre in centres:
            rect(self.cell, "cont", centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
        rect(self.cell, "m1", centres[0] - 0.13, top + 0.2, centres[-1] + 0.13, top + 0.46)
        riser = (centres[0] + centres[-1]) / 2
        y = self.track(gate, "above")
        vwire(self.cell, 1, riser, top + 0.2, y + 0.145, 0.2)
        via(self.cell, riser, y, 1, 2)
        self.points.setdefault((gate, "above"), []).append(riser)
        return device

    def join(self, net, side, x):
        """The track's point for a vertical wire at x."""
        self.points.setdefault((net, side), []).append(x)
        return self.track(net, side)

    def finish(self):
        spans = {}
        for (net, side), places in self.points.items():
            y, x0, x1 = self.track(net, side), min(places) - 0.2, max(places) + 0.2
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            for other, left, right in spans.get(y, []):
                if x0 < right + 0.25 and left < x1 + 0.25:
                    sys.stderr.write(f"rxfe.py: {net} and {other} overlap on their shared track at y={y:.3f} um\n")
                    sys.exit(1)
            spans.setdefault(y, []).append((net, x0, x1))
            hwire(self.cell, 2, y, x0, x1)


def stack(rows, net, x):
    """Track points of net in every row that carries it, for one lane at x."""
    return [row.join(net, side, x) for row in rows for side in ("below", "above") if row.carries(net, side)]


# heights shared by the middle and both edges
Y_PTAP = -5.5
Y_NMOS = 0.0
Y_NTAP_LOW = 6.6
Y_LOW = 10.2
Y_NTAP_HIGH = 40.0
Y_RES = 43.5
Y_PTAP_HIGH = 57.0
Y_PORT = -7.0
Y_PRE_N, Y_PRE_P = 28.0, 29.2
NWELL = (5.6, 41.0)
HALF = 9.5


def edge():
    """One StrongARM slicer and its SR latch. The cell is drawn for the right-hand side and mirrored for the left."""
    cell = layout.create_cell("rxfe_edge")

    # slicer and latch nmos
    nmos = Row(cell, Y_NMOS, 2.0, ["vss", "dp dn q_b", "x_p x_n q"], ["clk", "dp q", "q_b", "dn"])
    nmos.device("nmos", 0.5, 0.13, 1, ["x_p", "vss"], "clk")
    nmos.device("nmos", 0.5, 0.13, 1, ["dp", "vss"], "clk")
    nmos.device("nmos", 1.0, 0.13, 1, ["dp", "vss"], "dn")
    nmos.device("nmos", 1.0, 0.13, 1, ["vss", "dn"], "dp")
    nmos.device("nmos", 0.5, 0.13, 1, ["vss", "dn"], "clk")
    nmos.device("nmos", 0.5, 0.13, 1, ["vss", "x_n"], "clk")
    nmos.device("nmos", 2.0, 0.13, 1, ["q_b", "vss"], "dp")
    nmos.device("nmos", 0.5, 0.13, 1, ["q_b", "vss"], "q")
    nmos.device("nmos", 0.5, 0.13, 1, ["vss", "q"], "q_b")
    nmos.device("nmos", 2.0, 0.13, 1, ["vss", "q"], "dn")

    # slicer tail and cross pair, latch pmos
    pmos = Row(cell, Y_LOW, 3.0, ["vdd", "tail dp x_n qb_mid q", "x_p dn q_b", "q_mid"], ["clk dp q", "q_b", "dn"])
    pmos.device("pmos", 12.0, 0.13, 4, ["vdd", "tail", "vdd", "tail", "vdd"], "clk")
    pmos.device("pmos", 4.0, 0.13, 2, ["x_p", "dp", "x_p"], "dn")
    pmos.device("pmos", 4.0, 0.13, 2, ["x_n", "dn", "x_n"], "dp")
    pmos.device("pmos", 2.0, 0.13, 1, ["vdd", "qb_mid"], "dp")
    pmos.device("pmos", 1.0, 0.13, 1, ["qb_mid", "q_b"], "q")
    pmos.device("pmos", 4.0, 0.13, 2, ["q_mid", "q", "q_mid"], "q_b")
    pmos.device("pmos", 2.0, 0.13, 1, ["q_mid", "vdd"], "dn")

    # input pair as a common-centroid quad, dummies at the row ends
    quads = []
    y = pmos.top() + 0.4
    for order in (("x_p", "pre_n", "x_n", "pre_p"), ("x_n", "pre_p", "x_p", "pre_n")):
        row = Row(cell, y + 0.75 + 3 * PITCH + 0.15, 4.0, ["tail", "x_p", "vdd", "x_n"], ["pre_n", "vdd", "pre_p"])
        row.device("pmos", 4.0, 0.3, 1, ["vdd", "vdd"], "vdd")
        row.device("pmos", 4.0, 0.3, 1, ["tail", order[0]], order[1])
        row.device("pmos", 4.0, 0.3, 1, ["tail", order[2]], order[3])
        row.device("pmos", 4.0, 0.3, 1, ["vdd", "vdd"], "vdd")
        quads.append(row)
        y = row.top() + 0.4
    rows = [nmos, pmos, *quads]

    # vertical wires
    # complementary nets kept apart, and clk and pre_n on one x at heights of their own
    lanes = {"clk": 0.4, "pre_n": 0.4, "vdd": 1.2, "pre_p": 2.0, "tail": 2.8, "x_p": 3.8, "dp": 5.0, "vss": 6.0,
             "dn": 7.0, "x_n": 8.0, "q_b": 12.0, "q": 14.0}
    ends = {"pre_n": [Y_PRE_N], "pre_p": [Y_PRE_P], "clk": [Y_PORT], "q": [Y_PORT]}
    for net, x in lanes.items():
        points = stack(rows, net, x)
        if net == "vdd":
            points += [Y_NTAP_LOW, Y_NTAP_HIGH]
        if net == "vss":
            points += [Y_PTAP]
        lane(cell, x, points, ends=ends.get(net, ()))
    # a second tie of the latch's nmos to the rail
    lane(cell, 16.5, [nmos.join("vss", "below", 16.5), Y_PTAP])

    for row in rows:
        row.finish()
    return cell, lanes, max(row.x for row in rows)


def main():
    top = layout.create_cell("rxfe")
    half, lanes, width = edge()
    right = HALF + width
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(HALF, 0.0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, -HALF, 0.0)))

    # wells and ties
    rect(top, "nwell", -right, NWELL[0], right, NWELL[1])
    tap(top, "ptap1", -right, right, Y_PTAP)
    tap(top, "ntap1", -right, right, Y_NTAP_LOW)
    tap(top, "ntap1", -right, right, Y_NTAP_HIGH)
    tap(top, "ptap1", -HALF, HALF, Y_PTAP_HIGH)

    # enable inverter nmos
    nmos = Row(top, Y_NMOS, 0.5, ["vss", "en_b"], ["en"], x=-7.0)
    nmos.device("nmos", 0.5, 0.13, 1, ["vss", "en_b"], "en")

    # enable pmos, bias diode and the preamplifier tail
    # the diode keeps its one 2 um finger beside the tail at the tail's length, since 55 um does not split into 2 um fingers
    tail = Row(top, Y_LOW, 5.5, ["vdd", "tail", "en_b", "bias"], ["bias", "en"], x=-6.45)
    tail.device("pmos", 1.0, 0.13, 1, ["vdd", "en_b"], "en")
    tail.device("pmos", 2.0, 0.5, 1, ["vdd", "bias"], "bias")
    tail.device("pmos", 55.0, 0.5, 10, ["vdd", "tail"] * 5 + ["vdd"], "bias")

    # input pair: four units of each side as ABBA over BAAB, dummies at the row ends
    quads = []
    y = tail.top() + 0.4
    side = {"a": (["tail", "pre_n"] * 2 + ["tail"], "inp"), "b": (["tail", "pre_p"] * 2 + ["tail"], "vref")}
    for order in ("abba", "baab"):
        row = Row(top, y + 0.75 + 3 * PITCH + 0.15, 5.0, ["pre_n", "tail", "pre_p", "vdd"], ["inp", "vdd", "vref"], x=-8.37)
        row.device("pmos", 5.0, 0.2, 1, ["vdd", "vdd"], "vdd")
        for unit in order:
            row.device("pmos", 20.0, 0.2, 4, *side[unit])
        row.device("pmos", 5.0, 0.2, 1, ["vdd", "vdd"], "vdd")
        quads.append(row)
        y = row.top() + 0.4
    if y > Y_NTAP_HIGH - 1.0:
        sys.stderr.write(f"rxfe.py: the input pair reaches {y:.2f} um, into the upper tie\n")
        sys.exit(1)

    # loads side by side between dummies, and the bias resistor
    loads = {}
    for name, x in (("dummy_left", -6.5), ("pre_n", -3.0), ("pre_p", 0.5), ("dummy_right", 4.0)):
        pcell(top, "rppd", x, Y_RES, w="2.5u", l="10.8u")
        loads[name] = x + 1.25
    y_low, y_high = Y_RES - 0.28, Y_RES + 10.8 + 0.28
    hwire(top, 2, y_low, -6.5, 6.5 - 0.25)
    for x in loads.values():
        for offset in (-0.5, 0.5):
            via(top, x + offset, y_low, 1, 2)
            via(top, x + offset, y_high, 1, 2)
    hwire(top, 2, y_high, -6.5 + 0.25, -4.0 - 0.25)
    hwire(top, 2, y_high, 4.0 + 0.25, 6.5 - 0.25)
    hwire(top, 2, y_high, -3.0 + 0.25, -0.15)
    hwire(top, 2, y_high, 0.15, 3.0 - 0.25)
    for x in (-5.25, 5.25):
        lane(top, x, [y_low, y_high, Y_PTAP_HIGH])
    pcell(top, "rhigh", -8.75, Y_RES, w="0.5u", l="4u")
    y_bias = Y_RES + 4.0 + 0.28
    via(top, -8.5, y_low, 1, 2)
    via(top, -8.5, y_bias, 1, 2)
    hwire(top, 2, y_low, -8.7, -7.3)
    hwire(top, 2, y_bias, -8.7, -6.7)

    # vertical wires of the middle
    rows = [nmos, tail, *quads]
    lane(top, -8.1, stack(rows, "en", -8.1), ends=[Y_PORT])
    lane(top, -7.5, stack(rows, "en_b", -7.5) + [y_low])
    lane(top, -6.9, stack(rows, "bias", -6.9) + [y_bias])
    lane(top, -6.3, stack(rows, "vss", -6.3) + [Y_PTAP, y_low])
    lane(top, -2.4, stack(rows, "tail", -2.4))
    lane(top, -1.4, stack(rows, "inp", -1.4), ends=[Y_PTAP_HIGH + 1.0])
    lane(top, 1.4, stack(rows, "vref", 1.4), ends=[Y_PTAP_HIGH + 1.0])
    lane(top, -0.5, stack(rows, "pre_n", -0.5) + [y_high], ends=[Y_PRE_N])
    lane(top, 0.5, stack(rows, "pre_p", 0.5) + [y_high], ends=[Y_PRE_P])
    for x in (2.4, 7.5):
        lane(top, x, stack(rows, "vdd", x) + [Y_NTAP_LOW, Y_NTAP_HIGH])
    for row in rows:
        row.finish()

    # preamplifier outputs to both slicers, on Metal4 across the middle
    for net, x, y in (("pre_n", -0.5, Y_PRE_N), ("pre_p", 0.5, Y_PRE_P)):
        reach = HALF + lanes[net]
        for place in (x, -reach, reach):
            via(top, place, y, 3, 4)
        hwire(top, 4, y, -reach - 0.2, reach + 0.2)

    # ports
    x_clk, x_q = HALF + lanes["clk"], HALF + lanes["q"]
    for net, x, y, level in (("inp", -1.4, Y_PTAP_HIGH + 1.0, 3), ("vref", 1.4, Y_PTAP_HIGH + 1.0, 3),
                             ("en", -8.1, Y_PORT, 3), ("clk_r", x_clk, Y_PORT, 3), ("clk_f", -x_clk, Y_PORT, 3),
                             ("q_f", x_q, Y_PORT, 3), ("q_r", -x_q, Y_PORT, 3), ("vdd", 0.0, Y_NTAP_LOW, 2),
                             ("vss", 0.0, Y_PTAP, 2), ("pre_n", -0.5, y_high - 1.0, 3), ("pre_p", 0.5, y_high - 1.0, 3)):
        label(top, net, level, x, y)
    return top


def picture(gds, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(path, 640, 760)


if "out" not in globals():
    sys.stderr.write("rxfe.py: name the GDS file with -rd out=PATH\n")
    sys.exit(1)
top = main()
layout.write(out)
print(f"rxfe.py: wrote {out}")
if "png" in globals():
    picture(out, png)
    print(f"rxfe.py: wrote {png}")
