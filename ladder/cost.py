#------------------------------------------------------------------------------
# cost.py   Annealer variables and cost of rl_amp
#------------------------------------------------------------------------------

import math

import numpy as np

from ladder import cascade, drawn, twoport
from ladder.annealer import Variable



#==============================================================================
# Variables
#==============================================================================

# Line coils stay at 150 pH and up because the cell pitch alone brings that much
VARIABLES = [
    Variable("lg", 150e-12, 800e-12),
    Variable("ld", 150e-12, 800e-12),
    Variable("lgi", 50e-12, 800e-12),
    Variable("lgo", 50e-12, 800e-12),
    Variable("ldi", 50e-12, 800e-12),
    Variable("ldo", 50e-12, 800e-12),
    Variable("lpi", 30e-12, 600e-12),
    Variable("lpo", 30e-12, 600e-12),
    # MIMs of 2 um and up
    Variable("ctg", 6.5e-15, 400e-15),
    Variable("ctd", 6.5e-15, 400e-15),
    # Each end by its m, each arm MIM by its place in the range that Ends allows
    Variable("m_input", 0.4, 0.8, log=False),
    Variable("m_gate_end", 0.4, 0.8, log=False),
    Variable("m_drain_back", 0.4, 0.8, log=False),
    Variable("m_output", 0.4, 0.8, log=False),
    Variable("ca_port_level", 0.0, 1.0, log=False),
    Variable("ca_gate_level", 0.0, 1.0, log=False),
    Variable("ca_back_level", 0.0, 1.0, log=False),
    Variable("rg", 25.0, 75.0, log=False),
    # RD sets the drop of the choke and its rppd, so it stays near the 0.58 V
    # of the bias budget
    Variable("rd", 45.0, 55.0, log=False),
    # MIM part of CG. With the HV nmos rows of rl_bias (about 18 pF) vgb is
    # stiff from 30 MHz (design review, finding 5). 4 pF at most keeps the
    # block's MIM under half of the chip's recommended total.
    Variable("cg", 1.5e-12, 4e-12),
]

# Constant-k first cut (m = 0.6) from which every run starts
START = {
    "lg": 354e-12, "ld": 398e-12, "lgi": 283e-12, "lgo": 283e-12,
    "ldi": 318e-12, "ldo": 318e-12, "lpi": 100e-12, "lpo": 100e-12,
    "ctg": 85e-15, "ctd": 110e-15,
    "m_input": 0.6, "m_gate_end": 0.6, "m_drain_back": 0.6, "m_output": 0.6,
    "ca_port_level": 0.5, "ca_gate_level": 0.5, "ca_back_level": 0.5,
    "rg": 50.0, "rd": 50.0, "cg": 3e-12,
}
START_VARIANT = "nx4_re16p0"


def variables_for(table):
    """Annealer variables, the cell variant chosen among the characterised ones."""
    return VARIABLES + [Variable("variant", 0, 0, choices=len(table))]


def start_for(table):
    names = [entry.variant["name"] for entry in table]
    return {**START, "variant": names.index(START_VARIANT) if START_VARIANT in names else 0}


#==============================================================================
# Cost
#==============================================================================

# Cost terms after Design and Computer Aided Optimization of a Fully Integrated
# CMOS RF Distributed Amplifier, section 3.3.2, summed with fixed weights rather
# than as relative changes, plus hinge terms at the band edges

# Levels beyond which a hinge term counts
# The worst corner is scored, so the gain target sits near the 7.8 dB
# worst-corner budget rather than at the typical 9 dB
TARGETS = {
    "gain_db":   8.2,
    "ripple_db": 1.2,
    "match_db":  -11.5,
    "delay_ps":  15.0,
    "mu":        1.03,
    "nf_db":     6.0,
}
WEIGHTS = {
    "gain_mean":          0.5,    # per dB, reward
    "gain_short":         4.0,    # per dB under the gain target
    "gain_spread":        2.5,    # per dB standard deviation
    "slope_mean":         10.0,   # per dB/GHz of fitted slope
    "slope_spread":       3.0,    # per dB/GHz standard deviation
    "phase_slope_spread": 0.3,    # per ps standard deviation of group delay
    "zin_mean":           0.1,    # per ohm, mean distance of Zin from 50 ohm
    "zin_spread":         0.1,    # per ohm, spread of Zin about its mean
    "ripple":             3.0,    # per dB over the ripple target
    "s11_edge":           1.5,    # per dB over the match target
    "s22_edge":           1.5,    # per dB over the match target
    "delay_edge":         0.6,    # per ps of group-delay variation over target
    "delay_low":          0.2,    # per ps between 1 to 2 GHz and the band median
    "stability":          150.0,  # per unit of mu under its target
    "noise":              2.0,    # per dB of NF at 8 GHz over its target
}

# Guards kept inside the specification's limits, each steep past its level:
# (term, level, weight per unit past it, sense), sense +1 where a larger value
# is worse
GUARDS = {
    "gain_guard":    ("gain_mean_db", 7.8, 10.0, -1),
    "ripple_guard":  ("ripple_db", 2.2, 10.0, 1),
    "s11_guard":     ("s11_max_db", -9.5, 5.0, 1),
    "s22_guard":     ("s22_max_db", -9.5, 5.0, 1),
    "delay_guard":   ("delay_variation_ps", 22.0, 3.0, 1),
    "noise_guard":   ("nf_8g_db", 6.3, 5.0, 1),
    # Every coil 5% off its value at Q 8 or 12, at the worst place, nearer the limits
    "tolerance_gain_guard":   ("tolerance_gain_mean_db", 7.2, 10.0, -1),
    "tolerance_ripple_guard": ("tolerance_ripple_db", 2.7, 10.0, 1),
    "tolerance_delay_guard":  ("tolerance_delay_variation_ps", 24.0, 3.0, 1),
    # The PRBS7 adds about 6 mW to the quiescent power at tt, against 40 mW
    "power_guard":   ("quiescent_mw", 37.5, 20.0, 1),
}

# Coil cases of the tolerance guards, as (inductance scale, Q)
COIL_CASES = [(1.05, 8.0), (1.05, 12.0), (0.95, 8.0), (0.95, 12.0)]

# Worst of several corners, term by term: least gain and mu, largest of
# every other term, the slope by its size
LEAST = ("gain_mean_db", "mu_min")
SIGNED = ("slope_mean_db_ghz",)

# Low-band window of the delay term
DELAY_LOW = (1e9, 2e9)


def complete(design):
    """Design with the constant-resistance back end filled in from RD."""
    design = dict(design)
    design["lch"], design["cd"], design["rch"] = drawn.constant_resistance(design["rd"])
    return design


def anneal_frequencies():
    """0.1 GHz steps below and over the band, 1 GHz to 40 GHz, then 0.2 GHz
    steps where the least mu sits, near the lines' cutoff."""
    low = np.arange(1, 10) * 0.1e9
    band = np.arange(10, 161) * 0.1e9
    middle = np.arange(17, 40) * 1e9
    high = np.arange(200, 301) * 0.2e9
    return np.round(np.concatenate([low, band, middle, high]))


def cost_terms(frequency, s):
    """Cost terms of one S-parameter set over the band."""
    inside = cascade.in_band(frequency)
    band = frequency[inside] / 1e9
    s21 = s[1, 0, inside]
    s11 = s[0, 0, inside]
    gain = 10 * np.log10(s21.real ** 2 + s21.imag ** 2)
    slope = np.diff(gain) / np.diff(band)
    centred = band - np.mean(band)
    fitted = np.dot(centred, gain) / np.dot(centred, centred)
    # Phase steps between neighbours need no unwrapping on a 0.1 GHz grid
    step = np.angle(s21[1:] * np.conj(s21[:-1]))
    delay = -step / (2 * np.pi * np.diff(frequency[inside])) * 1e12
    middle = 0.5 * (band[1:] + band[:-1]) * 1e9
    low = (middle >= DELAY_LOW[0]) & (middle <= DELAY_LOW[1])
    zin = cascade.Z0 * (1 + s11) / (1 - s11)
    s11_db = 10 * np.log10(np.max(s11.real ** 2 + s11.imag ** 2))
    s22 = s[1, 1, inside]
    s22_db = 10 * np.log10(np.max(s22.real ** 2 + s22.imag ** 2))
    mu = float(np.min(twoport.mu_factor(s)))
    return {
        "gain_mean_db": float(np.mean(gain)),
        "gain_spread_db": float(np.std(gain)),
        "slope_mean_db_ghz": float(fitted),
        "slope_spread_db_ghz": float(np.std(slope)),
        "phase_slope_spread_ps": float(np.std(delay)),
        "zin_mean_ohm": float(np.mean(np.abs(zin - cascade.Z0))),
        "zin_spread_ohm": float(np.sqrt(np.mean(np.abs(zin - np.mean(zin)) ** 2))),
        "ripple_db": float(np.ptp(gain)),
        "s11_max_db": float(s11_db),
        "s22_max_db": float(s22_db),
        "delay_variation_ps": float(np.ptp(delay)),
        "delay_low_ps": float(abs(np.mean(delay[low]) - np.median(delay))),
        "mu_min": mu,
    }


def worst(terms):
    """The worst of several sets of cost terms, term by term."""
    result = {}
    for name in terms[0]:
        values = [entry[name] for entry in terms]
        if name in LEAST:
            result[name] = min(values)
        elif name in SIGNED:
            result[name] = max(values, key=abs)
        else:
            result[name] = max(values)
    return result


def weigh(terms):
    hinge = lambda value: max(0.0, value)
    parts = {
        "gain_mean": -WEIGHTS["gain_mean"] * min(terms["gain_mean_db"], TARGETS["gain_db"] + 1),
        "gain_short": WEIGHTS["gain_short"] * hinge(TARGETS["gain_db"] - terms["gain_mean_db"]),
        "gain_spread": WEIGHTS["gain_spread"] * terms["gain_spread_db"],
        "slope_mean": WEIGHTS["slope_mean"] * abs(terms["slope_mean_db_ghz"]),
        "slope_spread": WEIGHTS["slope_spread"] * terms["slope_spread_db_ghz"],
        "phase_slope_spread": WEIGHTS["phase_slope_spread"] * terms["phase_slope_spread_ps"],
        "zin_mean": WEIGHTS["zin_mean"] * terms["zin_mean_ohm"],
        "zin_spread": WEIGHTS["zin_spread"] * terms["zin_spread_ohm"],
        "ripple": WEIGHTS["ripple"] * hinge(terms["ripple_db"] - TARGETS["ripple_db"]),
        "s11_edge": WEIGHTS["s11_edge"] * hinge(terms["s11_max_db"] - TARGETS["match_db"]),
        "s22_edge": WEIGHTS["s22_edge"] * hinge(terms["s22_max_db"] - TARGETS["match_db"]),
        "delay_edge": WEIGHTS["delay_edge"] * hinge(terms["delay_variation_ps"]
                                                    - TARGETS["delay_ps"]),
        "delay_low": WEIGHTS["delay_low"] * terms["delay_low_ps"],
        "stability": WEIGHTS["stability"] * hinge(TARGETS["mu"] - terms["mu_min"]),
    }
    if "nf_8g_db" in terms:
        parts["noise"] = WEIGHTS["noise"] * hinge(terms["nf_8g_db"] - TARGETS["nf_db"])
    for name, (term, level, weight, sense) in GUARDS.items():
        if term in terms:
            parts[name] = weight * hinge(sense * (terms[term] - level))
    return sum(parts.values()), parts


def tolerance_terms(terms):
    """The tolerance guards' terms, the worst of the coil cases."""
    return {"tolerance_gain_mean_db": min(entry["gain_mean_db"] for entry in terms),
            "tolerance_ripple_db": max(entry["ripple_db"] for entry in terms),
            "tolerance_delay_variation_ps": max(entry["delay_variation_ps"] for entry in terms)}


class Scorer:
    """Cost of a design, the worst of the cascades of several corners.

    The ends are filled from the first corner's cell, so every corner
    judges the same drawn design. With coil cases, the place whose own
    cost is the largest is scored again at each; with power, a list of
    the quiescent supply power at the first corner by cell variant, in
    watts, is held to its guard.
    """

    def __init__(self, amplifiers, ends, noise=True, coil_cases=(), power=None):
        self.amplifiers = list(amplifiers)
        self.ends = ends
        self.noise = noise
        self.coil_cases = list(coil_cases)
        self.power = None if power is None else list(power)

    def design(self, point):
        """Every value of rl_amp from one annealer point, at the first corner."""
        return self.ends.fill(complete(point))

    def at_each(self, design):
        """The design's values at each corner, from the sizes it draws at the first."""
        chosen = self.amplifiers[0].passives
        return [design if amplifier.passives is chosen
                else drawn.at_corner(design, chosen, amplifier.passives)
                for amplifier in self.amplifiers]

    def terms(self, design):
        """Cost terms of a filled design at each corner."""
        found = []
        for amplifier, local in zip(self.amplifiers, self.at_each(design)):
            terms = cost_terms(amplifier.frequency, amplifier.s_parameters(local))
            if self.noise:
                factor = amplifier.noise_factor(local, cascade.NOISE_POINT)
                terms["nf_8g_db"] = float(10 * np.log10(factor))
            found.append(terms)
        return found

    def worst_place(self, terms):
        """Index of the place whose own terms weigh the most."""
        return int(np.argmax([weigh(entry)[0] for entry in terms]))

    def coil_terms(self, design, place):
        """Cost terms at one place with every coil at each coil case."""
        amplifier = self.amplifiers[place]
        local = self.at_each(design)[place]
        return [cost_terms(amplifier.frequency, amplifier.s_parameters(local, case))
                for case in self.coil_cases]

    def judged(self, design):
        """Worst terms of a filled design with the extra guards' terms."""
        found = self.terms(design)
        terms = worst(found)
        if self.coil_cases:
            terms.update(tolerance_terms(self.coil_terms(design, self.worst_place(found))))
        if self.power is not None:
            terms["quiescent_mw"] = self.power[design["variant"]] * 1e3
        return terms

    def forget(self):
        for amplifier in self.amplifiers:
            amplifier.forget()

    def __call__(self, point):
        total, _ = weigh(self.judged(self.design(point)))
        return total if np.isfinite(total) else math.inf
