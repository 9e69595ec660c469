#------------------------------------------------------------------------------
# test_layout.py   Drawn sizes of the core blocks against the winner record
#------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
import tomllib

import gdstk
import pytest

from ladder import kit, netlist, record as records

ROOT = kit.ROOT
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "core.py"
BIAS = ROOT / "cells" / "rl_bias.spice"

ACTIV = (1, 0)
GATPOLY = (5, 0)
RES = (24, 0)
MIM = (36, 0)
POLYRES = (128, 0)

# Half the drawn grid
TOLERANCE = 0.0025


def load_core():
    spec = importlib.util.spec_from_file_location("core", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load_core()


@pytest.fixture(scope="module")
def record():
    return records.read_record(RECORD)


@pytest.fixture(scope="module")
def drawn():
    return core.draw(core.sizes_from_record(RECORD))


def boxes(cell, layer):
    number, datatype = layer
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x1 - x0, y1 - y0))
    return found


def mim_sides(cell):
    sides = []
    for width, height in boxes(cell, MIM):
        assert width == pytest.approx(height, abs=TOLERANCE), f"{cell.name}: MIM not square"
        sides.append(width)
    return sorted(sides)


def rppd_widths(cell):
    return sorted(width for width, _ in boxes(cell, POLYRES))


def rounded(sizes):
    return sorted((round(width, 3), round(length, 3)) for width, length in sizes)


def um(value):
    return value * 1e6


#==============================================================================
# Sizes against the record
#==============================================================================

def expected(record):
    drawn, cell = record["drawn"], record["cell"]
    return {
        "rl_cell": ([um(drawn["ctg_side"]), um(drawn["ctd_side"]), 25.0],
                    [um(cell["re_width"]), 1.0]),
        "rl_gterm": ([um(drawn["ca_gate_side"])], [um(drawn["rg_width"])]),
        "rl_dterm": ([um(drawn["cd_side"]), um(drawn["ca_back_side"])],
                     [um(drawn["rd_width"]), core.DAMPING_WIDTH]
                     + [um(drawn["rch_width"])] * core.CHOKE_UNITS),
        "rl_dcblock": ([um(drawn["ca_port_side"])] + [core.DECOUPLING_SIDE] * 8, []),
    }


@pytest.mark.parametrize("block", [name for name in core.BLOCKS if name != "rl_bias"])
def test_drawn_sizes_equal_the_record(record, drawn, block):
    sides, widths = expected(record)[block]
    assert mim_sides(drawn[block]) == pytest.approx(sorted(sides), abs=TOLERANCE)
    assert rppd_widths(drawn[block]) == pytest.approx(sorted(widths), abs=TOLERANCE)


def test_one_kit_npn_an_emitter(record, drawn):
    names = [reference.cell.name for reference in drawn["rl_cell"].references]
    assert names == ["npn13G2"] * (2 * record["cell"]["nx"])


@pytest.mark.parametrize("block", [name for name in core.BLOCKS if name != "rl_bias"])
def test_rppd_drawn_at_the_recorded_length(record, drawn, block):
    length = um(record["cell"]["rppd_length"])
    for _, height in boxes(drawn[block], POLYRES):
        assert height == pytest.approx(length, abs=TOLERANCE)


#==============================================================================
# rl_bias against its netlist
#==============================================================================

@pytest.fixture(scope="module")
def bias():
    return netlist.read_cell(BIAS, "rl_bias")


def netlist_sizes(bias, model):
    return [(um(device.params["w"]), um(device.params["l"]))
            for device in bias.devices.values() if device.model == model]


def test_bias_mims_equal_the_netlist_and_the_record(record, drawn, bias):
    cg = [device for name, device in bias.devices.items() if name.startswith("xcg")]
    assert len(cg) == record["drawn"]["cg_units"]
    sides = [width for width, length in netlist_sizes(bias, "cap_cmim")]
    assert mim_sides(drawn["rl_bias"]) == pytest.approx(sorted(sides), abs=TOLERANCE)
    for device in cg:
        assert um(device.params["w"]) == pytest.approx(um(record["drawn"]["cg_side"]),
                                                       abs=TOLERANCE)


def test_bias_resistors_equal_the_netlist(drawn, bias):
    silicided = boxes(drawn["rl_bias"], RES)
    poly = [size for size in boxes(drawn["rl_bias"], POLYRES) if size not in silicided]
    assert rounded(silicided) == rounded(netlist_sizes(bias, "rsil"))
    assert rounded(poly) == rounded(netlist_sizes(bias, "rppd"))


def test_bias_fingers_equal_the_netlist(drawn, bias):
    layers = [drawn["rl_bias"].get_polygons(layer=layer, datatype=datatype)
              for layer, datatype in (ACTIV, GATPOLY)]
    channels = gdstk.boolean(*layers, "and")
    found = []
    for polygon in channels:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((y1 - y0, x1 - x0))
    expected = []
    for device in bias.devices.values():
        if device.model.startswith("sg13_hv_"):
            fingers = int(device.params.get("ng", 1))
            expected += [(um(device.params["w"]) / fingers, um(device.params["l"]))] * (
                fingers * int(device.params.get("m", 1)))
    # A dummy at each end of the xmp1 and xmp2 array
    expected += [(10.0, 0.5)] * 2
    assert rounded(found) == rounded(expected)


def test_dterm_fingers_equal_the_netlist(drawn):
    dterm = netlist.read_cell(ROOT / "cells" / "rl_dterm.spice", "rl_dterm")
    layers = [drawn["rl_dterm"].get_polygons(layer=layer, datatype=datatype)
              for layer, datatype in (ACTIV, GATPOLY)]
    found = []
    for polygon in gdstk.boolean(*layers, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((y1 - y0, x1 - x0))
    expected = []
    for device in dterm.devices.values():
        if device.model.startswith("sg13_hv_"):
            expected += [(um(device.params["w"]), um(device.params["l"]))] * int(
                device.params.get("m", 1))
    assert expected
    assert rounded(found) == rounded(expected)


def test_mim_area_counts_every_copy():
    small, large = gdstk.Cell("rl_gterm"), gdstk.Cell("rl_dcblock")
    core.mim(small, 0, 0, 10.0)
    core.mim(large, 0, 0, 20.0)
    core.mim(large, 30.0, 0, 5.0)
    areas = core.mim_areas({"rl_gterm": small, "rl_dcblock": large})
    assert areas == pytest.approx({"rl_gterm": 100.0, "rl_dcblock": 425.0})
    # No total until every block is drawn
    assert not any(line.startswith("rl_amp") for line in core.mim_report(areas))
    every = {name: 0.0 for name in core.COPIES}
    every.update(rl_gterm=100.0, rl_dcblock=425.0)
    total = core.mim_report(every)[-1].split()
    assert total[0] == "rl_amp" and total[-1] == "950"
    every.update(rl_gterm=425.0, rl_dcblock=100.0)
    assert core.mim_report(every)[-1].split()[-1] == "625"
    with pytest.raises(core.LayoutError, match="rl_other"):
        core.mim_report({"rl_other": 1.0})


def test_a_changed_record_moves_the_drawing(record, tmp_path):
    changed = dict(record)
    changed["drawn"] = dict(record["drawn"], ctg_side=9.0e-6, rg_width=6.0e-6, cg_units=2,
                            cg_side=72.0e-6)
    path = tmp_path / "winner.toml"
    records.write_record(path, changed)
    blocks = core.draw(core.sizes_from_record(path), ["rl_cell", "rl_gterm", "rl_bias"])
    assert any(abs(side - 9.0) < TOLERANCE for side in mim_sides(blocks["rl_cell"]))
    assert rppd_widths(blocks["rl_gterm"]) == pytest.approx([6.0], abs=TOLERANCE)
    assert [side for side in mim_sides(blocks["rl_bias"]) if side > 70] == pytest.approx(
        [72.0, 72.0], abs=TOLERANCE)


def test_each_block_is_its_own_top_cell(drawn, tmp_path):
    paths = core.write(drawn, tmp_path)
    assert sorted(path.name for path in paths) == sorted(f"{b}.gds" for b in core.BLOCKS)
    for block in core.BLOCKS:
        library = gdstk.read_gds(str(tmp_path / f"{block}.gds"))
        assert [cell.name for cell in library.top_level()] == [block]


#==============================================================================
# Missing and garbled records
#==============================================================================

def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no winner record"):
        core.sizes_from_record(tmp_path / "winner_tt.toml")


def test_garbled_record_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        tomllib.loads((CASES / "layout_record_garbled.toml").read_text())
    with pytest.raises(records.RecordError, match="unreadable"):
        core.sizes_from_record(CASES / "layout_record_garbled.toml")


@pytest.mark.parametrize("change", [{"ctd_side": "6.69 um"}, {"cd_side": -5e-5},
                                    {"rd_width": 3.83}, {"ca_gate_side": None},
                                    {"cg_side": None}])
def test_bad_size_in_record_fails(record, tmp_path, change):
    broken = dict(record)
    broken["drawn"] = {key: value for key, value in record["drawn"].items()
                       if change.get(key, 0) is not None}
    broken["drawn"].update({key: value for key, value in change.items() if value is not None})
    path = tmp_path / "winner.toml"
    records.write_record(path, broken)
    with pytest.raises(records.RecordError, match="not a size in metres"):
        core.sizes_from_record(path)


@pytest.mark.parametrize("units", [0, 2.0, "3", None])
def test_bad_cg_count_in_record_fails(record, tmp_path, units):
    broken = dict(record)
    broken["drawn"] = {key: value for key, value in record["drawn"].items() if key != "cg_units"}
    if units is not None:
        broken["drawn"]["cg_units"] = units
    path = tmp_path / "winner.toml"
    records.write_record(path, broken)
    with pytest.raises(records.RecordError, match="not a MIM count"):
        core.sizes_from_record(path)


def test_command_stops_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "none.toml"),
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no winner record" in result.stderr
    assert not list(tmp_path.glob("*.gds"))
