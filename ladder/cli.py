#------------------------------------------------------------------------------
# cli.py   Command line of the ladder package
#------------------------------------------------------------------------------

import argparse
import pathlib
import shlex
import sys

import numpy as np

from ladder import characterise, eye_post, kit, prbs, sizing, tables
from ladder.netlist import NetlistError


#==============================================================================
# Commands
#==============================================================================

def cells(options):
    """Characterise the chosen cell variants and print their figures at 1 GHz."""
    variants = characterise.VARIANTS
    if options.variant:
        known = {variant["name"]: variant for variant in characterise.VARIANTS}
        unknown = [name for name in options.variant if name not in known]
        if unknown:
            print(f"error: unknown variant {', '.join(unknown)}", file=sys.stderr)
            return 2
        variants = [known[name] for name in options.variant]
    try:
        table = characterise.characterise_table(options.cell, options.corner, options.work,
                                                variants)
    except (NetlistError, characterise.CellError, kit.SimulationError) as error:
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


def device_tables(options):
    return tables.run(options.corner, options.out, options.work)


def stimulus(options):
    prbs.write_source(options.output)
    return 0


def eye_figures(options):
    return eye_post.post()


#==============================================================================
# Parsers
#==============================================================================

def add_anneal(commands):
    description = ("Anneal rl_amp on the cascade and write its sized values into "
                   "rl_lines.spice and the block netlists.")
    parser = commands.add_parser("anneal", help=description, description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--evaluations", type=int, default=150000)
    parser.add_argument("--out", default="runs/anneal")
    parser.add_argument("--root", default=str(kit.ROOT),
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
    parser.add_argument("--work", default=str(kit.ROOT / "build" / "anneal"))
    parser.add_argument("--variant", action="append",
                        help="cell variant to choose from (default: every variant)")
    parser.set_defaults(handler=sizing.run)


def add_cells(commands):
    description = "Characterise the rl_cell variants at one corner."
    parser = commands.add_parser("cells", help=description, description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(kit.ROOT / "cells" / "rl_cell.spice"))
    parser.add_argument("--work", default=str(kit.ROOT / "build" / "cells"))
    parser.add_argument("--variant", action="append",
                        help="variant name (default: every variant)")
    parser.set_defaults(handler=cells)


def add_tables(commands):
    description = "Characterise npn13G2 against collector current for Nx 1 to 8."
    parser = commands.add_parser("tables", help=description, description=description)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="runs/tables")
    parser.add_argument("--work", default="build/tables")
    parser.set_defaults(handler=device_tables)


def add_prbs(commands):
    description = "Write the PRBS7 source of the eye testbench."
    parser = commands.add_parser("prbs", help=description, description=description)
    parser.add_argument("output", type=pathlib.Path)
    parser.set_defaults(handler=stimulus)


def add_eye_post(commands):
    description = "Print the eye height and width of the eye testbench run in $SIGNOFF_DIR."
    parser = commands.add_parser("eye-post", help=description, description=description)
    parser.set_defaults(handler=eye_figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python3 -m ladder",
        description="Sizing flow, device tables and bench helpers of resonant-ladder.")
    commands = parser.add_subparsers(title="commands", metavar="COMMAND", required=True)
    for add in (add_anneal, add_cells, add_tables, add_prbs, add_eye_post):
        add(commands)
    options = parser.parse_args(argv)

    # The anneal run writes its own command line into the files it generates
    options.command = "python3 -m ladder " + shlex.join(argv)
    return options.handler(options)
