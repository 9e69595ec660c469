#------------------------------------------------------------------------------
# core.py   Drawn core blocks of resonant-ladder
#------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import tomllib

import gdstk

from ladder import lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"
OUT = ROOT / "build" / "gds"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

BLOCKS = ["rl_cell", "rl_gterm", "rl_dterm", "rl_dcblock"]
SIZE_KEYS = ["ctg_side", "ctd_side", "ca_port_side", "ca_gate_side", "rg_width",
             "ca_back_side", "rd_width", "cd_side"]

#==============================================================================
# Kit layers and rules, um
#==============================================================================

LAYER = {
    "activ":     (1, 0),   "gatpoly":   (5, 0),   "cont":      (6, 0),
    "metal1":    (8, 0),   "metal2":    (10, 0),  "psd":       (14, 0),
    "via1":      (19, 0),  "salblock":  (28, 0),  "via2":      (29, 0),
    "metal3":    (30, 0),  "mim":       (36, 0),  "via3":      (49, 0),
    "metal4":    (50, 0),  "heatres":   (52, 0),  "via4":      (66, 0),
    "metal5":    (67, 0),  "extblock":  (111, 0), "topvia1":   (125, 0),
    "topmetal1": (126, 0), "polyres":   (128, 0), "vmim":      (129, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# Cut size, space in an array, enclosure by both metals
CUT = {
    "cont":    (0.16, 0.20, 0.07),
    "via1":    (0.19, 0.29, 0.10),
    "via2":    (0.19, 0.29, 0.10),
    "via3":    (0.19, 0.29, 0.10),
    "via4":    (0.19, 0.29, 0.10),
    "topvia1": (0.42, 0.42, 0.42),
    "vmim":    (0.42, 0.84, 0.36),
}

GRID = 0.005
PAD = 2.6            # via stack pad, holds 2 x 2 TopVia1
TM1_WIDTH = 1.64
MIM_M5 = 0.6         # Metal5 enclosure of MIM
RPPD_LENGTH = 0.5

# Fixed sizes of the end blocks, um. Decoupling and DC block units stay
# under the largest MIM of 5625 um2.
DECOUPLING_SIDE = 64.56
DIRECT_SIDE = 57.7
DAMPING_WIDTH = 45.0

# npn13G2 from the kit, one emitter a copy
NPN_PITCH = 6.7
NPN_B = (-0.925, -1.25, 0.925, -1.01)
NPN_C = (-0.975, 1.02, 0.975, 1.26)

# Base and emitter leave side by side, so they never overlap
BASE_STUB = (-0.925, -0.325)
EMITTER_STUB = (0.125, 0.925)


class LayoutError(RuntimeError):
    """A size that cannot be drawn or a kit file that is missing."""


#==============================================================================
# Sizes
#==============================================================================

def sizes_from_record(path=RECORD):
    """Drawn sizes of the annealing winner, in um, and the cell's emitter count."""
    try:
        record = lines.read_record(path)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise lines.RecordError(f"{path}: unreadable winner record ({error})") from error
    drawn = record.get("drawn")
    cell = record.get("cell")
    if not isinstance(drawn, dict) or not isinstance(cell, dict):
        raise lines.RecordError(f"{path}: no [drawn] or [cell] table")
    sizes = {}
    for table, key in [(drawn, name) for name in SIZE_KEYS] + [(cell, "re_width"),
                                                                (cell, "rppd_length")]:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0 < value < 1e-3:
            raise lines.RecordError(f"{path}: {key} is {value!r}, not a size in metres")
        sizes[key] = snap(value * 1e6)
    nx = cell.get("nx")
    if isinstance(nx, bool) or not isinstance(nx, int) or not 1 <= nx <= 10:
        raise lines.RecordError(f"{path}: nx is {nx!r}, not an emitter count of 1 to 10")
    sizes["nx"] = nx
    if abs(sizes["rppd_length"] - RPPD_LENGTH) > GRID / 2:
        raise lines.RecordError(f"{path}: rppd_length {sizes['rppd_length']} um, "
                                f"the blocks are drawn at {RPPD_LENGTH} um")
    return sizes


#==============================================================================
# Shapes
#==============================================================================

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise LayoutError(f"{cell.name}: empty {layer} box {x0} {y0} {x1} {y1}")
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def cuts(cell, layer, box):
    """Centred array of cuts inside box, at the rule's enclosure."""
    side, space, margin = CUT[layer]
    x0, y0, x1, y1 = box
    pitch = side + space
    nx = int((x1 - x0 - 2 * margin + space) // pitch + 1e-9)
    ny = int((y1 - y0 - 2 * margin + space) // pitch + 1e-9)
    if nx < 1 or ny < 1:
        raise LayoutError(f"{cell.name}: no room for {layer} in {box}")
    left = snap((x0 + x1 - (nx * pitch - space)) / 2)
    bottom = snap((y0 + y1 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + side, y + side)
    return nx * ny


def stack(cell, box, low="metal1", high="topmetal1"):
    """Metal on every layer from low to high, joined by cut arrays."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, *box)
    for cut in CUTS[first:last]:
        cuts(cell, cut, box)
    return box


def label(cell, name, layer, box):
    """Port label on the metal's pin purpose, in the top cell."""
    number, _ = LAYER[layer]
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=2))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=number, texttype=2))


#==============================================================================
# Devices
#==============================================================================

def rppd(cell, x, y, width, length=RPPD_LENGTH):
    """rppd body at (x, y), current along y, as the kit draws it.

    EXTBlock is drawn as well, which Magic's own rppd leaves out.
    Returns the Metal1 of the bottom and top heads.
    """
    rect(cell, "gatpoly", x, y - 0.43, x + width, y + length + 0.43)
    rect(cell, "polyres", x, y, x + width, y + length)
    rect(cell, "heatres", x, y, x + width, y + length)
    rect(cell, "salblock", x - 0.2, y, x + width + 0.2, y + length)
    rect(cell, "psd", x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    rect(cell, "extblock", x - 0.18, y - 0.61, x + width + 0.18, y)
    rect(cell, "extblock", x - 0.2, y, x + width + 0.2, y + length)
    rect(cell, "extblock", x - 0.18, y + length, x + width + 0.18, y + length + 0.61)
    rect(cell, "cont", x + 0.07, y - 0.36, x + width - 0.07, y - 0.2)
    rect(cell, "cont", x + 0.07, y + length + 0.2, x + width - 0.07, y + length + 0.36)
    bottom = rect(cell, "metal1", x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    top = rect(cell, "metal1", x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return bottom, top


def mim(cell, x, y, side):
    """cap_cmim of side um at (x, y), vias and plates as the kit's cmim.

    Drawn here from the PCell's own recipe, so the build needs no KLayout.
    Returns the TopMetal1 (top plate) and Metal5 (bottom plate) boxes. The
    top plate is widened to the TopMetal1 minimum on small MIMs.
    """
    rect(cell, "mim", x, y, x + side, y + side)
    bottom = rect(cell, "metal5", x - MIM_M5, y - MIM_M5, x + side + MIM_M5, y + side + MIM_M5)
    cuts(cell, "vmim", (x, y, x + side, y + side))
    size, space, margin = CUT["vmim"]
    count = int((side - 2 * margin + space) // (size + space) + 1e-9)
    span = count * (size + space) - space
    half = max(span / 2 + 0.42, TM1_WIDTH / 2)
    middle = (x + side / 2, y + side / 2)
    top = rect(cell, "topmetal1", middle[0] - half, middle[1] - half,
               middle[0] + half, middle[1] + half)
    return top, bottom


def ptap(cell, x0, y0, x1, y1):
    """Substrate tap under Metal1."""
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "metal1", x0, y0, x1, y1)
    cuts(cell, "cont", (x0, y0, x1, y1))


def kit_npn():
    """The kit's own npn13G2, one emitter, with its subcells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT_CELLS
    if not path.is_file():
        raise LayoutError(f"no kit cell library at {path}")
    kit = gdstk.read_gds(str(path), unit=1e-6)
    cells = {cell.name: cell for cell in kit.cells}
    if "npn13G2" not in cells:
        raise LayoutError(f"{path} holds no npn13G2")
    return cells["npn13G2"]


def npn_row(cell, npn, x, y, count):
    """count npn13G2 side by side, centres from (x, y) at the pitch."""
    centres = [snap(x + i * NPN_PITCH) for i in range(count)]
    for cx in centres:
        cell.add(gdstk.Reference(npn, (cx, y)))
    return centres


#==============================================================================
# rl_cell
#==============================================================================

def draw_cell(sizes, npn):
    cell = gdstk.Cell("rl_cell")
    width = sizes["nx"] * NPN_PITCH
    q2 = 10.4

    # Input device q1, one kit npn13G2 an emitter, centre row at y = 0
    q1_x = npn_row(cell, npn, NPN_PITCH / 2, 0, sizes["nx"])
    for cx in q1_x:
        rect(cell, "metal1", cx + BASE_STUB[0], -4.2, cx + BASE_STUB[1], NPN_B[3])
        rect(cell, "metal2", cx + EMITTER_STUB[0], -7.0, cx + EMITTER_STUB[1], 0)
        rect(cell, "metal1", cx + NPN_C[0], NPN_C[1], cx + NPN_C[2], 5.2)
    base = rect(cell, "metal1", -3.4, -5.2, width, -4.2)
    emitter = rect(cell, "metal2", 0, -8.3, width, -6.6)

    # Emitter resistor
    re_width = sizes["re_width"]
    re_x = (width - re_width) / 2
    re_low, high = rppd(cell, re_x, -9.4, re_width)
    rect(cell, "metal1", high[0], high[1], high[2], emitter[3])
    cuts(cell, "via1", (high[0], emitter[1], high[2], emitter[3]))
    ptap(cell, 0.3, -12.1, width - 0.3, -11.0)

    # Cascode device q2, collector bus of q1 below it is the midpoint
    q2_x = npn_row(cell, npn, NPN_PITCH / 2, q2, sizes["nx"])
    middle = rect(cell, "metal1", 0, 4.2, width, 5.2)
    for cx in q2_x:
        rect(cell, "metal1", cx + BASE_STUB[0], 5.6, cx + BASE_STUB[1], q2 + NPN_B[3])
        rect(cell, "metal2", cx + EMITTER_STUB[0], middle[1], cx + EMITTER_STUB[1], q2)
        cuts(cell, "via1", (cx + EMITTER_STUB[0], middle[1], cx + EMITTER_STUB[1], middle[3]))
        rect(cell, "metal1", cx + NPN_C[0], q2 + NPN_C[1], cx + NPN_C[2], q2 + 5.2)
    cascode = rect(cell, "metal1", -3.6, 5.6, width + 3.0, 6.6)
    collector = rect(cell, "metal1", -3.4, q2 + 4.2, width, q2 + 5.2)

    # Cascode base resistor, vcas on the left
    rb_x = -3.4
    low, high = rppd(cell, rb_x, 7.3, 1.0)
    rect(cell, "metal1", low[0], cascode[3] - 0.5, low[2], low[3])
    vcas = rect(cell, "metal1", high[0], high[1], -0.8, 9.4)

    # Line trims on the left, cascode base MIM on the right
    stub = TM1_WIDTH / 2
    b_pad = stack(cell, (-3.4, -5.9, -0.8, -3.3))
    c_pad = stack(cell, (-3.4, q2 + 3.4, -0.8, q2 + 6.0))
    cb_pad = stack(cell, (width + 0.4, 4.8, width + 3.0, 7.4))

    side = sizes["ctg_side"]
    top, plate_g = mim(cell, -4.4 - MIM_M5 - side, -4.6 - side / 2, side)
    rect(cell, "topmetal1", top[0], -4.6 - stub, b_pad[2], -4.6 + stub)

    side = sizes["ctd_side"]
    middle_c = (c_pad[1] + c_pad[3]) / 2
    top, plate_d = mim(cell, -4.4 - MIM_M5 - side, middle_c - side / 2, side)
    rect(cell, "topmetal1", top[0], middle_c - stub, c_pad[2], middle_c + stub)

    side = 25.0
    cb_x = cb_pad[2] + 1.0 + MIM_M5
    top, plate_b = mim(cell, cb_x, -9.0, side)
    middle_b = (cb_pad[1] + cb_pad[3]) / 2
    rect(cell, "topmetal1", cb_pad[0], middle_b - stub, top[2], middle_b + stub)

    # Ground rail under everything, bottom plates joined to it
    left = min(plate_g[0], plate_d[0])
    ground = rect(cell, "metal1", left, -12.4, plate_b[2], re_low[3])
    rect(cell, "metal5", left, plate_g[1], left + 2.0, plate_d[3])
    rect(cell, "metal5", left, ground[1], plate_g[2], plate_g[1])
    stack(cell, (left, ground[1], plate_g[2], ground[1] + 2.4), "metal1", "metal5")
    rect(cell, "metal5", plate_b[0], ground[1], plate_b[2], plate_b[1])
    stack(cell, (plate_b[0], ground[1], plate_b[2], ground[1] + 2.4), "metal1", "metal5")

    # Ports
    label(cell, "b", "metal1", base)
    label(cell, "c", "metal1", collector)
    label(cell, "vcas", "metal1", vcas)
    label(cell, "gnd", "metal1", ground)
    return cell


#==============================================================================
# rl_gterm
#==============================================================================

def draw_gterm(sizes, npn):
    cell = gdstk.Cell("rl_gterm")

    # Termination RG, line below and vgb above
    width = sizes["rg_width"]
    low, high = rppd(cell, 0, 0, width)
    line = rect(cell, "metal1", low[0], -1.6, low[2], low[3])
    vgb = rect(cell, "metal1", high[0], high[1], high[2], 2.0)

    # Far arm MIM over its ground pad and tap
    side = sizes["ca_gate_side"]
    x = width + 2.0 + MIM_M5
    top, plate = mim(cell, x, -1.0, side)
    ground = stack(cell, (plate[0], plate[1] - 3.0, plate[2], plate[1]), "metal1", "metal5")
    ptap(cell, ground[0] + 0.3, ground[1] + 0.3, ground[2] - 0.3, ground[3] - 0.6)
    centre = (top[0] + top[2]) / 2
    arm = rect(cell, "topmetal1", centre - TM1_WIDTH / 2, top[1], centre + TM1_WIDTH / 2,
               plate[3] + 2.4)

    label(cell, "line", "metal1", line)
    label(cell, "vgb", "metal1", vgb)
    label(cell, "arm", "topmetal1", (arm[0], plate[3] + 0.4, arm[2], arm[3]))
    label(cell, "gnd", "metal1", ground)
    return cell


#==============================================================================
# rl_dterm
#==============================================================================

def mim_grid(cell, x, y, side, columns, rows, gap=2.0):
    """MIMs on one grid, top plates strapped and bottom plates merged."""
    pitch = side + gap
    grid = {(i, j): mim(cell, x + i * pitch, y + j * pitch, side)
            for i in range(columns) for j in range(rows)}
    for (i, j), (top, _) in grid.items():
        if (i + 1, j) in grid:
            middle = y + j * pitch + side / 2
            rect(cell, "topmetal1", top[2], middle - 5, grid[i + 1, j][0][0], middle + 5)
        if (i, j + 1) in grid:
            middle = x + i * pitch + side / 2
            rect(cell, "topmetal1", middle - 5, top[3], middle + 5, grid[i, j + 1][0][1])
    plate = rect(cell, "metal5", x - MIM_M5, y - MIM_M5, x + columns * pitch - gap + MIM_M5,
                 y + rows * pitch - gap + MIM_M5)
    return grid, plate


def draw_dterm(sizes, npn):
    cell = gdstk.Cell("rl_dterm")

    # Damped decoupling to vdmp, direct decoupling to vcc above it
    damped, damped_plate = mim_grid(cell, 0, 0, DECOUPLING_SIDE, 4, 2)
    row = damped_plate[3] + 0.8 + MIM_M5
    direct, direct_plate = mim_grid(cell, 0, row, DIRECT_SIDE, 4, 1)
    rect(cell, "metal5", damped_plate[0], damped_plate[3] - 1, direct_plate[2], direct_plate[1] + 1)

    # CD, bottom plate on vcc
    side = sizes["cd_side"]
    cd_top, cd_plate = mim(cell, direct_plate[2] + 3.4 + MIM_M5, row + 1.7, side)

    # vcc from the direct decoupling plates onto the CD plate
    strap_y = cd_top[3] + 2.0
    tab = rect(cell, "metal5", cd_plate[0], cd_plate[3] - 1, cd_plate[0] + 12.0, strap_y + 4.0)
    rect(cell, "topmetal1", direct[3, 0][0][2] - 1, strap_y, tab[2], strap_y + 4.0)
    cuts(cell, "topvia1", (tab[0] + 1.2, strap_y, tab[2], strap_y + 4.0))

    # Damping resistor, vdmp below and vcc above
    x_r, y_r = damped_plate[2] + 4.0, damped[3, 1][0][1] + 20.0
    low, high = rppd(cell, x_r, y_r, DAMPING_WIDTH)
    damp_pad = stack(cell, (low[0], y_r - 8.0, low[2], y_r - 4.0))
    rect(cell, "metal1", low[0], damp_pad[3] - 0.5, low[2], low[3])
    rect(cell, "topmetal1", damped[3, 1][0][2] - 2, damp_pad[1], damp_pad[2], damp_pad[3])
    vcc_pad = stack(cell, (high[0], y_r + 1.5, high[2], y_r + 5.5), "metal1", "metal5")
    rect(cell, "metal1", high[0], high[1], high[2], vcc_pad[1] + 0.5)
    vcc = rect(cell, "metal5", vcc_pad[0], vcc_pad[1], vcc_pad[0] + 10, cd_plate[1] + 1)

    # RD, line below and CD top plate above
    width = sizes["rd_width"]
    x_rd, y_rd = cd_plate[2] + 6.0, (cd_top[1] + cd_top[3]) / 2
    low, high = rppd(cell, x_rd, y_rd, width)
    line = rect(cell, "metal1", low[0], y_rd - 4.0, low[2], low[3])
    rd_pad = stack(cell, (high[0], y_rd + 2.5, high[0] + max(PAD, high[2] - high[0]),
                          y_rd + 2.5 + PAD))
    rect(cell, "metal1", high[0], high[1], high[2], rd_pad[1] + 0.5)
    rect(cell, "topmetal1", cd_top[2] - 1, rd_pad[1], rd_pad[2], rd_pad[3])

    # Back arm MIM under the damped decoupling, bottom plate joined to it
    side = sizes["ca_back_side"]
    a_top, a_plate = mim(cell, 20.0, damped_plate[1] - 8.0 - side, side)
    rect(cell, "metal5", a_plate[0], a_plate[3] - 1, a_plate[2], damped_plate[1] + 1)
    centre = (a_top[0] + a_top[2]) / 2
    arm = rect(cell, "topmetal1", centre - TM1_WIDTH / 2, a_plate[1] - 3.0, centre + TM1_WIDTH / 2,
               a_top[3])

    # Ground pad and substrate tap under the damped decoupling
    ground = stack(cell, (60.0, damped_plate[1] - 4.0, damped_plate[2], damped_plate[1] + 0.5),
                   "metal1", "metal5")
    ptap(cell, ground[0] + 0.3, ground[1] + 0.3, ground[2] - 0.3, ground[3] - 1.0)

    label(cell, "line", "metal1", line)
    label(cell, "arm", "topmetal1", (arm[0], arm[1], arm[2], a_plate[1] - 0.4))
    label(cell, "vcc", "metal5", vcc)
    label(cell, "gnd", "metal1", ground)
    return cell


#==============================================================================
# rl_dcblock
#==============================================================================

def draw_dcblock(sizes, npn):
    cell = gdstk.Cell("rl_dcblock")

    # DC block, b on the top plates and a on the bottom plates
    block, plate = mim_grid(cell, 0, 0, DECOUPLING_SIDE, 4, 2)

    # Port arm MIM, beside the block on its own ground plate
    side = sizes["ca_port_side"]
    a_top, a_plate = mim(cell, plate[2] + 2.4 + MIM_M5, 6.0, side)
    ground = stack(cell, (a_plate[0], 0.0, a_plate[0] + 4.0, a_plate[1]), "metal1", "metal5")
    ptap(cell, ground[0] + 0.3, ground[1] + 0.3, ground[2] - 0.3, ground[3] - 0.6)
    centre = (a_top[0] + a_top[2]) / 2
    arm = rect(cell, "topmetal1", centre - TM1_WIDTH / 2, a_top[1], centre + TM1_WIDTH / 2,
               a_plate[3] + 3.0)

    middle = DECOUPLING_SIDE / 2
    label(cell, "a", "metal5", (plate[0], plate[1], plate[0] + 10, plate[1] + 10))
    label(cell, "b", "topmetal1", (block[0, 0][0][2], middle - 4, block[1, 0][0][0], middle + 4))
    label(cell, "arm", "topmetal1", (arm[0], a_plate[3] + 0.4, arm[2], arm[3]))
    label(cell, "gnd", "metal1", ground)
    return cell


#==============================================================================
# Build
#==============================================================================

DRAW = {"rl_cell": draw_cell, "rl_gterm": draw_gterm, "rl_dterm": draw_dterm,
        "rl_dcblock": draw_dcblock}


def draw(sizes, names=BLOCKS):
    """Each block as its own top cell, with the kit cells it uses."""
    npn = kit_npn()
    return {name: DRAW[name](sizes, npn) for name in names}


def write(cells, out=OUT):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        path = out / f"{name}.gds"
        library.write_gds(str(path))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/core.py",
                                     description="Draw the core blocks into GDS.")
    parser.add_argument("blocks", nargs="*", default=list(DRAW), help="blocks to draw")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    unknown = [name for name in args.blocks if name not in DRAW]
    if unknown:
        print(f"error: unknown block {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        sizes = sizes_from_record(args.record)
        paths = write(draw(sizes, args.blocks), args.out)
    except (lines.RecordError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
