#------------------------------------------------------------------------------
# cells.py   Cell netlists, kit passives and cell two-ports
#------------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import re
import sys

import numpy as np
import skrf

from ladder import kit

ROOT = kit.ROOT

# Characterisation grid, 0.1 GHz steps so that 1, 16 and 20 GHz are points
F_START = 0.1e9
F_STOP = 60e9
F_POINTS = 600

# Bias tees of the fixture, removed again from the result. A larger series
# capacitance makes the .sp matrix ill-conditioned and the phase noisy.
TEE_L = 1.0
TEE_C = 100e-9

# Cell operating point
CELL_CURRENT = 2.9e-3
DRAIN_DROP = 0.58
MID_BELOW_DRAIN = 0.95

# Cell variants: emitter count and emitter resistor width at l = 0.5 um. The
# widths hold the total emitter resistance, RE plus about 28 ohm / Nx inside
# the device, between 18 and 22 ohm (architecture, cell budget).
VARIANTS = [
    {"name": f"nx{nx}_re{str(width).replace('.', 'p')}", "nx": nx, "re_width": width}
    for nx, widths in ((4, (18.5, 16.0, 13.5)), (6, (15.0, 13.0, 11.5)),
                       (8, (14.0, 12.0, 11.0)))
    for width in widths
]

# rppd widths in um at the one length that the blocks draw, from the
# narrowest line to the decoupling damper. Other lengths do not follow the
# same width law, so they are refused rather than extrapolated.
RPPD_LENGTH = 0.5e-6
RPPD_WIDTHS = [0.5, 1, 2, 4, 8, 16, 45]

# Kit devices and project blocks, with their pin counts
PINS = {
    "npn13G2": 4,
    "rppd": 3, "rsil": 3, "rhigh": 3,
    "cap_cmim": 2, "cparasitic": 2, "cap_rfcmim": 3,
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rl_coil": 3, "rl_cell": 4, "rl_gterm": 4, "rl_dterm": 4, "rl_dcblock": 4,
    "rl_bias": 7,
}

# Model names in any case, as extraction may write them
MODELS = {model.lower(): model for model in PINS}

# The global ground of an extracted netlist is the blocks' gnd
GROUND = {"0": "gnd"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
UNITS = ("", "f", "h", "v", "a", "s", "hz", "ohm")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")


class CellError(RuntimeError):
    """A netlist that cannot be read or a cell that cannot be characterised."""


#==============================================================================
# Netlist reader
#==============================================================================

@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    devices: dict
    source: str

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise CellError(f"{self.source}: {self.name} has no instance {name}") from None


def spice_number(text):
    """Value of a SPICE number such as 91.3u, 4f or 1.5meg."""
    match = NUMBER.match(text.strip().lower())
    if not match or match.group(3) not in UNITS:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body = raw.split(";")[0].rstrip()
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        if body.lstrip().startswith("+"):
            if not lines:
                raise CellError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + body.lstrip()[1:])
            continue
        lines.append((number, body.strip()))
    return lines


def read_subckts(text, source="netlist"):
    """Every subcircuit of a netlist of kit devices, by name."""
    found = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{source} line {number}"
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CellError(f"{where}: .subckt inside {current.name}")
            ports = [token for token in tokens[2:] if "=" not in token]
            if len(tokens) < 3 or not ports:
                raise CellError(f"{where}: .subckt without a name and ports")
            current = Subckt(tokens[1], ports, {}, source)
        elif head == ".ends":
            if current is None:
                raise CellError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise CellError(f"{where}: .ends {tokens[1]} closes {current.name}")
            found[current.name] = current
            current = None
        elif head in (".param", ".include", ".lib", ".end", ".title"):
            continue
        elif head.startswith(("x", "c", "r")):
            if current is None:
                continue
            device = read_instance(line, where) if head[0] == "x" else read_element(line, where)
            if device.name in current.devices:
                raise CellError(f"{where}: instance {device.name} appears twice")
            current.devices[device.name] = device
        elif current is not None:
            raise CellError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise CellError(f"{source}: .subckt {current.name} has no .ends")
    return found


def read_instance(line, where):
    """One subcircuit instance of a kit device, with numeric parameters."""
    spaced = re.sub(r"\s*=\s*", "=", line)
    tokens = spaced.split()
    positional = [token for token in tokens if "=" not in token]
    keyed = [token for token in tokens if "=" in token]
    if keyed and tokens.index(keyed[0]) < len(positional):
        raise CellError(f"{where}: parameters before the model name")
    if len(positional) < 2:
        raise CellError(f"{where}: instance without nodes or model")
    name, *nodes, model = positional
    model = MODELS.get(model.lower())
    if model is None:
        raise CellError(f"{where}: unknown device {positional[-1]!r}")
    if len(nodes) != PINS[model]:
        raise CellError(f"{where}: {model} takes {PINS[model]} nodes, "
                        f"{name} has {len(nodes)}")
    params = {}
    for token in keyed:
        key, _, value = token.partition("=")
        if not key or not value:
            raise CellError(f"{where}: parameter {key or '?'} has no value")
        if value.startswith("{") and value.endswith("}"):
            params[key.lower()] = value
            continue
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise CellError(f"{where}: parameter {key}={value} is not a number") from None
    return Device(name.lower(), [GROUND.get(node, node) for node in nodes], model, params)


def read_element(line, where):
    """A plain capacitor or resistor, as an extracted netlist writes them."""
    tokens = line.split()
    if len(tokens) != 4:
        raise CellError(f"{where}: cannot read {line!r}")
    name, first, second, value = tokens
    try:
        number = spice_number(value)
    except ValueError:
        raise CellError(f"{where}: {name} value {value} is not a number") from None
    model, key = ("capacitor", "c") if name[0].lower() == "c" else ("resistor", "r")
    return Device(name.lower(), [GROUND.get(first, first), GROUND.get(second, second)],
                  model, {key: number})


def read_cell(path, name):
    """The named subcircuit of one netlist file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such netlist")
    subckts = read_subckts(path.read_text(), str(path))
    if name not in subckts:
        raise CellError(f"{path}: no .subckt {name}")
    return subckts[name]


#==============================================================================
# Kit passives
#==============================================================================

def check_length(length):
    if abs(length - RPPD_LENGTH) > 1e-12:
        raise CellError(f"rppd of {length * 1e6:g} um length is not modelled, "
                        f"only {RPPD_LENGTH * 1e6:g} um")


@dataclasses.dataclass
class Passives:
    """Small-signal values of the kit passives at one corner, from ngspice."""
    corner: str
    mim_area: float         # F/m2
    mim_perimeter: float    # F/m
    mim_series: float       # ohm
    wire_scale: float       # cparasitic multiplier
    rppd_sheet: float       # ohm per square
    rppd_end: float         # ohm m, both heads, divided by w
    rppd_offset: float      # m added to the drawn width
    rppd_area: float        # F/m2 of (l + head) w, whole resistor
    rppd_edge: float        # F/m of (l + head + w), whole resistor
    rppd_near: float        # share of that capacitance seen with the far end grounded

    RPPD_HEAD = 0.86e-6

    def mim(self, width, length=None):
        length = width if length is None else length
        return self.mim_area * width * length + self.mim_perimeter * 2 * (width + length)

    def mim_side(self, capacitance):
        """Side of the square MIM of a given capacitance."""
        a, b, c = self.mim_area, 4 * self.mim_perimeter, -capacitance
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)

    def rppd(self, width, length):
        check_length(length)
        return (self.rppd_sheet * length / (width + self.rppd_offset)
                + self.rppd_end / width)

    def rppd_width(self, resistance, length):
        """Width of an rppd of a given resistance and length."""
        check_length(length)
        a = resistance
        b = resistance * self.rppd_offset - self.rppd_sheet * length - self.rppd_end
        c = -self.rppd_end * self.rppd_offset
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)

    def rppd_stamps(self, width, length, omega):
        """Admittance across an rppd and from each end to the substrate.

        The body capacitance is distributed, so the first-order two-port
        holds half the total at each end and a negative share across.
        """
        shunt = self.rppd_shunt(width, length)
        across = 1 / self.rppd(width, length) - 1j * omega * (0.5 - self.rppd_near) * shunt
        return across, 0.5j * omega * shunt

    def rppd_shunt(self, width, length):
        """Substrate capacitance of an rppd, whole resistor."""
        check_length(length)
        run = length + self.RPPD_HEAD
        return self.rppd_area * run * width + self.rppd_edge * (run + width)


PASSIVE_DECK = """\
* kit passives
{header}
{rppd}
* MIM and wire loads
vm1 m1 0 dc 0 ac 1
xm1 m1 0 cap_cmim w=10u l=10u
vm2 m2 0 dc 0 ac 1
xm2 m2 0 cap_cmim w=50u l=50u
vw1 w1 0 dc 0 ac 1
xw1 w1 0 cparasitic c=1p
.control
ac lin 1 1G 1G
let omega = 2*pi*frequency
{prints}
print imag(-i(vm1))/omega imag(-i(vm2))/omega real(-1/i(vm2))
print imag(-i(vw1))/omega
.endc
.end
"""

# Resistance at zero bias with one end grounded, substrate capacitance with
# both ends driven
RPPD_PROBE = """\
va{n} a{n} 0 dc 0 ac 1
xra{n} a{n} 0 0 rppd w={w}u l={l:g}u b=0
vs{n} s{n} 0 dc 0 ac 1
xrs{n} s{n} s{n} 0 rppd w={w}u l={l:g}u b=0"""


def printed(log, expression):
    """Value of one `print` line of an ngspice log."""
    key = expression.replace(" ", "").lower()
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.replace(" ", "").lower() == key:
            try:
                return float(value.split()[0].split(",")[0])
            except (IndexError, ValueError):
                break
    raise CellError(f"ngspice printed no {expression}")


def measure_passives(corner_name, workdir):
    """Fit the kit passive values at one corner from one ngspice run."""
    corner = kit.corners()[corner_name]
    probes = "\n".join(RPPD_PROBE.format(n=n, w=w, l=RPPD_LENGTH * 1e6)
                       for n, w in enumerate(RPPD_WIDTHS))
    prints = "\n".join(f"print real(-1/i(va{n})) imag(-i(va{n}))/omega imag(-i(vs{n}))/omega"
                       for n in range(len(RPPD_WIDTHS)))
    deck = PASSIVE_DECK.format(header=kit.header(corner), rppd=probes, prints=prints)
    log = kit.run(deck, workdir, "passives")
    value = lambda text: printed(log, text)

    widths = np.array(RPPD_WIDTHS) * 1e-6
    count = len(RPPD_WIDTHS)
    resistance = np.array([value(f"real(-1/i(va{n}))") for n in range(count)])
    shunts = np.array([value(f"imag(-i(vs{n}))/omega") for n in range(count)])
    near = np.array([value(f"imag(-i(va{n}))/omega") for n in range(count)]) / shunts
    if np.ptp(near) > 0.01:
        raise CellError(f"rppd capacitance share varies with width: {near}")

    # Width offset by a scan, sheet and head terms by least squares
    best = None
    for offset in np.arange(0, 60.5e-9, 0.5e-9):
        rows = np.column_stack([RPPD_LENGTH / (widths + offset), 1 / widths])
        fit, *_ = np.linalg.lstsq(rows, resistance, rcond=None)
        error = np.max(np.abs(rows @ fit / resistance - 1))
        if best is None or error < best[0]:
            best = (error, offset, fit)
    error, offset, (sheet, end) = best
    if error > 2e-4:
        raise CellError(f"rppd resistance departs {error:.2%} from sheet and head terms")

    run = RPPD_LENGTH + Passives.RPPD_HEAD
    rows = np.column_stack([run * widths, run + widths])
    (area, edge), *_ = np.linalg.lstsq(rows, shunts, rcond=None)

    small, large = value("imag(-i(vm1))/omega"), value("imag(-i(vm2))/omega")
    rows = np.array([[100e-12, 40e-6], [2500e-12, 200e-6]])
    mim_area, mim_perimeter = np.linalg.solve(rows, [small, large])

    passives = Passives(
        corner=corner_name, mim_area=float(mim_area),
        mim_perimeter=float(mim_perimeter),
        mim_series=value("real(-1/i(vm2))"),
        wire_scale=value("imag(-i(vw1))/omega") / 1e-12,
        rppd_sheet=float(sheet), rppd_end=float(end), rppd_offset=float(offset),
        rppd_area=float(area), rppd_edge=float(edge), rppd_near=float(np.mean(near)))
    if not (1.2e-3 < passives.mim_area < 1.8e-3 and 150 < passives.rppd_sheet < 400):
        raise CellError(f"kit passives out of range at {corner_name}: {passives}")
    return passives


#==============================================================================
# Cell two-ports
#==============================================================================

CELL_PORTS = ["b", "c", "vcas", "gnd"]


def terminals(device):
    return sorted(device.nodes[:2])


def role_devices(cell):
    """Emitter resistor and line trims of a cell, found by model and nodes,
    so that an extracted cell with other instance names reads the same."""
    emitter = cell.device("xq1").nodes[2]
    resistors = [device for device in cell.devices.values()
                 if device.model == "rppd" and terminals(device) == sorted([emitter, "gnd"])]
    if len(resistors) != 1:
        raise CellError(f"{cell.source}: {len(resistors)} rppd from the xq1 emitter to gnd, "
                        "not one")
    trims = {}
    for port in ("b", "c"):
        found = [device for device in cell.devices.values()
                 if device.model == "cap_cmim" and terminals(device) == sorted([port, "gnd"])]
        if len(found) != 1:
            raise CellError(f"{cell.source}: {len(found)} trim MIMs from {port} to gnd, not one")
        trims[port] = found[0]
    return resistors[0], trims


def check_cell(cell):
    """Raise unless the cell has the ports and devices the variants edit."""
    if [port.lower() for port in cell.ports] != CELL_PORTS:
        raise CellError(f"{cell.source}: rl_cell ports are {' '.join(cell.ports)}, "
                        f"not {' '.join(CELL_PORTS)}")
    for name in ("xq1", "xq2"):
        device = cell.device(name)
        if device.model != "npn13G2":
            raise CellError(f"{cell.source}: {name} is {device.model}, not npn13G2")
        if "nx" not in device.params:
            raise CellError(f"{cell.source}: {name} has no Nx")
    resistor, _ = role_devices(cell)
    if "w" not in resistor.params:
        raise CellError(f"{cell.source}: {resistor.name} has no width")


def variant_netlist(text, variant, source="rl_cell"):
    """The cell netlist with the variant's Nx and RE width and no trims."""
    cell = read_subckts(text, source).get("rl_cell")
    if cell is None:
        raise CellError(f"{source}: no .subckt rl_cell")
    check_cell(cell)
    resistor, trims = role_devices(cell)
    skipped = {device.name for device in trims.values()}
    lines = []
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in skipped:
            continue
        if head in ("xq1", "xq2"):
            line = re.sub(r"(?i)\bNx\s*=\s*\S+", f"Nx={variant['nx']}", line)
        if head == resistor.name:
            line = re.sub(r"(?i)(?<!\S)w\s*=\s*\S+", f"w={variant['re_width']:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n", cell


CELL_DECK = """\
* rl_cell {name} two-port
{header}
{cell}
* Characterisation fixture: ideal bias tees and sources
vcol  vcol  0  dc {drain:.4f}
vcs   vcas  0  dc {vcas:.4f}
vbb   vbase 0  dc 0.9
lbtb  vbase b  {tee_l}
lbtc  vcol  c  {tee_l}
cbtb  p1    b  {tee_c}
cbtc  p2    c  {tee_c}
v1    p1    0  dc 0 ac 1 portnum 1 z0 50
v2    p2    0  dc 0 ac 1 portnum 2 z0 50
xdut  b  c  vcas  0  rl_cell
.csparam Rbase=50
.control
dc vbb 0.6 1.2 0.002
meas dc vbset when i(vcol)=-{current}
alter vbb dc = $&vbset
dc vcs {vcas_low:.4f} {vcas_high:.4f} 0.002
meas dc vcset when v(xdut.{mid})={mid_target:.4f}
alter vcs dc = $&vcset
dc vbb 0.6 1.2 0.001
meas dc vbfine when i(vcol)=-{current}
alter vbb dc = $&vbfine
op
print -i(vcol) v(b) v(vcas) v(xdut.{mid})
sp lin {points} {start} {stop}
wrs2p {name}.s2p
.endc
.end
"""


@dataclasses.dataclass
class CellTwoPort:
    variant: dict
    frequency: np.ndarray
    y: np.ndarray
    bias: dict

    def gm(self):
        return float(self.y[0, 1, 0].real)


def characterise(cell_path, corner_name, variant, workdir):
    """Y parameters of one cell variant at its operating point."""
    cell_path = pathlib.Path(cell_path)
    if not cell_path.is_file():
        raise CellError(f"{cell_path}: no such netlist")
    text, cell = variant_netlist(cell_path.read_text(), variant, str(cell_path))
    corner = kit.corners()[corner_name]
    drain = corner["vdd"] - DRAIN_DROP
    mid_target = drain - MID_BELOW_DRAIN
    mid = cell.device("xq1").nodes[0]
    name = variant["name"]
    deck = CELL_DECK.format(
        name=name, header=kit.header(corner), cell=text, drain=drain,
        vcas=mid_target + 0.85, vcas_low=mid_target + 0.4, vcas_high=mid_target + 1.3,
        mid=mid, mid_target=mid_target, current=CELL_CURRENT, points=F_POINTS,
        tee_l=TEE_L, tee_c=TEE_C,
        start=F_START, stop=F_STOP)
    workdir = pathlib.Path(workdir)
    failure = (f"{cell_path} {name}: the bias search failed, so the cell never carries "
               f"{CELL_CURRENT * 1e3:.1f} mA with its drain at {drain:.2f} V and its "
               f"midpoint at {mid_target:.2f} V (log {workdir / name}.log)")
    try:
        log = kit.run(deck, workdir, name)
    except kit.SimulationError as error:
        if "measure" in str(error):
            raise CellError(failure) from error
        raise
    for measure in ("vbset", "vcset", "vbfine"):
        if re.search(rf"^\s*{measure}\s*=", log, re.M) is None:
            raise CellError(failure)
    bias = {
        "current": printed(log, "-i(vcol)"),
        "base": printed(log, "v(b)"),
        "vcas": printed(log, "v(vcas)"),
        "mid": printed(log, f"v(xdut.{mid})"),
        "drain": drain,
    }
    if abs(bias["current"] / CELL_CURRENT - 1) > 0.01:
        raise CellError(f"{cell_path} {name}: bias current {bias['current'] * 1e3:.3f} mA")
    if abs(bias["mid"] - mid_target) > 0.02:
        raise CellError(f"{cell_path} {name}: midpoint {bias['mid']:.3f} V, "
                        f"not {mid_target:.3f} V")

    touchstone = workdir / f"{name}.s2p"
    if not touchstone.is_file():
        raise CellError(f"{cell_path} {name}: ngspice wrote no {touchstone.name}")
    network = skrf.Network(str(touchstone))
    frequency = network.f
    expected = np.linspace(F_START, F_STOP, F_POINTS)
    if len(frequency) != F_POINTS or np.max(np.abs(frequency - expected)) > 1e3:
        raise CellError(f"{touchstone}: unexpected frequency grid")
    omega = 2 * np.pi * frequency
    z = network.z - (1 / (1j * omega * TEE_C))[:, None, None] * np.eye(2)
    y = np.linalg.inv(z) - (1 / (1j * omega * TEE_L))[:, None, None] * np.eye(2)
    if not np.all(np.isfinite(y)):
        raise CellError(f"{touchstone}: Y parameters are not finite")
    two_port = CellTwoPort(variant, frequency, y, bias)
    if not 5e-3 < two_port.gm() < 0.2:
        raise CellError(f"{cell_path} {name}: transconductance {two_port.gm() * 1e3:.1f} mS "
                        f"at {frequency[0] / 1e9:.1f} GHz is out of range")
    return two_port


def characterise_table(cell_path, corner_name, workdir, variants=VARIANTS):
    return [characterise(cell_path, corner_name, variant, workdir) for variant in variants]


#==============================================================================
# Drain-line path of rl_bias
#==============================================================================

# Devices allowed on drn, and the deck node of each node they may join
PATH_MODELS = ("rsil", "rppd", "rhigh", "cap_cmim", "cparasitic", "capacitor", "resistor")
PATH_NODES = {"drn": "p1", "vcas": "p2", "gnd": "0"}

PATH_DECK = """\
* rl_bias drain path, drn to vcas
{header}
{devices}
v1    p1    0  dc 0 ac 1 portnum 1 z0 50
v2    p2    0  dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50
.control
sp lin {points} {start} {stop}
wrs2p {name}.s2p
.endc
.end
"""


@dataclasses.dataclass
class PathTwoPort:
    devices: list
    frequency: np.ndarray
    y: np.ndarray

    def at(self, frequency):
        """Resistance and capacitance into drn with vcas grounded."""
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        y11 = self.y[index, 0, 0]
        return 1 / y11.real, y11.imag / (2 * np.pi * self.frequency[index])


CAPACITORS = ("cap_cmim", "cparasitic", "capacitor")


def drain_path(bias):
    """Devices of rl_bias on its drn port, each a kit passive to vcas or gnd.

    An extracted capacitor from drn to any other net (vcc, a resistor body)
    is taken to gnd, since every such net is held at AC ground."""
    found = []
    for device in bias.devices.values():
        if "drn" not in device.nodes:
            continue
        if device.model in CAPACITORS:
            nodes = [node if node in PATH_NODES else "gnd" for node in device.nodes]
            device = dataclasses.replace(device, nodes=nodes)
        found.append(device)
    for device in found:
        if device.model not in PATH_MODELS or not set(device.nodes) <= set(PATH_NODES):
            raise CellError(f"{bias.source}: {device.name} ({device.model} "
                            f"{' '.join(device.nodes)}) on drn is not a kit passive "
                            "to vcas or gnd")
    return sorted(found, key=lambda device: device.name)


def path_line(device):
    nodes = " ".join(PATH_NODES[node] for node in device.nodes)
    if device.model in ("capacitor", "resistor"):
        value = device.params["c" if device.model == "capacitor" else "r"]
        return f"{device.name} {nodes} {value:g}"
    params = " ".join(f"{key}={value if isinstance(value, str) else format(value, 'g')}"
                      for key, value in device.params.items())
    return f"{device.name} {nodes} {device.model} {params}"


def characterise_path(bias_path, corner_name, workdir):
    """Y parameters from drn to vcas of the rl_bias devices on drn, gnd grounded."""
    bias = read_cell(bias_path, "rl_bias")
    devices = drain_path(bias)
    frequency = np.linspace(F_START, F_STOP, F_POINTS)
    if not devices:
        return PathTwoPort([], frequency, np.zeros((F_POINTS, 2, 2), complex))
    deck = PATH_DECK.format(header=kit.header(kit.corners()[corner_name]),
                            devices="\n".join(path_line(device) for device in devices),
                            points=F_POINTS, start=F_START, stop=F_STOP, name="drain_path")
    workdir = pathlib.Path(workdir)
    kit.run(deck, workdir, "drain_path")
    touchstone = workdir / "drain_path.s2p"
    if not touchstone.is_file():
        raise CellError(f"{bias_path}: ngspice wrote no {touchstone.name}")
    network = skrf.Network(str(touchstone))
    if len(network.f) != F_POINTS or np.max(np.abs(network.f - frequency)) > 1e3:
        raise CellError(f"{touchstone}: unexpected frequency grid")
    if not np.all(np.isfinite(network.y)):
        raise CellError(f"{touchstone}: Y parameters are not finite")
    return PathTwoPort([device.name for device in devices], frequency, network.y)


#==============================================================================
# Command line
#==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ladder.cells",
        description="Characterise the rl_cell variants at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "rl_cell.spice"))
    parser.add_argument("--work", default=str(ROOT / "build" / "cells"))
    parser.add_argument("--variant", action="append",
                        help="variant name (default: every variant)")
    args = parser.parse_args(argv)

    variants = VARIANTS
    if args.variant:
        known = {variant["name"]: variant for variant in VARIANTS}
        unknown = [name for name in args.variant if name not in known]
        if unknown:
            print(f"error: unknown variant {', '.join(unknown)}", file=sys.stderr)
            return 2
        variants = [known[name] for name in args.variant]
    try:
        table = characterise_table(args.cell, args.corner, args.work, variants)
    except (CellError, kit.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    index = int(np.argmin(np.abs(table[0].frequency - 1e9)))
    print(f"{'variant':<14} {'Ic mA':>7} {'Vb V':>7} {'gm mS':>7} {'Cin fF':>7} {'Cout fF':>8}")
    for entry in table:
        omega = 2 * np.pi * entry.frequency[index]
        print(f"{entry.variant['name']:<14} {entry.bias['current'] * 1e3:7.3f} "
              f"{entry.bias['base']:7.3f} {entry.gm() * 1e3:7.2f} "
              f"{entry.y[index, 0, 0].imag / omega * 1e15:7.1f} "
              f"{entry.y[index, 1, 1].imag / omega * 1e15:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
