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

from ladder.drawn import CHOKE_UNITS
from ladder.record import RecordError, read_record

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"
OUT = ROOT / "build" / "gds"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

BLOCKS = ["rl_cell", "rl_bias", "rl_gterm", "rl_dterm", "rl_dcblock"]
SIZE_KEYS = ["ctg_side", "ctd_side", "ca_port_side", "ca_gate_side", "rg_width",
             "ca_back_side", "rd_width", "rch_width", "cd_side", "cg_side"]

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
    "res":       (24, 0),  "nwell":     (31, 0),  "thickox":   (44, 0),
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
TM1_SPACE = 1.7      # TopMetal1 space, 1.64 um and a margin
RPPD_LENGTH = 0.5

# Fixed sizes of the end blocks, um. DC block units stay
# under the largest MIM of 5625 um2.
DECOUPLING_SIDE = 64.56
DAMPING_WIDTH = 45.0

# HV nmos decoupling of rl_dterm, rows of fingers. One finger is 0.36 pF at
# tt; the kit models each finger's gate with 44 ohm, so the rows are
# entered as single fingers with m and simulate as drawn.
DECAP_WIDTH = 20.0
DECAP_LENGTH = 4.0
DECAP_FINGERS = 28
DECAP_DAMPED = 5
DECAP_DIRECT = 2
DECAP_PITCH = 25.0
DECAP_RAIL = 3.0     # rail beyond the last strip, onto the gnd bar
BYPASS_ROWS = 2      # HV nmos rows of CG in rl_bias

# Choke-branch rppd units of rl_dterm, stacked head to head
CHOKE_UNIT_PITCH = 3.0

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
        record = read_record(path)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise RecordError(f"{path}: unreadable winner record ({error})") from error
    drawn = record.get("drawn")
    cell = record.get("cell")
    if not isinstance(drawn, dict) or not isinstance(cell, dict):
        raise RecordError(f"{path}: no [drawn] or [cell] table")
    sizes = {}
    for table, key in [(drawn, name) for name in SIZE_KEYS] + [(cell, "re_width"),
                                                                (cell, "rppd_length")]:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0 < value < 1e-3:
            raise RecordError(f"{path}: {key} is {value!r}, not a size in metres")
        sizes[key] = snap(value * 1e6)
    nx = cell.get("nx")
    if isinstance(nx, bool) or not isinstance(nx, int) or not 1 <= nx <= 10:
        raise RecordError(f"{path}: nx is {nx!r}, not an emitter count of 1 to 10")
    sizes["nx"] = nx
    units = drawn.get("cg_units")
    if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= 10:
        raise RecordError(f"{path}: cg_units is {units!r}, not a MIM count of 1 to 10")
    sizes["cg_units"] = units
    if abs(sizes["rppd_length"] - RPPD_LENGTH) > GRID / 2:
        raise RecordError(f"{path}: rppd_length {sizes['rppd_length']} um, "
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


def top_plate_half(side):
    """Half the side of the TopMetal1 top plate that mim() draws."""
    size, space, margin = CUT["vmim"]
    count = int((side - 2 * margin + space) // (size + space) + 1e-9)
    span = count * (size + space) - space
    return max(span / 2 + 0.42, TM1_WIDTH / 2)


def mim(cell, x, y, side):
    """cap_cmim of side um at (x, y), vias and plates as the kit's cmim.

    Drawn here from the PCell's own recipe, so the build needs no KLayout.
    Returns the TopMetal1 (top plate) and Metal5 (bottom plate) boxes. The
    top plate is widened to the TopMetal1 minimum on small MIMs.
    """
    rect(cell, "mim", x, y, x + side, y + side)
    bottom = rect(cell, "metal5", x - MIM_M5, y - MIM_M5, x + side + MIM_M5, y + side + MIM_M5)
    cuts(cell, "vmim", (x, y, x + side, y + side))
    half = top_plate_half(side)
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


# HV MOS as the kit draws them
STRIP     = 0.40     # Metal1 over each source and drain
ACTIV_END = 0.30     # Activ beyond the last gate pitch


def hv_mos(cell, x, y, width, length, fingers):
    """Row of thick-oxide fingers, gates along y, as the kit's nmosHV and pmosHV.

    Returns the Metal1 of each source and drain strip and the GatPoly of each gate.
    """
    pitch = length + 0.38
    strips, gates = [], []
    for i in range(fingers + 1):
        left = x + 0.07 + i * pitch
        # Contact box 5 nm wider than one column needs, so rounding in cuts() keeps it
        cuts(cell, "cont", (left - 0.075, y - 0.005, left + 0.235, y + width + 0.005))
        middle = left + 0.08
        strips.append(rect(cell, "metal1", middle - STRIP / 2, y, middle + STRIP / 2, y + width))
        if i < fingers:
            start = left + 0.27
            gates.append(rect(cell, "gatpoly", start, y - 0.18, start + length, y + width + 0.18))
    right = x + fingers * pitch + ACTIV_END
    rect(cell, "activ", x, y, right, y + width)
    return strips, gates


def gate_pad(cell, gate, below=True):
    """Contacted GatPoly pad on a gate, below or above its Activ."""
    x0, y0, x1, y1 = gate
    if below:
        pad = (x0, y0 - 0.82, x1, y0 - 0.32)
        rect(cell, "gatpoly", x0, pad[1], x1, y0)
    else:
        pad = (x0, y1 + 0.32, x1, y1 + 0.82)
        rect(cell, "gatpoly", x0, y1, x1, pad[3])
    cuts(cell, "cont", pad)
    middle = (x0 + x1) / 2
    half = max(STRIP, x1 - x0) / 2
    return rect(cell, "metal1", middle - half, pad[1], middle + half, pad[3])


def rsil(cell, x, y, width, length):
    """rsil body at (x, y), current along y, as the kit's PCell draws it.

    Returns the Metal1 of the bottom and top heads.
    """
    rect(cell, "gatpoly", x, y - 0.35, x + width, y + length + 0.35)
    for layer in ("polyres", "res", "heatres"):
        rect(cell, layer, x, y, x + width, y + length)
    rect(cell, "extblock", x - 0.18, y - 0.53, x + width + 0.18, y + length + 0.53)
    rect(cell, "cont", x + 0.07, y - 0.28, x + width - 0.07, y - 0.12)
    rect(cell, "cont", x + 0.07, y + length + 0.12, x + width - 0.07, y + length + 0.28)
    bottom = rect(cell, "metal1", x + 0.02, y - 0.33, x + width - 0.02, y - 0.07)
    top = rect(cell, "metal1", x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 0.33)
    return bottom, top


def ntap(cell, x0, y0, x1, y1):
    """Nwell tie under Metal1, inside a drawn NWell."""
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "metal1", x0, y0, x1, y1)
    cuts(cell, "cont", (x0, y0, x1, y1))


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

    # A trim's top plate keeps the TopMetal1 space from its pad, so the strap
    # between them leaves no notch
    def trim_x(side, pad):
        return min(-4.4 - MIM_M5 - side, pad[0] - TM1_SPACE - side / 2 - top_plate_half(side))

    side = sizes["ctg_side"]
    top, plate_g = mim(cell, trim_x(side, b_pad), -4.6 - side / 2, side)
    rect(cell, "topmetal1", top[0], -4.6 - stub, b_pad[2], -4.6 + stub)

    side = sizes["ctd_side"]
    middle_c = (c_pad[1] + c_pad[3]) / 2
    top, plate_d = mim(cell, trim_x(side, c_pad), middle_c - side / 2, side)
    rect(cell, "topmetal1", top[0], middle_c - stub, c_pad[2], middle_c + stub)

    side = 25.0
    cb_x = cb_pad[2] + 1.0 + MIM_M5
    top, plate_b = mim(cell, cb_x, -9.0, side)
    middle_b = (cb_pad[1] + cb_pad[3]) / 2
    rect(cell, "topmetal1", cb_pad[0], middle_b - stub, top[2], middle_b + stub)

    # Ground rail under everything, bottom plates joined to it
    left = min(plate_g[0], plate_d[0])
    ground = rect(cell, "metal1", left, -12.4, plate_b[2], re_low[3])
    # Strap reaches the narrower plate too, whatever the two trims
    rect(cell, "metal5", left, plate_g[1], max(plate_g[0], plate_d[0]) + 2.0, plate_d[3])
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


def decoupling_row(cell, x, y, gate_to):
    """One row of HV nmos capacitor fingers: gate bus below reaching left to
    gate_to, gnd rail above. Returns the gate bus and the rail."""
    strips, gates = hv_mos(cell, x, y, DECAP_WIDTH, DECAP_LENGTH, DECAP_FINGERS)
    pads = [gate_pad(cell, gate) for gate in gates]
    bus = rect(cell, "metal1", gate_to, pads[0][1], pads[-1][2], pads[0][3])
    rail = tap_rail(cell, x - 0.2, strips[-1][2] + DECAP_RAIL, y + DECAP_WIDTH + 1.4)
    for strip in strips:
        rect(cell, "metal1", strip[0], strip[3], strip[2], rail[1] + 0.1)
    return bus, rail


def tap_rail(cell, x0, x1, y0):
    """gnd rail 1.4 um high over a substrate tap, the tap short of the
    rail's last DECAP_RAIL."""
    rail = rect(cell, "metal1", x0, y0, x1, y0 + 1.4)
    ptap(cell, rail[0] + 0.5, rail[1] + 0.2, rail[2] - DECAP_RAIL - 0.3, rail[3] - 0.2)
    return rail


def lower_rail(cell, upper, y):
    """gnd rail and substrate tap below the gate bus of the row at y, as
    long as the row's rail above; with it the row's lower edge is within
    20 um of a tie."""
    return tap_rail(cell, upper[0], upper[2], y - 4.0)


def bar_tap(cell, bar, y0, y1):
    """Metal1 to a vertical Metal2 bar through Via1, over the bar's width."""
    box = rect(cell, "metal1", bar[0], y0, bar[-1], y1)
    cuts(cell, "via1", box)


def draw_dterm(sizes, npn):
    cell = gdstk.Cell("rl_dterm")

    # HV nmos decoupling: damped rows on vdmp, direct rows on vcc above them
    rows = DECAP_DAMPED + DECAP_DIRECT
    vcc_bar = (-8.0, -6.0)
    vdmp_bar = (-4.0, -2.0)
    buses, rails = [], []
    for row in range(rows):
        y = row * DECAP_PITCH
        bar = vdmp_bar if row < DECAP_DAMPED else vcc_bar
        bus, rail = decoupling_row(cell, 0.0, y, bar[0])
        buses.append(bus)
        rails.append(rail)
    right = rails[0][2]
    rect(cell, "thickox", -0.7, -1.6, right - DECAP_RAIL + 0.7, rails[-1][3] + 0.4)
    lowest = lower_rail(cell, rails[0], 0.0)

    # Gate buses onto their bars, rails onto the gnd bar
    ground_bar = rect(cell, "metal2", right - 2.0, -12.0, right, rails[-1][3])
    for rail in [lowest] + rails:
        cuts(cell, "via1", (ground_bar[0], rail[1], ground_bar[2], rail[3]))
    for row, bus in enumerate(buses):
        bar = vdmp_bar if row < DECAP_DAMPED else vcc_bar
        bar_tap(cell, bar, bus[1] - 0.6, bus[3])

    # Damping resistor below the rows, vdmp below and vcc above
    low, high = rppd(cell, 10.0, -6.5, DAMPING_WIDTH)
    vdmp = rect(cell, "metal2", vdmp_bar[0], low[1] - 0.6, vdmp_bar[1], buses[DECAP_DAMPED - 1][3])
    vcc = rect(cell, "metal2", vcc_bar[0], high[1] - 0.4, vcc_bar[1], buses[-1][3])
    rect(cell, "metal1", vcc_bar[0], high[1], high[0] + 1.0, high[3])
    bar_tap(cell, vcc_bar, vcc[1], high[3])
    rect(cell, "metal1", vdmp_bar[0], low[1], low[0] + 1.0, low[3])
    bar_tap(cell, vdmp_bar, vdmp[1], low[3])

    # CD, bottom plate on vcc, left of the choke branch and RD
    side = sizes["cd_side"]
    width = sizes["rd_width"]
    branch = sizes["rch_width"]
    cd_x = vcc_bar[0] - 4.0 - branch - 3.0 - width - 6.0 - MIM_M5 - side
    cd_top, cd_plate = mim(cell, cd_x, 60.0, side)
    strap = stack(cell, (vcc_bar[0], cd_plate[1], vcc_bar[1], cd_plate[1] + PAD), "metal2", "metal5")
    rect(cell, "metal5", cd_plate[2] - 1.0, strap[1], strap[2], strap[3])

    # RD, line below and CD top plate above
    x_rd, y_rd = cd_plate[2] + 6.0, (cd_top[1] + cd_top[3]) / 2
    low, high = rppd(cell, x_rd, y_rd, width)
    line = rect(cell, "metal1", low[0], y_rd - 4.0, low[2], low[3])
    rd_pad = stack(cell, (high[0], y_rd + 2.5, high[0] + max(PAD, high[2] - high[0]),
                          y_rd + 2.5 + PAD))
    rect(cell, "metal1", high[0], high[1], high[2], rd_pad[1] + 0.5)
    rect(cell, "topmetal1", cd_top[2] - 1, rd_pad[1], rd_pad[2], rd_pad[3])

    # Choke branch, rppd units in series from the line up to ch
    x_ch = high[2] + 3.0
    heads = [rppd(cell, x_ch, y_rd + unit * CHOKE_UNIT_PITCH, branch)
             for unit in range(CHOKE_UNITS)]
    for (_, upper), (lower, _) in zip(heads, heads[1:]):
        rect(cell, "metal1", upper[0], upper[1], upper[2], lower[3])
    first, last = heads[0][0], heads[-1][1]
    line = rect(cell, "metal1", line[0], line[1], first[2], first[3])
    choke = rect(cell, "metal1", last[0], last[1], last[2], last[3] + 2.0)

    # Back arm MIM right of the rows, its ground pad on the gnd bar
    side = sizes["ca_back_side"]
    a_top, a_plate = mim(cell, right + 4.0 + MIM_M5, 8.0, side)
    ground = stack(cell, (a_plate[0], a_plate[1] - 3.0, a_plate[2], a_plate[1]),
                   "metal1", "metal5")
    ptap(cell, ground[0] + 0.3, ground[1] + 0.3, ground[2] - 0.3, ground[3] - 0.6)
    bar_tap(cell, (ground_bar[0], ground_bar[2]), ground[1], ground[1] + 1.2)
    rect(cell, "metal1", ground_bar[2], ground[1], ground[0], ground[1] + 1.2)
    centre = (a_top[0] + a_top[2]) / 2
    arm = rect(cell, "topmetal1", centre - TM1_WIDTH / 2, a_top[1], centre + TM1_WIDTH / 2,
               a_plate[3] + 2.4)

    label(cell, "line", "metal1", line)
    label(cell, "arm", "topmetal1", (arm[0], a_plate[3] + 0.4, arm[2], arm[3]))
    label(cell, "ch", "metal1", (choke[0], last[3], choke[2], choke[3]))
    label(cell, "vcc", "metal2", vcc)
    label(cell, "gnd", "metal1", rails[0])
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
# Channel
#==============================================================================

TRACK       = 0.5
TRACK_SPACE = 0.5
PIN         = 0.5
M4_SPACE    = 0.3


class Channel:
    """Metal3 tracks, one a net, reached from each terminal by a Metal4 pin."""

    def __init__(self, cell, nets, bottom, wide=()):
        self.cell = cell
        self.tracks = {}
        y = bottom
        for net in nets:
            height = 3 * TRACK if net in wide else TRACK
            self.tracks[net] = (y, y + height)
            y += height + TRACK_SPACE
        self.top = y - TRACK_SPACE
        self.spans = {net: [] for net in nets}
        self.metal4 = []

    def pin(self, net, x, y, layer="metal1", pad=None):
        """Stack from layer to Metal4 at (x, y) and a Metal4 pin down or up to the track."""
        if net not in self.tracks:
            raise LayoutError(f"{self.cell.name}: no track for {net}")
        half = PIN / 2
        if pad is None:
            pad = (x - half, y - half, x + half, y + half)
        first, last = sorted((METALS.index(layer), METALS.index("metal4")))
        stack(self.cell, pad, METALS[first], METALS[last])
        low, high = self.tracks[net]
        column = (x - half, min(pad[1], low), x + half, max(pad[3], high))
        rect(self.cell, "metal4", *column)
        cuts(self.cell, "via3", (x - half, low, x + half, high))
        self.metal4 += [(net, column), (net, pad)]
        self.spans[net].append(x)
        return column

    def finish(self):
        """Tracks from the first pin to the last, and a spacing check of the pins."""
        for net, xs in self.spans.items():
            if not xs:
                raise LayoutError(f"{self.cell.name}: track {net} has no pin")
            low, high = self.tracks[net]
            self.tracks[net] = rect(self.cell, "metal3", min(xs) - PIN / 2, low,
                                    max(xs) + PIN / 2, high)
        clashes = []
        for i, (net, box) in enumerate(self.metal4):
            for other, near in self.metal4[i + 1:]:
                if net != other and not (box[2] + M4_SPACE <= near[0] or near[2] + M4_SPACE <= box[0]
                                         or box[3] + M4_SPACE <= near[1]
                                         or near[3] + M4_SPACE <= box[1]):
                    clashes.append(f"{net} at {box} meets {other} at {near}")
        if clashes:
            raise LayoutError(f"{self.cell.name}: Metal4 pins too close: " + "; ".join(clashes))


#==============================================================================
# rl_bias
#==============================================================================

# Replica pair and the cell's emitter units, rows as in rl_cell
ROW1       = 13.0
ROW2       = 23.4
UNIT_WIDTH = 16.0
UNIT_PITCH = 18.0

# Finger patterns
MIRROR_DRAINS    = 31
MIRROR_REFERENCE = (4, 12, 20, 28)   # xmp1 drains among them, the rest are xmp2
LIFT_FINGERS     = 16

# Resistor bank on the left, (instance, kind, width, length, bottom net, top net)
BANK = [
    ("xrvb", "rsil", 0.5, 222.0, "vcas", "drn"),
    ("xrva", "rsil", 0.5, 222.0, "vcas", "vcc"),
    ("xrqb", "rppd", 0.5, 161.0, "qxb",  "rcb"),
    ("xrvo", "rppd", 0.5,  50.0, "vo",   "vcas"),
    ("xrrs", "rsil", 1.0,  71.0, "rb",   "rr"),
    ("xrrc", "rppd", 0.5,  32.0, "rct",  "vcc"),
    ("xrhb", "rppd", 0.5,  29.0, "hb",   "vcc"),
]
BANK_PITCH  = 3.0
BANK_BOTTOM = 3.0

# Short resistors right of the helper, same form
SHORT = [
    ("xrx",  1.0,  8.2,  "gnd", "ex"),
    ("xrph", 2.0, 16.9,  "gnd", "hx"),
    ("xrrb", 2.0,  3.85, "hx",  "rr"),
    ("xrho", 1.0,  5.3,  "hx",  "ho"),
    ("xrct", 0.5,  6.4,  "rcb", "rct"),
]

TRACKS = ["gnd", "vo", "ho", "enhi", "enb", "pd", "hx", "ex", "qxb", "rcb", "rct", "hb",
          "rr", "rb", "vcas", "vgb", "x", "vcc"]


def npn_at(cell, npn, cx, cy):
    cell.add(gdstk.Reference(npn, (cx, cy)))


def base_stub(cell, cx, cy, bottom):
    return rect(cell, "metal1", cx + BASE_STUB[0], bottom, cx + BASE_STUB[1], cy + NPN_B[3])


def emitter_stub(cell, cx, cy, end):
    low, high = sorted((end, cy))
    return rect(cell, "metal2", cx + EMITTER_STUB[0], low, cx + EMITTER_STUB[1], high)


def collector_riser(cell, cx, cy, top):
    return rect(cell, "metal1", cx + NPN_C[0], cy + NPN_C[1], cx + NPN_C[2], top)


def diode_link(cell, cx, cy):
    """Base joined to collector beside the emitter, 0.225 um from its Metal1."""
    rect(cell, "metal1", cx + 0.575, cy + NPN_B[1], cx + 0.925, cy + NPN_C[3])


def draw_bias(sizes, npn):
    cell = gdstk.Cell("rl_bias")
    channel_bottom = ROW2 + 7.6
    channel = Channel(cell, TRACKS, channel_bottom, wide=("gnd", "vcc"))

    # Ground rail and substrate tap under the lower rows
    ground = rect(cell, "metal1", 28.0, ROW1 - 12.4, 200.0, ROW1 - 11.0)
    ptap(cell, 28.3, ROW1 - 12.1, 199.7, ROW1 - 11.3)
    for x in (29.0, 83.0, 199.0):
        channel.pin("gnd", x, ROW1 - 11.7)

    # Emitter units: xre1 to xre4 in series, then the feed xrgf
    units = []
    for k in range(5):
        x = 30.0 + k * UNIT_PITCH
        units.append((x,) + rppd(cell, x, ROW1 - 9.4, UNIT_WIDTH))
    for k in range(3):
        x, low, _ = units[k]
        _, _, high = units[k + 1]
        gap = x + UNIT_WIDTH
        rect(cell, "metal1", low[2] - 0.1, low[1], gap + 1.4, low[3])
        rect(cell, "metal1", gap + 0.6, low[1], gap + 1.4, high[3])
        rect(cell, "metal1", gap + 0.6, high[1], high[0] + 0.1, high[3])
    _, low, _ = units[3]
    rect(cell, "metal1", low[0], ground[3] - 0.5, low[2], low[3])
    feed_x, feed_low, _ = units[4]
    channel.pin("vgb", feed_x + 0.8, (feed_low[1] + feed_low[3]) / 2)

    def emitter_bus(unit, centres):
        x, _, high = unit
        rect(cell, "metal1", high[0], high[1], high[2], ROW1 - 6.6)
        bus = rect(cell, "metal2", x, ROW1 - 8.3, x + UNIT_WIDTH, ROW1 - 6.6)
        cuts(cell, "via1", (high[0], bus[1], high[2], bus[3]))
        for cx in centres:
            emitter_stub(cell, cx, ROW1, ROW1 - 7.0)
        return bus

    def base_bus(centres, left, right):
        for cx in centres:
            base_stub(cell, cx, ROW1, ROW1 - 5.2)
        return rect(cell, "metal1", left, ROW1 - 5.2, right, ROW1 - 4.2)

    # Replica xqr with its cascode xqrc above, as in rl_cell
    replica = units[0][0] + UNIT_WIDTH / 2
    npn_at(cell, npn, replica, ROW1)
    npn_at(cell, npn, replica, ROW2)
    emitter_bus(units[0], [replica])
    base_bus([replica], replica - 3.2, replica + 1.0)
    channel.pin("rb", replica - 2.8, ROW1 - 4.7)
    collector_riser(cell, replica, ROW1, ROW1 + 5.2)
    rect(cell, "metal1", replica - 3.1, ROW1 + 4.2, replica + 3.1, ROW1 + 5.2)
    emitter_stub(cell, replica, ROW2, ROW1 + 4.2)
    cuts(cell, "via1", (replica + EMITTER_STUB[0], ROW1 + 4.2, replica + EMITTER_STUB[1], ROW1 + 5.2))
    base_stub(cell, replica, ROW2, ROW1 + 5.6)
    rect(cell, "metal1", replica - 3.2, ROW1 + 5.6, replica + 1.0, ROW1 + 6.6)
    channel.pin("rct", replica - 1.9, ROW1 + 6.1)
    collector_riser(cell, replica, ROW2, ROW2 + 5.2)
    rect(cell, "metal1", replica - 3.1, ROW2 + 4.2, replica + 3.1, ROW2 + 5.2)
    channel.pin("x", replica + 1.4, ROW2 + 4.7)

    # Diode stacks: xqd1 to xqd3 from hb, xqda and xqdb from rcb
    for first, count, net in ((51.0, 3, "hb"), (74.0, 2, "rcb")):
        centres = [first + i * NPN_PITCH for i in range(count)]
        for i, cx in enumerate(centres):
            npn_at(cell, npn, cx, ROW1)
            diode_link(cell, cx, ROW1)
            collector_riser(cell, cx, ROW1, ROW1 + 4.0)
            if i + 1 < count:
                emitter_stub(cell, cx, ROW1, ROW1 + 4.0)
                rect(cell, "metal2", cx + EMITTER_STUB[0], ROW1 + 3.2,
                     centres[i + 1] - 0.125, ROW1 + 4.0)
                cuts(cell, "via1", (centres[i + 1] - 0.925, ROW1 + 3.2, centres[i + 1] - 0.125,
                                    ROW1 + 4.0))
            else:
                emitter_stub(cell, cx, ROW1, ground[1])
                cuts(cell, "via1", (cx + EMITTER_STUB[0], ground[1], cx + EMITTER_STUB[1],
                                    ground[3]))
        channel.pin(net, centres[0] - 0.5, ROW1 + 3.5)

    # vcas sink xqx
    sink = [90.0, 90.0 + NPN_PITCH]
    for cx in sink:
        npn_at(cell, npn, cx, ROW1)
        collector_riser(cell, cx, ROW1, ROW1 + 3.5)
    rect(cell, "metal1", sink[0] - 1.0, ROW1 + 2.5, sink[1] + 1.0, ROW1 + 3.5)
    channel.pin("vcas", (sink[0] + sink[1]) / 2, ROW1 + 3.0)
    base_bus(sink, sink[0] - 3.2, sink[1])
    channel.pin("qxb", sink[0] - 2.8, ROW1 - 4.7)
    for cx in sink:
        emitter_stub(cell, cx, ROW1, ROW1 - 7.0)
    rect(cell, "metal2", sink[0], ROW1 - 7.0, sink[1] + 1.5, ROW1 - 6.2)
    channel.pin("ex", sink[1] - 1.6, ROW1 - 6.6, "metal2")

    # Helper xqh, its supply follower xqhc above, hc between them
    helper_middle = units[4][0] + UNIT_WIDTH / 2
    helper = [helper_middle - NPN_PITCH / 2, helper_middle + NPN_PITCH / 2]
    follower = [helper_middle + (i - 1.5) * NPN_PITCH for i in range(4)]
    for cx in helper:
        npn_at(cell, npn, cx, ROW1)
        collector_riser(cell, cx, ROW1, ROW1 + 5.2)
    emitter_bus(units[4], helper)
    base_bus(helper, helper[0] - 3.0, helper[1])
    channel.pin("x", helper[0] - 2.6, ROW1 - 4.7)
    channel.pin("hx", units[4][0] + UNIT_WIDTH - 0.6, ROW1 - 7.45, "metal2")
    rect(cell, "metal1", follower[0] - 1.0, ROW1 + 4.2, follower[-1] + 1.0, ROW1 + 5.2)
    for cx in follower:
        npn_at(cell, npn, cx, ROW2)
        emitter_stub(cell, cx, ROW2, ROW1 + 4.2)
        cuts(cell, "via1", (cx + EMITTER_STUB[0], ROW1 + 4.2, cx + EMITTER_STUB[1], ROW1 + 5.2))
        base_stub(cell, cx, ROW2, ROW1 + 5.6)
        collector_riser(cell, cx, ROW2, ROW2 + 5.2)
    rect(cell, "metal1", follower[0] - 3.0, ROW1 + 5.6, follower[-1] + 1.0, ROW1 + 6.6)
    channel.pin("hb", follower[0] - 2.6, ROW1 + 6.1)
    rect(cell, "metal1", follower[0] - 1.0, ROW2 + 4.2, follower[-1] + 1.0, ROW2 + 5.2)
    channel.pin("vcc", follower[-1] + 0.4, ROW2 + 4.7)

    # Clamp xqcl, collectors on x, bases and emitters on hx
    clamp = [130.0 + i * NPN_PITCH for i in range(4)]
    for cx in clamp:
        npn_at(cell, npn, cx, ROW1)
        collector_riser(cell, cx, ROW1, ROW1 + 3.5)
    rect(cell, "metal1", clamp[0] - 1.0, ROW1 + 2.5, clamp[-1] + 1.0, ROW1 + 3.5)
    channel.pin("x", (clamp[1] + clamp[2]) / 2, ROW1 + 3.0)
    base_bus(clamp, clamp[0] - 3.2, clamp[-1])
    channel.pin("hx", clamp[0] - 2.8, ROW1 - 4.7)
    for cx in clamp:
        emitter_stub(cell, cx, ROW1, ROW1 - 7.0)
    rect(cell, "metal2", clamp[0], ROW1 - 7.0, clamp[-1] + 1.5, ROW1 - 6.2)
    channel.pin("hx", clamp[-1] - 1.6, ROW1 - 6.6, "metal2")

    # Short resistors, bottom heads on the ground rail where they are gnd
    x = 178.0
    for _, width, length, bottom_net, top_net in SHORT:
        low, high = rppd(cell, x, ROW1 - 9.4, width, length)
        if bottom_net == "gnd":
            rect(cell, "metal1", low[0], ground[3] - 0.5, low[2], low[3])
        else:
            channel.pin(bottom_net, x + width + 0.6, (low[1] + low[3]) / 2)
            rect(cell, "metal1", low[0], low[1], x + width + 0.85, low[3])
        channel.pin(top_net, x + width / 2, (high[1] + high[3]) / 2)
        x += width + 3.2

    # MOS rows and capacitors above the channel, the long resistors left of it
    top_row = channel.top + 3.0
    draw_nmos(cell, channel, top_row)
    draw_pmos(cell, channel, top_row)
    draw_bank(cell, channel)
    capacitors_top = draw_capacitors(cell, channel, sizes, top_row + 18.2)
    draw_gate_bypass(cell, channel, capacitors_top + 4.0)
    channel.finish()

    for net in ("vgb", "vcas"):
        label(cell, net, "metal3", channel.tracks[net])
    label(cell, "gnd", "metal1", ground)
    return cell


def draw_nmos(cell, channel, y):
    """Reference mirror, enable stage and off-state switches, gnd rail above."""
    rail = rect(cell, "metal1", 30.5, y + 11.4, 57.2, y + 12.8)
    ptap(cell, 30.8, y + 11.6, 56.9, y + 12.6)
    channel.pin("gnd", 56.7, y + 12.1)
    sources = []

    # xmn1 and xmn2 side by side, source on the left of each
    mn1, (mn1_gate,) = hv_mos(cell, 31.0, y, 10.0, 2.0, 1)
    mn2, (mn2_gate,) = hv_mos(cell, 35.0, y, 10.0, 2.0, 1)
    sources += [mn1[0], mn2[0]]
    channel.pin("pd", (mn2[1][0] + mn2[1][2]) / 2, y + 5.0)

    # xmir and xmen in series in one Activ, ens between them
    enable, (mir_gate, en_gate) = hv_mos(cell, 39.0, y, 2.0, 0.45, 2)
    sources.append(enable[0])
    iref = [gate_pad(cell, gate) for gate in (mn1_gate, mn2_gate, mir_gate)]
    bus = rect(cell, "metal1", iref[0][0], iref[0][1], iref[2][2], iref[0][3])
    rect(cell, "metal1", mn1[1][0], bus[1], mn1[1][2], y)
    en = gate_pad(cell, en_gate, below=False)
    en = rect(cell, "metal1", en[0], en[1], en[2], y + 4.0)

    # xmho and xmvo on one gnd strip, xmen2 beside them
    switches, switch_gates = hv_mos(cell, 42.5, y, 2.0, 0.45, 2)
    sources.append(switches[1])
    slow, (slow_gate,) = hv_mos(cell, 46.0, y, 0.3, 10.0, 1)
    sources.append(slow[1])
    enb = [gate_pad(cell, gate) for gate in switch_gates + [slow_gate]]
    rect(cell, "metal1", enable[2][0], enb[0][1], enb[-1][2], enb[0][3])
    rect(cell, "metal1", enable[2][0], enb[0][1], enable[2][2], y)
    channel.pin("enb", (enable[2][0] + enable[2][2]) / 2, y + 1.0)
    channel.pin("ho", (switches[0][0] + switches[0][2]) / 2, y + 1.0)
    channel.pin("vo", (switches[2][0] + switches[2][2]) / 2, y + 1.0)
    channel.pin("enhi", (slow[0][0] + slow[0][2]) / 2, y + 0.15)

    for strip in sources:
        rect(cell, "metal1", strip[0], strip[3], strip[2], rail[1] + 0.1)
    rect(cell, "thickox", 30.3, y - 1.6, 57.4, y + 13.2)
    label(cell, "iref", "metal1", bus)
    label(cell, "en", "metal1", (en[0], y + 3.0, en[2], en[3]))


def draw_pmos(cell, channel, y):
    """Mirror array with dummies, lift mirror, enable stage and keep-alive, vcc rail above."""
    left, right = 61.0, 168.5
    rail = rect(cell, "metal1", left + 0.5, y + 11.4, right - 0.5, y + 12.8)
    ntap(cell, left + 0.8, y + 11.6, right - 0.8, y + 12.6)
    channel.pin("vcc", 63.3, y + 12.1)
    sources = []

    # xmp1 and xmp2 interdigitated, a dummy at each end
    strips, gates = hv_mos(cell, 62.0, y, 10.0, 0.5, MIRROR_DRAINS * 2 + 2)
    sources += strips[0:1] + strips[1::2] + strips[-1:]
    for gate in (gates[0], gates[-1]):
        pad = gate_pad(cell, gate, below=False)
        rect(cell, "metal1", pad[0], pad[1], pad[2], rail[1] + 0.1)
    pd_pads = [gate_pad(cell, gate) for gate in gates[1:-1]]
    drains = strips[2:-1:2]
    reference = [drains[i] for i in MIRROR_REFERENCE]
    output = [strip for strip in drains if strip not in reference]
    pd_bus = rect(cell, "metal2", 60.0, y + 1.0, reference[-1][2], y + 2.0)
    x_bus = rect(cell, "metal2", output[0][0], y + 4.0, 155.5, y + 6.0)
    for strip in reference:
        cuts(cell, "via1", (strip[0], pd_bus[1], strip[2], pd_bus[3]))
    for strip in output:
        cuts(cell, "via1", (strip[0], x_bus[1], strip[2], x_bus[3]))
    riser = rect(cell, "metal1", 60.0, y - 1.0, 60.8, pd_bus[3])
    cuts(cell, "via1", (riser[0], pd_bus[1], riser[2], pd_bus[3]))
    channel.pin("pd", 60.4, y - 0.4)
    channel.pin("x", 100.0, y + 5.0, "metal2")

    # Lift mirror xmpl, lf on the odd strips to the switch xmps
    lift, lift_gates = hv_mos(cell, 124.5, y, 10.0, 0.5, LIFT_FINGERS)
    sources += lift[0::2]
    pd_pads += [gate_pad(cell, gate) for gate in lift_gates]
    rect(cell, "metal1", riser[0], pd_pads[0][1], pd_pads[-1][2], pd_pads[0][3])
    switch, (switch_gate,) = hv_mos(cell, 141.0, y, 10.0, 0.45, 1)
    lf = rect(cell, "metal2", lift[1][0], y + 1.0, switch[0][2], y + 2.0)
    for strip in lift[1::2] + switch[0:1]:
        cuts(cell, "via1", (strip[0], lf[1], strip[2], lf[3]))
    tab = rect(cell, "metal1", switch[1][0], y + 8.0, switch[1][2] + 1.2, y + 8.5)
    channel.pin("rb", tab[2] - 0.25, y + 8.25)
    channel.pin("enhi", (switch_gate[0] + switch_gate[2]) / 2, y - 0.75,
                pad=gate_pad(cell, switch_gate))

    # Enable second stage xmpu2
    rise, (rise_gate,) = hv_mos(cell, 145.5, y, 10.0, 0.45, 1)
    sources.append(rise[0])
    channel.pin("enb", (rise_gate[0] + rise_gate[2]) / 2, y - 0.75, pad=gate_pad(cell, rise_gate))
    tab = rect(cell, "metal1", rise[1][0], y + 8.0, rise[1][2] + 1.2, y + 8.5)
    channel.pin("enhi", tab[2] - 0.25, y + 8.25)

    # Keep-alive xmka into x, first-stage load xmpu, gates on gnd
    keep, (keep_gate,) = hv_mos(cell, 149.5, y, 1.0, 5.0, 1)
    sources.append(keep[0])
    rect(cell, "metal1", keep[1][0], keep[1][3], keep[1][2], x_bus[3])
    cuts(cell, "via1", (keep[1][0], x_bus[1], keep[1][2], x_bus[3]))
    load, (load_gate,) = hv_mos(cell, 156.5, y, 0.5, 10.0, 1)
    sources.append(load[0])
    ground = [gate_pad(cell, gate) for gate in (keep_gate, load_gate)]
    rect(cell, "metal1", ground[0][0], ground[0][1], ground[1][2], ground[0][3])
    channel.pin("gnd", ground[0][0] + 0.5, y - 0.75)
    tab = rect(cell, "metal1", load[1][0], y, load[1][2] + 0.6, y + 0.5)
    channel.pin("enb", tab[2] - 0.25, y + 0.25)

    for strip in sources:
        rect(cell, "metal1", strip[0], strip[3], strip[2], rail[1] + 0.1)
    rect(cell, "psd", 61.82, y - 1.2, right - 0.84, y + 11.15)
    label(cell, "vcc", "metal1", rail)
    rect(cell, "nwell", left, y - 1.6, right, y + 13.4)
    rect(cell, "thickox", left, y - 1.6, right, y + 13.4)


def draw_bank(cell, channel):
    """Long resistors standing side by side, top heads wired back down."""
    for i, (_, kind, width, length, bottom_net, top_net) in enumerate(BANK):
        x = 1.0 + i * BANK_PITCH
        draw = rsil if kind == "rsil" else rppd
        low, high = draw(cell, x, BANK_BOTTOM, width, length)
        channel.pin(bottom_net, x + width / 2, (low[1] + low[3]) / 2)
        if top_net == "drn":
            label(cell, "drn", "metal1", high)
            continue
        tab = rect(cell, "metal1", high[0], high[1], x + width + 1.15, high[3])
        channel.pin(top_net, tab[2] - 0.25, (high[1] + high[3]) / 2)


def plate_pad(cell, top, x, y):
    """TopMetal1 from a top plate down to a via pad whose top edge is at y."""
    pad = (x - PAD / 2, y - PAD, x + PAD / 2, y)
    reach = min(max(x, top[0] + TM1_WIDTH / 2), top[2] - TM1_WIDTH / 2)
    rect(cell, "topmetal1", reach - TM1_WIDTH / 2, y - PAD, reach + TM1_WIDTH / 2, top[1] + 1.0)
    rect(cell, "topmetal1", min(pad[0], reach - TM1_WIDTH / 2), pad[1],
         max(pad[2], reach + TM1_WIDTH / 2), pad[3])
    return pad


def draw_capacitors(cell, channel, sizes, y):
    """Two rows of MIMs over the devices, plates of one net on one Metal5."""
    # Row over the devices: xcc and xchb on a vcc plate, xctp on vcas
    cc_top, cc_plate = mim(cell, 33.0, y, 52.26)
    hb_top, hb_plate = mim(cell, 99.0, y, 36.0)
    rect(cell, "metal5", cc_plate[2] - 1.0, y, hb_plate[0] + 1.0, y + 36.0)
    ctp, ctp_plate = mim_grid(cell, 141.0, y, 58.0, 2, 1)
    pads = y - MIM_M5 - 1.5
    channel.pin("x", 70.0, 0, "topmetal1", pad=plate_pad(cell, cc_top, 70.0, pads))
    channel.pin("hb", 117.0, 0, "topmetal1", pad=plate_pad(cell, hb_top, 117.0, pads))
    channel.pin("vcc", 175.0, 0, "topmetal1", pad=plate_pad(cell, ctp[0, 0][0], 175.0, pads))
    channel.pin("vcc", 80.0, 0, "metal5", pad=(79.75, cc_plate[1], 80.25, cc_plate[1] + 0.5))
    channel.pin("vcas", 190.0, 0, "metal5", pad=(189.75, ctp_plate[1], 190.25, ctp_plate[1] + 0.5))

    # Upper row: xcen, CG and xccg on a gnd plate
    upper = y + 64.0 + 2 * MIM_M5 + 5.0
    en_top, en_plate = mim(cell, 33.0, upper, 20.0)
    side = sizes["cg_side"]
    cg, cg_plate = mim_grid(cell, 56.0, upper, side, sizes["cg_units"], 1)
    rect(cell, "metal5", en_plate[2] - 1.0, upper, cg_plate[0] + 1.0, upper + 20.0)
    ccg_top, ccg_plate = mim(cell, cg_plate[2] + 3.0, upper, 36.95)
    rect(cell, "metal5", cg_plate[2] - 1.0, upper, ccg_plate[0] + 1.0, upper + 36.95)
    pads = upper - MIM_M5 - 1.5
    channel.pin("enhi", 27.5, 0, "topmetal1", pad=plate_pad(cell, en_top, 27.5, pads))
    channel.pin("vgb", 105.0, 0, "topmetal1", pad=plate_pad(cell, cg[0, 0][0], 105.0, pads))
    ccg_x = free_column(channel, (ccg_top[0] + ccg_top[2]) / 2, ccg_top[0] + 1.0, "x")
    channel.pin("x", ccg_x, 0, "topmetal1", pad=plate_pad(cell, ccg_top, ccg_x, pads))
    ground_x = free_column(channel, ccg_plate[2] - 4.0, ccg_plate[0] + 4.0, "gnd")
    channel.pin("gnd", ground_x, 0, "metal5",
                pad=(ground_x - 0.25, ccg_plate[1], ground_x + 0.25, ccg_plate[1] + 0.5))
    return max(cg_plate[3], ccg_plate[3], en_plate[3])


def free_column(channel, start, stop, net):
    """First x from start towards stop whose Metal4 pin keeps its spacing
    from every pin of another net already placed."""
    step = -0.5 if stop < start else 0.5
    x = start
    while (x - stop) * step <= 0:
        x = snap(x)
        if all(net == other or x + PIN / 2 + M4_SPACE <= box[0] or box[2] + M4_SPACE <= x - PIN / 2
               for other, box in channel.metal4):
            return x
        x += step
    raise LayoutError(f"{channel.cell.name}: no free Metal4 column for {net} "
                      f"between {start:g} and {stop:g}")


# Left end of the CG rows, so their vgb pad sits on the CG pin's column
BYPASS_X = 109.0
BYPASS_PAD = 105.0


def draw_gate_bypass(cell, channel, y):
    """HV nmos rows of CG above the capacitors, gates on vgb, rails on gnd."""
    gate_to = BYPASS_PAD + PAD / 2
    buses, rails = [], []
    for row in range(BYPASS_ROWS):
        bus, rail = decoupling_row(cell, BYPASS_X, y + row * DECAP_PITCH, gate_to)
        buses.append(bus)
        rails.append(rail)
    right = rails[0][2]
    rect(cell, "thickox", BYPASS_X - 0.7, y - 1.6, right - DECAP_RAIL + 0.7, rails[-1][3] + 0.4)
    lowest = lower_rail(cell, rails[0], y)

    # Gate buses joined at the left, rails at the right, one pin each
    vgb = rect(cell, "metal1", gate_to - PAD, y - PAD, gate_to, buses[-1][3])
    rect(cell, "metal1", right - 2.6, lowest[1], right, rails[-1][3])
    channel.pin("vgb", BYPASS_PAD, 0, "metal1", pad=(vgb[0], vgb[1], vgb[2], vgb[1] + PAD))
    ground = (right - PAD, rails[0][1] - 1.2, right, rails[0][1] - 1.2 + PAD)
    rect(cell, "metal1", *ground)
    channel.pin("gnd", right - PAD / 2, 0, "metal1", pad=ground)


#==============================================================================
# Build
#==============================================================================

DRAW = {"rl_cell": draw_cell, "rl_bias": draw_bias, "rl_gterm": draw_gterm,
        "rl_dterm": draw_dterm, "rl_dcblock": draw_dcblock}


def draw(sizes, names=BLOCKS):
    """Each block as its own top cell, with the kit cells it uses."""
    npn = kit_npn()
    return {name: DRAW[name](sizes, npn) for name in names}


# Copies of each block in rl_amp
COPIES = {"rl_cell": 4, "rl_bias": 1, "rl_gterm": 1, "rl_dterm": 1, "rl_dcblock": 2}


def mim_areas(cells):
    """MIM area of each drawn block, um2, from its cap_cmim shapes."""
    return {name: cell.area(True).get(LAYER["mim"], 0.0) for name, cell in cells.items()}


def mim_report(areas):
    """Lines of the MIM area table, with the amplifier's total once every block is drawn."""
    unknown = sorted(set(areas) - set(COPIES))
    if unknown:
        raise LayoutError(f"no copy count for {', '.join(unknown)}")
    lines = [f"{'block':<12}{'copies':>7}{'MIM um2':>12}"]
    for name, area in areas.items():
        lines.append(f"{name:<12}{COPIES[name]:>7}{area:>12,.0f}")
    if set(areas) == set(COPIES):
        total = sum(COPIES[name] * area for name, area in areas.items())
        lines.append(f"{'rl_amp':<12}{'':>7}{total:>12,.0f}")
    return lines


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
        cells = draw(sizes, args.blocks)
        paths = write(cells, args.out)
    except (RecordError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    print("\n".join(mim_report(mim_areas(cells))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
