#------------------------------------------------------------------------------
# sizing.py   Sizing run of rl_amp on the extracted blocks
#------------------------------------------------------------------------------

import dataclasses
import hashlib
import pathlib
import sys
import time
import tomllib

import numpy as np

from ladder import annealer, cascade, characterise, cost, kit, record, topology
from ladder.netlist import NetlistError
from ladder.passives import RPPD_LENGTH, PassiveError, measure_passives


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
# Sizing run
#==============================================================================

def time_score(scorer, design, repeats=300):
    """Seconds of one score, with every end network recomputed and with none."""
    amplifier = scorer.amplifier
    fresh = []
    for _ in range(repeats):
        amplifier.forget()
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


def record_of(options, command, passives, table, winner, sizes, ends, terms, parts, figures,
              result, seconds, timing, extracted, cell_file, drain, bias_file):
    entry = table[winner["variant"]]
    variant = entry.variant
    bias = entry.bias
    run = {
        "command": command,
        "corner": options.corner,
        "seed": options.seed,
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
        "cell_netlist": relative(cell_file, options.root),
        "bias_netlist": relative(bias_file, options.root),
        "extracted": ", ".join(sorted(extracted)) if extracted else "none",
        "extracted_sha256": digest(extracted[name] for name in sorted(extracted)),
    }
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
        if options.corner not in kit.corners():
            raise characterise.CellError(f"no corner {options.corner} in the limits file")
        work = pathlib.Path(options.work) / options.corner
        begin = time.perf_counter()
        known = {variant["name"]: variant for variant in characterise.VARIANTS}
        unknown = [name for name in options.variant or [] if name not in known]
        if unknown:
            raise ValueError(f"unknown cell variant {', '.join(unknown)}")
        variants = ([known[name] for name in options.variant] if options.variant
                    else characterise.VARIANTS)
        inputs = record.fingerprint(root, drawn.values())
        passives = measure_passives(options.corner, work)
        seconds["passives"] = time.perf_counter() - begin
        begin = time.perf_counter()
        table = characterise.characterise_table(cell_file, options.corner, work, variants)
        seconds["cells"] = time.perf_counter() - begin
        bias_file = drawn.get(topology.BIAS, root / "cells" / "rl_bias.spice")
        drain = characterise.characterise_path(bias_file, options.corner, work)

        amplifier = cascade.Amplifier(passives, table, cost.anneal_frequencies(), root, drawn,
                                      path=drain)
        ends = topology.Ends(table, passives, amplifier.blocks)
        scorer = cost.Scorer(amplifier, ends)
        begin = time.perf_counter()
        result = annealer.anneal(scorer, cost.variables_for(table), cost.start_for(table),
                                 annealer.Schedule(options.evaluations), options.seed)
        seconds["anneal"] = time.perf_counter() - begin
        timing = time_score(scorer, result.best)

        # Winner on drawn sizes, judged on the full grid
        best = scorer.design(result.best)
        sizes, winner = record.hold_ends(ends, best, record.drawn(best, passives), passives)
        full = cascade.Amplifier(passives, table, table[0].frequency,
                                 parsed=(amplifier.top, amplifier.blocks), path=drain)
        s = full.s_parameters(winner)
        terms = cost.cost_terms(full.frequency, s)
        _, parts = cost.weigh(cost.cost_terms(amplifier.frequency,
                                              amplifier.s_parameters(winner)))
        figures = cascade.figures(full.frequency, s, cost.BAND)

        # An edit made during the run would leave a winner for other netlists
        changed = [name for name, text in record.fingerprint(root, drawn.values()).items()
                   if text != inputs[name]]
        if changed:
            raise record.RecordError(f"{', '.join(changed)} changed during the run, "
                                     "so nothing was written; run it again")

        out = pathlib.Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        record.write_lines(line_file, sizes, options.command)
        record.write_netlists(sizes, table[winner["variant"]].variant, root)
        path = out / f"winner_{options.corner}.toml"
        record.write_record(path, record_of(options, options.command, passives, table, winner,
                                            sizes, ends, terms, parts, figures, result, seconds,
                                            timing, drawn, cell_file, drain, bias_file))
    except (NetlistError, characterise.CellError, PassiveError, kit.SimulationError,
            topology.TopologyError, cascade.CascadeError, record.RecordError,
            ValueError) as error:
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
