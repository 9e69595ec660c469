#------------------------------------------------------------------------------
# characterise.py   Cells, bias ports and the amplifier from ngspice
#------------------------------------------------------------------------------

import dataclasses
import pathlib
import re
import tempfile

import numpy as np
import skrf

from ladder import kit, netlist
from ladder.twoport import BOLTZMANN, T0

# Characterisation grid, 0.1 GHz steps so that 1, 16 and 20 GHz are points
F_START = 0.1e9
F_STOP = 60e9
F_POINTS = 600


def grid():
    return np.linspace(F_START, F_STOP, F_POINTS)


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


class CellError(RuntimeError):
    """A cell or bias path that cannot be characterised."""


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
    cell = netlist.read_subckts(text, source).get("rl_cell")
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
    chain: np.ndarray = None        # chain noise correlation, [frequency, 2, 2]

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
        "current": kit.printed(log, "-i(vcol)"),
        "base": kit.printed(log, "v(b)"),
        "vcas": kit.printed(log, "v(vcas)"),
        "mid": kit.printed(log, f"v(xdut.{mid})"),
        "drain": drain,
    }
    if abs(bias["current"] / CELL_CURRENT - 1) > 0.01:
        raise CellError(f"{cell_path} {name}: bias current {bias['current'] * 1e3:.3f} mA")
    if abs(bias["mid"] - mid_target) > 0.02:
        raise CellError(f"{cell_path} {name}: midpoint {bias['mid']:.3f} V, "
                        f"not {mid_target:.3f} V")

    touchstone = workdir / f"{name}.s2p"
    network = read_touchstone(touchstone, f"{cell_path} {name}")
    frequency = network.f
    y = without_tees(network, touchstone)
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


def characterise_path(bias_path, corner_name, workdir, header=None):
    """Y parameters from drn to vcas of the rl_bias devices on drn, gnd grounded,
    with the models of the corner or of a given header file."""
    bias = netlist.read_cell(bias_path, "rl_bias")
    devices = drain_path(bias)
    frequency = grid()
    if not devices:
        return PathTwoPort([], frequency, np.zeros((F_POINTS, 2, 2), complex))
    models = kit.header(kit.corners()[corner_name]) if header is None else f".include {header}"
    deck = PATH_DECK.format(header=models,
                            devices="\n".join(path_line(device) for device in devices),
                            points=F_POINTS, start=F_START, stop=F_STOP, name="drain_path")
    workdir = pathlib.Path(workdir)
    kit.run(deck, workdir, "drain_path")
    touchstone = workdir / "drain_path.s2p"
    network = read_touchstone(touchstone, str(bias_path))
    if not np.all(np.isfinite(network.y)):
        raise CellError(f"{touchstone}: Y parameters are not finite")
    return PathTwoPort([device.name for device in devices], frequency, network.y)


#==============================================================================
# Amplifier at its bias
#==============================================================================

# The benches' supply feed, reference and enable, around rl_amp, and the
# starting point of the enabled bias
FEED = kit.ROOT / "benches" / "feed.spice"
BENCH_SUPPLY = f"""\
vsup  sup   0     {{vdd}}
ven   enx   0     {{ven}}
.include {FEED}
"""
NODESET = f".include {kit.ROOT / 'benches' / 'nodeset.spice'}"

AMP_DECK = """\
* rl_amp operating point and S-parameters
.include {header}
.include {netlist}
.include {root}/top/rl_amp.spice
{supply}
vp1   in    0     dc 0 ac 1 portnum 1 z0 50
vp2   out   0     dc 0 ac 1 portnum 2 z0 50
xdut  in out vcc 0 iref en rl_amp
{nodeset}
.csparam Rbase=50
.control
op
print {probes}
sp lin {points} {start} {stop}
wrs2p amplifier.s2p
.endc
.end
"""

NOISE_DECK = """\
* rl_amp noise figure
.include {header}
.include {netlist}
.include {root}/top/rl_amp.spice
{supply}
vsrc  src   0     dc 0 ac 1
rsrc  src   in    50  noisy=0
rload out   0     50  noisy=0
xdut  in out vcc 0 iref en rl_amp
{nodeset}
.control
noise v(out) vsrc lin {points} {start} {stop}
setplot noise1
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
"""

# Line nodes of the four cells, gate and drain
TAP_NODES = (["g1", "g2", "g3", "g4"], ["d1", "d2", "d3", "d4"])

# Inner nodes of rl_cell that pin its state, thermal nodes among them. With
# its base held by a voltage the self-heated cell has a second, cold
# solution, so the fixture starts from these and must land on them.
CELL_STATE = ("e", "mid", "cb", "xq1.t", "xq2.t")
STATE_TOLERANCE = 1e-3


@dataclasses.dataclass
class CellBias:
    gate: float
    drain: float
    vcas: float
    state: dict


@dataclasses.dataclass
class OperatingPoint:
    cells: list
    vcas: float
    vgb: float
    drn: float
    vcc: float


@dataclasses.dataclass
class AmplifierRun:
    bias: OperatingPoint
    frequency: np.ndarray
    s: np.ndarray           # [row, column, frequency]


def simulate_amplifier(header, netlist, workdir, root=kit.ROOT):
    """Operating point and S-parameters of rl_amp on the characterisation grid."""
    probes = [f"v(xdut.{node})" for node in TAP_NODES[0] + TAP_NODES[1]]
    probes += [f"v(xdut.xc{number}.{node})" for number in range(1, 5) for node in CELL_STATE]
    probes += ["v(xdut.vcas)", "v(xdut.vgb)", "v(xdut.db)", "v(vcc)"]
    deck = AMP_DECK.format(header=header, netlist=netlist, root=root, supply=BENCH_SUPPLY,
                           nodeset=NODESET, probes=" ".join(probes), points=F_POINTS,
                           start=F_START, stop=F_STOP)
    workdir = pathlib.Path(workdir)
    log = kit.run(deck, workdir, "amplifier")
    value = lambda text: kit.printed(log, text)
    vcas = value("v(xdut.vcas)")
    taps = [CellBias(value(f"v(xdut.{gate})"), value(f"v(xdut.{drain})"), vcas,
                     {node: value(f"v(xdut.xc{number}.{node})") for node in CELL_STATE})
            for number, (gate, drain) in enumerate(zip(*TAP_NODES), 1)]
    bias = OperatingPoint(cells=taps, vcas=vcas, vgb=value("v(xdut.vgb)"),
                          drn=value("v(xdut.db)"), vcc=value("v(vcc)"))
    network = read_touchstone(workdir / "amplifier.s2p")
    return AmplifierRun(bias, network.f, np.moveaxis(network.s, 0, -1))


def simulate_noise(header, netlist, workdir, frequency, root=kit.ROOT):
    """Noise factor of rl_amp from .noise, source at 290 K, at the given points."""
    start, stop = float(frequency[0]), float(frequency[-1])
    deck = NOISE_DECK.format(header=header, netlist=netlist, root=root, supply=BENCH_SUPPLY,
                             nodeset=NODESET, points=len(frequency), start=start, stop=stop)
    workdir = pathlib.Path(workdir)
    kit.run(deck, workdir, "amplifier_noise")
    data = read_columns(workdir / "amplifier_noise.txt", 2, len(frequency))
    if np.max(np.abs(data[:, 0] - frequency)) > 1e3:
        raise CellError("amplifier_noise.txt: unexpected frequency grid")
    source = 4 * BOLTZMANN * T0 * 50
    return 1 + data[:, 1] ** 2 / source


def read_touchstone(path, owner=None):
    """A Touchstone file that ngspice wrote on the characterisation grid."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{owner or path.parent}: ngspice wrote no {path.name}")
    network = skrf.Network(str(path))
    expected = grid()
    if len(network.f) != F_POINTS or np.max(np.abs(network.f - expected)) > 1e3:
        raise CellError(f"{path}: unexpected frequency grid")
    if not np.all(np.isfinite(network.s)):
        raise CellError(f"{path}: S-parameters are not finite")
    return network


def without_tees(network, path):
    """Y parameters of a fixture's two-port with its bias tees taken out."""
    omega = 2 * np.pi * network.f
    z = network.z - (1 / (1j * omega * TEE_C))[:, None, None] * np.eye(2)
    y = np.linalg.inv(z) - (1 / (1j * omega * TEE_L))[:, None, None] * np.eye(2)
    if not np.all(np.isfinite(y)):
        raise CellError(f"{path}: Y parameters are not finite")
    return y


def read_columns(path, count, rows):
    """Numbers of an ngspice wrdata file, which must hold rows by count."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CellError(f"{path}: unreadable ({error})") from None
    if data.shape != (rows, count) or not np.all(np.isfinite(data)):
        raise CellError(f"{path}: {data.shape[0]} rows of {data.shape[1]} numbers, "
                        f"not {rows} of {count}")
    return data


#==============================================================================
# Cell at its place in the amplifier
#==============================================================================
# The cell's ports are held at the amplifier's node voltages through bias
# tees, so it carries exactly its current there. Its chain noise sources
# (en, in) come from the input noise with five noiseless source impedances,
# and a sixth one checks the fit.

NOISE_SOURCES = [
    ("voltage", 0.0, 0.0, 0.0),
    ("current", 0.0, 0.0, 0.0),
    ("voltage", 50.0, 0.0, 0.0),
    ("voltage", 50.0, 1e-9, 0.0),
    ("voltage", 50.0, 0.0, 0.4e-12),
]
CHECK_SOURCE = ("voltage", 25.0, 0.5e-9, 0.0)
NOISE_FIT_LIMIT = 1e-4

CELL_AT_DECK = """\
* rl_cell {name} at its amplifier bias
.include {header}
.include {netlist}
* Y parameters
vb    vb    0  dc {bias.gate:.10f}
lb    vb    b  {tee_l}
vc    vc    0  dc {bias.drain:.10f}
lc    vc    c  {tee_l}
vv    vv    0  dc {bias.vcas:.10f}
cb    p1    b  {tee_c}
cc    p2    c  {tee_c}
v1    p1    0  dc 0 ac 1 portnum 1 z0 50
v2    p2    0  dc 0 ac 1 portnum 2 z0 50
xdut  b  c  vv  0  rl_cell
{copies}
.nodeset {nodeset}
.csparam Rbase=50
.control
op
print -i(vc) {probes}
sp lin {points} {start} {stop}
wrs2p {name}.s2p
{noise}
.endc
.end
"""


def noise_copy(number, source, bias):
    """One fixture copy, with its source network and a noiseless load."""
    kind, resistance, inductance, capacitance = source
    n = number
    lines = [f"vb{n} vb{n} 0 dc {bias.gate:.10f}", f"lb{n} vb{n} b{n} {TEE_L}",
             f"vc{n} vc{n} 0 dc {bias.drain:.10f}", f"lc{n} vc{n} c{n} {TEE_L}",
             f"co{n} c{n} o{n} {TEE_C}", f"rl{n} o{n} 0 50 noisy=0",
             f"vv{n} vv{n} 0 dc {bias.vcas:.10f}", f"x{n} b{n} c{n} vv{n} 0 rl_cell"]
    if kind == "current":
        lines += [f"is{n} 0 s{n} dc 0 ac 1", f"cs{n} s{n} b{n} {TEE_C}"]
        return "\n".join(lines)
    node = f"s{n}"
    lines.append(f"vs{n} {node} 0 dc 0 ac 1")
    if resistance:
        lines.append(f"rs{n} {node} {node}r {resistance:g} noisy=0")
        node += "r"
    if inductance:
        lines.append(f"ls{n} {node} {node}l {inductance:g}")
        node += "l"
    if capacitance:
        lines.append(f"cx{n} {node} {node}c {capacitance:g}")
        node += "c"
    lines.append(f"cs{n} {node} b{n} {TEE_C}")
    return "\n".join(lines)


def source_terms(source, omega):
    """Source impedance at the cell's base and the voltage ratio that refers
    the printed input noise there, for one fixture copy."""
    kind, resistance, inductance, capacitance = source
    shunt = 1j * omega * TEE_L
    if kind == "current":
        return shunt, shunt
    series = resistance + 1j * omega * inductance + 1 / (1j * omega * TEE_C)
    if capacitance:
        series = series + 1 / (1j * omega * capacitance)
    return series * shunt / (series + shunt), shunt / (series + shunt)


def noise_rows(impedance):
    """|en + Z in|^2 as a row over (Cee, Cii, Re Cei, Im Cei)."""
    return np.stack([np.ones_like(impedance.real), np.abs(impedance) ** 2,
                     2 * impedance.real, 2 * impedance.imag], axis=-1)


@dataclasses.dataclass
class CellNoise:
    """Y parameters and chain noise correlation of one cell, [frequency, 2, 2]."""
    frequency: np.ndarray
    y: np.ndarray
    chain: np.ndarray
    current: float
    fit_error: float


def characterise_at(header, netlist, bias, workdir, name):
    """Y parameters and noise of rl_cell in the state that bias gives."""
    frequency = grid()
    omega = 2 * np.pi * frequency
    sources = NOISE_SOURCES + [CHECK_SOURCE]
    copies = "\n".join(noise_copy(number, source, bias)
                       for number, source in enumerate(sources))
    instances = ["xdut"] + [f"x{number}" for number in range(len(sources))]
    nodeset = " ".join(f"v({instance}.{node})={value:.10f}" for instance in instances
                       for node, value in bias.state.items())
    probes = " ".join(f"v({instance}.e)" for instance in instances)
    noise = []
    for number, source in enumerate(sources):
        input_source = ("is" if source[0] == "current" else "vs") + str(number)
        noise += [f"noise v(o{number}) {input_source} lin {F_POINTS} {F_START} {F_STOP}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata {name}_noise{number}.txt inoise_spectrum"]
    deck = CELL_AT_DECK.format(name=name, header=header, netlist=netlist, bias=bias,
                               tee_l=TEE_L, tee_c=TEE_C, copies=copies, nodeset=nodeset,
                               probes=probes, points=F_POINTS, start=F_START, stop=F_STOP,
                               noise="\n".join(noise))
    workdir = pathlib.Path(workdir)
    log = kit.run(deck, workdir, name)
    current = kit.printed(log, "-i(vc)")
    for instance in instances:
        emitter = kit.printed(log, f"v({instance}.e)")
        if abs(emitter - bias.state["e"]) > STATE_TOLERANCE:
            raise CellError(f"{name}: fixture copy {instance} settled with its emitter at "
                            f"{emitter:.4f} V, not the {bias.state['e']:.4f} V of the "
                            f"amplifier (log {workdir / name}.log)")

    touchstone = workdir / f"{name}.s2p"
    y = without_tees(read_touchstone(touchstone, name), touchstone)

    # Least squares per point, each row scaled by its own reading
    rows, readings = [], []
    for number, source in enumerate(sources):
        data = read_columns(workdir / f"{name}_noise{number}.txt", 2, F_POINTS)
        if np.max(np.abs(data[:, 0] - frequency)) > 1e3:
            raise CellError(f"{name}_noise{number}.txt: unexpected frequency grid")
        impedance, ratio = source_terms(source, omega)
        rows.append(noise_rows(impedance))
        readings.append(data[:, 1] ** 2 * np.abs(ratio) ** 2)
    rows, readings = np.array(rows), np.array(readings)
    fit = len(NOISE_SOURCES)
    scaled = rows[:fit] / readings[:fit, :, None]
    solution = np.array([np.linalg.lstsq(scaled[:, point], np.ones(fit), rcond=None)[0]
                         for point in range(F_POINTS)])
    predicted = np.einsum("kfi,fi->kf", rows, solution)
    fit_error = float(np.max(np.abs(predicted / readings - 1)))
    if not fit_error < NOISE_FIT_LIMIT:
        raise CellError(f"{name}: the noise sources miss a reading by {fit_error:.1e}")
    cee, cii, real, imag = solution.T
    chain = np.empty((F_POINTS, 2, 2), complex)
    chain[:, 0, 0] = cee
    chain[:, 1, 1] = cii
    chain[:, 0, 1] = real + 1j * imag
    chain[:, 1, 0] = real - 1j * imag
    if np.any(cee <= 0) or np.any(cii <= 0):
        raise CellError(f"{name}: a noise source has no positive power")
    return CellNoise(frequency, y, chain, current, fit_error)


#==============================================================================
# Bias ports of rl_bias
#==============================================================================
# Each port in turn is fed through a bias tee and driven by an AC current,
# the others held at their amplifier voltages, vcas among them. The reading
# gives the port's admittance and its short-circuit noise current.

BIAS_PORTS = ("vgb", "vcc", "drn")

BIAS_DECK = """\
* rl_bias ports at the amplifier bias
.include {header}
.include {netlist}
{copies}
.nodeset {nodeset}
.control
op
ac lin {points} {start} {stop}
wrdata bias_ports.txt {outputs}
{noise}
.endc
.end
"""


@dataclasses.dataclass
class BiasPorts:
    """Admittance matrix over (vgb, vcc, drn), [frequency, 3, 3], and the
    short-circuit noise current of each port, [frequency, 3]."""
    frequency: np.ndarray
    y: np.ndarray
    noise: np.ndarray


def bias_copy(number, port, voltages):
    n = number
    nodes = {name: f"{name}{n}" for name in ("vgb", "vcas", "drn", "vcc")}
    lines = []
    for name, node in nodes.items():
        if name == port:
            lines += [f"vd{name}{n} f{node} 0 dc {voltages[name]:.10f}",
                      f"lt{n} f{node} {node} {TEE_L}",
                      f"ia{n} 0 a{n} dc 0 ac 1", f"ca{n} a{n} {node} {TEE_C}"]
        else:
            lines.append(f"vd{name}{n} {node} 0 dc {voltages[name]:.10f}")
    lines += [f"iref{n} 0 iref{n} 100u", f"rref{n} iref{n} 0 1meg",
              f"ven{n} enx{n} 0 {{ven}}", f"ren{n} enx{n} en{n} 1k",
              f"xb{n} iref{n} en{n} {nodes['vgb']} {nodes['vcas']} {nodes['drn']} "
              f"{nodes['vcc']} 0 rl_bias"]
    return "\n".join(lines)


def characterise_bias(header, netlist, bias, workdir):
    """Admittance and noise current of each bias port, others at AC ground."""
    frequency = grid()
    omega = 2 * np.pi * frequency
    voltages = {"vgb": bias.vgb, "vcas": bias.vcas, "drn": bias.drn, "vcc": bias.vcc}
    copies = "\n".join(bias_copy(number, port, voltages)
                       for number, port in enumerate(BIAS_PORTS))
    nodeset = " ".join(f"v(xb{number}.x)=1.75 v(xb{number}.hx)=0.9"
                       for number in range(len(BIAS_PORTS)))
    # Each copy: the driven port's voltage, then the currents of the held ports
    outputs = []
    for number, port in enumerate(BIAS_PORTS):
        outputs.append(f"v({port}{number})")
        outputs += [f"i(vd{other}{number})" for other in BIAS_PORTS if other != port]
    noise = []
    for number, port in enumerate(BIAS_PORTS):
        noise += [f"noise v({port}{number}) ia{number} lin {F_POINTS} {F_START} {F_STOP}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata bias_noise{number}.txt inoise_spectrum"]
    deck = BIAS_DECK.format(header=header, netlist=netlist, copies=copies, nodeset=nodeset,
                            points=F_POINTS, start=F_START, stop=F_STOP,
                            outputs=" ".join(outputs), noise="\n".join(noise))
    workdir = pathlib.Path(workdir)
    kit.run(deck, workdir, "bias_ports")
    data = read_columns(workdir / "bias_ports.txt", 3 * len(outputs), F_POINTS)
    if np.max(np.abs(data[:, ::3] - frequency[:, None])) > 1e3:
        raise CellError("bias_ports.txt: unexpected frequency grid")
    values = data[:, 1::3] + 1j * data[:, 2::3]
    count = len(BIAS_PORTS)
    admittance = np.zeros((F_POINTS, count, count), complex)
    noise_current = np.zeros((F_POINTS, count))
    for number, port in enumerate(BIAS_PORTS):
        column = values[:, count * number:count * (number + 1)]
        voltage = column[:, 0]
        admittance[:, number, number] = 1 / voltage - 1 / (1j * omega * TEE_L)
        held = [other for other in range(count) if other != number]
        for offset, other in enumerate(held, 1):
            # A held source takes what the port sends into it
            admittance[:, other, number] = -column[:, offset] / voltage
        spectrum = read_columns(workdir / f"bias_noise{number}.txt", 2, F_POINTS)
        # Referred to the driving current, the output noise is the port's own
        # short-circuit noise current
        noise_current[:, number] = spectrum[:, 1] ** 2
    return BiasPorts(frequency, admittance, noise_current)


def characterise_variant_at(cell_path, variant, header, bias, workdir):
    """One cell variant, trims left out, in the state that bias gives, with
    its noise."""
    cell_path = pathlib.Path(cell_path)
    if not cell_path.is_file():
        raise CellError(f"{cell_path}: no such netlist")
    text, _ = variant_netlist(cell_path.read_text(), variant, str(cell_path))
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    variant_file = workdir / f"{variant['name']}.spice"
    variant_file.write_text(text)
    noise = characterise_at(header, variant_file, bias, workdir, variant["name"])
    state = {"current": noise.current, "base": bias.gate, "vcas": bias.vcas,
             "mid": bias.state["mid"], "drain": bias.drain}
    return CellTwoPort(variant, noise.frequency, noise.y, state, noise.chain)


#==============================================================================
# HV MOS capacitors of rl_dterm
#==============================================================================
# A MOS capacitor is a gate on one net with drain, source and bulk on gnd.
# Its admittance comes from ngspice at the corner's supply and temperature,
# as a series resistance and capacitance on a log grid, interpolated in log
# frequency; both barely move over the band, so the interpolation adds no
# error that the cascade would see.

MOS_CAPACITORS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_GRID = (1e7, 1e11, 100)    # start, stop, points a decade

MOS_DECK = """\
* HV MOS capacitor at its bias
{header}
vg    g     0  dc {bias} ac 1
xm    0 g 0 0 {model} {params}
.control
ac dec {points} {start} {stop}
wrdata mos_capacitor.txt -1/i(vg)
.endc
.end
"""


def mos_gate(device):
    """Gate net of a MOS capacitor, with drain, source and bulk on gnd."""
    drain, gate, source, bulk = device.nodes[:4]
    if device.model not in MOS_CAPACITORS or {drain, source, bulk} != {"gnd"} \
            or gate == "gnd":
        raise CellError(f"{device.name} ({device.model} {' '.join(device.nodes)}) is not a "
                        "MOS capacitor with drain, source and bulk on gnd")
    return gate


def mos_key(device):
    """Model and parameters that set a MOS capacitor's admittance."""
    mos_gate(device)
    return (device.model,) + tuple(sorted(
        (key, value if isinstance(value, str) else float(value))
        for key, value in device.params.items()))


_mos_cache = {}


def mos_capacitor(key, corner_name, header=None):
    """Series resistance and capacitance of one MOS capacitor over MOS_GRID,
    as (frequency, resistance, capacitance), at the corner's vdd."""
    cached = _mos_cache.get((key, corner_name, header))
    if cached is not None:
        return cached
    models = kit.header(kit.corners()[corner_name]) if header is None else f".include {header}"
    model, *params = key
    text = " ".join(f"{name}={value if isinstance(value, str) else format(value, 'g')}"
                    for name, value in params)
    start, stop, points = MOS_GRID
    deck = MOS_DECK.format(header=models, bias="{vdd}", model=model, params=text, points=points, start=start, stop=stop)
    with tempfile.TemporaryDirectory(prefix="mos_capacitor") as workdir:
        kit.run(deck, workdir, "mos_capacitor")
        count = int(round(np.log10(stop / start) * points)) + 1
        data = read_columns(pathlib.Path(workdir) / "mos_capacitor.txt", 3, count)
    frequency = data[:, 0]
    impedance = data[:, 1] + 1j * data[:, 2]
    capacitance = -1 / (2 * np.pi * frequency * impedance.imag)
    if not (np.all(np.isfinite(impedance)) and np.all(capacitance > 0)):
        raise CellError(f"{model} {text}: not a capacitor at {corner_name}")
    _mos_cache[(key, corner_name, header)] = (frequency, impedance.real, capacitance)
    return _mos_cache[(key, corner_name, header)]


def mos_admittance(device, omega, corner_name, header=None):
    """Admittance of a MOS capacitor at the angular frequencies omega."""
    frequency, resistance, capacitance = mos_capacitor(mos_key(device), corner_name, header)
    wanted = np.log(omega / (2 * np.pi))
    if np.min(wanted) < np.log(frequency[0]) or np.max(wanted) > np.log(frequency[-1]):
        raise CellError(f"{device.name}: frequencies beyond the MOS grid")
    r = np.interp(wanted, np.log(frequency), resistance)
    c = np.interp(wanted, np.log(frequency), capacitance)
    return 1 / (r + 1 / (1j * omega * c))
