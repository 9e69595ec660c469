#------------------------------------------------------------------------------
# sizing.py   Sizing run of rl_amp on the extracted blocks
#------------------------------------------------------------------------------

import dataclasses
import hashlib
import math
import multiprocessing
import pathlib
import pickle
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
    supply_current: float = float("nan")


def feed_resistance():
    """Series resistance of the bench supply feed around the amplifier run."""
    for line in characterise.FEED.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "rfeed":
            return float(words[3])
    raise NetlistError("the bench supply of the amplifier run has no rfeed")


def supply_power(item, held):
    """Quiescent supply power by cell variant, from the amplifier's operating
    point with the held variant and each variant's own cell current."""
    cells = len(characterise.TAP_NODES[0])
    names = [entry.variant["name"] for entry in item.table]
    if held not in names:
        raise ValueError(f"the held variant {held} was not characterised")
    reference = item.table[names.index(held)].bias["current"]
    return [item.scenario.vdd * (item.supply_current
                                 + cells * (entry.bias["current"] - reference))
            for entry in item.table]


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
    current = (scenario.vdd - amplifier.bias.vcc) / feed_resistance()
    return Prepared(scenario, passives, table, drain, ports, seconds, current)


#==============================================================================
# Seeds side by side
#==============================================================================

# The scorer of the running sizing, inherited by each forked seed process
SCORER = {}


def anneal_seed(job):
    seed, plan, variables, start = job
    begin = time.perf_counter()
    result = annealer.search(SCORER["scorer"], variables, start, plan, seed)
    return seed, result, time.perf_counter() - begin


def anneal_seeds(scorer, variables, start, seeds, plan, jobs):
    """Every seed's search, one process a core, in seed order."""
    SCORER["scorer"] = scorer
    work = [(seed, plan, variables, start) for seed in seeds]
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
              seconds, timing, extracted, cell_file, bias_file, power, tolerance):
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
        "anneal_evaluations": result.evaluations - result.polish_evaluations,
        "polish_evaluations": result.polish_evaluations,
        "accepted": result.accepted,
        "start_temperature": float(result.start_temperature),
        "anneal_cost": float(result.annealed),
        "polished_cost": float(result.cost),
        "jobs": options.jobs,
        "wall_s": seconds["anneal"],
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
        seeds[f"seed{number}_within_1pct"] = found.evaluations_within(0.01, result.cost) or -1
        seeds[f"seed{number}_evaluations"] = found.evaluations
        seeds[f"seed{number}_wall_s"] = float(wall)
    values = {name: float(winner[name]) for name in
              ("rg", "rd", "rch", "cg", "cd", "ctg", "ctd", "ca_port", "ca_gate", "ca_back")}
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
        "power": {"place": first.scenario.name,
                  "supply_current_ma": first.supply_current * 1e3,
                  "quiescent_mw": power[winner["variant"]] * 1e3},
        "coil_tolerance": tolerance,
        "figures": corner_figures,
        "passives": {key: (value if isinstance(value, str) else float(value))
                     for key, value in dataclasses.asdict(first.passives).items()},
    }


@dataclasses.dataclass
class Setup:
    """Everything a search scores, built once from the netlists of a run."""
    prepared: list
    amplifiers: list
    parsed: tuple
    ends: object
    drawn: dict
    inputs: dict
    cell_file: pathlib.Path
    bias_file: pathlib.Path
    seconds: float


def variants_of(options, root):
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
    return variants


def set_up(options):
    """Characterise every scored place and build the cascades of the run."""
    root = pathlib.Path(options.root)
    config = pathlib.Path(options.config or root / "signoff" / "resonant_ladder.toml")
    folder = pathlib.Path(options.extracted or root / "build" / "extracted")
    drawn = extracted_netlists(root, config, folder) if options.netlists == "drawn" else {}
    cell_file = pathlib.Path(options.cell) if options.cell else drawn.get(
        "rl_cell", root / "cells" / "rl_cell.spice")
    bias_file = drawn.get(topology.BIAS, root / "cells" / "rl_bias.spice")
    variants = variants_of(options, root)
    inputs = record.fingerprint(root, drawn.values())

    begin = time.perf_counter()
    work = pathlib.Path(options.work)
    prepared = [prepare(scenario, root, drawn, cell_file, bias_file, variants, work)
                for scenario in scenarios(options.corner, options.extremes)]
    seconds = time.perf_counter() - begin
    amplifiers, parsed = build_amplifiers(prepared, root, drawn)
    ends = topology.Ends(prepared[0].table, prepared[0].passives, amplifiers[0].blocks)
    return Setup(prepared, amplifiers, parsed, ends, drawn, inputs, cell_file, bias_file,
                 seconds)


def build_amplifiers(prepared, root, drawn):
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
    return amplifiers, parsed


def run(options):
    """The anneal command: options as cli parses them, with command holding the
    command line that the generated files record."""
    root = pathlib.Path(options.root)
    line_file = (pathlib.Path(options.lines) if options.lines
                 else root / "top" / "rl_lines.spice")
    seconds = {}
    try:
        seeds = options.seeds or [options.seed]
        setup = set_up(options)
        prepared, amplifiers, parsed, ends = (setup.prepared, setup.amplifiers, setup.parsed,
                                              setup.ends)
        drawn, inputs, cell_file, bias_file = (setup.drawn, setup.inputs, setup.cell_file,
                                               setup.bias_file)
        seconds["characterise"] = setup.seconds
        first = prepared[0]
        power = supply_power(first, characterise.VARIANTS[record.read_variant(root)]["name"])
        scorer = cost.Scorer(amplifiers, ends, coil_cases=cost.COIL_CASES, power=power)
        variables = cost.variables_for(first.table)
        start = cost.start_for(first.table)

        begin = time.perf_counter()
        plan = annealer.Search(options.evaluations, options.polish_share)
        runs = anneal_seeds(scorer, variables, start, seeds, plan, options.jobs)
        seconds["anneal"] = time.perf_counter() - begin
        chosen = min(runs, key=lambda item: item[1].cost)
        timing = time_score(scorer, chosen[1].best)

        # Winner on drawn sizes, judged on the full grid at every corner
        best = scorer.design(chosen[1].best)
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
        terms = scorer.judged(winner)
        _, parts = cost.weigh(terms)
        place = scorer.worst_place(scorer.terms(winner))
        tolerance = {"place": prepared[place].scenario.name}
        for (scale, q), found in zip(scorer.coil_cases, scorer.coil_terms(winner, place)):
            case = f"l{scale * 100:.0f}_q{q:.0f}"
            tolerance.update({f"{case}_gain_mean_db": found["gain_mean_db"],
                              f"{case}_ripple_db": found["ripple_db"],
                              f"{case}_delay_variation_ps": found["delay_variation_ps"]})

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
                                            parts, figures, runs, chosen, seconds, timing,
                                            drawn, cell_file, bias_file, power, tolerance))
    except (NetlistError, characterise.CellError, PassiveError, kit.SimulationError,
            topology.TopologyError, cascade.CascadeError, record.RecordError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for number, found, wall in runs:
        print(f"seed {number:>3}: cost {found.cost:9.4f} ({found.annealed:.4f} annealed) after "
              f"{found.evaluations} evaluations "
              f"({found.evaluations_within(0.01, chosen[1].cost)} to within 1% of the best), "
              f"{wall:.0f} s")
    print(f"seed {chosen[0]} kept; all seeds in {seconds['anneal']:.0f} s on {options.jobs} "
          f"processes; quiescent power {power[winner['variant']] * 1e3:.2f} mW at "
          f"{first.scenario.name}")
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


#==============================================================================
# Effort run
#==============================================================================
# Every method scores one frozen cost: the places are characterised once,
# kept in a pickle, and each run is forked from the same scorer.

METHODS = ("present", "adaptive")
NOT_REACHED = "not reached"


def effort_job(job):
    method, evaluations, seed = job
    scorer, variables, start = SCORER["scorer"], SCORER["variables"], SCORER["start"]
    begin = time.perf_counter()
    if method == "present":
        result = annealer.anneal(scorer, variables, start, annealer.Schedule(evaluations), seed)
    else:
        result = annealer.search(scorer, variables, start, annealer.Search(evaluations), seed)
    return method, evaluations, seed, result, time.perf_counter() - begin


def median_count(counts):
    """Median of evaluation counts, a count never reached (None) the largest."""
    if not counts:
        raise ValueError("no counts")
    ordered = sorted(math.inf if count is None else count for count in counts)
    middle = len(ordered) // 2
    value = (ordered[middle] if len(ordered) % 2
             else 0.5 * (ordered[middle - 1] + ordered[middle]))
    return None if math.isinf(value) else value


def frozen_setup(options):
    """The setup of the effort run, from its pickle if that was made from the
    same extracted netlists, else characterised afresh and kept."""
    path = pathlib.Path(options.frozen)
    root = pathlib.Path(options.root)
    config = pathlib.Path(options.config or root / "signoff" / "resonant_ladder.toml")
    folder = pathlib.Path(options.extracted or root / "build" / "extracted")
    drawn = extracted_netlists(root, config, folder) if options.netlists == "drawn" else {}
    key = digest(drawn[name] for name in sorted(drawn))
    if path.is_file():
        with open(path, "rb") as handle:
            kept = pickle.load(handle)
        if kept["extracted_sha256"] != key or kept["places"] != places_of(options):
            raise ValueError(f"{path} was made from other netlists or places; remove it "
                             "to characterise again")
        return kept["setup"], key
    setup = set_up(options)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        pickle.dump({"extracted_sha256": key, "places": places_of(options), "setup": setup},
                    handle)
    return setup, key


def places_of(options):
    return ", ".join(item.name for item in scenarios(options.corner, options.extremes))


def effort_record(options, setup, key, runs, timing):
    best = min(result.cost for _, _, _, result, _ in runs)
    found = min(runs, key=lambda item: item[3].cost)
    target = best + 0.01 * abs(best)
    record_data = {"run": {
        "command": options.command,
        "cost": "present cost, worst of the places term by term, noise included",
        "corners": ", ".join(item.scenario.name for item in setup.prepared),
        "extracted": ", ".join(sorted(setup.drawn)) if setup.drawn else "none",
        "extracted_sha256": key,
        "frozen": relative(options.frozen, options.root),
        "best_known_cost": float(best),
        "best_known_by": f"{found[0]} {found[1]} seed {found[2]}",
        "within_1pct_below": float(target),
        "jobs": options.jobs,
        "characterise_s": setup.seconds,
        "score_us": timing * 1e6,
    }}
    for method, evaluations in dict.fromkeys((item[0], item[1]) for item in runs):
        table = {"evaluations": evaluations}
        counts = []
        for _, _, seed, result, wall in (item for item in runs
                                          if (item[0], item[1]) == (method, evaluations)):
            count = result.evaluations_within(0.01, best)
            counts.append(count)
            table[f"seed{seed}_cost"] = float(result.cost)
            table[f"seed{seed}_within_1pct"] = NOT_REACHED if count is None else count
            table[f"seed{seed}_evaluations"] = result.evaluations
            if method == "adaptive":
                table[f"seed{seed}_annealed_cost"] = float(result.annealed)
                table[f"seed{seed}_polish_evaluations"] = result.polish_evaluations
            table[f"seed{seed}_wall_s"] = float(wall)
        median = median_count(counts)
        table["median_within_1pct"] = NOT_REACHED if median is None else median
        table["median_cost"] = float(np.median([item[3].cost for item in runs
                                                if (item[0], item[1]) == (method, evaluations)]))
        record_data[f"{method}_{evaluations}"] = table
    return record_data


def effort(options):
    """The effort command: each method and seed on one frozen cost, side by side."""
    try:
        jobs = [(method, evaluations, seed) for method, evaluations, seeds in options.runs
                for seed in seeds]
        if not jobs:
            raise ValueError("no runs given")
        setup, key = frozen_setup(options)
        first = setup.prepared[0]
        scorer = cost.Scorer(setup.amplifiers, setup.ends)
        SCORER.update(scorer=scorer, variables=cost.variables_for(first.table),
                      start=cost.start_for(first.table))
        timing, _ = time_score(scorer, SCORER["start"], repeats=20)

        # Longest runs first, so the pool ends together
        order = sorted(jobs, key=lambda job: -job[1])
        if options.jobs <= 1:
            runs = [effort_job(job) for job in order]
        else:
            with multiprocessing.get_context("fork").Pool(options.jobs) as pool:
                runs = pool.map(effort_job, order, chunksize=1)
        runs.sort(key=lambda item: jobs.index(item[:3]))
        out = pathlib.Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / "effort.toml"
        data = effort_record(options, setup, key, runs, timing)
        record.write_record(path, data)
    except (NetlistError, characterise.CellError, PassiveError, kit.SimulationError,
            topology.TopologyError, cascade.CascadeError, record.RecordError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"best known cost {data['run']['best_known_cost']:.4f} "
          f"({data['run']['best_known_by']}), 1% above it {data['run']['within_1pct_below']:.4f}")
    for method, evaluations, seed, result, wall in runs:
        count = result.evaluations_within(0.01, data["run"]["best_known_cost"])
        print(f"{method:<9} {evaluations:>7} seed {seed:>2}: cost {result.cost:9.4f}, "
              f"within 1% after {count if count is not None else NOT_REACHED}, {wall:.0f} s")
    for name, table in data.items():
        if name != "run":
            print(f"{name:<16} median within 1% {table['median_within_1pct']}, "
                  f"median cost {table['median_cost']:.4f}")
    print(f"wrote {path}")
    return 0
