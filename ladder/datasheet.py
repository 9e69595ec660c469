#------------------------------------------------------------------------------
# datasheet.py   Datasheet plots and electrical characteristics table
#------------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import sys
import time
import tomllib

import numpy as np

from ladder import eye, kit, prbs

SPEC               = kit.ROOT / "build" / "signoff" / "resonant_ladder" / "spec"
DEFAULT_VALUES     = SPEC / "values.csv"
DEFAULT_MODEL_RUNS = SPEC / "model"
DEFAULT_EYE_RUNS   = SPEC / "eye"
DEFAULT_CONFIG     = kit.ROOT / "signoff" / "resonant_ladder.toml"

GENERATOR  = "make datasheet"
COMMAND    = "python3 -m ladder datasheet"
TABLE      = "datasheet_values.rst"
PLOTS      = "plots"
PLOT_NAMES = ["s21", "s11", "s22", "noise_figure", "group_delay", "mu", "eye"]

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CURVE_COLUMNS = ["frequency_ghz"] + [
    f"{source}_{name}"
    for source in ("model", "transistors")
    for name in ("s11_db", "s21_db", "s22_db", "gd_ps", "mu")
] + ["model_nf_db", "transistors_nf_db"]

# Bench whose figures come from the model rather than the transistors
MODEL_BENCH = "model"

# Plot ranges in GHz
FULL_BAND      = (0.1, 60.0)
BAND           = (1.0, 16.0)
NOISE_POINT    = 8.0
GRID_TOLERANCE = 1e-6

# Figure size at 100 dpi
WIDTH, HEIGHT, DPI = 6.0, 3.5, 100

# Corner colours, in the order of the limits file
COLOURS = ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange", "tab:brown"]

# Rows that pick and label the eye plot
EYE_HEIGHT = "eye_height"
EYE_WIDTH  = "eye_width"


class DatasheetError(ValueError):
    """Inputs that the datasheet cannot be made from."""


#==============================================================================
# Configuration
#==============================================================================

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: bool
    corners: list     # empty for every corner
    own: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}"
        elif self.maximum is not None:
            text = f"at most {self.maximum:g}"
        else:
            raise DatasheetError(f"row {self.name} has no limit")
        return text + (" (stretch)" if self.stretch else "")


@dataclasses.dataclass
class Config:
    path: pathlib.Path
    rows: list
    corners: list
    typical: str
    drawn: bool       # every library cell has a layout

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{shown(self.path)}: no row {name}")

    def corners_of(self, row):
        """Corners a row is judged at. Mismatch runs at the typical corner."""
        if row.corners:
            return row.corners
        return [self.typical] if row.samples else self.corners


def load_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_config(path):
    """Rows and corners of the configuration and of the limits it includes."""
    path = pathlib.Path(path)
    settings = load_toml(path)
    root = path.resolve().parent.parent
    included = settings.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(load_toml(root / name), False) for name in included] + [(settings, True)]

    rows, corners = [], []
    for data, own in parts:
        corners += data.get("corner", [])
        for spec in data.get("spec", []):
            for key in ("name", "figure"):
                if key not in spec:
                    raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]),
                            spec.get("unit", ""), spec.get("min"), spec.get("max"),
                            bool(spec.get("stretch", False)), bool(spec.get("samples")),
                            list(spec.get("corners", [])), own))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{path}: {len(typical)} corners of process tt, expected one")

    layouts = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    cells = settings.get("library", {}).get("cells", [])
    drawn = bool(cells) and all(cell in layouts for cell in cells)
    return Config(path, rows, [corner["name"] for corner in corners], typical[0], drawn)


#==============================================================================
# Sign-off runs
#==============================================================================

def shown(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def run_name(spec, corners, files):
    """Command and time of the sign-off run that left a spec folder. Other
    folders are named by their path and the newest input read from them."""
    spec = pathlib.Path(spec)
    top = spec.parent
    signoff = spec.name == "spec" and top.parent.name == "signoff" \
        and (top / ".signoff").is_file()
    stamps = [top / "report.json", spec / "values.csv"] if signoff else []
    stamps = [path for path in stamps if path.is_file()][:1] or list(files)
    if not stamps:
        raise DatasheetError(f"{spec}: no file to date the run by")
    newest = max(pathlib.Path(path).stat().st_mtime for path in stamps)
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(newest))

    if signoff and ".sim." in top.name:
        config, benches = top.name.split(".sim.", 1)
        command = f"signoff sim signoff/{config}.toml {benches.replace('.', ' ')}"
        if corners:
            command += f" --corner {','.join(corners)}"
        return f"``{command}`` of {when}"
    if signoff:
        return f"``signoff run signoff/{top.name}.toml`` of {when}"
    return f"the files in {shown(spec)} of {when}"


def run_corners(wheres, config):
    """Corners named by a list of places, in the order of the configuration."""
    names = {where.split()[0] for where in wheres}
    return [corner for corner in config.corners if corner in names]


#==============================================================================
# values.csv and table.md
#==============================================================================

@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: int


def read_values(path, config, run):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file; run `make signoff` first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != VALUE_COLUMNS:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUE_COLUMNS)}")
    names = {row.name: row for row in config.rows}

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected "
                                 f"{len(VALUE_COLUMNS)}: {line!r}")
        row, where, text, unit, netlist = fields
        if not row or not where or not text or not netlist:
            raise DatasheetError(f"{path}:{number}: empty field: {line!r}")
        if row not in names:
            raise DatasheetError(f"{path}:{number}: row {row} is not in "
                                 f"{shown(config.path)}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value is not finite: {text!r}")
        if where.split()[0] not in config.corners:
            raise DatasheetError(f"{path}:{number}: no corner {where.split()[0]} in "
                                 f"{shown(config.path)}")
        if unit != names[row].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row has "
                                 f"{names[row].unit!r}")
        values.append(Value(row, where, value, unit, netlist, run))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_statuses(path):
    """Status of each row in a table.md, by its about text, in table order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no table beside the values file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or "Row" not in cells[0] or "Status" not in cells[0]:
        raise DatasheetError(f"{path}:1: no Row and Status columns")
    about, status = cells[0].index("Row"), cells[0].index("Status")
    statuses = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(cells[0]):
            raise DatasheetError(f"{path}:{number}: {len(row)} columns, expected "
                                 f"{len(cells[0])}")
        if not row[status]:
            raise DatasheetError(f"{path}:{number}: empty status")
        statuses.append((row[about], row[status]))
    return statuses


def match_statuses(statuses, config, path):
    """Status by row name. Rows that share an about text keep their order."""
    found, queue = {}, list(statuses)
    for row in config.rows:
        for index, (about, status) in enumerate(queue):
            if about == row.about:
                found[row.name] = status
                del queue[index]
                break
    if queue:
        raise DatasheetError(f"{path}: rows not in {shown(config.path)}: "
                             f"{', '.join(about for about, _ in queue)}")
    return found


@dataclasses.dataclass
class Characteristic:
    row: Row
    minimum: float | None
    typical: float | None
    maximum: float | None
    source: str
    status: str
    runs: list


def characteristics(paths, config):
    """One entry a row, from one or more sign-off runs."""
    values, statuses, runs = [], [], []
    for run, path in enumerate(paths):
        path = pathlib.Path(path)
        found = read_values(path, config, run)
        names = {value.row for value in found}
        table = path.parent / "table.md"
        statuses.append((names, match_statuses(read_statuses(table), config, table)))
        runs.append(run_name(path.parent, run_corners([value.where for value in found],
                                                      config), [path, table]))
        values += found

    places = {}
    for value in values:
        key = (value.row, value.where)
        if places.setdefault(key, value.run) != value.run:
            raise DatasheetError(f"row {value.row} at {value.where} is in more than one "
                                 f"values file")

    entries = []
    for row in config.rows:
        mine = [value for value in values if value.row == row.name]
        measured = [table[row.name] for names, table in statuses
                    if row.name in names and row.name in table]
        listed = [table[row.name] for names, table in statuses if row.name in table]
        if mine and len(measured) != len({value.run for value in mine}):
            raise DatasheetError(f"row {row.name} has values but no status")
        if not listed:
            raise DatasheetError(f"row {row.name} of {shown(config.path)} is in no "
                                 f"sign-off run given; the run is older than the "
                                 f"configuration")
        status = ", ".join(dict.fromkeys(measured or listed))

        if not mine:
            entries.append(Characteristic(row, None, None, None, "", status, []))
            continue
        found = {value.where.split()[0] for value in mine}
        missing = [corner for corner in config.corners_of(row) if corner not in found]
        if missing:
            raise DatasheetError(f"row {row.name} has no value at corner "
                                 f"{', '.join(missing)}")
        numbers = [value.value for value in mine]
        # Typical from any row of the same figure at the typical corner. A
        # mismatch row has none, because its nominal run is no sample.
        typical = [value.value for value in values
                   if value.where == config.typical and not row.samples
                   and config.row(value.row).figure == row.figure]
        kinds = {value.netlist for value in mine}
        entries.append(Characteristic(row, min(numbers), typical[0] if typical else None,
                                      max(numbers), source(row, kinds, config), status,
                                      sorted({value.run for value in mine})))
    return entries, runs, values


def source(row, kinds, config):
    if row.bench == MODEL_BENCH:
        return "model"
    names = []
    for kind in sorted(kinds):
        if kind == "configured":
            names.append("extracted" if config.drawn else "extracted and schematic")
        elif kind == "schematic":
            names.append("schematic")
        else:
            raise DatasheetError(f"row {row.name}: unknown netlist {kind!r}")
    return ", ".join(names)


#==============================================================================
# Table
#==============================================================================

# Decimals a figure supports, by unit. The model rows compare two
# simulations of one netlist, so their dB differences carry a digit more.
DECIMALS = {"dB": 2, "mV": 0, "UI": 3, "ns": 1, "ps": 1, "mW": 1, "V": 3, "%": 1, "": 3}
MODEL_DECIMALS = 3


def decimal(value, unit, row=""):
    if value is None:
        return ""
    places = MODEL_DECIMALS if row.startswith("model") else DECIMALS.get(unit, 3)
    return f"{value:.{places}f}"


def simple_table(header, rows):
    """reStructuredText simple table, values aligned in columns."""
    widths = [max(len(line[column]) for line in [header] + rows)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(cells) for cells in rows] + [rule])


def write_table(path, entries, runs, model_run, eye_run):
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"]
    several = len(runs) > 1

    def cells(entry):
        text = entry.source
        if several and entry.runs:
            text += ", run " + " and ".join(str(run + 1) for run in entry.runs)
        figures = [decimal(value, entry.row.unit, entry.row.name)
                   for value in (entry.minimum, entry.typical, entry.maximum)]
        return [f"``{entry.row.name}``", entry.row.about, *figures, entry.row.unit,
                entry.row.limit(), text, entry.status]

    if several:
        listing = "The values come from the following sign-off runs.\n\n" + "\n".join(
            f"{index}. {run}" for index, run in enumerate(runs, 1))
    else:
        listing = f"The values come from {runs[0]}."

    lines = [
        f".. Generated by ``{COMMAND}`` (ladder/datasheet.py, run by ``{GENERATOR}``).",
        ".. Do not edit. Run ``make signoff`` and then ``make datasheet`` instead.",
        "",
        f".. |model_run| replace:: {model_run}",
        f".. |eye_run| replace:: {eye_run}",
        "",
        listing,
        "",
        "The rows of the specification are given below. Min and Max span every corner, "
        "supply and temperature extreme and mismatch sample of the row, and Typ is the "
        "typical corner at nominal supply and temperature.",
        "",
        simple_table(header, [cells(entry) for entry in entries if not entry.row.own]),
        "",
        "The project adds the following rows of its own.",
        "",
        simple_table(header, [cells(entry) for entry in entries if entry.row.own]),
        "",
    ]
    path.write_text("\n".join(lines))


#==============================================================================
# Curves
#==============================================================================

def read_curves(path):
    """Columns of one curves.csv, checked against the plotted ranges."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no curves file")
    lines = path.read_text().splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty curves file")
    header = lines[0].split(",")
    missing = [name for name in CURVE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}:1: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected "
                                 f"{len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {line!r}") from None
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    data = np.array(rows)
    curves = {name: data[:, header.index(name)] for name in CURVE_COLUMNS}

    for name, column in curves.items():
        if not np.any(np.isfinite(column)):
            raise DatasheetError(f"{path}: column {name} is empty")
        if name != "transistors_nf_db" and not np.all(np.isfinite(column)):
            raise DatasheetError(f"{path}: column {name} holds a value that is not finite")
    frequency = curves["frequency_ghz"]
    if np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequency does not increase from row to row")
    if frequency[0] > FULL_BAND[0] + GRID_TOLERANCE or \
            frequency[-1] < FULL_BAND[1] - GRID_TOLERANCE:
        raise DatasheetError(f"{path}: curves span {frequency[0]:g} to {frequency[-1]:g} "
                             f"GHz, not {FULL_BAND[0]:g} to {FULL_BAND[1]:g} GHz")
    point = np.flatnonzero(np.abs(frequency - NOISE_POINT) < GRID_TOLERANCE)
    if len(point) != 1 or not np.isfinite(curves["transistors_nf_db"][point[0]]):
        raise DatasheetError(f"{path}: no transistor noise figure at {NOISE_POINT:g} GHz")
    return curves


def read_model_runs(folder, config):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no model runs; run `make signoff` first")
    curves = {}
    for corner in config.corners:
        if not (folder / corner).is_dir():
            raise DatasheetError(f"{folder}: no run of corner {corner}")
        curves[corner] = read_curves(folder / corner / "curves.csv")
    return curves


#==============================================================================
# Eye
#==============================================================================

def place(where):
    """A place as a reader writes it (slow_cold, 105 C, 2.375 V)."""
    words = where.split()
    units = {"temp": "C", "vdd": "V"}
    for index, word in enumerate(words[1:], 1):
        name, _, value = word.partition("=")
        if name in units:
            words[index] = f"{value} {units[name]}"
    return ", ".join(words)


def eye_folder(where):
    """Run folder of a place, as sign-off names it."""
    return where.replace(" ", "_").replace("=", "_")


def worst_eye(values, folder):
    heights = [value for value in values if value.row == EYE_HEIGHT]
    if not heights:
        raise DatasheetError(f"no {EYE_HEIGHT} values, so the worst eye is unknown")
    worst = min(heights, key=lambda value: value.value)
    widths = [value.value for value in values
              if value.row == EYE_WIDTH and value.where == worst.where]
    if not widths:
        raise DatasheetError(f"no {EYE_WIDTH} value at {worst.where}")
    path = pathlib.Path(folder) / eye_folder(worst.where) / eye.WAVEFORM
    time_axis, volts = eye.read_waveform(path)
    if len(time_axis) < 2 or time_axis[-1] - time_axis[0] < 2 * prbs.UNIT_INTERVAL:
        raise DatasheetError(f"{path}: shorter than two unit intervals")
    return worst, widths[0], time_axis, volts, path


def crossing_phase(time_axis, volts, unit_interval):
    """Mean phase of the mid-level crossings, modulo one unit interval."""
    level = (np.max(volts) + np.min(volts)) / 2
    offset = volts - level
    above = offset >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if not len(index):
        raise DatasheetError("eye waveform never crosses its mid level")
    fraction = offset[index] / (offset[index] - offset[index + 1])
    crossings = time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / unit_interval)))
    return (angle / (2 * np.pi)) % 1.0 * unit_interval


def eye_traces(time_axis, volts, unit_interval=prbs.UNIT_INTERVAL):
    """UI-wide traces, centred on the opening between two crossings."""
    start = crossing_phase(time_axis, volts, unit_interval)
    count = int(np.floor((time_axis[-1] - start) / unit_interval))
    first = int(np.ceil((time_axis[0] - start) / unit_interval))
    traces = []
    for index in range(first, count):
        left = start + index * unit_interval
        inside = (time_axis >= left) & (time_axis <= left + unit_interval)
        if np.count_nonzero(inside) > 1:
            traces.append(np.column_stack([(time_axis[inside] - left - unit_interval / 2)
                                           * 1e12, volts[inside] * 1e3]))
    if not traces:
        raise DatasheetError("eye waveform holds no whole unit interval")
    return traces


#==============================================================================
# Plots
#==============================================================================

def pyplot():
    os.environ.setdefault("MPLCONFIGDIR", str(kit.ROOT / "build" / "matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path, description):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": f"generated by `{GENERATOR}` ({COMMAND})",
        "Description": description,
    })
    plt.close(figure)


def limit_line(axes, value, span, label):
    axes.plot(span, [value, value], color="0.3", linewidth=1.0, linestyle=":", label=label)


def sparameter_plot(plt, curves, name, limit, path, run):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for index, (corner, columns) in enumerate(curves.items()):
        colour = COLOURS[index % len(COLOURS)]
        f = columns["frequency_ghz"]
        axes.plot(f, columns[f"model_{name}_db"], color=colour, linewidth=1.2,
                  label=f"{corner}, model")
        axes.plot(f, columns[f"transistors_{name}_db"], color=colour,
                  linewidth=1.0, linestyle="--", label=f"{corner}, transistors")
    text = f"at least {limit:g} dB" if name == "s21" else f"at most {limit:g} dB"
    limit_line(axes, limit, BAND, f"limit, {text}")
    axes.set_xscale("log")
    axes.set_xlim(*FULL_BAND)
    axes.set_ylim(-60 if name == "s21" else -30, 20 if name == "s21" else 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{name.upper()} (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left" if name == "s21" else "lower right")
    save(plt, figure, path, f"{name.upper()} of rl_amp, model and transistors, {run}")


def band_plot(plt, curves, path, run, model, transistors, label, limit=None):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for index, (corner, columns) in enumerate(curves.items()):
        colour = COLOURS[index % len(COLOURS)]
        f = columns["frequency_ghz"]
        inside = (f >= BAND[0] - GRID_TOLERANCE) & (f <= BAND[1] + GRID_TOLERANCE)
        axes.plot(f[inside], columns[model][inside], color=colour,
                  linewidth=1.2, label=f"{corner}, model")
        if transistors == "transistors_nf_db":
            point = np.flatnonzero(np.abs(f - NOISE_POINT) < GRID_TOLERANCE)[0]
            axes.plot([f[point]], [columns[transistors][point]], marker="o",
                      color=colour, linestyle="none",
                      label=f"{corner}, transistors (.noise)")
        else:
            axes.plot(f[inside], columns[transistors][inside], color=colour,
                      linewidth=1.0, linestyle="--", label=f"{corner}, transistors")
    if limit is not None:
        limit_line(axes, limit, [NOISE_POINT - 0.5, NOISE_POINT + 0.5],
                   f"limit at {NOISE_POINT:g} GHz, at most {limit:g} dB")
    axes.set_xlim(*BAND)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, path, f"{label} of rl_amp, {run}")


def mu_plot(plt, curves, limit, path, run):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for index, (corner, columns) in enumerate(curves.items()):
        colour = COLOURS[index % len(COLOURS)]
        f = columns["frequency_ghz"]
        axes.plot(f, columns["model_mu"], color=colour, linewidth=1.2,
                  label=f"{corner}, model")
        axes.plot(f, columns["transistors_mu"], color=colour, linewidth=1.0,
                  linestyle="--", label=f"{corner}, transistors")
    limit_line(axes, limit, FULL_BAND, f"limit, above {limit:g}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(*FULL_BAND)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Stability factor mu")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(plt, figure, path, f"Stability factor mu of rl_amp, {run}")


def eye_plot(plt, traces, worst, width, path, run):
    from matplotlib.collections import LineCollection

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    # Traces are drawn without antialiasing, which keeps the PNG near 20 kB
    # against 100 kB with it
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.6,
                                       antialiaseds=False))
    low = min(trace[:, 1].min() for trace in traces)
    high = max(trace[:, 1].max() for trace in traces)
    margin = 0.1 * (high - low)
    half = prbs.UNIT_INTERVAL / 2 * 1e12
    axes.set_xlim(-half, half)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlabel("Time within the unit interval (ps)")
    axes.set_ylabel("out (mV)")
    axes.set_title(f"PRBS7 at {prbs.BIT_RATE / 1e9:g} Gb/s, {place(worst.where)}, "
                   f"eye {worst.value:.4g} mV by {width:.3g} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path, f"PRBS7 eye of rl_amp at {worst.where}, {run}")


#==============================================================================
# Command
#==============================================================================

def make(values_paths, model_runs, eye_runs, config_path, out):
    """Read every input, then write the plots and the table."""
    config = read_config(config_path)
    entries, runs, values = characteristics(values_paths, config)
    curves = read_model_runs(model_runs, config)
    worst, width, time_axis, volts, waveform = worst_eye(values, eye_runs)
    traces = eye_traces(time_axis, volts)

    model_files = [pathlib.Path(model_runs) / corner / "curves.csv" for corner in curves]
    model_run = run_name(pathlib.Path(model_runs).parent, list(curves), model_files)
    eye_run = run_name(pathlib.Path(eye_runs).parent, [worst.where.split()[0]], [waveform])

    out = pathlib.Path(out)
    plots = out / PLOTS
    plots.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    plain = model_run.replace("``", "")
    for name, row in (("s21", "s21_mean"), ("s11", "s11_max"), ("s22", "s22_max")):
        limit = config.row(row)
        sparameter_plot(plt, curves, name,
                        limit.minimum if name == "s21" else limit.maximum,
                        plots / f"{name}.png", plain)
    band_plot(plt, curves, plots / "noise_figure.png", plain, "model_nf_db",
              "transistors_nf_db", "Noise figure (dB)", config.row("nf_8g").maximum)
    band_plot(plt, curves, plots / "group_delay.png", plain, "model_gd_ps",
              "transistors_gd_ps", "Group delay (ps)")
    mu_plot(plt, curves, config.row("mu_min").minimum, plots / "mu.png", plain)
    eye_plot(plt, traces, worst, width, plots / "eye.png",
             f"{eye_run.replace('``', '')}, {shown(waveform)}")

    write_table(out / TABLE, entries, runs, model_run, eye_run)
    return [plots / f"{name}.png" for name in PLOT_NAMES] + [out / TABLE]


def run(options):
    try:
        written = make(options.values or [DEFAULT_VALUES], options.model_runs,
                       options.eye_runs, options.config, options.out)
    except (DatasheetError, eye.EyeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)} ({path.stat().st_size / 1000:.1f} kB)")
    return 0
