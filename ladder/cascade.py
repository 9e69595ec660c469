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

# Band of the specification and its noise point
BAND = (1e9, 16e9)
NOISE_POINT = 8e9


class CascadeError(RuntimeError):
    """A netlist that the cascade does not mirror."""


def in_band(frequency, band=BAND):
    return (frequency >= band[0] - 1) & (frequency <= band[1] + 1)


def grid_points(grid, frequency, what):
    """Indices of the frequencies on a characterisation grid."""
    index = np.array([int(np.argmin(np.abs(grid - f))) for f in frequency])
    if np.max(np.abs(grid[index] - frequency)) > 1e3:
        raise CascadeError(f"frequencies are not on the {what} grid")
    return index


#==============================================================================
# Elements
#==============================================================================

# Every coil as drawn: its own inductance and the Q of rl_coil
NOMINAL_COIL = (1.0, topology.COIL_Q)


def coil_parts(inductance, omega, scale=1.0, q=topology.COIL_Q):
    """Series impedance and end admittance of rl_coil, its inductance taken
    scale times the drawn value, as rl_coil with l scaled and Q set."""
    inductance = scale * inductance
    jw = 1j * omega
    return (jw * inductance + topology.coil_resistance(inductance, q),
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
    if device.model in characterise.MOS_CAPACITORS:
        # Taken at the corner's own supply and temperature
        admittance = characterise.mos_admittance(device, omega, passives.corner)
        return [(nodes[1], nodes[0], admittance)]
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


def through_tap(state, y):
    """A cell across the lines, y = [[y11, y12], [y21, y22]] over frequency."""
    gate, drain = state[GATE], state[DRAIN]
    state[GATE + 1] += y[0, 0] * gate + y[0, 1] * drain
    state[DRAIN + 1] += y[1, 0] * gate + y[1, 1] * drain


#==============================================================================
# Line ends through the bias
#==============================================================================
# rl_bias joins the far gate end (vgb, behind RG) to the drain back end (vcc
# and drn at db), so the two line ends form one two-port over (ge, db).

BIAS_NODES = ("vgb", "vcc", "db")


def line_ends(gate, drain, bias=None):
    """Admittance and noise of the line ends over (ge, db).

    gate and drain are (Y, C) of the gate end over (ge, vgb) and of the drain
    back end over (db, vcc); bias is (Y, noise power) of rl_bias over (vgb,
    vcc, drn), or None where the ends already hold it. C may be None.
    """
    order = ["ge", "db", "vgb", "vcc"]
    count = gate[0].shape[-1]
    y = np.zeros((4, 4, count), complex)
    c = np.zeros((4, 4, count), complex)
    for (block_y, block_c), nodes in ((gate, (0, 2)), (drain, (1, 3))):
        index = np.ix_(nodes, nodes)
        y[index] += block_y
        if block_c is not None:
            c[index] += block_c
    if bias is not None:
        bias_y, bias_noise = bias
        index = [order.index(node) for node in BIAS_NODES]
        y[np.ix_(index, index)] += bias_y
        for port, node in enumerate(index):
            c[node, node] += bias_noise[port]
    return twoport.reduce_noisy(y, c, 2)


#==============================================================================
# Two-line transfer
#==============================================================================
# The far-end states are the gate voltage at ge, the drain voltage and current
# at do0, and a current into ge that the bias sets from db. With noise, each
# source is one more column, a unit injection: a current into a line node for
# a cell port or an end, a voltage in series for a coil. Closing the two ends
# leaves each noise column as a chain noise vector at gi0.

LINE_ORDER = [("lgo", "ldo")] + [("lg", "ld")] * 3 + [("lgi", "ldi")]


def line_start(y_ends, sources=0):
    """Far-end states, and one zero column a noise source after them."""
    count = y_ends.shape[-1]
    state = np.zeros((4, 4 + sources, count), complex)
    state[:, :3] = far_end(y_ends[0, 0])
    state[GATE + 1, 3] = 1
    return state


def close_ends(state, y_ends):
    """Rows at gi0 of every column once the two ends hold.

    At db, Id + y_dd Vd + y_dg Vge + i_db = 0, and the far-end current into ge
    is y_gd Vd; both fix the gate voltage a0 and that current a3. Returns the
    ABCD matrix of the lines, the rows of every noise column and those of a
    unit noise current drawn at db.
    """
    y_gd, y_dg, y_dd = y_ends[0, 1], y_ends[1, 0], y_ends[1, 1]
    rows = state[:2]
    voltage = state[DRAIN]
    kcl = state[DRAIN + 1] + y_dd * voltage
    m00, m01 = kcl[0] + y_dg, kcl[3]
    m10, m11 = -y_gd * voltage[0], 1 - y_gd * voltage[3]
    determinant = m00 * m11 - m01 * m10

    def at_input(column, first, second):
        a0 = -(m11 * first - m01 * second) / determinant
        a3 = -(m00 * second - m10 * first) / determinant
        return column + rows[:, 0] * a0 + rows[:, 3] * a3

    columns = [at_input(rows[:, index], kcl[index], -y_gd * voltage[index])
               for index in range(state.shape[1])]
    middle = np.stack(columns[1:3], axis=1)
    zero = np.zeros_like(y_dd)
    back = at_input(np.zeros_like(rows[:, 0]), 1 + zero, zero)
    return middle, columns[4:], back


def line_transfer(omega, coils, taps, ends, temperature=None, coil=NOMINAL_COIL):
    """ABCD, and with a temperature the chain noise correlation, of the lines
    from gi0 to do0.

    taps holds (Y, short-circuit noise correlation) of each cell from g1/d1
    to g4/d4, ends (Y, C) of the line ends over (ge, db) from line_ends, coil
    the inductance scale and Q of every coil.
    """
    y_ends, c_ends = ends
    scale, q = coil
    parts = {name: coil_parts(coils[name], omega, scale, q)
             for pair in LINE_ORDER for name in pair}
    noisy = temperature is not None

    # Noise columns after the four far-end ones: ge, coils, cell ports
    powers, coil_columns, tap_columns = [], [], []
    if noisy:
        thermal = 4 * twoport.BOLTZMANN * temperature
        powers.append(None)
        for gate, drain in LINE_ORDER:
            coil_columns.append((4 + len(powers), 5 + len(powers)))
            powers += [thermal * topology.coil_resistance(scale * coils[gate], q),
                       thermal * topology.coil_resistance(scale * coils[drain], q)]
        for _ in taps:
            tap_columns.append(4 + len(powers))
            powers += [None, None]

    state = line_start(y_ends, len(powers))
    if noisy:
        state[GATE + 1, 4] = 1

    # Far end first, so tap 4 comes right after the far-end coils
    for step, (gate, drain) in enumerate(LINE_ORDER):
        for line, name, column in ((GATE, gate, 0), (DRAIN, drain, 1)):
            z, y = parts[name]
            state[line + 1] += y * state[line]
            state[line] += z * state[line + 1]
            if noisy:
                state[line, coil_columns[step][column]] += 1
            state[line + 1] += y * state[line]
        if step < len(taps):
            number = len(taps) - 1 - step
            through_tap(state, taps[number][0])
            if noisy:
                state[GATE + 1, tap_columns[number]] += 1
                state[DRAIN + 1, tap_columns[number] + 1] += 1

    middle, vectors, back = close_ends(state, y_ends)
    if not noisy:
        return middle, None

    # Ends as one correlated pair, each cell as another, coils alone
    chain = twoport.sandwich(np.stack([vectors[0], back], axis=1), c_ends)
    for number, column in enumerate(tap_columns):
        pair = np.stack([vectors[column - 4], vectors[column - 3]], axis=1)
        chain += twoport.sandwich(pair, taps[number][1])
    for offset, power in enumerate(powers):
        if power is not None:
            single = vectors[offset]
            chain += single[:, None] * np.conj(single)[None, :] * power
    return middle, chain


#==============================================================================
# Amplifier
#==============================================================================

class Amplifier:
    """rl_amp between 50 ohm ports, scored from cell Y and kit passives."""

    def __init__(self, passives, table, frequency, root=kit.ROOT, drawn=None, parsed=None,
                 path=None, temperature=None, bias=None):
        """drawn names the netlist of each extracted block; parsed, as (top,
        blocks) from topology.read_top, stands in for reading the netlists
        again; path is the two-port of the rl_bias devices on drn
        (characterise.characterise_path); temperature, in kelvin, is that of
        the passives' noise, for table entries that carry their chain noise;
        bias holds the ports of rl_bias at the amplifier's bias
        (characterise.characterise_bias), which then stand in for the drain
        path, with the drawn CG taken out of them so that CG can be sized."""
        self.passives = passives
        self.path = path
        self.temperature = temperature
        self.frequency = np.asarray(frequency, float)
        self.omega = 2 * np.pi * self.frequency
        self.points = grid_points(table[0].frequency, self.frequency, "cell")
        self.cell_y = [np.moveaxis(entry.y[self.points], 0, -1) for entry in table]
        self.cell_chain = [None if entry.chain is None
                           else np.moveaxis(entry.chain[self.points], 0, -1) for entry in table]
        self.top, self.blocks = parsed if parsed else topology.read_top(root, drawn)
        self.bias = None
        if bias is not None:
            index = grid_points(bias.frequency, self.frequency, "bias-port")
            bias_y = np.moveaxis(bias.y[index], 0, -1).copy()
            bias_y[0, 0] -= self.drawn_cg()
            self.bias = (bias_y, np.moveaxis(bias.noise[index], 0, -1))
        self.ends = {name: self._prepare(name, keep, names)
                     for name, (keep, names) in topology.ENDS.items()}

    def drawn_cg(self):
        """Admittance of the CG MIMs that rl_bias holds."""
        units = [device for device in self.blocks[topology.BIAS].devices.values()
                 if device.model == "cap_cmim" and sorted(device.nodes) == ["gnd", "vgb"]]
        if not units:
            raise CascadeError("rl_bias has no MIM from vgb to gnd for CG")
        return sum(mim_admittance(self.passives.mim(unit.params["w"],
                                                    unit.params.get("l", unit.params["w"])),
                                  self.omega, self.passives) for unit in units)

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
                if self.bias is None:
                    fixed.extend(self._drain_path(device, keep))
            elif device.model == topology.BIAS:
                # CG is sized here; the rest of rl_bias joins the two ends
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
        index = grid_points(self.path.frequency, self.frequency, "drain-path")
        return [(ports["drn"], "gnd", self.path.y[index, 0, 0])]

    def _value(self, kind, variable, design, cache, coil):
        key = (kind, variable)
        if key in cache:
            return cache[key]
        omega, passives = self.omega, self.passives
        if kind in ("coil_series", "coil_end"):
            z, y = coil_parts(design[variable], omega, *coil)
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

    def _end(self, name, design, cache, coil=NOMINAL_COIL):
        """Reduced end network, reused while its own values stay the same."""
        end = self.ends[name]
        key = tuple(coil) + tuple(design[variable if isinstance(variable, str) else variable[0]]
                                  for _, variable in end["terms"])
        memory = end.setdefault("memory", {})
        if key in memory:
            return memory[key]
        values = np.array([self._value(kind, variable, design, cache, coil)
                           for kind, variable in end["terms"]])
        size = end["size"]
        y = end["fixed"] + (end["patterns"] @ values).reshape(size, size, -1)
        # Room for the nominal coils and the tolerance cases of a few designs
        if len(memory) >= 12:
            memory.pop(next(iter(memory)))
        memory[key] = twoport.eliminate(y, end["count"])
        return memory[key]

    def cells_at(self, design, point=slice(None), noisy=False):
        """Cell Y with the sized trims, and if noisy its noise correlation."""
        omega = self.omega[point]
        y = self.cell_y[design["variant"]][:, :, point].copy()
        c = None
        if noisy:
            c = twoport.chain_to_admittance(y, self.cell_chain[design["variant"]][:, :, point])
        for port, trim in ((0, "ctg"), (1, "ctd")):
            trim_y = mim_admittance(design[trim], omega, self.passives)
            y[port, port] += trim_y
            if c is not None:
                c[port, port] += 4 * twoport.BOLTZMANN * self.temperature * trim_y.real
        return y, c

    def transfer(self, design, point=slice(None), noisy=False, coil=NOMINAL_COIL):
        """ABCD and chain noise between the 50 ohm ports at the points, every
        coil at coil = (inductance scale, Q)."""
        if noisy and (self.temperature is None or self.cell_chain[design["variant"]] is None):
            raise CascadeError("the cell table or the amplifier carries no noise")
        cache = {}
        ends = {name: self._end(name, design, cache, coil)[:, :, point]
                for name in topology.ENDS}
        noise = {name: twoport.thermal(y, self.temperature) if noisy else None
                 for name, y in ends.items()}
        bias = None
        if self.bias is not None:
            bias = (self.bias[0][:, :, point], self.bias[1][:, point])
        lines = line_ends((ends["gate_end"], noise["gate_end"]),
                          (ends["drain_back"], noise["drain_back"]), bias)
        y, c = self.cells_at(design, point, noisy)
        coils = {name: design[name] for pair in LINE_ORDER for name in pair}
        core = line_transfer(self.omega[point], coils, [(y, c)] * 4, lines,
                             self.temperature if noisy else None, coil)
        first = (twoport.y_to_abcd(ends["input"]), None)
        last = (twoport.y_to_abcd(ends["output"]), None)
        if noisy:
            first = twoport.admittance_to_chain(ends["input"], noise["input"])
            last = twoport.admittance_to_chain(ends["output"], noise["output"])
            return twoport.chain_cascade(twoport.chain_cascade(first, core), last)
        return twoport.product(twoport.product(first[0], core[0]), last[0]), None

    def s_parameters(self, design, coil=NOMINAL_COIL):
        """S parameters between the 50 ohm ports, indexed [row, column, frequency]."""
        return twoport.abcd_to_s(self.transfer(design, coil=coil)[0], Z0)

    def noise_factor(self, design, frequency):
        """Noise factor at one grid point, the end networks' noise thermal
        (Twiss) and that of rl_bias as measured at its ports."""
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1e3:
            raise CascadeError(f"{frequency / 1e9:g} GHz is not on the scoring grid")
        _, chain = self.transfer(design, slice(index, index + 1), noisy=True)
        return float(twoport.noise_factor(chain)[0].real)

    def forget(self):
        """Drop the end networks kept from earlier designs."""
        for end in self.ends.values():
            end.pop("memory", None)


#==============================================================================
# Figures
#==============================================================================

def figures(frequency, s, band=BAND):
    """Band figures of one S-parameter set, named as the sparam bench names them."""
    inside = in_band(frequency, band)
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
