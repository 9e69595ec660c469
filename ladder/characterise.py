#------------------------------------------------------------------------------
# characterise.py   Cell and bias drain-path two-ports from ngspice
#------------------------------------------------------------------------------

import dataclasses
import pathlib
import re

import numpy as np
import skrf

from ladder import kit, netlist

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
    bias = netlist.read_cell(bias_path, "rl_bias")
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
