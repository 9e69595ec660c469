#------------------------------------------------------------------------------
# test_guards.py   Coil tolerance, supply power and the effort record
#------------------------------------------------------------------------------

import argparse
import shutil
import types

import numpy as np
import pytest
import skrf

from ladder import annealer, cascade, characterise, cli, cost, kit, sizing, topology
from test_cascade import PASSIVE_DECK, ROOT, passive_amplifier, passive_run  # noqa: F401

FREQUENCY = np.round(np.arange(10, 161) * 0.1e9)


def flat_terms(gain_db=9.0, ripple_db=1.0, delay_ps=10.0):
    return {"gain_mean_db": gain_db, "ripple_db": ripple_db, "delay_variation_ps": delay_ps}


#==============================================================================
# Coil model with its inductance scale and Q
#==============================================================================

def test_coil_parts_keep_their_defaults():
    omega = 2 * np.pi * np.array([1e9, 8e9])
    nominal = cascade.coil_parts(400e-12, omega)
    same = cascade.coil_parts(400e-12, omega, 1.0, topology.COIL_Q)
    assert np.array_equal(nominal[0], same[0]) and np.array_equal(nominal[1], same[1])


@pytest.mark.parametrize("scale, q", [(1.05, 8.0), (0.95, 12.0)])
def test_coil_case_sets_inductance_and_q_at_8_ghz(scale, q):
    omega = np.array([2 * np.pi * topology.COIL_Q_FREQUENCY])
    z, y = cascade.coil_parts(400e-12, omega, scale, q)
    assert z[0].imag / omega[0] == pytest.approx(scale * 400e-12)
    assert z[0].imag / z[0].real == pytest.approx(q)
    assert y[0].imag / omega[0] == pytest.approx(0.5 * topology.coil_shunt(scale * 400e-12))


TOLERANT_COIL = """\
.subckt rl_coil a b gnd l=400p
.param ls  = {{{scale}*l}}
.param rs  = {{2*3.14159265358979*8e9*ls/{q}}}
.param csh = {{10e-15 + 15e-6*ls}}
lser  a  mid  {{ls}}
rser  mid b   {{rs}}
cha   a  gnd  {{csh/2}}
chb   b  gnd  {{csh/2}}
.ends rl_coil
"""


def test_coil_case_matches_ngspice(passive_run, tmp_path):
    passives, network, path = passive_run
    scale, q = 1.05, 8.0
    for name in ("rl_amp.spice", "rl_lines.spice"):
        shutil.copy(ROOT / "top" / name, tmp_path / name)
    (tmp_path / "rl_coil.spice").write_text(TOLERANT_COIL.format(scale=scale, q=q))
    deck = PASSIVE_DECK.format(
        header=kit.header(kit.corners()["tt"]), top=tmp_path / "rl_amp.spice",
        gterm=ROOT / "cells" / "rl_gterm.spice", dterm=ROOT / "cells" / "rl_dterm.spice",
        dcblock=ROOT / "cells" / "rl_dcblock.spice",
        blocks=ROOT / "tests" / "cases" / "anneal_passive_blocks.spice")
    kit.run(deck, tmp_path, "passive")
    spice = np.moveaxis(skrf.Network(str(tmp_path / "passive.s2p")).s, 0, -1)

    amplifier, design = passive_amplifier(passives, network.f, path)
    tolerant = amplifier.s_parameters(design, (scale, q))
    assert np.max(np.abs(tolerant - spice)) < 5e-5
    # The case moves S far more than the cascade error
    assert np.max(np.abs(amplifier.s_parameters(design) - spice)) > 1e-2


#==============================================================================
# Tolerance and power guards
#==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_tolerance_terms_take_the_worst_case(order):
    cases = [flat_terms(8.5, 2.9, 12.0), flat_terms(7.1, 1.1, 26.5)][::order]
    assert cost.tolerance_terms(cases) == {"tolerance_gain_mean_db": 7.1,
                                           "tolerance_ripple_db": 2.9,
                                           "tolerance_delay_variation_ps": 26.5}


def test_tolerance_guards_weigh_past_their_levels():
    base = cost.cost_terms(FREQUENCY, np.array([[0.01, 0], [2.0, 0.01]])[:, :, None]
                           * np.ones(len(FREQUENCY)))
    inside = dict(base, tolerance_gain_mean_db=8.0, tolerance_ripple_db=1.0,
                  tolerance_delay_variation_ps=20.0)
    parts = cost.weigh(inside)[1]
    assert parts["tolerance_gain_guard"] == parts["tolerance_ripple_guard"] == 0
    assert parts["tolerance_delay_guard"] == 0
    _, level, weight, _ = cost.GUARDS["tolerance_delay_guard"]
    past = cost.weigh(dict(inside, tolerance_delay_variation_ps=level + 2.9))[1]
    assert past["tolerance_delay_guard"] == pytest.approx(2.9 * weight)
    _, level, weight, _ = cost.GUARDS["tolerance_gain_guard"]
    past = cost.weigh(dict(inside, tolerance_gain_mean_db=level - 0.35))[1]
    assert past["tolerance_gain_guard"] == pytest.approx(0.35 * weight)
    # Without the coil cases the present cost is unchanged
    assert "tolerance_delay_guard" not in cost.weigh(base)[1]


def test_power_guard_rises_steeply_above_its_level():
    base = cost.cost_terms(FREQUENCY, np.array([[0.01, 0], [2.0, 0.01]])[:, :, None]
                           * np.ones(len(FREQUENCY)))
    _, level, weight, _ = cost.GUARDS["power_guard"]
    assert level == 37.5
    assert cost.weigh(dict(base, quiescent_mw=33.5))[1]["power_guard"] == 0
    assert cost.weigh(dict(base, quiescent_mw=39.5))[1]["power_guard"] == \
        pytest.approx(2.0 * weight)
    assert weight >= 10


class FakeScorer(cost.Scorer):
    """A Scorer whose places give fixed terms, to test the place it picks."""

    def __init__(self, places):
        super().__init__([], None, coil_cases=cost.COIL_CASES, power=[0.0335, 0.041])
        self.places = places

    def terms(self, design):
        return self.places

    def coil_terms(self, design, place):
        self.picked = place
        return [flat_terms(delay_ps=self.places[place]["delay_variation_ps"] + 3)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_place_is_scored_again(order):
    good = cost.cost_terms(FREQUENCY, np.array([[0.01, 0], [2.0, 0.01]])[:, :, None]
                           * np.ones(len(FREQUENCY)))
    bad = dict(good, ripple_db=2.5, delay_variation_ps=21.0)
    places = [good, bad][::order]
    scorer = FakeScorer(places)
    terms = scorer.judged({"variant": 0})
    assert scorer.picked == places.index(bad)
    assert terms["tolerance_delay_variation_ps"] == pytest.approx(24.0)
    assert terms["quiescent_mw"] == pytest.approx(33.5)
    assert scorer.judged({"variant": 1})["quiescent_mw"] == pytest.approx(41.0)


def test_feed_resistance_is_that_of_the_cascade():
    assert sizing.feed_resistance() == cascade.FEED_R


def prepared_with(current, cells):
    table = [types.SimpleNamespace(variant={"name": name}, bias={"current": amps})
             for name, amps in cells]
    return types.SimpleNamespace(scenario=types.SimpleNamespace(vdd=2.5), table=table,
                                 supply_current=current)


def test_supply_power_by_variant():
    item = prepared_with(13.4e-3, [("nx4_re16p0", 2.9e-3), ("nx8_re08p0", 3.4e-3)])
    power = sizing.supply_power(item, "nx4_re16p0")
    assert power[0] == pytest.approx(2.5 * 13.4e-3)
    assert power[1] == pytest.approx(2.5 * (13.4e-3 + 4 * 0.5e-3))
    with pytest.raises(ValueError):
        sizing.supply_power(item, "nokit_variant")


#==============================================================================
# Effort record
#==============================================================================

@pytest.mark.parametrize("counts, median", [
    ([300, 100, 200], 200), ([None, 100, 200], 200), ([100, None, None], None),
    ([400, 100, 200, 300], 250), ([100, 200, 300, None], 250), ([100, None], None)])
def test_median_count(counts, median):
    assert sizing.median_count(counts) == median
    assert sizing.median_count(counts[::-1]) == median


def test_median_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.median_count([])


def traced(cost_value, trace, evaluations=1000):
    return annealer.Result({}, cost_value, evaluations, 0, 1.0, trace)


@pytest.mark.parametrize("order", [1, -1])
def test_effort_record_counts_to_the_best_known_cost(order):
    runs = [("present", 1000, 1, traced(20.0, [(1, 40.0), (900, 20.0)]), 5.0),
            ("adaptive", 1000, 1, traced(10.0, [(1, 40.0), (300, 10.08), (700, 10.0)]), 6.0),
            ("adaptive", 1000, 2, traced(10.5, [(1, 40.0), (500, 10.5)]), 7.0)][::order]
    setup = types.SimpleNamespace(prepared=[], drawn={}, seconds=1.0)
    options = argparse.Namespace(command="python3 -m ladder effort", frozen="build/frozen",
                                 root=str(ROOT), jobs=3)
    data = sizing.effort_record(options, setup, "0" * 16, runs, 0.014)
    assert data["run"]["best_known_cost"] == 10.0
    assert data["run"]["best_known_by"] == "adaptive 1000 seed 1"
    assert data["adaptive_1000"]["seed1_within_1pct"] == 300
    assert data["adaptive_1000"]["seed2_within_1pct"] == sizing.NOT_REACHED
    assert data["present_1000"]["seed1_within_1pct"] == sizing.NOT_REACHED
    assert data["present_1000"]["median_within_1pct"] == sizing.NOT_REACHED
    assert data["adaptive_1000"]["median_within_1pct"] == sizing.NOT_REACHED
    assert data["run"]["score_us"] == pytest.approx(14000)


@pytest.mark.parametrize("text", ["adaptive:20000:1-5", "present:100:3"])
def test_run_list(text):
    method, evaluations, seeds = cli.run_list(text)
    assert method in sizing.METHODS and evaluations >= 100 and seeds


@pytest.mark.parametrize("text", ["nokit:20000:1", "adaptive:many:1", "adaptive:10:1",
                                  "adaptive:20000", "adaptive:20000:x"])
def test_garbled_run_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.run_list(text)


def test_effort_without_runs_fails(capsys):
    assert cli.main(["effort"]) == 1
    assert "no runs" in capsys.readouterr().err

