#------------------------------------------------------------------------------
# cascade.py   Two-line transfer-matrix cascade of rl_amp
#------------------------------------------------------------------------------

import pathlib

import numpy as np

from ladder import cells

ROOT = cells.ROOT
Z0 = 50.0

# Bench supply feed into vcc (architecture, ports)
FEED_L = 1e-9
FEED_R = 0.5

# rl_coil model
COIL_Q_FREQUENCY = 8e9
COIL_Q = 10.0
COIL_C0 = 10e-15
COIL_C_PER_H = 15e-6

# Drawn rppd length of every block
RPPD_LENGTH = cells.RPPD_LENGTH


class CascadeError(RuntimeError):
    """A netlist that the cascade does not mirror."""


#==============================================================================
# Elements
#==============================================================================
# Every matrix is indexed [row, column, frequency].

def coil_resistance(inductance):
    return 2 * np.pi * COIL_Q_FREQUENCY * inductance / COIL_Q


def coil_shunt(inductance):
    return COIL_C0 + COIL_C_PER_H * inductance


def coil_parts(inductance, omega):
    """Series impedance and end admittance of rl_coil."""
    jw = 1j * omega
    return jw * inductance + coil_resistance(inductance), jw * (0.5 * coil_shunt(inductance))


def mim_admittance(capacitance, omega, passives):
    if capacitance <= 0:
        return np.zeros_like(omega, complex)
    return 1 / (passives.mim_series + 1 / (1j * omega * capacitance))


def y_to_abcd(y):
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return np.array([[-y22 / y21, -1 / y21],
                     [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]])


def product(first, second):
    """Product of two 2x2 matrices over frequency."""
    return np.array([[first[0, 0] * second[0, 0] + first[0, 1] * second[1, 0],
                      first[0, 0] * second[0, 1] + first[0, 1] * second[1, 1]],
                     [first[1, 0] * second[0, 0] + first[1, 1] * second[1, 0],
                      first[1, 0] * second[0, 1] + first[1, 1] * second[1, 1]]])


def abcd_to_s(abcd, z0=Z0):
    """S parameters of a general (active or passive) two-port."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator,
                      2 * (a * d - b * c) / denominator],
                     [2 / denominator,
                      (-a + b / z0 - c * z0 + d) / denominator]])


#==============================================================================
# Two-line transfer
#==============================================================================
# The state is (Vg, Ig, Vd, Id) with both currents flowing from the input end
# (gi0, db) towards the far end (ge, do0). A state array holds a set of far-end
# states, one per column, and each step below maps them one element nearer the
# input end, so the array ends as the transfer matrix times its first value.

GATE, DRAIN = 0, 2


def far_end(y_gate_end):
    """Far-end states: gate line loaded by its termination, drain line free."""
    state = np.zeros((4, 3) + y_gate_end.shape, complex)
    state[0, 0] = 1
    state[1, 0] = y_gate_end
    state[2, 1] = 1
    state[3, 2] = 1
    return state


def through_series(state, line, z):
    state[line] += z * state[line + 1]


def through_shunt(state, line, y):
    state[line + 1] += y * state[line]


def through_coil(state, line, coil):
    """rl_coil as a pi section, coil = (series impedance, end admittance)."""
    z, y = coil
    state[line + 1] += y * state[line]
    state[line] += z * state[line + 1]
    state[line + 1] += y * state[line]


def through_tap(state, y):
    """A cell across the lines, y = [[y11, y12], [y21, y22]] over frequency."""
    gate, drain = state[GATE], state[DRAIN]
    state[GATE + 1] += y[0, 0] * gate + y[0, 1] * drain
    state[DRAIN + 1] += y[1, 0] * gate + y[1, 1] * drain


def close(state, y_drain_back, abcd_in, abcd_out):
    """Overall ABCD from the gate input port to the drain output port."""
    rows = state[:2]
    constraint = state[3] + y_drain_back * state[2]
    middle = np.empty((2, 2) + y_drain_back.shape, complex)
    middle[:, 0] = rows[:, 1] - rows[:, 0] * (constraint[1] / constraint[0])
    middle[:, 1] = rows[:, 2] - rows[:, 0] * (constraint[2] / constraint[0])
    return product(product(abcd_in, middle), abcd_out)


#==============================================================================
# Nodal reduction of the end networks
#==============================================================================

class Nodal:
    """Admittance matrix of a small network over frequency."""

    def __init__(self, nodes, count):
        self.nodes = list(nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.y = np.zeros((len(self.nodes), len(self.nodes), count), complex)

    def add(self, a, b, y):
        i, j = self.index.get(a), self.index.get(b)
        if i is not None:
            self.y[i, i] += y
        if j is not None:
            self.y[j, j] += y
        if i is not None and j is not None:
            self.y[i, j] -= y
            self.y[j, i] -= y

    def reduce(self, keep):
        """Port admittance matrix onto the kept nodes, in their order."""
        order = [self.index[node] for node in keep]
        order += [number for number in range(len(self.nodes)) if number not in order]
        return eliminate(self.y[order][:, order], len(keep))


def eliminate(y, count):
    """Schur complement of an admittance matrix onto its first count nodes."""
    for last in range(y.shape[0] - 1, count - 1, -1):
        y = y[:last, :last] - y[:last, last, None] * y[None, last, :last] / y[last, last]
    return y


def device_stamps(device, nodes, omega, passives):
    """Two-terminal admittances of one kit passive, as (a, b, y)."""
    params = device.params
    if device.model == "cap_cmim":
        capacitance = passives.mim(params["w"], params.get("l", params["w"]))
        return [(nodes[0], nodes[1], mim_admittance(capacitance, omega, passives))]
    if device.model == "cparasitic":
        return [(nodes[0], nodes[1], 1j * omega * params["c"] * passives.wire_scale)]
    if device.model == "capacitor":
        return [(nodes[0], nodes[1], 1j * omega * params["c"] * np.ones_like(omega))]
    if device.model == "resistor":
        return [(nodes[0], nodes[1], np.full(len(omega), 1 / params["r"], complex))]
    if device.model == "rppd":
        if params.get("b", 0):
            raise CascadeError(f"{device.name}: bent rppd is not modelled")
        across, shunt = passives.rppd_stamps(params["w"], params["l"], omega)
        return [(nodes[0], nodes[1], across),
                (nodes[0], nodes[2], shunt), (nodes[1], nodes[2], shunt)]
    raise CascadeError(f"{device.name}: {device.model} has no small-signal model here")


def subckt_admittance(subckt, ports, omega, passives):
    """Port admittance matrix of a subcircuit of kit passives, gnd grounded."""
    nodes = set()
    for device in subckt.devices.values():
        nodes.update(device.nodes)
    nodes.discard("gnd")
    network = Nodal(list(ports) + sorted(nodes - set(ports)), len(omega))
    for device in subckt.devices.values():
        for a, b, y in device_stamps(device, device.nodes, omega, passives):
            network.add(a, b, y)
    return network.reduce(ports)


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

# End networks, each reduced onto the nodes it shares with the core or a port
ENDS = {
    "input": (["in", "gi0"], ["xlpi", "xbi", "xlgai"]),
    "gate_end": (["ge"], ["xlgae", "xgt", "xbias"]),
    "drain_back": (["db"], ["xlch", "xdt", "xldab", "xbias"]),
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

BLOCKS = ("rl_gterm", "rl_dterm", "rl_dcblock")
BIAS = "rl_bias"


def sized_devices(block):
    """The sized devices of one end block, by name, each found exactly once."""
    found = {}
    for (model, nodes), variable in SIZED.get(block.name, {}).items():
        matches = [device for device in block.devices.values()
                   if device.model == model and sorted(device.nodes[:2]) == list(nodes)]
        if len(matches) != 1:
            raise CascadeError(f"{block.source}: {len(matches)} {model} between "
                               f"{' and '.join(nodes)} for {variable}, not one")
        found[matches[0].name] = variable
    return found
LINE_COILS = ("lpi", "lgai", "lgi", "lg", "lgo", "lgae", "lch", "ldab", "ldi",
              "ld", "ldo", "ldao", "lpo")


def read_top(root=ROOT, netlists=None):
    """Instances of rl_amp and the leaf blocks it uses, each block from
    netlists[name] where given (an extracted block) or from cells/."""
    root = pathlib.Path(root)
    netlists = netlists or {}
    top = cells.read_cell(root / "top" / "rl_amp.spice", "rl_amp")
    blocks = {name: cells.read_cell(netlists.get(name, root / "cells" / f"{name}.spice"), name)
              for name in BLOCKS + (BIAS,)}
    for name, (nodes, model, parameter) in CORE.items():
        device = top.devices.get(name)
        if device is None:
            raise CascadeError(f"rl_amp has no {name}, which the cascade expects")
        found = device.params.get("l")
        if device.nodes != nodes or device.model != model or (
                parameter and found != "{" + parameter + "}"):
            raise CascadeError(f"rl_amp {name} is {' '.join(device.nodes)} {device.model} "
                               f"{found or ''}; the cascade expects {' '.join(nodes)} "
                               f"{model} {parameter or ''}")
    used = set(CORE) | {name for _, names in ENDS.values() for name in names}
    extra = sorted(set(top.devices) - used)
    if extra:
        raise CascadeError(f"rl_amp instances {', '.join(extra)} are not in the cascade")
    return top, blocks


class Amplifier:
    """rl_amp between 50 ohm ports, scored from cell Y and kit passives."""

    def __init__(self, passives, table, frequency, root=ROOT, drawn=None, parsed=None,
                 path=None):
        """drawn names the netlist of each extracted block; parsed, as (top,
        blocks) from read_top, stands in for reading the netlists again; path
        is the two-port of the rl_bias devices on drn (cells.characterise_path)."""
        self.passives = passives
        self.path = path
        self.frequency = np.asarray(frequency, float)
        self.omega = 2 * np.pi * self.frequency
        grid = table[0].frequency
        self.points = np.array([int(np.argmin(np.abs(grid - f))) for f in self.frequency])
        if np.max(np.abs(grid[self.points] - self.frequency)) > 1e3:
            raise CascadeError("frequencies are not on the cell grid")
        self.cell_y = [np.moveaxis(entry.y[self.points], 0, -1) for entry in table]
        self.top, self.blocks = parsed if parsed else read_top(root, drawn)
        self.ends = {name: self._prepare(name, keep, names)
                     for name, (keep, names) in ENDS.items()}

    def _instance(self, name):
        device = self.top.devices.get(name)
        if device is None:
            raise CascadeError(f"rl_amp has no {name}, which the cascade expects")
        return device

    def _prepare(self, end, keep, names):
        """Fixed stamps of one end network, and the list of sized ones."""
        fixed, sized = [], []
        if end == "drain_back":
            feed = 1 / (FEED_R + 1j * self.omega * FEED_L)
            fixed.append(("vcc", "gnd", feed))
        for name in names:
            device = self._instance(name)
            if device.model == "rl_coil":
                parameter = str(device.params.get("l", "")).strip("{}")
                if parameter not in LINE_COILS:
                    raise CascadeError(f"rl_amp {name} has no line coil value")
                sized.append(("coil", device.nodes[0], device.nodes[1], parameter))
            elif device.model == BIAS and end == "drain_back":
                fixed.extend(self._drain_path(device, keep))
            elif device.model == BIAS:
                # At vgb rl_bias enters as CG alone. Its 12.5 ohm feed to the
                # helper emitter only matters below the band.
                sized.append(("cg", device.nodes[2], "gnd", "cg"))
            elif device.model in self.blocks:
                block = self.blocks[device.model]
                mapping = dict(zip(block.ports, device.nodes))
                sized_here = sized_devices(block)
                for inner in block.devices.values():
                    nodes = [mapping.get(node, f"{name}.{node}") for node in inner.nodes]
                    variable = sized_here.get(inner.name)
                    if variable:
                        sized.append(("device", inner, nodes, variable))
                    else:
                        fixed.extend(device_stamps(inner, nodes, self.omega, self.passives))
            else:
                raise CascadeError(f"rl_amp {name} ({device.model}) belongs in the core")

        nodes = set()
        for a, b, _ in fixed:
            nodes.update((a, b))
        touched = set(keep)
        for item in sized:
            item_nodes = item[2] if item[0] == "device" else item[1:3]
            touched.update(item_nodes)
            nodes.update(item_nodes)
        nodes.discard("gnd")
        touched.discard("gnd")
        network = Nodal(sorted(nodes), len(self.omega))
        for a, b, y in fixed:
            network.add(a, b, y)
        active = list(keep) + sorted(touched - set(keep))

        # Sized elements as fixed incidence patterns times admittance values
        terms = []
        for item in sized:
            if item[0] == "coil":
                _, a, b, parameter = item
                terms.append(([(a, b)], "coil_series", parameter))
                terms.append(([(a, "gnd"), (b, "gnd")], "coil_end", parameter))
            elif item[0] == "cg":
                terms.append(([(item[1], "gnd")], "mim", "cg"))
            elif item[1].model == "cap_cmim":
                terms.append(([tuple(item[2])], "mim", item[3]))
            elif item[1].model == "rppd":
                a, b, bulk = item[2]
                length = item[1].params.get("l", RPPD_LENGTH)
                terms.append(([(a, b)], "rppd_across", (item[3], length)))
                terms.append(([(a, bulk), (b, bulk)], "rppd_end", (item[3], length)))
            else:
                raise CascadeError(f"{item[1].name}: cannot size {item[1].model}")
        patterns = Nodal(active, len(terms))
        for number, (pairs, _, _) in enumerate(terms):
            unit = np.zeros(len(terms))
            unit[number] = 1
            for a, b in pairs:
                patterns.add(a, b, unit)
        size = len(active)
        return {"count": len(keep), "fixed": network.reduce(active), "size": size,
                "patterns": patterns.y.reshape(size * size, len(terms)),
                "terms": [(kind, variable) for _, kind, variable in terms]}

    def _drain_path(self, device, keep):
        """The rl_bias devices on drn as one admittance from the drain-line node.

        Their far end is vcas, which is AC ground here as in the cell two-ports
        (the vcas MIMs to vcc and the cascode-base MIMs hold it).
        """
        bias = self.blocks[BIAS]
        names = [inner.name for inner in cells.drain_path(bias)]
        if not names:
            return []
        if self.path is None or list(self.path.devices) != names:
            raise CascadeError(f"rl_bias has {', '.join(names)} on drn, but the cascade "
                               "was given no two-port of them")
        ports = dict(zip(bias.ports, device.nodes))
        if ports.get("drn") not in keep or ports.get("vcas") != "vcas":
            raise CascadeError(f"rl_amp {device.name} joins drn to {ports.get('drn')} and vcas "
                               f"to {ports.get('vcas')}, not {' or '.join(keep)} and vcas")
        index = np.array([int(np.argmin(np.abs(self.path.frequency - f)))
                          for f in self.frequency])
        if np.max(np.abs(self.path.frequency[index] - self.frequency)) > 1e3:
            raise CascadeError("frequencies are not on the drain-path grid")
        return [(ports["drn"], "gnd", self.path.y[index, 0, 0])]

    def _value(self, kind, variable, design, cache):
        key = (kind, variable)
        if key in cache:
            return cache[key]
        omega, passives = self.omega, self.passives
        if kind in ("coil_series", "coil_end"):
            z, y = coil_parts(design[variable], omega)
            cache[("coil_series", variable)] = 1 / z
            cache[("coil_end", variable)] = y
        elif kind == "mim":
            cache[key] = mim_admittance(design[variable], omega, passives)
        elif kind in ("rppd_across", "rppd_end"):
            name, length = variable
            width = passives.rppd_width(design[name], length)
            across, shunt = passives.rppd_stamps(width, length, omega)
            cache[("rppd_across", variable)] = across
            cache[("rppd_end", variable)] = shunt
        return cache[key]

    def _end(self, name, design, cache):
        """Reduced end network, reused while its own values stay the same."""
        end = self.ends[name]
        key = tuple(design[variable if isinstance(variable, str) else variable[0]]
                    for _, variable in end["terms"])
        memory = end.setdefault("memory", {})
        if key in memory:
            return memory[key]
        values = np.array([self._value(kind, variable, design, cache)
                           for kind, variable in end["terms"]])
        size = end["size"]
        y = end["fixed"] + (end["patterns"] @ values).reshape(size, size, -1)
        if len(memory) >= 4:
            memory.pop(next(iter(memory)))
        memory[key] = eliminate(y, end["count"])
        return memory[key]

    def s_parameters(self, design):
        """S parameters between the 50 ohm ports, indexed [row, column, frequency]."""
        omega = self.omega
        cache = {}
        y_in = self._end("input", design, cache)
        y_gate_end = self._end("gate_end", design, cache)[0, 0]
        y_drain_back = self._end("drain_back", design, cache)[0, 0]
        y_out = self._end("output", design, cache)

        y = self.cell_y[design["variant"]].copy()
        y[0, 0] += mim_admittance(design["ctg"], omega, self.passives)
        y[1, 1] += mim_admittance(design["ctd"], omega, self.passives)

        coil = {name: coil_parts(design[name], omega)
                for name in ("lgi", "lg", "lgo", "ldi", "ld", "ldo")}
        state = far_end(y_gate_end)
        through_coil(state, GATE, coil["lgo"])
        through_coil(state, DRAIN, coil["ldo"])
        for number in range(4):
            through_tap(state, y)
            if number < 3:
                through_coil(state, GATE, coil["lg"])
                through_coil(state, DRAIN, coil["ld"])
        through_coil(state, GATE, coil["lgi"])
        through_coil(state, DRAIN, coil["ldi"])
        total = close(state, y_drain_back, y_to_abcd(y_in), y_to_abcd(y_out))
        return abcd_to_s(total)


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


#==============================================================================
# Figures
#==============================================================================

def group_delay(frequency, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * frequency)


def mu_factor(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                     + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


def figures(frequency, s, band=(1e9, 16e9)):
    """Band figures of one S-parameter set, named as the sparam bench names them."""
    inside = (frequency >= band[0] - 1) & (frequency <= band[1] + 1)
    gain = db(s[1, 0, inside])
    delay = group_delay(frequency[inside], s[1, 0, inside])
    return {
        "s21_mean_db": float(np.mean(gain)),
        "s21_ripple_db": float(np.ptp(gain)),
        "s11_max_db": float(np.max(db(s[0, 0, inside]))),
        "s22_max_db": float(np.max(db(s[1, 1, inside]))),
        "gd_variation_ps": float(np.ptp(delay) * 1e12),
        "mu_min": float(np.min(mu_factor(s))),
    }
