# Draws analog/div4.spice: klayout -zz -r layout/div4.py, with KLAYOUT_PATH set to the PDK's klayout folder
import os
import sys

import pya

OUTPUT = os.environ.get("DIV4_GDS", "build/layout/div4.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["", "Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("div4")
drawn = {}  # (layer, net) -> Region, to find shorts before LVS does


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    if net is not None:
        drawn.setdefault((layer, net), pya.Region()).insert(box.to_itype(layout.dbu))


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        print(f"the kit's PCell {pcell} is missing: KLAYOUT_PATH must hold the PDK's klayout folder", file=sys.stderr)
        sys.exit(1)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, snap(x), snap(y))))


# Vias and pads

def stack(net, x, y, low, high):
    for level in range(low, high):
        rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)
    for metal in range(low, high + 1):
        if low < metal < high:
            rect(METALS[metal], x - 0.26, y - 0.145, x + 0.26, y + 0.145, net)
        else:
            rect(METALS[metal], x - 0.145, y - 0.145, x + 0.145, y + 0.145, net)


def vertical(net, x, points):
    """Metal3 riser at x through (y, metal) points, each stacked onto Metal3."""
    ys = [y for y, _ in points]
    extra = max(0.0, 0.25 - (max(ys) - min(ys)) / 2)
    rect("Metal3", x - 0.1, min(ys) - 0.145 - extra, x + 0.1, max(ys) + 0.145 + extra, net)
    for y, metal in points:
        if metal != 3:
            stack(net, x, y, min(metal, 3), max(metal, 3))


tracks = {}  # name -> [net, y, xs]


def track(name, net, y):
    tracks[name] = [net, y, []]


def drop(name, x, y, metal):
    net, track_y, xs = tracks[name]
    vertical(net, x, [(y, metal), (track_y, 4)])
    xs.append(x)


def draw_tracks():
    for net, y, xs in tracks.values():
        rect("Metal4", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1, net)


# Devices

def mos(kind, x, y, w, ng, drain, gate, source, gate_top, source_rail=None, drain_high=None):
    """Places one kit transistor with its gates strapped and its drain (and source) on Metal2 bars.

    Returns the height of the gate's contact row and of each bar. With source_rail the source fingers
    run straight to a tap rail at that height instead of a bar.
    """
    finger = w / ng
    place(kind, {"w": f"{w}u", "l": "0.13u", "ng": str(ng)}, x, y)
    strips = [x + 0.15 + 0.51 * k for k in range(ng + 1)]
    gates = [x + 0.405 + 0.51 * k for k in range(ng)]
    for k, xs in enumerate(strips):
        rect("Metal1", xs - 0.08, y, xs + 0.08, y + finger, source if k % 2 == 0 else drain)
        if k % 2 == 0 and source_rail is not None:
            rect("Metal1", xs - 0.08, y + finger / 2, xs + 0.08, source_rail, source)

    # gate strap
    if gate_top:
        edge = y + finger + 0.18
        contact_y = edge + 0.17
        rect("GatPoly", gates[0] - 0.15, edge - 0.05, gates[-1] + 0.15, edge + 0.34, gate)
    else:
        edge = y - 0.18
        contact_y = edge - 0.17
        rect("GatPoly", gates[0] - 0.15, edge - 0.34, gates[-1] + 0.15, edge + 0.05, gate)
    for xg in gates:
        rect("GatPoly", xg - 0.065, y - 0.18, xg + 0.065, y + finger + 0.18, gate)
        rect("Cont", xg - 0.08, contact_y - 0.08, xg + 0.08, contact_y + 0.08)
    rect("Metal1", gates[0] - 0.13, contact_y - 0.13, gates[-1] + 0.13, contact_y + 0.13, gate)

    # drain and source bars
    low, high = y + 0.195, y + finger - 0.195
    drain_high = gate_top if drain_high is None else drain_high
    bars = {drain: high, source: low} if drain_high else {drain: low, source: high}
    for net, bar_y in bars.items():
        if net == source and source_rail is not None:
            continue
        first = 0 if net == source else 1
        rect("Metal2", strips[0] - 0.15, bar_y - 0.145, strips[-1] + 0.15, bar_y + 0.145, net)
        for xs in strips[first::2]:
            rect("Metal1", xs - 0.105, bar_y - 0.145, xs + 0.105, bar_y + 0.145, net)
            rect("Via1", xs - 0.095, bar_y - 0.095, xs + 0.095, bar_y + 0.095, net)
    return contact_y, bars


def mim(x, y, size, top_net, bottom_net, top_y, bottom_y, top_side=-1, bottom_side=1):
    """Kit MIM with its top plate brought out through TopVia1 and its bottom plate on a Metal5 tab.

    Each tab ends in a Metal4 pad on the left (-1) or right (+1) side; the pads' centres are returned.
    """
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    pins = []
    for net, tab_y, side, plate in ((top_net, top_y, top_side, "top"), (bottom_net, bottom_y, bottom_side, "bottom")):
        edge = x if side < 0 else x + size
        if plate == "top":
            centre = edge + side * 1.85
            rect("TopMetal1", edge - side * 1.2, tab_y - 0.82, centre + side * 0.63, tab_y + 0.82, net)
            rect("TopVia1", centre - 0.21, tab_y - 0.21, centre + 0.21, tab_y + 0.21, net)
            rect("Metal5", centre - 0.31, tab_y - 0.31, centre + 0.31, tab_y + 0.31, net)
        else:
            centre = edge + side * 1.2
            rect("Metal5", edge + side * 0.5, tab_y - 0.31, centre + side * 0.31, tab_y + 0.31, net)
        rect("Via4", centre - 0.095, tab_y - 0.095, centre + 0.095, tab_y + 0.095, net)
        rect("Metal4", centre - 0.2, tab_y - 0.2, centre + 0.2, tab_y + 0.2, net)
        pins.append((centre, tab_y))
    return pins


def resistor(x, y, length):
    """Kit rppd laid along x from x to x + length, its body just below y. Returns both end pads."""
    place("rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"}, x, y, rotation=270)
    return (x - 0.28, y - 0.25), (x + length + 0.28, y - 0.25)


def tap(x1, y1, x2, y2, net):
    """Substrate tie (vss) or well tie (vdd), 0.78 um wide, with one row of contacts along its length."""
    rect("Activ", x1, y1, x2, y2)
    if net == "vss":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along = x2 - x1 > y2 - y1
    length = (x2 - x1) if along else (y2 - y1)
    count = int((length - 0.28 + 0.2) / 0.36)
    for k in range(count):
        offset = length / 2 - (count * 0.36 - 0.2) / 2 + 0.36 * k
        if along:
            rect("Cont", x1 + offset, y1 + 0.31, x1 + offset + 0.16, y1 + 0.47)
        else:
            rect("Cont", x1 + 0.31, y1 + offset, x1 + 0.47, y1 + offset + 0.16)
    rect("Metal1", x1, y1, x2, y2, net)


# Floorplan

PITCH = 8.5
ARRAY_X = 20.0
centres = [ARRAY_X + PITCH / 2 + PITCH * i for i in range(4)]
array_right = ARRAY_X + 4 * PITCH

RAIL_Y = 0.0
SOURCE_Y = 1.6
SOURCE_FINGER = 8.0
BAND1_Y = SOURCE_Y + SOURCE_FINGER + 1.0
TAIL_Y = BAND1_Y + 4.6
TAIL_FINGER = 8.0
MIDDLE_RAIL_Y = TAIL_Y + TAIL_FINGER + 0.6
PAIR_Y = TAIL_Y + TAIL_FINGER + 2.0
BAND2_Y = PAIR_Y + 3.0
LOAD_Y = PAIR_Y + 11.0
WELL_RAIL_Y = LOAD_Y + 2.6
RESISTOR_Y = WELL_RAIL_Y + 2.6

track("nbias", "nbias", BAND1_Y)
track("tsn", "tsn", BAND1_Y + 0.6)
track("feed_n", "clk_n", BAND1_Y + 1.2)
track("feed_p", "clk_p", BAND1_Y + 1.8)
track("gtn", "gtn", BAND1_Y + 2.4)
track("gtp", "gtp", BAND1_Y + 3.0)
track("tsp", "tsp", BAND1_Y + 3.6)

# the ring: latch k takes the outputs of latch k - 1, latch 1 inverted
LATCHES = [
    ("l1_p", "l1_n", "q_n", "q_p", "gtn", "ga", "t1", "tsn"),
    ("i_p", "i_n", "l1_p", "l1_n", "gtp", "gb", "t2", "tsp"),
    ("l3_p", "l3_n", "i_p", "i_n", "gtn", "ga", "t3", "tsn"),
    ("q_p", "q_n", "l3_p", "l3_n", "gtp", "gb", "t4", "tsp"),
]
# l1 and l3 never overlap along x, so they share a pair of tracks. The tracks sit 0.8 um apart, since
# at minimum spacing q_p and q_n coupled 3.9 fF to each other and q_n 2.9 fF to ga.
BAND2 = [("l1_p", "l3_p"), ("l1_n", "l3_n"), ("i_p",), ("i_n",), ("q_p",), ("q_n",), ("ga",), ("gb",)]
for row, nets in enumerate(BAND2):
    for net in nets:
        track(net, net, BAND2_Y + 1.0 * row)

# Tail sources side by side above one substrate rail, clk_n's on the left and clk_p's on the right, then
# the replicas. Every device on nbias has 8 um fingers, so the mirror ratios are the finger counts.
tap(ARRAY_X - 1.0, RAIL_Y, array_right + 7.0, RAIL_Y + 0.78, "vss")
for net, x in (("tsn", ARRAY_X + 7.0), ("tsp", ARRAY_X + 18.0)):
    gate_y, bars = mos("nmos", x, SOURCE_Y, 128, 16, net, "nbias", "vss", True, source_rail=RAIL_Y + 0.4)
    drop("nbias", x + 2.0, gate_y, 1)
    drop("nbias", x + 6.2, gate_y, 1)
    drop(net, x + 4.1, bars[net], 2)
replica_x = array_right + 2.0
gate_y, bars = mos("nmos", replica_x, SOURCE_Y, 8, 1, "nbias", "nbias", "vss", True, source_rail=RAIL_Y + 0.4)
vertical("nbias", replica_x + 0.405, [(bars["nbias"], 2), (gate_y, 1), (tracks["nbias"][1], 4)])
# a lone gate contact and its pad fall short of Metal1's minimum area
rect("Metal1", replica_x + 0.2, gate_y - 0.145, replica_x + 0.61, gate_y + 0.145, "nbias")
tracks["nbias"][2].append(replica_x + 0.405)
hts_x = replica_x + 2.0
gate_hts, bars_hts = mos("nmos", hts_x, SOURCE_Y, 16, 2, "hts", "nbias", "vss", True, source_rail=RAIL_Y + 0.4)
drop("nbias", hts_x + 0.66, gate_hts, 1)

# Latches, tails and pairs inside a guard ring with a rail between the two rows
ring_bottom, ring_top = TAIL_Y - 1.6, PAIR_Y + 3.58
tap(ARRAY_X - 1.0, ring_bottom, array_right + 1.0, ring_bottom + 0.78, "vss")
tap(ARRAY_X - 1.0, ring_top - 0.78, array_right + 1.0, ring_top, "vss")
tap(ARRAY_X - 1.0, ring_bottom + 0.78, ARRAY_X - 0.22, ring_top - 0.78, "vss")
tap(array_right + 0.22, ring_bottom + 0.78, array_right + 1.0, ring_top - 0.78, "vss")
tap(ARRAY_X - 0.22, MIDDLE_RAIL_Y, array_right + 0.22, MIDDLE_RAIL_Y + 0.78, "vss")
for i, (out_p, out_n, in_a, in_b, clock, load_gate, tail, source) in enumerate(LATCHES):
    xc = centres[i]

    # clocked tail, fed from below, with its source straight down to its phase's source
    gate_y, bars = mos("nmos", xc - 1.17, TAIL_Y, 4 * TAIL_FINGER, 4, tail, clock, source, False, drain_high=True)
    drop(clock, xc, gate_y, 1)
    drop(source, xc - 0.8, bars[source], 2)

    # pair: B drives out_p on the left, A drives out_n on the right, mirrored about xc
    gate_b, bars_b = mos("nmos", xc - 2.94, PAIR_Y, 8, 4, out_p, in_b, tail, True)
    gate_a, bars_a = mos("nmos", xc + 0.6, PAIR_Y, 8, 4, out_n, in_a, tail, True)
    rect("Metal2", xc - 2.94, PAIR_Y + 0.05, xc + 2.94, PAIR_Y + 0.34, tail)
    vertical(tail, xc, [(TAIL_Y + TAIL_FINGER - 0.195, 2), (PAIR_Y + 0.195, 2)])
    drop(in_b, xc - 1.04, gate_b, 1)
    drop(in_a, xc + 1.04, gate_a, 1)

    # loads under the coupled clock
    gate_p, bars_p = mos("pmos", xc - 2.94, LOAD_Y, 8, 4, out_p, load_gate, "vdd", False, source_rail=WELL_RAIL_Y + 0.4)
    gate_n, bars_n = mos("pmos", xc + 0.6, LOAD_Y, 8, 4, out_n, load_gate, "vdd", False, source_rail=WELL_RAIL_Y + 0.4)
    drop(load_gate, xc - 1.04, gate_p, 1)
    drop(load_gate, xc + 1.04, gate_n, 1)
    for net, x, y_pair, y_load in ((out_p, xc - 2.54, bars_b[out_p], bars_p[out_p]),
                                   (out_n, xc + 2.54, bars_a[out_n], bars_n[out_n])):
        vertical(net, x, [(y_pair, 2), (tracks[net][1], 4), (y_load, 2)])
        tracks[net][2].append(x)

# Load bias: diode and the replica's PMOS beside the loads
diode_x = array_right + 4.5
gate_y, bars = mos("pmos", diode_x, LOAD_Y, 16, 8, "vbiasp", "vbiasp", "vdd", False, source_rail=WELL_RAIL_Y + 0.4)
mirror_x = diode_x + 5.5
gate_m, bars_m = mos("pmos", mirror_x, LOAD_Y, 4, 2, "nbias", "vbiasp", "vdd", False, source_rail=WELL_RAIL_Y + 0.4)
hold_x = mirror_x + 2.3
gate_h, bars_h = mos("pmos", hold_x, LOAD_Y, 2.5, 5, "hold", "vbiasp", "vdd", False, source_rail=WELL_RAIL_Y + 0.4)
track("vbiasp", "vbiasp", LOAD_Y - 0.4)
drop("vbiasp", diode_x + 1.0, gate_y, 1)
drop("vbiasp", diode_x + 3.0, bars["vbiasp"], 2)
drop("vbiasp", mirror_x + 0.405, gate_m, 1)
drop("vbiasp", hold_x + 0.405, gate_h, 1)
vertical("nbias", mirror_x + 1.0, [(bars_m["nbias"], 2), (tracks["nbias"][1], 4)])
tracks["nbias"][2].append(mirror_x + 1.0)

well_left, well_right = ARRAY_X - 1.0, hold_x + 2.85 + 1.0
tap(well_left, WELL_RAIL_Y, well_right, WELL_RAIL_Y + 0.78, "vdd")
rect("NWell", well_left - 0.24, LOAD_Y - 0.31, well_right + 0.24, WELL_RAIL_Y + 0.78 + 0.24)

# Coupling branches: the clock's MIMs at the tank edge, their rppd above the loads
clock_n, coupled_b = mim(0.5, 1.0, 14, "clk_n", "gb", tracks["feed_n"][1], 8.0)
clock_p, coupled_a = mim(1.0, TAIL_Y + TAIL_FINGER + 1.4, 14, "clk_p", "ga", TAIL_Y + TAIL_FINGER + 2.0, tracks["ga"][1])
tracks["feed_n"][2].append(clock_n[0])
vertical("clk_p", clock_p[0], [(clock_p[1], 4), (tracks["feed_p"][1], 4)])
tracks["feed_p"][2].append(clock_p[0])
tracks["ga"][2].append(coupled_a[0])
drop("gb", coupled_b[0], coupled_b[1], 4)

# Tail gate coupling below the sources, with the replica tail that sets its bias
# the region below the rail, 2.5 um higher since the second tail source left it
LIFT = 2.5
TAIL_MIM_Y = -38.0 + LIFT
TAIL_PIN_Y = -15.0 + LIFT
clock_tn, coupled_tn = mim(20.0, TAIL_MIM_Y, 25, "clk_n", "gtn", TAIL_PIN_Y, TAIL_PIN_Y)
clock_tp, coupled_tp = mim(50.0, TAIL_MIM_Y, 25, "clk_p", "gtp", TAIL_PIN_Y, TAIL_PIN_Y)
vertical("clk_n", clock_tn[0], [(clock_tn[1], 4), (tracks["feed_n"][1], 4)])
tracks["feed_n"][2].append(clock_tn[0])
vertical("clk_p", clock_tp[0], [(clock_tp[1], 4), (tracks["feed_p"][1], 4)])
tracks["feed_p"][2].append(clock_tp[0])
drop("gtn", coupled_tn[0], coupled_tn[1], 4)
drop("gtp", coupled_tp[0], coupled_tp[1], 4)

gtn_end, hold_n = resistor(26.0, -5.0 + LIFT, 38)
gtp_end, hold_p = resistor(27.0, -6.5 + LIFT, 38)
drop("gtn", gtn_end[0], gtn_end[1], 1)
drop("gtp", gtp_end[0], gtp_end[1], 1)

HOLD_Y = -6.2 + LIFT
HTS_Y = -8.0 + LIFT
replica_tail_x = hold_x + 0.7
_, bars_rt = mos("nmos", replica_tail_x, -12.5 + LIFT, 8, 1, "hold", "hold", "hts", True, drain_high=True)

# gate joined to drain on Metal1
rect("Metal1", replica_tail_x + 0.58, -4.5 + LIFT, replica_tail_x + 0.74, -4.02 + LIFT, "hold")
rect("Metal1", replica_tail_x + 0.275, -4.28 + LIFT, replica_tail_x + 0.74, -4.02 + LIFT, "hold")

hold_riser = hold_x + 1.6
vertical("hold", hold_riser, [(bars_h["hold"], 2), (bars_rt["hold"], 2), (HOLD_Y, 4)])
vertical("hold", hold_n[0], [(hold_n[1], 1), (HOLD_Y, 4)])
vertical("hold", hold_p[0], [(hold_p[1], 1), (HOLD_Y, 4)])
rect("Metal4", hold_n[0] - 0.15, HOLD_Y - 0.1, hold_riser + 0.15, HOLD_Y + 0.1, "hold")
hts_riser = hts_x + 0.66
vertical("hts", replica_tail_x + 0.2, [(bars_rt["hts"], 2), (HTS_Y, 4)])
vertical("hts", hts_riser, [(bars_hts["hts"], 2), (HTS_Y, 4)])
rect("Metal4", hts_riser - 0.15, HTS_Y - 0.1, replica_tail_x + 0.35, HTS_Y + 0.1, "hts")

ga_end, vbiasp_a = resistor(ARRAY_X - 2.0, RESISTOR_Y, 38)
gb_end, vbiasp_b = resistor(ARRAY_X - 1.0, RESISTOR_Y + 1.5, 38)
drop("ga", ga_end[0], ga_end[1], 1)
drop("gb", gb_end[0], gb_end[1], 1)
drop("vbiasp", vbiasp_a[0], vbiasp_a[1], 1)
drop("vbiasp", vbiasp_b[0], vbiasp_b[1], 1)

# vbiasp decoupling
track("vdd", "vdd", WELL_RAIL_Y + 0.4)
decoupled, supply = mim(68.0, LOAD_Y - 15.0, 20, "vbiasp", "vdd", tracks["vbiasp"][1], tracks["vdd"][1], -1, -1)
tracks["vbiasp"][2].append(decoupled[0])
drop("vdd", well_right - 0.3, WELL_RAIL_Y + 0.4, 1)
tracks["vdd"][2].append(supply[0])

# converter-input dummies on i, over the band between latches 2 and 3 where the i tracks run. Each
# top plate lands on its own track, and one Metal5 strap joins the bottom plates to a free row.
gap_x = centres[1] + PITCH / 2
free_y = tracks["l1_n"][1]
dummy_p, ground = mim(gap_x - 4.25, tracks["i_p"][1] - 1.2, 3.2, "i_p", "vss", tracks["i_p"][1], free_y, -1, 1)
dummy_n, _ = mim(gap_x + 3.5, tracks["i_n"][1] - 1.8, 3.2, "i_n", "vss", tracks["i_n"][1], free_y, -1, -1)
rect("Metal5", ground[0], free_y - 0.31, gap_x + 3.5 - 0.5, free_y + 0.31, "vss")
vertical("vss", ground[0], [(free_y, 4), (MIDDLE_RAIL_Y + 0.4, 1)])

# substrate rails joined
vertical("vss", ARRAY_X - 0.5, [(RAIL_Y + 0.4, 1), (MIDDLE_RAIL_Y + 0.4, 1)])

draw_tracks()

# ports
for net in ("i_p", "i_n", "q_p", "q_n", "vbiasp"):
    label("Metal4", max(tracks[net][2]), tracks[net][1], net)
label("Metal4", clock_p[0], clock_p[1], "clk_p")
label("Metal4", clock_n[0], clock_n[1], "clk_n")
label("Metal1", ARRAY_X, RAIL_Y + 0.4, "vss")
label("Metal1", ARRAY_X, WELL_RAIL_Y + 0.4, "vdd")

# shorts between nets on any one layer
shorts = []
for (layer, net), region in drawn.items():
    for (other_layer, other), other_region in drawn.items():
        if layer == other_layer and net < other and not (region & other_region).is_empty():
            shorts.append(f"{net} and {other} touch on {layer} at {(region & other_region).bbox().to_dtype(layout.dbu)}")
if shorts:
    print("\n".join(shorts), file=sys.stderr)
    sys.exit(1)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
