#------------------------------------------------------------------------------
# anneal.py   Parasitic-aware annealing of the line and termination sizes
#------------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import math
import pathlib
import shlex
import sys
import time
import tomllib

import numpy as np

from ladder import cascade, cells, kit, lines

ROOT = kit.ROOT
BAND = (1e9, 16e9)


#==============================================================================
# Annealer
#==============================================================================

@dataclasses.dataclass
class Variable:
    name: str
    low: float
    high: float
    log: bool = True
    choices: int = 0

    def to_unit(self, value):
        if self.choices:
            return value
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)

    def from_unit(self, unit):
        if self.choices:
            return unit
        if self.log:
            return self.low * (self.high / self.low) ** unit
        return self.low + unit * (self.high - self.low)


@dataclasses.dataclass
class Schedule:
    """Geometric cooling: T = a T and N = b N at each stage, within a count."""
    evaluations: int
    stages: int = 60
    growth: float = 1.04
    final_ratio: float = 1e-4
    probe_share: float = 0.02
    step_start: float = 0.25
    step_end: float = 0.004

    def lengths(self):
        budget = self.evaluations - self.probes()
        weights = self.growth ** np.arange(self.stages)
        lengths = np.maximum(1, np.floor(budget * weights / weights.sum())).astype(int)
        lengths[-1] += budget - lengths.sum()
        return lengths

    def probes(self):
        return max(10, int(self.evaluations * self.probe_share))

    def cooling(self):
        return self.final_ratio ** (1 / max(1, self.stages - 1))


@dataclasses.dataclass
class Result:
    best: dict
    cost: float
    evaluations: int
    accepted: int
    start_temperature: float


def anneal(cost, variables, start, schedule, seed):
    """Minimise cost(design) over the variables from start, with a fixed seed."""
    if schedule.evaluations < 20:
        raise ValueError("the annealer needs at least 20 evaluations")
    random = np.random.default_rng(seed)
    count = 0

    def evaluate(point):
        nonlocal count
        count += 1
        return cost(point)

    def neighbour(point, step):
        proposal = dict(point)
        moves = 1 + int(random.random() < 0.3) * 2
        picks = random.choice(len(variables), size=min(moves, len(variables)), replace=False)
        for index in picks:
            variable = variables[index]
            if variable.choices:
                others = [choice for choice in range(variable.choices)
                          if choice != point[variable.name]]
                if others:
                    proposal[variable.name] = int(random.choice(others))
                continue
            unit = variable.to_unit(point[variable.name]) + random.normal(0, step)
            unit = abs(unit) % 2
            unit = 2 - unit if unit > 1 else unit
            proposal[variable.name] = variable.from_unit(unit)
        return proposal

    current = dict(start)
    current_cost = evaluate(current)
    best, best_cost = dict(current), current_cost

    # Starting temperature: 80% acceptance of the uphill probes
    rises = []
    for _ in range(schedule.probes() - 1):
        probe = neighbour(current, schedule.step_start)
        change = evaluate(probe) - current_cost
        if np.isfinite(change) and change > 0:
            rises.append(change)
    temperature = (np.mean(rises) if rises else 1.0) / math.log(1 / 0.8)
    start_temperature = temperature

    accepted = 0
    lengths = schedule.lengths()
    cooling = schedule.cooling()
    for stage, length in enumerate(lengths):
        fraction = stage / max(1, len(lengths) - 1)
        step = schedule.step_start * (schedule.step_end / schedule.step_start) ** fraction
        for _ in range(length):
            proposal = neighbour(current, step)
            proposal_cost = evaluate(proposal)
            change = proposal_cost - current_cost
            if change <= 0 or random.random() < math.exp(-change / temperature):
                current, current_cost = proposal, proposal_cost
                accepted += 1
                if current_cost < best_cost:
                    best, best_cost = dict(current), current_cost
        temperature *= cooling
    return Result(best, best_cost, count, accepted, start_temperature)


#==============================================================================
# Amplifier variables and cost
#==============================================================================

# Line coils stay at 150 pH and up because the cell pitch alone brings that much
VARIABLES = [
    Variable("lg", 150e-12, 800e-12),
    Variable("ld", 150e-12, 800e-12),
    Variable("lgi", 50e-12, 800e-12),
    Variable("lgo", 50e-12, 800e-12),
    Variable("ldi", 50e-12, 800e-12),
    Variable("ldo", 50e-12, 800e-12),
    Variable("lpi", 30e-12, 600e-12),
    Variable("lpo", 30e-12, 600e-12),
    # MIMs of 2 um and up
    Variable("ctg", 6.5e-15, 400e-15),
    Variable("ctd", 6.5e-15, 400e-15),
    # Each end by its m, each arm MIM by its place in the range that Ends allows
    Variable("m_input", 0.4, 0.8, log=False),
    Variable("m_gate_end", 0.4, 0.8, log=False),
    Variable("m_drain_back", 0.4, 0.8, log=False),
    Variable("m_output", 0.4, 0.8, log=False),
    Variable("ca_port_level", 0.0, 1.0, log=False),
    Variable("ca_gate_level", 0.0, 1.0, log=False),
    Variable("ca_back_level", 0.0, 1.0, log=False),
    Variable("rg", 25.0, 75.0, log=False),
    # RD sets the choke drop, so it stays near the 0.58 V of the bias budget
    Variable("rd", 45.0, 55.0, log=False),
    # vgb stiff from 30 MHz (design review, finding 5)
    Variable("cg", 15e-12, 25e-12),
]

# Constant-k first cut (m = 0.6) from which every run starts
START = {
    "lg": 354e-12, "ld": 398e-12, "lgi": 283e-12, "lgo": 283e-12,
    "ldi": 318e-12, "ldo": 318e-12, "lpi": 100e-12, "lpo": 100e-12,
    "ctg": 85e-15, "ctd": 110e-15,
    "m_input": 0.6, "m_gate_end": 0.6, "m_drain_back": 0.6, "m_output": 0.6,
    "ca_port_level": 0.5, "ca_gate_level": 0.5, "ca_back_level": 0.5,
    "rg": 50.0, "rd": 50.0, "cg": 20e-12,
}
START_VARIANT = "nx4_re16p0"


def variables_for(table):
    """Annealer variables, the cell variant chosen among the characterised ones."""
    return VARIABLES + [Variable("variant", 0, 0, choices=len(table))]


def start_for(table):
    names = [entry.variant["name"] for entry in table]
    return {**START, "variant": names.index(START_VARIANT) if START_VARIANT in names else 0}


# Cost terms after Design and Computer Aided Optimization of a Fully Integrated
# CMOS RF Distributed Amplifier, section 3.3.2, summed with fixed weights rather
# than as relative changes, plus hinge terms at the band edges

# Levels beyond which a hinge term counts
TARGETS = {
    "gain_db":   9.3,
    "ripple_db": 1.2,
    "match_db":  -11.5,
    "delay_ps":  10.0,
    "mu":        1.05,
}
WEIGHTS = {
    "gain_mean":          0.5,    # per dB, reward
    "gain_short":         4.0,    # per dB under the gain target
    "gain_spread":        2.5,    # per dB standard deviation
    "slope_mean":         10.0,   # per dB/GHz
    "slope_spread":       3.0,    # per dB/GHz standard deviation
    "phase_slope_spread": 0.3,    # per ps standard deviation of group delay
    "zin_mean":           0.1,    # per ohm of mean |Zin| from 50 ohm
    "zin_spread":         0.1,    # per ohm standard deviation of |Zin|
    "ripple":             3.0,    # per dB over the ripple target
    "s11_edge":           1.0,    # per dB over the match target
    "s22_edge":           1.0,    # per dB over the match target
    "delay_edge":         0.3,    # per ps of group-delay variation over target
    "delay_low":          0.2,    # per ps between 1 GHz and the band median
    "stability":          50.0,   # per unit of mu under its target
}


def complete(design):
    """Design with the constant-resistance back end filled in from RD."""
    design = dict(design)
    design["lch"], design["cd"] = lines.constant_resistance(design["rd"])
    return design


#==============================================================================
# m-derived ends
#==============================================================================

M_RANGE = (0.4, 0.8)
ARM_MIM_RANGE = (6.5e-15, 300e-15)
ARM_COIL_LEAST = 50e-12

# Arm MIM and the variable that places it, by block
ARM_LEVELS = {"ca_port": "ca_port_level", "ca_gate": "ca_gate_level",
              "ca_back": "ca_back_level"}


class Ends:
    """Arm coils and MIMs of the four ends from each end's m and MIM level."""

    def __init__(self, table, passives, blocks):
        self.cells = [cascade.cell_capacitances(entry) for entry in table]
        self.wires = {end: cascade.arm_wire(blocks[block], passives)
                      for end, (_, _, block, _) in cascade.END_ARMS.items()}

    def cutoffs(self, design):
        cell = self.cells[design["variant"]]
        cutoffs = {}
        for line, (coil, trim, port) in cascade.LINE_SECTIONS.items():
            tap = cascade.tap_capacitance(cell[port], design[trim], design[coil])
            cutoffs[line] = cascade.section_cutoff(design[coil], tap)
        return cutoffs

    def fill(self, design):
        """The design with arm MIMs and coils set from the m and level variables."""
        design = dict(design)
        cutoffs = self.cutoffs(design)
        resonance = {end: cutoffs[line] / math.sqrt(1 - design[f"m_{end}"] ** 2)
                     for end, (_, _, _, line) in cascade.END_ARMS.items()}

        # A shared MIM stays small enough for every arm coil on it
        low, high = ARM_MIM_RANGE
        for mim, level in ARM_LEVELS.items():
            top = min([high] + [cascade.largest_arm_mim(resonance[end], self.wires[end],
                                                         ARM_COIL_LEAST)
                                for end, arm in cascade.END_ARMS.items() if arm[1] == mim])
            top = max(top, low)
            design[mim] = low * (top / low) ** design[level]

        for end, (coil, mim, _, _) in cascade.END_ARMS.items():
            design[coil] = cascade.arm_coil(resonance[end], design[mim], self.wires[end])
        return design

    def report(self, design):
        """m, arm resonance and section cutoff of each end, from the values."""
        cutoffs = self.cutoffs(design)
        report = {}
        for end, (coil, mim, _, line) in cascade.END_ARMS.items():
            resonance = cascade.arm_resonance(design[coil], design[mim], self.wires[end])
            report[end] = {"m": cascade.m_of(cutoffs[line], resonance),
                           "arm_hz": float(resonance), "cutoff_hz": float(cutoffs[line])}
        return report

    def hold(self, design, sizes, passives, tries=8):
        """Drawn sizes with each arm coil moved by grid steps until its m is in range."""
        sizes = dict(sizes)
        for _ in range(tries):
            winner = lines.from_drawn(design, sizes, passives)
            outside = {end: values["m"] for end, values in self.report(winner).items()
                       if not M_RANGE[0] <= values["m"] <= M_RANGE[1]}
            if not outside:
                return sizes, winner
            for end, m in outside.items():
                coil = cascade.END_ARMS[end][0]
                # A larger coil lowers the resonance and with it m
                step = lines.COIL_STEP if m > M_RANGE[1] else -lines.COIL_STEP
                sizes[coil] = lines.snap(sizes[coil] + step, lines.COIL_STEP)
        raise ValueError(f"drawn ends stay outside m {M_RANGE[0]} to {M_RANGE[1]}: "
                         + ", ".join(f"{end} {m:.3f}" for end, m in outside.items()))


def anneal_frequencies():
    """0.1 GHz steps over the band, coarser outside it for mu."""
    low = np.arange(1, 10) * 0.1e9
    band = np.arange(10, 161) * 0.1e9
    high = np.arange(17, 61) * 1e9
    return np.round(np.concatenate([low, band, high]))


def cost_terms(frequency, s):
    """Cost terms of one S-parameter set over the band."""
    inside = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    band = frequency[inside] / 1e9
    s21 = s[1, 0, inside]
    s11 = s[0, 0, inside]
    gain = 10 * np.log10(s21.real ** 2 + s21.imag ** 2)
    slope = np.diff(gain) / np.diff(band)
    # Phase steps between neighbours need no unwrapping on a 0.1 GHz grid
    step = np.angle(s21[1:] * np.conj(s21[:-1]))
    delay = -step / (2 * np.pi * np.diff(frequency[inside])) * 1e12
    zin = np.abs(cascade.Z0 * (1 + s11) / (1 - s11))
    s11_db = 10 * np.log10(np.max(s11.real ** 2 + s11.imag ** 2))
    s22 = s[1, 1, inside]
    s22_db = 10 * np.log10(np.max(s22.real ** 2 + s22.imag ** 2))
    mu = float(np.min(cascade.mu_factor(s)))
    return {
        "gain_mean_db": float(np.mean(gain)),
        "gain_spread_db": float(np.std(gain)),
        "slope_mean_db_ghz": float(np.mean(slope)),
        "slope_spread_db_ghz": float(np.std(slope)),
        "phase_slope_spread_ps": float(np.std(delay)),
        "zin_mean_ohm": float(np.mean(zin)),
        "zin_spread_ohm": float(np.std(zin)),
        "ripple_db": float(np.ptp(gain)),
        "s11_max_db": float(s11_db),
        "s22_max_db": float(s22_db),
        "delay_variation_ps": float(np.ptp(delay)),
        "delay_low_ps": float(abs(delay[0] - np.median(delay))),
        "mu_min": mu,
    }


def weigh(terms):
    hinge = lambda value: max(0.0, value)
    parts = {
        "gain_mean": -WEIGHTS["gain_mean"] * min(terms["gain_mean_db"], TARGETS["gain_db"] + 1),
        "gain_short": WEIGHTS["gain_short"] * hinge(TARGETS["gain_db"] - terms["gain_mean_db"]),
        "gain_spread": WEIGHTS["gain_spread"] * terms["gain_spread_db"],
        "slope_mean": WEIGHTS["slope_mean"] * abs(terms["slope_mean_db_ghz"]),
        "slope_spread": WEIGHTS["slope_spread"] * terms["slope_spread_db_ghz"],
        "phase_slope_spread": WEIGHTS["phase_slope_spread"] * terms["phase_slope_spread_ps"],
        "zin_mean": WEIGHTS["zin_mean"] * abs(terms["zin_mean_ohm"] - cascade.Z0),
        "zin_spread": WEIGHTS["zin_spread"] * terms["zin_spread_ohm"],
        "ripple": WEIGHTS["ripple"] * hinge(terms["ripple_db"] - TARGETS["ripple_db"]),
        "s11_edge": WEIGHTS["s11_edge"] * hinge(terms["s11_max_db"] - TARGETS["match_db"]),
        "s22_edge": WEIGHTS["s22_edge"] * hinge(terms["s22_max_db"] - TARGETS["match_db"]),
        "delay_edge": WEIGHTS["delay_edge"] * hinge(terms["delay_variation_ps"]
                                                    - TARGETS["delay_ps"]),
        "delay_low": WEIGHTS["delay_low"] * terms["delay_low_ps"],
        "stability": WEIGHTS["stability"] * hinge(TARGETS["mu"] - terms["mu_min"]),
    }
    return sum(parts.values()), parts


class Scorer:
    """Cost of a design on the cascade of one corner."""

    def __init__(self, amplifier, ends):
        self.amplifier = amplifier
        self.ends = ends

    def design(self, point):
        """Every value of rl_amp from one annealer point."""
        return self.ends.fill(complete(point))

    def __call__(self, point):
        s = self.amplifier.s_parameters(self.design(point))
        total, _ = weigh(cost_terms(self.amplifier.frequency, s))
        return total if np.isfinite(total) else math.inf


#==============================================================================
# Netlists that sign-off simulates
#==============================================================================

SCORED = ("rl_cell",) + cascade.BLOCKS + (cascade.BIAS,)


def drawn_blocks(config):
    """Layout of every scored block that the configuration simulates as drawn."""
    config = pathlib.Path(config)
    if not config.is_file():
        raise cells.CellError(f"{config}: no sign-off configuration")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    library = data.get("library", {})
    layouts = {name: library.get("layout", "").replace("{cell}", name)
               for name in library.get("cells", [])}
    for cell in data.get("cell", []):
        if "layout" in cell:
            layouts[cell["name"]] = cell["layout"].replace("{cell}", cell["name"])
    return {name: layout for name, layout in layouts.items() if layout and name in SCORED}


def extracted_netlists(root, config, folder):
    """Extracted netlist of each drawn block, which must be newer than its layout."""
    found = {}
    for name, layout in drawn_blocks(config).items():
        netlist = pathlib.Path(folder) / f"{name}.spice"
        gds = pathlib.Path(root) / layout
        if not netlist.is_file():
            raise cells.CellError(f"{name} is drawn ({layout}), but {netlist} is missing")
        if gds.is_file() and gds.stat().st_mtime > netlist.stat().st_mtime:
            raise cells.CellError(f"{netlist} is older than {gds}; extract it again")
        found[name] = netlist
    return found


#==============================================================================
# Command line
#==============================================================================

def time_score(scorer, design, repeats=300):
    """Seconds of one score, with every end network recomputed and with none."""
    amplifier = scorer.amplifier
    fresh = []
    for _ in range(repeats):
        for end in amplifier.ends.values():
            end.pop("memory", None)
        begin = time.perf_counter()
        scorer(design)
        fresh.append(time.perf_counter() - begin)
    reused = []
    for _ in range(repeats):
        begin = time.perf_counter()
        scorer(design)
        reused.append(time.perf_counter() - begin)
    return float(np.median(fresh)), float(np.median(reused))


def digest(paths):
    """Short hash of the extracted netlists a run scored, in name order."""
    total = hashlib.sha256()
    for path in paths:
        total.update(pathlib.Path(path).read_bytes())
    return total.hexdigest()[:16]


def relative(path, root):
    path, root = pathlib.Path(path).resolve(), pathlib.Path(root).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def record_of(args, command, passives, table, winner, sizes, ends, terms, parts, figures,
              result, seconds, timing, extracted, cell_file, drain, bias_file):
    entry = table[winner["variant"]]
    variant = entry.variant
    bias = entry.bias
    run = {
        "command": command,
        "corner": args.corner,
        "seed": args.seed,
        "evaluations": result.evaluations,
        "accepted": result.accepted,
        "start_temperature": float(result.start_temperature),
        "wall_s": seconds["anneal"],
        "passives_ngspice_s": seconds["passives"],
        "evaluation_mean_us": seconds["anneal"] / result.evaluations * 1e6,
        "score_fresh_us": timing[0] * 1e6,
        "score_reused_us": timing[1] * 1e6,
        "cell_ngspice_s": seconds["cells"] / len(table),
        "variants": ", ".join(item.variant["name"] for item in table),
        "cell_netlist": relative(cell_file, args.root),
        "bias_netlist": relative(bias_file, args.root),
        "extracted": ", ".join(sorted(extracted)) if extracted else "none",
        "extracted_sha256": digest(extracted[name] for name in sorted(extracted)),
    }
    values = {name: float(winner[name]) for name in
              ("rg", "rd", "cg", "cd", "ctg", "ctd", "ca_port", "ca_gate", "ca_back")}
    values.update({name: float(winner[name]) for name in cascade.LINE_COILS})
    drawn = {key: (value if isinstance(value, int) else float(value))
             for key, value in sizes.items() if key not in cascade.LINE_COILS}
    c_in, c_out = cascade.cell_capacitances(entry)
    cell = {"variant": variant["name"], "nx": variant["nx"],
            "re_width": variant["re_width"] * 1e-6, "rppd_length": cascade.RPPD_LENGTH,
            "current": bias["current"], "base": bias["base"], "vcas": bias["vcas"],
            "gm_1ghz": float(entry.y[np.argmin(np.abs(entry.frequency - 1e9)), 1, 0].real),
            "c_in": c_in, "c_out": c_out}
    drain_table = {"devices": ", ".join(drain.devices) or "none"}
    if drain.devices:
        resistance, capacitance = drain.at(1e9)
        drain_table.update(resistance_1ghz=float(resistance), capacitance_1ghz=float(capacitance))
    end_table = {}
    for end, measured in ends.report(winner).items():
        end_table[f"{end}_m"] = measured["m"]
        end_table[f"{end}_arm_ghz"] = measured["arm_hz"] / 1e9
        end_table[f"{end}_cutoff_ghz"] = measured["cutoff_hz"] / 1e9
        end_table[f"{end}_arm_wire"] = ends.wires[end]
    return {
        "run": run,
        "values": values,
        "drawn": drawn,
        "cell": cell,
        "ends": end_table,
        "drain_path": drain_table,
        "cost": {"total": float(sum(parts.values())), **{k: float(v) for k, v in parts.items()}},
        "terms": terms,
        "figures": figures,
        "passives": {key: (value if isinstance(value, str) else float(value))
                     for key, value in dataclasses.asdict(passives).items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ladder.anneal",
        description="Anneal rl_amp on the cascade and write its sized values into "
                    "rl_lines.spice and the block netlists.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--evaluations", type=int, default=150000)
    parser.add_argument("--out", default="runs/anneal")
    parser.add_argument("--root", default=str(ROOT),
                        help="folder whose top/ and cells/ netlists are read and sized")
    parser.add_argument("--lines", help="line file (default: top/rl_lines.spice)")
    parser.add_argument("--cell", help="cell netlist (default: as --netlists says)")
    parser.add_argument("--netlists", choices=("drawn", "schematic"), default="drawn",
                        help="score each block that the configuration draws from its "
                             "extracted netlist (default), or every block from cells/")
    parser.add_argument("--config", help="sign-off configuration "
                                         "(default: signoff/resonant_ladder.toml)")
    parser.add_argument("--extracted", help="folder of extracted blocks "
                                            "(default: build/extracted)")
    parser.add_argument("--work", default=str(ROOT / "build" / "anneal"))
    parser.add_argument("--variant", action="append",
                        help="cell variant to choose from (default: every variant)")
    args = parser.parse_args(argv)
    command = "python3 -m ladder.anneal " + shlex.join(
        argv if argv is not None else sys.argv[1:])

    root = pathlib.Path(args.root)
    line_file = pathlib.Path(args.lines) if args.lines else root / "top" / "rl_lines.spice"
    config = pathlib.Path(args.config or root / "signoff" / "resonant_ladder.toml")
    folder = pathlib.Path(args.extracted or root / "build" / "extracted")
    seconds = {}
    try:
        drawn = extracted_netlists(root, config, folder) if args.netlists == "drawn" else {}
        cell_file = pathlib.Path(args.cell) if args.cell else drawn.get(
            "rl_cell", root / "cells" / "rl_cell.spice")
        if args.corner not in kit.corners():
            raise cells.CellError(f"no corner {args.corner} in the limits file")
        work = pathlib.Path(args.work) / args.corner
        begin = time.perf_counter()
        known = {variant["name"]: variant for variant in cells.VARIANTS}
        unknown = [name for name in args.variant or [] if name not in known]
        if unknown:
            raise ValueError(f"unknown cell variant {', '.join(unknown)}")
        variants = [known[name] for name in args.variant] if args.variant else cells.VARIANTS
        inputs = lines.fingerprint(root, drawn.values())
        passives = cells.measure_passives(args.corner, work)
        seconds["passives"] = time.perf_counter() - begin
        begin = time.perf_counter()
        table = cells.characterise_table(cell_file, args.corner, work, variants)
        seconds["cells"] = time.perf_counter() - begin
        bias_file = drawn.get(cascade.BIAS, root / "cells" / "rl_bias.spice")
        drain = cells.characterise_path(bias_file, args.corner, work)

        amplifier = cascade.Amplifier(passives, table, anneal_frequencies(), root, drawn,
                                      path=drain)
        ends = Ends(table, passives, amplifier.blocks)
        scorer = Scorer(amplifier, ends)
        begin = time.perf_counter()
        result = anneal(scorer, variables_for(table), start_for(table),
                        Schedule(args.evaluations), args.seed)
        seconds["anneal"] = time.perf_counter() - begin
        timing = time_score(scorer, result.best)

        # Winner on drawn sizes, judged on the full grid
        best = scorer.design(result.best)
        sizes, winner = ends.hold(best, lines.drawn(best, passives), passives)
        full = cascade.Amplifier(passives, table, table[0].frequency,
                                 parsed=(amplifier.top, amplifier.blocks), path=drain)
        s = full.s_parameters(winner)
        terms = cost_terms(full.frequency, s)
        _, parts = weigh(cost_terms(amplifier.frequency, amplifier.s_parameters(winner)))
        figures = cascade.figures(full.frequency, s, BAND)

        # An edit made during the run would leave a winner for other netlists
        changed = [name for name, text in lines.fingerprint(root, drawn.values()).items()
                   if text != inputs[name]]
        if changed:
            raise lines.RecordError(f"{', '.join(changed)} changed during the run, "
                                    "so nothing was written; run it again")

        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        lines.write_lines(line_file, sizes, command)
        lines.write_netlists(sizes, table[winner["variant"]].variant, root)
        record = record_of(args, command, passives, table, winner, sizes, ends, terms, parts,
                           figures, result, seconds, timing, drawn, cell_file, drain,
                           bias_file)
        path = out / f"winner_{args.corner}.toml"
        lines.write_record(path, record)
    except (cells.CellError, kit.SimulationError, cascade.CascadeError,
            lines.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{result.evaluations} evaluations in {seconds['anneal']:.1f} s, "
          f"score {timing[0] * 1e6:.0f} us fresh, {timing[1] * 1e6:.0f} us reused")
    for name, value in figures.items():
        print(f"{name:<18} {value:8.2f}")
    for end, values in ends.report(winner).items():
        print(f"{end + ' m':<18} {values['m']:8.2f}   arm {values['arm_hz'] / 1e9:6.1f} GHz, "
              f"section {values['cutoff_hz'] / 1e9:5.1f} GHz")
    print(f"wrote {line_file}, the sized devices under {root / 'cells'} and {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
