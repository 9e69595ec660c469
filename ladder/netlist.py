#------------------------------------------------------------------------------
# netlist.py   Reader of kit-device SPICE netlists
#------------------------------------------------------------------------------

import dataclasses
import pathlib
import re

# Kit devices and project blocks, with their pin counts
PINS = {
    "npn13G2": 4,
    "rppd": 3, "rsil": 3, "rhigh": 3,
    "cap_cmim": 2, "cparasitic": 2, "cap_rfcmim": 3,
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rl_coil": 3, "rl_cell": 4, "rl_gterm": 4, "rl_dterm": 5, "rl_dcblock": 4,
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


class NetlistError(RuntimeError):
    """A netlist that cannot be read."""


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
            raise NetlistError(f"{self.source}: {self.name} has no instance {name}") from None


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
                raise NetlistError(f"line {number}: continuation with nothing before it")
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
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            ports = [token for token in tokens[2:] if "=" not in token]
            if len(tokens) < 3 or not ports:
                raise NetlistError(f"{where}: .subckt without a name and ports")
            current = Subckt(tokens[1], ports, {}, source)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            found[current.name] = current
            current = None
        elif head in (".param", ".include", ".lib", ".end", ".title"):
            continue
        elif head.startswith(("x", "c", "r")):
            if current is None:
                continue
            device = read_instance(line, where) if head[0] == "x" else read_element(line, where)
            if device.name in current.devices:
                raise NetlistError(f"{where}: instance {device.name} appears twice")
            current.devices[device.name] = device
        elif current is not None:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return found


def read_instance(line, where):
    """One subcircuit instance of a kit device, with numeric parameters."""
    spaced = re.sub(r"\s*=\s*", "=", line)
    tokens = spaced.split()
    positional = [token for token in tokens if "=" not in token]
    keyed = [token for token in tokens if "=" in token]
    if keyed and tokens.index(keyed[0]) < len(positional):
        raise NetlistError(f"{where}: parameters before the model name")
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance without nodes or model")
    name, *nodes, model = positional
    model = MODELS.get(model.lower())
    if model is None:
        raise NetlistError(f"{where}: unknown device {positional[-1]!r}")
    if len(nodes) != PINS[model]:
        raise NetlistError(f"{where}: {model} takes {PINS[model]} nodes, "
                           f"{name} has {len(nodes)}")
    params = {}
    for token in keyed:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter {key or '?'} has no value")
        if value.startswith("{") and value.endswith("}"):
            params[key.lower()] = value
            continue
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}: parameter {key}={value} is not a number") from None
    return Device(name.lower(), [GROUND.get(node, node) for node in nodes], model, params)


def read_element(line, where):
    """A plain capacitor or resistor, as an extracted netlist writes them."""
    tokens = line.split()
    if len(tokens) != 4:
        raise NetlistError(f"{where}: cannot read {line!r}")
    name, first, second, value = tokens
    try:
        number = spice_number(value)
    except ValueError:
        raise NetlistError(f"{where}: {name} value {value} is not a number") from None
    model, key = ("capacitor", "c") if name[0].lower() == "c" else ("resistor", "r")
    return Device(name.lower(), [GROUND.get(first, first), GROUND.get(second, second)],
                  model, {key: number})


def read_cell(path, name):
    """The named subcircuit of one netlist file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    subckts = read_subckts(path.read_text(), str(path))
    if name not in subckts:
        raise NetlistError(f"{path}: no .subckt {name}")
    return subckts[name]
