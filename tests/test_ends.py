#------------------------------------------------------------------------------
# test_ends.py   m-derived line ends, closed forms and netlists
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ladder import characterise, cost, kit, netlist, record as records, topology
from ladder.passives import Passives

ROOT = kit.ROOT
RECORD = ROOT / "runs" / "anneal" / "winner_tt.toml"


#==============================================================================
# Closed forms
#==============================================================================

@pytest.mark.parametrize("m", [0.4, 0.6, 0.8])
def test_textbook_half_section_gives_its_m(m):
    # Series-m half section: arm (1 - m^2) / (2m) L into m C / 2
    inductance, capacitance = 300e-12, 120e-15
    arm = 1 / (2 * math.pi * math.sqrt((1 - m * m) / (2 * m) * inductance
                                       * m * capacitance / 2))
    cutoff = topology.section_cutoff(inductance, capacitance)
    assert cutoff == pytest.approx(1 / (math.pi * math.sqrt(inductance * capacitance)))
    assert topology.m_of(cutoff, arm) == pytest.approx(m)


def test_m_from_resonance_both_ways():
    assert topology.m_of(50e9, 62.5e9) == pytest.approx(0.6)
    assert math.isnan(topology.m_of(62.5e9, 50e9))
    assert math.isnan(topology.m_of(50e9, 50e9))


@pytest.mark.parametrize("mim, wire", [(6.5e-15, 2e-15), (80e-15, 0.0), (250e-15, 5e-15)])
def test_arm_coil_resonates_with_its_mim(mim, wire):
    coil = topology.arm_coil(90e9, mim, wire)
    assert topology.arm_resonance(coil, mim, wire) == pytest.approx(90e9, rel=1e-9)
    # The coil's own shunt half counts, so the coil is smaller than with the MIM alone
    assert coil < 1 / ((2 * math.pi * 90e9) ** 2 * (mim + wire))
    assert topology.largest_arm_mim(90e9, wire, coil) == pytest.approx(mim, rel=1e-9)


def test_arm_wire_counts_only_the_arm_node():
    block = netlist.read_subckts(
        ".subckt rl_gterm line arm vgb gnd\n"
        "xca arm gnd cap_cmim w=3u l=3u\n"
        "xwl line gnd cparasitic c=4f\n"
        "xwa arm gnd cparasitic c=2f\n"
        "xwb gnd arm cparasitic c=1f\n"
        ".ends\n")["rl_gterm"]
    passives = Passives(**records.read_record(RECORD)["passives"])
    assert topology.arm_wire(block, passives) == pytest.approx(3e-15 * passives.wire_scale)


#==============================================================================
# Annealer candidates
#==============================================================================

def stand_in_table(c_in, c_out):
    frequency = np.round(np.arange(1, 601) * 0.1e9)
    y = np.zeros((len(frequency), 2, 2), complex)
    y[:, 0, 0] = 2j * np.pi * frequency * c_in
    y[:, 1, 1] = 2j * np.pi * frequency * c_out
    return [characterise.CellTwoPort({"name": "stand_in"}, frequency, y, {})]


@pytest.fixture(scope="module")
def ends():
    passives = Passives(**records.read_record(RECORD)["passives"])
    blocks = {name: netlist.read_cell(ROOT / "cells" / f"{name}.spice", name)
              for name in topology.BLOCKS}
    return topology.Ends(stand_in_table(30e-15, 15e-15), passives, blocks)


def test_every_candidate_has_its_m(ends):
    random = np.random.default_rng(3)
    variables = cost.VARIABLES
    for _ in range(300):
        point = {variable.name: variable.from_unit(random.random()) for variable in variables}
        point["variant"] = 0
        design = ends.fill(cost.complete(point))
        for end, values in ends.report(design).items():
            assert values["m"] == pytest.approx(point[f"m_{end}"], abs=1e-9), end
            assert topology.M_RANGE[0] <= values["m"] <= topology.M_RANGE[1]
        low, high = topology.ARM_MIM_RANGE
        for mim in topology.ARM_LEVELS:
            assert low * (1 - 1e-9) <= design[mim] <= high * (1 + 1e-9), mim


def test_shared_port_mim_keeps_both_port_coils(ends):
    point = dict(cost.START, variant=0, ca_port_level=1.0, m_input=0.8, m_output=0.4)
    design = ends.fill(cost.complete(point))
    coils = [design[coil] for coil, mim, _, _ in topology.END_ARMS.values() if mim == "ca_port"]
    assert min(coils) == pytest.approx(topology.ARM_COIL_LEAST, rel=1e-6)


def test_drawn_grid_is_pulled_back_inside(ends):
    passives = Passives(**records.read_record(RECORD)["passives"])
    point = dict(cost.START, variant=0, m_input=0.4, m_gate_end=0.8,
                 m_drain_back=0.4, m_output=0.8)
    design = ends.fill(cost.complete(point))
    sizes = records.drawn(design, passives)
    # Push every arm a few grid steps out of range, each the wrong way
    for end, (coil, _, _, _) in topology.END_ARMS.items():
        sizes[coil] += (3 if point[f"m_{end}"] == 0.4 else -3) * records.COIL_STEP
    held, winner = records.hold_ends(ends, design, sizes, passives)
    for end, values in ends.report(winner).items():
        assert topology.M_RANGE[0] <= values["m"] <= topology.M_RANGE[1], end

    with pytest.raises(ValueError, match="outside m"):
        records.hold_ends(ends, design, dict(sizes, lgae=sizes["lgae"] * 5), passives, tries=3)


#==============================================================================
# Drawn ends
#==============================================================================

@pytest.fixture(scope="module")
def drawn():
    """Arm resonance and section cutoff of each end, sizes from the netlists.

    The cell port capacitances and arm wire loads are the ones the annealer
    scored, from the record, because a drawn block is scored as extracted.
    """
    record = records.read_record(RECORD)
    passives = Passives(**record["passives"])
    coils = records.read_lines()
    cell = netlist.read_cell(ROOT / "cells" / "rl_cell.spice", "rl_cell")
    ports = {"gate": record["cell"]["c_in"], "drain": record["cell"]["c_out"]}
    sections = {}
    for line, coil, trim in (("gate", "lg", "xctg"), ("drain", "ld", "xctd")):
        tap = ports[line] + passives.mim(*records.device_size(cell.device(trim)))
        tap += topology.coil_shunt(coils[coil])
        sections[line] = 1 / (math.pi * math.sqrt(coils[coil] * tap))

    arms = {}
    for end, (coil, _, block, line) in topology.END_ARMS.items():
        subckt = netlist.read_cell(ROOT / "cells" / f"{block}.spice", block)
        mim = passives.mim(*records.device_size(subckt.device("xca")))
        capacitance = mim + record["ends"][f"{end}_arm_wire"]
        capacitance += 0.5 * topology.coil_shunt(coils[coil])
        arms[end] = (1 / (2 * math.pi * math.sqrt(coils[coil] * capacitance)), sections[line])
    return arms


def test_recorded_cell_is_the_schematic_cell_with_its_wiring(tmp_path):
    record = records.read_record(RECORD)
    variant = characterise.VARIANTS[records.read_variant()]
    assert record["cell"]["variant"] == variant["name"]
    schematic = characterise.characterise(ROOT / "cells" / "rl_cell.spice", "tt", variant, tmp_path)
    for recorded, found in zip((record["cell"]["c_in"], record["cell"]["c_out"]),
                               topology.cell_capacitances(schematic)):
        # Extraction adds some wiring to each port, never takes any away
        assert found * 0.995 < recorded < found + 20e-15


@pytest.mark.parametrize("end", list(topology.END_ARMS))
def test_drawn_end_is_m_derived(drawn, end):
    resonance, cutoff = drawn[end]
    assert resonance > cutoff, f"{end} arm traps at {resonance / 1e9:.1f} GHz, " \
                               f"below the {cutoff / 1e9:.1f} GHz section cutoff"
    m = math.sqrt(1 - (cutoff / resonance) ** 2)
    assert 0.4 <= m <= 0.8, f"{end} m = {m:.3f}"


@pytest.mark.parametrize("end", list(topology.END_ARMS))
def test_recorded_end_matches_the_netlists(drawn, end):
    record = records.read_record(RECORD)["ends"]
    resonance, cutoff = drawn[end]
    assert record[f"{end}_arm_ghz"] == pytest.approx(resonance / 1e9, rel=2e-3)
    assert record[f"{end}_cutoff_ghz"] == pytest.approx(cutoff / 1e9, rel=2e-3)
    assert record[f"{end}_m"] == pytest.approx(math.sqrt(1 - (cutoff / resonance) ** 2),
                                               abs=2e-3)
