#------------------------------------------------------------------------------
# twoport.py   Two-port and nodal algebra over frequency
#------------------------------------------------------------------------------

import numpy as np


#==============================================================================
# Two-ports
#==============================================================================
# Every matrix is indexed [row, column, frequency].

def y_to_abcd(y):
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return np.array([[-y22 / y21, -1 / y21],
                     [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]])


def product(first, second):
    """Product of two 2x2 matrices over frequency."""
    return np.array([[first[0, 0] * second[0, 0] + first[0, 1] * second[1, 0],
                      first[0, 0] * second[0, 1] + first[0, 1] * second[1, 1]],
                     [first[1, 0] * second[0, 0] + first[1, 1] * second[1, 0],
                      first[1, 0] * second[0, 1] + first[1, 1] * second[1, 1]]])


def abcd_to_s(abcd, z0=50.0):
    """S parameters of a general (active or passive) two-port."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator,
                      2 * (a * d - b * c) / denominator],
                     [2 / denominator,
                      (-a + b / z0 - c * z0 + d) / denominator]])


#==============================================================================
# Nodal reduction
#==============================================================================

class Nodal:
    """Admittance matrix of a small network over frequency."""

    def __init__(self, nodes, count):
        self.nodes = list(nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.y = np.zeros((len(self.nodes), len(self.nodes), count), complex)

    def add(self, a, b, y):
        self.stamp(self.y, a, b, y)

    def stamp(self, matrix, a, b, value):
        """A two-terminal entry from a to b, either end possibly gnd."""
        i, j = self.index.get(a), self.index.get(b)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def order(self, keep):
        """Node numbers with the kept nodes first, in their order."""
        first = [self.index[node] for node in keep]
        return first + [number for number in range(len(self.nodes)) if number not in first]

    def reduce(self, keep):
        """Port admittance matrix onto the kept nodes, in their order."""
        order = self.order(keep)
        return eliminate(self.y[order][:, order], len(keep))


def eliminate(y, count):
    """Schur complement of an admittance matrix onto its first count nodes."""
    for last in range(y.shape[0] - 1, count - 1, -1):
        y = y[:last, :last] - y[:last, last, None] * y[None, last, :last] / y[last, last]
    return y


#==============================================================================
# Figures
#==============================================================================

def group_delay(frequency, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * frequency)


def mu_factor(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                     + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


#==============================================================================
# Noise correlation algebra
#==============================================================================
# Matrices are indexed [row, column, frequency]. Spectra are one-sided, so a
# resistor R at temperature T has a current noise of 4 k T / R.

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15


def thermal(y, temperature):
    """Current noise correlation of a passive admittance matrix (Twiss)."""
    return 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, 0, 1)))


def sandwich(t, c):
    """t c t^H over frequency."""
    return np.einsum("ikf,klf,jlf->ijf", t, c, np.conj(t))


def admittance_to_chain(y, c):
    """ABCD matrix and chain correlation (en, in at the input) of a two-port
    given by its Y matrix and short-circuit current correlation."""
    abcd = y_to_abcd(y)
    zero, one = np.zeros_like(abcd[0, 0]), np.ones_like(abcd[0, 0])
    t = np.array([[zero, abcd[0, 1]], [one, abcd[1, 1]]])
    return abcd, sandwich(t, c)


def chain_to_admittance(y, chain):
    """Short-circuit current correlation of a two-port from its chain one."""
    zero, one = np.zeros_like(y[0, 0]), np.ones_like(y[0, 0])
    t = np.array([[-y[0, 0], one], [-y[1, 0], zero]])
    return sandwich(t, chain)


def chain_cascade(first, second):
    """Two (ABCD, chain correlation) pairs in cascade."""
    a1, c1 = first
    a2, c2 = second
    return product(a1, a2), c1 + sandwich(a1, c2)


def noise_factor(chain, source=50.0):
    """Noise factor for a source impedance at T0."""
    source = np.asarray(source, complex)
    power = (chain[0, 0].real + np.abs(source) ** 2 * chain[1, 1].real
             + 2 * np.real(np.conj(source) * chain[0, 1]))
    return 1 + power / (4 * BOLTZMANN * T0 * source.real)


def noise_parameters(chain):
    """Fmin, optimum source admittance and Rn of a chain correlation."""
    c = chain / (4 * BOLTZMANN * T0)
    rn = c[0, 0].real
    susceptance = c[0, 1].imag / rn
    conductance = np.sqrt(np.maximum(c[1, 1].real / rn - susceptance ** 2, 0))
    fmin = 1 + 2 * (rn * conductance + c[0, 1].real)
    return fmin, conductance + 1j * susceptance, rn


#==============================================================================
# End networks with noise
#==============================================================================

class NoisyNodal(Nodal):
    """Admittance matrix of a small network and the correlation of its
    noise currents, both over frequency."""

    def __init__(self, nodes, count, temperature):
        super().__init__(nodes, count)
        self.c = np.zeros_like(self.y)
        self.temperature = temperature

    def add(self, a, b, y):
        """A passive branch, with its thermal noise."""
        super().add(a, b, y)
        self.add_noise(a, b, 4 * BOLTZMANN * self.temperature * np.real(y))

    def add_quiet(self, a, b, y):
        super().add(a, b, y)

    def add_noise(self, a, b, power):
        self.stamp(self.c, a, b, power)

    def reduce(self, keep):
        """Admittance and noise correlation onto the kept nodes, in their order."""
        order = self.order(keep)
        return reduce_noisy(self.y[order][:, order], self.c[order][:, order], len(keep))


def reduce_noisy(y, c, count):
    """Admittance and noise correlation onto the first count nodes."""
    inner = np.moveaxis(y[count:, count:], -1, 0)
    if not inner.shape[1]:
        return y, c
    # Kept currents take i_k - Y_ki Y_ii^-1 i_i of the inner ones
    coupling = np.moveaxis(y[:count, count:], -1, 0)
    transfer = -np.linalg.solve(np.swapaxes(inner, 1, 2), np.swapaxes(coupling, 1, 2))
    t = np.concatenate([np.broadcast_to(np.eye(count), (len(transfer), count, count)),
                        np.swapaxes(transfer, 1, 2)], axis=2)
    return eliminate(y, count), sandwich(np.moveaxis(t, 0, -1), c)
