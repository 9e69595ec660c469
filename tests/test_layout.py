#------------------------------------------------------------------------------
# test_layout.py   Drawn sizes of the core blocks against the winner record
#------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
import tomllib

import gdstk
import pytest

from ladder import kit, lines

ROOT = kit.ROOT
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "core.py"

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
    return lines.read_record(RECORD)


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
        "rl_dterm": ([um(drawn["cd_side"]), um(drawn["ca_back_side"])]
                     + [core.DECOUPLING_SIDE] * 8 + [core.DIRECT_SIDE] * 4,
                     [um(drawn["rd_width"]), core.DAMPING_WIDTH]),
        "rl_dcblock": ([um(drawn["ca_port_side"])] + [core.DECOUPLING_SIDE] * 8, []),
    }


@pytest.mark.parametrize("block", core.BLOCKS)
def test_drawn_sizes_equal_the_record(record, drawn, block):
    sides, widths = expected(record)[block]
    assert mim_sides(drawn[block]) == pytest.approx(sorted(sides), abs=TOLERANCE)
    assert rppd_widths(drawn[block]) == pytest.approx(sorted(widths), abs=TOLERANCE)


def test_one_kit_npn_an_emitter(record, drawn):
    names = [reference.cell.name for reference in drawn["rl_cell"].references]
    assert names == ["npn13G2"] * (2 * record["cell"]["nx"])


@pytest.mark.parametrize("block", core.BLOCKS)
def test_rppd_drawn_at_the_recorded_length(record, drawn, block):
    length = um(record["cell"]["rppd_length"])
    for _, height in boxes(drawn[block], POLYRES):
        assert height == pytest.approx(length, abs=TOLERANCE)


def test_a_changed_record_moves_the_drawing(record, tmp_path):
    changed = dict(record)
    changed["drawn"] = dict(record["drawn"], ctg_side=9.0e-6, rg_width=6.0e-6)
    path = tmp_path / "winner.toml"
    lines.write_record(path, changed)
    cells = core.draw(core.sizes_from_record(path), ["rl_cell", "rl_gterm"])
    assert any(abs(side - 9.0) < TOLERANCE for side in mim_sides(cells["rl_cell"]))
    assert rppd_widths(cells["rl_gterm"]) == pytest.approx([6.0], abs=TOLERANCE)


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
    with pytest.raises(lines.RecordError, match="no winner record"):
        core.sizes_from_record(tmp_path / "winner_tt.toml")


def test_garbled_record_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        tomllib.loads((CASES / "layout_record_garbled.toml").read_text())
    with pytest.raises(lines.RecordError, match="unreadable"):
        core.sizes_from_record(CASES / "layout_record_garbled.toml")


@pytest.mark.parametrize("change", [{"ctd_side": "6.69 um"}, {"cd_side": -5e-5},
                                    {"rd_width": 3.83}, {"ca_gate_side": None}])
def test_bad_size_in_record_fails(record, tmp_path, change):
    broken = dict(record)
    broken["drawn"] = {key: value for key, value in record["drawn"].items()
                       if change.get(key, 0) is not None}
    broken["drawn"].update({key: value for key, value in change.items() if value is not None})
    path = tmp_path / "winner.toml"
    lines.write_record(path, broken)
    with pytest.raises(lines.RecordError, match="not a size in metres"):
        core.sizes_from_record(path)


def test_command_stops_on_a_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "none.toml"),
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no winner record" in result.stderr
    assert not list(tmp_path.glob("*.gds"))
