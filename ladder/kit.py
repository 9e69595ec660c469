#------------------------------------------------------------------------------
# kit.py   Kit model headers and ngspice runs outside sign-off
#------------------------------------------------------------------------------
"""Corner headers for the IHP SG13G2 models and a plain ngspice runner.

The corners are read from the locked limits file, so the sizing flow and the
sign-off benches simulate the same process, supply and temperature.
"""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "resonant_ladder.limits.toml"

PROCESS_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
LEVEL = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerHBT.lib").is_file():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {path}")
    return path


def corners(limits=LIMITS):
    """Corner tables of the limits file, by name."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def header(corner, vdd=None, temp=None):
    """Model, temperature and parameter lines for one corner."""
    models = pdk_models() / "models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib {PROCESS_MOS[process]}",
        f".lib {models}/cornerMOShv.lib {PROCESS_MOS[process]}",
        f".lib {models}/cornerRES.lib res_{LEVEL[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib cap_{LEVEL[corner.get('cap')]}",
        f".lib {models}/cornerHBT.lib hbt_{LEVEL[corner.get('hbt')]}",
        f".lib {models}/cornerDIO.lib {DIODE[process]}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck, workdir, name="run", timeout=600):
    """Run one deck in batch mode in workdir and return its log text."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
            text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "could not find" in line.lower()
           or "unknown subckt" in line.lower()]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return log


def printed(log, expression):
    """Value of one `print` line of an ngspice log."""
    key = expression.replace(" ", "").lower()
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.replace(" ", "").lower() == key:
            try:
                return float(value.split()[0].split(",")[0])
            except (IndexError, ValueError):
                break
    raise SimulationError(f"ngspice printed no {expression}")
