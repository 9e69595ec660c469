#------------------------------------------------------------------------------
# linearity.py   Compression point and OIP3 from tone waveforms
#------------------------------------------------------------------------------
"""Output 1 dB compression and third-order intercept of the linearity
testbench, from the waveforms that it writes in $SIGNOFF_DIR.

A tone's amplitude is one bin of a discrete Fourier transform over a window
that holds whole periods of it, so a tone that does not fit the window is an
error rather than a leaky estimate. Powers are into the 50 ohm load, and the
drive is the available power of the 50 ohm source.

Usage: python3 -m ladder linearity-post
"""

import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

from ladder import eye_post

LOAD = 50.0

# Waveform files of the testbench, the level in dBm after the prefix
ONE_TONE = "one_tone_"
TWO_TONE = "two_tone_"
CARRIER = 8e9
TONES = (7.8e9, 8.2e9)
PRODUCTS = (7.4e9, 8.6e9)

# A window must hold whole periods within this share of one sample
FIT = 0.05
MIN_LEVELS = 3


class LinearityError(ValueError):
    """A waveform or sweep that cannot be measured."""


#==============================================================================
# Waveforms and tones
#==============================================================================

def read_waveform(path):
    """Time and voltage of a wrdata file on a uniform grid."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()[:2]])
        except ValueError:
            raise LinearityError(f"{path}:{number}: not a number pair") from None
        if len(rows[-1]) != 2:
            raise LinearityError(f"{path}:{number}: expected time and voltage")
    if len(rows) < 16:
        raise LinearityError(f"{path}: too few samples ({len(rows)})")
    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise LinearityError(f"{path}: time grid is not uniform")
    if not np.all(np.isfinite(data[:, 1])):
        raise LinearityError(f"{path}: voltage is not finite")
    return data[:, 0], data[:, 1]


def window(time, volts, frequencies):
    """The leading samples that span whole periods of every frequency."""
    step = time[1] - time[0]
    for count in range(len(time), len(time) // 2, -1):
        span = count * step
        if all(abs(span * f - round(span * f)) <= FIT * step * f for f in frequencies):
            return time[:count], volts[:count]
    raise LinearityError("no window holds whole periods of "
                         + ", ".join(f"{f / 1e9:g} GHz" for f in frequencies))


def amplitude(time, volts, frequency):
    """Peak amplitude of one tone over the given window."""
    phase = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2 * abs(np.sum(volts * phase)) / len(volts)


def dbm(peak, load=LOAD):
    """Power of a sine of this peak voltage into the load."""
    if peak <= 0:
        return -math.inf
    return 10 * math.log10(peak ** 2 / (2 * load) / 1e-3)


#==============================================================================
# Compression and intercept
#==============================================================================

@dataclasses.dataclass(frozen=True)
class Compression:
    gain_db: float         # small-signal, at the lowest drive
    input_dbm: float       # available input power at 1 dB compression
    output_dbm: float      # output power there


def compression(drive_dbm, output_dbm):
    """1 dB compression point, interpolated between the two drives around it."""
    drive = np.asarray(drive_dbm, dtype=float)
    output = np.asarray(output_dbm, dtype=float)
    if len(drive) != len(output) or len(drive) < MIN_LEVELS:
        raise LinearityError(f"compression needs {MIN_LEVELS} or more levels")
    order = np.argsort(drive)
    drive, output = drive[order], output[order]
    if np.any(np.diff(drive) <= 0):
        raise LinearityError("compression drives repeat")
    gain = output - drive
    small = gain[0]
    below = np.nonzero(gain <= small - 1)[0]
    if not len(below):
        raise LinearityError(f"no 1 dB compression up to {drive[-1]:g} dBm "
                             f"(gain fell {small - gain[-1]:.2f} dB)")
    upper = below[0]
    if upper == 0:
        raise LinearityError("compressed at the lowest drive")
    share = (small - 1 - gain[upper - 1]) / (gain[upper] - gain[upper - 1])
    at = drive[upper - 1] + share * (drive[upper] - drive[upper - 1])
    return Compression(float(small), float(at), float(at + small - 1))


@dataclasses.dataclass(frozen=True)
class Intercept:
    output_dbm: float      # OIP3 at the lowest drive
    input_dbm: float       # IIP3 there
    slope: float           # dB of third-order product per dB of drive


def intercept(drive_dbm, tone_dbm, product_dbm):
    """Third-order intercept from tone and product powers per tone."""
    drive = np.asarray(drive_dbm, dtype=float)
    tone = np.asarray(tone_dbm, dtype=float)
    product = np.asarray(product_dbm, dtype=float)
    if not (len(drive) == len(tone) == len(product)) or len(drive) < 2:
        raise LinearityError("the intercept needs two or more levels")
    order = np.argsort(drive)
    drive, tone, product = drive[order], tone[order], product[order]
    if not np.all(np.isfinite(product)):
        raise LinearityError("a third-order product is missing")
    slope = float(np.polyfit(drive, product, 1)[0])
    output = tone[0] + (tone[0] - product[0]) / 2
    return Intercept(float(output), float(output - (tone[0] - drive[0])), slope)


#==============================================================================
# Testbench run
#==============================================================================

def levels(folder, prefix):
    """Waveform files of one sweep, by drive level in dBm."""
    found = {}
    for path in pathlib.Path(folder).glob(f"{prefix}*.txt"):
        match = re.fullmatch(re.escape(prefix) + r"(-?\d+(?:\.\d+)?)\.txt", path.name)
        if not match:
            raise LinearityError(f"{path.name}: no drive level in the name")
        found[float(match.group(1))] = path
    if not found:
        raise LinearityError(f"{folder}: no {prefix}*.txt waveforms")
    return dict(sorted(found.items()))


def measure(folder):
    one = levels(folder, ONE_TONE)
    output = []
    for path in one.values():
        time, volts = window(*read_waveform(path), [CARRIER])
        output.append(dbm(amplitude(time, volts, CARRIER)))
    point = compression(list(one), output)

    two = levels(folder, TWO_TONE)
    tone, product = [], []
    for path in two.values():
        time, volts = window(*read_waveform(path), TONES + PRODUCTS)
        tone.append(np.mean([dbm(amplitude(time, volts, f)) for f in TONES]))
        product.append(np.mean([dbm(amplitude(time, volts, f)) for f in PRODUCTS]))
    third = intercept(list(two), tone, product)
    return point, third


def post(environ=None):
    folder = eye_post.run_folder(environ, "linearity_post")
    if not folder:
        return 2
    try:
        point, third = measure(folder)
    except LinearityError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    print(f"gain_8g_db = {point.gain_db:.3f}")
    print(f"p1db_in_dbm = {point.input_dbm:.2f}")
    print(f"p1db_out_dbm = {point.output_dbm:.2f}")
    print(f"oip3_dbm = {third.output_dbm:.2f}")
    print(f"iip3_dbm = {third.input_dbm:.2f}")
    print(f"im3_slope = {third.slope:.3f}")
    return 0
