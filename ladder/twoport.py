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
        i, j = self.index.get(a), self.index.get(b)
        if i is not None:
            self.y[i, i] += y
        if j is not None:
            self.y[j, j] += y
        if i is not None and j is not None:
            self.y[i, j] -= y
            self.y[j, i] -= y

    def reduce(self, keep):
        """Port admittance matrix onto the kept nodes, in their order."""
        order = [self.index[node] for node in keep]
        order += [number for number in range(len(self.nodes)) if number not in order]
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
