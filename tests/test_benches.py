#------------------------------------------------------------------------------
# test_benches.py   Bench measurements on stand-ins of known answer
#------------------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from ladder import kit, prbs

BENCHES     = kit.ROOT / "benches"
CASES       = kit.ROOT / "tests" / "cases"

TEMPERATURE = 300.15
T0          = 290.0
NUMBER      = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Fixed Vce of the stand-ins in the benches' order, and the bump on one
CASCODE_VCE = [1.02, 1.04, 1.06, 1.08]
INPUT_VCE   = [0.82, 0.84, 0.86, 0.88]
BIAS_VCE    = [0.62, 0.71, 0.50, 1.10, 0.83, 0.79, 0.77, 0.81, 0.80, 1.38]
BUMP        = 1.0

# Fixed Vbe of the cell stand-ins in the benches' order, and the dip on one
CELL_VBE    = [0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 0.86, 0.87]
DIP         = 1.5


#==============================================================================
# Deck assembly and figures
#==============================================================================

def bench_deck(bench, stand_in, params):
    """The bench with stand_in in place of rl_amp and its cells."""
    title, *lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body, includes, instances = [], 0, 0
    for line in lines:
        if line.startswith(".include top/rl_amp.spice"):
            body.append(f".include {stand_in}")
            includes += 1
        elif line.startswith(".include cells/"):
            continue
        elif line.startswith(".include benches/"):
            body.append(f".include {kit.ROOT / line.split()[1]}")
        elif line.startswith("x") and line.split()[-1] == "rl_amp":
            body.append(" ".join([line] + [f"{name}={value}"
                                           for name, value in params.items()]))
            instances += 1
        else:
            body.append(line)
    if includes != 1 or instances != 1:
        raise ValueError(f"{bench}.sp: {includes} rl_amp includes, "
                         f"{instances} rl_amp instances")
    return title + "\n" + kit.header(kit.corners()["tt"]) + "\n".join(body) + "\n"


def figure_names(bench):
    """Names the bench prints by echo or print."""
    names = []
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        echo = re.match(r'echo\s+"(\w+) = \$&\1"\s*$', line)
        if echo:
            names.append(echo.group(1))
        elif line.startswith("print "):
            names += line.split()[1:]
    return names


def figures(names, log):
    """Every named figure from its own `name = number` line, exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} figure lines")
        if not NUMBER.fullmatch(found[0]):
            raise ValueError(f"{name}: cannot read '{found[0]}'")
        values[name] = float(found[0])
    return values


def simulate(bench, case, workdir, **params):
    stand_in = case if isinstance(case, pathlib.Path) else CASES / f"{case}.spice"
    if bench == "eye":
        # The deck reads its stimulus from build/ below the run folder
        stimulus = pathlib.Path(workdir) / "build" / "stimuli" / "prbs7.spice"
        stimulus.parent.mkdir(parents=True, exist_ok=True)
        stimulus.write_text(prbs.source_text())
    log = kit.run(bench_deck(bench, stand_in, params), workdir)
    return figures(figure_names(bench), log)


def without(case, prefix, workdir):
    """A copy of a stand-in that lacks its one element starting with prefix,
    continuation lines included."""
    kept, removed, skipping = [], 0, False
    for line in (CASES / f"{case}.spice").read_text().splitlines():
        skipping = line.startswith(prefix) or (skipping and line.startswith("+"))
        removed += line.startswith(prefix)
        if not skipping:
            kept.append(line)
    assert removed == 1, prefix
    path = pathlib.Path(workdir) / f"{case}_without_{prefix.strip()}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_figures_are_read_strictly():
    log = "mu_min = 4\ns21_mean_db = -6.02 from= 1e9\ngd_variation_ps = nan\n"
    assert figures(["mu_min"], log) == {"mu_min": 4.0}
    with pytest.raises(ValueError, match="s21_mean_db: 0 figure lines"):
        figures(["s21_mean_db"], log)
    with pytest.raises(ValueError, match="cannot read 'nan'"):
        figures(["gd_variation_ps"], log)
    with pytest.raises(ValueError, match="2 figure lines"):
        figures(["mu_min"], log + "mu_min = 5\n")


def test_every_bench_prints_figures():
    assert {"s21_mean_db", "s21_ripple_db", "s21_mean_20g_db", "s11_max_db",
            "s22_max_db", "gd_variation_ps", "mu_min"} <= set(figure_names("sparam"))
    assert figure_names("noise") == ["nf_8g_db"]
    assert {"settle_ns", "supply_mw", "kick_overshoot_pct", "vce_max_v",
            "vce_min_on_v", "bias_vce_max_v",
            "iref_step_pct"} <= set(figure_names("enable"))
    assert figure_names("powerup") == ["powerup_vce_max_v", "powerup_settle_ns",
                                       "powerup_vbe_reverse_v"]
    assert {"supply_mw", "vce_max_v", "vce_min_v", "vce_min_cascode_v",
            "vce_min_input_v"} <= set(figure_names("eye"))


@pytest.mark.parametrize("bench", ["sparam", "noise", "enable", "powerup", "eye"])
def test_garbled_stand_in_fails(bench, tmp_path):
    with pytest.raises(kit.SimulationError, match="unknown subckt"):
        simulate(bench, "bench_garbled", tmp_path)


#==============================================================================
# S-parameters
#==============================================================================

def db(value):
    return 20 * math.log10(abs(value))


def reflection(resistance):
    return (resistance - 50) / (resistance + 50)


def pi_pad(shunt, series):
    """S11 and S21 of a symmetric pi pad from its even and odd halves."""
    even = reflection(shunt)
    odd = reflection(1 / (1 / shunt + 2 / series))
    return (even + odd) / 2, (even - odd) / 2


def unilateral(rin, rout, gm):
    """S11, S22 and S21 of the twoport and delay stand-ins."""
    return (reflection(rin), reflection(rout),
            2 * gm / ((1 + 50 / rin) * (1 / rout + 1 / 50)))


def edwards_sinsky(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


BETTER = {"rin": 60, "rout": 40, "gm": 20e-3}
WORSE  = {"rin": 100, "rout": 75, "gm": 10e-3}


def switched(fstep, worse_below):
    low, high = (WORSE, BETTER) if worse_below else (BETTER, WORSE)
    params = {"fstep": fstep}
    for name in BETTER:
        params[f"{name}_lo"] = low[name]
        params[f"{name}_hi"] = high[name]
    return params


def test_pi_pad(tmp_path):
    # The series arm is 40 ohm rather than 37.5 ohm to keep S11 off zero.
    s11, s21 = pi_pad(150, 40)
    result = simulate("sparam", "bench_pad", tmp_path, rseries=40)
    assert result["s21_mean_db"] == pytest.approx(db(s21), abs=1e-3)
    assert result["s21_mean_20g_db"] == pytest.approx(db(s21), abs=1e-3)
    assert result["s21_ripple_db"] == pytest.approx(0, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(db(s11), abs=0.01)
    assert result["s22_max_db"] == pytest.approx(db(s11), abs=0.01)
    assert result["gd_variation_ps"] == pytest.approx(0, abs=0.01)
    assert result["mu_min"] == pytest.approx(edwards_sinsky(s11, s21, s21, s11), abs=1e-3)


def test_series_resistor(tmp_path):
    result = simulate("sparam", "bench_series", tmp_path)
    assert result["s21_mean_db"] == pytest.approx(db(2 / 3), abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(db(1 / 3), abs=1e-3)
    assert result["s22_max_db"] == pytest.approx(db(1 / 3), abs=1e-3)
    assert result["mu_min"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_s21_leaves_figures(sign, tmp_path):
    gm = sign * BETTER["gm"]
    s11, s22, s21 = unilateral(BETTER["rin"], BETTER["rout"], gm)
    result = simulate("sparam", "bench_twoport", tmp_path, gm_lo=gm, gm_hi=gm)
    assert result["s21_mean_db"] == pytest.approx(db(s21), abs=1e-3)
    assert result["s21_ripple_db"] == pytest.approx(0, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(db(s11), abs=1e-3)
    assert result["s22_max_db"] == pytest.approx(db(s22), abs=1e-3)
    assert result["gd_variation_ps"] == pytest.approx(0, abs=0.01)
    assert result["mu_min"] == pytest.approx(1 / abs(s22), abs=1e-3)


def test_ripple_of_two_paths(tmp_path):
    # An echo of 0.1 against a 1 ns line swings |S21| by 1.1/0.9, peaks on
    # whole GHz and troughs half way, and leaves the mean in dB unchanged.
    s21 = unilateral(60, 40, 20e-3)[2]
    result = simulate("sparam", "bench_delay", tmp_path, td="1n", tau=1e-18, echo=0.1)
    assert result["s21_ripple_db"] == pytest.approx(db(1.1 / 0.9), abs=5e-3)
    assert result["s21_mean_db"] == pytest.approx(db(s21), abs=0.01)


@pytest.mark.parametrize("tau", [1e-18, 10e-12])
def test_group_delay_variation(tau, tmp_path):
    # A pole adds tau / (1 + (w tau)^2) to the line's constant delay.
    def delay(frequency):
        return tau / (1 + (2 * math.pi * frequency * tau) ** 2)

    expected = (delay(1e9) - delay(16e9)) * 1e12
    result = simulate("sparam", "bench_delay", tmp_path, td="200p", tau=tau)
    assert result["gd_variation_ps"] == pytest.approx(expected, rel=0.01, abs=0.01)


@pytest.mark.parametrize("fstep, worse_below, in_band", [
    (8.02e9, True, True),
    (8.02e9, False, True),
    (1.02e9, True, True),
    (15.98e9, False, True),
    (0.98e9, True, False),
    (16.02e9, False, False),
])
def test_band_and_worst_case(fstep, worse_below, in_band, tmp_path):
    # Swaps of fstep and side put the worse port values on either side of
    # 8 GHz, on the 1 and 16 GHz points alone, or just outside the band.
    better = unilateral(**BETTER)
    worse = unilateral(**WORSE)
    result = simulate("sparam", "bench_twoport", tmp_path,
                      **switched(fstep, worse_below))
    if in_band:
        assert result["s21_ripple_db"] == pytest.approx(db(better[2]) - db(worse[2]), abs=1e-3)
        assert result["s11_max_db"] == pytest.approx(db(worse[0]), abs=1e-3)
        assert result["s22_max_db"] == pytest.approx(db(worse[1]), abs=1e-3)
    else:
        assert result["s21_ripple_db"] == pytest.approx(0, abs=1e-3)
        assert result["s21_mean_db"] == pytest.approx(db(better[2]), abs=1e-3)
        assert result["s11_max_db"] == pytest.approx(db(better[0]), abs=1e-3)
        assert result["s22_max_db"] == pytest.approx(db(better[1]), abs=1e-3)
    assert result["mu_min"] == pytest.approx(1 / abs(worse[1]), abs=1e-3)


def test_mean_to_20g(tmp_path):
    # Worse gain from 16.02 GHz holds 4 GHz of the 19 GHz window.
    better, worse = db(unilateral(**BETTER)[2]), db(unilateral(**WORSE)[2])
    expected = better - (better - worse) * (20 - 16.02) / 19
    result = simulate("sparam", "bench_twoport", tmp_path, **switched(16.02e9, False))
    assert result["s21_mean_20g_db"] == pytest.approx(expected, abs=0.03)


#==============================================================================
# Noise figure
#==============================================================================

def pad(loss):
    """Shunt and series arms of a matched 50 ohm pi pad of power loss."""
    ratio = math.sqrt(loss)
    return {"rshunt": 50 * (ratio + 1) / (ratio - 1),
            "rseries": 50 * (ratio ** 2 - 1) / (2 * ratio)}


@pytest.mark.parametrize("loss", [2, 4])
def test_noise_of_pad(loss, tmp_path):
    factor = 1 + (loss - 1) * TEMPERATURE / T0
    result = simulate("noise", "bench_pad", tmp_path, **pad(loss))
    assert result["nf_8g_db"] == pytest.approx(10 * math.log10(factor), abs=2e-3)


def test_noise_of_output_shunt(tmp_path):
    # The shunt's noise reaches the input as 50 ohm at the bench temperature.
    result = simulate("noise", "bench_shunt", tmp_path)
    assert result["nf_8g_db"] == pytest.approx(10 * math.log10(1 + TEMPERATURE / T0), abs=2e-3)


def test_noiseless_gain(tmp_path):
    result = simulate("noise", "bench_twoport", tmp_path)
    assert result["nf_8g_db"] == pytest.approx(0, abs=1e-6)


#==============================================================================
# Enable
#==============================================================================

def overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def recovery(jump, rest, frequency, decay=20e-9):
    """Reading of a kick that jumps by jump and recovers to rest, first order
    at a frequency of 0 and a damped ring otherwise. The later mean is taken
    110 to 145 ns after the kick and the dip up to 145 ns."""
    ring, rate, omega = jump - rest, 1 / decay, 2 * math.pi * frequency

    def level(time):
        return rest + ring * math.exp(-rate * time) * math.cos(omega * time)

    def integral(time):
        return (ring * math.exp(-rate * time) / (rate ** 2 + omega ** 2)
                * (omega * math.sin(omega * time) - rate * math.cos(omega * time)))

    mean = rest + (integral(145e-9) - integral(110e-9)) / 35e-9
    dip = level(145e-9)
    if frequency:
        trough = (math.pi - math.atan(rate / omega)) / omega
        if trough < 145e-9:
            dip = min(dip, level(trough))
    return 100 * (mean - dip) / jump


def on_kick(frequency):
    return recovery(10e-3, 4e-3, frequency)


def off_kick(frequency):
    return recovery(20e-3, 5e-3, frequency)


def kick_tolerance(value):
    """A ring's trough falls between 0.5 ns time steps, hence a point above
    20%. A first-order recovery reads under 0.1% and is held to 0.01."""
    return 1.0 if value > 20 else 0.2 if value > 1 else 0.01


KICKS = ["kick_vgb_vgb_pct", "kick_vgb_hx_pct", "kick_ref_vgb_pct", "kick_ref_hx_pct",
         "kick_off_vgb_pct", "kick_off_hx_pct"]


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_settling(tau, tmp_path):
    # The cell current leaves the 2% band for the last time when the
    # 2.899 mA rise has 58 uA left.
    result = simulate("enable", "bench_enable", tmp_path, tau=tau)
    assert result["settle_ns"] == pytest.approx(tau * math.log(2.899 / 0.058) * 1e9, rel=0.02)


def test_on_and_off_state(tmp_path):
    result = simulate("enable", "bench_enable", tmp_path, last_mid=0.97)
    expected = {
        "supply_mw":         25.0,
        "cell1_ma":          2.9,
        "cell2_ma":          2.9,
        "cell3_ma":          2.9,
        "cell4_ma":          2.9,
        "drain_dc_v":        1.95,
        "vcas_v":            1.8,
        "mid1_v":            1.0,
        "mid4_v":            0.97,
        "mid_below_drain_v": 0.95,
        "vgb_v":             0.9,
        "cells_off_ua":      4.0,
        "mid_off_v":         1.1,
        "drain_off_v":       2.45,
    }
    assert {name: result[name] for name in expected} == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("params, values", [
    ({},
     [on_kick(0), on_kick(0), overshoot(0.5), overshoot(0.5), off_kick(0), off_kick(0)]),
    ({"vgb_ring": 100e6, "vgb_zeta": 0.9, "hx_zeta": 0.7},
     [on_kick(100e6), on_kick(0), overshoot(0.9), overshoot(0.7), off_kick(0), off_kick(0)]),
    ({"hx_ring": 100e6, "vgb_zeta": 0.7, "hx_zeta": 0.9},
     [on_kick(0), on_kick(100e6), overshoot(0.7), overshoot(0.9), off_kick(0), off_kick(0)]),
    ({"vgb_zeta": 0.5, "hx_zeta": 0.7},
     [on_kick(0), on_kick(0), overshoot(0.5), overshoot(0.7), off_kick(0), off_kick(0)]),
    ({"vgb_zeta": 0.7, "hx_zeta": 0.5},
     [on_kick(0), on_kick(0), overshoot(0.7), overshoot(0.5), off_kick(0), off_kick(0)]),
    ({"vgb_off_ring": 45e6, "hx_zeta": 0.7},
     [on_kick(0), on_kick(0), overshoot(0.5), overshoot(0.7), off_kick(45e6), off_kick(0)]),
    ({"hx_off_ring": 45e6, "vgb_zeta": 0.7},
     [on_kick(0), on_kick(0), overshoot(0.7), overshoot(0.5), off_kick(0), off_kick(45e6)]),
])
def test_kick_overshoot(params, values, tmp_path):
    result = simulate("enable", "bench_enable", tmp_path, **params)
    for name, value in zip(KICKS, values):
        assert result[name] == pytest.approx(value, abs=kick_tolerance(value)), name
    assert result["kick_overshoot_pct"] == pytest.approx(max(result[name] for name in KICKS))
    assert result["kick_overshoot_pct"] == pytest.approx(max(values), abs=1.0)


# Settings of each reading's stand-in, from the largest reading to the
# smallest, with their known answers
ON_RINGS  = [100e6, 50e6, 30e6, 20e6, 15e6, 0]
ZETAS     = [0.25, 0.3, 0.4, 0.5, 0.6, 0.9]
OFF_RINGS = [45e6, 30e6, 20e6, 15e6, 10e6, 0]
SETTINGS  = [("vgb_ring", ON_RINGS, on_kick), ("hx_ring", ON_RINGS, on_kick),
             ("vgb_zeta", ZETAS, overshoot), ("hx_zeta", ZETAS, overshoot),
             ("vgb_off_ring", OFF_RINGS, off_kick), ("hx_off_ring", OFF_RINGS, off_kick)]


@pytest.mark.parametrize("worst", range(len(KICKS)))
def test_each_kick_is_worst_once(worst, tmp_path):
    # Reading k takes rank (k - worst) mod 6, so each case holds six readings
    # over 3 points apart and every pair comes in both orders over the cases.
    params, values = {}, []
    for reading, (name, ranked, answer) in enumerate(SETTINGS):
        params[name] = ranked[(reading - worst) % len(ranked)]
        values.append(answer(params[name]))
    ordered = sorted(values)
    assert max(values) == values[worst]
    assert min(high - low for low, high in zip(ordered, ordered[1:])) > 3
    result = simulate("enable", "bench_enable", tmp_path, **params)
    for name, value in zip(KICKS, values):
        assert result[name] == pytest.approx(value, abs=kick_tolerance(value)), name
    assert result["kick_overshoot_pct"] == pytest.approx(result[KICKS[worst]])
    assert result["kick_overshoot_pct"] == pytest.approx(values[worst], abs=1.0)


# Emitter of an enabled cell, 12.5 ohm at 2.9 mA
EMITTER = 12.5 * 2.9e-3


@pytest.mark.parametrize("params, vce_max, vce_min_on", [
    ({"first_drain": 1.8, "first_bump": 0.4, "last_mid": 0.95, "last_bump": 0.2},
     1.8 + 0.4 - 1.0, 1.8 - 1.0),
    ({"first_drain": 1.85, "first_bump": 0.2, "last_mid": 0.85, "last_bump": 0.4},
     0.85 + 0.4 - EMITTER, 0.85 - EMITTER),
])
def test_worst_vce(params, vce_max, vce_min_on, tmp_path):
    # The first case has both extremes on cell 1's upper device, the second
    # on cell 4's lower device.
    result = simulate("enable", "bench_enable", tmp_path, **params)
    assert result["vce_max_v"] == pytest.approx(vce_max, abs=1e-3)
    assert result["vce_min_on_v"] == pytest.approx(vce_min_on, abs=1e-3)


def test_enable_that_never_crosses_fails(tmp_path):
    # 1 ohm at en holds it near 1 mV behind the bench's 1 kohm.
    with pytest.raises(kit.SimulationError, match="t_en"):
        simulate("enable", "bench_enable", tmp_path, en_load=1)


def test_missing_helper_node_fails(tmp_path):
    stand_in = without("bench_enable", "xbias ", tmp_path)
    with pytest.raises(kit.SimulationError, match="xbias.hx"):
        simulate("enable", stand_in, tmp_path / "run")


@pytest.mark.parametrize("t_start", ["0", "2u"])
def test_bias_that_ignores_enable_fails(t_start, tmp_path):
    # Cells already on before en rises, or still off at 1 us
    with pytest.raises(kit.SimulationError):
        simulate("enable", "bench_enable", tmp_path, t_start=t_start)


def enable_bias_vce():
    """The enable stand-in holds hc at 1.4 V, so vcc - hc follows the
    bench's loaded vcc."""
    vcc = kit.corners()["tt"]["vdd"] * 249.5 / 250
    return BIAS_VCE[:3] + [vcc - 1.40] + BIAS_VCE[4:]


def test_bias_vce_without_bump(tmp_path):
    result = simulate("enable", "bench_enable", tmp_path)
    assert result["bias_vce_max_v"] == pytest.approx(max(enable_bias_vce()), abs=1e-4)


@pytest.mark.parametrize("device", range(10))
def test_bias_vce(device, tmp_path):
    # Even devices peak in the first 20 ns, odd ones in the last 20 ns.
    at = "0" if device % 2 == 0 else "2.68u"
    result = simulate("enable", "bench_enable", tmp_path,
                      bias_device=device, bias_bump=BUMP, bias_at=at)
    assert result["bias_vce_max_v"] == pytest.approx(enable_bias_vce()[device] + BUMP,
                                                     abs=1e-4)


@pytest.mark.parametrize("node", ["x", "hc", "hb", "rcb", "ex"])
def test_missing_bias_node_fails(node, tmp_path):
    stand_in = without("bench_enable", f"b{node} ", tmp_path)
    with pytest.raises(kit.SimulationError, match=rf"xbias\.{node}\)"):
        simulate("enable", stand_in, tmp_path / "run")


def enable_vbe():
    """x - hx is 1.36 V less hx, which sits at 0.6 V from 1.7 us."""
    return CELL_VBE + [0.85, 0.86, 1.36 - 0.60, 0.99, 0.83, 0.79, 0.77, 0.81, 0.80, 0.88]


def test_enable_vbe_without_dip(tmp_path):
    result = simulate("enable", "bench_enable", tmp_path)
    assert result["vbe_reverse_v"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("device", range(18))
def test_enable_vbe(device, tmp_path):
    # Even devices dip while the bias turns off, odd ones at the end of the run
    at = "1.8u" if device % 2 == 0 else "2.675u"
    result = simulate("enable", "bench_enable", tmp_path,
                      dip_device=device, dip=DIP, dip_at=at)
    assert result["vbe_reverse_v"] == pytest.approx(DIP - enable_vbe()[device], abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_enable_vbe_picks_worst(first, second, tmp_path):
    # An input device against the replica cascode, in both orders
    result = simulate("enable", "bench_enable", tmp_path, dip_device=6, dip=first,
                      dip2_device=8, dip2=second)
    vbe = enable_vbe()
    assert result["vbe_reverse_v"] == pytest.approx(max(first - vbe[6], second - vbe[8]),
                                                    abs=1e-4)


@pytest.mark.parametrize("line, node", [("bg2 ", "xdut.g2"), ("brb ", "xbias.rb")])
def test_missing_base_node_fails(line, node, tmp_path):
    stand_in = without("bench_enable", line, tmp_path)
    with pytest.raises(kit.SimulationError, match=re.escape(node)):
        simulate("enable", stand_in, tmp_path / "run")


def test_off_state_supply(tmp_path):
    # 249.5 ohm and 2 mA behind the bench's 0.5 ohm feed
    vdd = kit.corners()["tt"]["vdd"]
    vcc = (vdd - 0.5 * 2e-3) / (1 + 0.5 / 249.5)
    result = simulate("enable", "bench_enable", tmp_path)
    assert result["supply_off_ua"] == pytest.approx((vcc / 249.5 + 2e-3) * 1e6, abs=0.1)
    assert result["supply_mw"] == pytest.approx(25.0, abs=1e-3)


def step_mean(step, tau):
    """Mean over 1.41 to 1.445 us of a rise by step from 1.3 us."""
    return step * (1 - tau / 35e-9 * (math.exp(-110e-9 / tau) - math.exp(-145e-9 / tau)))


@pytest.mark.parametrize("ref_step, last_step, tau", [
    (0.096, 0.096, 5e-9),
    (0, 0.4, 30e-9),
    (-0.05, -0.05, 5e-9),
])
def test_iref_step(ref_step, last_step, tau, tmp_path):
    # The second case moves cell 4 alone and is still rising in the later
    # window.
    expected = 100 * (3 * step_mean(ref_step, tau) + step_mean(last_step, tau)) / 4
    result = simulate("enable", "bench_enable", tmp_path,
                      ref_step=ref_step, last_step=last_step, step_tau=tau)
    assert result["iref_step_pct"] == pytest.approx(expected, abs=0.01)


#==============================================================================
# Power-up
#==============================================================================

COPIES   = ["fh", "fr", "sh", "sr", "fl"]
FALLING  = ["fd", "sd"]
RAMP_END = {"fh": 20e-9, "fr": 20e-9, "sh": 1.01e-6, "sr": 1.01e-6, "fl": 520e-9}


def last_exit(tail, ramp_end, tau):
    """Time after ramp_end at which 1 + tail exp(-t / tau) last leaves 2%
    about its value at 1.6 us, or 0 when it starts inside."""
    if tail == 0:
        return 0.0
    end = math.exp(-(1.6e-6 - ramp_end) / tau)
    reach = end + 0.02 * (1 + tail * end) / abs(tail)
    return max(-tau * math.log(reach), 0.0)


@pytest.mark.parametrize("tails, tau, worst", [
    ({"fh": -0.30, "fr": 0.10, "sh": -0.06, "sr": 0.15, "fl": 0.20}, 20e-9, "fh"),
    ({"fh": 0.12, "fr": 0.35, "sh": 0.08, "sr": -0.20, "fl": -0.05}, 25e-9, "fr"),
    ({"fh": -0.10, "fr": 0.05, "sh": -0.45, "sr": 0.30, "fl": 0.40}, 15e-9, "sh"),
    ({"fh": 0.15, "fr": -0.10, "sh": 0.06, "sr": 0.40, "fl": -0.25}, 30e-9, "sr"),
    ({"fh": 0.20, "fr": -0.15, "sh": 0.30, "sr": -0.10, "fl": -0.40}, 20e-9, "fl"),
    ({"fh": 0.015, "fr": -0.019, "sh": 0.01, "sr": -0.015, "fl": 0.018}, 20e-9, None),
])
def test_powerup_settling(tails, tau, worst, tmp_path):
    # Each copy is the worst once, by an undershoot or an overshoot, and the
    # last case stays inside the band from each ramp's end. xfl settles from
    # the arrival of its reference, and read from the end of its supply ramp
    # it would add about 500 ns to every case.
    settle = {copy: last_exit(tails[copy], RAMP_END[copy], tau) for copy in COPIES}
    if worst:
        assert all(settle[worst] > settle[copy] for copy in COPIES if copy != worst)
    else:
        assert max(settle.values()) == 0
    params = {f"tail_{copy}": tails[copy] for copy in COPIES}
    result = simulate("powerup", "bench_powerup", tmp_path, tail_tau=tau, **params)
    assert result["powerup_settle_ns"] == pytest.approx(max(settle.values()) * 1e9, abs=0.05)


def failed_settling(log):
    """Copies whose settling measure failed, from the lines the bench prints
    for each copy."""
    failed, missed = [], False
    for line in log.splitlines():
        missed = missed or ("t_last" in line and "failed" in line)
        copy = re.match(r"x(\w+): cell current", line)
        if copy:
            if missed:
                failed.append(copy.group(1))
            missed = False
    return failed


@pytest.mark.parametrize("copy", ["fr", "fl"])
@pytest.mark.parametrize("level", [1, 0])
def test_powerup_current_that_never_crosses_fails(copy, level, tmp_path):
    # One copy carries its full current, or none, from the start, and follows
    # a copy that has already set t_last. At 26 ns the tails take xfh and xfr
    # out of the band, and the other copies still lack their supply or
    # reference.
    with pytest.raises(kit.SimulationError, match="t_last"):
        simulate("powerup", "bench_powerup", tmp_path, stuck_copy=COPIES.index(copy),
                 stuck_level=level, tail_fh=-0.3, tail_fr=0.2)
    assert failed_settling((tmp_path / "run.log").read_text()) == [copy]


POWERUP_VCE = CASCODE_VCE + INPUT_VCE + BIAS_VCE


def test_powerup_vce_without_bump(tmp_path):
    result = simulate("powerup", "bench_powerup", tmp_path)
    assert result["powerup_vce_max_v"] == pytest.approx(max(POWERUP_VCE), abs=1e-4)


@pytest.mark.parametrize("device", range(18))
def test_powerup_vce(device, tmp_path):
    # Device k peaks on copy k mod 4, at 30 ns or at the end of the run.
    at = "30n" if device // 4 % 2 == 0 else "1.59u"
    result = simulate("powerup", "bench_powerup", tmp_path, bump_copy=device % 4,
                      bump_device=device, bump=BUMP, bump_at=at)
    assert result["powerup_vce_max_v"] == pytest.approx(POWERUP_VCE[device] + BUMP, abs=1e-4)


@pytest.mark.parametrize("device, at", [(7, "515n"), (12, "1.59u")])
def test_powerup_vce_of_late_copy(device, at, tmp_path):
    # xfl alone peaks, on a cell device while its reference arrives or on a
    # bias device at the end of the run.
    result = simulate("powerup", "bench_powerup", tmp_path, bump_copy=COPIES.index("fl"),
                      bump_device=device, bump=BUMP, bump_at=at)
    assert result["powerup_vce_max_v"] == pytest.approx(POWERUP_VCE[device] + BUMP, abs=1e-4)


def powerup_vbe(vcc):
    """x - hx and hb - hc follow vcc in the power-up stand-in."""
    bias = [0.85, 0.86, 1.36 - (vcc - 1.60), 3.49 - vcc, 0.83, 0.79, 0.77, 0.81, 0.80, 0.88]
    return CELL_VBE + bias


def test_powerup_vbe_without_dip(tmp_path):
    result = simulate("powerup", "bench_powerup", tmp_path)
    assert result["powerup_vbe_reverse_v"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("device", range(18))
def test_powerup_vbe(device, tmp_path):
    # Device k dips on copy k mod 7, at 300 ns or, on the falling copies
    # once they are told apart, at 1.2 us. x - hx and hb - hc dip on xfh at
    # full supply.
    copy = 0 if device in (10, 11) else device % 7
    at = "1.2u" if copy >= 5 else "300n"
    result = simulate("powerup", "bench_powerup", tmp_path, dip_copy=copy,
                      dip_device=device, dip=DIP, dip_at=at)
    expected = DIP - powerup_vbe(kit.corners()["tt"]["vdd"])[device]
    assert result["powerup_vbe_reverse_v"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_powerup_vbe_picks_worst(first, second, tmp_path):
    # Cell 2's cascode on the slow fall against the helper supply's diode on
    # the ramped copy, in both orders
    result = simulate("powerup", "bench_powerup", tmp_path,
                      dip_copy=(COPIES + FALLING).index("sd"), dip_device=1, dip=first, dip_at="1.2u",
                      dip2_copy=COPIES.index("fr"), dip2_device=13, dip2=second,
                      dip2_at="300n")
    vbe = powerup_vbe(kit.corners()["tt"]["vdd"])
    expected = max(first - vbe[1], second - vbe[13])
    assert result["powerup_vbe_reverse_v"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("line, node", [("bd4 ", "xamp.d4"), ("bhb ", "xbias.hb"),
                                        ("bg3 ", "xamp.g3"), ("bqxb ", "xbias.qxb")])
def test_missing_powerup_node_fails(line, node, tmp_path):
    stand_in = without("bench_powerup", line, tmp_path)
    with pytest.raises(kit.SimulationError, match=re.escape(node)):
        simulate("powerup", stand_in, tmp_path / "run")


#==============================================================================
# Eye
#==============================================================================

@pytest.mark.parametrize("device", range(8))
def test_least_vce_under_signal(device, tmp_path):
    # A 0.4 V dip on one device, just inside the judged periods or at their
    # end, and a deeper one on the other device of its cell just before them
    cascode, input_device = min(CASCODE_VCE), min(INPUT_VCE)
    if device < 4:
        cascode = CASCODE_VCE[device] - 0.4
    else:
        input_device = INPUT_VCE[device - 4] - 0.4
    result = simulate("eye", "bench_eye", tmp_path, dip_device=device, dip=0.4,
                      dip_at="12.75n" if device % 2 == 0 else "38n",
                      early_device=(device + 4) % 8, early_dip=0.9)
    assert result["vce_min_cascode_v"] == pytest.approx(cascode, abs=1e-4)
    assert result["vce_min_input_v"] == pytest.approx(input_device, abs=1e-4)
    assert result["vce_min_v"] == pytest.approx(min(cascode, input_device), abs=1e-4)
    assert result["vce_max_v"] == pytest.approx(max(CASCODE_VCE), abs=1e-4)
    assert result["supply_mw"] == pytest.approx(25.0, abs=1e-3)


def test_missing_eye_node_fails(tmp_path):
    stand_in = without("bench_eye", "bd3 ", tmp_path)
    with pytest.raises(kit.SimulationError, match=re.escape("xdut.d3")):
        simulate("eye", stand_in, tmp_path / "run")
