import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gyrator_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "label": (8, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METAL = ["m1", "m2", "m3", "m4"]
CUT = ["v1", "v2", "v3"]

WIRE = 0.3
PAD = 0.4
drawn = []


# drawing helpers
def rect(name, x1, y1, x2, y2, net=None):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)
    if net:
        drawn.append((name, box, net))


def via(x, y, low, high, net=None):
    for level in range(low, high + 1):
        rect(METAL[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
    for level in range(low, high):
        rect(CUT[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vwire(metal, x, y1, y2, net=None):
    rect(metal, x - WIRE / 2, y1, x + WIRE / 2, y2, net)


def hwire(metal, y, x1, x2, net=None, width=WIRE):
    rect(metal, x1, y - width / 2, x2, y + width / 2, net)


def drop(x, y1, y2, net, low=1, high=3, metal="m2"):
    """a vertical wire with a via stack at each end"""
    level = METAL.index(metal) + 1
    vwire(metal, x, y1, y2, net)
    via(x, y1, min(low, level), max(low, level), net)
    via(x, y2, min(level, high), max(level, high), net)


def label(net, x, y):
    top.shapes(layer["label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


class Mos:
    """one PCell with its gates joined by a poly bar, its sources by a Metal1 bar
    on the other side, and its drains by a Metal2 strap across the fingers"""

    def __init__(self, kind, finger, length, fingers, x, y, nets, gate="below"):
        self.gate_net, self.source_net, self.drain_net = nets
        pcell(kind, x, y, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
        pitch = length + 0.38
        self.x1, self.x2 = x, x + fingers * pitch + 0.3
        self.y1, self.y2 = y, y + finger
        self.centre = (self.x1 + self.x2) / 2
        self.sd = [x + k * pitch + 0.15 for k in range(fingers + 1)]
        self.gates = [x + k * pitch + 0.34 + length / 2 for k in range(fingers)]
        sign = -1 if gate == "below" else 1
        gate_edge = self.y1 if gate == "below" else self.y2
        source_edge = self.y2 if gate == "below" else self.y1

        # gate bar
        left, right = self.gates[0] - length / 2, self.gates[-1] + length / 2
        rect("poly", left, gate_edge + sign * 0.18, right, gate_edge + sign * 0.66)
        self.gate_y = gate_edge + sign * 0.45
        for xg in self.gates:
            rect("cont", xg - 0.08, self.gate_y - 0.08, xg + 0.08, self.gate_y + 0.08)
        self.gate_bar(self.gates[0] - 0.13, self.gates[-1] + 0.13)

        # source bar
        self.source_y = source_edge - sign * 0.5
        for xs in self.sd[0::2]:
            rect("m1", xs - 0.08, source_edge, xs + 0.08, self.source_y, self.source_net)
        rect("m1", self.sd[0] - 0.08, self.source_y - 0.2, self.sd[-1] + 0.08, self.source_y + 0.2,
             self.source_net)

        # drain strap
        self.drain_y = (self.y1 + self.y2) / 2
        for xd in self.sd[1::2]:
            rect("m1", xd - 0.125, self.drain_y - 0.145, xd + 0.125, self.drain_y + 0.145, self.drain_net)
            rect("v1", xd - 0.095, self.drain_y - 0.095, xd + 0.095, self.drain_y + 0.095)
        rect("m2", self.sd[1] - 0.2, self.drain_y - 0.2, self.sd[-2] + 0.2, self.drain_y + 0.2, self.drain_net)

    def gate_bar(self, x1, x2):
        rect("m1", x1, self.gate_y - 0.13, x2, self.gate_y + 0.13, self.gate_net)


# taps sit 1.3 um inside their well, so that their own nBuLay stays within the
# well's generated buried layer and leaves no sliver narrower than NBL.a
def ntap(x1, x2, y1, y2):
    pcell("ntap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def ptap(x1, x2, y1, y2):
    pcell("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


# floorplan, in um from the bottom left
UNIT = 12.5
TAIL_X0 = 2.5
CENTRE = TAIL_X0 + (15 * UNIT + 8 * 1.38 + 0.3) / 2
GM_OFFSET = 56.0
RING = 89.0

Y_LOAD, Y_LCAS = 1.6, 5.4
Y_PTAP_TOP = 8.6
CHANNEL = {"vbnc": 8.2, "vcm": 9.0, "vss_low": 9.8, "an": 10.6, "ap": 11.4, "vss_mid": 12.2,
           "bn": 13.0, "bp": 13.8, "vss_high": 14.6, "vbpd": 15.4}
Y_CASCODE, Y_PAIR, Y_NTAP = 16.6, 19.3, 21.4
WELL_LOW, DDA_WELL_LOW, WELL_HIGH = 15.4, 18.0, 23.7
BUS = {"s1": 28.4, "s2": 27.6, "sa1": 26.8, "sb1": 26.0, "sa2": 25.2, "sb2": 24.4}
Y_TAILC, Y_TAIL = 30.4, 37.1
TAIL_STRAP = {"tail1": 38.0, "tail2": 38.8}
TAIL_WELL = (29.0, 46.2)

left_edge = CENTRE - RING
right_edge = CENTRE + RING


# tail row, gm1, gm2 and the dda tails interdigitated on one vbp line,
# every cell's units centred on the row
order = ["1", "2", "1", "2", "a1", "1", "2", "a2", "b2", "2", "1", "b1", "2", "1", "2", "1"]
upper_drops = []
for index, unit in enumerate(order):
    x = TAIL_X0 + index * UNIT
    tail_net = "tail" + unit
    source_net = "s" + unit
    tail = Mos("pmosHV", 5, 1.0, 8, x, Y_TAIL, ("vbp", "vdd", tail_net))
    cascode = Mos("pmosHV", 5, 0.5, 8, x + 2.0, Y_TAILC, ("vbpc", tail_net, source_net))
    for k in (3, 5):
        drop(tail.sd[k], tail.drain_y, cascode.source_y, tail_net, low=2, high=1)
        if tail_net in TAIL_STRAP:
            via(tail.sd[k], TAIL_STRAP[tail_net], 2, 3, tail_net)
    xd = cascode.sd[3]
    drop(xd, cascode.drain_y, BUS[source_net], source_net, low=2, high=3)
    upper_drops.append(xd)
    if index == 0:
        first_tail, first_cascode = tail, cascode
last_x = tail.x2

for net, y in TAIL_STRAP.items():
    hwire("m3", y, first_tail.sd[3], tail.sd[5], net)
rect("m1", first_tail.gates[0] - 0.13, first_tail.gate_y - 0.13, tail.gates[-1] + 0.13,
     first_tail.gate_y + 0.13, "vbp")
rect("m1", first_cascode.gates[0] - 0.13, first_cascode.gate_y - 0.13, cascode.gates[-1] + 0.13,
     first_cascode.gate_y + 0.13, "vbpc")
label("vbp", first_tail.gates[0], first_tail.gate_y)
label("vbpc", first_cascode.gates[0], first_cascode.gate_y)

# vdd rail and the tail well tap
well_x1, well_x2 = TAIL_X0 - 1.5, last_x + 1.5
rect("nwell", well_x1, TAIL_WELL[0], well_x2, TAIL_WELL[1])
ntap(well_x1 + 1.4, well_x2 - 1.4, TAIL_WELL[1] - 2.3, TAIL_WELL[1] - 1.3)
rect("m1", TAIL_X0, tail.source_y - 0.2, last_x, TAIL_WELL[1] - 1.45, "vdd")
label("vdd", CENTRE, tail.source_y)

for net, y in BUS.items():
    hwire("m3", y, TAIL_X0, last_x, net)


def bus_drop(x, net, y_land):
    """from a tail bus down into a well, clear of the drops coming from above"""
    while any(abs(x - other) < 0.8 for other in upper_drops):
        x += 0.4
    drop(x, BUS[net], y_land, net, low=3, high=1)


# pmos well of one transconductor: abba pair over abba drain cascodes
def pmos_block(xc, pair_nets, out_nets, s_net):
    columns = [xc + (i - 1.5) * 6.6 for i in range(4)]
    roles = [0, 1, 1, 0]
    pairs, cascodes = [], []
    for i, column in enumerate(columns):
        role = roles[i]
        drain = "dn" if role == 0 else "dp"
        drain_net = s_net + drain
        pair = Mos("pmosHV", 1, 0.5, 6, column - 2.79, Y_PAIR, (pair_nets[role], s_net, drain_net))
        cascode = Mos("pmosHV", 1, 0.4, 6, column - 2.49, Y_CASCODE, ("vbpd", drain_net, out_nets[role]))
        pairs.append(pair)
        cascodes.append(cascode)

        # pair gate straight down to the channel on metal4, over the cascode
        xg = pair.gates[0] if i < 2 else pair.gates[-1]
        via(xg, pair.gate_y, 1, 3, pair_nets[role])
        drop(xg, pair.gate_y, CHANNEL[pair_nets[role]], pair_nets[role], low=3, high=3, metal="m4")

        # pair drain to cascode source, joined across the row on metal3
        strap_y = 19.5 if role == 0 else 20.1
        drop(column, strap_y, cascode.source_y, drain_net, low=2, high=1)
        via(column, strap_y, 2, 3, drain_net)

        # cascode drain to its node in the channel
        drop(column, cascode.drain_y, CHANNEL[out_nets[role]], out_nets[role], low=2, high=3)

    for net, y in ((s_net + "dn", 19.5), (s_net + "dp", 20.1)):
        hwire("m3", y, columns[0], columns[3], net)
    cascodes[0].gate_net = "vbpd"
    cascodes[0].gate_bar(cascodes[0].gates[0] - 0.13, cascodes[3].gates[-1] + 0.13)
    drop(xc, cascodes[0].gate_y, CHANNEL["vbpd"], "vbpd", low=1, high=3)

    # dummies, every terminal on the well's node; tied to vdd they would
    # forward-bias their p+ against a well that sits near 2 V
    dummy_centres = [pairs[0].x1 - 2.03, pairs[3].x2 + 2.03]
    for xd in dummy_centres:
        pair_dummy = Mos("pmosHV", 1, 0.5, 2, xd - 1.03, Y_PAIR, (s_net, s_net, s_net))
        cascode_dummy = Mos("pmosHV", 1, 0.4, 2, xd - 0.93, Y_CASCODE, (s_net, s_net, s_net))
        vwire("m2", xd, cascode_dummy.gate_y, Y_NTAP + 0.5, s_net)
        for y in (cascode_dummy.gate_y, cascode_dummy.source_y, pair_dummy.gate_y, Y_NTAP + 0.5):
            via(xd, y, 1, 2, s_net)

    x1, x2 = dummy_centres[0] - 3.0, dummy_centres[1] + 3.0
    rect("nwell", x1, WELL_LOW, x2, WELL_HIGH)
    ntap(x1 + 1.4, x2 - 1.4, Y_NTAP, Y_NTAP + 1.0)
    rect("m1", dummy_centres[0] - 1.0, pairs[0].source_y - 0.2, dummy_centres[1] + 1.0, Y_NTAP + 0.85, s_net)
    for xs in (xc - 5.0, xc + 5.0):
        bus_drop(xs, s_net, Y_NTAP + 0.5)
    return cascodes


# nmos loads of one transconductor, abba in columns under their cascodes
def nmos_block(xc, out_nets, cmc_net, prefix):
    columns = [xc + (i - 1.5) * 15.6 for i in range(4)]
    roles = [0, 1, 1, 0]
    loads, lcas = [], []
    for i, column in enumerate(columns):
        role = roles[i]
        mid_net = prefix + ("ln", "lp")[role]
        load = Mos("nmosHV", 2, 2.0, 6, column - 7.29, Y_LOAD, (cmc_net, "vss", mid_net), gate="above")
        cascode = Mos("nmosHV", 2, 1.0, 6, column - 4.29, Y_LCAS, ("vbnc", mid_net, out_nets[role]),
                      gate="above")
        loads.append(load)
        lcas.append(cascode)
        strap_y = 2.3 if role == 0 else 2.9
        drop(column, strap_y, cascode.source_y, mid_net, low=3, high=1)
        vwire("m2", column, load.drain_y, strap_y, mid_net)
        drop(column, cascode.drain_y, CHANNEL[out_nets[role]], out_nets[role], low=2, high=3)
    for net, y in ((prefix + "ln", 2.3), (prefix + "lp", 2.9)):
        hwire("m3", y, columns[0], columns[3], net)
    loads[0].gate_bar(loads[0].gates[0] - 0.13, loads[3].gates[-1] + 0.13)
    lcas[0].gate_bar(lcas[0].gates[0] - 0.13, lcas[3].gates[-1] + 0.13)
    drop(xc, lcas[0].gate_y, CHANNEL["vbnc"], "vbnc", low=1, high=3)
    return loads, lcas


# dda sense pair well, sense device on the outer side
def dda_well(wc, s_net, sense_net, cmc_net, sense_left):
    sign = -1 if sense_left else 1
    sense = Mos("pmosHV", 1, 0.5, 2, wc + sign * 1.6 - 1.03, Y_PAIR, (sense_net, s_net, "vss"))
    reference = Mos("pmosHV", 1, 0.5, 2, wc - sign * 1.6 - 1.03, Y_PAIR, ("vcm", s_net, cmc_net))
    for device, net, outward in ((sense, sense_net, sign), (reference, "vcm", -sign)):
        xg = device.centre + outward * 1.48
        device.gate_bar(min(xg, device.centre), max(xg, device.centre))
        via(xg, device.gate_y, 1, 2, net)
        drop(xg, device.gate_y, CHANNEL[net], net, low=2, high=3)
    drop(sense.centre, sense.drain_y, Y_PTAP_TOP + 0.3, "vss", low=2, high=1)
    rect("nwell", wc - 3.75, DDA_WELL_LOW, wc + 3.75, WELL_HIGH)
    ntap(wc - 2.35, wc + 2.35, Y_NTAP, Y_NTAP + 1.0)
    rect("m1", wc - 2.56, sense.source_y - 0.2, wc + 2.56, Y_NTAP + 0.85, s_net)
    bus_drop(wc, s_net, Y_NTAP + 0.5)
    label(sense_net, sense.centre, sense.gate_y)
    return reference


# dda diode, fed from both reference drains
def diode(xc, references, cmc_net):
    device = Mos("nmosHV", 2, 2.0, 4, xc - 4.91, Y_LOAD, (cmc_net, "vss", cmc_net), gate="above")
    xs = [reference.centre for reference in references]
    device.gate_bar(min(xs) - 0.2, max(xs) + 0.2)
    for x, reference in zip(xs, references):
        drop(x, reference.drain_y, device.gate_y, cmc_net, low=2, high=1)
    drop(device.sd[1], device.drain_y, device.gate_y, cmc_net, low=2, high=1)
    label(cmc_net, xs[0], device.gate_y)


# gm1 on the left, gm2 on the right, both ddas between them
gm1 = CENTRE - GM_OFFSET
gm2 = CENTRE + GM_OFFSET
cascodes1 = pmos_block(gm1, ("ap", "an"), ("bn", "bp"), "s1")
pmos_block(gm2, ("bn", "bp"), ("an", "ap"), "s2")
loads1, lcas1 = nmos_block(gm1, ("bn", "bp"), "cmb_i", "g1")
loads2, _ = nmos_block(gm2, ("an", "ap"), "cma_i", "g2")

reference_a1 = dda_well(CENTRE - 21, "sa1", "bp", "cmb_o", True)
reference_b1 = dda_well(CENTRE - 11, "sb1", "bn", "cmb_o", False)
reference_a2 = dda_well(CENTRE + 11, "sa2", "ap", "cma_o", True)
reference_b2 = dda_well(CENTRE + 21, "sb2", "an", "cma_o", False)
diode(CENTRE - 16, (reference_a1, reference_b1), "cmb_o")
diode(CENTRE + 16, (reference_a2, reference_b2), "cma_o")

# node channel, each p and n pair between two vss shields, so that both halves
# see the same neighbours and the divider taps vcm and vbpd pick up no signal
for net, y in CHANNEL.items():
    hwire("m3", y, left_edge + 1.0, right_edge - 1.0, net.split("_")[0])
for x in (left_edge + 1.5, right_edge - 1.5):
    drop(x, CHANNEL["vss_high"], Y_PTAP_TOP + 0.3, "vss", low=3, high=1)
    for net in ("vss_low", "vss_mid"):
        via(x, CHANNEL[net], 2, 3, "vss")

# ptap ring on vss, with the load sources on its lower side
ptap(left_edge, right_edge, 0.0, 0.6)
ptap(left_edge, right_edge, Y_PTAP_TOP, Y_PTAP_TOP + 0.6)
ptap(left_edge, left_edge + 0.6, 0.6, Y_PTAP_TOP)
ptap(right_edge - 0.6, right_edge, 0.6, Y_PTAP_TOP)
rect("m1", left_edge + 0.07, 0.12, right_edge - 0.07, loads1[0].source_y + 0.2, "vss")
rect("m1", left_edge + 0.07, Y_PTAP_TOP + 0.12, right_edge - 0.07, Y_PTAP_TOP + 0.48, "vss")
for x in (left_edge + 0.07, right_edge - 0.53):
    rect("m1", x, 0.12, x + 0.46, Y_PTAP_TOP + 0.48, "vss")
label("vss", CENTRE, 0.4)

# ports
label("vcm", reference_a1.gates[0], reference_a1.gate_y)
label("vbpd", cascodes1[0].gates[0], cascodes1[0].gate_y)
label("vbnc", lcas1[0].gates[0], lcas1[0].gate_y)
label("cmb_i", loads1[0].gates[0], loads1[0].gate_y)
label("cma_i", loads2[0].gates[0], loads2[0].gate_y)

# one thick-oxide region over the whole core
rect("tgo", min(left_edge, well_x1) - 1.0, -0.5, max(right_edge, well_x2) + 1.0, TAIL_WELL[1] + 0.5)

# no two nets may touch on one drawn layer
for name in METAL:
    shapes = [(box, net) for layer_name, box, net in drawn if layer_name == name]
    for i, (box, net) in enumerate(shapes):
        for other, other_net in shapes[i + 1:]:
            if net != other_net and box.enlarged(0.1, 0.1).overlaps(other):
                sys.exit(f"{name}: {net} touches {other_net} at {box}")

layout.write(sys.argv[1])
