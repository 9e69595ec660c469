#------------------------------------------------------------------------------
# sizing.py   Sizing run of rl_amp on the extracted blocks
#------------------------------------------------------------------------------

import dataclasses
import hashlib
import multiprocessing
import pathlib
import sys
import time
import tomllib

import numpy as np

from ladder import annealer, cascade, characterise, cost, kit, record, topology
from ladder.netlist import NetlistError
from ladder.passives import RPPD_LENGTH, PassiveError, measure_passives
from ladder.twoport import KELVIN


#==============================================================================
# Netlists that sign-off simulates
#==============================================================================

SCORED = ("rl_cell",) + topology.BLOCKS + (topology.BIAS,)


def drawn_blocks(config):
    """Layout of every scored block that the configuration simulates as drawn."""
    config = pathlib.Path(config)
    if not config.is_file():
        raise NetlistError(f"{config}: no sign-off configuration")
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
            raise NetlistError(f"{name} is drawn ({layout}), but {netlist} is missing")
        if gds.is_file() and gds.stat().st_mtime > netlist.stat().st_mtime:
            raise NetlistError(f"{netlist} is older than {gds}; extract it again")
        found[name] = netlist
    return found


#==============================================================================
# Corners that the cost scores
#==============================================================================

# tt at its own supply and temperature, and the slow and fast corners each at
# their own supply and both temperature ends, where the worst margins sit
EXTREMES = [("slow_cold", -40), ("slow_cold", 105), ("fast_hot", -40), ("fast_hot", 105)]

CONFIG = kit.ROOT / "signoff" / "resonant_ladder.toml"


@dataclasses.dataclass
class Scenario:
    corner: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:g}v_{self.temp:g}c"


def scenarios(corner, extremes):
    corners = kit.corners()
    if corner not in corners:
        raise characterise.CellError(f"no corner {corner} in the limits file")
    found = [Scenario(corner, corners[corner]["vdd"], corners[corner]["temp"])]
    if extremes:
        found += [Scenario(name, corners[name]["vdd"], temp) for name, temp in EXTREMES]
    return found


def corner_files(scenario, root, drawn, work):
    """Header and netlist of one corner, supply and temperature as sign-off
    writes them, for runs outside sign-off. Drawn blocks come from their
    extracted netlists, the rest from cells/."""
    root = pathlib.Path(root)
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(kit.header(kit.corners()[scenario.corner], scenario.vdd, scenario.temp)
                      + (f".option {options}\n" if options else ""))
    parts = []
    for name in SCORED:
        source = pathlib.Path(drawn.get(name, root / "cells" / f"{name}.spice"))
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        parts.append(f"* {name} from {relative(source, root)}\n" + source.read_text())
    netlist_file = work / "cells.spice"
    netlist_file.write_text("\n".join(parts))
    return header, netlist_file


@dataclasses.dataclass
class Prepared:
    scenario: Scenario
    passives: object
    table: list
    drain: object
    bias: object
    amplifier_seconds: float


def prepare(scenario, root, drawn, cell_file, bias_file, variants, work):
    """Cell table, passives and drain path of one corner, the cell taken at
    its bias in the whole amplifier."""
    work = pathlib.Path(work) / scenario.name
    header, netlist_file = corner_files(scenario, root, drawn, work)
    begin = time.perf_counter()
    amplifier = characterise.simulate_amplifier(header, netlist_file, work, root)
    seconds = time.perf_counter() - begin
    bias = amplifier.bias.cells[0]
    table = [characterise.characterise_variant_at(cell_file, variant, header, bias, work)
             for variant in variants]
    passives = measure_passives(scenario.corner, work, header)
    drain = characterise.characterise_path(bias_file, scenario.corner, work, header)
    ports = characterise.characterise_bias(header, netlist_file, amplifier.bias, work)
    return Prepared(scenario, passives, table, drain, ports, seconds)


#==============================================================================
# Seeds side by side
#==============================================================================

# The scorer of the running sizing, inherited by each forked seed process
SCORER = {}


def anneal_seed(job):
    seed, evaluations, variables, start = job
    begin = time.perf_counter()
    result = annealer.anneal(SCORER["scorer"], variables, start,
                             annealer.Schedule(evaluations), seed)
    return seed, result, time.perf_counter() - begin


def anneal_seeds(scorer, variables, start, seeds, evaluations, jobs):
    """Every seed's annealing, one process a core, in seed order."""
    SCORER["scorer"] = scorer
    work = [(seed, evaluations, variables, start) for seed in seeds]
    if jobs <= 1 or len(seeds) == 1:
        return [anneal_seed(job) for job in work]
    context = multiprocessing.get_context("fork")
    with context.Pool(min(jobs, len(seeds))) as pool:
        return pool.map(anneal_seed, work, chunksize=1)


#==============================================================================
# Sizing run
#==============================================================================

def time_score(scorer, design, repeats=100):
    """Seconds of one score, with every end network recomputed and with none."""
    fresh = []
    for _ in range(repeats):
        scorer.forget()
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


def record_of(options, prepared, winner, sizes, ends, terms, parts, figures, runs, chosen,
              polished, seconds, timing, extracted, cell_file, bias_file):
    first = prepared[0]
    table = first.table
    entry = table[winner["variant"]]
    variant = entry.variant
    bias = entry.bias
    seed, result, _ = chosen
    run = {
        "command": options.command,
        "corner": options.corner,
        "corners": ", ".join(item.scenario.name for item in prepared),
        "seeds": ", ".join(str(item[0]) for item in runs),
        "seed": seed,
        "evaluations": result.evaluations,
        "accepted": result.accepted,
        "start_temperature": float(result.start_temperature),
        "polish_evaluations": polished.evaluations,
        "anneal_cost": float(result.cost),
        "polished_cost": float(polished.cost),
        "jobs": options.jobs,
        "wall_s": seconds["anneal"],
        "polish_s": seconds["polish"],
        "characterise_s": seconds["characterise"],
        "score_fresh_us": timing[0] * 1e6,
        "score_reused_us": timing[1] * 1e6,
        "amplifier_ngspice_s": first.amplifier_seconds,
        "score_to_ngspice": timing[0] / first.amplifier_seconds,
        "variants": ", ".join(item.variant["name"] for item in table),
        "cell_netlist": relative(cell_file, options.root),
        "bias_netlist": relative(bias_file, options.root),
        "extracted": ", ".join(sorted(extracted)) if extracted else "none",
        "extracted_sha256": digest(extracted[name] for name in sorted(extracted)),
    }
    seeds = {}
    for number, found, wall in runs:
        seeds[f"seed{number}_cost"] = float(found.cost)
        seeds[f"seed{number}_within_1pct"] = found.evaluations_within(0.01)
        seeds[f"seed{number}_wall_s"] = float(wall)
    values = {name: float(winner[name]) for name in
              ("rg", "rd", "cg", "cd", "ctg", "ctd", "ca_port", "ca_gate", "ca_back")}
    values.update({name: float(winner[name]) for name in topology.LINE_COILS})
    drawn = {key: (value if isinstance(value, int) else float(value))
             for key, value in sizes.items() if key not in topology.LINE_COILS}
    c_in, c_out = topology.cell_capacitances(entry)
    cell = {"variant": variant["name"], "nx": variant["nx"],
            "re_width": variant["re_width"] * 1e-6, "rppd_length": RPPD_LENGTH,
            "current": bias["current"], "base": bias["base"], "vcas": bias["vcas"],
            "gm_1ghz": float(entry.y[np.argmin(np.abs(entry.frequency - 1e9)), 1, 0].real),
            "c_in": c_in, "c_out": c_out}
    drain = first.drain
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
    corner_figures = {}
    for item, found in zip(prepared, figures):
        for name, value in found.items():
            corner_figures[f"{item.scenario.name}_{name}"] = value
    return {
        "run": run,
        "seeds": seeds,
        "values": values,
        "drawn": drawn,
        "cell": cell,
        "ends": end_table,
        "drain_path": drain_table,
        "cost": {"total": float(sum(parts.values())), **{k: float(v) for k, v in parts.items()}},
        "terms": terms,
        "figures": corner_figures,
        "passives": {key: (value if isinstance(value, str) else float(value))
                     for key, value in dataclasses.asdict(first.passives).items()},
    }


def run(options):
    """The anneal command: options as cli parses them, with command holding the
    command line that the generated files record."""
    root = pathlib.Path(options.root)
    line_file = (pathlib.Path(options.lines) if options.lines
                 else root / "top" / "rl_lines.spice")
    config = pathlib.Path(options.config or root / "signoff" / "resonant_ladder.toml")
    folder = pathlib.Path(options.extracted or root / "build" / "extracted")
    seconds = {}
    try:
        drawn = extracted_netlists(root, config, folder) if options.netlists == "drawn" else {}
        cell_file = pathlib.Path(options.cell) if options.cell else drawn.get(
            "rl_cell", root / "cells" / "rl_cell.spice")
        bias_file = drawn.get(topology.BIAS, root / "cells" / "rl_bias.spice")
        known = {variant["name"]: variant for variant in characterise.VARIANTS}
        unknown = [name for name in options.variant or [] if name not in known]
        if unknown:
            raise ValueError(f"unknown cell variant {', '.join(unknown)}")
        # The cell is taken in its state in the amplifier, so only the
        # variant that rl_cell holds can be scored
        variants = ([known[name] for name in options.variant] if options.variant
                    else [characterise.VARIANTS[record.read_variant(root)]])
        held = characterise.VARIANTS[record.read_variant(root)]
        if any(variant["name"] != held["name"] for variant in variants):
            raise ValueError(f"rl_cell holds {held['name']}; the sizing takes each cell at "
                             "its bias in the amplifier, so it scores that variant alone")
        seeds = options.seeds or [options.seed]
        inputs = record.fingerprint(root, drawn.values())

        begin = time.perf_counter()
        work = pathlib.Path(options.work)
        prepared = [prepare(scenario, root, drawn, cell_file, bias_file, variants, work)
                    for scenario in scenarios(options.corner, options.extremes)]
        seconds["characterise"] = time.perf_counter() - begin

        grid = cost.anneal_frequencies()
        amplifiers = []
        parsed = None
        for item in prepared:
            amplifier = cascade.Amplifier(item.passives, item.table, grid, root, drawn,
                                          parsed=parsed, path=item.drain,
                                          temperature=item.scenario.temp + KELVIN,
                                          bias=item.bias)
            parsed = (amplifier.top, amplifier.blocks)
            amplifiers.append(amplifier)
        first = prepared[0]
        ends = topology.Ends(first.table, first.passives, amplifiers[0].blocks)
        scorer = cost.Scorer(amplifiers, ends)
        variables = cost.variables_for(first.table)
        start = cost.start_for(first.table)

        begin = time.perf_counter()
        runs = anneal_seeds(scorer, variables, start, seeds, options.evaluations, options.jobs)
        seconds["anneal"] = time.perf_counter() - begin
        chosen = min(runs, key=lambda item: item[1].cost)
        begin = time.perf_counter()
        polished = annealer.polish(scorer, variables, chosen[1].best, options.polish)
        seconds["polish"] = time.perf_counter() - begin
        timing = time_score(scorer, polished.best)

        # Winner on drawn sizes, judged on the full grid at every corner
        best = scorer.design(polished.best)
        sizes, winner = record.hold_ends(ends, best, record.drawn(best, first.passives),
                                         first.passives)
        figures = []
        for item, amplifier, local in zip(prepared, amplifiers, scorer.at_each(winner)):
            full = cascade.Amplifier(item.passives, item.table, item.table[0].frequency,
                                     parsed=parsed, path=item.drain, bias=item.bias)
            found = cascade.figures(full.frequency, full.s_parameters(local))
            found["nf_8g_db"] = float(10 * np.log10(amplifier.noise_factor(local,
                                                                           cascade.NOISE_POINT)))
            figures.append(found)
        terms = cost.worst(scorer.terms(winner))
        _, parts = cost.weigh(terms)

        # An edit made during the run would leave a winner for other netlists
        changed = [name for name, text in record.fingerprint(root, drawn.values()).items()
                   if text != inputs[name]]
        if changed:
            raise record.RecordError(f"{', '.join(changed)} changed during the run, "
                                     "so nothing was written; run it again")

        out = pathlib.Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        record.write_lines(line_file, sizes, options.command)
        record.write_netlists(sizes, first.table[winner["variant"]].variant, root)
        path = out / f"winner_{options.corner}.toml"
        record.write_record(path, record_of(options, prepared, winner, sizes, ends, terms,
                                            parts, figures, runs, chosen, polished, seconds,
                                            timing, drawn, cell_file, bias_file))
    except (NetlistError, characterise.CellError, PassiveError, kit.SimulationError,
            topology.TopologyError, cascade.CascadeError, record.RecordError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for number, found, wall in runs:
        print(f"seed {number:>3}: cost {found.cost:9.4f} after {found.evaluations} evaluations "
              f"({found.evaluations_within(0.01)} to within 1%), {wall:.0f} s")
    print(f"seed {chosen[0]} kept, polished from {chosen[1].cost:.4f} to {polished.cost:.4f} "
          f"in {polished.evaluations} evaluations")
    print(f"score {timing[0] * 1e6:.0f} us fresh, {timing[1] * 1e6:.0f} us reused; "
          f"one ngspice run of the amplifier {first.amplifier_seconds:.2f} s")
    for item, found in zip(prepared, figures):
        print(f"{item.scenario.name:<22} " + "  ".join(f"{name} {value:.3f}"
                                                      for name, value in found.items()))
    for end, values in ends.report(winner).items():
        print(f"{end + ' m':<18} {values['m']:8.2f}   arm {values['arm_hz'] / 1e9:6.1f} GHz, "
              f"section {values['cutoff_hz'] / 1e9:5.1f} GHz")
    print(f"wrote {line_file}, the sized devices under {root / 'cells'} and {path}")
    return 0
