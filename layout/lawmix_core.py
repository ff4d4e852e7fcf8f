import math
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = os.path.join(ROOT, "build", "xschem")

# layers
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M4 = (50, 0)
M5 = (67, 0)
TM1 = (126, 0)
TM2 = (134, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TV1 = (125, 0)
TV2 = (133, 0)

METALS = [M1, M2, M3, M4, M5, TM1, TM2]

# cut, space, enclosure below, enclosure above; 0.29 keeps large arrays legal (V*.b1)
VIAS = {
    M1: (VIA1, 0.19, 0.29, 0.05, 0.05),
    M2: (VIA2, 0.19, 0.29, 0.05, 0.05),
    M3: (VIA3, 0.19, 0.29, 0.05, 0.05),
    M4: (VIA4, 0.19, 0.29, 0.05, 0.05),
    M5: (TV1, 0.42, 0.42, 0.10, 0.42),
    TM1: (TV2, 0.9, 1.06, 0.5, 0.5),
}


# shared helpers
def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"lawmix_core: no PCell SG13_dev.{name}; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return cell


def place(parent, child, x, y):
    return parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    result = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(index).insert(result)
    return result


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def snap(value):
    return round(value * 200) / 200


def via_array(cell, lower, x1, y1, x2, y2):
    cut, size, space, _, _ = VIAS[lower]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-9) + 1)
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(cell, cut, x, y, x + size, y + size)


def via_stack(cell, lower, upper, x1, y1, x2, y2):
    """Draw every metal from lower to upper over the box and fill each level with cuts."""
    first, last = METALS.index(lower), METALS.index(upper)
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    for level in range(first, last + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        _, _, _, below, above = VIAS[METALS[level]]
        margin = max(below, above)
        via_array(cell, METALS[level], x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def read_netlist(path, name):
    """Ports and device lines (as words) of one subckt, with continuation lines joined."""
    if not os.path.exists(path):
        sys.exit(f"lawmix_core: {path} is missing; run make netlist first")
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    ports, lines, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside and words[0][0] in "Xx":
            lines.append(words)
    if ports is None:
        raise ValueError(f"no subckt {name} in {path}")
    return ports, lines


def read_subckt(name):
    """Devices of one subckt of build/xschem/<name>.spice as {device: (nets, params)}."""
    devices = {}
    for words in read_netlist(os.path.join(NETLISTS, f"{name}.spice"), name)[1]:
        params = {}
        nets = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                nets.append(word)
        devices[words[0]] = (nets, params)
    return devices


def meters(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def microns(text):
    return round(meters(text) * 1e6, 4)


def um_text(value):
    return f"{value:g}u"


# MOS rows
GATE_GAP = 1.4
COMB = 0.75
SOURCE_STRAP = 1.2
DRAIN_STRAP = 0.6
STRAP_SPACE = 0.3


def mos_geometry(device):
    """Strip and finger centres of a placed nmos PCell, from its own shapes."""
    layout = device.layout()
    strips = sorted({round(s.dbox.center().x, 3) for s in device.shapes(layout.layer(*M1)).each()})
    fingers = sorted({round(s.dbox.center().x, 3) for s in device.shapes(layout.layer(*POLY)).each()})
    return strips, fingers


def mos_pair(cell, model, finger, length, counts, x0, y0):
    """Two rows of one device around a shared gate strap; even strips are the source.

    Metal2 covers the sources over the whole finger width, with a column of Via1 on every
    source strip for a low source resistance. The drains leave on Metal1 to a comb
    outside the row."""
    layout = cell.layout()
    rows = []
    for row, count in enumerate(counts):
        device = pcell(layout, "nmos", {"model": model, "w": um_text(finger * count),
                                         "l": um_text(length), "ng": str(count)})
        y = y0 + COMB + row * (finger + GATE_GAP)
        place(cell, device, x0, y)
        strips, fingers = mos_geometry(device)
        rows.append(([x0 + s for s in strips], [x0 + f for f in fingers], y))

    gate_y = y0 + COMB + finger
    all_fingers = sorted(set(rows[0][1]) | set(rows[1][1]))
    bar_x1, bar_x2 = all_fingers[0] - 0.2, all_fingers[-1] + 0.2
    half = length / 2

    # Gate strap with a contact on every finger. Its Metal2 half is kept narrow, because
    # the side wall to the source stripes was a quarter of the RF tap's wiring capacitance.
    bar_low = gate_y + GATE_GAP / 2 - 0.15
    bar_high = gate_y + GATE_GAP / 2 + 0.15
    for strips, fingers, y in rows:
        for x in fingers:
            if y < gate_y:
                box(cell, POLY, x - half, y + finger + 0.1, x + half, bar_low)
            else:
                box(cell, POLY, x - half, bar_high, x + half, y - 0.1)
    box(cell, POLY, bar_x1, bar_low, bar_x2, bar_high)
    for x in all_fingers:
        box(cell, CONT, x - 0.08, bar_low + 0.07, x + 0.08, bar_high - 0.07)
    strap_low, strap_high = gate_y + 0.25, gate_y + GATE_GAP - 0.25
    box(cell, M1, bar_x1, strap_low, bar_x2, strap_high)
    box(cell, M2, bar_x1, strap_low + 0.25, bar_x2, strap_high - 0.25)
    via_array(cell, M1, bar_x1 + 0.05, strap_low + 0.3, bar_x2 - 0.05, strap_high - 0.3)

    # sources on Metal2 over the row, drains to a comb outside it
    stripes = {"s": [], "d": []}
    for strips, fingers, y in rows:
        outward = -1 if y < gate_y else 1
        edge = y if outward < 0 else y + finger
        comb = sorted((edge + outward * 0.25, edge + outward * COMB))
        for x in strips[0::2]:
            box(cell, M1, x - 0.145, y + 0.05, x + 0.145, y + finger - 0.05)
            via_array(cell, M1, x - 0.095, y + 0.1, x + 0.095, y + finger - 0.1)
        for x in strips[1::2]:
            box(cell, M1, x - 0.08, min(edge, comb[0]), x + 0.08, max(edge, comb[1]))
        stripes["s"].append(box(cell, M2, strips[0] - 0.145, y + 0.05, strips[-1] + 0.145, y + finger - 0.05))
        first, last = strips[1], strips[1::2][-1]
        box(cell, M1, first - 0.08, comb[0], last + 0.08, comb[1])
        stripes["d"].append(box(cell, M2, first - 0.08, comb[0], last + 0.08, comb[1]))
        via_array(cell, M1, first - 0.03, comb[0] + 0.05, last + 0.03, comb[1] - 0.05)

    left = min(r[0][0] for r in rows) - 0.145
    right = max(r[0][-1] for r in rows) + 0.145
    return {"stripes": stripes, "left": left, "right": right,
            "top": y0 + 2 * (COMB + finger) + GATE_GAP, "bottom": y0, "gate_y": (strap_low, strap_high)}


def pair_reach(layout, model, finger, length, counts):
    device = pcell(layout, "nmos", {"model": model, "w": um_text(finger * max(counts)),
                                     "l": um_text(length), "ng": str(max(counts))})
    return mos_geometry(device)[0][-1] + 0.145


def pair_straps(cell, pair, source_to, drain_to, source_m4=False):
    """Metal3 straps across a pair, alternating source and drain, starting and ending on source.

    Source straps run down to source_to and drain straps up to drain_to."""
    width = pair["right"] - pair["left"]
    pitch = SOURCE_STRAP + DRAIN_STRAP + 2 * STRAP_SPACE
    count = max(1, int((width - SOURCE_STRAP) / pitch + 1e-9))
    spread = (width - SOURCE_STRAP) / count
    s_top = max(b.top for b in pair["stripes"]["s"])
    d_bottom = min(b.bottom for b in pair["stripes"]["d"])
    straps = []
    for index in range(count + 1):
        x = snap(pair["left"] + index * spread)
        straps.append(("s", x, x + SOURCE_STRAP))
        if index < count:
            middle = pair["left"] + (index + 0.5) * spread + SOURCE_STRAP / 2
            straps.append(("d", snap(middle - DRAIN_STRAP / 2), snap(middle + DRAIN_STRAP / 2)))
    for net, x1, x2 in straps:
        if net == "s":
            box(cell, M3, x1, source_to, x2, s_top)
            if source_m4:
                box(cell, M4, x1, source_to, x2, s_top)
                via_array(cell, M3, x1 + 0.05, pair["bottom"], x2 - 0.05, s_top - 0.05)
        else:
            box(cell, M3, x1, d_bottom, x2, drain_to)
        for stripe in pair["stripes"][net]:
            left, right = max(x1, stripe.left), min(x2, stripe.right)
            if right - left >= 0.29:
                via_array(cell, M2, left + 0.05, stripe.bottom + 0.05, right - 0.05, stripe.top - 0.05)
    return [pya.DBox(x1, source_to, x2, s_top) for net, x1, x2 in straps if net == "s"]


def ptap(cell, x1, y1, x2, y2):
    tap = pcell(cell.layout(), "ptap1", {"w": um_text(round(x2 - x1, 3)), "l": um_text(round(y2 - y1, 3))})
    place(cell, tap, x1, y1)


# mixer_cell
AXIS_GAP = 2.0
RF_FEED = 1.5
RING = 1.0


def row_counts(fingers):
    return (fingers - fingers // 2, fingers // 2)


def draw_mixer_cell(layout):
    """One distributed-mixer cell: the tail under a switch pair, each side a mirror image.

    The left half holds half of the tail and the whole of M2 (ifp, lop), and the right
    half is the same cell mirrored about the axis, so the two LO gates and the two IF
    drains see exactly equal wires."""
    devices = read_subckt("mixer_cell")
    tail_nets, tail = devices["XM1"]
    switch_nets, switch = devices["XM2"]
    if devices["XM3"][1] != switch:
        sys.exit("lawmix_core: the switch pair of mixer_cell differs in size")
    tail_fingers = int(tail["ng"])
    switch_fingers = int(switch["ng"])
    finger = microns(tail["w"]) / tail_fingers
    if abs(microns(switch["w"]) / switch_fingers - finger) > 1e-6 or tail_fingers % 2:
        sys.exit("lawmix_core: mixer_cell wants one finger width and an even tail")

    pair_height = 2 * (finger + COMB) + GATE_GAP
    vss_top = 4.0
    tail_y = vss_top + 0.8
    tail_bus = (tail_y + pair_height + 0.3, tail_y + pair_height + 1.8)
    switch_y = tail_bus[1] + 0.6
    if_bus = (switch_y + pair_height + 0.3, switch_y + pair_height + 1.8)
    ring_top = (if_bus[1] + 0.6, if_bus[1] + 0.6 + RING)
    top = ring_top[1]

    half = layout.create_cell("mixer_half")
    tail_counts = row_counts(tail_fingers // 2)
    tail_x = -AXIS_GAP - pair_reach(layout, tail_nets[-1], finger, microns(tail["l"]), tail_counts)
    tail_pair = mos_pair(half, tail_nets[-1], finger, microns(tail["l"]), tail_counts, tail_x, tail_y)
    switch_counts = row_counts(switch_fingers)
    switch_x = -AXIS_GAP - pair_reach(layout, switch_nets[-1], finger, microns(switch["l"]), switch_counts)
    switch_pair = mos_pair(half, switch_nets[-1], finger, microns(switch["l"]), switch_counts, switch_x, switch_y)

    left = min(tail_pair["left"], switch_pair["left"])
    source_straps = pair_straps(half, tail_pair, 0.4, tail_bus[1], source_m4=True)
    pair_straps(half, switch_pair, tail_bus[0], if_bus[1])
    box(half, M3, left, tail_bus[0], 0, tail_bus[1])
    box(half, M3, switch_pair["left"], if_bus[0], switch_pair["right"], if_bus[1])

    # tail gate runs on to the axis, switch gate out to the LO lane
    gate_low, gate_high = tail_pair["gate_y"]
    box(half, M2, tail_pair["right"] - 0.5, gate_low, 0, gate_high)
    box(half, M1, tail_pair["right"] - 0.5, gate_low, tail_pair["right"], gate_high)
    lo_x2 = switch_pair["left"] - 0.8
    lo_x1 = lo_x2 - 1.2
    gate_low, gate_high = switch_pair["gate_y"]
    box(half, M2, lo_x1, gate_low, switch_pair["left"] + 0.5, gate_high)
    box(half, M3, lo_x1, gate_low, lo_x2, top)
    via_array(half, M2, lo_x1 + 0.05, gate_low + 0.05, lo_x2 - 0.05, gate_high - 0.05)

    if_x = (switch_pair["left"] + switch_pair["right"]) / 2
    box(half, M3, if_x - 1.0, if_bus[1] - 0.1, if_x + 1.0, top)

    # substrate ring
    edge = snap(lo_x1 - 0.8 - RING)
    ptap(half, edge, 0, -0.3, RING)
    ptap(half, edge, ring_top[0], -0.3, ring_top[1])
    ptap(half, edge, RING + 0.4, edge + RING, ring_top[0] - 0.4)
    box(half, M1, edge, 0.03, 0, RING - 0.03)
    box(half, M1, edge, ring_top[0] + 0.03, 0, ring_top[1] - 0.03)
    box(half, M1, edge + 0.07, 0.03, edge + RING - 0.07, ring_top[1] - 0.03)
    via_stack(half, M1, M3, edge, 0.07, -RF_FEED - 0.6, RING - 0.07)
    via_stack(half, M3, M4, edge, 0, -RF_FEED - 0.6, vss_top)
    box(half, M3, -AXIS_GAP, tail_bus[0], 0, tail_bus[1])

    cell = layout.create_cell("mixer_cell")
    place(cell, half, 0, 0)
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))

    # RF feed down the axis
    gate_low, gate_high = tail_pair["gate_y"]
    via_stack(cell, M2, M4, -RF_FEED, tail_y, RF_FEED, tail_y + pair_height)
    box(cell, M4, -RF_FEED, 0, RF_FEED, gate_high)
    box(cell, M1, -AXIS_GAP, 0.03, AXIS_GAP, RING - 0.03)

    pins = {
        "rf": (M4, pya.DBox(-RF_FEED, 0, RF_FEED, 1.0)),
        "vss": (M4, pya.DBox(edge, 0, -RF_FEED - 0.6, vss_top)),
        "vss_east": (M4, pya.DBox(RF_FEED + 0.6, 0, -edge, vss_top)),
        "source_straps": (M4, source_straps),
        "lop": (M3, pya.DBox(lo_x1, top - 1.0, lo_x2, top)),
        "lon": (M3, pya.DBox(-lo_x2, top - 1.0, -lo_x1, top)),
        "ifp": (M3, pya.DBox(if_x - 1.0, top - 1.0, if_x + 1.0, top)),
        "ifn": (M3, pya.DBox(-if_x - 1.0, top - 1.0, -if_x + 1.0, top)),
    }
    return cell, pins


# passives
def cmim_at(cell, width, length, x, y):
    """A cap_cmim with its MIM lower left corner at (x, y); returns the MIM and top plate boxes.

    The top plate's inset into the MIM differs between sizes, so it is read back."""
    layout = cell.layout()
    cap = pcell(layout, "cmim", {"w": um_text(width), "l": um_text(length)})
    place(cell, cap, x, y)
    plate = pya.DBox()
    for shape in cap.shapes(layout.layer(*TM1)).each():
        plate += shape.dbox
    return pya.DBox(x, y, x + width, y + length), plate.moved(x, y)


def rppd_at(cell, width, length, x, y):
    """An rppd with its body lower left corner at (x, y); returns its Metal1 heads, bottom first."""
    layout = cell.layout()
    resistor = pcell(layout, "rppd", {"w": um_text(width), "l": um_text(length), "b": "0"})
    place(cell, resistor, x, y)
    heads = sorted((shape.dbox.moved(x, y) for shape in resistor.shapes(layout.layer(*M1)).each()),
                   key=lambda head: head.bottom)
    return heads[0], heads[-1]


def head_stack(cell, head, upper, outward):
    """Widen a resistor head away from the body and stack it up to upper."""
    middle = head.center().x
    half = max(head.width(), 2.2) / 2
    if outward > 0:
        area = pya.DBox(middle - half, head.bottom, middle + half, head.top + 1.9)
    else:
        area = pya.DBox(middle - half, head.bottom - 1.9, middle + half, head.top)
    box(cell, M1, area.left, area.bottom, area.right, area.top)
    via_stack(cell, M1, upper, area.left, area.bottom, area.right, area.top)
    return area


def size_of(device):
    nets, params = device
    return microns(params["w"]), microns(params["l"])


def layer_of(layer):
    if isinstance(layer, pya.LayerInfo):
        return (layer.layer, layer.datatype)
    if isinstance(layer, str):
        number, datatype = layer.split("/")
        return (int(number), int(datatype))
    return tuple(layer)


# padding caps hang on a tap route: Metal5 bottom plate to vss on TopMetal2 below the cap,
# top plate down to the route on Metal4 above it
PAD_BELOW = 3.8
PAD_ABOVE = 3.3


def tap_pad(cell, side, route_x, y):
    mim, plate = cmim_at(cell, side, side, snap(route_x - side / 2), y)
    island = snap(min(y - 1.4, plate.bottom - 1.7))
    box(cell, M5, mim.left - 0.6, island - 2.0, mim.right + 0.6, y - 0.6)
    via_stack(cell, M5, TM2, mim.left, island - 1.9, mim.right, island)
    box(cell, TM1, route_x - 1.0, plate.top - 1.0, route_x + 1.0, mim.top + PAD_ABOVE)
    via_stack(cell, M4, TM1, route_x - 1.0, mim.top + 1.3, route_x + 1.0, mim.top + PAD_ABOVE)
    return mim


# replica part

# pair units in place, bottom row first (A on gate_a and drain_a, B on gate_b and drain_b)
REPLICA_PATTERN = ["ABBA", "BAAB"]

REPLICA_NETLIST = os.path.join(NETLISTS, "replica.spice")

REPLICA_PAIR = {"A": "XMA", "B": "XMB"}

# rows above the resistors, bottom up, with TAP for a body tie
# Partners such as MLA and MLB or MTPn and MTNn sit at mirrored places.
REPLICA_ROWS = [
    ("p", ["TAP", "XMPA", "XMPUSH", "XMPC", "XMFEED", "XMPB", "TAP"]),
    ("n", ["TAP", "XMNREF", "XMLA", "TAP", "XMKP", "TAP", "XMK", "TAP", "XMKN", "TAP", "XMLB", "XMPULL", "TAP"]),
    ("n", ["TAP", "XMTP3", "XMTP2", "XMTP1", "XMTP0", "TAP",
           "XMT3", "XMTD3", "XMT2", "XMTD2", "XMKD", "XMLC", "XMTD1", "XMT1", "XMTD0", "XMT0",
           "TAP", "XMTN0", "XMTN1", "XMTN2", "XMTN3", "TAP"]),
]
# rows with these devices get wide supply tracks
REPLICA_HEAVY = {"XMK"}
# the feed of the step current is routed apart and meets the gate nets only on R_s
REPLICA_FORCE = "/force"
REPLICA_CASCODES = ["TAP", "XMCA", "TAP", "XMCB", "TAP"]
REPLICA_LOADS = ["XRLA", "XRLB"]
REPLICA_STEP = ["XRSA", "XRSB"]

# layers
REPLICA_ACTIV = (1, 0)
REPLICA_POLY = (5, 0)
REPLICA_CONT = (6, 0)
REPLICA_M1 = (8, 0)
REPLICA_M2 = (10, 0)
REPLICA_M3 = (30, 0)
REPLICA_M4 = (50, 0)
REPLICA_VIA1 = (19, 0)
REPLICA_VIA2 = (29, 0)
REPLICA_VIA3 = (49, 0)
REPLICA_NWELL = (31, 0)

REPLICA_WIRE = 0.26
REPLICA_VIA = 0.19
REPLICA_PITCH = 0.5
REPLICA_SPACE = 0.3
REPLICA_PARTNER_SPACE = 1.2
# LU.a and LU.b allow 20 um from a device to its tie, so taps in a row may be 36 um apart
REPLICA_TAP_REACH = 36.0
REPLICA_SUPPLY_TRACK = 1.5
REPLICA_SUPPLY_COLUMN = 2.0
REPLICA_PAIR_COLUMN = 5.0
REPLICA_SUPPLY_PIN = 5.0
REPLICA_SUPPLIES = ("vss", "vdd")


def replica_um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError("cannot read size " + text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def replica_read_netlist(path=REPLICA_NETLIST, name="replica"):
    ports, lines = read_netlist(path, name)
    devices = {}
    for words in lines:
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        model = plain[-1]
        if model == "cparasitic":
            continue
        device = {"model": model, "nodes": plain[1:-1]}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            device["w"] = replica_um(params["w"])
            device["l"] = replica_um(params["l"])
            device["ng"] = int(params.get("ng", "1"))
        elif model == "rppd":
            device["w"] = replica_um(params["w"])
            device["l"] = replica_um(params["l"])
        else:
            raise ValueError("no layout for %s (%s)" % (plain[0], model))
        if int(params.get("m", "1")) != 1:
            raise ValueError("m on %s is not drawn" % plain[0])
        devices[plain[0]] = device
    return ports, devices


def replica_size(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def replica_box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def replica_row(kind):
    # row coordinates put the bottom of every active area at y = 0
    return {"kind": kind, "x": 0.2, "shapes": [], "instances": [], "terminals": [],
            "bottom": -0.6, "top": 0.6, "tap_x": [], "span": [math.inf, -math.inf]}


def replica_span(row, left, right):
    row["span"] = [min(row["span"][0], left), max(row["span"][1], right)]


def replica_shape(row, layer, box):
    row["shapes"].append((layer, box))


def replica_terminal(row, net, x, y, direction):
    row["terminals"].append({"net": net, "x": x, "y": y, "dir": direction})


def replica_pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s is missing: set KLAYOUT_PATH to the kit's klayout folder" % name)
    return cell


def replica_boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)


def replica_via1(row, x, y):
    half = REPLICA_VIA / 2
    replica_shape(row, REPLICA_VIA1, replica_box(x - half, y - half, x + half, y + half))
    replica_shape(row, REPLICA_M1, replica_box(x - half - 0.01, y - half - 0.05, x + half + 0.01, y + half + 0.05))
    replica_shape(row, REPLICA_M2, replica_box(x - 0.13, y - 0.145, x + 0.13, y + 0.145))


def replica_via_array(row, layer, area):
    pitch = REPLICA_VIA + 0.29
    nx = max(1, int((area.width() - 0.1 - REPLICA_VIA) / pitch + 1e-6) + 1)
    ny = max(1, int((area.height() - 0.1 - REPLICA_VIA) / pitch + 1e-6) + 1)
    half = REPLICA_VIA / 2
    for i in range(nx):
        for j in range(ny):
            x = round((area.center().x + (i - (nx - 1) / 2) * pitch) / 0.005) * 0.005
            y = round((area.center().y + (j - (ny - 1) / 2) * pitch) / 0.005) * 0.005
            replica_shape(row, layer, replica_box(x - half, y - half, x + half, y + half))


def replica_mos(layout, row, device, nets, strap=False):
    drain, gate, source = nets
    finger = device["w"] / device["ng"]
    cell = replica_pcell(layout, "nmos" if device["model"].endswith("nmos") else "pmos",
                         {"model": device["model"], "w": replica_size(device["w"]),
                          "l": replica_size(device["l"]), "ng": str(device["ng"])})
    x0 = row["x"]
    row["instances"].append((cell, x0, 0.0, 0))
    strips = [b.moved(x0, 0) for b in replica_boxes(layout, cell, REPLICA_M1) if b.bottom > -0.01]
    fingers = [b.moved(x0, 0) for b in replica_boxes(layout, cell, REPLICA_POLY)]
    active = replica_boxes(layout, cell, REPLICA_ACTIV)[0].moved(x0, 0)
    sources, drains = strips[0::2], strips[1::2]

    # drains joined on Metal1 above the active
    top = finger + 0.5
    for strip in drains:
        replica_shape(row, REPLICA_M1, replica_box(strip.left, finger - 0.01, strip.right, top))
    replica_shape(row, REPLICA_M1, replica_box(drains[0].left - 0.025, finger + 0.2, drains[-1].right + 0.025, top))
    count = 1 + len(drains) // 8
    for index in range(count):
        strip = drains[(2 * index + 1) * len(drains) // (2 * count)]
        x = strip.center().x
        replica_via1(row, x, finger + 0.35)
        replica_terminal(row, drain, x, finger + 0.35, "up")

    # sources joined on Metal2 across the middle, with a column of vias on every strip
    middle = finger / 2
    height = max(REPLICA_WIRE, finger - 0.7)
    vias = max(1, int((height - 0.29) / 0.5 + 1e-6) + 1)
    pitch = 0.5
    if strap:
        # Via1 over the whole strip and a plate that stops 0.22 short of the drain pads:
        # the contacts and Via1 of the pair's sources are most of its vss drop.
        height = finger - 0.03
        vias = max(1, int((finger - 0.32) / 0.41 + 1e-6) + 1)
        pitch = math.floor((finger - 0.32) / max(1, vias - 1) / 0.005) * 0.005
    for strip in sources:
        x = strip.center().x
        for index in range(vias):
            replica_via1(row, x, middle + (index - (vias - 1) / 2) * pitch)
        if vias > 1:
            reach = (vias - 1) * pitch / 2 + 0.145
            replica_shape(row, REPLICA_M1, replica_box(x - 0.105, middle - reach, x + 0.105, middle + reach))
    plate = replica_box(sources[0].center().x - 0.145, middle - height / 2,
                        sources[-1].center().x + 0.145, middle + height / 2)
    replica_shape(row, REPLICA_M2, plate)
    if strap:
        replica_via_array(row, REPLICA_VIA2, plate)
    last = None
    for strip in sources:
        x = strip.center().x
        if last is None or x - last >= 1.0:
            replica_terminal(row, source, x, middle, "down")
            last = x

    # gate bar under the active, one contact a finger
    replica_shape(row, REPLICA_POLY, replica_box(fingers[0].center().x - 0.15, -0.48,
                                        max(fingers[-1].center().x + 0.15, fingers[-1].right), -0.17))
    replica_shape(row, REPLICA_POLY, replica_box(fingers[0].left, -0.48, fingers[-1].right, -0.17))
    for poly in fingers:
        x = poly.center().x
        replica_shape(row, REPLICA_CONT, replica_box(x - 0.08, -0.41, x + 0.08, -0.25))
    gate_x = active.right + 0.4
    replica_shape(row, REPLICA_M1, replica_box(fingers[0].center().x - 0.13, -0.48, gate_x + 0.145, -0.18))
    replica_via1(row, gate_x, -0.33)
    replica_terminal(row, gate, gate_x, -0.33, "down")

    replica_span(row, active.left, active.right)
    row["top"] = max(row["top"], top)
    row["x"] = gate_x + 0.6
    return plate


def replica_tap(row):
    x0 = row["x"] + 0.2
    replica_via1(row, x0 + 0.5, 0.5)
    replica_terminal(row, "vdd" if row["kind"] == "p" else "vss", x0 + 0.5, 0.5, "down")
    row["tap_x"].append(x0 + 0.5)
    row["top"] = max(row["top"], 1.0)
    row["x"] = x0 + 1.6


def replica_resistor(layout, row, width, length, tops, bottoms):
    cell = replica_pcell(layout, "rppd", {"w": replica_size(width), "l": replica_size(length), "b": "0"})
    x0 = row["x"] + 0.2
    row["instances"].append((cell, x0, 0.0, 0))
    centre = x0 + width / 2
    for y, direction, stubs in ((length + 0.28, "up", tops), (-0.28, "down", bottoms)):
        for net, offset in stubs:
            replica_via1(row, centre + offset, y)
            replica_terminal(row, net, centre + offset, y, direction)
    replica_span(row, x0, x0 + width)
    row["top"] = max(row["top"], length + 0.45)
    row["bottom"] = min(row["bottom"], -0.7)
    row["x"] = x0 + width + 0.8
    return x0


def replica_ties(layout, row):
    name = "ntap1" if row["kind"] == "p" else "ptap1"
    edges = [row["span"][0]] + row["tap_x"] + [row["span"][1]]
    if max(b - a for a, b in zip(edges, edges[1:])) < REPLICA_TAP_REACH:
        for x in row["tap_x"]:
            row["instances"].append((replica_pcell(layout, name, {"w": "1u", "l": "1u"}), x - 0.5, 0.0, 0))
        return

    # A strip under the row ties devices too wide for the taps beside them. It replaces the
    # n-well taps there, because a second nBuLay this close breaks NBL.b.
    left = row["tap_x"][0] - 0.5
    length = round((row["tap_x"][-1] + 0.5 - left) / 0.01) * 0.01
    cell = replica_pcell(layout, name, {"w": "1u", "l": replica_size(length)})
    row["instances"].append((cell, left + length, -2.0, 1))
    row["bottom"] = min(row["bottom"], -2.4 if row["kind"] == "p" else -2.2)
    for x in row["tap_x"]:
        if row["kind"] != "p":
            row["instances"].append((replica_pcell(layout, name, {"w": "1u", "l": "1u"}), x - 0.5, 0.0, 0))
        replica_shape(row, REPLICA_M1, replica_box(x - 0.42, -1.9, x + 0.42, 0.5))


def replica_mos_row(layout, kind, names, devices):
    row = replica_row(kind)
    for name in names:
        if name == "TAP":
            replica_tap(row)
        else:
            replica_mos(layout, row, devices[name], devices[name]["nodes"][:3])
    replica_ties(layout, row)
    return row


def replica_logic_order(names, devices, rows, supplies):
    # gates (channel-connected groups) sorted under the analog devices they drive
    places = {}
    for row in rows:
        for terminal in row["terminals"]:
            places.setdefault(terminal["net"], []).append(terminal["x"] - row["x"] / 2)
    group = {n: n for n in names}

    def root(n):
        while group[n] != n:
            n = group[n]
        return n

    for first in names:
        for second in names:
            shared = set(devices[first]["nodes"][0:3:2]) & set(devices[second]["nodes"][0:3:2])
            if shared - set(supplies):
                group[root(first)] = root(second)
    members = {}
    for name in names:
        members.setdefault(root(name), []).append(name)
    nets = {key: {net for n in group_names for net in devices[n]["nodes"][:3]} - set(supplies)
            for key, group_names in members.items()}
    guess = {key: 0.0 for key in members}
    for _ in range(4):
        spread = {}
        for key in members:
            for net in nets[key]:
                spread.setdefault(net, []).append(guess[key])
        for key in members:
            known = [x for net in nets[key] for x in places.get(net, [])]
            if not known:
                known = [x for net in nets[key] for x in spread[net]]
            guess[key] = sum(known) / len(known) if known else 0.0
    keys = sorted(members, key=lambda key: (guess[key], names.index(members[key][0])))
    return [n for key in keys for n in members[key]]


def replica_logic_row(layout, kind, names, devices):
    tokens = ["TAP"]
    for index, name in enumerate(names):
        if index and index % 6 == 0:
            tokens.append("TAP")
        tokens.append(name)
    return replica_mos_row(layout, kind, tokens + ["TAP"], devices)


def replica_pair_row(layout, pattern, devices, used):
    row = replica_row("n")
    replica_tap(row)
    unit = devices[REPLICA_PAIR["A"] + "0"]
    vss = unit["nodes"][2]
    plates = [replica_mos(layout, row, unit, (vss, vss, vss), strap=True)]
    for side in pattern:
        prefix = REPLICA_PAIR[side]
        name = prefix + str(used[side])
        used[side] += 1
        first = devices[prefix + "0"]
        device = devices.get(name, first)
        drain, gate = first["nodes"][:2]
        plates.append(replica_mos(layout, row, device, (drain, gate, device["nodes"][2]), strap=True))
    plates.append(replica_mos(layout, row, unit, (vss, vss, vss), strap=True))

    # source plates on one Metal3 strap
    replica_shape(row, REPLICA_M3, replica_box(plates[0].left, plates[0].bottom, plates[-1].right, plates[0].top))
    replica_tap(row)
    replica_ties(layout, row)
    return row


def replica_resistor_row(layout, devices, vss):
    loads = [devices[n] for n in REPLICA_LOADS]
    steps = [devices[n] for n in REPLICA_STEP]
    unit = 0
    for device in loads + steps:
        unit = math.gcd(unit, int(round(device["w"] / 0.005)))
    unit *= 0.005
    if unit < 0.5:
        raise ValueError("R_L and R_s widths share no unit strip of 0.5 um or more")
    strips = int(round(loads[0]["w"] / unit))
    order = ("ABBA" * strips)[:2 * strips]
    half = len(order) // 2
    step_strips = int(round(steps[0]["w"] / unit))
    sequence = "D" + order[:half] + "S" * step_strips + "T" * step_strips + order[half:] + "D"

    # R_s halves sit together with their centre tap joined on Metal1 at the bottom.
    # Each top end has a force stub (outer) and a sense stub (inner), so that the step
    # current never flows in the wiring between R_s and the pair gates.
    first, second = [d["nodes"][:2] for d in steps]
    centre = (set(first) & set(second)).pop()
    step_a = [n for n in first if n != centre][0]
    step_b = [n for n in second if n != centre][0]
    split = 0.25 if unit >= 0.9 else 0.0
    ends = {"S": ([(step_a + REPLICA_FORCE, -split), (step_a, split)], []),
            "T": ([(step_b, -split), (step_b + REPLICA_FORCE, split)], []),
            "A": ([(loads[0]["nodes"][0], 0.0)], [(loads[0]["nodes"][1], 0.0)]),
            "B": ([(loads[1]["nodes"][0], 0.0)], [(loads[1]["nodes"][1], 0.0)]),
            "D": ([(vss, 0.0)], [(vss, 0.0)])}
    if not split:
        ends["S"], ends["T"] = ([(step_a, 0.0)], []), ([(step_b, 0.0)], [])
    sizes = {"S": steps[0], "T": steps[1], "A": loads[0], "B": loads[1], "D": loads[0]}
    row = replica_row("r")
    tapped = []
    for key in sequence:
        x0 = replica_resistor(layout, row, unit, sizes[key]["l"], *ends[key])
        if key in "ST":
            tapped.append(x0)
    replica_shape(row, REPLICA_M1, replica_box(tapped[0] + 0.02, -0.43, tapped[-1] + unit - 0.02, -0.13))
    middle = (tapped[0] + tapped[-1] + unit) / 2
    replica_via1(row, middle, -0.28)
    replica_terminal(row, centre, middle, -0.28, "down")
    return row, (step_a, step_b)


def replica_assign_tracks(intervals, partners, flip):
    # A net with a partner shares its track with nothing else. Where the two need a track
    # each, they go on top, away from the wide supply track, and their order alternates
    # from half to half to even out their neighbours.
    tracks, deferred, span = [], [], {net: (left, right) for net, (left, right), _ in intervals}
    rank = {net: index for index, net in enumerate(REPLICA_SUPPLIES)}
    ranked = sorted(intervals, key=lambda item: (rank.get(item[0], len(rank)), item[1][0], item[0]))
    for net, (left, right), width in ranked:
        if any(net in track["nets"] for track in tracks) or any(net in pair for pair in deferred):
            continue
        other = partners.get(net)
        if other in span:
            apart = right + REPLICA_SPACE < span[other][0] or span[other][1] + REPLICA_SPACE < left
            if apart:
                tracks.append({"nets": [net, other], "end": math.inf, "width": width})
            else:
                deferred.append((other, net) if flip else (net, other))
            continue
        wide = width > REPLICA_WIRE
        for track in tracks:
            if not wide and track["width"] == width and track["end"] + REPLICA_SPACE + 0.05 < left:
                track["nets"].append(net)
                track["end"] = right
                break
        else:
            tracks.append({"nets": [net], "end": math.inf if wide else right, "width": width})
    for lower, upper in deferred:
        tracks.append({"nets": [lower], "end": math.inf, "width": REPLICA_WIRE})
        tracks.append({"nets": [upper], "end": math.inf, "width": REPLICA_WIRE})
    return tracks


def draw_replica(layout, netlist=REPLICA_NETLIST):
    ports, devices = replica_read_netlist(netlist)
    vss, vdd = "vss", "vdd"
    for supply in (vss, vdd):
        if supply not in ports:
            raise ValueError("replica has no %s port" % supply)

    # rows, bottom up
    named = [n for _, names in REPLICA_ROWS for n in names if n != "TAP"]
    named += [n for n in REPLICA_CASCODES if n != "TAP"] + REPLICA_LOADS + REPLICA_STEP
    missing = [n for n in named if n not in devices]
    if missing:
        raise ValueError("replica netlist lacks " + " ".join(missing))
    placed = set(named)
    placed |= {n for n in devices if any(n.startswith(p) and n[len(p):].isdigit() for p in REPLICA_PAIR.values())}
    logic = [n for n in devices if n not in placed]
    strays = [n for n in logic if devices[n]["model"] not in ("sg13_lv_nmos", "sg13_lv_pmos")]
    if strays:
        raise ValueError("no place in the replica for " + " ".join(strays))

    used = {"A": 0, "B": 0}
    rows = [replica_pair_row(layout, pattern, devices, used) for pattern in REPLICA_PATTERN]
    rows.append(replica_mos_row(layout, "n", REPLICA_CASCODES, devices))
    resistors, step_nets = replica_resistor_row(layout, devices, vss)
    rows.append(resistors)
    rows += [replica_mos_row(layout, kind, names, devices) for kind, names in REPLICA_ROWS]
    logic = replica_logic_order(logic, devices, rows, (vss, vdd))
    logic_n = [n for n in logic if devices[n]["model"].endswith("nmos")]
    logic_p = [n for n in logic if devices[n]["model"].endswith("pmos")]
    rows += [replica_logic_row(layout, "n", logic_n, devices), replica_logic_row(layout, "p", logic_p, devices)]
    pair_rows = len(REPLICA_PATTERN)
    heavy = set(range(pair_rows)) | {pair_rows + 1}
    heavy |= {pair_rows + 2 + i for i, (_, names) in enumerate(REPLICA_ROWS) if REPLICA_HEAVY & set(names)}

    # centre the devices of every row on one axis
    middles = [sum(row["span"]) / 2 for row in rows]
    width = 2 * max(max(middle, row["x"] + 0.2 - middle) for row, middle in zip(rows, middles))
    width = math.ceil(width / 0.02) * 0.02
    for row, middle in zip(rows, middles):
        shift = round((width / 2 - middle) / 0.01) * 0.01
        row["shapes"] = [(layer, box.moved(shift, 0)) for layer, box in row["shapes"]]
        row["instances"] = [(cell, x + shift, y, turn) for cell, x, y, turn in row["instances"]]
        for terminal in row["terminals"]:
            terminal["x"] += shift

    # pins along the bottom edge, vss under the pair, the sense pins mirrored
    pin_height = 1.2
    pin_width = {p: (REPLICA_SUPPLY_PIN if p in REPLICA_SUPPLIES else 0.6) for p in ports}
    sense = [devices[n]["nodes"][0] for n in REPLICA_CASCODES if n != "TAP"]
    inner = [p for p in ports if p not in REPLICA_SUPPLIES and p not in sense]
    centre = round(width / 2 / 0.01) * 0.01
    pins = {vss: pya.DBox(centre - REPLICA_SUPPLY_PIN / 2, 0.0, centre + REPLICA_SUPPLY_PIN / 2, pin_height)}
    for side, group in ((-1, [sense[0], vdd] + inner[:len(inner) // 2]),
                        (1, [sense[1]] + list(reversed(inner[len(inner) // 2:])))):
        room = centre - REPLICA_SUPPLY_PIN / 2 - 1.0
        gap = (room - sum(pin_width[p] for p in group)) / len(group)
        if gap < 0.8:
            raise ValueError("replica is too narrow for its pins")
        x = 1.0
        for port in group:
            left = round(x / 0.01) * 0.01
            right = left + pin_width[port]
            if side > 0:
                left, right = 2 * centre - right, 2 * centre - left
            pins[port] = pya.DBox(left, 0.0, right, pin_height)
            x += pin_width[port] + gap

    # every terminal lands on a Metal3 track of one half channel
    # half 2k is the lower half of channel k (stubs up from row k-1, or pins), 2k+1 the upper (stubs down from row k)
    terminals = []
    for port, box in pins.items():
        terminals.append({"net": port, "x": box.center().x, "half": 0, "pin": box})
    for index, row in enumerate(rows):
        for terminal in row["terminals"]:
            terminal["row"] = index
            terminal["half"] = 2 * index + 1 if terminal["dir"] == "down" else 2 * index + 2
            if terminal["net"] in step_nets and index >= pair_rows and row is not resistors:
                terminal["net"] += REPLICA_FORCE
            terminals.append(terminal)
    halves = 2 * len(rows) + 1

    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal["net"], []).append(terminal)

    # Metal4 columns join the halves of a net, partners at mirrored places
    pair_a, pair_b = devices[REPLICA_PAIR["A"] + "0"]["nodes"], devices[REPLICA_PAIR["B"] + "0"]["nodes"]
    partners = {}
    force = tuple(net + REPLICA_FORCE for net in step_nets)
    for first, second in [(pair_a[0], pair_b[0]), (pair_a[1], pair_b[1]), tuple(sense), force]:
        partners[first], partners[second] = second, first
    centre = width / 2
    columns = {}
    supply_x = {vss: [-2.8, width + 2.8], vdd: [-0.4, width + 0.4]}
    taken = [(centre, REPLICA_PAIR_COLUMN, (0, 2 * pair_rows), REPLICA_SPACE)]

    def span_of(group):
        used_halves = sorted({t["half"] for net in group for t in nets[net]})
        return used_halves[0], used_halves[-1]

    def free(x, span, clear=REPLICA_SPACE):
        return 0.5 <= x <= width - 0.5 and not any(
            abs(x - other) < (REPLICA_WIRE + w) / 2 + max(clear, gap) and not (span[1] < s[0] or s[1] < span[0])
            for other, w, s, gap in taken)

    order = sorted(nets, key=lambda n: (n not in supply_x, -len({t["half"] for t in nets[n]}), n))
    for net in order:
        if net in columns:
            continue
        if net in supply_x:
            columns[net] = [(x, REPLICA_SUPPLY_COLUMN, (0, halves)) for x in supply_x[net]]
            for x in supply_x[net]:
                taken.append((x, REPLICA_SUPPLY_COLUMN, (0, halves), REPLICA_SPACE))
            if net == vss:
                columns[net].append((centre, REPLICA_PAIR_COLUMN, (0, 2 * pair_rows)))
            continue
        group = [net, partners[net]] if net in partners and partners[net] in nets else [net]
        span = span_of(group)
        if span[0] == span[1]:
            continue
        xs = sorted(t["x"] for t in nets[net])
        wanted = xs[len(xs) // 2]
        clear = REPLICA_PARTNER_SPACE if len(group) == 2 else REPLICA_SPACE
        for step in range(4000):
            offset = (step + 1) // 2 * REPLICA_PITCH * (1 if step % 2 else -1)
            x = round((wanted + offset) / 0.01) * 0.01
            if len(group) == 1 and free(x, span):
                break
            mirror = round((2 * centre - x) / 0.01) * 0.01
            if len(group) == 2 and abs(x - mirror) > REPLICA_WIRE + clear and free(x, span, clear) and free(mirror, span, clear):
                break
        else:
            raise RuntimeError("no Metal4 column for " + net)
        columns[net] = [(x, REPLICA_WIRE, span)]
        taken.append((x, REPLICA_WIRE, span, clear))
        if len(group) == 2:
            columns[group[1]] = [(mirror, REPLICA_WIRE, span)]
            taken.append((mirror, REPLICA_WIRE, span, clear))

    # tracks per half
    tracks = {}
    for half in range(halves + 1):
        intervals = []
        for net, members in nets.items():
            here = [t for t in members if t["half"] == half]
            if not here:
                continue
            xs = [t["x"] for t in here] + [x for x, _, span in columns.get(net, []) if span[0] <= half <= span[1]]
            wide = net in REPLICA_SUPPLIES
            pad = REPLICA_SUPPLY_COLUMN / 2 if wide else 0.145
            left, right = min(xs) - pad, max(xs) + pad
            if right - left < 0.6:
                left, right = left - 0.15, right + 0.15
            strong = (half - 1) // 2 in heavy or (half - 2) // 2 in heavy
            supply = REPLICA_SUPPLY_TRACK if strong else 0.6
            intervals.append((net, (left, right), supply if wide else REPLICA_WIRE))
        tracks[half] = replica_assign_tracks(intervals, partners, half % 2)
        for track in tracks[half]:
            track["intervals"] = {n: iv for n, iv, _ in intervals if n in track["nets"]}

    # stack pins, channels and rows
    y = pin_height + 0.8
    track_y, track_w = {}, {}
    row_y = []

    def stack(half, y):
        for track in tracks[half]:
            y += track["width"] / 2
            for net in track["nets"]:
                track_y[(half, net)] = y
                track_w[(half, net)] = track["width"]
            y += track["width"] / 2 + REPLICA_SPACE
        return y

    for index, row in enumerate(rows):
        y = stack(2 * index, y) + 0.6
        y = stack(2 * index + 1, y) + 0.3
        row_y.append(y - row["bottom"])
        y = row_y[-1] + row["top"] + 0.6
    stack(2 * len(rows), y)

    cell = layout.create_cell("replica")
    layers = {}

    def layer(spec):
        if spec not in layers:
            layers[spec] = layout.layer(*spec)
        return layers[spec]

    def box(spec, b):
        cell.shapes(layer(spec)).insert(b)

    placed_vias = {}

    def via(spec, x, y):
        # a stub may land where a pin or column already put a via of the same net
        near = placed_vias.setdefault(spec, {})
        key = (round(x / 0.5), round(y / 0.5))
        for i in range(key[0] - 1, key[0] + 2):
            for j in range(key[1] - 1, key[1] + 2):
                if any(abs(x - u) < 0.41 and abs(y - v) < 0.41 for u, v in near.get((i, j), [])):
                    return
        near.setdefault(key, []).append((x, y))
        half = REPLICA_VIA / 2
        box(spec, replica_box(x - half, y - half, x + half, y + half))

    def via_array(spec, area):
        pitch = 0.5
        nx = max(1, int((area.width() - 0.1 - REPLICA_VIA) / pitch) + 1)
        ny = max(1, int((area.height() - 0.1 - REPLICA_VIA) / pitch) + 1)
        x0 = area.center().x - (nx - 1) * pitch / 2
        y0 = area.center().y - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                via(spec, round((x0 + i * pitch) / 0.005) * 0.005, round((y0 + j * pitch) / 0.005) * 0.005)

    # devices and their local wiring
    for number, row in enumerate(rows):
        for instance, x, y, turn in row["instances"]:
            place = pya.DTrans(turn, False, pya.DVector(x, row_y[number] + y))
            cell.insert(pya.DCellInstArray(instance.cell_index(), place))
        for spec, b in row["shapes"]:
            box(spec, b.moved(0, row_y[number]))
        if row["kind"] == "p":
            box(REPLICA_NWELL, replica_box(0.0, row_y[number] + row["bottom"] - 0.1, width,
                                           row_y[number] + row["top"] + 0.35))

    # stubs on Metal2
    for terminal in terminals:
        ty = track_y[(terminal["half"], terminal["net"])]
        if "pin" in terminal:
            pin, net = terminal["pin"], terminal["net"]
            reach = [h for h in (0, 1) if (h, net) in track_y]
            if net not in REPLICA_SUPPLIES:
                reach = [0]
            top = track_y[(reach[-1], net)] + track_w[(reach[-1], net)] / 2 - 0.05
            box(REPLICA_M2, replica_box(pin.left, pin.bottom, pin.right, max(top, ty + 0.25)))
            if len(reach) > 1:
                # widen the part in the row's half over any stub of the same net that would leave a notch
                left, right = pin.left, pin.right
                for other in nets[net]:
                    if other["half"] == 1 and left - 0.6 < other["x"] < right + 0.6:
                        left, right = min(left, other["x"] - 0.13), max(right, other["x"] + 0.13)
                level = track_y[(1, net)]
                box(REPLICA_M2, replica_box(left, level - track_w[(1, net)] / 2, right, top))
            for h in reach:
                level, size = track_y[(h, net)], track_w[(h, net)] / 2 - 0.05
                via_array(REPLICA_VIA2, replica_box(pin.left, level - size, pin.right, level + size))
            continue
        x = terminal["x"]
        sy = row_y[terminal["row"]] + terminal["y"]
        vias = max(1, int((track_w[(terminal["half"], terminal["net"])] - 0.39) / 0.5 + 1e-6) + 1)
        reach = (vias - 1) * 0.25 + 0.145
        end = ty + reach if terminal["dir"] == "up" else ty - reach
        box(REPLICA_M2, replica_box(x - 0.13, sy, x + 0.13, end))
        for index in range(vias):
            level = ty + (index - (vias - 1) / 2) * 0.5
            via(REPLICA_VIA2, x, level)

    # tracks on Metal3
    for half, entries in tracks.items():
        for track in entries:
            for net, (left, right) in track["intervals"].items():
                ty = track_y[(half, net)]
                box(REPLICA_M3, replica_box(left, ty - track["width"] / 2, right, ty + track["width"] / 2))

    # columns on Metal4
    for net, entries in columns.items():
        for x, w, span in entries:
            here = [h for h in range(span[0], span[1] + 1) if (h, net) in track_y]
            ys = [track_y[(h, net)] for h in here]
            if net in REPLICA_SUPPLIES:
                low, high = here[0], here[-1]
                column = replica_box(x - w / 2, track_y[(low, net)] - track_w[(low, net)] / 2,
                                     x + w / 2, track_y[(high, net)] + track_w[(high, net)] / 2)
                box(REPLICA_M4, column)
                if net == vss and x == centre:
                    pair_column = column
                for h in here:
                    ty, tw = track_y[(h, net)], track_w[(h, net)]
                    via_array(REPLICA_VIA3, replica_box(x - w / 2, ty - tw / 2, x + w / 2, ty + tw / 2))
                continue
            box(REPLICA_M4, replica_box(x - w / 2, min(ys) - 0.145, x + w / 2, max(ys) + 0.145))
            for ty in ys:
                via(REPLICA_VIA3, x, ty)

    # pair straps to the vss column
    for index in range(pair_rows):
        pad = replica_box(centre - REPLICA_PAIR_COLUMN / 2, row_y[index] + rows[index]["bottom"] + 0.05,
                          centre + REPLICA_PAIR_COLUMN / 2, row_y[index] + rows[index]["top"] - 0.05)
        box(REPLICA_M3, pad)
        via_array(REPLICA_VIA3, pad)

    pin_map = {port: (REPLICA_M2, pins[port]) for port in ports}
    pin_map["vss_column"] = (REPLICA_M4, pair_column)
    return cell, pin_map


# bias_dac part

DAC_NETLIST = os.path.join(NETLISTS, "bias_dac.spice")
DAC_GRID = 0.005

DAC_LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "psd": (14, 0), "metal2_label": (10, 25),
}

# PMOS unit groups, from the diode out; the vpref diode sits in the middle
DAC_GROUPS = ["XMPREF", "XMU0", "XMU1", "XMU2", "XMU3", "XMU4", "XMFIX"]
DAC_BITS = 5

# array pitch extras around one unit (um)
DAC_UNIT_GAP_X = 0.42
DAC_SPINE = 4.0
DAC_PIN_HEIGHT = 1.2
DAC_PIN_WIDTH = 0.8
DAC_LANDING = 2.2


# netlist

def dac_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.match(r"^([0-9.eE+-]+)([a-zA-Z]?)", text)
    number = float(match.group(1))
    return number * scale.get(match.group(2).lower(), 1.0)


def dac_read_netlist(path=DAC_NETLIST, subckt="bias_dac"):
    ports, lines = read_netlist(path, subckt)
    devices = {}
    for words in lines:
        if len(words) < 6 or not words[5].startswith("sg13_"):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices[words[0]] = {
            "nets": words[1:5], "model": words[5],
            "w": dac_value(params["w"]) * 1e6, "l": dac_value(params["l"]) * 1e6,
            "ng": int(params.get("ng", "1")), "m": int(params.get("m", "1")),
        }
    for name, device in devices.items():
        if device["m"] != 1:
            raise RuntimeError("%s: m=%d is not drawn" % (name, device["m"]))
    return ports, devices


# drawing primitives

def dac_snap(value):
    return round(value / DAC_GRID) * DAC_GRID


def dac_box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*DAC_LAYERS[layer])
    box = pya.DBox(dac_snap(min(x1, x2)), dac_snap(min(y1, y2)),
                   dac_snap(max(x1, x2)), dac_snap(max(y1, y2)))
    cell.shapes(index).insert(box)
    return box


def dac_square(cell, layer, x, y, size):
    x, y = dac_snap(x), dac_snap(y)
    return dac_box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def dac_via1(cell, x, y, pad1=0.29, pad2=0.0):
    dac_square(cell, "via1", x, y, 0.19)
    if pad1:
        dac_square(cell, "metal1", x, y, pad1)
    if pad2:
        dac_square(cell, "metal2", x, y, pad2)


def dac_via2(cell, x, y, pad2=0.0, pad3=0.0):
    dac_square(cell, "via2", x, y, 0.19)
    if pad2:
        dac_square(cell, "metal2", x, y, pad2)
    if pad3:
        dac_square(cell, "metal3", x, y, pad3)


def dac_via_row(cell, kind, x1, x2, y, pitch=0.48):
    count = max(1, int((x2 - x1 - 0.19) / pitch) + 1)
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        dac_square(cell, kind, start + index * pitch, y, 0.19)


def dac_via_grid(cell, kind, x1, y1, x2, y2, pitch=0.48):
    rows = max(1, int((y2 - y1 - 0.19) / pitch) + 1)
    start = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for index in range(rows):
        dac_via_row(cell, kind, x1, x2, start + index * pitch, pitch)


def dac_pcell(layout, cache, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        pcell = layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError("PCell %s missing: set KLAYOUT_PATH to the kit's klayout folder" % name)
        cache[key] = pcell
    return cache[key]


def dac_um_text(value):
    return ("%.3f" % value).rstrip("0").rstrip(".") + "u"


def dac_shape_boxes(layout, pcell, layer):
    index = layout.layer(*DAC_LAYERS[layer])
    boxes = set()
    for shape in pcell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox()
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(boxes)


# devices

class DacMos:
    """One placed MOS PCell with its strips, fingers and a contacted gate bar below."""

    def __init__(self, cell, cache, model, finger_w, l, ng, x, y, gate_bar=True):
        layout = cell.layout()
        x, y = dac_snap(x), dac_snap(y)
        kind = "pmos" if "pmos" in model else "nmos"
        params = {"model": model, "w": dac_um_text(finger_w * ng), "l": dac_um_text(l), "ng": str(ng)}
        pcell = dac_pcell(layout, cache, kind, params)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        self.cell, self.x, self.y, self.w, self.l, self.ng = cell, x, y, finger_w, l, ng
        strips = [b for b in dac_shape_boxes(layout, pcell, "metal1") if b[1] == 0 and abs(b[3] - finger_w) < 1e-3]
        self.strips = [pya.DBox(x + b[0], y + b[1], x + b[2], y + b[3]) for b in strips]
        fingers = [b for b in dac_shape_boxes(layout, pcell, "poly")]
        self.fingers = [pya.DBox(x + b[0], y + b[1], x + b[2], y + b[3]) for b in fingers]
        actives = dac_shape_boxes(layout, pcell, "activ")
        widest = max(actives, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.active = pya.DBox(x + widest[0], y + widest[1], x + widest[2], y + widest[3])
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            raise RuntimeError("unexpected %s PCell shape: %d strips, %d fingers" % (kind, len(self.strips), len(self.fingers)))
        self.strap = None
        if gate_bar:
            self.draw_gate_bar()

    def centres(self):
        return [f.center().x for f in self.fingers]

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def draw_gate_bar(self):
        centres = self.centres()
        bottom = self.y - 0.62
        left = min(centres[0] - 0.15, self.fingers[0].left)
        right = max(centres[-1] + 0.15, self.fingers[-1].right)
        dac_box(self.cell, "poly", left, bottom, right, self.y - 0.18)
        for centre in centres:
            dac_square(self.cell, "cont", centre, self.y - 0.44, 0.16)
        self.strap = dac_box(self.cell, "metal1", centres[0] - 0.2, self.y - 0.57, centres[-1] + 0.2, self.y - 0.31)

    def strap_y(self):
        return self.y - 0.44

    def connect_strips(self, strips, y_track):
        for strip in strips:
            dac_via1(self.cell, strip.center().x, y_track, pad1=0.0)
            dac_box(self.cell, "metal1", strip.left - 0.025, y_track - 0.145, strip.right + 0.025, y_track + 0.145)

    def extend_strips(self, strips, y_to):
        for strip in strips:
            if y_to > strip.top:
                dac_box(self.cell, "metal1", strip.left, strip.top - 0.1, strip.right, y_to)
            else:
                dac_box(self.cell, "metal1", strip.left, y_to, strip.right, strip.bottom + 0.1)


def dac_tap(cell, cache, kind, x1, x2, y, height):
    layout = cell.layout()
    x1, x2, y = dac_snap(x1), dac_snap(x2), dac_snap(y)
    pcell = dac_pcell(layout, cache, kind, {"w": dac_um_text(x2 - x1), "l": dac_um_text(height)})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x1, y))))
    metal = dac_shape_boxes(layout, pcell, "metal1")
    bottom = min(b[1] for b in metal) + y
    top = max(b[3] for b in metal) + y
    return bottom, top


def dac_tap_metal(layout, cache, kind, height):
    pcell = dac_pcell(layout, cache, kind, {"w": "2u", "l": dac_um_text(height)})
    metal = dac_shape_boxes(layout, pcell, "metal1")
    return min(b[1] for b in metal), height - max(b[3] for b in metal)


# common-centroid unit array

def dac_array_plan(counts, pitch_x, pitch_y):
    """Return {(row, column): group} for the inner array, plus its size.

    Every group but the vpref diode is interleaved by radius, and each group
    is placed in point-symmetric pairs, so a linear gradient cancels in it.
    """
    odd = [name for name in DAC_GROUPS if counts[name] % 2]
    centre_group = None
    for name in ["XMU0", "XMU1", "XMU2", "XMU3", "XMU4", "XMPREF", "XMFIX"]:
        if name in odd:
            centre_group = name
            break
    lonely = [name for name in odd if name != centre_group]
    needed = sum(counts.values()) + len(lonely) + (0 if centre_group else 1)

    # smallest odd-by-odd array within 2:1 of square, the squarer one on a tie
    shapes = []
    for rows in range(1, 40, 2):
        for columns in range(1, 40, 2):
            aspect = columns * pitch_x / (rows * pitch_y)
            if rows * columns >= needed and 0.5 <= aspect <= 2.0:
                shapes.append((rows * columns, abs(math.log(aspect)), rows, columns))
    _, _, rows, columns = min(shapes)
    half_rows, half_columns = (rows - 1) // 2, (columns - 1) // 2
    slots = [(r, c) for r in range(-half_rows, half_rows + 1)
             for c in range(-half_columns, half_columns + 1) if (r, c) > (0, 0)]

    def radius(slot):
        return math.hypot(slot[1] * pitch_x, slot[0] * pitch_y)

    def angle(slot):
        return math.atan2(slot[0] * pitch_y, slot[1] * pitch_x) % math.pi

    pairs = sorted(slots, key=lambda s: (round(radius(s), 3), angle(s)))
    plan = {(0, 0): centre_group or "dummy"}
    remaining = dict(counts)
    if centre_group:
        remaining[centre_group] -= 1

    def put(slot, first, second):
        plan[slot] = first
        plan[(-slot[0], -slot[1])] = second

    # the vpref diode innermost
    while remaining["XMPREF"] >= 2:
        put(pairs.pop(0), "XMPREF", "XMPREF")
        remaining["XMPREF"] -= 2

    # spares and the unpaired units at the corners
    for name in lonely:
        put(pairs.pop(), name, "dummy")
        remaining[name] -= 1
    spare_pairs = len(pairs) - sum(remaining[n] for n in DAC_GROUPS) // 2
    for _ in range(spare_pairs):
        put(pairs.pop(), "dummy", "dummy")

    # the rest interleaved by radius
    targets = {n: remaining[n] // 2 for n in DAC_GROUPS if remaining[n] >= 2}
    total = sum(targets.values())
    given = {n: 0 for n in targets}
    for index, slot in enumerate(pairs):
        share = lambda n: targets[n] * (index + 1) / total - given[n]
        name = max((n for n in targets if given[n] < targets[n]), key=lambda n: (share(n), targets[n]))
        given[name] += 1
        put(slot, name, name)

    # swap pairs while the worst step under a bowl gradient shrinks
    def cost():
        errors = dac_step_errors(plan, lambda r, c: (c * pitch_x) ** 2 + (r * pitch_y) ** 2)
        return (round(max(abs(e) for e in errors), 9), round(sum(e * e for e in errors), 9))

    best = cost()
    improved = True
    while improved:
        improved = False
        for i, first in enumerate(pairs):
            for second in pairs[i + 1:]:
                a, b = plan[first], plan[second]
                if a == b:
                    continue
                put(first, b, b)
                put(second, a, a)
                trial = cost()
                if trial < best:
                    best, improved = trial, True
                else:
                    put(first, a, a)
                    put(second, b, b)
    return plan, (rows, columns)


def dac_step_errors(plan, weight):
    group = {}
    for slot, name in plan.items():
        group[name] = group.get(name, 0.0) + weight(*slot)
    errors = []
    for code in range(2 ** DAC_BITS - 1):
        error = 0.0
        for bit in range(DAC_BITS):
            sign = ((code + 1) >> bit & 1) - (code >> bit & 1)
            error += sign * group.get("XMU%d" % bit, 0.0)
        errors.append(error)
    return errors


def dac_gradient_report(plan, pitch_x, pitch_y):
    """Worst code step error in LSB for a gradient of one unit current at the array's edge."""
    edge_x = max(abs(c) for r, c in plan) * pitch_x
    edge_y = max(abs(r) for r, c in plan) * pitch_y
    edge = max(edge_x, edge_y)
    weights = {
        "linear x": lambda r, c: c * pitch_x / edge,
        "linear y": lambda r, c: r * pitch_y / edge,
        "bowl": lambda r, c: ((c * pitch_x) ** 2 + (r * pitch_y) ** 2) / edge ** 2,
    }
    return {label: max(dac_step_errors(plan, weight), key=abs) for label, weight in weights.items()}


def dac_unit_array(layout, cache, devices, ntap_h, rail_gap):
    unit = devices["XMU0"]
    unit_fw = unit["w"] / unit["ng"]
    counts = {}
    for name in DAC_GROUPS:
        device = devices[name]
        if abs(device["l"] - unit["l"]) > 1e-6 or abs(device["w"] / device["ng"] - unit_fw) > 1e-6:
            raise RuntimeError("%s is not made of XMU0 units" % name)
        count = device["w"] / unit["w"]
        if abs(count - round(count)) > 1e-6:
            raise RuntimeError("%s is not a whole number of units" % name)
        counts[name] = int(round(count))
    n_bottom, n_top = dac_tap_metal(layout, cache, "ntap1", ntap_h)
    probe = dac_pcell(layout, cache, "pmos", {"model": unit["model"], "w": dac_um_text(unit["w"]),
                                              "l": dac_um_text(unit["l"]), "ng": str(unit["ng"])})
    unit_width = max(b[2] for b in dac_shape_boxes(layout, probe, "activ"))
    pitch_x = dac_snap(unit_width + DAC_UNIT_GAP_X)
    pitch_y = dac_snap(max(unit_fw + rail_gap + ntap_h + 0.07 + 0.62,
                           unit_fw + rail_gap + ntap_h - n_top + 0.25 + 0.57))
    plan, shape = dac_array_plan(counts, pitch_x, pitch_y)
    return {"unit": unit, "unit_fw": unit_fw, "counts": counts, "pitch_x": pitch_x, "pitch_y": pitch_y,
            "plan": plan, "shape": shape, "n_bottom": n_bottom}


# the cell

def draw_bias_dac(layout, netlist=DAC_NETLIST):
    ports, devices = dac_read_netlist(netlist)
    cell = layout.create_cell("bias_dac")
    cache = {}
    ntap_h = ptap_h = 0.6
    rail_gap = 0.48
    array = dac_unit_array(layout, cache, devices, ntap_h, rail_gap)
    unit, unit_fw, plan = array["unit"], array["unit_fw"], array["plan"]
    pitch_x, pitch_y, n_bottom = array["pitch_x"], array["pitch_y"], array["n_bottom"]
    rows, columns = array["shape"][0] + 2, array["shape"][1] + 2

    # switch groups left and right of the centre lane, each inverter under the first finger it drives
    sw_gap = 0.6
    inverter_n, inverter_p = devices["XMI0AN"], devices["XMI0AP"]
    inverter_cell = dac_pcell(layout, cache, "pmos", {"model": inverter_p["model"], "w": dac_um_text(inverter_p["w"]),
                                                      "l": dac_um_text(inverter_p["l"]), "ng": "1"})
    inverter_strips = [b for b in dac_shape_boxes(layout, inverter_cell, "metal1") if b[1] == 0]
    inverter_out = (inverter_strips[-1][0] + inverter_strips[-1][2]) / 2
    switch_first = 0.34 + devices["XMON0"]["l"] / 2
    inverter_shift = max(0.0, inverter_out - switch_first)
    for bit in range(DAC_BITS):
        for stage in "AB":
            for kind, reference in [("N", inverter_n), ("P", inverter_p)]:
                device = devices["XMI%d%s%s" % (bit, stage, kind)]
                if device["ng"] != 1 or abs(device["w"] - reference["w"]) > 1e-6 or abs(device["l"] - reference["l"]) > 1e-6:
                    raise RuntimeError("inverters must share one size per type")
        for name in ["XMON%d" % bit, "XMDUMP%d" % bit]:
            device = devices[name]
            if abs(device["w"] / device["ng"] - devices["XMON0"]["w"] / devices["XMON0"]["ng"]) > 1e-6 \
                    or abs(device["l"] - devices["XMON0"]["l"]) > 1e-6:
                raise RuntimeError("%s: switch fingers must share one size" % name)
    group_width = {}
    for bit in range(DAC_BITS):
        on, dump = devices["XMON%d" % bit], devices["XMDUMP%d" % bit]
        probe_on = dac_pcell(layout, cache, "pmos", {"model": on["model"], "w": dac_um_text(on["w"]),
                                                     "l": dac_um_text(on["l"]), "ng": str(on["ng"])})
        probe_dump = dac_pcell(layout, cache, "pmos", {"model": dump["model"], "w": dac_um_text(dump["w"]),
                                                       "l": dac_um_text(dump["l"]), "ng": str(dump["ng"])})
        on_width = max(b[2] for b in dac_shape_boxes(layout, probe_on, "activ"))
        dump_width = max(b[2] for b in dac_shape_boxes(layout, probe_dump, "activ"))
        group_width[bit] = (on_width, dump_width, max(on_width + sw_gap + dump_width, 3.2) + inverter_shift)
    left, right, left_width, right_width = [], [], 0.0, 0.0
    for bit in sorted(range(DAC_BITS), key=lambda b: -group_width[b][2]):
        if left_width <= right_width:
            left.append(bit)
            left_width += group_width[bit][2] + 1.5
        else:
            right.append(bit)
            right_width += group_width[bit][2] + 1.5
    lane = 3.5
    array_width = columns * pitch_x - DAC_UNIT_GAP_X
    margin = 2.0 + max(0.0, lane + max(left_width, right_width) - array_width / 2)
    x0 = DAC_SPINE + margin
    x_centre = dac_snap(x0 + array_width / 2)
    width = x0 + array_width + margin + DAC_SPINE
    band_x1 = min(x0, x_centre - lane - left_width + 1.5)
    band_x2 = max(x0 + array_width, x_centre + lane + right_width - 1.5)
    group_x = {}
    cursor = x_centre - lane
    for bit in sorted(left, key=lambda b: group_width[b][2]):
        cursor -= group_width[bit][2]
        group_x[bit] = cursor + inverter_shift
        cursor -= 1.5
    cursor = x_centre + lane
    for bit in sorted(right, key=lambda b: group_width[b][2]):
        group_x[bit] = cursor + inverter_shift
        cursor += group_width[bit][2] + 1.5

    x_vbias, x_vpref, x_iref = x_centre, x_centre + 1.8, x_centre - 1.8

    # iref mirror block, bottom up, with a ptap rail over each row
    y = DAC_LANDING + 1.2
    ref, inp, diode = devices["XMREF"], devices["XMIN"], devices["XMDIODE"]
    pieces = 8 if ref["ng"] >= 8 else ref["ng"]
    piece_ng = [ref["ng"] // pieces + (1 if i < ref["ng"] % pieces else 0) for i in range(pieces)]
    block = [[None] * 3 for _ in range(3)]
    order = [(0, 0), (2, 2), (0, 2), (2, 0), (0, 1), (2, 1), (1, 0), (1, 2)]
    for (r, c), ng in zip(order, piece_ng):
        block[r][c] = ("XMREF", ng)
    block[1][1] = ("XMIN", inp["ng"])
    slot_width = max((ng - 1) * (ref["l"] + 0.38) + ref["l"] + 0.68 for ng in piece_ng) + 0.8
    rail_x1, rail_x2 = band_x1 - 1.0, width - DAC_SPINE
    rails_p = []
    mirror_rows = []
    for r in range(3):
        origin = y + 0.62
        row = []
        for c in range(3):
            name, ng = block[r][c]
            device = devices[name]
            fw = device["w"] / device["ng"]
            span = (ng - 1) * (device["l"] + 0.38) + device["l"] + 0.68
            x = x_centre + (c - 1) * slot_width - span / 2
            row.append((name, DacMos(cell, cache, device["model"], fw, device["l"], ng, x, origin)))
        mirror_rows.append(row)
        fw = max(d.w for _, d in row)
        rail_y = origin + fw + 0.35
        rails_p.append(dac_tap(cell, cache, "ptap1", rail_x1 + 0.5, rail_x2 - 0.5, rail_y, ptap_h))
        y = max(rail_y + ptap_h + 0.07, rails_p[-1][1] + 0.25 + 0.57 - 0.62)
    rail_a = rails_p[-1]
    rail_a_top = rail_y + ptap_h

    # mirror block wiring
    for index, row in enumerate(mirror_rows):
        straps = [d.strap for _, d in row]
        y_strap = row[0][1].strap_y()
        dac_box(cell, "metal1", min(s.left for s in straps), y_strap - 0.13, max(s.right for s in straps), y_strap + 0.13)
        dac_via1(cell, x_iref, y_strap, pad1=0.0, pad2=0.4)
        dac_via2(cell, x_iref, y_strap, pad3=0.4)
        fw = row[0][1].w
        y_vpref, y_iref = row[0][1].y + fw * 0.3, row[0][1].y + fw * 0.7
        ref_drains = [s for name, d in row if name == "XMREF" for s in d.drains()]
        for name, d in row:
            d.extend_strips(d.sources(), rails_p[index][0] + 0.2)
            d.connect_strips(d.drains(), y_iref if name == "XMIN" else y_vpref)
        dac_box(cell, "metal2", min(s.left for s in ref_drains) - 0.2, y_vpref - 0.14,
                max(s.right for s in ref_drains) + 0.2, y_vpref + 0.14)
        dac_via2(cell, x_vpref, y_vpref)
        for name, d in row:
            if name == "XMIN":
                drains = d.drains()
                dac_box(cell, "metal2", min(drains[0].left - 0.2, x_iref - 0.3), y_iref - 0.14,
                        drains[-1].right + 0.2, y_iref + 0.14)
                dac_via2(cell, x_iref, y_iref)

    # inverters
    gap = 0.9
    yn = rail_a_top + 0.35
    yp = yn + inverter_n["w"] + gap
    mid = (yn + inverter_n["w"] + yp) / 2
    inv_rail_y = yp + inverter_p["w"] + rail_gap
    inv_rail = dac_tap(cell, cache, "ntap1", band_x1 - 0.5, band_x2 + 0.5, inv_rail_y, ntap_h)
    ys = max(inv_rail_y + ntap_h + 0.07 + 0.62, inv_rail[1] + 0.25 + 0.57, inv_rail_y + ntap_h + 0.48)

    switches = {}
    code_x = {}
    inv_x = []
    sw_fw = devices["XMON0"]["w"] / devices["XMON0"]["ng"]
    comb_bottom = ys + sw_fw + 0.3
    comb_top = comb_bottom + 1.1
    y_vss_track, y_vbias_track = comb_bottom + 0.3, comb_bottom + 0.8
    y_bit_track = ys + sw_fw / 2
    for bit in range(DAC_BITS):
        on_name, dump_name = "XMON%d" % bit, "XMDUMP%d" % bit
        on, dump = devices[on_name], devices[dump_name]
        x_on = group_x[bit]
        x_dump = x_on + group_width[bit][0] + sw_gap
        on_mos = DacMos(cell, cache, on["model"], on["w"] / on["ng"], on["l"], on["ng"], x_on, ys)
        dump_mos = DacMos(cell, cache, dump["model"], dump["w"] / dump["ng"], dump["l"], dump["ng"], x_dump, ys)
        switches[bit] = (on_mos, dump_mos)

        # drains on the bit track, sources on their combs
        for mos, y_track in [(on_mos, y_vbias_track), (dump_mos, y_vss_track)]:
            mos.connect_strips(mos.drains(), y_bit_track)
            mos.extend_strips(mos.sources(), comb_bottom + 0.2)
            dac_box(cell, "metal1", mos.strips[0].left, comb_bottom, mos.strips[-1].right, comb_top)
            dac_via_row(cell, "via1", mos.strips[0].left + 0.1, mos.strips[-1].right - 0.1, y_track)
        dac_box(cell, "metal2", on_mos.strips[1].left - 0.2, y_bit_track - 0.14,
                dump_mos.strips[-1].right + 0.2, y_bit_track + 0.14)

        # inverter pair under the first fingers
        pair = []
        for stage, x_inv in [("A", on_mos.centres()[0] - inverter_out), ("B", dump_mos.centres()[0] - inverter_out)]:
            n_dev, p_dev = devices["XMI%d%sN" % (bit, stage)], devices["XMI%d%sP" % (bit, stage)]
            n_mos = DacMos(cell, cache, n_dev["model"], n_dev["w"] / n_dev["ng"], n_dev["l"], n_dev["ng"], x_inv, yn, False)
            p_mos = DacMos(cell, cache, p_dev["model"], p_dev["w"] / p_dev["ng"], p_dev["l"], p_dev["ng"], x_inv, yp, False)
            inv_x.append(x_inv)
            inv_width = p_mos.active.width()
            finger = p_mos.fingers[0]
            dac_box(cell, "poly", finger.left, n_mos.fingers[0].top - 0.05, finger.right, finger.bottom + 0.05)
            dac_box(cell, "poly", x_inv + 0.02, mid - 0.15, finger.right, mid + 0.15)
            dac_square(cell, "cont", x_inv + 0.17, mid, 0.16)
            dac_box(cell, "metal1", x_inv + 0.01, mid - 0.16, x_inv + 0.33, mid + 0.16)
            n_mos.extend_strips(n_mos.sources(), rail_a[1] - 0.2)
            p_mos.extend_strips(p_mos.sources(), inv_rail[0] + 0.2)
            out_n, out_p = n_mos.drains()[0], p_mos.drains()[0]
            dac_box(cell, "metal1", out_p.left, out_n.bottom, out_p.right, out_p.top)
            pair.append((x_inv, out_p))
        (x_a, out_a), (x_b, out_b) = pair
        dac_box(cell, "metal1", out_a.right - 0.05, mid - 0.13, x_b + 0.1, mid + 0.13)

        # outputs up to the switch gates
        for out, mos in [(out_a, on_mos), (out_b, dump_mos)]:
            x_out = out.center().x
            y_out = out.top - 0.3
            dac_via1(cell, x_out, y_out, pad1=0.0)
            dac_box(cell, "metal1", out.left - 0.025, y_out - 0.145, out.right + 0.025, y_out + 0.145)
            dac_box(cell, "metal2", x_out - 0.14, y_out - 0.145, x_out + 0.14, mos.strap_y() + 0.145)
            dac_via1(cell, x_out, mos.strap_y(), pad1=0.0)

        # input from below
        code_x[bit] = x_a + 0.17
        dac_via1(cell, x_a + 0.17, mid, pad1=0.0, pad2=0.4)
        dac_via2(cell, x_a + 0.17, mid, pad3=0.4)

    # vbias and vss tracks of the switches
    all_sw = [m for pair in switches.values() for m in pair]
    sw_left = min(m.strips[0].left for m in all_sw)
    sw_right = max(m.strips[-1].right for m in all_sw)
    dac_box(cell, "psd", sw_left - 0.25, ys - 0.3, sw_right + 0.25, ys + sw_fw + 0.3)
    dac_box(cell, "psd", min(inv_x) - 0.18, yp - 0.3, max(inv_x) + inv_width + 0.18, yp + inverter_p["w"] + 0.3)
    dac_box(cell, "metal2", sw_left - 0.2, y_vbias_track - 0.14, sw_right + 0.2, y_vbias_track + 0.14)
    dac_box(cell, "metal2", sw_left - 0.2, y_vss_track - 0.14, width - DAC_SPINE / 2, y_vss_track + 0.14)
    dac_via_row(cell, "via2", x_vbias - 0.3, x_vbias + 0.3, y_vbias_track)

    # mirror diode in the substrate strip under the array's n-well
    sw_well_top = ys + sw_fw + 0.41
    diode_fw = diode["w"] / diode["ng"]
    diode_span = (diode["ng"] - 1) * (diode["l"] + 0.38) + diode["l"] + 0.68
    diode_origin = max(comb_top + 0.25 + 0.57, sw_well_top + 0.31)
    diode_mos = DacMos(cell, cache, diode["model"], diode_fw, diode["l"], diode["ng"],
                       x_centre - diode_span / 2, diode_origin)
    rail_y = diode_origin + diode_fw + 0.35
    rail_d = dac_tap(cell, cache, "ptap1", rail_x1 + 0.5, rail_x2 - 0.5, rail_y, ptap_h)
    rails_p.append(rail_d)
    diode_mos.extend_strips(diode_mos.sources(), rail_d[0] + 0.2)
    y_diode = diode_mos.y + diode_fw / 2
    diode_mos.connect_strips(diode_mos.drains(), y_diode)
    drains = diode_mos.drains()
    dac_box(cell, "metal2", drains[0].left - 0.2, y_diode - 0.14, drains[-1].right + 0.2, y_diode + 0.14)
    dac_box(cell, "metal2", x_vbias - 0.3, diode_mos.strap_y() - 0.2, x_vbias + 0.3, y_diode)
    dac_via1(cell, x_vbias, diode_mos.strap_y(), pad1=0.0)
    dac_via_row(cell, "via2", x_vbias - 0.3, x_vbias + 0.3, y_diode)

    # unit array; the bottom rail's buried layer keeps 0.5 um from the substrate tie
    rail_bottom_y = dac_snap(rail_y + ptap_h + 0.5 + 0.24 + 0.06)
    bottom_rail = dac_tap(cell, cache, "ntap1", x0 - 0.5, x0 + array_width + 0.5, rail_bottom_y, ntap_h)
    row0 = dac_snap(max(rail_bottom_y + ntap_h + 0.07 + 0.62, bottom_rail[1] + 0.25 + 0.57,
                        rail_bottom_y + ntap_h + 0.18 + 0.3))
    nets = {"XMPREF": "vpref", "XMFIX": "vbias"}
    for bit in range(DAC_BITS):
        nets["XMU%d" % bit] = "unit_bit%d" % bit
    track_nets = ["vpref", "vbias"] + ["unit_bit%d" % bit for bit in range(DAC_BITS)]
    track_step = (unit_fw - 0.6) / max(1, len(track_nets) - 1)
    if track_step < 0.5:
        raise RuntimeError("unit too narrow for %d drain tracks" % len(track_nets))
    track_y = {net: 0.3 + i * track_step for i, net in enumerate(track_nets)}
    half_rows, half_columns = (rows - 3) // 2, (columns - 3) // 2
    rails = [bottom_rail]
    used = {}
    for row in range(rows):
        origin = row0 + row * pitch_y
        rail_y = origin + unit_fw + rail_gap
        rails.append(dac_tap(cell, cache, "ntap1", x0 - 0.5, x0 + array_width + 0.5, rail_y, ntap_h))
        dac_box(cell, "psd", x0 - 0.18, origin - 0.3, x0 + array_width + 0.18, origin + unit_fw + 0.3)
        inner = []
        for column in range(columns):
            x = x0 + column * pitch_x
            slot = (row - 1 - half_rows, column - 1 - half_columns)
            group = plan.get(slot, "dummy") if 0 < row < rows - 1 and 0 < column < columns - 1 else "dummy"
            mos = DacMos(cell, cache, unit["model"], unit_fw, unit["l"], unit["ng"], x, origin)
            if group == "dummy":
                mos.extend_strips(mos.strips, rails[-1][0] + 0.2)
                dac_box(cell, "metal1", mos.strap.left, rails[-2][1] - 0.2, mos.strap.left + 0.4, mos.strap.top)
                continue
            mos.extend_strips(mos.sources(), rails[-1][0] + 0.2)
            net = nets[group]
            used.setdefault(row, set()).add(net)
            mos.connect_strips(mos.drains(), origin + track_y[net])
            inner.append(mos)
        if inner:
            # gates joined on Metal2, so that a spare unit's own gate strap can stay on vdd
            y_gate = inner[0].strap_y()
            dac_box(cell, "metal2", x0, y_gate - 0.14, x0 + array_width, y_gate + 0.14)
            for mos in inner:
                dac_via1(cell, mos.active.center().x, y_gate, pad1=0.0)
            dac_via2(cell, x_vpref, y_gate)
            for net in used.get(row, ()):
                dac_box(cell, "metal2", DAC_SPINE + 0.5, origin + track_y[net] - 0.14, width - DAC_SPINE - 0.5,
                        origin + track_y[net] + 0.14)
    top_rail = rails[-1]
    height = dac_snap(top_rail[1] + ntap_h + 1.0)

    # M3 buses
    bus_x = {"vbias": x_vbias, "vpref": x_vpref}
    bus_width = {"vbias": 1.6, "vpref": 1.0}
    for bit in range(DAC_BITS):
        on_mos, dump_mos = switches[bit]
        bus_x["unit_bit%d" % bit] = (on_mos.strips[1].left + dump_mos.strips[-1].right) / 2
        bus_width["unit_bit%d" % bit] = 1.0
    array_top = row0 + (rows - 1) * pitch_y + unit_fw
    for net, x in bus_x.items():
        half_width = bus_width[net] / 2
        bottom = y_bit_track - 0.3 if net.startswith("unit_bit") else DAC_LANDING - 0.3
        dac_box(cell, "metal3", x - half_width, bottom, x + half_width, array_top)
        for row in range(rows):
            if net in used.get(row, ()):
                dac_via_row(cell, "via2", x - half_width + 0.1, x + half_width - 0.1, row0 + row * pitch_y + track_y[net])
        if net.startswith("unit_bit"):
            dac_via_row(cell, "via2", x - half_width + 0.1, x + half_width - 0.1, y_bit_track)

    # lines from the pins
    for net, x in [("iref", x_iref)] + [("code%d" % bit, code_x[bit]) for bit in range(DAC_BITS)]:
        top = mirror_rows[-1][0][1].strap_y() + 0.2 if net == "iref" else mid + 0.2
        dac_box(cell, "metal3", x - 0.3, DAC_LANDING - 0.3, x + 0.3, top)

    # supply spines
    dac_box(cell, "metal1", 0, 0, DAC_SPINE, height)
    dac_box(cell, "metal2", 0, 0, DAC_SPINE, height)
    dac_via_grid(cell, "via1", 0.3, DAC_PIN_HEIGHT + 0.5, DAC_SPINE - 0.3, height - 0.3)
    dac_box(cell, "metal1", width - DAC_SPINE, 0, width, height)
    dac_box(cell, "metal2", width - DAC_SPINE, 0, width, height)
    dac_via_grid(cell, "via1", width - DAC_SPINE + 0.3, DAC_PIN_HEIGHT + 0.5, width - 0.3, height - 0.3)
    for bottom, top in rails + [inv_rail]:
        dac_box(cell, "metal1", DAC_SPINE - 0.1, bottom, x0 + 1.5, top)
    for bottom, top in rails_p:
        dac_box(cell, "metal1", rail_x2 - 2.5, bottom, width - DAC_SPINE + 0.1, top)

    # n-well over the PMOS rows
    dac_box(cell, "nwell", band_x1 - 1.0, yp - 0.4, band_x2 + 1.0, sw_well_top)
    dac_box(cell, "nwell", x0 - 1.0, rail_bottom_y - 0.24, x0 + array_width + 1.0, top_rail[1] + ntap_h + 0.5)

    # pins
    pins = {}
    metal2 = DAC_LAYERS["metal2"]
    pins["vdd"] = (metal2, pya.DBox(0, 0, DAC_SPINE, DAC_PIN_HEIGHT))
    pins["vss"] = (metal2, pya.DBox(width - DAC_SPINE, 0, width, DAC_PIN_HEIGHT))
    pin_x = {"iref": x_iref, "vbias": x_vbias, "vpref": x_vpref}
    for bit in range(DAC_BITS):
        pin_x["code%d" % bit] = code_x[bit]
    for net, x in pin_x.items():
        box = dac_box(cell, "metal2", x - DAC_PIN_WIDTH / 2, 0, x + DAC_PIN_WIDTH / 2, DAC_LANDING + 0.25)
        dac_via_row(cell, "via2", x - 0.2, x + 0.2, DAC_LANDING)
        pins[net] = (metal2, pya.DBox(box.left, 0, box.right, DAC_PIN_HEIGHT))
    missing = set(ports) - set(pins)
    if missing:
        raise RuntimeError("ports without a pin: %s" % " ".join(sorted(missing)))

    # drop the probe variants that were only measured
    for pcell in cache.values():
        if pcell.parent_cells() == 0:
            layout.delete_cell(pcell.cell_index())
    return cell, pins


def draw_part(layout, draw):
    cell, pins = draw(layout)
    return cell, {name: (layer_of(layer), where) for name, (layer, where) in pins.items()}


# core floorplan, in um from the south west corner
PIN_DEPTH = 1.0
VDD_BAND = (0.8, 3.2)
VBIAS_LINE = (4.0, 4.8)
VPREF_LINE = (5.4, 6.2)
CELL_Y = 7.2
VSS_TOP = 11.2
PART_Y = 11.2
RF_WIDTH = 2.0
ROUTE = 1.2
NORTH_BAND = 5.0
VSS_STRAP = 6.0
EDGE = 2.0
BLOCK_GAP = 2.0


class Core:
    """The top cell lawmix_core, drawn from the south west corner eastwards.

    Every part pin sits on the south edge of its part and is carried straight down on
    Metal3, so the south edge holds the control pins in the parts' own order. Below the
    parts run the vdd band (TopMetal1), the vbias and vpref lines (Metal5) and, over all
    of them, the vss band on TopMetal2. vdd comes down the east edge on TopMetal2 and
    along the north edge to the IF terminations."""

    def __init__(self, layout):
        self.layout = layout
        self.devices = read_subckt("lawmix_core")
        self.top = layout.create_cell("lawmix_core")
        self.pins = {}
        self.spans = {}
        self.mixer, self.mixer_pins = draw_mixer_cell(layout)
        self.replica, self.replica_pins = draw_part(layout, draw_replica)
        self.dac, self.dac_pins = draw_part(layout, draw_bias_dac)
        self.mixer_box = self.mixer.dbbox()
        self.replica_box = self.replica.dbbox() if self.replica else pya.DBox(0, 0, 80, 130)
        self.dac_box = self.dac.dbbox() if self.dac else pya.DBox(0, 0, 70, 80)

    def size(self, name):
        return size_of(self.devices[name])

    def pin(self, name, layer, x1, x2, y):
        self.pins[name] = (layer, pya.DBox(x1, y, x2, y + PIN_DEPTH))

    def draw(self):
        self.west_block()
        self.floorplan()
        for tap, x in (("1", self.cell1_x), ("2", self.cell2_x)):
            self.mixer_tap(tap, x)
        for origin, part, pins in ((self.replica_x, self.replica_box, self.replica_pins),
                                   (self.dac_x, self.dac_box, self.dac_pins)):
            self.part_pins(origin, part, pins)
        self.east_block()
        self.supplies()
        self.terminations()
        for name, (layer, where) in self.pins.items():
            label(self.top, layer, name, where.center().x, where.center().y)
        return self.top

    def west_block(self):
        """DC blocks in three columns of two squares: lo_p, lo_n and rf_in."""
        top = self.top
        block = max(self.size(f"XCdc_{name}_{half}")[0] for name in ("lo_ap", "lo_an", "rf_a") for half in "ab")
        pitch = block + 1.2 + BLOCK_GAP
        self.columns = {}
        for index, name in enumerate(("lo_ap", "lo_an", "rf_a")):
            x = EDGE + 0.6 + index * pitch
            pair = [cmim_at(top, *self.size(f"XCdc_{name}_{half}"), x, VSS_TOP + 4.0 + row * pitch)
                    for row, half in enumerate("ab")]
            mims = [mim for mim, _ in pair]
            plates = [plate for _, plate in pair]
            box(top, M5, x - 0.6, mims[0].top, x + min(m.width() for m in mims) + 0.6, mims[1].bottom)
            box(top, TM1, plates[0].left, plates[0].top - 1.0, min(p.right for p in plates), plates[1].bottom + 1.0)
            self.columns[name] = mims

        # input sides to the south edge on Metal5, tap sides on TopMetal1
        for name, port in (("lo_ap", "lo_p"), ("lo_an", "lo_n"), ("rf_a", "rf_in")):
            mim = self.columns[name][0]
            box(top, M5, mim.left, 0, mim.left + 12.0, mim.bottom)
            self.pin(port, M5, mim.left, mim.left + 12.0, 0)
        mim = self.columns["rf_a"][0]
        box(top, TM1, mim.right - 12.0, 0, mim.right - 1.0, mim.bottom + 1.0)
        self.pin("rf_a", TM1, mim.right - 12.0, mim.right - 1.0, 0)

    def floorplan(self):
        """Mixer cells either side of the replica, the DAC east of them."""
        self.half = self.mixer_box.width() / 2
        self.lane = self.half + 6.0
        self.cell1_x = self.columns["rf_a"][0].right + 4.6 + self.lane
        self.replica_x = self.cell1_x + self.lane + 4.0 - self.replica_box.left
        self.cell2_x = self.replica_x + self.replica_box.right + 4.0 + self.lane
        self.dac_x = self.cell2_x + self.lane + 4.0 - self.dac_box.left
        self.east_x = self.dac_x + self.dac_box.right + 6.0
        self.cell_y = CELL_Y - self.mixer_box.bottom

        for x in (self.cell1_x, self.cell2_x):
            place(self.top, self.mixer, x, self.cell_y)
        if self.replica:
            place(self.top, self.replica, self.replica_x, PART_Y - self.replica_box.bottom)
        if self.dac:
            place(self.top, self.dac, self.dac_x, PART_Y - self.dac_box.bottom)

        west_top = self.columns["lo_ap"][1].top + 0.6
        self.height = max(west_top + 14.0, PART_Y + self.replica_box.height() + 8.0,
                          PART_Y + self.dac_box.height() + 40.0)
        self.north_band = (self.height - NORTH_BAND - 1.0, self.height - 1.0)

    def mixer_tap(self, tap, x):
        """RF line and padding, vss stacks, LO and IF routes with their padding."""
        top = self.top
        y0 = self.cell_y
        _, rf_pin = self.mixer_pins["rf"]
        _, vss_west = self.mixer_pins["vss"]
        _, vss_east = self.mixer_pins["vss_east"]
        rf_pad, _ = self.size(f"XCpad_rf_{tap}")
        lo_pad = max(self.size(f"XCpad_lo_{tap}{side}")[0] for side in "pn")
        if_pad = max(self.size(f"XCpad_if_{tap}{side}")[0] for side in "pn")

        box(top, M4, x - RF_WIDTH / 2, 0, x + RF_WIDTH / 2, y0 + rf_pin.top)
        self.pin(f"rf_{tap}", M4, x - RF_WIDTH / 2, x + RF_WIDTH / 2, 0)

        # The RF padding sits over the west tail. Its bottom plate also carries tail
        # current from the source straps under it to the vss stack beside it.
        mim, plate = cmim_at(top, rf_pad, rf_pad, snap(x - 4.1 - rf_pad), y0 + 1.2)
        via_array(top, M4, mim.left - 0.55, y0 + 0.65, mim.right + 0.55, y0 + vss_west.top - 0.05)
        for strap in self.mixer_pins["source_straps"][1]:
            left, right = max(x + strap.left, mim.left - 0.6), min(x + strap.right, mim.right + 0.6)
            if right - left > 0.4:
                via_array(top, M4, left + 0.05, y0 + vss_west.top + 0.3, right - 0.05,
                          min(y0 + strap.top, mim.top + 0.6) - 0.05)
        bridge = snap(plate.center().y - 1.0)
        box(top, TM1, mim.right - 2.0, bridge, x + 1.3, bridge + 2.0)
        via_stack(top, M4, TM1, x - 1.3, bridge, x + 1.3, bridge + 2.0)

        via_stack(top, M4, TM2, x + vss_west.left + 0.3, y0 + vss_west.bottom, mim.left - 2.0, y0 + vss_west.top)
        via_stack(top, M4, TM2, x + 3.0, y0 + vss_east.bottom, x + vss_east.right - 0.3, y0 + vss_east.top)

        # LO padding in the first row above the cell, IF padding in the second, both
        # hung from vss on TopMetal2 that comes up over the east half of the cell
        cell_top = y0 + self.mixer_box.top
        lo_y = max(cell_top, mim.top + 0.6) + PAD_BELOW + 1.0
        if_y = lo_y + lo_pad + PAD_ABOVE + 1.7 + PAD_BELOW
        box(top, TM2, x + 4.0, VSS_TOP - 1.0, x + self.half, lo_y - PAD_BELOW + 0.1)
        box(top, TM2, x - self.lane + 1.0, lo_y - PAD_BELOW, x + self.lane - 1.0, if_y - 1.4)
        for name, port, pad_y in (("lop", f"lo_{tap}p", lo_y), ("ifp", f"if_{tap}p", if_y),
                                  ("ifn", f"if_{tap}n", if_y), ("lon", f"lo_{tap}n", lo_y)):
            _, where = self.mixer_pins[name]
            route = x + where.center().x
            via_stack(top, M3, M4, route - ROUTE / 2, y0 + where.bottom, route + ROUTE / 2, y0 + where.top)
            box(top, M4, route - ROUTE / 2, y0 + where.bottom, route + ROUTE / 2, self.height)
            tap_pad(top, self.size(f"XCpad_{port}")[0], route, pad_y)
            self.pin(port, M4, route - ROUTE / 2, route + ROUTE / 2, self.height - PIN_DEPTH)

    def part_pins(self, origin, part, pins):
        """Signals straight down to the south edge, supplies and bias to their bands."""
        top = self.top
        lines = {"vbias": VBIAS_LINE, "vpref": VPREF_LINE}
        for name, (layer, where) in pins.items():
            x1, x2 = origin + where.left, origin + where.right
            y1, y2 = PART_Y + where.bottom, PART_Y + where.top
            if name == "vss_column":
                # TopMetal2 from the band down onto the pair. Metal5 keeps to the column's
                # footprint, off the gate columns beside it.
                middle = (x1 + x2) / 2
                via_stack(top, M4, TM1, x1, y1, x2, y2)
                via_stack(top, TM1, TM2, middle - VSS_STRAP / 2, y1, middle + VSS_STRAP / 2, y2)
                box(top, TM2, middle - VSS_STRAP / 2, VSS_TOP - 1.0, middle + VSS_STRAP / 2, y2)
                continue
            if layer != M2 or where.bottom > part.bottom + 0.01:
                print(f"lawmix_core: warning: pin {name} is not on Metal2 at its part's south edge; left open")
                continue
            via_array(top, M2, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
            if name == "vss":
                box(top, M3, x1, VSS_TOP - 2.2, x2, y2)
                via_stack(top, M3, TM2, x1, VSS_TOP - 2.2, x2, VSS_TOP - 0.2)
            elif name == "vdd":
                box(top, M3, x1, VDD_BAND[0], x2, y2)
                via_stack(top, M3, TM1, x1, VDD_BAND[0], x2, VDD_BAND[1])
                self.spans.setdefault("vdd", []).extend([x1, x2])
            elif name in lines:
                low, high = lines[name]
                box(top, M3, x1, low, x2, y2)
                via_stack(top, M3, M5, x1, low, x2, high)
                self.spans.setdefault(name, []).extend([x1, x2])
            else:
                box(top, M3, x1, 0, x2, y2)
                self.pin(name, M3, x1, x2, 0)

    def east_block(self):
        """Riso up the east side of the DAC, the vrf caps beside it and Rt_rf under them."""
        top = self.top
        term_w, term_l = self.size("XRt_rf")
        riso_w, riso_l = self.size("XRiso")
        vrf_cap = max(self.size(f"XCvrf_{half}")[0] for half in "ab")

        riso = rppd_at(top, riso_w, riso_l, self.east_x, PART_Y + 3.0)
        bottom = head_stack(top, riso[0], M5, -1)
        box(top, M5, bottom.left, VBIAS_LINE[0], bottom.right, bottom.top)
        self.spans.setdefault("vbias", []).extend([bottom.left, bottom.right])
        for name, (low, high) in (("vbias", VBIAS_LINE), ("vpref", VPREF_LINE)):
            if self.spans.get(name):
                box(top, M5, min(self.spans[name]), low, max(self.spans[name]), high)

        caps_x = self.east_x + riso_w + 4.0
        pair = [cmim_at(top, *self.size(f"XCvrf_{half}"), caps_x + 0.6, VSS_TOP + 8.0 + row * (vrf_cap + 3.2))
                for row, half in enumerate("ab")]
        vrf = [mim for mim, _ in pair]
        plates = [plate for _, plate in pair]
        box(top, M5, caps_x, vrf[0].top, caps_x + min(m.width() for m in vrf) + 1.2, vrf[1].bottom)
        box(top, TM1, plates[0].left, plates[0].top - 1.0, min(p.right for p in plates), plates[1].bottom + 1.0)
        riso_top = head_stack(top, riso[1], TM1, 1)
        box(top, TM1, riso_top.left, riso_top.bottom, plates[1].left + 1.0, riso_top.top)
        box(top, TM1, plates[1].left, min(riso_top.bottom, plates[1].top - 2.0), plates[1].left + 2.0, plates[1].top)
        box(top, M5, caps_x, VSS_TOP - 2.4, caps_x + 14.0, vrf[0].bottom - 0.6)
        via_stack(top, M5, TM2, caps_x, VSS_TOP - 2.4, caps_x + 14.0, VSS_TOP - 0.2)

        rt_x = vrf[0].right - term_w - 2.0
        heads = rppd_at(top, term_w, term_l, rt_x, VSS_TOP + 2.6)
        up = head_stack(top, heads[1], TM1, 1)
        box(top, TM1, up.left, up.bottom, up.right, vrf[0].bottom + 2.0)
        down = head_stack(top, heads[0], M4, -1)
        rf_b = rt_x + term_w + 1.5
        box(top, M4, down.left, down.bottom, rf_b + RF_WIDTH / 2, down.top)
        box(top, M4, rf_b - RF_WIDTH / 2, 0, rf_b + RF_WIDTH / 2, down.top)
        self.pin("rf_b", M4, rf_b - RF_WIDTH / 2, rf_b + RF_WIDTH / 2, 0)
        self.width = caps_x + vrf_cap + 1.2 + 20.0

    def supplies(self):
        top = self.top
        vdd_x = self.width - 10.0
        box(top, TM2, 0, 0, vdd_x - 3.0, VSS_TOP)
        self.pin("vss", TM2, 0, vdd_x - 3.0, 0)
        box(top, TM2, vdd_x, 0, self.width - EDGE, self.north_band[1])
        box(top, TM2, EDGE, self.north_band[0], self.width - EDGE, self.north_band[1])
        self.pin("vdd", TM2, vdd_x, self.width - EDGE, 0)
        if self.spans.get("vdd"):
            box(top, TM1, min(self.spans["vdd"]), VDD_BAND[0], vdd_x + 6.0, VDD_BAND[1])
            via_stack(top, TM1, TM2, vdd_x + 0.5, VDD_BAND[0], vdd_x + 6.0, VDD_BAND[1])

    def termination(self, x, tap, device, supply):
        """A line termination under the north band, its tap routed up beside it."""
        top = self.top
        width, length = self.size(device)
        heads = rppd_at(top, width, length, x, self.north_band[0] - length - 1.33)
        area = head_stack(top, heads[1], TM2 if supply == "vdd" else M3, 1)
        low = head_stack(top, heads[0], M4, -1)
        route = x - 2.0
        box(top, M4, route - ROUTE / 2, low.bottom, low.right, low.bottom + 1.2)
        box(top, M4, route - ROUTE / 2, low.bottom, route + ROUTE / 2, self.height)
        self.pin(tap, M4, route - ROUTE / 2, route + ROUTE / 2, self.height - PIN_DEPTH)
        return area

    def terminations(self):
        top = self.top
        width = max(self.size(f"XRt_{name}")[0] for name in ("ifap", "ifan", "ifp", "ifn", "lobp", "lobn"))
        step = width + 4.0
        for index, tap in enumerate(("if_ap", "if_an")):
            self.termination(EDGE + 3.0 + index * step, tap, "XRt_" + tap.replace("_", ""), "vdd")
        for name in ("lo_ap", "lo_an"):
            mim = self.columns[name][1]
            box(top, TM1, mim.right - 14.0, mim.top - 1.0, mim.right - 1.0, self.height)
            self.pin(name, TM1, mim.right - 14.0, mim.right - 1.0, self.height - PIN_DEPTH)

        east = self.dac_x + 6.0
        for index, tap in enumerate(("if_p", "if_n")):
            self.termination(east + index * step, tap, "XRt_" + tap.replace("_", ""), "vdd")
        heads = [self.termination(east + index * step, tap, "XRt_" + tap.replace("_", ""), "vlocm")
                 for index, tap in ((2, "lo_bp"), (3, "lo_bn"))]
        vlocm = heads[1].right + 3.0
        box(top, M3, heads[0].left, heads[0].bottom, vlocm + ROUTE / 2, heads[0].top)
        box(top, M3, vlocm - ROUTE / 2, heads[0].bottom, vlocm + ROUTE / 2, self.height)
        self.pin("vlocm", M3, vlocm - ROUTE / 2, vlocm + ROUTE / 2, self.height - PIN_DEPTH)


def main(alone=None, path=None):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if alone == "mixer_cell":
        cell, pins = draw_mixer_cell(layout)
        for name, (layer, where) in pins.items():
            if name != "source_straps":
                label(cell, layer, name.replace("_east", ""), where.center().x, where.center().y)
    else:
        cell = Core(layout).draw()
    path = path or os.path.join(ROOT, "build", "gds", f"{cell.name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box_um = cell.dbbox()
    print(f"wrote {path}: {cell.name} {box_um.width():.1f} x {box_um.height():.1f} um")


# klayout -zz -rd alone=mixer_cell [-rd out=PATH] -r layout/lawmix_core.py draws the mixer cell by itself
if __name__ == "__main__":
    main(globals().get("alone"), globals().get("out"))
