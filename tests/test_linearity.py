#------------------------------------------------------------------------------
# test_linearity.py   Compression point and OIP3 measurement
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ladder import linearity

STEP = 1e-12


def port_amplitude(drive_dbm):
    """Peak voltage at a matched input for the available power of the drive."""
    return math.sqrt(2 * linearity.LOAD * 1e-3 * 10 ** (drive_dbm / 10))


def cubic(x, gain=3.0, third=6.0):
    return gain * x - third * x ** 3


def write_wave(path, volts):
    time = np.arange(len(volts)) * STEP
    path.write_text("\n".join(f" {t:.6e}  {v:.9e}" for t, v in zip(time, volts)) + "\n")


def one_tone(drive_dbm, samples=2001):
    time = np.arange(samples) * STEP
    return cubic(port_amplitude(drive_dbm) * np.sin(2 * np.pi * linearity.CARRIER * time))


def two_tone(drive_dbm, samples=5001):
    time = np.arange(samples) * STEP
    amplitude = port_amplitude(drive_dbm)
    x = sum(amplitude * np.sin(2 * np.pi * f * time) for f in linearity.TONES)
    return cubic(x)


def expected_p1db_in(gain=3.0, third=6.0):
    peak = math.sqrt((1 - 10 ** (-1 / 20)) * gain / (0.75 * third))
    return 10 * math.log10(peak ** 2 / (2 * linearity.LOAD) / 1e-3)


def expected_oip3(gain=3.0, third=6.0):
    peak = gain * math.sqrt(4 * gain / (3 * third))
    return 10 * math.log10(peak ** 2 / (2 * linearity.LOAD) / 1e-3)


#==============================================================================
# Tones
#==============================================================================

def test_amplitude_of_a_known_sine():
    time = np.arange(2000) * STEP
    volts = 0.3 * np.sin(2 * np.pi * 8e9 * time + 0.4) + 0.1
    assert linearity.amplitude(time, volts, 8e9) == pytest.approx(0.3, rel=1e-6)
    assert linearity.amplitude(time, volts, 8.5e9) == pytest.approx(0, abs=1e-9)


def test_dbm_of_a_known_sine():
    # 1 V peak into 50 ohm is 10 mW
    assert linearity.dbm(1.0) == pytest.approx(10.0)
    assert linearity.dbm(0.0) == -math.inf


def test_window_holds_whole_periods():
    time = np.arange(2001) * STEP
    short, _ = linearity.window(time, time, [8e9])
    assert len(short) == 2000
    # 20 to 40 ps spans a third of a period at most
    time = np.arange(41) * STEP
    with pytest.raises(linearity.LinearityError, match="whole periods"):
        linearity.window(time, time, [8.1e9])


#==============================================================================
# Compression and intercept
#==============================================================================

def compression_sweep():
    drives = np.arange(-30, 4.5, 0.5)
    time = np.arange(2000) * STEP
    outputs = []
    for drive in drives:
        wave = cubic(port_amplitude(drive) * np.sin(2 * np.pi * 8e9 * time))
        outputs.append(linearity.dbm(linearity.amplitude(time, wave, 8e9)))
    return drives, outputs


def test_compression_of_a_cubic():
    drives, outputs = compression_sweep()
    point = linearity.compression(drives, outputs)
    assert point.gain_db == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert point.input_dbm == pytest.approx(expected_p1db_in(), abs=0.05)
    assert point.output_dbm == pytest.approx(point.input_dbm + point.gain_db - 1)


def test_compression_in_either_order():
    drives, outputs = compression_sweep()
    forward = linearity.compression(drives, outputs)
    backward = linearity.compression(drives[::-1], outputs[::-1])
    assert backward == forward


def test_compression_not_reached_fails():
    drives = [-30, -20, -10]
    with pytest.raises(linearity.LinearityError, match="no 1 dB compression"):
        linearity.compression(drives, [d + 9 for d in drives])


def test_compression_needs_levels():
    with pytest.raises(linearity.LinearityError, match="levels"):
        linearity.compression([-10, 0], [0, 9])


def test_intercept_of_a_cubic():
    drives = [-30, -26, -22]
    time = np.arange(5000) * STEP
    tones, products = [], []
    for drive in drives:
        x = sum(port_amplitude(drive) * np.sin(2 * np.pi * f * time) for f in linearity.TONES)
        wave = cubic(x)
        tones.append(np.mean([linearity.dbm(linearity.amplitude(time, wave, f))
                              for f in linearity.TONES]))
        products.append(np.mean([linearity.dbm(linearity.amplitude(time, wave, f))
                                 for f in linearity.PRODUCTS]))
    third = linearity.intercept(drives, tones, products)
    assert third.output_dbm == pytest.approx(expected_oip3(), abs=0.1)
    assert third.slope == pytest.approx(3.0, abs=0.05)
    assert third.input_dbm == pytest.approx(third.output_dbm - 20 * math.log10(3.0), abs=0.05)
    backward = linearity.intercept(drives[::-1], tones[::-1], products[::-1])
    assert backward == third


#==============================================================================
# Testbench folder
#==============================================================================

def bench_folder(folder):
    for drive in (-20, -14, -10, -8, -6, -5, -4, -3, -2, 0, 2):
        write_wave(folder / f"{linearity.ONE_TONE}{drive}.txt", one_tone(drive))
    for drive in (-30, -26, -22):
        write_wave(folder / f"{linearity.TWO_TONE}{drive}.txt", two_tone(drive))


def test_measure_folder(tmp_path):
    bench_folder(tmp_path)
    point, third = linearity.measure(tmp_path)
    assert point.input_dbm == pytest.approx(expected_p1db_in(), abs=0.3)
    assert third.output_dbm == pytest.approx(expected_oip3(), abs=0.1)


def test_post_prints_figures(tmp_path, capsys):
    bench_folder(tmp_path)
    assert linearity.post({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = capsys.readouterr().out
    for name in ("gain_8g_db", "p1db_in_dbm", "p1db_out_dbm", "oip3_dbm", "iip3_dbm",
                 "im3_slope"):
        assert f"{name} = " in printed


def test_post_without_folder_fails(capsys):
    assert linearity.post({}) == 2
    assert " = " not in capsys.readouterr().out


def test_post_missing_two_tone_fails(tmp_path, capsys):
    bench_folder(tmp_path)
    for path in tmp_path.glob(f"{linearity.TWO_TONE}*"):
        path.unlink()
    assert linearity.post({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_waveform_fails(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / f"{linearity.ONE_TONE}-8.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(linearity.LinearityError, match="not a number"):
        linearity.measure(tmp_path)


def test_uneven_grid_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(f"{t:.4e} 0.1" for t in np.r_[np.arange(20) * STEP, 25 * STEP]))
    with pytest.raises(linearity.LinearityError, match="uniform"):
        linearity.read_waveform(path)


def test_unnamed_level_fails(tmp_path):
    bench_folder(tmp_path)
    write_wave(tmp_path / f"{linearity.ONE_TONE}high.txt", one_tone(-8))
    with pytest.raises(linearity.LinearityError, match="no drive level"):
        linearity.measure(tmp_path)
