# ==============================================================================
# cmp_pair.py  layout of the interleaved comparator pair
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Comparator B is drawn in its own frame, with x growing away from the pair's
# axis from the edge of the middle cells. Comparator A is its mirror image.
HALF      = 3.91        # half width of the middle kit cells
ROW_CELLS = [("tap", "tapvpwrvgnd_1"), ("xinv", "inv_1"),
             ("xdlyi", "inv_1"), ("xdly", "dlygate4sd3_1")]

PFET_Y    = 7.0         # bottom of the pfet diffusions
NFET_Y    = 14.6        # bottom of the nfet diffusions
GATE_Y    = 17.925      # gate node bar, level with the first-stage gate contact
MIM_X     = 1.0
MIM_Y     = 18.8
MIM_SIDE  = 7.0

NTAP      = (0.55, 5.85, 12.95, 6.26)
PTAP      = (1.2, 13.5, 10.4, 13.91)
PTAP_TIE  = 10.045      # on the vss column of xn2h

# met2 tracks over the kit cells, kept 0.16 um clear of the VGND rail
OVER = {"r1": 0.56, "r2": 0.96, "r3": 1.36, "r4": 1.76}

# output gates flipped, so the pins of A face A; pin, net, track
OUTPUT_PINS = {
    "xabove": [("A2", "outa", "r1"), ("A1", "live1", "r1"), ("B1", "live2", "r4"), ("B2", "outb", "r3")],
    "xbelow": [("A2", "outa_n", "r2"), ("A1", "live1", "r1"), ("B1", "live2", "r4"), ("B2", "outb_n", "r1")],
}

# met2 tracks between the kit cells and the pfets; the outh hold pfet at the
# far end of the row takes azd_b on a track of its own above the ntap
BIAS = {"azd_b": 3.45, "azd": 3.95, "en_b": 4.45, "pbias": 4.95, "pcas": 5.45}
HOLD_Y       = 5.95
HOLD_RISER_X = 2.62     # met3 from the azd_b track up to HOLD_Y

# met2 tracks between the pfets and the nfets; outh runs just above the pfets
CHANNEL = {"in": 9.55, "outh": 9.05, "ref": 10.05, "plate": 10.55, "vin": 10.55, "top1": 11.05,
           "top2": 11.05, "out": 11.55, "out1": 12.05, "vss": 12.55, "az": 13.05, "az_b": 13.05}

# risers
OUT_X     = 0.905       # out, over the input pin of the output inverter
OUTH_X    = 1.8         # outh, from the channel down beside the output inverter
OUTH_JOG  = 1.9         # met1 jog from that riser to the inverter's input
VSS_X     = 5.0
VIN_X     = 5.9
PLATE_X   = 1.93        # met4
GATE_X    = 1.8

# name, kind, x, w, l, fingers, gate side, column nets, gate net
PFETS = [
    ("xsin",  "pfet_01v8", 1.00,  1.0,  0.15, 1, "bottom", ["in", "plate"], "azd"),
    ("xsref", "pfet_01v8", 2.13,  1.0,  0.15, 1, "bottom", ["plate", "ref"], "azd_b"),
    ("xs1",   "pfet_01v8", 3.26,  2.0,  1.0,  3, "bottom", ["top1", "out1", "top1", "out1"], "pbias"),
    ("xe1",   "pfet_01v8", 7.82,  0.42, 0.15, 1, "bottom", ["top1", "vin"], "en_b"),
    ("xs2",   "pfet_01v8", 8.95,  2.0,  1.0,  2, "bottom", ["top2", "out", "top2"], "pcas"),
    ("xe2",   "pfet_01v8", 12.22, 0.42, 0.15, 1, "bottom", ["top2", "vin"], "en_b"),
    ("xs2h",  "pfet_01v8", 13.35, 2.0,  1.0,  2, "bottom", ["top2", "outh", "top2"], "pcas"),
    ("xhh",   "pfet_01v8", 16.62, 0.42, 0.15, 1, "bottom", ["outh", "vin"], "azd_b"),
]

# The reset switch and its dummy are wired upwards on the gate node, all
# other nfet columns go down to the channel.
NFETS = [
    ("xrst_dum", "nfet_01v8_lvt", 1.00, 0.42, 0.15, 1, "bottom", ["gate", "gate"], "az_b"),
    ("xrst",     "nfet_01v8_lvt", 2.13, 0.84, 0.15, 1, "bottom", ["gate", "out1"], "az"),
    ("xn1",      "nfet_01v8",     3.26, 3.0,  0.5,  1, "top",    ["out1", "vss"], "gate"),
    ("xn2",      "nfet_01v8",     4.74, 2.0,  0.5,  1, "bottom", ["vss", "out"], "out1"),
    ("xh",       "nfet_01v8",     7.40, 0.42, 0.15, 1, "top",    ["vss", "out"], "az"),
    ("xhe",      "nfet_01v8",     8.60, 0.42, 0.15, 1, "top",    ["vss", "out"], "en_b"),
    ("xn2h",     "nfet_01v8",     9.90, 2.0,  0.5,  1, "bottom", ["vss", "outh"], "out1"),
]


# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

def hline(cell, metal, y, x1, x2, width=0.14):
    draw.rect(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=0.23):
    draw.rect(cell, metal, x - width / 2, y1, x + width / 2, y2)


def pin(cell, x, y):
    """Contact a kit cell pin on li1 up to a met1 pad."""
    draw.centred(cell, "mcon", x, y, 0.17, 0.17)
    draw.centred(cell, "met1", x, y, 0.29, 0.29)


def drop(cell, x, y_pin, y_track):
    """Pin pad down or up on met1 to a met2 track."""
    pin(cell, x, y_pin)
    vline(cell, "met1", x, min(y_pin, y_track), max(y_pin, y_track), 0.29)
    draw.via_stack(cell, x, y_track, "met1", "met2", horizontal=False)


def link(cell, x, y1, y2):
    """Met3 riser between two met2 tracks or pads."""
    vline(cell, "met3", x, min(y1, y2) - 0.3, max(y1, y2) + 0.3, 0.3)


def row_pins(cell, cells, x0):
    """Place kit cells left to right from x0; returns each instance's pins."""
    layout = cell.layout()
    pins = {}
    x = x0
    for name, kind in cells:
        pins[name] = draw.place(cell, kind, x, 0.0)
        x = round(x + draw.cell_width(layout, kind), 3)
    return pins, x


def site(pins, pin_name, y=1.19):
    """Pin point of a placed kit cell, at the given height where the pin has one."""
    points = pins[pin_name]
    for px, py in points:
        if abs(py - y) < 1e-3:
            return px, py
    return points[0]


def tie(cell, kind, box):
    """Tap strip on li1 only, so met1 wires can cross it."""
    x1, y1, x2, y2 = box
    draw.rect(cell, "tap", x1, y1, x2, y2)
    draw.rect(cell, "psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    draw.cut_array(cell, "licon", x1, y1, x2, y2, 0.17, 0.6, 0.12)
    draw.rect(cell, "li1", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def devices(cell, table, base):
    """Draw a row of MOS; returns the columns and gate pads of each device."""
    placed = {}
    for name, kind, x, w, l, fingers, side, nets, gate in table:
        terminals = draw.mos(cell, kind, x, base, w, l, fingers=fingers, gate=side)
        columns = sorted(terminals["s"] + terminals["d"])
        placed[name] = {
            "columns": [(cx, net) for (cx, _), net in zip(columns, nets)],
            "gate": (terminals["g"], gate),
            "side": side,
            "l": l,
        }
    return placed


def comparator(layout):
    """Draw comparator B in its own cell; returns the cell and the points the pair wires to."""
    cell = layout.create_cell("az_comparator")

    # kit cells
    pins, _ = row_pins(cell, ROW_CELLS, 0.0)
    out_pin = site(pins["xinv"], "A")
    out_n_pin = site(pins["xinv"], "Y")
    azd_in = site(pins["xdlyi"], "A")
    azd_b_pin = site(pins["xdlyi"], "Y", 1.53)
    az_pin = site(pins["xdly"], "A")
    azd_out = site(pins["xdly"], "X", 0.85)

    # wells and ties
    draw.rect(cell, "nwell", NTAP[0] - 0.2, 2.72, 17.9, PFET_Y + 2.18)
    tie(cell, "ntap", NTAP)
    tie(cell, "ptap", PTAP)
    pin(cell, 0.75, 6.055)
    vline(cell, "met1", 0.75, 2.72, 6.055)
    draw.centred(cell, "mcon", PTAP_TIE, 13.705, 0.17, 0.17)
    draw.centred(cell, "met1", PTAP_TIE, 13.705, 0.29, 0.29)

    # transistors; one lvt implant over the reset switch and its dummy
    pfets = devices(cell, PFETS, PFET_Y)
    nfets = devices(cell, NFETS, NFET_Y)
    draw.rect(cell, "lvtn", 0.82, NFET_Y - 0.18, 3.04, NFET_Y + 0.84 + 0.18)
    draw.rect(cell, "psdm", 0.4, PFET_Y - 0.125, 17.475, PFET_Y + 2.125)
    draw.rect(cell, "nsdm", 0.875, NFET_Y - 0.125, 11.105, NFET_Y + 3.125)

    spans = {}

    def land(track, net, x):
        spans.setdefault((track, net), []).append(x)

    # pfet gates down to the bias tracks, columns up to the channel
    for name, device in pfets.items():
        (gx, gy), net = device["gate"]
        track = HOLD_Y if name == "xhh" else BIAS[net]
        vline(cell, "met1", gx, track, gy)
        draw.via_stack(cell, gx, track, "met1", "met2", horizontal=False)
        land(track, net, gx)
        for cx, net in device["columns"]:
            vline(cell, "met1", cx, PFET_Y, CHANNEL[net])
            draw.via_stack(cell, cx, CHANNEL[net], "met1", "met2", horizontal=False)
            land(CHANNEL[net], net, cx)

    # nfet columns down to the channel, narrow where they pass a gate contact
    for name, device in nfets.items():
        width = 0.14 if device["side"] == "bottom" and device["l"] >= 0.5 else 0.23
        for cx, net in device["columns"]:
            if name in ("xrst", "xrst_dum"):
                continue
            vline(cell, "met1", cx, CHANNEL[net], NFET_Y, width)
            draw.via_stack(cell, cx, CHANNEL[net], "met1", "met2", horizontal=False)
            land(CHANNEL[net], net, cx)
        (gx, gy), net = device["gate"]
        if device["side"] == "bottom":
            vline(cell, "met1", gx, CHANNEL[net], gy, 0.17)
            draw.via_stack(cell, gx, CHANNEL[net], "met1", "met2", horizontal=False)
            land(CHANNEL[net], net, gx)

    # reset switch drain to the first-stage drain, beside the diffusions
    rst_out1 = nfets["xrst"]["columns"][1][0]
    n1_out1 = nfets["xn1"]["columns"][0][0]
    draw.rect(cell, "met1", rst_out1, NFET_Y + 0.27, n1_out1, NFET_Y + 0.57)

    # gate node: dummy, reset source and first-stage gate on one met1 bar,
    # then straight up to the bottom plate
    (n1_gx, n1_gy), _ = nfets["xn1"]["gate"]
    columns = [cx for cx, net in nfets["xrst_dum"]["columns"]] + [nfets["xrst"]["columns"][0][0]]
    for cx in columns:
        vline(cell, "met1", cx, NFET_Y, GATE_Y)
    draw.rect(cell, "met1", columns[0] - 0.115, GATE_Y - 0.145, n1_gx, GATE_Y + 0.145)
    draw.via_stack(cell, GATE_X, GATE_Y, "met1", "met3", horizontal=False)

    # The bottom plate reaches down over its via as one rectangle, because a
    # narrow met3 tab near the capm breaks the MIM spacing rule.
    draw.mim(cell, MIM_X, MIM_Y, MIM_SIDE, MIM_SIDE)
    draw.rect(cell, "met3", MIM_X - 0.2, GATE_Y - 0.45, MIM_X + MIM_SIDE + 0.2, MIM_Y)

    # plate up to the top plate on met4
    draw.via_stack(cell, PLATE_X, CHANNEL["plate"], "met2", "met4", horizontal=False)
    vline(cell, "met4", PLATE_X, CHANNEL["plate"], MIM_Y + 0.6, 0.4)
    land(CHANNEL["plate"], "plate", PLATE_X)
    plate = [cx for device in ("xsin", "xsref") for cx, net in pfets[device]["columns"] if net == "plate"]
    draw.rect(cell, "met2", min(plate) - 0.13, CHANNEL["plate"] - 0.185, max(plate) + 0.13, CHANNEL["plate"] + 0.185)

    # hold switches take az and en_b from met3 risers onto their top gates
    for name, net, y_from in (("xh", "az", OVER["r1"]), ("xhe", "en_b", BIAS["en_b"])):
        (gx, gy), _ = nfets[name]["gate"]
        draw.via_stack(cell, gx, gy, "met1", "met3", horizontal=False)
        draw.via_stack(cell, gx, y_from, "met2", "met3", horizontal=False)
        link(cell, gx, y_from, gy)
        if net == "az":
            draw.via_stack(cell, gx, CHANNEL["az"], "met2", "met3", horizontal=False)
            land(CHANNEL["az"], "az", gx)
            land(OVER["r1"], "az", gx)
        else:
            land(BIAS["en_b"], "en_b", gx)

    # kit cell pins
    drop(cell, az_pin[0], az_pin[1], OVER["r1"])
    land(OVER["r1"], "az", az_pin[0])
    drop(cell, azd_in[0], azd_in[1], OVER["r2"])
    drop(cell, azd_out[0], azd_out[1], OVER["r2"])
    land(OVER["r2"], "azd", azd_in[0])
    land(OVER["r2"], "azd", azd_out[0])
    vline(cell, "met2", azd_out[0], OVER["r2"], BIAS["azd"], 0.26)
    land(BIAS["azd"], "azd", azd_out[0])
    pin(cell, *azd_b_pin)
    draw.via_stack(cell, azd_b_pin[0], azd_b_pin[1], "met1", "met2", horizontal=False)
    vline(cell, "met2", azd_b_pin[0], azd_b_pin[1], BIAS["azd_b"], 0.26)
    land(BIAS["azd_b"], "azd_b", azd_b_pin[0])
    pin(cell, *out_pin)
    pin(cell, *out_n_pin)

    # out down to the kit cell row, where the pair lands it on its own track
    draw.via_stack(cell, OUT_X, CHANNEL["out"], "met2", "met3", horizontal=False)
    land(CHANNEL["out"], "out", OUT_X)
    link(cell, OUT_X, OVER["r1"], CHANNEL["out"])

    # outh down its own riser and across to the output inverter's input
    draw.via_stack(cell, OUTH_X, CHANNEL["outh"], "met2", "met3", horizontal=False)
    land(CHANNEL["outh"], "outh", OUTH_X)
    draw.via_stack(cell, OUTH_X, OUTH_JOG, "met1", "met3", horizontal=False)
    link(cell, OUTH_X, OUTH_JOG, CHANNEL["outh"])
    vline(cell, "met1", out_pin[0], out_pin[1], OUTH_JOG, 0.29)
    hline(cell, "met1", OUTH_JOG, out_pin[0] - 0.145, OUTH_X, 0.29)

    # azd_b up a met3 riser to the outh hold pfet's track
    draw.via_stack(cell, HOLD_RISER_X, BIAS["azd_b"], "met2", "met3", horizontal=False)
    draw.via_stack(cell, HOLD_RISER_X, HOLD_Y, "met2", "met3", horizontal=False)
    link(cell, HOLD_RISER_X, BIAS["azd_b"], HOLD_Y)
    land(BIAS["azd_b"], "azd_b", HOLD_RISER_X)
    land(HOLD_Y, "azd_b", HOLD_RISER_X)

    # supplies: vss track to the VGND rail, vin track to the VPWR rail
    draw.via_stack(cell, VSS_X, 0.0, "met1", "met3", horizontal=False)
    draw.via_stack(cell, VSS_X, CHANNEL["vss"], "met2", "met3", horizontal=False)
    link(cell, VSS_X, 0.0, CHANNEL["vss"])
    land(CHANNEL["vss"], "vss", VSS_X)
    draw.via_stack(cell, VIN_X, draw.ROW_HEIGHT, "met1", "met3", horizontal=False)
    draw.via_stack(cell, VIN_X, CHANNEL["vin"], "met2", "met3", horizontal=False)
    link(cell, VIN_X, draw.ROW_HEIGHT, CHANNEL["vin"])
    land(CHANNEL["vin"], "vin", VIN_X)

    # the dummy gate track runs in a little for the port label
    land(CHANNEL["az_b"], "az_b", 1.0)

    # tracks from first to last landing; pair-wide nets run to the axis
    for (y, net), xs in spans.items():
        if net in ("in", "ref", "en_b", "pbias", "pcas"):
            xs = xs + [-HALF]
        hline(cell, "met2", y, min(xs) - 0.13, max(xs) + 0.13)

    ends = {"out": (OUT_X, OVER["r1"]), "out_n": out_n_pin, "az": (az_pin[0], OVER["r1"]),
            "az_b": (1.0, CHANNEL["az_b"])}
    return cell, ends


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def place_mirrored(cell, kind, x0):
    """Place a kit cell flipped left to right between x0 and x0 + its width; returns its pins."""
    layout = cell.layout()
    master = draw.kit_cell(layout, kind)
    width = draw.cell_width(layout, kind)
    trans = db.DTrans(db.DTrans.M90, db.DVector(x0 + width, 0.0))
    return draw.insert_cell(cell, master, trans)


def middle_caps(top):
    """xcpb, xcpc, the pcas diode and its nbias mirror; returns the nbias contact."""
    cpb = draw.mos(top, "pfet_01v8", -4.29, PFET_Y, 8.0, 8.0, gate="bottom")
    cpc = draw.mos(top, "pfet_01v8", -3.29, 15.9, 6.0, 6.0, gate="bottom")
    diode = draw.mos(top, "pfet_01v8", -0.79, 22.9, 2.0, 1.0, gate="bottom")
    draw.rect(top, "nwell", -4.47, 2.72, 4.47, PFET_Y + 8.18)
    draw.rect(top, "nwell", -3.47, PFET_Y + 8.0, 3.47, 26.2)

    # xcpb source and drain to the VPWR rail, gate down to pbias
    (b_source, _), (b_drain, _) = sorted(cpb["s"] + cpb["d"])
    bx, by = cpb["g"]
    for column in (b_source, b_drain):
        vline(top, "met1", column, draw.ROW_HEIGHT, PFET_Y)
    vline(top, "met1", bx, BIAS["pbias"], by)
    draw.via_stack(top, bx, BIAS["pbias"], "met1", "met2", horizontal=False)

    # xcpc source and drain down to the xcpb columns, gate up to the diode
    (c_source, _), (c_drain, _) = sorted(cpc["s"] + cpc["d"])
    cx, cy = cpc["g"]
    for lower, upper in ((b_source, c_source), (b_drain, c_drain)):
        vline(top, "met1", upper, 14.85, 15.9)
        draw.rect(top, "met1", min(lower, upper) - 0.115, 14.85, max(lower, upper) + 0.115, 15.15)

    # diode source to vin over the top, drain to its gate and to the xcpc gate
    (source, _), (drain, _) = sorted(diode["s"] + diode["d"])
    vline(top, "met1", source, 24.9, 25.35)
    vline(top, "met1", c_source, 21.9, 25.35)
    draw.rect(top, "met1", c_source - 0.115, 25.12, source + 0.115, 25.35)
    tie(top, "ntap", (-3.2, 25.6, -0.5, 26.01))
    draw.centred(top, "mcon", -1.85, 25.805, 0.17, 0.17)
    draw.rect(top, "met1", -2.0, 25.12, -1.7, 25.95)
    gx, gy = diode["g"]
    vline(top, "met1", drain, gy - 0.145, 22.9)
    draw.rect(top, "met1", gx, gy - 0.145, drain + 0.115, gy + 0.145)
    vline(top, "met1", cx, cy, gy)

    # pcas down a met3 riser from the xcpc gate to its track
    draw.via_stack(top, cx, cy, "met1", "met3", horizontal=False)
    draw.via_stack(top, cx, BIAS["pcas"], "met2", "met3", horizontal=False)
    link(top, cx, BIAS["pcas"], cy)

    # nbias mirror below the row, drain up to the pcas track
    mirror = draw.mos(top, "nfet_01v8", -1.69, -2.3, 1.0, 1.0, gate="top")
    (drain, _), (source, _) = sorted(mirror["s"] + mirror["d"])
    vline(top, "met1", source, -2.3, 0.0)
    draw.via_stack(top, drain, -1.8, "met1", "met3", horizontal=False)
    draw.via_stack(top, drain, BIAS["pcas"], "met2", "met3", horizontal=False)
    link(top, drain, -1.8, BIAS["pcas"])
    tie(top, "ptap", (0.3, -2.3, 0.71, -1.3))
    pin(top, 0.505, -1.8)
    vline(top, "met1", 0.505, -1.8, 0.0)
    return mirror["g"]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cmp_pair")

    # comparators mirrored about the axis, then flattened into the pair
    half, ends = comparator(layout)
    frames = {"a": db.DTrans(db.DTrans.M90, db.DVector(-HALF, 0.0)),
              "b": db.DTrans(db.DVector(HALF, 0.0))}
    for frame in frames.values():
        top.insert(db.DCellInstArray(half.cell_index(), frame)).flatten(1)
    layout.delete_cell(half.cell_index())

    def at(side, point):
        p = frames[side] * db.DPoint(*point)
        return round(p.x, 3), round(p.y, 3)

    # middle kit cells
    gates = {"xabove": place_mirrored(top, "a22o_1", -HALF),
             "xbelow": place_mirrored(top, "a22o_1", -HALF + 3.22 + 1.38)}
    enb = draw.place(top, "inv_1", -HALF + 3.22, 0.0)

    # comparator outputs onto their tracks; the out riser lands on its own pin
    tracks = {}

    def join(net, row, point):
        drop(top, point[0], point[1], OVER[row])
        tracks.setdefault((net, OVER[row]), []).append(point[0])

    for side, out_row, out_n_row in (("a", "r1", "r2"), ("b", "r3", "r1")):
        out = at(side, ends["out"])
        tracks.setdefault(("out" + side, OVER[out_row]), []).append(out[0])
        draw.via_stack(top, out[0], OVER[out_row], "met2", "met3", horizontal=False)
        join("out" + side + "_n", out_n_row, at(side, ends["out_n"]))

    # output gate inputs
    for name, connections in OUTPUT_PINS.items():
        for pin_name, net, row in connections:
            join(net, row, site(gates[name], pin_name))
    for (net, y), xs in tracks.items():
        hline(top, "met2", y, min(xs) - 0.13, max(xs) + 0.13)

    # enable inverter: en on its pad, en_b up to its track
    en = site(enb, "A")
    en_b = site(enb, "Y", 1.53)
    pin(top, *en)
    pin(top, *en_b)
    vline(top, "met1", en_b[0], en_b[1], 2.14, 0.17)
    draw.via_stack(top, en_b[0], 2.14, "met1", "met2", horizontal=False)
    vline(top, "met2", en_b[0], 2.14, BIAS["en_b"], 0.14)

    # bias devices
    nbias = middle_caps(top)

    # ports
    x_above = site(gates["xabove"], "X", 1.87)
    x_below = site(gates["xbelow"], "X", 1.87)
    pin(top, *x_above)
    pin(top, *x_below)
    draw.rect(top, "met1", -0.5, -0.24, 0.5, 0.24)
    draw.rect(top, "met1", -0.5, draw.ROW_HEIGHT - 0.24, 0.5, draw.ROW_HEIGHT + 0.24)
    ports = [
        ("met1", (0.0, draw.ROW_HEIGHT), "vin"),
        ("met1", (0.0, 0.0), "vss"),
        ("met1", en, "en"),
        ("met1", nbias, "nbias"),
        ("met1", x_above, "above"),
        ("met1", x_below, "below"),
        ("met2", (0.0, CHANNEL["in"]), "in"),
        ("met2", (0.0, CHANNEL["ref"]), "ref"),
        ("met2", (-2.0, BIAS["pbias"]), "pbias"),
        ("met2", (0.0, OVER["r1"]), "live1"),
        ("met2", (0.0, OVER["r4"]), "live2"),
        ("met2", at("a", ends["az"]), "az1"),
        ("met2", at("b", ends["az"]), "az2"),
        ("met2", at("a", ends["az_b"]), "az1_b"),
        ("met2", at("b", ends["az_b"]), "az2_b"),
    ]
    for metal, (x, y), name in ports:
        draw.label(top, metal, x, y, name, size=0.14)

    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
