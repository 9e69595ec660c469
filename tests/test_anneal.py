#------------------------------------------------------------------------------
# test_anneal.py   Annealer, schedule and cost terms
#------------------------------------------------------------------------------

import numpy as np
import pytest

from ladder import annealer, cascade, cost, drawn, record, sizing, topology
from ladder.netlist import NetlistError

Z0 = 50.0


#==============================================================================
# Constant-k ladder of known capacitance
#==============================================================================

def ladder_s11(inductance, load, capacitance, frequency, sections=5):
    """S11 of pi sections (C/2, L, C/2) ending in a load resistor."""
    omega = 2 * np.pi * frequency
    state = cascade.far_end(np.full(len(frequency), 1 / load, complex))
    for _ in range(sections):
        cascade.through_shunt(state, cascade.GATE, 0.5j * omega * capacitance)
        cascade.through_series(state, cascade.GATE, 1j * omega * inductance)
        cascade.through_shunt(state, cascade.GATE, 0.5j * omega * capacitance)
    z = state[0, 0] / state[1, 0]
    return (z - Z0) / (z + Z0)


LADDER_VARIABLES = [annealer.Variable("l", 50e-12, 5e-9), annealer.Variable("r", 10.0, 200.0)]
LADDER_START = {"l": 200e-12, "r": 100.0}


def ladder_cost(capacitance, counter=None):
    # Far below cutoff the image impedance is Z0 to within 0.3%
    frequency = np.linspace(0.1e9, 1.5e9, 15)

    def cost(design):
        if counter is not None:
            counter.append(1)
        s11 = ladder_s11(design["l"], design["r"], capacitance, frequency)
        return float(np.mean(np.abs(s11) ** 2))
    return cost


@pytest.mark.parametrize("capacitance", [120e-15, 300e-15])
def test_annealer_finds_constant_k_inductance(capacitance):
    result = annealer.anneal(ladder_cost(capacitance), LADDER_VARIABLES, LADDER_START,
                             annealer.Schedule(2000), seed=7)
    assert result.best["l"] == pytest.approx(Z0 ** 2 * capacitance, rel=0.02)
    assert result.best["r"] == pytest.approx(Z0, rel=0.02)


def test_annealer_keeps_its_evaluation_count_and_seed():
    counter = []
    first = annealer.anneal(ladder_cost(200e-15, counter), LADDER_VARIABLES, LADDER_START,
                            annealer.Schedule(1500), seed=11)
    assert first.evaluations == 1500
    assert len(counter) == 1500

    again = annealer.anneal(ladder_cost(200e-15), LADDER_VARIABLES, LADDER_START,
                            annealer.Schedule(1500), seed=11)
    other = annealer.anneal(ladder_cost(200e-15), LADDER_VARIABLES, LADDER_START,
                            annealer.Schedule(1500), seed=12)
    assert again.best == first.best
    assert other.best != first.best


def test_trace_records_each_new_best():
    result = annealer.anneal(ladder_cost(200e-15), LADDER_VARIABLES, LADDER_START,
                             annealer.Schedule(1500), seed=3)
    evaluations = [evaluation for evaluation, _ in result.trace]
    costs = [cost for _, cost in result.trace]
    assert evaluations == sorted(evaluations) and costs == sorted(costs, reverse=True)
    assert costs[-1] == result.cost
    assert result.evaluations_within(0.0) == evaluations[-1]
    assert result.evaluations_within(0.01) <= evaluations[-1]


def test_polish_reaches_the_known_ladder_within_its_count():
    capacitance = 200e-15
    counter = []
    start = {"l": 0.4e-9, "r": 60.0}
    result = annealer.cma_polish(ladder_cost(capacitance, counter), LADDER_VARIABLES, start,
                                 600, seed=2)
    assert len(counter) == result.evaluations == 600
    assert result.best["l"] == pytest.approx(Z0 ** 2 * capacitance, rel=0.02)
    assert result.best["r"] == pytest.approx(Z0, rel=0.02)
    assert result.cost <= ladder_cost(capacitance)(start)


def test_seeds_side_by_side_match_one_at_a_time():
    scorer = ladder_cost(200e-15)
    plan = annealer.Search(800)
    alone = sizing.anneal_seeds(scorer, LADDER_VARIABLES, LADDER_START, [4, 5], plan, jobs=1)
    together = sizing.anneal_seeds(scorer, LADDER_VARIABLES, LADDER_START, [4, 5], plan, jobs=2)
    assert [(seed, result.best, result.cost) for seed, result, _ in alone] == \
        [(seed, result.best, result.cost) for seed, result, _ in together]


def test_schedule_cools_geometrically_and_lengthens():
    schedule = annealer.Schedule(10000)
    lengths = schedule.lengths()
    assert lengths.sum() + schedule.probes() == 10000
    assert lengths[-2] > lengths[0]
    assert schedule.cooling() ** (schedule.stages - 1) == pytest.approx(schedule.final_ratio)


def test_choice_variable_moves_between_choices():
    variables = [annealer.Variable("pick", 0, 0, choices=4)]
    result = annealer.anneal(lambda design: abs(design["pick"] - 2), variables, {"pick": 0},
                             annealer.Schedule(200), seed=1)
    assert result.best["pick"] == 2


#==============================================================================
# Adaptive steps, CMA-ES polish and the search
#==============================================================================

UNIT_PAIR = [annealer.Variable("wide", 0.0, 1.0, log=False),
             annealer.Variable("narrow", 0.0, 1.0, log=False)]


def scaled_bowl(design):
    # Lengths differ by 100, so the narrow variable wants steps 100 times smaller
    return ((design["wide"] - 0.3) / 1.0) ** 2 + ((design["narrow"] - 0.6) / 0.01) ** 2


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_adaptive_steps_follow_each_variable_scale(seed):
    result = annealer.anneal_adaptive(scaled_bowl, UNIT_PAIR, {"wide": 0.9, "narrow": 0.1},
                                      annealer.Adaptive(6000, final_ratio=1e-6), seed)
    assert 30 < result.steps["wide"] / result.steps["narrow"] < 300
    assert result.best["narrow"] == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("ratio, widened", [(0.9, True), (0.1, False)])
def test_corana_step_update(ratio, widened):
    step = annealer.adjusted_step(0.1, ratio)
    assert (step > 0.1) == widened
    assert annealer.adjusted_step(0.1, 0.5) == 0.1
    # Every move accepted triples the step, none taken thirds it
    assert annealer.adjusted_step(0.1, 1.0) == pytest.approx(0.3)
    assert annealer.adjusted_step(0.1, 0.0) == pytest.approx(0.1 / 3)


def test_polish_finds_a_shifted_ellipsoid_and_sits_on_a_bound():
    variables = [annealer.Variable(f"x{index}", 0.0, 1.0, log=False) for index in range(6)]
    centre = np.array([0.2, 0.7, 0.45, 0.9, 0.1, 1.3])      # the last one outside

    def ellipsoid(design):
        unit = np.array([design[f"x{index}"] for index in range(6)])
        return float(np.sum(10.0 ** np.arange(6) / 1e3 * (unit - centre) ** 2))

    start = {f"x{index}": 0.5 for index in range(6)}
    result = annealer.cma_polish(ellipsoid, variables, start, 4000, seed=5, sigma=0.2)
    found = np.array([result.best[f"x{index}"] for index in range(6)])
    assert found[:5] == pytest.approx(centre[:5], abs=0.02)
    assert found[5] == pytest.approx(1.0, abs=1e-3)


def test_search_repeats_with_its_seed_and_counts_every_evaluation():
    counter = []
    plan = annealer.Search(1500)
    first = annealer.search(ladder_cost(200e-15, counter), LADDER_VARIABLES, LADDER_START,
                            plan, seed=9)
    assert len(counter) == first.evaluations == 1500
    assert first.polish_evaluations == 450
    again = annealer.search(ladder_cost(200e-15), LADDER_VARIABLES, LADDER_START, plan, seed=9)
    other = annealer.search(ladder_cost(200e-15), LADDER_VARIABLES, LADDER_START, plan, seed=10)
    assert again.best == first.best and again.trace == first.trace
    assert other.best != first.best
    assert first.cost <= first.annealed
    assert first.best["l"] == pytest.approx(Z0 ** 2 * 200e-15, rel=0.02)


def test_search_holds_a_choice_while_polishing():
    variables = LADDER_VARIABLES + [annealer.Variable("pick", 0, 0, choices=3)]
    base = ladder_cost(200e-15)
    result = annealer.search(lambda design: base(design) + abs(design["pick"] - 1),
                             variables, dict(LADDER_START, pick=0), annealer.Search(2000), seed=4)
    assert result.best["pick"] == 1


@pytest.mark.parametrize("call", [
    lambda: annealer.anneal_adaptive(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "narrow": 0.5,
                                                              "other": 1.0},
                                     annealer.Adaptive(200), 1),
    lambda: annealer.anneal_adaptive(scaled_bowl, UNIT_PAIR, {"wide": 0.5},
                                     annealer.Adaptive(200), 1),
    lambda: annealer.anneal_adaptive(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "narrow": 0.5},
                                     annealer.Adaptive(0), 1),
    lambda: annealer.cma_polish(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "narrow": 0.5}, 0, 1),
    lambda: annealer.cma_polish(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "nurrow": 0.5}, 100, 1),
    lambda: annealer.search(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "narrow": 0.5},
                            annealer.Search(0), 1),
    lambda: annealer.search(scaled_bowl, UNIT_PAIR, {"wide": 0.5, "narrow": 0.5},
                            annealer.Search(1000, polish_share=1.5), 1),
])
def test_garbled_search_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_evaluations_within_a_target():
    result = annealer.Result({}, 10.0, 500, 0, 1.0, [(1, 30.0), (40, 12.0), (300, 10.05),
                                                      (450, 10.0)])
    assert result.evaluations_within(0.01) == 300
    assert result.evaluations_within(0.01, target=9.0) is None
    assert result.evaluations_within(0.01, target=11.9) == 40


#==============================================================================
# Cost terms with known answers
#==============================================================================

FREQUENCY = np.round(np.arange(10, 161) * 0.1e9)


def s_set(s21, s11=0.01, s22=0.01, s12=0.0):
    count = len(FREQUENCY)
    s = np.zeros((2, 2, count), complex)
    s[0, 0], s[0, 1], s[1, 0], s[1, 1] = s11, s12, s21, s22
    return s


def test_flat_delay_line_terms():
    delay = 40e-12
    s21 = 2.0 * np.exp(-2j * np.pi * FREQUENCY * delay)
    terms = cost.cost_terms(FREQUENCY, s_set(s21, s22=0.5))
    assert terms["gain_mean_db"] == pytest.approx(20 * np.log10(2.0))
    assert terms["gain_spread_db"] == pytest.approx(0, abs=1e-9)
    assert terms["ripple_db"] == pytest.approx(0, abs=1e-9)
    assert terms["delay_variation_ps"] == pytest.approx(0, abs=1e-6)
    assert terms["phase_slope_spread_ps"] == pytest.approx(0, abs=1e-6)
    assert terms["zin_mean_ohm"] == pytest.approx(50 * 1.01 / 0.99 - 50)
    # Unilateral with S11 = 0: mu = 1 / |S22|
    assert terms["mu_min"] == pytest.approx(2.0)
    assert terms["s22_max_db"] == pytest.approx(20 * np.log10(0.5))


def test_delay_step_and_gain_slope():
    # 50 ps to 8 GHz, 30 ps above, as a phase that stays continuous
    delay = np.where(FREQUENCY <= 8e9, 50e-12, 30e-12)
    phase = -2 * np.pi * np.cumsum(np.r_[FREQUENCY[0], np.diff(FREQUENCY)] * delay)
    gain_db = 8 + 2 * (FREQUENCY - 1e9) / 15e9
    terms = cost.cost_terms(FREQUENCY, s_set(10 ** (gain_db / 20) * np.exp(1j * phase)))
    assert terms["delay_variation_ps"] == pytest.approx(20, abs=0.01)
    assert terms["slope_mean_db_ghz"] == pytest.approx(2 / 15)
    assert terms["ripple_db"] == pytest.approx(2.0)
    assert terms["gain_mean_db"] == pytest.approx(9.0)


@pytest.mark.parametrize("first, second", [(-5.0, -8.0), (-8.0, -5.0)])
def test_worst_match_is_the_larger_peak_either_way(first, second):
    s11 = np.full(len(FREQUENCY), 0.01 + 0j)
    s11[np.argmin(np.abs(FREQUENCY - 3e9))] = 10 ** (first / 20)
    s11[np.argmin(np.abs(FREQUENCY - 12e9))] = 10 ** (second / 20)
    terms = cost.cost_terms(FREQUENCY, s_set(2.0, s11=s11, s22=s11[::-1]))
    assert terms["s11_max_db"] == pytest.approx(-5.0)
    assert terms["s22_max_db"] == pytest.approx(-5.0)


def test_input_impedance_from_s11():
    terms = cost.cost_terms(FREQUENCY, s_set(2.0, s11=1 / 3))
    assert terms["zin_mean_ohm"] == pytest.approx(50.0)
    assert terms["zin_spread_ohm"] == pytest.approx(0, abs=1e-9)


def test_input_impedance_keeps_its_phase():
    # |Zin| = 50 ohm at every point, yet the phase swings from -45 to +45 degrees
    angle = np.linspace(-np.pi / 4, np.pi / 4, len(FREQUENCY))
    zin = 50 * np.exp(1j * angle)
    terms = cost.cost_terms(FREQUENCY, s_set(2.0, s11=(zin - 50) / (zin + 50)))
    assert terms["zin_mean_ohm"] > 10
    assert terms["zin_spread_ohm"] > 10


def test_low_band_terms_read_a_window_not_a_point():
    # One bad point at 1 GHz moves neither the fitted slope nor the low-band delay much
    delay = 40e-12
    gain = np.full(len(FREQUENCY), 2.0)
    gain[np.argmin(np.abs(FREQUENCY - 1e9))] = 2.6
    terms = cost.cost_terms(FREQUENCY, s_set(gain * np.exp(-2j * np.pi * FREQUENCY * delay)))
    assert abs(terms["slope_mean_db_ghz"]) < 0.01
    assert terms["delay_low_ps"] == pytest.approx(0, abs=1e-6)


def test_worst_of_corners_term_by_term():
    first = {"gain_mean_db": 9.0, "mu_min": 1.02, "ripple_db": 1.0, "slope_mean_db_ghz": 0.05}
    second = {"gain_mean_db": 8.0, "mu_min": 1.05, "ripple_db": 1.5, "slope_mean_db_ghz": -0.08}
    worst = cost.worst([first, second])
    assert worst == {"gain_mean_db": 8.0, "mu_min": 1.02, "ripple_db": 1.5,
                     "slope_mean_db_ghz": -0.08}


def test_noise_term_counts_above_its_target():
    terms = cost.cost_terms(FREQUENCY, s_set(2.0))
    quiet = cost.weigh(dict(terms, nf_8g_db=cost.TARGETS["nf_db"] - 1))[1]
    loud = cost.weigh(dict(terms, nf_8g_db=cost.TARGETS["nf_db"] + 0.5))[1]
    assert quiet["noise"] == 0
    assert loud["noise"] == pytest.approx(0.5 * cost.WEIGHTS["noise"])
    assert "noise" not in cost.weigh(terms)[1]


def test_weights_reward_gain_and_punish_each_miss():
    good = cost.cost_terms(FREQUENCY, s_set(3.2 * np.exp(-2j * np.pi * FREQUENCY * 40e-12),
                                            s11=0.05, s22=0.05))
    total, parts = cost.weigh(good)
    for name in ("gain_short", "ripple", "s11_edge", "s22_edge", "delay_edge", "stability"):
        assert parts[name] == 0
    assert parts["gain_mean"] < 0

    weak = dict(good, gain_mean_db=7.3)
    assert cost.weigh(weak)[1]["gain_short"] == pytest.approx(
        cost.WEIGHTS["gain_short"] * (cost.TARGETS["gain_db"] - 7.3))
    unstable = dict(good, mu_min=0.95)
    assert cost.weigh(unstable)[0] > total + 1
    mismatched = dict(good, s22_max_db=-6.0)
    assert cost.weigh(mismatched)[1]["s22_edge"] == pytest.approx(
        cost.WEIGHTS["s22_edge"] * (-6.0 - cost.TARGETS["match_db"]))


def test_back_end_stays_constant_resistance():
    for rd in (45.0, 55.0):
        design = cost.complete({"rd": rd})
        branch = topology.coil_resistance(design["lch"]) + drawn.CHOKE_UNITS * design["rch"]
        assert branch == pytest.approx(rd)
        assert design["lch"] == pytest.approx(rd ** 2 * design["cd"])
    lch, cd, rch = drawn.constant_resistance(50.0)
    assert lch == pytest.approx(5.471e-9, rel=1e-3)
    assert cd == pytest.approx(2.188e-12, rel=1e-3)
    assert rch == pytest.approx(11.25)


def test_choke_branch_keeps_its_current_width():
    from ladder.passives import Passives
    passives = Passives(corner="tt", mim_area=1.5e-3, mim_perimeter=1e-10, mim_series=0.2,
                        wire_scale=1.0, rppd_sheet=260.0, rppd_end=7e-5, rppd_offset=1e-8,
                        rppd_area=1e-4, rppd_edge=1e-11, rppd_near=0.16)
    design = {name: 300e-12 for name in topology.LINE_COILS}
    design.update(ctg=40e-15, ctd=70e-15, ca_port=7e-15, ca_gate=19e-15, ca_back=7e-15,
                  cg=20e-12, rg=57.0, rd=48.0)
    for rd in (45.0, 55.0):
        sizes = drawn.drawn(cost.complete(dict(design, rd=rd)), passives)
        assert sizes["rch_width"] >= drawn.CHOKE_UNIT_LEAST_WIDTH
    narrow = cost.complete(design)
    narrow["rch"] = 20.0
    with pytest.raises(drawn.DrawnError, match="drain current"):
        drawn.drawn(narrow, passives)


def test_record_writes_what_drawn_sizes():
    kinds = {variable: kind for _, _, kind, variable in record.SIZED_DEVICES}
    assert kinds == drawn.KINDS


#==============================================================================
# Drawn blocks
#==============================================================================

def test_drawn_blocks_follow_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(
        '[library]\ncells = ["rl_cell", "rl_bias", "rl_gterm", "rl_dterm"]\n'
        'layout = "build/gds/{cell}.gds"\n'
        '[[cell]]\nname = "rl_dterm"\nlayout = ""\n'
        '[[cell]]\nname = "rl_dcblock"\nlayout = "gds/block.gds"\n')
    assert sizing.drawn_blocks(config) == {"rl_cell": "build/gds/rl_cell.gds",
                                           "rl_bias": "build/gds/rl_bias.gds",
                                           "rl_gterm": "build/gds/rl_gterm.gds",
                                           "rl_dcblock": "gds/block.gds"}
    with pytest.raises(NetlistError, match="no sign-off configuration"):
        sizing.drawn_blocks(tmp_path / "absent.toml")


def test_stale_extraction_is_refused(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "rl_gterm"\nlayout = "rl_gterm.gds"\n')
    folder = tmp_path / "extracted"
    folder.mkdir()
    netlist = folder / "rl_gterm.spice"
    netlist.write_text("* extracted\n")
    gds = tmp_path / "rl_gterm.gds"
    gds.write_bytes(b"gds")
    import os
    os.utime(netlist, (1000, 1000))
    with pytest.raises(NetlistError, match="older than"):
        sizing.extracted_netlists(tmp_path, config, folder)
    os.utime(gds, (500, 500))
    assert sizing.extracted_netlists(tmp_path, config, folder) == {"rl_gterm": netlist}


def test_seed_lists():
    from ladder import cli
    assert cli.seed_list("1-3,5") == [1, 2, 3, 5]
    assert cli.seed_list("7") == [7]


def test_corner_values_follow_the_drawn_sizes():
    import dataclasses
    from ladder.passives import Passives
    chosen = Passives(corner="tt", mim_area=1.5e-3, mim_perimeter=1e-10, mim_series=0.2,
                     wire_scale=1.0, rppd_sheet=260.0, rppd_end=1e-5, rppd_offset=1e-8,
                     rppd_area=1e-4, rppd_edge=1e-11, rppd_near=0.16)
    other = dataclasses.replace(chosen, corner="fast_hot", mim_area=1.4e-3, rppd_sheet=240.0)
    design = {"ctg": 40e-15, "ctd": 70e-15, "ca_port": 7e-15, "ca_gate": 19e-15,
              "ca_back": 7e-15, "cd": 1e-12, "cg": 25e-12, "rg": 57.0, "rd": 48.8,
              "rch": 12.2, "lg": 3e-10}
    same = drawn.at_corner(design, chosen, chosen)
    assert all(same[name] == pytest.approx(value) for name, value in design.items())
    moved = drawn.at_corner(design, chosen, other)
    assert moved["lg"] == design["lg"]
    assert moved["rg"] < design["rg"] and moved["rd"] < design["rd"]
    assert moved["rch"] < design["rch"]
    assert moved["cg"] < design["cg"] and moved["ctd"] < design["ctd"]
    width = chosen.rppd_width(design["rg"], 0.5e-6)
    assert moved["rg"] == pytest.approx(other.rppd(width, 0.5e-6))


def test_guards_count_past_their_level_only():
    terms = cost.cost_terms(FREQUENCY, s_set(2.0))
    term, level, weight, sense = cost.GUARDS["delay_guard"]
    inside = cost.weigh(dict(terms, **{term: level - 1}))[1]
    past = cost.weigh(dict(terms, **{term: level + 1}))[1]
    assert inside["delay_guard"] == 0
    assert past["delay_guard"] == pytest.approx(weight)
    term, level, weight, sense = cost.GUARDS["gain_guard"]
    assert sense == -1
    assert cost.weigh(dict(terms, **{term: level - 0.5}))[1]["gain_guard"] == \
        pytest.approx(0.5 * weight)
