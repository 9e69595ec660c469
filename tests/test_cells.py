#------------------------------------------------------------------------------
# test_cells.py   Netlist reader, kit passives and cell two-ports
#------------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from ladder import characterise, kit, netlist
from ladder.passives import PassiveError, measure_passives

ROOT = kit.ROOT
CASES = ROOT / "tests" / "cases"
CELL = ROOT / "cells" / "rl_cell.spice"
GARBLED = CASES / "garbled_cell.spice"


def command(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


#==============================================================================
# Netlist reader
#==============================================================================

@pytest.mark.parametrize("text, value", [
    ("91.3u", 91.3e-6), ("4f", 4e-15), ("1.5meg", 1.5e6), ("230f", 230e-15),
    ("0.5u", 0.5e-6), ("12", 12.0), ("2.5e-3", 2.5e-3), ("10pF", 10e-12)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "4x", "1.2.3", "{lpi}"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        netlist.spice_number(text)


def test_garbled_cell_stops_with_its_line():
    with pytest.raises(netlist.NetlistError, match=r"garbled_cell.spice line 14: parameter Nx"):
        netlist.read_cell(GARBLED, "rl_cell")


@pytest.mark.parametrize("text, message", [
    (".subckt rl_cell b c vcas gnd\nxq1 mid b e gnd npn13G2 Nx=4\n", "no .ends"),
    (".subckt rl_cell b c vcas gnd\nxq1 mid b e npn13G2 Nx=4\n.ends\n", "takes 4 nodes"),
    (".subckt rl_cell b c vcas gnd\nxq1 mid b e gnd npn13G9 Nx=4\n.ends\n", "unknown device"),
    (".subckt rl_cell b c vcas gnd\nq1 mid b e npnmodel\n.ends\n", "cannot read"),
    (".subckt rl_cell b c vcas gnd\nxre e gnd gnd rppd w=16q l=0.5u\n.ends\n", "not a number"),
])
def test_reader_refuses_broken_lines(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_subckts(text, "case")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.read_cell(tmp_path / "absent.spice", "rl_cell")


def test_variant_edits_copy_only():
    text = CELL.read_text()
    variant = {"name": "nx6_re13p0", "nx": 6, "re_width": 13.0}
    edited, _ = characterise.variant_netlist(text, variant)
    cell = netlist.read_subckts(edited)["rl_cell"]
    assert cell.device("xq1").params["nx"] == 6
    assert cell.device("xq2").params["nx"] == 6
    assert cell.device("xre").params["w"] == pytest.approx(13e-6)
    assert "xctg" not in cell.devices and "xctd" not in cell.devices
    assert cell.device("xcb").params["w"] == pytest.approx(25e-6)
    assert CELL.read_text() == text


def test_cli_refuses_garbled_cell(tmp_path):
    result = command("ladder", "cells", "--cell", str(GARBLED), "--work", str(tmp_path))
    assert result.returncode != 0
    assert "error:" in result.stderr and "garbled_cell.spice" in result.stderr
    assert "Nx" in result.stderr


def test_anneal_cli_refuses_garbled_cell(tmp_path):
    for folder in ("top", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    before = {path: path.read_bytes() for path in (tmp_path / "cells").iterdir()}
    result = command("ladder", "anneal", "--cell", str(GARBLED), "--evaluations", "100",
                     "--root", str(tmp_path), "--netlists", "schematic",
                     "--out", str(tmp_path / "runs"), "--lines", str(tmp_path / "lines.spice"),
                     "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    assert "garbled_cell.spice" in result.stderr
    assert not (tmp_path / "lines.spice").exists()
    assert not (tmp_path / "runs").exists()
    assert {path: path.read_bytes() for path in (tmp_path / "cells").iterdir()} == before


#==============================================================================
# Kit passives and cell two-ports in ngspice
#==============================================================================

@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    return measure_passives("tt", tmp_path_factory.mktemp("passives"))


def test_passives_follow_the_cards(passives):
    # 260 ohm/sq times l / (w + 12 nm) plus 70 ohm um / w
    assert passives.rppd(4e-6, 0.5e-6) == pytest.approx(49.90, abs=0.02)
    assert passives.rppd(45e-6, 0.5e-6) == pytest.approx(4.444, abs=0.005)
    assert passives.rppd_width(passives.rppd(5.3e-6, 0.5e-6), 0.5e-6) == pytest.approx(5.3e-6)
    # 1.5 fF/um2 plus 40 aF/um of perimeter, 55 mohm in series
    assert passives.mim(10e-6) == pytest.approx(151.6e-15, rel=1e-3)
    assert passives.mim_side(passives.mim(51.5e-6)) == pytest.approx(51.5e-6)
    assert passives.mim_series == pytest.approx(0.055)
    assert passives.wire_scale == pytest.approx(1.0)
    with pytest.raises(PassiveError, match="length"):
        passives.rppd(4e-6, 2e-6)


def test_cell_two_port_at_operating_point(tmp_path):
    variant = next(v for v in characterise.VARIANTS if v["nx"] == 4 and v["re_width"] == 16.0)
    entry = characterise.characterise(CELL, "tt", variant, tmp_path)
    assert entry.bias["current"] == pytest.approx(2.9e-3, rel=0.01)
    assert entry.bias["mid"] == pytest.approx(entry.bias["drain"] - 0.95, abs=0.02)

    frequency, y = entry.frequency, entry.y
    one = int(np.argmin(np.abs(frequency - 1e9)))
    omega = 2 * np.pi * frequency[one]
    # Forward transconductance into the collector, 1 / (1/gm + RE + re)
    assert 0.028 < y[one, 1, 0].real < 0.036
    assert abs(y[one, 0, 1]) < 0.01 * abs(y[one, 1, 0])
    # Base and collector capacitance with the wire loads
    assert 20e-15 < y[one, 0, 0].imag / omega < 45e-15
    assert 10e-15 < y[one, 1, 1].imag / omega < 30e-15

    # A smooth phase: an ill-conditioned fixture shows up as noise here
    phase = np.unwrap(np.angle(y[:200, 0, 0]))
    assert np.median(np.abs(np.diff(phase, 2))) < 1e-4


def test_open_collector_cell_stops_extraction(tmp_path):
    variant = characterise.VARIANTS[0]
    with pytest.raises(characterise.CellError, match="bias search failed"):
        characterise.characterise(CASES / "anneal_cell_open_collector.spice", "tt", variant,
                                  tmp_path)
