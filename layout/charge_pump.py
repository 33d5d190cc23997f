# ==============================================================================
# charge_pump.py  layout of the replica-scaled gate charge pump
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------

DOWN_COPIES  = 15      # xmdn
UP_COPIES    = 16      # xmup
SLOT_GAP     = 0.40    # diffusion gap between neighbouring devices
M2_PITCH     = 0.60    # transistor channel tracks
M2_WIDTH     = 0.26
M3_PITCH     = 0.70    # logic channel tracks
M3_WIDTH     = 0.34
TRUNK_PITCH  = 0.90
TRUNK_WIDTH  = 0.40
SUPPLY_WIDTH = 1.00
RES_SEGMENTS = 4       # 4 x 40 um = 160 um
RES_PITCH    = 0.83


# ------------------------------------------------------------------------------
# Device slots
# ------------------------------------------------------------------------------

def fet(name, w, l, source, gate, drain):
    return {"name": name, "w": w, "l": l, "s": source, "g": gate, "d": drain}


def dummy(w, l):
    return {"name": "dummy", "w": w, "l": l, "s": None, "g": None, "d": None}


# units of each group spread evenly along one array
def interleave(groups):
    units = []
    for order, (count, make) in enumerate(groups):
        for k in range(count):
            units.append(((k + 0.5) / count, -count, order, k, make))
    units.sort(key=lambda unit: unit[:4])
    return [unit[4](unit[3]) for unit in units]


# transistor rows from the bottom up
def rows():
    switches = [
        fet("xsdn", 4, 0.15, "sdn", "dn_on", "vg"),
        fet("xsdn_dump", 4, 0.15, "sdn", "dn_off", "vin"),
        fet("xsdn_st", 4, 0.15, "vss", "start", "st_src"),
        fet("xmnref_off", 1, 0.15, "vss", "en_b", "nref"),
        fet("xmnnb_off", 1, 0.15, "vss", "en_b", "nbias"),
        fet("xmn1_off", 1, 0.15, "vss", "en_b", "rep"),
    ]

    # down array round its ndn diode
    down = [dummy(1, 0.5)] + interleave([
        (DOWN_COPIES, lambda k: fet("xmdn", 1, 0.5, "vss", "ndn", "sdn")),
        (1, lambda k: fet("xmn3", 1, 0.5, "vss", "ndn", "ndn")),
        (1, lambda k: fet("xmsubd", 1, 0.5, "vss", "xdn", "ndn")),
    ]) + [dummy(1, 0.5)]

    # gain of ten round the replica diode, then the limit units
    gain = [dummy(1, 0.5)] + interleave([
        (10, lambda k: fet("xmn2", 1, 0.5, "vss", "rep", "lim")),
        (1, lambda k: fet("xmn1", 1, 0.5, "vss", "rep", "rep")),
    ]) + [dummy(1, 0.5), dummy(1, 0.5)] + [
        fet("xmexd", 1, 0.5, "vss", "xdn", "xdn"),
        fet("xmexu", 1, 0.5, "vss", "xup", "xup"),
        fet("xmsubu", 1, 0.5, "vss", "xup", "yup"),
        fet("xmnup", 1, 0.5, "vss", "yup", "yup"),
        fet("xmnmid", 1, 0.5, "vss", "yup", "mid"),
    ] + [dummy(1, 0.5)]

    boost = [dummy(4, 1)] + [fet("xmdn_st", 4, 1, "st_src", "nref", "sdn") for k in range(10)] + [dummy(4, 1)] + [
        dummy(1, 1),
        fet("xmnnb", 1, 1, "vss", "nbias", "nbias"),
        fet("xmdn_fl", 1, 1, "vss", "nbias", "sdn"),
        dummy(1, 1),
    ]

    # nref diode with its limit and cascode copies
    reference = [dummy(1, 1)] + interleave([
        (16, lambda k: fet("xmcas", 1, 1, "lim", "nref", "pa")),
        (4, lambda k: fet("xmnref", 1, 1, "vss", "nref", "nref")),
        (4, lambda k: fet("xmlimd", 1, 1, "vss", "nref", "xdn")),
        (3, lambda k: fet("xmlimu", 1, 1, "vss", "nref", "xup")),
        (1, lambda k: fet("xmnpb", 1, 1, "vss", "nref", "pbias")),
    ]) + [dummy(1, 1)]

    # pbias array, then the replica beside its cascode and the switches
    bias = [dummy(2, 1)] + interleave([
        (3, lambda k: fet("xmpkick", 2, 1, "vin", "pbias", "kick")),
        (1, lambda k: fet("xmppb", 2, 1, "vin", "pbias", "pbias")),
        (1, lambda k: fet("xmpnb", 2, 1, "vin", "pbias", "nbias")),
        (1, lambda k: fet("xmup_fl", 2, 1, "vin", "pbias", "sup")),
    ]) + [dummy(2, 1)] + [
        fet("xmskick", 1, 1, "kick", "start_b", "rep"),
        fet("xmrep", 5, 0.18, "vin", "vg", "rep_hi"),
        fet("xmrep_cas", 10, 0.15, "rep_hi", "nref", "rep"),
        fet("xmen_ref", 4, 0.15, "vref", "en_b", "rref_p"),
        fet("xsup", 4, 0.15, "sup", "up_b", "vg"),
        fet("xsup_dump", 4, 0.15, "sup", "up", "vss"),
        fet("xmppb_off", 1, 0.15, "vin", "en", "pbias"),
    ]

    # pa diode pair in the middle, its copies mirrored about it
    pa_array = [
        ("xmpxu", "xup"),
        ("xmpyu", "yup"),
        ("xmpa",  "pa"),
        ("xmpxd", "xdn"),
        ("xmpyd", "ndn"),
        ("xmpa",  "pa"),
        ("xmpyu", "yup"),
        ("xmpxu", "xup"),
    ]

    # pa array, then the up array round its mid diode
    mirror = [dummy(2, 0.5)] + [
        fet(name, 2, 0.5, "vin", "pa", drain) for name, drain in pa_array
    ] + [dummy(2, 0.5), dummy(2, 0.5)] + interleave([
        (UP_COPIES, lambda k: fet("xmup", 2, 0.5, "vin", "mid", "sup")),
        (1, lambda k: fet("xmp1", 2, 0.5, "vin", "mid", "mid")),
    ]) + [dummy(2, 0.5)] + [
        fet("xmpa_off", 1, 0.5, "vin", "en", "pa"),
        fet("xmp1_off", 1, 0.5, "vin", "en", "mid"),
        fet("xmclamp", 1, 0.5, "vin", "en", "vg"),
    ]

    return [
        ("nfet", "vss", switches),
        ("nfet", "vss", down),
        ("nfet", "vss", gain),
        ("nfet", "vss", boost),
        ("nfet", "vss", reference),
        ("pfet", "vin", bias),
        ("pfet", "vin", mirror),
    ]


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# kit cells from left to right
LOGIC = [
    ("tap_left",   "tapvpwrvgnd_1", {}),
    ("xinv_en",    "inv_1",         {"A": "en", "Y": "en_b"}),
    ("xinv_up",    "inv_1",         {"A": "up", "Y": "up_b"}),
    ("xor_dn",     "or2_1",         {"A": "dn", "B": "start", "X": "dn_on"}),
    ("xinv_dn",    "inv_1",         {"A": "dn_on", "Y": "dn_off"}),
    ("xinv_dnl",   "inv_1",         {"A": "dn", "Y": "dn_low"}),
    ("xarm_q",     "nor2_1",        {"A": "en_b", "B": "armed_b", "Y": "armed"}),
    ("tap_middle", "tapvpwrvgnd_1", {}),
    ("xarm_qb",    "nor2_1",        {"A": "dn", "B": "armed", "Y": "armed_b"}),
    ("xarm_dly",   "dlygate4sd3_1", {"A": "armed", "X": "armed_d"}),
    ("xclr_set",   "a21o_1",        {"A1": "armed_d", "A2": "dn_low", "B1": "up", "X": "clear_set"}),
    ("xclr_q",     "nor2_1",        {"A": "en_b", "B": "start", "Y": "seen"}),
    ("xclr_qb",    "nor2_1",        {"A": "clear_set", "B": "seen", "Y": "start"}),
    ("xinv_st",    "inv_1",         {"A": "start", "Y": "start_b"}),
    ("tap_right",  "tapvpwrvgnd_1", {}),
]

# Pin points lie on each cell's li1 far enough from its rails for a via pad.
PIN_POINTS = {
    "inv_1":         {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
    "nor2_1":        {"A": (1.15, 1.19), "B": (0.23, 1.19), "Y": (0.26, 1.87)},
    "or2_1":         {"A": (1.15, 1.19), "B": (0.23, 1.19), "X": (2.07, 1.87)},
    "a21o_1":        {"A1": (2.07, 1.19), "A2": (2.53, 1.19), "B1": (1.15, 1.19), "X": (0.23, 1.19)},
    "dlygate4sd3_1": {"A": (0.23, 1.19), "X": (3.47, 1.19)},
}

# The B input of a nor2_1 sits under its Y output, so B leaves downwards and Y upwards.
FORCED = {("nor2_1", "B"): "low", ("nor2_1", "Y"): "high"}
LOW_NETS = {"up", "up_b", "dn_on", "dn_off", "start_b", "en"}

# latch nodes that carry a 32 fF MIM each
LATCH_CAPS = ["armed", "armed_b", "seen", "start"]

PORTS = ["up", "dn", "en", "vref", "vg", "nbias", "pbias", "start", "vin", "vss"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Block:
    def __init__(self, layout):
        self.cell = layout.create_cell("charge_pump")
        self.landings = {}    # (layer, track y) -> net -> x of each stub
        self.trunk_x = {}

    def land(self, channel, net, x):
        self.landings.setdefault(channel, {}).setdefault(net, []).append(x)


def slot_length(slot):
    return slot["l"] + 2 * 0.29


# one transistor row, gate channel below and source-drain channel above
def draw_row(block, kind, rail, slots, y_bottom, x_start):
    cell = block.cell
    gate_nets = sorted({slot["g"] or rail for slot in slots} | {rail})
    side_nets = sorted({net for slot in slots for net in (slot["s"] or rail, slot["d"] or rail)})
    gate_y = {net: y_bottom + 0.4 + k * M2_PITCH for k, net in enumerate(gate_nets)}
    strip_low = y_bottom + 0.4 + (len(gate_nets) - 1) * M2_PITCH + 0.13 + 0.55
    strip_high = strip_low + 0.41
    base = strip_high + 0.675
    height = max(slot["w"] for slot in slots)
    side_y = {net: base + height + 0.7 + k * M2_PITCH for k, net in enumerate(side_nets)}

    # devices
    x = x_start
    gate_pins, side_pins = [], []
    for slot in slots:
        terminals = draw.mos(cell, kind + "_01v8", x, base, slot["w"], slot["l"], gate="bottom")
        (sx, _), (dx, _) = terminals["s"][0], terminals["d"][0]
        gx, gy = terminals["g"]
        side_pins.append((sx, base, slot["s"] or rail))
        side_pins.append((dx, base, slot["d"] or rail))
        gate_pins.append((gx, gy, slot["g"] or rail))
        x += slot_length(slot) + SLOT_GAP
    x_end = x - SLOT_GAP

    # row implant and well over every device
    implant = "nsdm" if kind == "nfet" else "psdm"
    draw.rect(cell, implant, x_start - 0.125, base - 0.125, x_end + 0.125, base + height + 0.125)
    if kind == "pfet":
        draw.rect(cell, "nwell", x_start - 1.2, strip_low - 0.5, x_end + 0.5, base + height + 0.4)

    # tap strip under the gates, contacted on li1 and joined to the rail at its left end
    tap_x1, tap_x2 = x_start - 0.9, x_end
    draw.rect(cell, "tap", tap_x1, strip_low, tap_x2, strip_high)
    draw.rect(cell, "psdm" if kind == "nfet" else "nsdm", tap_x1 - 0.125, strip_low - 0.125,
              tap_x2 + 0.125, strip_high + 0.125)
    draw.cut_array(cell, "licon", tap_x1, strip_low, tap_x2, strip_high, 0.17, 0.6, 0.12)
    draw.rect(cell, "li1", tap_x1, strip_low, tap_x2, strip_high)
    rail_x = tap_x1 + 0.3
    draw.centred(cell, "mcon", rail_x, (strip_low + strip_high) / 2, 0.17, 0.17)
    gate_pins.append((rail_x, (strip_low + strip_high) / 2, rail))

    # gate stubs down, source and drain stubs up, each ending on its net's track
    for gx, gy, net in gate_pins:
        ty = gate_y[net]
        draw.rect(cell, "met1", gx - 0.115, ty, gx + 0.115, gy + 0.145)
        draw.via_stack(cell, gx, ty, "met1", "met2")
        block.land(("m2", ty), net, gx)
    for px, py, net in side_pins:
        ty = side_y[net]
        draw.rect(cell, "met1", px - 0.115, py, px + 0.115, ty)
        draw.via_stack(cell, px, ty, "met1", "met2")
        block.land(("m2", ty), net, px)

    top = base + height + 0.7 + (len(side_nets) - 1) * M2_PITCH + 0.13
    return top, x_end


# kit cells in one abutting row, M3 channels below and above
def draw_logic(block, x_start, y_bottom):
    cell = block.cell
    layout = cell.layout()

    # pins and their directions
    pins = []
    x = x_start
    for instance, name, nets in LOGIC:
        pins.append((instance, name, x, nets))
        x += draw.cell_width(layout, name)
    x_end = x

    low_nets, high_nets = set(), set()
    legs = []
    for instance, name, x, nets in pins:
        for pin, net in nets.items():
            side = FORCED.get((name, pin), "low" if net in LOW_NETS else "high")
            (low_nets if side == "low" else high_nets).add(net)
            dx, dy = PIN_POINTS[name][pin]
            legs.append((x + dx, dy, net, side))

    low_y = {net: y_bottom + 0.5 + k * M3_PITCH for k, net in enumerate(sorted(low_nets))}
    row_y = y_bottom + 0.5 + (len(low_nets) - 1) * M3_PITCH + 1.2
    high_y = {net: row_y + draw.ROW_HEIGHT + 1.2 + k * M3_PITCH for k, net in enumerate(sorted(high_nets))}

    x = x_start
    for instance, name, nets in LOGIC:
        draw.place(cell, name, x, row_y)
        x += draw.cell_width(layout, name)

    for px, py, net, side in legs:
        y = row_y + py
        ty = low_y[net] if side == "low" else high_y[net]
        draw.centred(cell, "mcon", px, y, 0.17, 0.17)
        draw.via_stack(cell, px, y, "met1", "met2", horizontal=False)
        draw.rect(cell, "met2", px - 0.07, min(y, ty), px + 0.07, max(y, ty))
        draw.via_stack(cell, px, ty, "met2", "met3")
        block.land(("m3", ty), net, px)

    top = row_y + draw.ROW_HEIGHT + 1.2 + (len(high_nets) - 1) * M3_PITCH + 0.17
    return row_y, top, x_end, high_y


# channel tracks from first to last landing
def draw_tracks(block):
    cell = block.cell
    for (layer, y), nets in block.landings.items():
        for net, xs in nets.items():
            points = list(xs)
            if net in block.trunk_x:
                points.append(block.trunk_x[net])
            width = M2_WIDTH if layer == "m2" else M3_WIDTH
            metal = "met2" if layer == "m2" else "met3"
            pad = 0.16 if layer == "m2" else 0.375
            draw.rect(cell, metal, min(points) - pad, y - width / 2, max(points) + pad, y + width / 2)


# nets on more than one track
def trunk_nets(block):
    count = {}
    for channel, nets in block.landings.items():
        for net in nets:
            count[net] = count.get(net, 0) + 1
    return sorted(net for net, n in count.items() if n > 1)


# M4 trunks with a via stack on each track
def draw_trunks(block, extra_points):
    cell = block.cell
    spans = {}
    for (layer, y), nets in block.landings.items():
        for net in nets:
            if net not in block.trunk_x:
                continue
            x = block.trunk_x[net]
            if layer == "m2":
                draw.via_stack(cell, x, y, "met2", "met4", horizontal=False)
            else:
                draw.via_stack(cell, x, y, "met3", "met4", horizontal=True)
            spans.setdefault(net, []).append(y)
    for net, ys in extra_points.items():
        spans.setdefault(net, []).extend(ys)
    for net, ys in spans.items():
        x = block.trunk_x[net]
        width = SUPPLY_WIDTH if net in ("vin", "vss") else TRUNK_WIDTH
        draw.rect(cell, "met4", x - width / 2, min(ys) - 0.375, x + width / 2, max(ys) + 0.375)


# Straight segments joined head to head on li1, because LVS merges series
# resistors and a bent body would not match the schematic's length.
def draw_resistor(block, x, y):
    cell = block.cell
    length = 160.0 / RES_SEGMENTS
    heads = draw.resistor(cell, x, y, length, count=RES_SEGMENTS, pitch=RES_PITCH)
    for k in range(RES_SEGMENTS - 1):
        end = 1 if k % 2 == 0 else 0
        (x1, y1), (x2, y2) = heads[k][end], heads[k + 1][end]
        draw.rect(cell, "li1", x1 - 0.175, y1 - 0.5, x2 + 0.175, y1 + 0.5)
    return heads[0][0], heads[-1][0]


# latch MIMs, top plates down to their tracks
def draw_caps(block, x, y, high_y):
    cell = block.cell
    pitch = 6.0
    for k, net in enumerate(LATCH_CAPS):
        cx = x + k * pitch
        draw.mim(cell, cx, y, 4.0, 4.0)
        tab_x = cx + 2.0
        ty = high_y[net]
        draw.rect(cell, "met4", tab_x - 0.3, ty, tab_x + 0.3, y + 0.5)
        draw.via_stack(cell, tab_x, ty, "met3", "met4", horizontal=True)
        block.land(("m3", ty), net, tab_x)
    strip_y = y + 4.0 + 0.2 + 0.6
    draw.rect(cell, "met3", x - 0.2, y + 4.0, x + (len(LATCH_CAPS) - 1) * pitch + 4.2, strip_y + 0.4)
    return strip_y


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    block = Block(layout)
    cell = block.cell

    # transistor rows
    y = 0.0
    x_end = 0.0
    for kind, rail, slots in rows():
        y, row_end = draw_row(block, kind, rail, slots, y, 0.0)
        x_end = max(x_end, row_end)

    # logic row and caps
    row_y, logic_top, logic_end, high_y = draw_logic(block, 0.0, y + 0.6)
    cap_x = max(logic_end, 30.0) + 3.0
    strip_y = draw_caps(block, cap_x, logic_top + 1.5, high_y)

    # resistor left of the rows
    (nref_x, nref_y), (rref_x, rref_y) = draw_resistor(block, -6.0, -4.0)

    # trunk positions
    nets = trunk_nets(block)
    supply_x = max(x_end, cap_x + 4 * 6.0) + 2.0
    block.trunk_x["nref"] = nref_x
    block.trunk_x["rref_p"] = rref_x
    block.trunk_x["vss"] = supply_x
    block.trunk_x["vin"] = supply_x + 2.0
    signal = [net for net in nets if net not in block.trunk_x]
    for k, net in enumerate(signal):
        block.trunk_x[net] = 1.0 + k * TRUNK_PITCH

    # resistor heads up to M4, logic rails to the supply trunks
    draw.via_stack(cell, nref_x, nref_y, "li1", "met4", horizontal=False)
    draw.via_stack(cell, rref_x, rref_y, "li1", "met4", horizontal=False)
    for rail_y, net in ((row_y, "vss"), (row_y + draw.ROW_HEIGHT, "vin")):
        rail_x = block.trunk_x[net]
        draw.rect(cell, "met1", logic_end - 0.5, rail_y - 0.24, rail_x + 0.3, rail_y + 0.24)
        draw.via_stack(cell, rail_x, rail_y, "met1", "met4", horizontal=False)

    # cap bottom plates to vss
    draw.rect(cell, "met3", cap_x, strip_y - 0.2, block.trunk_x["vss"] + 0.4, strip_y + 0.2)
    draw.via_stack(cell, block.trunk_x["vss"], strip_y, "met3", "met4", horizontal=True)

    draw_tracks(block)
    draw_trunks(block, {
        "nref": [nref_y], "rref_p": [rref_y],
        "vss": [row_y, strip_y], "vin": [row_y + draw.ROW_HEIGHT],
    })

    # ports on their trunks or, for one-track nets, on the track
    for net in PORTS:
        if net in block.trunk_x:
            x = block.trunk_x[net]
            ys = [y for (layer, y), nets in block.landings.items() if net in nets]
            draw.label(cell, "met4", x, min(ys) if ys else 0.0, net)
        else:
            for (layer, y), nets in block.landings.items():
                if net in nets:
                    metal = "met2" if layer == "m2" else "met3"
                    draw.label(cell, metal, nets[net][0], y, net, size=0.14)
                    break

    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
