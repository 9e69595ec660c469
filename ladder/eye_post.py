#------------------------------------------------------------------------------
# eye_post.py   Eye figures from the eye testbench run
#------------------------------------------------------------------------------
"""Reads the output waveform that the eye testbench wrote in $SIGNOFF_DIR and
prints height_mv and width_ui. Exits non-zero, printing no figure, when the
waveform is missing or cannot be measured.

Usage: python3 -m ladder eye-post
"""

import os
import pathlib
import sys

from ladder import eye


def run_folder(environ, name):
    """The run folder that sign-off gives a post step, or None, said on stderr."""
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
    return folder


def post(environ=None):
    folder = run_folder(environ, "eye_post")
    if not folder:
        return 2

    path = pathlib.Path(folder) / eye.WAVEFORM
    try:
        time, volts = eye.read_waveform(path)
        result = eye.measure(time, volts)
    except eye.EyeError as error:
        print(f"eye_post: {error}", file=sys.stderr)
        return 1

    sense = "inverting" if result.polarity < 0 else "non-inverting"
    print(f"eye_post: {sense}, delay {result.delay * 1e12:.1f} ps, best "
          f"phase {result.phase * 1e12:+.1f} ps, mid level "
          f"{result.level * 1e3:.1f} mV, correlation {result.correlation:.3f}",
          file=sys.stderr)
    print(f"height_mv = {result.height * 1e3:.2f}")
    print(f"width_ui = {result.width:.4f}")
    return 0
