#------------------------------------------------------------------------------
# passives.py   Kit passive values measured in ngspice
#------------------------------------------------------------------------------

import dataclasses

import numpy as np

from ladder import kit

# rppd widths in um at the one length that the blocks draw, from the
# narrowest line to the decoupling damper. Other lengths do not follow the
# same width law, so they are refused rather than extrapolated.
RPPD_LENGTH = 0.5e-6
RPPD_WIDTHS = [0.5, 1, 2, 4, 8, 16, 45]


class PassiveError(RuntimeError):
    """A kit passive that cannot be measured or a size it does not model."""


def check_length(length):
    if abs(length - RPPD_LENGTH) > 1e-12:
        raise PassiveError(f"rppd of {length * 1e6:g} um length is not modelled, "
                           f"only {RPPD_LENGTH * 1e6:g} um")


@dataclasses.dataclass
class Passives:
    """Small-signal values of the kit passives at one corner, from ngspice."""
    corner: str
    mim_area: float         # F/m2
    mim_perimeter: float    # F/m
    mim_series: float       # ohm
    wire_scale: float       # cparasitic multiplier
    rppd_sheet: float       # ohm per square
    rppd_end: float         # ohm m, both heads, divided by w
    rppd_offset: float      # m added to the drawn width
    rppd_area: float        # F/m2 of (l + head) w, whole resistor
    rppd_edge: float        # F/m of (l + head + w), whole resistor
    rppd_near: float        # share of that capacitance seen with the far end grounded

    RPPD_HEAD = 0.86e-6

    def mim(self, width, length=None):
        length = width if length is None else length
        return self.mim_area * width * length + self.mim_perimeter * 2 * (width + length)

    def mim_side(self, capacitance):
        """Side of the square MIM of a given capacitance."""
        a, b, c = self.mim_area, 4 * self.mim_perimeter, -capacitance
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)

    def rppd(self, width, length):
        check_length(length)
        return (self.rppd_sheet * length / (width + self.rppd_offset)
                + self.rppd_end / width)

    def rppd_width(self, resistance, length):
        """Width of an rppd of a given resistance and length."""
        check_length(length)
        a = resistance
        b = resistance * self.rppd_offset - self.rppd_sheet * length - self.rppd_end
        c = -self.rppd_end * self.rppd_offset
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)

    def rppd_stamps(self, width, length, omega):
        """Admittance across an rppd and from each end to the substrate.

        The body capacitance is distributed, so the first-order two-port
        holds half the total at each end and a negative share across.
        """
        shunt = self.rppd_shunt(width, length)
        across = 1 / self.rppd(width, length) - 1j * omega * (0.5 - self.rppd_near) * shunt
        return across, 0.5j * omega * shunt

    def rppd_shunt(self, width, length):
        """Substrate capacitance of an rppd, whole resistor."""
        check_length(length)
        run = length + self.RPPD_HEAD
        return self.rppd_area * run * width + self.rppd_edge * (run + width)


def mim_admittance(capacitance, omega, passives):
    if capacitance <= 0:
        return np.zeros_like(omega, complex)
    return 1 / (passives.mim_series + 1 / (1j * omega * capacitance))


PASSIVE_DECK = """\
* kit passives
{header}
{rppd}
* MIM and wire loads
vm1 m1 0 dc 0 ac 1
xm1 m1 0 cap_cmim w=10u l=10u
vm2 m2 0 dc 0 ac 1
xm2 m2 0 cap_cmim w=50u l=50u
vw1 w1 0 dc 0 ac 1
xw1 w1 0 cparasitic c=1p
.control
ac lin 1 1G 1G
let omega = 2*pi*frequency
{prints}
print imag(-i(vm1))/omega imag(-i(vm2))/omega real(-1/i(vm2))
print imag(-i(vw1))/omega
.endc
.end
"""

# Resistance at zero bias with one end grounded, substrate capacitance with
# both ends driven
RPPD_PROBE = """\
va{n} a{n} 0 dc 0 ac 1
xra{n} a{n} 0 0 rppd w={w}u l={l:g}u b=0
vs{n} s{n} 0 dc 0 ac 1
xrs{n} s{n} s{n} 0 rppd w={w}u l={l:g}u b=0"""


def measure_passives(corner_name, workdir, header=None):
    """Fit the kit passive values at one corner from one ngspice run, with
    the models of the corner or of a given header file."""
    corner = kit.corners()[corner_name]
    probes = "\n".join(RPPD_PROBE.format(n=n, w=w, l=RPPD_LENGTH * 1e6)
                       for n, w in enumerate(RPPD_WIDTHS))
    prints = "\n".join(f"print real(-1/i(va{n})) imag(-i(va{n}))/omega imag(-i(vs{n}))/omega"
                       for n in range(len(RPPD_WIDTHS)))
    models = kit.header(corner) if header is None else f".include {header}"
    deck = PASSIVE_DECK.format(header=models, rppd=probes, prints=prints)
    log = kit.run(deck, workdir, "passives")
    value = lambda text: kit.printed(log, text)

    widths = np.array(RPPD_WIDTHS) * 1e-6
    count = len(RPPD_WIDTHS)
    resistance = np.array([value(f"real(-1/i(va{n}))") for n in range(count)])
    shunts = np.array([value(f"imag(-i(vs{n}))/omega") for n in range(count)])
    near = np.array([value(f"imag(-i(va{n}))/omega") for n in range(count)]) / shunts
    if np.ptp(near) > 0.01:
        raise PassiveError(f"rppd capacitance share varies with width: {near}")

    # Width offset by a scan, sheet and head terms by least squares
    best = None
    for offset in np.arange(0, 60.5e-9, 0.5e-9):
        rows = np.column_stack([RPPD_LENGTH / (widths + offset), 1 / widths])
        fit, *_ = np.linalg.lstsq(rows, resistance, rcond=None)
        error = np.max(np.abs(rows @ fit / resistance - 1))
        if best is None or error < best[0]:
            best = (error, offset, fit)
    error, offset, (sheet, end) = best
    if error > 2e-4:
        raise PassiveError(f"rppd resistance departs {error:.2%} from sheet and head terms")

    run = RPPD_LENGTH + Passives.RPPD_HEAD
    rows = np.column_stack([run * widths, run + widths])
    (area, edge), *_ = np.linalg.lstsq(rows, shunts, rcond=None)

    small, large = value("imag(-i(vm1))/omega"), value("imag(-i(vm2))/omega")
    rows = np.array([[100e-12, 40e-6], [2500e-12, 200e-6]])
    mim_area, mim_perimeter = np.linalg.solve(rows, [small, large])

    passives = Passives(
        corner=corner_name, mim_area=float(mim_area),
        mim_perimeter=float(mim_perimeter),
        mim_series=value("real(-1/i(vm2))"),
        wire_scale=value("imag(-i(vw1))/omega") / 1e-12,
        rppd_sheet=float(sheet), rppd_end=float(end), rppd_offset=float(offset),
        rppd_area=float(area), rppd_edge=float(edge), rppd_near=float(np.mean(near)))
    if not (1.2e-3 < passives.mim_area < 1.8e-3 and 150 < passives.rppd_sheet < 400):
        raise PassiveError(f"kit passives out of range at {corner_name}: {passives}")
    return passives
