#------------------------------------------------------------------------------
# record.py   Sized netlists and the winner record
#------------------------------------------------------------------------------

import math
import pathlib
import re
import tomllib

from ladder import characterise, kit, netlist, topology
# The sizing flow still reaches drawn and hold_ends through this module
from ladder.drawn import COIL_STEP, SIZE_STEP, drawn, from_drawn, hold_ends
from ladder.passives import RPPD_LENGTH

LINES = kit.ROOT / "top" / "rl_lines.spice"

# Devices that carry the sized values, as (file, instance, kind, variable)
SIZED_DEVICES = [
    ("rl_cell", "xctg", "mim", "ctg"),
    ("rl_cell", "xctd", "mim", "ctd"),
    ("rl_dcblock", "xca", "mim", "ca_port"),
    ("rl_gterm", "xca", "mim", "ca_gate"),
    ("rl_gterm", "xrg", "rppd", "rg"),
    ("rl_dterm", "xca", "mim", "ca_back"),
    ("rl_dterm", "xrd", "rppd", "rd"),
    ("rl_dterm", "xcd", "mim", "cd"),
    ("rl_dterm", "xrch1", "rppd", "rch"),
    ("rl_dterm", "xrch2", "rppd", "rch"),
]


class RecordError(RuntimeError):
    """A record or netlist that does not hold the expected values."""


#==============================================================================
# Netlist values
#==============================================================================

def read_lines(path=LINES):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if not match:
            raise RecordError(f"{path} line {number}: cannot read {line.strip()!r}")
        try:
            values[match.group(1).lower()] = netlist.spice_number(match.group(2))
        except ValueError:
            raise RecordError(f"{path} line {number}: {match.group(2)} is not a number") from None
    missing = [name for name in topology.LINE_COILS if name not in values]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return values


def device_size(device):
    width = device.params.get("w")
    length = device.params.get("l", width)
    if width is None or length is None:
        raise RecordError(f"{device.name} has no drawn size")
    return width, length


def read_cg(root=kit.ROOT):
    """CG of rl_bias as its xcg MIMs, each as (w, l)."""
    bias = netlist.read_cell(pathlib.Path(root) / "cells" / "rl_bias.spice", "rl_bias")
    units = [device_size(device) for name, device in sorted(bias.devices.items())
             if name.startswith("xcg") and device.model == "cap_cmim"]
    if not units:
        raise RecordError("rl_bias has no xcg MIM for CG")
    return units


def read_variant(root=kit.ROOT):
    """Index of the cell variant that rl_cell is drawn as."""
    cell = netlist.read_cell(pathlib.Path(root) / "cells" / "rl_cell.spice", "rl_cell")
    characterise.check_cell(cell)
    nx = {cell.device(name).params["nx"] for name in ("xq1", "xq2")}
    width = cell.device("xre").params["w"]
    for index, variant in enumerate(characterise.VARIANTS):
        if nx == {variant["nx"]} and abs(width - variant["re_width"] * 1e-6) < 1e-9:
            return index
    raise RecordError(f"rl_cell (Nx {sorted(nx)}, RE width {width * 1e6:g} um) "
                      "is no characterised variant")


def read_sizes(root=kit.ROOT):
    """Drawn sizes of every sized device in the netlists, by variable."""
    root = pathlib.Path(root)
    subckts = {}
    sizes = {}
    for block, instance, kind, variable in SIZED_DEVICES:
        if block not in subckts:
            subckts[block] = netlist.read_cell(root / "cells" / f"{block}.spice", block)
        width, length = device_size(subckts[block].device(instance))
        if kind == "mim":
            if abs(width - length) > 1e-9:
                raise RecordError(f"{block} {instance} is not square")
            key = f"{variable}_side"
        else:
            if abs(length - RPPD_LENGTH) > 1e-9:
                raise RecordError(f"{block} {instance} is not {RPPD_LENGTH * 1e6:g} um long")
            key = f"{variable}_width"
        if key in sizes and abs(sizes[key] - width) > 1e-9:
            raise RecordError(f"{block} {instance} differs from the other units of {variable}")
        sizes[key] = width
    sizes.update(read_lines(root / "top" / "rl_lines.spice"))
    return sizes


def read_design(passives, root=kit.ROOT, cg=None, variant=None):
    """The design that the netlists hold now, with CG and the cell variant
    from rl_bias and rl_cell unless given."""
    sizes = read_sizes(root)
    if cg is None:
        units = read_cg(root)
        if len(set(units)) != 1 or units[0][0] != units[0][1]:
            raise RecordError("rl_bias CG MIMs are not equal squares")
        sizes["cg_units"], sizes["cg_side"] = len(units), units[0][0]
    else:
        sizes["cg_units"], sizes["cg_side"] = 1, passives.mim_side(cg)
    if variant is None:
        variant = read_variant(root)
    return from_drawn({"variant": variant}, sizes, passives)


#==============================================================================
# Generated files
#==============================================================================

def picohenry(value):
    return f"{round(value / COIL_STEP)}p"


def write_lines(path, sizes, command):
    lines = [
        "*" + "-" * 78,
        "* rl_lines.spice   Line coil values of rl_amp",
        "*" + "-" * 78,
        f"* Generated by `{command}`. Do not edit by hand.",
        "",
    ]
    width = max(len(name) for name in topology.LINE_COILS)
    for name in topology.LINE_COILS:
        lines.append(f".param {name:<{width}} = {picohenry(sizes[name])}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# Sized instances are found by name and only their size parameters change, so
# the rest of each netlist, comments and alignment included, stays as written.

def format_size(value):
    return f"{value * 1e6:.6g}u"


def is_instance(line, pattern):
    words = line.split()
    return bool(words) and re.fullmatch(pattern, words[0], re.I) is not None


def set_parameter(line, key, value, where):
    """One instance line with key=value replaced, later columns kept in place."""
    pattern = re.compile(rf"(?<!\S){re.escape(key)}\s*=\s*[^\s;]+", re.I)
    found = list(pattern.finditer(line))
    if len(found) != 1:
        raise RecordError(f"{where}: {'no' if not found else 'more than one'} {key}= to set")
    match = found[0]
    token = f"{match.group(0).split('=')[0].rstrip()}={value}"
    gap = re.match(r"[ \t]*", line[match.end():]).group(0)
    rest = line[match.end() + len(gap):]
    if gap and rest.strip() and not rest.startswith(";"):
        gap = " " * max(1, len(match.group(0)) + len(gap) - len(token))
    return line[:match.start()] + token + gap + rest


def set_instance(text, instance, params, source):
    """Netlist text with the parameters of one instance set."""
    lines = text.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines)
             if is_instance(line, re.escape(instance))]
    if len(found) != 1:
        raise RecordError(f"{source}: {len(found)} instances named {instance}, not one")
    number = found[0]
    if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
        raise RecordError(f"{source}: {instance} continues on the next line")
    for key, value in params.items():
        lines[number] = set_parameter(lines[number], key, value, f"{source} {instance}")
    return "".join(lines)


def set_units(text, prefix, count, params, source):
    """Netlist text with the run of instances prefix1, prefix2, ... made count long."""
    lines = text.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines)
             if is_instance(line, rf"{re.escape(prefix)}\d+")]
    if not found:
        raise RecordError(f"{source}: no {prefix}1 to size")
    if found != list(range(found[0], found[-1] + 1)):
        raise RecordError(f"{source}: the {prefix} instances are not on adjacent lines")
    template = re.match(r"([ \t]*)(\S+)([ \t]+)(.*)", lines[found[0]], re.S)
    indent, name, gap, body = template.groups()
    units = []
    for unit in range(1, count + 1):
        head = f"{prefix}{unit}"
        line = indent + head.ljust(len(name) + len(gap) - 1) + " " + body
        for key, value in params.items():
            line = set_parameter(line, key, value, f"{source} {head}")
        units.append(line)
    return "".join(lines[:found[0]] + units + lines[found[-1] + 1:])


def netlist_edits(sizes, variant):
    """Parameters to set, by block and instance."""
    edits = {}
    for block, instance, kind, variable in SIZED_DEVICES:
        if kind == "mim":
            side = format_size(sizes[f"{variable}_side"])
            params = {"w": side, "l": side}
        else:
            params = {"w": format_size(sizes[f"{variable}_width"])}
        edits.setdefault(block, {})[instance] = params
    cell = edits.setdefault("rl_cell", {})
    cell["xq1"] = cell["xq2"] = {"Nx": str(variant["nx"])}
    cell["xre"] = {"w": format_size(variant["re_width"] * 1e-6)}
    return edits


# Netlists that the annealer reads, besides rl_lines.spice
READ_FILES = ["top/rl_amp.spice", "top/rl_coil.spice", "cells/rl_cell.spice",
              "cells/rl_gterm.spice", "cells/rl_dterm.spice", "cells/rl_dcblock.spice",
              "cells/rl_bias.spice"]


def fingerprint(root=kit.ROOT, extracted=()):
    """The annealer's input netlists without the lines that it writes."""
    written = {instance for _, instance, _, _ in SIZED_DEVICES} | {"xq1", "xq2", "xre"}

    # Of rl_bias the cascade reads only the devices on drn, so edits to the
    # rest of the bias do not stop a run
    def kept(name, line):
        words = line.split()
        if pathlib.Path(name).name == "rl_bias.spice" and "drn" not in words:
            return False
        return not (words and words[0].lower() in written)

    found = {}
    for name in READ_FILES + [str(path) for path in extracted]:
        path = pathlib.Path(root) / name
        if not path.is_file():
            raise RecordError(f"{path}: no such netlist")
        found[name] = [line for line in path.read_bytes().decode().splitlines()
                       if kept(name, line)]
    return found


def write_netlists(sizes, variant, root=kit.ROOT):
    """Set every sized device of the block netlists and CG in rl_bias."""
    folder = pathlib.Path(root) / "cells"
    texts = {}
    for block, instances in netlist_edits(sizes, variant).items():
        path = folder / f"{block}.spice"
        if not path.is_file():
            raise RecordError(f"{path}: no such netlist")
        text = path.read_bytes().decode()
        for instance, params in instances.items():
            text = set_instance(text, instance, params, str(path))
        texts[path] = text
    path = folder / "rl_bias.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no such netlist")
    side = format_size(sizes["cg_side"])
    texts[path] = set_units(path.read_bytes().decode(), "xcg", sizes["cg_units"],
                            {"w": side, "l": side}, str(path))

    # Every edit is made before any file is written
    for path, text in texts.items():
        if path.read_bytes() != text.encode():
            path.write_bytes(text.encode())
    check_netlists(sizes, variant, root)


def check_netlists(sizes, variant, root=kit.ROOT):
    """Raise unless the netlists hold the drawn sizes and cell variant."""
    found = read_sizes(root)
    units = read_cg(root)
    wrong = [key for key in sizes if key in found
             and abs(found[key] - sizes[key]) > 0.5 * (COIL_STEP if key in topology.LINE_COILS
                                                       else SIZE_STEP)]
    if len(units) != sizes["cg_units"] or any(
            abs(side - sizes["cg_side"]) > 0.5 * SIZE_STEP for unit in units for side in unit):
        wrong.append("cg")
    if characterise.VARIANTS[read_variant(root)]["name"] != variant["name"]:
        wrong.append("variant")
    if wrong:
        raise RecordError(f"netlists under {root} do not hold {', '.join(wrong)}")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value) if math.isfinite(value) else '"nan"'
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_record(path, record):
    """A TOML file of flat tables, in the order given."""
    out = [f"# Generated by `{record['run']['command']}`. Do not edit by hand.", ""]
    for table, values in record.items():
        if out[-1]:
            out.append("")
        out.append(f"[{table}]")
        width = max(len(key) for key in values)
        for key, value in values.items():
            out.append(f"{key:<{width}} = {toml_value(value)}")
    pathlib.Path(path).write_text("\n".join(out) + "\n")


def read_record(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no winner record")
    with open(path, "rb") as handle:
        return tomllib.load(handle)
