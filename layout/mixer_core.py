#!/usr/bin/env python3
# ------------------------------------------------------------------
# mixer_core.py  Drawn stacked Gilbert mixer core
# ------------------------------------------------------------------
import math
import os
import sys
import tempfile

import gdstk

# ------------------------------------------------------------------
# Layers (layer, datatype)
# ------------------------------------------------------------------
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
M1, M2, M3, M4, M5, TM1 = range(len(METALS))
TEXTS  = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25),
          METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# cut layer, size, space, enclosure by the metals on both sides
# Via spaces are the array values (Vn.b1), which hold for any array size.
CUTS = ((VIA1,    0.19, 0.29, 0.06),
        (VIA2,    0.19, 0.29, 0.06),
        (VIA3,    0.19, 0.29, 0.06),
        (VIA4,    0.19, 0.29, 0.06),
        (TOPVIA1, 0.42, 0.42, 0.42))

GRID = 0.005

# ------------------------------------------------------------------
# Devices, sizes as in the schematic
# ------------------------------------------------------------------
DEVICES = {
    "gm_half":    ("nmos",  {"w": "37u", "l": "0.2u", "ng": "8"}),
    "quad_half":  ("nmos",  {"w": "19.5u", "l": "0.3u", "ng": "6"}),
    "cap_input":  ("cmim",  {"w": "55u", "l": "55u"}),
    "cap_couple": ("cmim",  {"w": "36.5u", "l": "36.5u"}),
    "cap_lo":     ("cmim",  {"w": "18u", "l": "18u"}),
    "cap_shunt":  ("cmim",  {"w": "13.9u", "l": "13.9u"}),
    "res_gm":     ("rppd",  {"w": "0.5u", "l": "9.5u", "b": "0"}),
    "res_lo":     ("rppd",  {"w": "0.5u", "l": "3.7u", "b": "0"}),
    "res_load":   ("rppd",  {"w": "4u", "l": "12.1u", "b": "0"}),
}

# nMOS halves: Activ size, diffusion stripe pitch, gate length, fingers
GM_MOS   = {"width": 4.94, "height": 4.625, "pitch": 0.58, "length": 0.2, "fingers": 8}
QUAD_MOS = {"width": 4.38, "height": 3.25,  "pitch": 0.68, "length": 0.3, "fingers": 6}

# ------------------------------------------------------------------
# Floorplan, um (signal axis at y = 0)
# ------------------------------------------------------------------
EDGE_TOP    = 60.0
EDGE_BOTTOM = -60.0

INPUT_CAP_X   = 4.0       # lower left corner of the p input MIM
INPUT_CAP_Y   = 3.0
INPUT_CAP     = 55.0
GM_FEED_X     = 62.0
GM_FEED_Y     = 1.2       # near end of the p gate feed body
GM_FEED_L     = 9.5

GM_ROW_X      = 68.5      # left Activ edge of the first half
GM_ROW_GAP    = 1.0
GM_EDGE_Y     = 2.315     # Activ edge of a half, away from its gate
GM_RING_INNER = (66.5, 93.3, 6.0)     # left, right, |y|
RING_WIDTH    = 2.0

COUPLER_X     = 97.0
COUPLER_Y     = 8.0
COUPLER       = 36.5

QUAD_X        = 153.0
QUAD_GAP      = 1.0
QUAD_EDGE_Y   = 3.0
QUAD_RING_INNER = (QUAD_X - 8.0, QUAD_X + 28.5, 10.0)
# The drain lines reach under the g_p connector as they do under g_n, so
# that the two LO phases see the same crossings.
QUAD_GATE_SPAN  = (QUAD_X - 2.6, QUAD_X + 23.1)
QUAD_DRAIN_SPAN = (QUAD_X - 2.6, QUAD_X + 27.6)
QUAD_SOURCE_BAR = (1.6, 2.6)      # |y| of the s_p and s_n bars
VERTICAL_WIDTH  = 1.2

LO_CAP_Y      = -40.0
LO_CAP        = 18.0
LO_FEED_Y     = -27.7
LO_FEED_L     = 3.7

LOAD_X        = QUAD_X + 34.0
LOAD_Y        = 3.0       # inner edge of the p load body
LOAD_W        = 4.0
LOAD_L        = 12.1
SHUNT_X       = LOAD_X + 21.5
SHUNT_Y       = 2.0
SHUNT         = 13.9
EDGE_RIGHT    = SHUNT_X + SHUNT + 3.6


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut_array(cell, cut, x0, y0, x1, y1, margin_x=None, margin_y=None):
    layer, size, space, margin = cut
    margin_x = margin if margin_x is None else margin_x
    margin_y = margin if margin_y is None else margin_y
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = math.floor((x1 - x0 - 2 * margin_x + space) / (size + space) + 1e-9)
    rows = math.floor((y1 - y0 - 2 * margin_y + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x0}, {y0}, {x1}, {y1})")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    start_x = math.ceil(((x0 + x1 - span_x) / 2) / GRID) * GRID
    start_y = math.ceil(((y0 + y1 - span_y) / 2) / GRID) * GRID
    for i in range(columns):
        for j in range(rows):
            left = start_x + i * (size + space)
            bottom = start_y + j * (size + space)
            box(cell, layer, left, bottom, left + size, bottom + size)


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal pads from METALS[bottom] to METALS[top] joined by via arrays."""
    for level in range(bottom, top + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        cut_array(cell, CUTS[level], x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    layer, texttype = TEXTS[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def place(top, device, x, y, rotation=0.0, mirror=False):
    top.add(gdstk.Reference(device, (snap(x), snap(y)),
                            rotation=rotation, x_reflection=mirror))


# ------------------------------------------------------------------
# Kit PCells through KLayout
# ------------------------------------------------------------------
def make_cells(pdk_root, specs, scratch, name):
    """Make each (key, pcell, params) of specs and read the cells into gdstk."""
    import klayout.db
    sys.modules["pya"] = klayout.db
    python_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for folder in (python_dir, os.path.join(python_dir, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    made = []
    for key, pcell, params in specs:
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {pcell} {params} was not made")
        made.append((key, cell.cell_index()))

    # The writer skips some library proxies, so static copies are written.
    options = klayout.db.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    keys = {}
    for key, index in made:
        static = layout.convert_cell_to_static(index)
        options.add_cell(static)
        keys[layout.cell(static).name] = key
    path = os.path.join(scratch, name + ".gds")
    layout.write(path, options)

    cells = {}
    for cell in gdstk.read_gds(path).cells:
        if cell.name in keys:
            key = keys[cell.name]
            cell.name = "mixer_core_" + str(key)
            cells[key] = cell
    if len(cells) != len(specs):
        raise RuntimeError(f"expected {len(specs)} PCells in {path}, read {len(cells)}")
    return cells


def ring_taps(inner):
    left, right, half_height = inner
    horizontal = (f"ptap_{right - left + 2 * RING_WIDTH:g}x{RING_WIDTH:g}").replace(".", "p")
    vertical = (f"ptap_{RING_WIDTH:g}x{2 * half_height:g}").replace(".", "p")
    return [(horizontal, "ptap1", {"w": f"{right - left + 2 * RING_WIDTH:g}u",
                                   "l": f"{RING_WIDTH:g}u"}),
            (vertical, "ptap1", {"w": f"{RING_WIDTH:g}u", "l": f"{2 * half_height:g}u"})]


def draw_ring(top, taps, inner):
    left, right, half_height = inner
    (horizontal, _, _), (vertical, _, _) = ring_taps(inner)
    horizontal, vertical = taps[horizontal], taps[vertical]
    place(top, horizontal, left - RING_WIDTH, half_height)
    place(top, horizontal, left - RING_WIDTH, -half_height - RING_WIDTH)
    place(top, vertical, left - RING_WIDTH, -half_height)
    place(top, vertical, right, -half_height)

    # Metal1 is drawn over the whole ring because the tap strips leave
    # Metal1 gaps at the corners.
    inset = 0.08
    outer_left, outer_right = left - RING_WIDTH + inset, right + RING_WIDTH - inset
    for sign in (1, -1):
        box(top, METAL1, outer_left, sign * (half_height + inset),
            outer_right, sign * (half_height + RING_WIDTH - inset))
    for x_inner, x_outer in ((left - inset, outer_left), (right + inset, outer_right)):
        box(top, METAL1, x_outer, -half_height - RING_WIDTH + inset,
            x_inner, half_height + RING_WIDTH - inset)


# ------------------------------------------------------------------
# One nMOS half: drain strap, source plate and gate bar
# ------------------------------------------------------------------
def draw_half(top, device, mos, x0, edge_y, flip, drain_lines, gate_line, source_end):
    """Place one nMOS PCell and wire its drains, sources and gates. Local y
    starts at the Activ edge edge_y on the source side and grows towards the
    gate bar, upwards or, with flip, downwards. Returns the drain strap's x
    span."""
    sign = -1 if flip else 1
    width, height, pitch = mos["width"], mos["height"], mos["pitch"]

    def y(local):
        return edge_y + sign * local

    def lbox(layer, left, bottom, right, upper):
        box(top, layer, x0 + left, y(bottom), x0 + right, y(upper))

    place(top, device, x0, edge_y, mirror=flip)

    stripes = [0.15 + i * pitch for i in range(mos["fingers"] + 1)]
    fingers = [0.34 + mos["length"] / 2 + j * pitch for j in range(mos["fingers"])]
    drains, sources = stripes[1::2], stripes[0::2]

    # drain stripes to the Metal2 strap
    for center in drains:
        lbox(METAL1, center - 0.13, 0.1, center + 0.13, height - 0.1)
        cut_array(top, CUTS[0], x0 + center - 0.13, y(0.1), x0 + center + 0.13,
                  y(height - 0.1), margin_x=0.035, margin_y=0.06)
    strap_left, strap_right = drains[0] - 0.25, drains[-1] + 0.25
    lbox(METAL2, strap_left, 0.05, strap_right, height - 0.05)
    for line_bottom, line_top in drain_lines:
        cut_array(top, CUTS[1], x0 + strap_left, line_bottom, x0 + strap_right, line_top)

    # source stripes to the plate
    for center in sources:
        lbox(METAL1, center - 0.08, -0.45, center + 0.08, 0.0)
    lbox(METAL1, 0.0, source_end, width, -0.4)

    # gate bar and stub to the gate line
    overhang = max(mos["length"] / 2, 0.15)
    lbox(GATPOLY, fingers[0] - overhang, height + 0.17, fingers[-1] + overhang, height + 0.54)
    for center in fingers:
        lbox(CONT, center - 0.08, height + 0.28, center + 0.08, height + 0.44)
    lbox(METAL1, fingers[0] - 0.13, height + 0.23, fingers[-1] + 0.13, height + 0.49)
    line_bottom, line_top = gate_line
    far = max(abs(line_bottom - edge_y), abs(line_top - edge_y))
    middle = width / 2
    lbox(METAL1, middle - 0.4, height + 0.23, middle + 0.4, far)
    cut_array(top, CUTS[0], x0 + middle - 0.4, line_bottom, x0 + middle + 0.4, line_top)
    return x0 + strap_left, x0 + strap_right


# ------------------------------------------------------------------
# End dummy, a poly finger tied to the ring
# ------------------------------------------------------------------
def draw_dummy(top, x, length, near, ring_y):
    """Poly finger of the row's gate length at x, from near (signed y) to a
    contact below the ring's inner edge ring_y (signed), tied to its Metal1."""
    sign = 1 if ring_y > near else -1
    middle = x + length / 2
    pad = max(length, 0.3) / 2
    box(top, GATPOLY, x, near, x + length, ring_y - sign * 0.45)
    box(top, GATPOLY, middle - pad, ring_y - sign * 0.75, middle + pad, ring_y - sign * 0.45)
    box(top, CONT, middle - 0.08, ring_y - sign * 0.68, middle + 0.08, ring_y - sign * 0.52)
    box(top, METAL1, middle - 0.16, ring_y - sign * 0.78, middle + 0.16, ring_y + sign * 0.4)


# ------------------------------------------------------------------
# Input blocks and gate feeds
# ------------------------------------------------------------------
def draw_input(top, cells, gate_lines):
    cap = cells["cap_input"]
    plate = INPUT_CAP_Y - 0.6
    for sign, rf, gate_line in ((1, "rf_p", gate_lines[0]), (-1, "rf_n", gate_lines[1])):
        bottom = INPUT_CAP_Y if sign > 0 else -INPUT_CAP_Y - INPUT_CAP
        place(top, cap, INPUT_CAP_X, bottom)

        # RF pin on the top plate
        middle = sign * (INPUT_CAP_Y + INPUT_CAP / 2)
        box(top, TOPMETAL1, 0.0, middle - 2.5, INPUT_CAP_X + 5.0, middle + 2.5)
        label(top, TOPMETAL1, rf, 0.5, middle)

        # bottom plate to the gate line through a TopMetal1 jumper
        # The plate's Metal5 is over 200 times the gate area of its half
        # (Ant.b), so it meets the gate only once TopMetal1 is etched.
        edge = INPUT_CAP_X + INPUT_CAP + 0.6
        jumper = (edge + 0.7, edge + 2.6)
        gate_pad = (sign * (plate + 1.2), sign * (plate + 3.0))
        plate_tab = (sign * (plate + 3.8), sign * (plate + 5.8))
        box(top, METAL5, edge - 0.6, plate_tab[0], jumper[1], plate_tab[1])
        stack(top, jumper[0], plate_tab[0], jumper[1], plate_tab[1], M5, TM1)
        stack(top, jumper[0], gate_pad[0], jumper[1], gate_pad[1], M2, TM1)
        box(top, TOPMETAL1, jumper[0], gate_pad[0], jumper[1], plate_tab[1])

        # gate feed, far end to the gate line
        feed = cells["res_gm"]
        place(top, feed, GM_FEED_X, sign * GM_FEED_Y, mirror=sign < 0)
        far_pad = GM_FEED_Y + GM_FEED_L
        box(top, METAL1, GM_FEED_X, sign * far_pad, GM_FEED_X + 0.5, sign * (far_pad + 0.9))
        cut_array(top, CUTS[0], GM_FEED_X, sign * far_pad, GM_FEED_X + 0.5, sign * (far_pad + 0.9))
        line_bottom, line_top = gate_line
        box(top, METAL2, GM_FEED_X - 0.05, sign * far_pad + sign * 0.9,
            GM_FEED_X + 0.55, line_top if sign > 0 else line_bottom)

    # vb_gm between the near ends of the feeds
    box(top, METAL1, GM_FEED_X, -GM_FEED_Y, GM_FEED_X + 0.5, GM_FEED_Y)
    cut_array(top, CUTS[0], GM_FEED_X, -0.4, GM_FEED_X + 0.5, 0.4)
    box(top, METAL2, 0.0, -0.4, GM_FEED_X + 0.5, 0.4)
    label(top, METAL2, "vb_gm", 0.5, 0.0)


# ------------------------------------------------------------------
# Transconductor row, ABBA with end dummies
# ------------------------------------------------------------------
def draw_gm(top, cells):
    mos = GM_MOS
    height = mos["height"]
    d_p_bus = (1.3, 2.2)
    d_n_bus = (-2.2, -1.3)
    gate_local = (height + 1.9, height + 2.5)
    gate_p = (gate_local[0] - GM_EDGE_Y, gate_local[1] - GM_EDGE_Y)
    gate_n = (GM_EDGE_Y - gate_local[1], GM_EDGE_Y - gate_local[0])
    ring_left, _, ring_y = GM_RING_INNER
    source_end = -(ring_y + 0.4 - GM_EDGE_Y)

    pitch = mos["width"] + GM_ROW_GAP
    row_right = GM_ROW_X + 3 * pitch + mos["width"]
    for index, kind in enumerate("ABBA"):
        x0 = GM_ROW_X + index * pitch
        if kind == "A":
            bus = d_p_bus
            strap = draw_half(top, cells["gm_half"], mos, x0, -GM_EDGE_Y, False,
                              [bus], gate_p, source_end)
        else:
            bus = d_n_bus
            strap = draw_half(top, cells["gm_half"], mos, x0, GM_EDGE_Y, True,
                              [bus], gate_n, source_end)
        stack(top, strap[0], bus[0], strap[1], bus[1], M3, M5)

    # end dummies
    # The left one is tied above the axis and the right one below it, so
    # that each gate line crosses one dummy.
    ring_y = GM_RING_INNER[2]
    for x, sign in ((GM_ROW_X - 0.34 - mos["length"], 1), (row_right + 0.34, -1)):
        draw_dummy(top, x, mos["length"], -sign * (GM_EDGE_Y + 0.18), sign * ring_y)

    # gate lines from the input blocks
    for bottom, upper in (gate_p, gate_n):
        box(top, METAL2, INPUT_CAP_X + INPUT_CAP + 0.4, bottom, row_right + 0.6, upper)

    draw_ring(top, cells, GM_RING_INNER)
    label(top, METAL1, "vss", ring_left - 1.0, 0.0)

    # drain buses out to the couplers
    # The buses run on Metal5 and 2.6 um apart to keep the tank node small.
    # On Metal3 side by side they coupled d_p to d_n.
    riser = (COUPLER_X + 2.5, COUPLER_X + 5.5)
    for (bottom, upper), sign in ((d_p_bus, 1), (d_n_bus, -1)):
        box(top, METAL5, GM_ROW_X - 0.2, bottom, riser[1], upper)
        box(top, METAL5, riser[0], sign * 1.3, riser[1], sign * 5.5)
    return gate_p, gate_n


# ------------------------------------------------------------------
# Couplers with the d and s pins
# ------------------------------------------------------------------
def draw_couplers(top, cells, vertical_x):
    cap = cells["cap_couple"]
    riser = (COUPLER_X + 2.5, COUPLER_X + 5.5)
    plate_top = COUPLER_Y + COUPLER + 0.6
    for sign, d_name, s_name, s_x in ((1, "d_p", "s_p", vertical_x["s_p"]),
                                     (-1, "d_n", "s_n", vertical_x["s_n"])):
        bottom = COUPLER_Y if sign > 0 else -COUPLER_Y - COUPLER
        place(top, cap, COUPLER_X, bottom)
        edge = EDGE_TOP if sign > 0 else EDGE_BOTTOM

        # d: drain bus up to the top plate and the pin
        stack(top, riser[0], sign * 2.5, riser[1], sign * 5.5, M5, TM1)
        box(top, TOPMETAL1, riser[0], sign * 2.5, riser[1], sign * (COUPLER_Y + 1.0))
        box(top, TOPMETAL1, riser[0], sign * (COUPLER_Y + COUPLER - 1.0), riser[1], edge)
        label(top, TOPMETAL1, d_name, sum(riser) / 2, edge - sign * 0.5)

        # s: bottom plate to the quad and the pin
        tab = (sign * 12.0, sign * 14.0)
        box(top, METAL5, COUPLER_X + COUPLER, tab[0], s_x + VERTICAL_WIDTH / 2, tab[1])
        stack(top, s_x - VERTICAL_WIDTH / 2, tab[0], s_x + VERTICAL_WIDTH / 2, tab[1], M4, M5)
        pin_x = (COUPLER_X + 30.0, COUPLER_X + 33.0)
        box(top, METAL5, pin_x[0], sign * (plate_top - 0.6), pin_x[1], edge)
        label(top, METAL5, s_name, sum(pin_x) / 2, edge - sign * 0.5)


# ------------------------------------------------------------------
# Switching quad, 2 by 4 common centroid
# ------------------------------------------------------------------
def draw_quad(top, cells):
    mos = QUAD_MOS
    height = mos["height"]
    edge = QUAD_EDGE_Y

    # line heights above the axis, mirrored below
    drain_inner = (edge + 0.2, edge + 1.4)
    drain_outer = (edge + 1.85, edge + 3.05)
    gate_inner = (edge + height + 1.0, edge + height + 1.6)
    gate_outer = (edge + height + 2.1, edge + height + 2.7)

    def below(line):
        return (-line[1], -line[0])

    lines = {
        "top":    {"if_p": drain_inner, "if_n": drain_outer,
                   "g_p": gate_outer, "g_n": gate_inner, "s_p": QUAD_SOURCE_BAR},
        "bottom": {"if_n": below(drain_inner), "if_p": below(drain_outer),
                   "g_p": below(gate_inner), "g_n": below(gate_outer),
                   "s_n": below(QUAD_SOURCE_BAR)},
    }

    # Each row holds the pair on one source, ABBA, so s_p stays above the
    # axis and s_n below it. The rows mirror onto each other with s and if
    # swapped and each LO phase kept.
    switches = {"M1": ("if_p", "g_p", "s_p"), "M2": ("if_n", "g_n", "s_p"),
                "M3": ("if_p", "g_n", "s_n"), "M4": ("if_n", "g_p", "s_n")}
    rows = {"top": ("M1", "M2", "M2", "M1"), "bottom": ("M4", "M3", "M3", "M4")}

    pitch = mos["width"] + QUAD_GAP
    source_end = -(edge - QUAD_SOURCE_BAR[0])
    vertical_x = {"s_p": QUAD_X - 6.0, "s_n": QUAD_X - 6.0, "g_p": QUAD_X - 2.0,
                  "g_n": QUAD_X + 22.5, "if_p": QUAD_X + 25.5, "if_n": QUAD_X + 27.0}
    half = VERTICAL_WIDTH / 2
    for row, order in rows.items():
        flip = row == "bottom"
        edge_y = -edge if flip else edge
        row_lines = lines[row]
        for column, switch in enumerate(order):
            drain, gate, source = switches[switch]
            draw_half(top, cells["quad_half"], mos, QUAD_X + column * pitch, edge_y, flip,
                      [row_lines[drain]], row_lines[gate], source_end)

        # end dummies, tied to the ring beside the row
        row_right = QUAD_X + 3 * pitch + mos["width"]
        near = edge_y - (0.18 if not flip else -0.18)
        ring_y = -QUAD_RING_INNER[2] if flip else QUAD_RING_INNER[2]
        for x in (QUAD_X - 0.34 - mos["length"], row_right + 0.34):
            draw_dummy(top, x, mos["length"], near, ring_y)

        # horizontal lines across the array
        for net in ("if_p", "if_n"):
            bottom, upper = row_lines[net]
            box(top, METAL3, QUAD_DRAIN_SPAN[0], bottom, QUAD_DRAIN_SPAN[1], upper)
        for net in ("g_p", "g_n"):
            bottom, upper = row_lines[net]
            box(top, METAL2, QUAD_GATE_SPAN[0], bottom, QUAD_GATE_SPAN[1], upper)

        # source bar on Metal1 out to the s connector
        bottom, upper = row_lines[source]
        x = vertical_x[source]
        box(top, METAL1, x - half, bottom, QUAD_X + 3 * pitch + mos["width"], upper)
        stack(top, x - half, bottom, x + half, upper, M1, M4)

    # vertical connectors
    # The gate connectors keep at least 1.8 um from the s and if connectors,
    # so that neither twin of s or if couples more to one LO phase.
    spans = {"s_p": (QUAD_SOURCE_BAR[0], 14.0), "s_n": (-14.0, -QUAD_SOURCE_BAR[0]),
             "g_p": (-21.0, gate_outer[1]), "g_n": (-21.0, gate_inner[1]),
             "if_p": (-drain_outer[1], 6.0), "if_n": (-6.0, drain_outer[1])}
    for net, (bottom, upper) in spans.items():
        x = vertical_x[net]
        box(top, METAL4, x - half, bottom, x + half, upper)
        if net.startswith("s"):
            continue
        for row in ("top", "bottom"):
            line_bottom, line_top = lines[row][net]
            lowest = M2 if net.startswith("g") else M3
            stack(top, x - half, line_bottom, x + half, line_top, lowest, M4)

    draw_ring(top, cells, QUAD_RING_INNER)
    return vertical_x


# ------------------------------------------------------------------
# LO blocks and feeds below the quad
# ------------------------------------------------------------------
def draw_lo(top, cells, vertical_x):
    cap = cells["cap_lo"]
    feed = cells["res_lo"]
    center = (vertical_x["g_p"] + vertical_x["g_n"]) / 2
    feed_offset = 1.4
    half = VERTICAL_WIDTH / 2
    cap_top = LO_CAP_Y + LO_CAP
    link = (-17.6, -16.6)
    for sign, gate, lo in ((-1, "g_p", "lo_p"), (1, "g_n", "lo_n")):
        x = vertical_x[gate]
        place(top, cap, x - LO_CAP / 2, LO_CAP_Y)

        # bottom plate up to the gate connector
        box(top, METAL5, x - 0.8, cap_top + 0.4, x + 0.8, cap_top + 2.6)
        stack(top, x - half, cap_top + 1.0, x + half, cap_top + 2.6, M4, M5)

        # LO pin on the top plate
        box(top, TOPMETAL1, x - 1.5, EDGE_BOTTOM, x + 1.5, LO_CAP_Y + 2.0)
        label(top, TOPMETAL1, lo, x, EDGE_BOTTOM + 0.5)

        # feed resistor, far end to the gate connector
        feed_x = center + sign * feed_offset - (0.5 if sign < 0 else 0.0)
        place(top, feed, feed_x, LO_FEED_Y)
        far_pad = LO_FEED_Y + LO_FEED_L
        stack(top, feed_x, far_pad, feed_x + 0.5, far_pad + 0.9, M1, M3)
        box(top, METAL3, feed_x, far_pad, feed_x + 0.5, link[1])
        box(top, METAL3, min(x - half, feed_x), link[0], max(x + half, feed_x + 0.5), link[1])
        stack(top, x - half, link[0], x + half, link[1], M3, M4)

    # vb_lo between the near ends of the feeds
    left = center - feed_offset - 0.5
    right = center + feed_offset + 0.5
    box(top, METAL1, left, LO_FEED_Y - 0.9, right, LO_FEED_Y)
    cut_array(top, CUTS[0], center - 0.75, LO_FEED_Y - 0.9, center + 0.75, LO_FEED_Y)
    box(top, METAL2, center - 0.75, EDGE_BOTTOM, center + 0.75, LO_FEED_Y)
    label(top, METAL2, "vb_lo", center, EDGE_BOTTOM + 0.5)


# ------------------------------------------------------------------
# IF load, shunt and pins
# ------------------------------------------------------------------
def draw_load(top, cells, vertical_x):
    load = cells["res_load"]
    shunt = cells["cap_shunt"]
    half = VERTICAL_WIDTH / 2
    exit_y = 5.0
    near_x = LOAD_X - 1.6
    far_x = LOAD_X + LOAD_L
    riser = {"if_p": SHUNT_X - 3.0, "if_n": SHUNT_X - 6.0}
    for sign, net in ((1, "if_p"), (-1, "if_n")):
        body_bottom = LOAD_Y if sign > 0 else -LOAD_Y - LOAD_W
        place(top, load, far_x, body_bottom, rotation=math.pi / 2)

        # dummy poly strip outside the resistor
        dummy = body_bottom + sign * 5.5
        box(top, GATPOLY, LOAD_X, dummy, far_x, dummy + LOAD_W)

        # resistor ends
        stack(top, near_x, body_bottom + 0.4, LOAD_X, body_bottom + LOAD_W - 0.4, M1, M5)
        stack(top, far_x, body_bottom + 0.4, far_x + 1.6, body_bottom + LOAD_W - 0.4, M1, M3)

        # IF exit from the quad along Metal5
        x = vertical_x[net]
        exit_band = sorted((sign * (exit_y - 1.0), sign * (exit_y + 1.0)))
        stack(top, x - half, exit_band[0], x + half, exit_band[1], M4, M5)
        box(top, METAL5, x - half, exit_band[0], riser[net] + half, exit_band[1])
        stack(top, riser[net] - half, exit_band[0], riser[net] + half, exit_band[1], M4, M5)

        # riser between the shunt plates
        span = sorted((sign * 13.0, -sign * 9.0))
        box(top, METAL4, riser[net] - half, span[0], riser[net] + half, span[1])

        # top plate of this side's shunt and the IF pin
        cap_bottom = SHUNT_Y if sign > 0 else -SHUNT_Y - SHUNT
        place(top, shunt, SHUNT_X, cap_bottom)
        band = sorted((sign * 10.4, sign * 13.0))
        stack(top, riser[net] - 1.3, band[0], riser[net] + 1.3, band[1], M4, TM1)
        box(top, TOPMETAL1, SHUNT_X - 7.3, band[0], EDGE_RIGHT, band[1])
        label(top, TOPMETAL1, net, EDGE_RIGHT - 0.5, sum(band) / 2)

        # bottom plate of the other side's shunt
        tab = sorted((-sign * 7.0, -sign * 9.0))
        box(top, METAL5, SHUNT_X - 6.6, tab[0], SHUNT_X, tab[1])
        stack(top, riser[net] - half, tab[0], riser[net] + half, tab[1], M4, M5)

    # supply bar and pin
    box(top, METAL3, far_x, -LOAD_Y - LOAD_W + 0.4, far_x + 1.6, LOAD_Y + LOAD_W - 0.4)
    box(top, METAL3, far_x, -1.5, EDGE_RIGHT, 1.5)
    label(top, METAL3, "vdd", EDGE_RIGHT - 0.5, 0.0)


# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------
def build(pdk_root, scratch):
    specs = [(key, pcell, params) for key, (pcell, params) in DEVICES.items()]
    specs += ring_taps(GM_RING_INNER) + ring_taps(QUAD_RING_INNER)
    cells = make_cells(pdk_root, specs, scratch, "devices")

    library = gdstk.Library("mixer_core", unit=1e-6, precision=1e-9)
    for cell in cells.values():
        for dependency in [cell] + cell.dependencies(True):
            if dependency not in library.cells:
                library.add(dependency)
    top = library.new_cell("mixer_core")

    gate_p, gate_n = draw_gm(top, cells)
    draw_input(top, cells, (gate_p, gate_n))
    vertical_x = draw_quad(top, cells)
    draw_couplers(top, cells, vertical_x)
    draw_lo(top, cells, vertical_x)
    draw_load(top, cells, vertical_x)

    # substrate ties joined along the axis
    box(top, METAL1, GM_RING_INNER[1] + RING_WIDTH - 0.1, -1.0,
        QUAD_RING_INNER[0] - RING_WIDTH + 0.1, 1.0)
    return library


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: mixer_core.py OUTPUT.gds")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as scratch:
        library = build(pdk_root, scratch)
    output = argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main(sys.argv)
