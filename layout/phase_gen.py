# ==============================================================================
# phase_gen.py  layout of the phase generator
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

PITCH     = 0.6     # resistor leg pitch
GAP_L     = 10.09   # gap line leg, 12 legs for 120 um
AZ_L      = 11.095  # auto-zero line leg, 30 legs for 330 um
GAP_LEGS  = 12
AZ_LEGS   = 30
RES_X     = 0.7     # first leg centre
AZ_BODY   = 2.28    # lowest body edge, under the auto-zero lines
ROW_A     = 18.6    # bottom rail of the lower cell row
ROW_B     = 23.0    # bottom rail of the upper cell row

# Mcon sites used on each kit cell's pins, in the cell's own frame. They are
# placed where no inner met1 of the cell lies within a met1 space.
ACCESS = {
    "dfrtp_1": {"CLK": (0.235, 1.53), "D": (1.645, 0.80), "RESET_B": (7.49, 0.85), "Q": (8.965, 1.87)},
    "dfrbp_1": {"CLK": (0.235, 1.53), "D": (1.645, 0.80), "RESET_B": (7.49, 0.85), "Q": (8.84, 1.18),
                "Q_N": (10.33, 1.19)},
    "inv_1":   {"A": (0.445, 1.19), "Y": (0.905, 1.53)},
    "nand2_1": {"B": (0.225, 1.19), "Y": (0.70, 1.87), "A": (1.145, 1.19)},
    "nand3_1": {"C": (0.22, 1.19), "Y": (0.68, 2.0), "B": (1.155, 1.19), "A": (1.6, 1.16)},
    "nor2_1":  {"B": (0.26, 1.19), "Y": (0.68, 0.575), "A": (1.12, 1.19)},
    "nor3_1":  {"C": (0.235, 1.16), "B": (0.71, 1.6), "Y": (1.23, 1.2), "A": (1.64, 0.75)},
    "and2_1":  {"A": (0.6, 1.2), "B": (1.165, 1.2), "X": (2.09, 1.2)},
}

# cells left to right; a stage is one RC sense inverter and its buffer
ROW_A_CELLS = [
    ("tap_a0", "tapvpwrvgnd_1"),
    ("gap_drv", "nand2_1"),
    ("gap1", "stage"),
    ("gap1_inv", "inv_1"),
    ("gap2", "stage"),
    ("tap_a1", "tapvpwrvgnd_1"),
    ("az_drv", "inv_1"),
    ("az1", "stage"),
    ("az1_inv", "inv_1"),
    ("phi1_b", "nand3_1"),
    ("phi1", "inv_1"),
    ("phi2", "nor3_1"),
    ("phi2_b", "inv_1"),
    ("az1_b", "nand2_1"),
    ("az1_out", "inv_1"),
    ("az2_b", "nand2_1"),
    ("az2_out", "inv_1"),
    ("az2", "stage"),
    ("az2_inv", "inv_1"),
    ("tap_a2", "tapvpwrvgnd_1"),
    ("sync1", "dfrtp_1"),
    ("sync2", "dfrbp_1"),
    ("tap_a3", "tapvpwrvgnd_1"),
]

ROW_B_CELLS = [
    ("tap_b0", "tapvpwrvgnd_1"),
    ("cnt1_q", "nor2_1"),
    ("cnt1_qb", "nor2_1"),
    ("cnt2_s", "and2_1"),
    ("cnt2_q", "nor2_1"),
    ("cnt2_qb", "nor2_1"),
    ("cnt3_s", "and2_1"),
    ("cnt3_q", "nor2_1"),
    ("cnt3_qb", "nor2_1"),
    ("tap_b1", "tapvpwrvgnd_1"),
    ("cnt4_s", "and2_1"),
    ("cnt4_q", "nor2_1"),
    ("cnt4_qb", "nor2_1"),
    ("cnt5_s", "and2_1"),
    ("cnt5_q", "nor2_1"),
    ("cnt5_qb", "nor2_1"),
    ("cnt6_s", "and2_1"),
    ("cnt6_q", "nor2_1"),
    ("cnt6_qb", "nor2_1"),
    ("tap_b2", "tapvpwrvgnd_1"),
    ("live1", "and2_1"),
    ("live2", "and2_1"),
    ("en_b", "inv_1"),
    ("tap_b3", "tapvpwrvgnd_1"),
]

STAGE_WIDTH = 3.68
STAGES = ("gap1", "gap2", "az1", "az2")

# met1 tracks for the delay line ends, met3 tracks for the rows and the channel
R_TRACKS = (15.50, 16.00, 16.50)
A_TRACKS = (17.27, 17.90, 18.53, 19.16, 19.79, 20.42)
C_TRACKS = (21.05, 21.68, 22.31, 22.94)
B_TRACKS = (23.57, 24.20, 24.83, 25.46)

# capacitors: upper plates rise straight to row B at the given offset, lower
# ones jog left or right to rise between the upper ones
CAP_X     = 0.3
CAP_PITCH = 4.84
UPPER_Y   = 9.8
LOWER_Y   = 4.96
JOG_Y     = 9.38
PLATE     = (-0.5, 4.76, 53.0, 14.0)
UPPER_CAPS = (("cnt1", 2.0), ("cnt2_b", 1.36), ("cnt3", 2.52), ("cnt4_b", 2.18), ("cnt4", 0.64),
              ("cnt5_b", 0.7), ("cnt6_b", 0.66))
LOWER_CAPS = (("cnt1_b", 4, -1), ("cnt2", 4, -1), ("cnt3_b", 4, -1), ("az1_rc", 2, -1),
              ("cnt5", 4, 1), ("both", 4, 1), ("az2_rc", 2, 1))


# ------------------------------------------------------------------------------
# RC stage
# ------------------------------------------------------------------------------

def columns(top, centre, low, high):
    """Licons of one source or drain column over a diffusion from low to high."""
    count = max(1, int((high - low - 0.08 - 0.17) / 0.34 + 1e-6) + 1)
    span = count * 0.34 - 0.17
    for k in range(count):
        cy = (low + high) / 2 - span / 2 + k * 0.34 + 0.085
        draw.centred(top, "licon", centre, cy, 0.17, 0.17)


def stage(top, x, y):
    """Sense inverter (L = 1) and buffer inverter (L = 0.5) in a row slot; returns its input and output."""
    n_low, n_high = y + 0.235, y + 0.235 + 0.42
    p_low, p_high = y + 2.485 - 0.84, y + 2.485
    gate_y = y + 1.16
    pins = {}

    # implants and well, as in the kit cells around it
    draw.rect(top, "nsdm", x, y - 0.19, x + STAGE_WIDTH, y + 1.015)
    draw.rect(top, "psdm", x, y + 1.355, x + STAGE_WIDTH, y + 2.91)
    draw.rect(top, "nwell", x - 0.19, y + 1.305, x + STAGE_WIDTH + 0.19, y + 2.91)
    draw.rect(top, "npc", x, y + 0.975, x + STAGE_WIDTH, y + 1.345)

    # rails
    for rail in (y, y + draw.ROW_HEIGHT):
        draw.rect(top, "li1", x, rail - 0.085, x + STAGE_WIDTH, rail + 0.085)
        draw.rect(top, "met1", x, rail - 0.24, x + STAGE_WIDTH, rail + 0.24)
        for k in range(int(STAGE_WIDTH / 0.46)):
            draw.centred(top, "mcon", x + 0.23 + 0.46 * k, rail, 0.17, 0.17)

    for start, length, name in ((x + 0.3, 1.0, "sense"), (x + 2.28, 0.5, "buffer")):
        source = start + 0.145
        gate = start + 0.29 + length / 2
        drain = start + 0.29 + length + 0.145
        end = start + 0.58 + length

        # diffusions and gate
        draw.rect(top, "diff", start, n_low, end, n_high)
        draw.rect(top, "diff", start, p_low, end, p_high)
        draw.rect(top, "poly", gate - length / 2, n_low - 0.13, gate + length / 2, p_high + 0.13)
        draw.centred(top, "licon", gate, gate_y, 0.17, 0.17)

        # source to the rails, drain column from n to p
        for low, high in ((n_low, n_high), (p_low, p_high)):
            columns(top, source, low, high)
            columns(top, drain, low, high)
        draw.rect(top, "li1", source - 0.085, y, source + 0.085, n_high)
        draw.rect(top, "li1", source - 0.085, p_low, source + 0.085, y + draw.ROW_HEIGHT)
        draw.rect(top, "li1", drain - 0.085, y + 0.28, drain + 0.085, y + 2.40)
        pins[name] = (gate, drain)

    # sense input on met1, sense drain to buffer gate on li1, buffer output on met1
    sense_gate, sense_drain = pins["sense"]
    buffer_gate, buffer_drain = pins["buffer"]
    draw.centred(top, "li1", sense_gate, gate_y, 0.35, 0.17)
    draw.rect(top, "li1", sense_drain - 0.085, gate_y - 0.085, buffer_gate + 0.085, gate_y + 0.085)
    draw.centred(top, "li1", buffer_gate, gate_y, 0.17, 0.33)
    for px in (sense_gate, buffer_drain):
        draw.centred(top, "mcon", px, gate_y, 0.17, 0.17)
        draw.centred(top, "met1", px, gate_y, 0.29, 0.29)
    return {"in": (sense_gate, gate_y), "out": (buffer_drain, gate_y)}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def place_row(top, cells, y, flip):
    """Place a row of kit cells and stages from x = 0; returns each instance's pin sites on li1 or met1."""
    layout = top.layout()
    pins = {}
    x = 0.0
    for name, kind in cells:
        if kind == "stage":
            pins[name] = stage(top, x, y)
            x += STAGE_WIDTH
            continue
        draw.place(top, kind, x, y, flip)
        sites = {}
        for pin, (px, py) in ACCESS.get(kind, {}).items():
            sites[pin] = (round(x + px, 3), round(y + (draw.ROW_HEIGHT - py if flip else py), 3))
        pins[name] = sites
        x = round(x + draw.cell_width(layout, kind), 3)
    return pins, x


# ------------------------------------------------------------------------------
# Delay lines
# ------------------------------------------------------------------------------

def delay_line(top, first, count, body, height):
    """Delay resistor folded into count legs, one kit device; returns its two heads."""
    return draw.folded_resistor(top, RES_X + first * PITCH, body, height, count, pitch=PITCH)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def via1(top, x, y):
    """Via between a met1 track and a met2 riser."""
    draw.centred(top, "via", x, y, 0.15, 0.15)
    draw.centred(top, "met1", x, y, 0.32, 0.26)
    draw.centred(top, "met2", x, y, 0.26, 0.32)


def via3(top, x, y):
    """Via between a met4 line and a met3 track."""
    draw.centred(top, "via3", x, y, 0.2, 0.2)
    draw.centred(top, "met4", x, y, 0.33, 0.33)


def pin(top, site):
    """Carry a pin up to met2: kit pins from li1, stage pins and heads from their pads."""
    x, y, kind = site
    if kind == "li":
        draw.via_stack(top, x, y, "li1", "met2", horizontal=False, pad=False)
    elif kind == "head":
        draw.via_stack(top, x, y, "li1", "met2", horizontal=False)
    else:
        draw.via_stack(top, x, y, "met1", "met2", horizontal=False)


def riser(top, x, y1, y2):
    """Vertical met2 from a pin to its track."""
    draw.wire(top, "met2", [(x, y1), (x, y2)], 0.14)


def track(top, y, sites, extra=()):
    """Met3 track at y joining the sites, each lifted on its own met2 riser."""
    xs = [x for x, _, _ in sites] + list(extra)
    cuts = []
    for x, py, kind in sites:
        pin(top, (x, py, kind))
        riser(top, x, py, y)
        draw.centred(top, "met2", x, y, 0.28, 0.37)
        # pins of one net from both rows can meet within a cut's width
        if all(abs(x - other) > 0.45 for other in cuts):
            draw.centred(top, "via2", x, y, 0.2, 0.2)
            cuts.append(x)
    draw.rect(top, "met3", min(xs) - 0.2, y - 0.165, max(xs) + 0.2, y + 0.165)


def low_track(top, y, sites, extra=()):
    """Met1 track at y under the cell rows, for the delay line ends."""
    xs = [x for x, _, _ in sites] + list(extra)
    for x, py, kind in sites:
        pin(top, (x, py, kind))
        riser(top, x, py, y)
        via1(top, x, y)
    draw.rect(top, "met1", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)


def link(top, points):
    """Short met1 link between neighbouring pins."""
    draw.wire(top, "met1", points, 0.14)


def cap_line(top, x, y1, y2):
    """Met4 line from a capacitor's top plate up to a met3 track."""
    draw.wire(top, "met4", [(x, y1), (x, y2)], 0.3)
    via3(top, x, y2)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("phase_gen")

    pins, _ = place_row(top, ROW_A_CELLS, ROW_A, False)
    pins_b, _ = place_row(top, ROW_B_CELLS, ROW_B, False)
    pins.update(pins_b)

    def at(name, port):
        x, y = pins[name][port]
        return (x, y, "m1" if name in STAGES or port == "RESET_B" else "li")

    # ------------------------------------------------------------------
    # Delay lines, gap pair then auto-zero pair, alike side by side
    # ------------------------------------------------------------------

    az_top = AZ_BODY + AZ_L
    gap_body = az_top - GAP_L
    lines = {
        "gap1": delay_line(top, 0, GAP_LEGS, gap_body, GAP_L),
        "gap2": delay_line(top, GAP_LEGS, GAP_LEGS, gap_body, GAP_L),
        "az1": delay_line(top, 2 * GAP_LEGS, AZ_LEGS, AZ_BODY, AZ_L),
        "az2": delay_line(top, 2 * GAP_LEGS + AZ_LEGS, AZ_LEGS, AZ_BODY, AZ_L),
    }

    def head(line, end):
        x, y = lines[line][end]
        return (x, y, "head")

    # ------------------------------------------------------------------
    # Capacitors on one vss plate over the delay lines
    # ------------------------------------------------------------------

    draw.rect(top, "met3", PLATE[0], PLATE[1], PLATE[2], PLATE[3])
    rises = {}
    for column, (net, offset) in enumerate(UPPER_CAPS):
        x = CAP_X + column * CAP_PITCH
        draw.mim(top, x, UPPER_Y, 4, 4)
        rises[net] = x + offset
    for column, (net, size, side) in enumerate(LOWER_CAPS):
        x = CAP_X + column * CAP_PITCH
        if side > 0:
            x += 4 - size
        draw.mim(top, x, LOWER_Y + 4 - size, size, size)
        plate = x + size / 2
        jog = x - 0.42 if side < 0 else x + size + 0.42
        draw.wire(top, "met4", [(plate, LOWER_Y + 4 - size / 2), (plate, JOG_Y), (jog, JOG_Y)], 0.3)
        rises[net] = jog

    # ------------------------------------------------------------------
    # Delay line ends on met1 tracks under row A
    # ------------------------------------------------------------------

    low_track(top, R_TRACKS[0], [head("gap1", 0), at("gap_drv", "Y")])
    low_track(top, R_TRACKS[1], [head("gap1", 1), at("gap1", "in")])
    low_track(top, R_TRACKS[0], [head("gap2", 0), at("gap1_inv", "Y")])
    low_track(top, R_TRACKS[1], [head("gap2", 1), at("gap2", "in")])
    low_track(top, R_TRACKS[2], [head("az1", 1), at("az_drv", "Y")])
    low_track(top, R_TRACKS[0], [head("az1", 0), at("az1", "in")])
    low_track(top, R_TRACKS[0], [head("az2", 1), at("az1_inv", "Y")])
    low_track(top, R_TRACKS[1], [head("az2", 0), at("az2", "in")], [rises["az2_rc"]])

    # The auto-zero lines run from their right ends, so their sensed ends lie
    # next to the stages. Their capacitors rise between the upper plates and
    # land on the line ends.
    for net, line, y in (("az1_rc", "az1", R_TRACKS[0]), ("az2_rc", "az2", R_TRACKS[1])):
        x, end = rises[net], lines[line][0][0]
        draw.wire(top, "met4", [(x, JOG_Y), (x, y), (end, y)], 0.33)
        draw.via_stack(top, end, y, "met1", "met4")

    # ------------------------------------------------------------------
    # Links between neighbours on met1
    # ------------------------------------------------------------------

    for source, sink in (("gap1", "gap1_inv"), ("az1", "az1_inv"), ("az2", "az2_inv")):
        (x1, y1), (x2, y2) = pins[source]["out"], pins[sink]["A"]
        draw.via_stack(top, x2, y2, "li1", "met1", pad=False)
        link(top, [(x1, y1), (x2, y1), (x2, y2)])
    for source, sink in (("phi1_b", "phi1"), ("phi2", "phi2_b"), ("az1_b", "az1_out"), ("az2_b", "az2_out")):
        (x1, y1), (x2, y2) = pins[source]["Y"], pins[sink]["A"]
        draw.via_stack(top, x1, y1, "li1", "met1", pad=False)
        draw.via_stack(top, x2, y2, "li1", "met1", pad=False)
        link(top, [(x1, y1), (x2, y1), (x2, y2)])

    # the flip-flops' reset pins lie on their own met1, widened here for a via
    for name in ("sync1", "sync2"):
        x, y = pins[name]["RESET_B"]
        draw.rect(top, "met1", x - 0.29, y - 0.16, x + 0.145, y + 0.16)

    # ------------------------------------------------------------------
    # Row A nets
    # ------------------------------------------------------------------

    track(top, A_TRACKS[0], [at("sync2", "Q_N"), at("phi2", "C")])
    track(top, A_TRACKS[1], [at("sync2", "Q"), at("gap_drv", "B"), at("phi1_b", "C")])
    track(top, A_TRACKS[2], [at("gap_drv", "A"), at("phi1_b", "A"), at("phi2", "A"),
                             at("sync1", "CLK"), at("sync2", "CLK")])
    track(top, A_TRACKS[3], [at("gap2", "out"), at("az_drv", "A"), at("phi1_b", "B"), at("phi2", "B")])
    track(top, A_TRACKS[3], [at("sync1", "Q"), at("sync2", "D")])
    track(top, A_TRACKS[4], [at("az2_inv", "Y"), at("az1_b", "B")])
    track(top, A_TRACKS[5], [at("az2", "out"), at("az2_b", "B")])

    # ------------------------------------------------------------------
    # Nets between the rows, in the channel
    # ------------------------------------------------------------------

    # phi1 lies below phi2, where az1_b's input sits beside cnt6_s's
    track(top, C_TRACKS[0], [at("phi1", "Y"), at("az1_b", "A"), at("cnt1_qb", "A"), at("cnt3_s", "B"),
                             at("cnt5_s", "B")])
    track(top, C_TRACKS[0], [at("sync1", "RESET_B"), at("sync2", "RESET_B"), at("en_b", "A")])
    track(top, C_TRACKS[1], [at("phi2", "Y"), at("az2_b", "A"), at("cnt2_s", "B"), at("cnt4_s", "B"),
                             at("cnt6_s", "B")])
    track(top, C_TRACKS[2], [at("phi1_b", "Y"), at("live1", "B")])
    track(top, C_TRACKS[3], [at("phi2_b", "Y"), at("live2", "B")])

    # ------------------------------------------------------------------
    # Row B nets, the window count
    # ------------------------------------------------------------------

    track(top, B_TRACKS[0], [at("en_b", "Y")] + [at("cnt%d_q" % k, "A") for k in range(1, 7)])
    for k in range(2, 7):
        track(top, B_TRACKS[1], [at("cnt%d_s" % k, "X"), at("cnt%d_qb" % k, "A")])
    for k in range(1, 6):
        sinks = [at("cnt%d_qb" % k, "B"), at("cnt%d_s" % (k + 1), "A")]
        track(top, B_TRACKS[2], [at("cnt%d_q" % k, "Y")] + sinks, [rises["cnt%d" % k]])
    track(top, B_TRACKS[2], [at("cnt6_q", "Y"), at("cnt6_qb", "B"), at("live1", "A"), at("live2", "A")],
          [rises["both"]])
    for k in range(1, 7):
        track(top, B_TRACKS[3], [at("cnt%d_qb" % k, "Y"), at("cnt%d_q" % k, "B")], [rises["cnt%d_b" % k]])

    # counter capacitors up to their tracks
    for net, y in [("cnt%d" % k, B_TRACKS[2]) for k in range(1, 6)] + [("both", B_TRACKS[2])] + \
            [("cnt%d_b" % k, B_TRACKS[3]) for k in range(1, 7)]:
        start = JOG_Y if net in dict((name, 0) for name, _, _ in LOWER_CAPS) else UPPER_Y + 3.6
        cap_line(top, rises[net], start, y)

    # ------------------------------------------------------------------
    # Supplies: rails joined at the left end, capacitor plate to vss
    # ------------------------------------------------------------------

    for rail in (ROW_A, ROW_A + draw.ROW_HEIGHT, ROW_B + draw.ROW_HEIGHT):
        draw.rect(top, "met1", -0.5, rail - 0.24, 0.0, rail + 0.24)
    for x, y1, y2 in ((0.23, ROW_A, ROW_B), (-0.25, ROW_A + draw.ROW_HEIGHT, ROW_B + draw.ROW_HEIGHT)):
        riser(top, x, y1, y2)
        via1(top, x, y1)
        via1(top, x, y2)
    # the first flip-flop samples vin
    x, y = pins["sync1"]["D"]
    pin(top, (x, y, "li"))
    riser(top, x, y, ROW_A + draw.ROW_HEIGHT)
    via1(top, x, ROW_A + draw.ROW_HEIGHT)

    plate_y = PLATE[3] - 0.5
    draw.via_stack(top, -0.25, plate_y, "met2", "met3", horizontal=False)
    riser(top, -0.25, plate_y, ROW_A)
    via1(top, -0.25, ROW_A)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    draw.label(top, "met1", 2.0, ROW_A + draw.ROW_HEIGHT, "vin")
    draw.label(top, "met1", 2.0, ROW_A, "vss")
    draw.label(top, "met3", 1.6, A_TRACKS[2], "clk")
    draw.label(top, "met3", 51.6, C_TRACKS[0], "en")
    draw.label(top, "met3", 20.2, C_TRACKS[0], "phi1")
    draw.label(top, "met3", 21.9, C_TRACKS[1], "phi2")
    draw.label(top, "met3", 18.2, C_TRACKS[2], "phi1_b")
    draw.label(top, "met3", 23.4, C_TRACKS[3], "phi2_b")
    for name, port in (("az1_b", "az1_b"), ("az2_b", "az2_b")):
        x, y = pins[name]["Y"]
        draw.label(top, "met1", x, y, port, 0.14)
    for name, pin_name, port in (("az1_out", "Y", "az1"), ("az2_out", "Y", "az2"),
                                 ("live1", "X", "live1"), ("live2", "X", "live2")):
        x, y = pins[name][pin_name]
        draw.via_stack(top, x, y, "li1", "met2", horizontal=False, pad=False)
        draw.label(top, "met2", x, y, port, 0.2)

    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
