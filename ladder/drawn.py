#------------------------------------------------------------------------------
# drawn.py   Drawn sizes of the sized passives
#------------------------------------------------------------------------------

import math

from ladder import topology
from ladder.passives import RPPD_LENGTH

# Drawn grids
SIZE_STEP = 0.01e-6
COIL_STEP = 1e-12

# Largest MIM device, 5625 um2 (MIM.g), so CG is drawn as equal units
MIM_LARGEST_SIDE = 75e-6

# Sized block devices by variable. CG is drawn as MIM units of its own.
KINDS = {
    "ctg": "mim", "ctd": "mim", "ca_port": "mim", "ca_gate": "mim", "ca_back": "mim",
    "cd": "mim", "rg": "rppd", "rd": "rppd", "rch": "rppd",
}

# Share of RD that the choke's own resistance carries, and the equal rppd
# units in series with it that carry the rest
CHOKE_SHARE = 0.55
CHOKE_UNITS = topology.CHOKE_UNITS

# rppd carries at most 1.2 mA per um of width for 11 years at 105 C
# (process specification, section 2.8). The drain line takes about 12 mA,
# so each unit keeps 12 um or more.
CHOKE_UNIT_LEAST_WIDTH = 12e-6


class DrawnError(ValueError):
    """A size that the blocks cannot draw."""


def snap(value, step):
    return float(f"{round(value / step) * step:.6g}")


def constant_resistance(rd):
    """Choke, CD and one rppd unit of the choke branch for a given RD.

    The choke and its rppd units sum to RD, and CD = Lch / RD^2, so the
    back end stays constant resistance."""
    lch = CHOKE_SHARE * rd / topology.coil_resistance(1.0)
    return lch, lch / rd ** 2, (1 - CHOKE_SHARE) * rd / CHOKE_UNITS


def drawn(design, passives):
    """Drawn sizes of a design: coils in H, MIM sides and rppd widths in m."""
    sizes = {name: snap(design[name], COIL_STEP) for name in topology.LINE_COILS}
    for variable, kind in KINDS.items():
        if kind == "mim":
            sizes[f"{variable}_side"] = snap(passives.mim_side(design[variable]), SIZE_STEP)
        else:
            sizes[f"{variable}_width"] = snap(
                passives.rppd_width(design[variable], RPPD_LENGTH), SIZE_STEP)
    units = max(1, math.ceil(design["cg"] / passives.mim(MIM_LARGEST_SIDE)))
    sizes["cg_units"] = units
    sizes["cg_side"] = snap(passives.mim_side(design["cg"] / units), SIZE_STEP)
    large = [key for key, value in sizes.items()
             if key.endswith("_side") and value > MIM_LARGEST_SIDE]
    if large:
        raise DrawnError(f"{', '.join(large)} over the largest MIM of "
                         f"{MIM_LARGEST_SIDE * 1e6:g} um a side")
    if sizes["rch_width"] < CHOKE_UNIT_LEAST_WIDTH - SIZE_STEP / 2:
        raise DrawnError(f"rch_width {sizes['rch_width'] * 1e6:g} um under the "
                         f"{CHOKE_UNIT_LEAST_WIDTH * 1e6:g} um that the drain current needs")
    return sizes


def from_drawn(design, sizes, passives):
    """The design with every value taken back from its drawn size."""
    result = dict(design)
    for name in topology.LINE_COILS:
        result[name] = sizes[name]
    for variable, kind in KINDS.items():
        if kind == "mim":
            result[variable] = passives.mim(sizes[f"{variable}_side"])
        else:
            result[variable] = passives.rppd(sizes[f"{variable}_width"], RPPD_LENGTH)
    result["cg"] = sizes["cg_units"] * passives.mim(sizes["cg_side"])
    return result


def at_corner(design, drawn_passives, passives):
    """The design's sized passives as another corner gives them: each value
    is drawn with the passives it was chosen at, then read back with those
    of the corner. Coils are corner-free."""
    result = dict(design)
    for variable, kind in list(KINDS.items()) + [("cg", "mim")]:
        if kind == "mim":
            result[variable] = passives.mim(drawn_passives.mim_side(design[variable]))
        else:
            width = drawn_passives.rppd_width(design[variable], RPPD_LENGTH)
            result[variable] = passives.rppd(width, RPPD_LENGTH)
    return result


def hold_ends(ends, design, sizes, passives, tries=8):
    """Drawn sizes with each arm coil moved by grid steps until its m is in range."""
    sizes = dict(sizes)
    for _ in range(tries):
        winner = from_drawn(design, sizes, passives)
        outside = {end: values["m"] for end, values in ends.report(winner).items()
                   if not topology.M_RANGE[0] <= values["m"] <= topology.M_RANGE[1]}
        if not outside:
            return sizes, winner
        for end, m in outside.items():
            coil = topology.END_ARMS[end][0]
            # A larger coil lowers the resonance and with it m
            step = COIL_STEP if m > topology.M_RANGE[1] else -COIL_STEP
            sizes[coil] = snap(sizes[coil] + step, COIL_STEP)
    raise ValueError(f"drawn ends stay outside m {topology.M_RANGE[0]} to {topology.M_RANGE[1]}: "
                     + ", ".join(f"{end} {m:.3f}" for end, m in outside.items()))
