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

# drawn segments (finger width and length in um, fingers); every pair, degeneration,
# drain cascode and load device is two abba segments, and every gm tail n units
TAIL = (5.0, 1.0, 8)
TAIL_CASCODE = (5.0, 0.5, 8)
PAIR = (1.5, 0.5, 6)
DEGENERATION = (2.0, 0.5, 6)
DRAIN_CASCODE = (3.0, 0.4, 6)
LOAD = (2.0, 2.0, 6)
LOAD_CASCODE = (4.0, 2.0, 6)
SENSE = (1.0, 0.5, 2)
DIODE = (2.0, 2.0, 2)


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


def tie(x, ys, net):
    """a vertical Metal2 wire with a Metal1 via at each of ys"""
    vwire("m2", x, min(ys), max(ys), net)
    for y in ys:
        via(x, y, 1, 2, net)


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


def span(size):
    finger, length, fingers = size
    return fingers * (length + 0.38) + 0.3


def dummy(size):
    return size[0], size[1], 2


def segment(kind, size, xc, y, nets, gate="below"):
    """a Mos centred on xc"""
    finger, length, fingers = size
    return Mos(kind, finger, length, fingers, xc - span(size) / 2, y, nets, gate)


# taps sit 1.3 um inside their well, so that their own nBuLay stays within the
# well's generated buried layer and leaves no sliver narrower than NBL.a
def ntap(x1, x2, y1, y2):
    pcell("ntap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def ptap(x1, x2, y1, y2):
    pcell("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


# floorplan, in um from the bottom left
UNIT = 12.5
GAP = UNIT - span(TAIL)
TAIL_X0 = 6.8
CENTRE = TAIL_X0 + (27 * UNIT + span(TAIL)) / 2
GM_OFFSET = 62.0
RING = 101.0
PMOS_PITCH = max(span(PAIR), span(DEGENERATION), span(DRAIN_CASCODE)) + 1.0
NMOS_PITCH = span(LOAD) + 1.02

Y_LOAD = 1.6
Y_LCAS = Y_LOAD + LOAD[0] + 1.8
Y_PTAP_TOP = Y_LCAS + LOAD_CASCODE[0] + 1.2
CHANNEL = {net: Y_PTAP_TOP - 0.4 + 0.8 * k
           for k, net in enumerate(["vbnc", "vcm", "vss_low", "an", "ap", "vss_mid",
                                    "bn", "bp", "vss_high", "vbpd"])}
Y_CASCODE = CHANNEL["vbpd"] + 1.2
Y_PAIR = Y_CASCODE + DRAIN_CASCODE[0] + 1.7
Y_DEGENERATION = Y_PAIR + PAIR[0] + 1.7
Y_NTAP = Y_DEGENERATION + DEGENERATION[0] + 1.1
WELL_LOW, DDA_WELL_LOW, WELL_HIGH = Y_CASCODE - 1.2, Y_DEGENERATION - 1.3, Y_NTAP + 2.3
BUS = {net: WELL_HIGH + 1.5 + 0.8 * k
       for k, net in enumerate(["sb2", "sa2", "sb1", "sa1", "s2n", "s2p", "s1n", "s1p"])}
SHIELD = (WELL_HIGH + 0.7, max(BUS.values()) + 0.8)
TAIL_WELL_LOW = SHIELD[1] + 0.6
Y_TAILC = TAIL_WELL_LOW + 1.4
Y_TAIL = Y_TAILC + 6.7
TAIL_WELL = (TAIL_WELL_LOW, Y_TAIL + 9.1)
TAIL_STRAP = {net: Y_TAIL + TAIL[0] / 2 + offset
              for net, offset in (("tail1p", -1.6), ("tail2p", -0.8), ("tail2n", 0.8), ("tail1n", 1.6))}

left_edge = CENTRE - RING
right_edge = CENTRE + RING


# tail row, gm1, gm2 and the dda tails interdigitated on one vbp line; every
# gm side sits in mirror pairs about the row's centre and each dda's two tails
# mirror each other, so all groups share one centroid
LEFT_HALF = ["1p", "2p", "1n", "2n", "a1", "1p", "2p", "1n", "2n", "a2", "1p", "2p", "1n", "2n"]
MIRROR = {"a1": "b1", "a2": "b2"}
order = LEFT_HALF + [MIRROR.get(unit, unit) for unit in reversed(LEFT_HALF)]
upper_drops = []
for index, unit in enumerate(order):
    xc = TAIL_X0 + index * UNIT + span(TAIL) / 2
    tail_net = "tail" + unit
    source_net = "s" + unit
    tail = segment("pmosHV", TAIL, xc, Y_TAIL, ("vbp", "vdd", tail_net))
    cascode = segment("pmosHV", TAIL_CASCODE, xc, Y_TAILC, ("vbpc", tail_net, source_net))
    for k in (3, 5):
        drop(tail.sd[k], tail.drain_y, cascode.source_y, tail_net, low=2, high=1)
        if tail_net in TAIL_STRAP:
            strap_y = TAIL_STRAP[tail_net]
            if strap_y > tail.drain_y:
                vwire("m2", tail.sd[k], tail.drain_y, strap_y, tail_net)
            via(tail.sd[k], strap_y, 2, 3, tail_net)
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

# tail row dummies, every terminal on vdd
ends = []
for xd in (first_tail.x1 - GAP - span(dummy(TAIL)) / 2, last_x + GAP + span(dummy(TAIL)) / 2):
    tail_dummy = segment("pmosHV", dummy(TAIL), xd, Y_TAIL, ("vdd", "vdd", "vdd"))
    cascode_dummy = segment("pmosHV", dummy(TAIL_CASCODE), xd, Y_TAILC, ("vdd", "vdd", "vdd"))
    tie(xd, (cascode_dummy.gate_y, cascode_dummy.source_y, tail_dummy.gate_y, tail_dummy.source_y), "vdd")
    vwire("m2", xd, SHIELD[0], cascode_dummy.gate_y, "vdd")
    for y in SHIELD:
        via(xd, y, 2, 3, "vdd")
    ends.append(tail_dummy)

# vdd rail and the tail well tap
well_x1, well_x2 = ends[0].x1 - 1.5, ends[1].x2 + 1.5
rect("nwell", well_x1, TAIL_WELL[0], well_x2, TAIL_WELL[1])
ntap(well_x1 + 1.4, well_x2 - 1.4, TAIL_WELL[1] - 2.3, TAIL_WELL[1] - 1.3)
rect("m1", ends[0].x1, tail.source_y - 0.2, ends[1].x2, TAIL_WELL[1] - 1.45, "vdd")
label("vdd", CENTRE, tail.source_y)

# source buses between two vdd shields, so that the outer ones see the same
# neighbours as the rest and each cell's sp and sn stay balanced
for net, y in BUS.items():
    hwire("m3", y, TAIL_X0, last_x, net)
for y in SHIELD:
    hwire("m3", y, ends[0].centre, ends[1].centre, "vdd")


def bus_drop(x, net, y_land, high=1):
    """from a tail bus down into a well, clear of the drops coming from above"""
    while any(abs(x - other) < 0.8 for other in upper_drops):
        x += 0.4
    drop(x, BUS[net], y_land, net, low=3, high=high)


# pmos well of one transconductor: abba degeneration over the abba pair over
# abba drain cascodes
def pmos_block(xc, pair_nets, out_nets, cell):
    well_net = "s" + cell
    source_nets = (well_net + "p", well_net + "n")
    drain_nets = (well_net + "dn", well_net + "dp")
    columns = [xc + (i - 1.5) * PMOS_PITCH for i in range(4)]
    roles = [0, 1, 1, 0]
    pairs, cascodes, degenerations = [], [], []
    for i, column in enumerate(columns):
        role = roles[i]
        pair = segment("pmosHV", PAIR, column, Y_PAIR, (pair_nets[role], source_nets[role], drain_nets[role]))
        cascode = segment("pmosHV", DRAIN_CASCODE, column, Y_CASCODE,
                          ("vbpd", drain_nets[role], out_nets[role]))
        degeneration = segment("pmosHV", DEGENERATION, column, Y_DEGENERATION,
                               ("vcm", well_net, source_nets[role]))
        pairs.append(pair)
        cascodes.append(cascode)
        degenerations.append(degeneration)

        # pair gate straight down to the channel on metal4, over the cascode
        xg = pair.gates[0] if i < 2 else pair.gates[-1]
        via(xg, pair.gate_y, 1, 3, pair_nets[role])
        drop(xg, pair.gate_y, CHANNEL[pair_nets[role]], pair_nets[role], low=3, high=3, metal="m4")

        # pair drain to cascode source, joined across the row on metal3
        strap_y = pair.drain_y - 0.3 if role == 0 else pair.drain_y + 0.3
        drop(column, strap_y, cascode.source_y, drain_nets[role], low=2, high=1)
        via(column, strap_y, 2, 3, drain_nets[role])

        # pair source up to its degeneration device, and the tail from its bus
        xs = degeneration.sd[1] if i < 2 else degeneration.sd[-2]
        drop(xs, pair.source_y, degeneration.drain_y, source_nets[role], low=1, high=2)
        bus_drop(column, source_nets[role], degeneration.drain_y, high=2)

        # cascode drain to its node in the channel
        drop(column, cascode.drain_y, CHANNEL[out_nets[role]], out_nets[role], low=2, high=3)

    for net, y in zip(drain_nets, (pairs[0].drain_y - 0.3, pairs[0].drain_y + 0.3)):
        hwire("m3", y, columns[0], columns[3], net)
    cascodes[0].gate_net = "vbpd"
    cascodes[0].gate_bar(cascodes[0].gates[0] - 0.13, cascodes[3].gates[-1] + 0.13)
    drop(xc, cascodes[0].gate_y, CHANNEL["vbpd"], "vbpd", low=1, high=3)
    degenerations[0].gate_bar(degenerations[0].gates[0] - 0.13, degenerations[3].gates[-1] + 0.13)
    drop(xc, degenerations[0].gate_y, CHANNEL["vcm"], "vcm", low=1, high=3, metal="m4")

    # dummies, every terminal on the well's node; tied to vdd they would
    # forward-bias their p+ against a well that sits near 2 V
    half = span(dummy(PAIR)) / 2
    dummy_centres = [pairs[0].x1 - 1.0 - half, pairs[3].x2 + 1.0 + half]
    for xd in dummy_centres:
        nets = (well_net, well_net, well_net)
        cascode_dummy = segment("pmosHV", dummy(DRAIN_CASCODE), xd, Y_CASCODE, nets)
        pair_dummy = segment("pmosHV", dummy(PAIR), xd, Y_PAIR, nets)
        degeneration_dummy = segment("pmosHV", dummy(DEGENERATION), xd, Y_DEGENERATION, nets)
        tie(xd, (cascode_dummy.gate_y, cascode_dummy.source_y, pair_dummy.gate_y, pair_dummy.source_y,
                 degeneration_dummy.gate_y, Y_NTAP + 0.5), well_net)

    x1, x2 = dummy_centres[0] - 3.0, dummy_centres[1] + 3.0
    rect("nwell", x1, WELL_LOW, x2, WELL_HIGH)
    ntap(x1 + 1.4, x2 - 1.4, Y_NTAP, Y_NTAP + 1.0)
    rect("m1", dummy_centres[0] - 1.0, degenerations[0].source_y - 0.2, dummy_centres[1] + 1.0, Y_NTAP + 0.85,
         well_net)
    return cascodes


# nmos loads of one transconductor, abba in columns under their cascodes
def nmos_block(xc, out_nets, cmc_net, prefix):
    columns = [xc + (i - 1.5) * NMOS_PITCH for i in range(4)]
    roles = [0, 1, 1, 0]
    loads, lcas = [], []
    for i, column in enumerate(columns):
        role = roles[i]
        mid_net = prefix + ("ln", "lp")[role]
        load = segment("nmosHV", LOAD, column, Y_LOAD, (cmc_net, "vss", mid_net), gate="above")
        cascode = segment("nmosHV", LOAD_CASCODE, column, Y_LCAS, ("vbnc", mid_net, out_nets[role]),
                          gate="above")
        loads.append(load)
        lcas.append(cascode)
        strap_y = load.drain_y - 0.3 if role == 0 else load.drain_y + 0.3
        drop(column, strap_y, cascode.source_y, mid_net, low=3, high=1)
        vwire("m2", column, load.drain_y, strap_y, mid_net)
        drop(column, cascode.drain_y, CHANNEL[out_nets[role]], out_nets[role], low=2, high=3)
    for net, y in ((prefix + "ln", loads[0].drain_y - 0.3), (prefix + "lp", loads[0].drain_y + 0.3)):
        hwire("m3", y, columns[0], columns[3], net)
    loads[0].gate_bar(loads[0].gates[0] - 0.13, loads[3].gates[-1] + 0.13)
    lcas[0].gate_bar(lcas[0].gates[0] - 0.13, lcas[3].gates[-1] + 0.13)
    drop(xc, lcas[0].gate_y, CHANNEL["vbnc"], "vbnc", low=1, high=3)

    # dummies, every terminal on vss
    gap = NMOS_PITCH - span(LOAD)
    half = span(dummy(LOAD)) / 2
    for xd in (loads[0].x1 - gap - half, loads[3].x2 + gap + half):
        nets = ("vss", "vss", "vss")
        load_dummy = segment("nmosHV", dummy(LOAD), xd, Y_LOAD, nets, gate="above")
        cascode_dummy = segment("nmosHV", dummy(LOAD_CASCODE), xd, Y_LCAS, nets, gate="above")
        tie(xd, (load_dummy.source_y, load_dummy.gate_y, cascode_dummy.source_y, cascode_dummy.gate_y), "vss")
    return loads, lcas


# dda sense pair well, sense device on the outer side
def dda_well(wc, s_net, sense_net, cmc_net, sense_left):
    sign = -1 if sense_left else 1
    sense = segment("pmosHV", SENSE, wc + sign * 1.6, Y_DEGENERATION, (sense_net, s_net, "vss"))
    reference = segment("pmosHV", SENSE, wc - sign * 1.6, Y_DEGENERATION, ("vcm", s_net, cmc_net))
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
    device = segment("nmosHV", DIODE, xc, Y_LOAD, (cmc_net, "vss", cmc_net), gate="above")
    xs = [reference.centre for reference in references]
    device.gate_bar(min(xs) - 0.2, max(xs) + 0.2)
    for x, reference in zip(xs, references):
        drop(x, reference.drain_y, device.gate_y, cmc_net, low=2, high=1)
    drop(device.sd[1], device.drain_y, device.gate_y, cmc_net, low=2, high=1)
    label(cmc_net, xs[0], device.gate_y)


# gm1 on the left, gm2 on the right, both ddas between them
gm1 = CENTRE - GM_OFFSET
gm2 = CENTRE + GM_OFFSET
cascodes1 = pmos_block(gm1, ("ap", "an"), ("bn", "bp"), "1")
pmos_block(gm2, ("bn", "bp"), ("an", "ap"), "2")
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
