#------------------------------------------------------------------------------
# topology.py   Topology, line ends and coil model of rl_amp
#------------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from ladder import kit, netlist


class TopologyError(RuntimeError):
    """A netlist whose instances the cascade does not mirror."""


#==============================================================================
# Coil model
#==============================================================================

# rl_coil model
COIL_Q_FREQUENCY = 8e9
COIL_Q = 10.0
COIL_C0 = 10e-15
COIL_C_PER_H = 15e-6


def coil_resistance(inductance, q=COIL_Q):
    return 2 * np.pi * COIL_Q_FREQUENCY * inductance / q


def coil_shunt(inductance):
    return COIL_C0 + COIL_C_PER_H * inductance


#==============================================================================
# Amplifier topology
#==============================================================================

# Core of rl_amp: line coils and cells, node for node
CORE = {
    "xlg0": (["gi0", "g1", "gnd"], "rl_coil", "lgi"),
    "xlg1": (["g1", "g2", "gnd"], "rl_coil", "lg"),
    "xlg2": (["g2", "g3", "gnd"], "rl_coil", "lg"),
    "xlg3": (["g3", "g4", "gnd"], "rl_coil", "lg"),
    "xlg4": (["g4", "ge", "gnd"], "rl_coil", "lgo"),
    "xld0": (["db", "d1", "gnd"], "rl_coil", "ldi"),
    "xld1": (["d1", "d2", "gnd"], "rl_coil", "ld"),
    "xld2": (["d2", "d3", "gnd"], "rl_coil", "ld"),
    "xld3": (["d3", "d4", "gnd"], "rl_coil", "ld"),
    "xld4": (["d4", "do0", "gnd"], "rl_coil", "ldo"),
    "xc1": (["g1", "d1", "vcas", "gnd"], "rl_cell", None),
    "xc2": (["g2", "d2", "vcas", "gnd"], "rl_cell", None),
    "xc3": (["g3", "d3", "vcas", "gnd"], "rl_cell", None),
    "xc4": (["g4", "d4", "vcas", "gnd"], "rl_cell", None),
}

# End networks, each reduced onto the nodes it shares with the core, a port
# or rl_bias
ENDS = {
    "input": (["in", "gi0"], ["xlpi", "xbi", "xlgai"]),
    "gate_end": (["ge", "vgb"], ["xlgae", "xgt", "xbias"]),
    "drain_back": (["db", "vcc"], ["xlch", "xdt", "xldab", "xbias"]),
    "output": (["do0", "out"], ["xldao", "xbo", "xlpo"]),
}

# Block devices that the annealer sizes, by block, model and the nodes they
# join, so an extracted block with other instance names is read the same
SIZED = {
    "rl_dcblock": {("cap_cmim", ("arm", "gnd")): "ca_port"},
    "rl_gterm":   {("rppd", ("line", "vgb")): "rg", ("cap_cmim", ("arm", "gnd")): "ca_gate"},
    "rl_dterm":   {("rppd", ("line", "rdc")): "rd", ("cap_cmim", ("rdc", "vcc")): "cd",
                   ("cap_cmim", ("arm", "gnd")): "ca_back"},
}

# Equal rppd units in series between two ports, by block. Extraction names
# the nets between them freely, so the chain is followed from its ends.
CHOKE_UNITS = 2
CHAINS = {
    "rl_dterm": {("line", "ch"): ("rch", CHOKE_UNITS)},
}

BLOCKS = ("rl_gterm", "rl_dterm", "rl_dcblock")
BIAS = "rl_bias"


def sized_devices(block):
    """The sized devices of one end block, by name, each found exactly once."""
    found = {}
    for (model, nodes), variable in SIZED.get(block.name, {}).items():
        matches = [device for device in block.devices.values()
                   if device.model == model and sorted(device.nodes[:2]) == list(nodes)]
        if len(matches) != 1:
            raise TopologyError(f"{block.source}: {len(matches)} {model} between "
                                f"{' and '.join(nodes)} for {variable}, not one")
        found[matches[0].name] = variable
    for (start, end), (variable, count) in CHAINS.get(block.name, {}).items():
        for device in chain(block, start, end, count, set(found)):
            found[device.name] = variable
    return found


def chain(block, start, end, count, taken):
    """The rppd units from start to end, one after the other."""
    units = []
    node = start
    for _ in range(count):
        steps = [device for device in block.devices.values()
                 if device.model == "rppd" and device.name not in taken
                 and node in device.nodes[:2] and device not in units]
        if len(steps) != 1:
            raise TopologyError(f"{block.source}: {len(steps)} rppd leave {node} on the "
                                f"chain from {start} to {end}, not one")
        units.append(steps[0])
        a, b = steps[0].nodes[:2]
        node = b if a == node else a
        if node in block.ports and node != end:
            raise TopologyError(f"{block.source}: the chain from {start} reaches {node}")
    if node != end:
        raise TopologyError(f"{block.source}: {count} rppd from {start} end at {node}, "
                            f"not {end}")
    return units


LINE_COILS = ("lpi", "lgai", "lgi", "lg", "lgo", "lgae", "lch", "ldab", "ldi",
              "ld", "ldo", "ldao", "lpo")


def read_top(root=kit.ROOT, netlists=None):
    """Instances of rl_amp and the leaf blocks it uses, each block from
    netlists[name] where given (an extracted block) or from cells/."""
    root = pathlib.Path(root)
    netlists = netlists or {}
    top = netlist.read_cell(root / "top" / "rl_amp.spice", "rl_amp")
    blocks = {name: netlist.read_cell(netlists.get(name, root / "cells" / f"{name}.spice"), name)
              for name in BLOCKS + (BIAS,)}
    for name, (nodes, model, parameter) in CORE.items():
        device = top.devices.get(name)
        if device is None:
            raise TopologyError(f"rl_amp has no {name}, which the cascade expects")
        found = device.params.get("l")
        if device.nodes != nodes or device.model != model or (
                parameter and found != "{" + parameter + "}"):
            raise TopologyError(f"rl_amp {name} is {' '.join(device.nodes)} {device.model} "
                                f"{found or ''}; the cascade expects {' '.join(nodes)} "
                                f"{model} {parameter or ''}")
    used = set(CORE) | {name for _, names in ENDS.values() for name in names}
    extra = sorted(set(top.devices) - used)
    if extra:
        raise TopologyError(f"rl_amp instances {', '.join(extra)} are not in the cascade")
    return top, blocks


#==============================================================================
# m-derived ends
#==============================================================================
# Each end is judged against its line's own section, whose tap holds the cell
# port, the trim MIM and the shunt capacitance of one line coil.

# Arm coil, arm MIM, block holding the MIM and line, by end
END_ARMS = {
    "input":      ("lgai", "ca_port", "rl_dcblock", "gate"),
    "gate_end":   ("lgae", "ca_gate", "rl_gterm",   "gate"),
    "drain_back": ("ldab", "ca_back", "rl_dterm",   "drain"),
    "output":     ("ldao", "ca_port", "rl_dcblock", "drain"),
}

# Line coil, trim and cell port, by line
LINE_SECTIONS = {"gate": ("lg", "ctg", 0), "drain": ("ld", "ctd", 1)}

# The cell capacitances hardly move over the band, so one point stands for it
CELL_CAPACITANCE_FREQUENCY = 1e9


def cell_capacitances(entry):
    """Input and output capacitance of a cell two-port, wire loads included."""
    index = int(np.argmin(np.abs(entry.frequency - CELL_CAPACITANCE_FREQUENCY)))
    omega = 2 * np.pi * entry.frequency[index]
    return float(entry.y[index, 0, 0].imag / omega), float(entry.y[index, 1, 1].imag / omega)


def arm_wire(block, passives):
    """Wire load from the arm port of an end block to gnd, estimated or extracted."""
    total = 0.0
    for device in block.devices.values():
        if sorted(device.nodes) != ["arm", "gnd"]:
            continue
        if device.model == "cparasitic":
            total += device.params["c"] * passives.wire_scale
        elif device.model == "capacitor":
            total += device.params["c"]
    return total


def tap_capacitance(cell, trim, coil):
    return cell + trim + coil_shunt(coil)


def section_cutoff(coil, capacitance):
    return 1 / (np.pi * np.sqrt(coil * capacitance))


def arm_capacitance(coil, mim, wire):
    return mim + wire + 0.5 * coil_shunt(coil)


def arm_resonance(coil, mim, wire):
    return 1 / (2 * np.pi * np.sqrt(coil * arm_capacitance(coil, mim, wire)))


def m_of(cutoff, resonance):
    """m of a half section whose arm resonates at resonance; nan at or below cutoff."""
    if resonance <= cutoff:
        return float("nan")
    return float(np.sqrt(1 - (cutoff / resonance) ** 2))


def arm_coil(resonance, mim, wire):
    """Arm coil that resonates with its MIM, wire load and own shunt half."""
    # L (C + C0 / 2 + a L / 2) = 1 / w^2, with a the coil's shunt per henry
    target = 1 / (2 * np.pi * resonance) ** 2
    a = 0.5 * COIL_C_PER_H
    b = mim + wire + 0.5 * COIL_C0
    return float((-b + np.sqrt(b * b + 4 * a * target)) / (2 * a))


def largest_arm_mim(resonance, wire, coil):
    """Arm MIM that resonates with a given arm coil."""
    return float(1 / ((2 * np.pi * resonance) ** 2 * coil)
                 - wire - 0.5 * coil_shunt(coil))


# Range of m, arm MIM and least arm coil that Ends keeps to
M_RANGE = (0.4, 0.8)
ARM_MIM_RANGE = (6.5e-15, 300e-15)
ARM_COIL_LEAST = 50e-12

# Arm MIM and the variable that places it, by block
ARM_LEVELS = {"ca_port": "ca_port_level", "ca_gate": "ca_gate_level",
              "ca_back": "ca_back_level"}


class Ends:
    """Arm coils and MIMs of the four ends from each end's m and MIM level."""

    def __init__(self, table, passives, blocks):
        self.cells = [cell_capacitances(entry) for entry in table]
        self.wires = {end: arm_wire(blocks[block], passives)
                      for end, (_, _, block, _) in END_ARMS.items()}

    def cutoffs(self, design):
        cell = self.cells[design["variant"]]
        cutoffs = {}
        for line, (coil, trim, port) in LINE_SECTIONS.items():
            tap = tap_capacitance(cell[port], design[trim], design[coil])
            cutoffs[line] = section_cutoff(design[coil], tap)
        return cutoffs

    def fill(self, design):
        """The design with arm MIMs and coils set from the m and level variables."""
        design = dict(design)
        cutoffs = self.cutoffs(design)
        resonance = {end: cutoffs[line] / math.sqrt(1 - design[f"m_{end}"] ** 2)
                     for end, (_, _, _, line) in END_ARMS.items()}

        # A shared MIM stays small enough for every arm coil on it
        low, high = ARM_MIM_RANGE
        for mim, level in ARM_LEVELS.items():
            top = min([high] + [largest_arm_mim(resonance[end], self.wires[end], ARM_COIL_LEAST)
                                for end, arm in END_ARMS.items() if arm[1] == mim])
            top = max(top, low)
            design[mim] = low * (top / low) ** design[level]

        for end, (coil, mim, _, _) in END_ARMS.items():
            design[coil] = arm_coil(resonance[end], design[mim], self.wires[end])
        return design

    def report(self, design):
        """m, arm resonance and section cutoff of each end, from the values."""
        cutoffs = self.cutoffs(design)
        report = {}
        for end, (coil, mim, _, line) in END_ARMS.items():
            resonance = arm_resonance(design[coil], design[mim], self.wires[end])
            report[end] = {"m": m_of(cutoffs[line], resonance),
                           "arm_hz": float(resonance), "cutoff_hz": float(cutoffs[line])}
        return report
