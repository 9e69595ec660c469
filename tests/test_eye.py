#------------------------------------------------------------------------------
# test_eye.py   Eye measurement on waveforms of known eye
#------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from ladder import eye, kit, prbs

CASES = pathlib.Path(__file__).parent / "cases"

UI    = prbs.UNIT_INTERVAL
STEP  = 1e-12
START = prbs.PERIOD * UI
STOP  = prbs.BITS * UI
BITS  = prbs.pattern(prbs.BITS + 20)


#==============================================================================
# Synthetic waveforms
#==============================================================================

def nrz(levels, ramp, delay=0.0, rising_delay=0.0, time=None):
    """Per-bit levels joined by linear ramps centred on the bit boundaries,
    laid out as the source lays out the PRBS7 and then delayed."""
    if time is None:
        time = np.arange(START, STOP + STEP / 2, STEP)
    first_boundary = prbs.bit_centre(0) - UI / 2 + delay
    corners = [(first_boundary - UI, levels[0])]
    for index in range(1, len(levels)):
        before, after = levels[index - 1], levels[index]
        if after == before:
            continue
        boundary = first_boundary + index * UI
        if after > before:
            boundary += rising_delay
        corners.append((boundary - ramp / 2, before))
        corners.append((boundary + ramp / 2, after))
    corners = np.array(corners)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def levels(amplitude, changes=None):
    values = [amplitude / 2 if bit else -amplitude / 2 for bit in BITS]
    for index, value in (changes or {}).items():
        values[index] = value
    return values


def bit_phase(time, delay):
    """Position within the bit, 0 at the boundary and 1 at the next one."""
    first_boundary = prbs.bit_centre(0) - UI / 2 + delay
    return ((time - first_boundary) / UI) % 1.0


def bits_in_window(value, count, delay):
    """Stream indices of bits equal to value whose centres lie well inside
    the window, from its start onwards."""
    found = [index for index, bit in enumerate(BITS)
             if bit == value
             and START + 2 * UI < prbs.bit_centre(index) + delay < STOP - 2 * UI]
    return found[:count] if count > 0 else found[count:]


#==============================================================================
# Known eyes
#==============================================================================

def test_clean_eye_through_an_inverting_stage():
    amplitude = 0.5
    time, volts = nrz(levels(amplitude), ramp=30e-12, delay=237.3e-12)
    result = eye.measure(time, 1.1 - volts)
    assert result.polarity == -1
    assert result.height == pytest.approx(amplitude, abs=1e-4)
    assert result.width == pytest.approx(1.0, abs=0.003)
    assert result.level == pytest.approx(-1.1, abs=2e-3)


def test_non_inverting_stage():
    time, volts = nrz(levels(0.3), ramp=30e-12, delay=61.0e-12)
    result = eye.measure(time, volts)
    assert result.polarity == 1
    assert result.height == pytest.approx(0.3, abs=1e-4)


def test_post_cursor_isi():
    # One post cursor of 0.25 of the main one: the height loses 25% and the
    # crossings spread over 0.25 of half the 40 ps ramp, 5 ps.
    amplitude, cursor, ramp, delay = 0.5, 0.25, 40e-12, 143.7e-12
    time, main = nrz(levels(amplitude), ramp=ramp, delay=delay)
    _, late = nrz(levels(amplitude), ramp=ramp, delay=delay + UI)
    result = eye.measure(time, -(main + cursor * late))
    assert result.height == pytest.approx(amplitude * (1 - cursor), abs=1e-3)
    assert result.width == pytest.approx(1 - cursor * ramp / 2 / UI,
                                         abs=0.003)


@pytest.mark.parametrize("sense", [1, -1])
def test_jitter_on_rising_edges(sense):
    # Rising source edges 15 ps late: the eye loses 0.15 UI of width and no
    # height, whichever way the stage inverts.
    amplitude, jitter = 0.4, 15e-12
    time, volts = nrz(levels(amplitude), ramp=30e-12, delay=88.8e-12,
                      rising_delay=jitter)
    result = eye.measure(time, sense * volts)
    assert result.height == pytest.approx(amplitude, abs=1e-3)
    assert result.width == pytest.approx(1 - jitter / UI, abs=0.003)


def test_closed_eye_is_measured():
    # Pre and post cursors of 0.6 each close the eye by 0.2 of the amplitude.
    amplitude, ramp, delay = 0.5, 30e-12, 150.0e-12
    time, main = nrz(levels(amplitude), ramp=ramp, delay=delay)
    _, early = nrz(levels(amplitude), ramp=ramp, delay=delay - UI)
    _, late = nrz(levels(amplitude), ramp=ramp, delay=delay + UI)
    result = eye.measure(time, main + 0.6 * (early + late))
    assert result.height == pytest.approx(-0.2 * amplitude, abs=1e-3)
    assert result.width == 0.0


#==============================================================================
# Worst cases picked in either order
#==============================================================================

@pytest.mark.parametrize("dips", [(0.03, 0.05), (0.05, 0.03)])
def test_least_one(dips):
    amplitude, delay = 0.4, 120.0e-12
    early, late = bits_in_window(1, 1, delay) + bits_in_window(1, -1, delay)
    changes = {early: amplitude / 2 - dips[0], late: amplitude / 2 - dips[1]}
    time, volts = nrz(levels(amplitude, changes), ramp=30e-12, delay=delay)
    result = eye.measure(time, -volts)
    assert result.height == pytest.approx(amplitude - 0.05, abs=1e-4)


@pytest.mark.parametrize("bumps", [(0.02, 0.07), (0.07, 0.02)])
def test_greatest_zero(bumps):
    amplitude, delay = 0.4, 120.0e-12
    early, late = bits_in_window(0, 1, delay) + bits_in_window(0, -1, delay)
    changes = {early: -amplitude / 2 + bumps[0],
               late: -amplitude / 2 + bumps[1]}
    time, volts = nrz(levels(amplitude, changes), ramp=30e-12, delay=delay)
    result = eye.measure(time, -volts)
    assert result.height == pytest.approx(amplitude - 0.07, abs=1e-4)


@pytest.mark.parametrize("droop_first", [True, False])
def test_best_phase_early_or_late(droop_first):
    # Both levels shrink by 40% across the bit, from its start or towards
    # its end. The best phase then sits at the edge of the flat part, 35 ps
    # from the centre with a 30 ps ramp, where 15% of the droop remains.
    amplitude, ramp, delay, droop = 0.4, 30e-12, 123.0e-12, 0.4
    time, volts = nrz(levels(amplitude), ramp=ramp, delay=delay)
    position = bit_phase(time, delay)
    if not droop_first:
        position = 1 - position
    result = eye.measure(time, volts * (1 - droop * position))
    assert result.height == pytest.approx(amplitude * (1 - 0.15 * droop),
                                          abs=2e-3)
    if droop_first:
        assert result.phase == pytest.approx(-35e-12, abs=3e-12)
    else:
        assert result.phase == pytest.approx(35e-12, abs=3e-12)


#==============================================================================
# Inputs that must fail
#==============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(eye.EyeError, match="no waveform file"):
        eye.read_waveform(tmp_path / eye.WAVEFORM)


def test_empty_file():
    with pytest.raises(eye.EyeError, match="empty"):
        eye.read_waveform(CASES / "eye_empty.txt")


def test_garbled_value():
    with pytest.raises(eye.EyeError, match=r"eye_garbled.txt:4: not a number"):
        eye.read_waveform(CASES / "eye_garbled.txt")


def test_error_text_in_file():
    with pytest.raises(eye.EyeError, match=r":3: expected time and voltage"):
        eye.read_waveform(CASES / "eye_error_text.txt")


def test_time_running_backwards():
    with pytest.raises(eye.EyeError, match="does not increase"):
        eye.read_waveform(CASES / "eye_backwards.txt")


def test_too_short():
    time, volts = nrz(levels(0.4), ramp=30e-12, time=np.arange(
        START, START + 1.5 * prbs.PERIOD * UI, STEP))
    with pytest.raises(eye.EyeError, match="shorter than 2 pattern periods"):
        eye.measure(time, volts)


def test_too_coarse():
    time, volts = nrz(levels(0.4), ramp=30e-12,
                      time=np.arange(START, STOP + 1e-12, 20e-12))
    with pytest.raises(eye.EyeError, match="gap"):
        eye.measure(time, volts)


def test_flat_waveform():
    time = np.arange(START, STOP + STEP / 2, STEP)
    with pytest.raises(eye.EyeError, match="flat"):
        eye.measure(time, np.full_like(time, 0.7))


def test_waveform_unrelated_to_the_pattern():
    time = np.arange(START, STOP + STEP / 2, STEP)
    noise = np.random.default_rng(7).normal(0.0, 0.1, size=len(time))
    with pytest.raises(eye.EyeError, match="does not follow the pattern"):
        eye.measure(time, noise)


def test_value_not_finite():
    time, volts = nrz(levels(0.4), ramp=30e-12)
    volts[5000] = np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        eye.measure(time, volts)


#==============================================================================
# Post script
#==============================================================================

def run_post(folder):
    environ = dict(os.environ)
    environ.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environ["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "ladder", "eye-post"],
                          cwd=kit.ROOT, env=environ, capture_output=True,
                          text=True)


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


def test_post_prints_both_figures(tmp_path):
    time, volts = nrz(levels(0.4), ramp=30e-12, delay=200.0e-12,
                      rising_delay=15e-12)
    np.savetxt(tmp_path / eye.WAVEFORM, np.column_stack([time, -volts]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["height_mv"] == pytest.approx(400, abs=1)
    assert values["width_ui"] == pytest.approx(0.85, abs=0.003)


def test_post_reports_a_closed_eye(tmp_path):
    time, main = nrz(levels(0.5), ramp=30e-12, delay=150.0e-12)
    _, early = nrz(levels(0.5), ramp=30e-12, delay=150.0e-12 - UI)
    _, late = nrz(levels(0.5), ramp=30e-12, delay=150.0e-12 + UI)
    np.savetxt(tmp_path / eye.WAVEFORM,
               np.column_stack([time, main + 0.6 * (early + late)]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["height_mv"] == pytest.approx(-100, abs=1)
    assert values["width_ui"] == 0


def test_post_fails_without_waveform(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "no waveform file" in result.stderr


def test_post_fails_on_garbled_waveform(tmp_path):
    (tmp_path / eye.WAVEFORM).write_text(
        (CASES / "eye_garbled.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_post_fails_without_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
