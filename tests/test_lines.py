#------------------------------------------------------------------------------
# test_lines.py   Netlist writer of the sized values
#------------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from ladder import characterise, kit, netlist, record as records, topology

ROOT = kit.ROOT
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"
BLOCKS = ["rl_cell", "rl_bias", "rl_gterm", "rl_dterm", "rl_dcblock"]


@pytest.fixture
def tree(tmp_path):
    """A copy of top/ and cells/ to write into."""
    for folder in ("top", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def record_sizes():
    record = records.read_record(RECORD)
    sizes = {**record["drawn"], **{name: record["values"][name] for name in topology.LINE_COILS}}
    variant = next(variant for variant in characterise.VARIANTS
                   if variant["name"] == record["cell"]["variant"])
    return sizes, variant


def texts(root):
    return {block: (root / "cells" / f"{block}.spice").read_bytes() for block in BLOCKS}


def instance_name(line):
    words = line.split()
    return words[0].lower() if words else ""


#==============================================================================
# Parameter edits
#==============================================================================

@pytest.mark.parametrize("value, expected", [
    ("4u", "xrg   line vgb  gnd  rppd     w=4u    l=0.5u  b=0\n"),
    ("10.25u", "xrg   line vgb  gnd  rppd     w=10.25u l=0.5u  b=0\n"),
])
def test_parameter_keeps_later_columns(value, expected):
    line = "xrg   line vgb  gnd  rppd     w=4.37u l=0.5u  b=0\n"
    assert records.set_parameter(line, "w", value, "case") == expected


def test_parameter_at_line_end_and_in_its_own_case():
    line = "xq1   mid  b    e    gnd  npn13G2  Nx=4\r\n"
    assert records.set_parameter(line, "nx", "6", "case") == line.replace("Nx=4", "Nx=6")


@pytest.mark.parametrize("line, message", [
    ("xca   arm  gnd       cap_cmim w=2u\n", "no l="),
    ("xca   arm  gnd       cap_cmim w=2u l=2u l=3u\n", "more than one l="),
])
def test_parameter_refuses_a_garbled_line(line, message):
    with pytest.raises(records.RecordError, match=message):
        records.set_parameter(line, "l", "4u", "case")


#==============================================================================
# Whole netlists
#==============================================================================

def test_writer_changes_only_the_sized_lines(tree):
    sizes, variant = record_sizes()
    before = texts(tree)
    changed = dict(sizes, ctg_side=12.34e-6, ca_port_side=3.5e-6, rg_width=6.02e-6,
                   cd_side=40.1e-6, cg_units=3, cg_side=75.5e-6)
    other = next(entry for entry in characterise.VARIANTS if entry["name"] != variant["name"])
    records.write_netlists(changed, other, tree)
    after = texts(tree)

    sized = {instance for block, instance, _, _ in records.SIZED_DEVICES}
    sized |= {"xq1", "xq2", "xre", "xcg1", "xcg2", "xcg3"}
    for block in BLOCKS:
        old = before[block].decode().splitlines(keepends=True)
        new = after[block].decode().splitlines(keepends=True)
        assert [line for line in old if instance_name(line) not in sized] == \
               [line for line in new if instance_name(line) not in sized], block

    cell = netlist.read_cell(tree / "cells" / "rl_cell.spice", "rl_cell")
    assert cell.device("xctg").params["w"] == pytest.approx(12.34e-6)
    assert cell.device("xq2").params["nx"] == other["nx"]
    assert cell.device("xre").params["w"] == pytest.approx(other["re_width"] * 1e-6)
    assert records.read_cg(tree) == [pytest.approx((75.5e-6, 75.5e-6))] * 3
    gterm = netlist.read_cell(tree / "cells" / "rl_gterm.spice", "rl_gterm")
    assert gterm.device("xrg").params["w"] == pytest.approx(6.02e-6)
    assert gterm.device("xrg").params["l"] == pytest.approx(0.5e-6)

    # Writing the same values again changes nothing, and fewer CG units shrink the run
    records.write_netlists(changed, other, tree)
    assert texts(tree) == after
    records.write_netlists(dict(changed, cg_units=1), other, tree)
    assert records.read_cg(tree) == [pytest.approx((75.5e-6, 75.5e-6))]


def test_writer_keeps_line_endings(tree):
    path = tree / "cells" / "rl_gterm.spice"
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))
    sizes, variant = record_sizes()
    records.write_netlists(dict(sizes, rg_width=7.5e-6), variant, tree)
    text = path.read_bytes()
    assert b"w=7.5u" in text
    assert text.count(b"\r\n") == text.count(b"\n")


def hide_xca(text):
    return text.replace("\nxca ", "\n* xca ", 1)


def repeat_xrd(text):
    line = next(line for line in text.splitlines(keepends=True) if line.startswith("xrd "))
    return text.replace(line, line + line, 1)


def split_cg(text):
    line = next(line for line in text.splitlines(keepends=True) if line.startswith("xcg1 "))
    # A second unit after a gap, so the run is split whatever the unit count
    return text.replace(line, line + "* gap\n" + line.replace("xcg1 ", "xcg2 ", 1), 1)


def rename_width(text):
    line = next(line for line in text.splitlines(keepends=True) if line.startswith("xca "))
    return text.replace(line, line.replace("w=", "width=", 1), 1)


@pytest.mark.parametrize("block, garble, message", [
    ("rl_gterm", hide_xca, "0 instances named xca"),
    ("rl_dterm", repeat_xrd, "2 instances named xrd"),
    ("rl_bias", split_cg, "not on adjacent lines"),
    ("rl_dcblock", rename_width, "no w="),
])
def test_writer_refuses_a_broken_netlist_and_writes_nothing(tree, block, garble, message):
    path = tree / "cells" / f"{block}.spice"
    path.write_text(garble(path.read_text()))
    before = texts(tree)
    sizes, variant = record_sizes()
    with pytest.raises(records.RecordError, match=message):
        records.write_netlists(dict(sizes, ctg_side=20e-6, rg_width=9e-6), variant, tree)
    assert texts(tree) == before


def test_missing_netlist_fails(tree):
    (tree / "cells" / "rl_dterm.spice").unlink()
    sizes, variant = record_sizes()
    with pytest.raises(records.RecordError, match="no such netlist"):
        records.write_netlists(sizes, variant, tree)


#==============================================================================
# Annealer as the one writer
#==============================================================================

def test_annealer_writes_every_value_it_chooses(tree):
    out = tree / "runs"
    result = subprocess.run(
        [sys.executable, "-m", "ladder", "anneal", "--corner", "tt", "--seed", "3",
         "--evaluations", "400", "--variant", "nx4_re16p0", "--root", str(tree),
         "--netlists", "schematic", "--out", str(out), "--work", str(tree / "work")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    record = records.read_record(out / "winner_tt.toml")
    assert "--evaluations 400" in (tree / "top" / "rl_lines.spice").read_text()

    sizes = {**record["drawn"], **{name: record["values"][name] for name in topology.LINE_COILS}}
    variant = next(entry for entry in characterise.VARIANTS
                   if entry["name"] == record["cell"]["variant"])
    records.check_netlists(sizes, variant, tree)
    for end in topology.END_ARMS:
        assert 0.4 <= record["ends"][f"{end}_m"] <= 0.8, end
    assert record["run"]["extracted"] == "none"


def test_annealer_refuses_a_drawn_block_without_its_extraction(tree):
    (tree / "signoff").mkdir()
    (tree / "signoff" / "resonant_ladder.toml").write_text(
        '[library]\ncells = ["rl_cell", "rl_dcblock"]\nschematic = "cells/{cell}.spice"\n'
        '[[cell]]\nname = "rl_dcblock"\nlayout = "build/gds/rl_dcblock.gds"\n')
    before = texts(tree)
    result = subprocess.run(
        [sys.executable, "-m", "ladder", "anneal", "--evaluations", "100", "--root", str(tree),
         "--out", str(tree / "runs"), "--work", str(tree / "work")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "rl_dcblock is drawn" in result.stderr and "missing" in result.stderr
    assert texts(tree) == before
    assert not (tree / "runs").exists()


def test_fingerprint_ignores_the_written_sizes_only(tree):
    before = records.fingerprint(tree)
    sizes, variant = record_sizes()
    records.write_netlists(dict(sizes, ca_gate_side=9.99e-6, rd_width=5.55e-6), variant, tree)
    assert records.fingerprint(tree) == before

    path = tree / "cells" / "rl_dcblock.spice"
    path.write_text(path.read_text().replace(".ends", "xwx   b    gnd  cparasitic c=1f\n.ends"))
    assert records.fingerprint(tree) != before


def test_fingerprint_of_the_bias_is_its_drain_path(tree):
    before = records.fingerprint(tree)
    path = tree / "cells" / "rl_bias.spice"
    text = path.read_text()
    path.write_text(text.replace(".ends", "xrx9  vcas gnd  gnd  rppd  w=1u  l=0.5u  b=0\n.ends"))
    assert records.fingerprint(tree) == before

    drain = next(line for line in text.splitlines() if "drn" in line.split()[1:3])
    path.write_text(text.replace(drain, drain + " m=2"))
    assert records.fingerprint(tree) != before
