#------------------------------------------------------------------------------
# cascade.py   Two-line transfer-matrix cascade of rl_amp
#------------------------------------------------------------------------------

import numpy as np

from ladder import characterise, kit, topology, twoport
from ladder.passives import RPPD_LENGTH, mim_admittance

Z0 = 50.0

# Bench supply feed into vcc (architecture, ports)
FEED_L = 1e-9
FEED_R = 0.5


class CascadeError(RuntimeError):
    """A netlist that the cascade does not mirror."""


#==============================================================================
# Elements
#==============================================================================

def coil_parts(inductance, omega):
    """Series impedance and end admittance of rl_coil."""
    jw = 1j * omega
    return (jw * inductance + topology.coil_resistance(inductance),
            jw * (0.5 * topology.coil_shunt(inductance)))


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
    network = twoport.Nodal(list(ports) + sorted(nodes - set(ports)), len(omega))
    for device in subckt.devices.values():
        for a, b, y in device_stamps(device, device.nodes, omega, passives):
            network.add(a, b, y)
    return network.reduce(ports)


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
    return twoport.product(twoport.product(abcd_in, middle), abcd_out)


#==============================================================================
# Amplifier
#==============================================================================

class Amplifier:
    """rl_amp between 50 ohm ports, scored from cell Y and kit passives."""

    def __init__(self, passives, table, frequency, root=kit.ROOT, drawn=None, parsed=None,
                 path=None):
        """drawn names the netlist of each extracted block; parsed, as (top,
        blocks) from topology.read_top, stands in for reading the netlists
        again; path is the two-port of the rl_bias devices on drn
        (characterise.characterise_path)."""
        self.passives = passives
        self.path = path
        self.frequency = np.asarray(frequency, float)
        self.omega = 2 * np.pi * self.frequency
        grid = table[0].frequency
        self.points = np.array([int(np.argmin(np.abs(grid - f))) for f in self.frequency])
        if np.max(np.abs(grid[self.points] - self.frequency)) > 1e3:
            raise CascadeError("frequencies are not on the cell grid")
        self.cell_y = [np.moveaxis(entry.y[self.points], 0, -1) for entry in table]
        self.top, self.blocks = parsed if parsed else topology.read_top(root, drawn)
        self.ends = {name: self._prepare(name, keep, names)
                     for name, (keep, names) in topology.ENDS.items()}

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
                if parameter not in topology.LINE_COILS:
                    raise CascadeError(f"rl_amp {name} has no line coil value")
                sized.append(("coil", device.nodes[0], device.nodes[1], parameter))
            elif device.model == topology.BIAS and end == "drain_back":
                fixed.extend(self._drain_path(device, keep))
            elif device.model == topology.BIAS:
                # At vgb rl_bias enters as CG alone. Its 12.5 ohm feed to the
                # helper emitter only matters below the band.
                sized.append(("cg", device.nodes[2], "gnd", "cg"))
            elif device.model in self.blocks:
                block = self.blocks[device.model]
                mapping = dict(zip(block.ports, device.nodes))
                sized_here = topology.sized_devices(block)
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
        network = twoport.Nodal(sorted(nodes), len(self.omega))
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
        patterns = twoport.Nodal(active, len(terms))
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
        bias = self.blocks[topology.BIAS]
        names = [inner.name for inner in characterise.drain_path(bias)]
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
        memory[key] = twoport.eliminate(y, end["count"])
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
        total = close(state, y_drain_back, twoport.y_to_abcd(y_in), twoport.y_to_abcd(y_out))
        return twoport.abcd_to_s(total, Z0)

    def forget(self):
        """Drop the end networks kept from earlier designs."""
        for end in self.ends.values():
            end.pop("memory", None)


#==============================================================================
# Figures
#==============================================================================

def figures(frequency, s, band=(1e9, 16e9)):
    """Band figures of one S-parameter set, named as the sparam bench names them."""
    inside = (frequency >= band[0] - 1) & (frequency <= band[1] + 1)
    gain = twoport.db(s[1, 0, inside])
    delay = twoport.group_delay(frequency[inside], s[1, 0, inside])
    return {
        "s21_mean_db": float(np.mean(gain)),
        "s21_ripple_db": float(np.ptp(gain)),
        "s11_max_db": float(np.max(twoport.db(s[0, 0, inside]))),
        "s22_max_db": float(np.max(twoport.db(s[1, 1, inside]))),
        "gd_variation_ps": float(np.ptp(delay) * 1e12),
        "mu_min": float(np.min(twoport.mu_factor(s))),
    }
