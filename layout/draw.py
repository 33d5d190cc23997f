# ==============================================================================
# draw.py  shared drawing helpers for sky130 layouts
# ==============================================================================

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "polyres": (66, 13),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "hvtp":    (78, 44),
    "li1_label":  (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "li1_pin":    (67, 16),
    "met1_pin":   (68, 16),
    "met2_pin":   (69, 16),
    "met3_pin":   (70, 16),
    "met4_pin":   (71, 16),
}

# cut below each metal, its size and the enclosures (all sides, one pair of sides)
VIAS = {
    "met1": ("mcon", 0.17, (0.0, 0.0), (0.03, 0.06)),
    "met2": ("via", 0.15, (0.055, 0.085), (0.055, 0.085)),
    "met3": ("via2", 0.20, (0.04, 0.085), (0.065, 0.065)),
    "met4": ("via3", 0.20, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li1", "met1", "met2", "met3", "met4"]
WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
ROW_HEIGHT = 2.72


def snap(value, grid=0.005):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / grid) * grid, 4)


def layer(cell, name):
    """Layer index of a named layer in the cell's layout."""
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle on a named layer, corners in um."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def centred(cell, name, x, y, width, height):
    """Draw a rectangle centred on (x, y)."""
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut_array(cell, name, x1, y1, x2, y2, size, space, margin):
    """Fill a box with square cuts, centred, at least margin inside its edges."""
    count_x = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
    count_y = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
    start_x = (x1 + x2) / 2 - (count_x * (size + space) - space) / 2
    start_y = (y1 + y2) / 2 - (count_y * (size + space) - space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = snap(start_x + i * (size + space))
            y = snap(start_y + j * (size + space))
            rect(cell, name, x, y, x + size, y + size)
    return count_x * count_y


# ------------------------------------------------------------------------------
# Wires, vias and labels
# ------------------------------------------------------------------------------

def wire(cell, name, points, width=None):
    """Draw a Manhattan wire through points, square ends reaching past each point by half a width."""
    width = width or WIDTH[name]
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_stack(cell, x, y, bottom, top, horizontal=True, pad=True):
    """Draw the cuts and pads from layer bottom up to layer top, centred on (x, y); pad=False leaves li1 alone."""
    start, stop = STACK.index(bottom), STACK.index(top)
    for level in range(start + 1, stop + 1):
        upper = STACK[level]
        lower = STACK[level - 1]
        cut, size, below, above = VIAS[upper]
        centred(cell, cut, x, y, size, size)
        for metal, (small, large) in ((lower, below), (upper, above)):
            if metal == "li1":
                if not pad:
                    continue
                width, height = 0.17, 0.17 + 2 * 0.08
                if horizontal:
                    width, height = height, width
            else:
                width, height = size + 2 * large, size + 2 * small
                if not horizontal:
                    width, height = height, width
                # pads of the lower metals keep their minimum area
                if metal == "met1":
                    width, height = max(width, 0.29), max(height, 0.29)
                if metal == "met2":
                    width, height = max(width, 0.26), max(height, 0.26)
                if metal in ("met3", "met4"):
                    if horizontal:
                        width = max(width, 0.75)
                    else:
                        height = max(height, 0.75)
            centred(cell, metal, x, y, width, height)


def label(cell, name, x, y, text, size=0.3):
    """Label a port on a metal, with a pin shape under the text."""
    cell.shapes(layer(cell, name + "_label")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    centred(cell, name + "_pin", x, y, size, size)


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------

def mos(cell, kind, x, y, w, l, fingers=1, gate="top"):
    """Draw a MOS with its diffusion at lower left (x, y); returns its terminal centres on met1."""
    contact = 0.17
    gap = 0.06
    diff_end = gap + contact + gap
    pitch = l + diff_end
    length = fingers * pitch + diff_end
    x1, y1, x2, y2 = x, y, x + length, y + w

    # diffusion, implants and well
    rect(cell, "diff", x1, y1, x2, y2)
    if kind.startswith("nfet"):
        rect(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    else:
        rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    # source and drain columns
    terminals = {"s": [], "d": []}
    for column in range(fingers + 1):
        centre = x1 + gap + contact / 2 + column * pitch
        count = max(1, int((w - 2 * 0.04 - contact) / 0.34 + 1e-6) + 1)
        span = count * 0.34 - 0.17
        for k in range(count):
            cy = y1 + w / 2 - span / 2 + k * 0.34 + contact / 2
            centred(cell, "licon", centre, cy, contact, contact)
        reach = max(w, span + 0.16) / 2
        rect(cell, "li1", centre - 0.085, y1 + w / 2 - reach, centre + 0.085, y1 + w / 2 + reach)
        count = max(1, int((w - 2 * 0.06 - contact) / 0.36 + 1e-6) + 1)
        span = count * 0.36 - 0.19
        for k in range(count):
            cy = y1 + w / 2 - span / 2 + k * 0.36 + contact / 2
            centred(cell, "mcon", centre, cy, contact, contact)
        rect(cell, "met1", centre - 0.115, y1, centre + 0.115, max(y2, y1 + 0.42))
        terminals["s" if column % 2 == 0 else "d"].append((centre, y1 + w / 2))

    # gates joined by a poly bar with its contact
    bar_low = y2 + 0.19 if gate == "top" else y1 - 0.19 - 0.27
    bar_high = bar_low + 0.27
    gx1 = x1 + diff_end
    gx2 = x2 - diff_end
    for finger in range(fingers):
        px = x1 + diff_end + finger * pitch
        if gate == "top":
            rect(cell, "poly", px, y1 - 0.13, px + l, bar_high)
        else:
            rect(cell, "poly", px, bar_low, px + l, y2 + 0.13)
    centre = (gx1 + gx2) / 2
    half = max((gx2 - gx1) / 2, 0.165)
    rect(cell, "poly", centre - half, bar_low, centre + half, bar_high)
    gy = (bar_low + bar_high) / 2
    centred(cell, "licon", centre, gy, contact, contact)
    centred(cell, "npc", centre, gy, contact + 0.2, contact + 0.2)
    centred(cell, "li1", centre, gy, contact + 0.18, contact)
    centred(cell, "mcon", centre, gy, contact, contact)
    centred(cell, "met1", centre, gy, 0.29, 0.29)
    terminals["g"] = (centre, gy)
    terminals["box"] = (x1, y1, x2, y2)
    return terminals


def tap(cell, kind, x1, y1, x2, y2):
    """Draw a substrate (ptap) or well (ntap) tie with contacts up to met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "ntap":
        grow_x = max(0.18, (0.84 - (x2 - x1)) / 2)
        grow_y = max(0.18, (0.84 - (y2 - y1)) / 2)
        rect(cell, "nwell", x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
    cut_array(cell, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    rect(cell, "li1", x1, y1, x2, y2)
    cut_array(cell, "mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)
    rect(cell, "met1", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def resistor(cell, x, y, l, count=1, pitch=0.83, w=0.35):
    """Draw count vertical res_high_po of body l side by side from (x, y) up; returns their (bottom, top) heads on li1."""
    head = 2.08
    y1, y2 = y - head, y + l + head
    reach = max(w / 2 + 0.11, pitch / 2)
    left, right = x - reach + 0.11, x + (count - 1) * pitch + reach - 0.11

    # implants shared by the array
    rect(cell, "psdm", left - 0.11, y1 - 0.11, right + 0.11, y2 + 0.11)
    rect(cell, "npc", left - 0.11, y1 - 0.095, right + 0.11, y2 + 0.095)
    rect(cell, "rpm", min(left - 0.46, x - 0.635), y1 - 0.2, max(right + 0.46, x + 0.635), y2 + 0.2)

    heads = []
    for k in range(count):
        centre = x + k * pitch
        x1, x2 = centre - w / 2, centre + w / 2
        rect(cell, "poly", x1, y1, x2, y2)
        rect(cell, "polyres", x1, y, x2, y + l)
        ends = []
        for bottom in (y1 + 0.08, y + l):
            rect(cell, "licon", centre - 0.095, bottom, centre + 0.095, bottom + 2.0)
            rect(cell, "li1", x1, bottom - 0.08, x2, bottom + 2.08)
            ends.append((centre, bottom + 1.0))
        heads.append(tuple(ends))
    return heads


def mim(cell, x, y, w, l):
    """Draw a cap_mim_m3_1 with its capm at lower left (x, y); top plate on met4, bottom on met3."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cut_array(cell, "via3", x, y, x + w, y + l, 0.2, 0.2, 0.3)
    rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return (x + w / 2, y + l / 2)


# ------------------------------------------------------------------------------
# Kit standard cells
# ------------------------------------------------------------------------------

_kit = None


def kit_cell(layout, name):
    """Copy a sky130_fd_sc_hd cell from the kit GDS into layout, once."""
    global _kit
    full = name if name.startswith("sky130_fd_sc_hd__") else "sky130_fd_sc_hd__" + name
    if layout.has_cell(full):
        return layout.cell(full)
    if _kit is None:
        _kit = db.Layout()
        _kit.read(KIT_CELLS)
    target = layout.create_cell(full)
    target.copy_tree(_kit.cell(full))
    return target


def place(cell, name, x, y, flip=False):
    """Place a kit standard cell with its lower left at (x, y); flipped cells hang down from y + 2.72."""
    layout = cell.layout()
    master = kit_cell(layout, name)
    if flip:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + ROW_HEIGHT))
    else:
        trans = db.DTrans(db.DVector(x, y))
    return insert_cell(cell, master, trans)


def insert_cell(cell, master, trans):
    """Insert a placed kit cell and return its pins as {name: [(x, y), ...]}."""
    layout = cell.layout()
    cell.insert(db.DCellInstArray(master.cell_index(), trans))
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != LAYERS["li1_label"]:
            continue
        for shape in master.shapes(index).each():
            if shape.is_text():
                point = trans * shape.dtext.trans.disp.to_p()
                pins.setdefault(shape.text_string, []).append((round(point.x, 3), round(point.y, 3)))
    return pins


def cell_width(layout, name):
    """Width of a kit standard cell on its placement grid."""
    master = kit_cell(layout, name)
    box = master.dbbox()
    return round(box.right - 0.19 - max(0.0, box.left + 0.19), 3)


def folded_resistor(cell, x, y, h, count, pitch=0.6, w=0.35):
    """Draw one res_high_po folded into count legs of height h from (x, y) up, heads on top; returns both heads."""
    right = x + (count - 1) * pitch
    top = y + h
    for k in range(count):
        centre = x + k * pitch
        rect(cell, "poly", centre - w / 2, y, centre + w / 2, top)
    for k in range(count - 1):
        centre = x + k * pitch
        low = y if k % 2 == 0 else top - w
        rect(cell, "poly", centre - w / 2, low, centre + pitch + w / 2, low + w)
    rect(cell, "polyres", x - w / 2, y, right + w / 2, top)

    # implants over the whole fold
    reach = max(w / 2 + 0.11, pitch / 2)
    rect(cell, "psdm", x - reach, y - 0.11, right + reach, top + 2.08 + 0.11)
    rect(cell, "npc", x - reach, y - 0.095, right + reach, top + 2.08 + 0.095)
    rect(cell, "rpm", x - max(reach, 0.635), y - 0.2, right + max(reach, 0.635), top + 2.08 + 0.2)

    heads = []
    for centre in (x, right):
        rect(cell, "poly", centre - w / 2, top, centre + w / 2, top + 2.08)
        rect(cell, "licon", centre - 0.095, top, centre + 0.095, top + 2.0)
        rect(cell, "li1", centre - w / 2, top - 0.08, centre + w / 2, top + 2.08)
        heads.append((centre, top + 1.0))
    return heads
