#------------------------------------------------------------------------------
# test_model.py   Noise algebra, the two-line cascade and the model bench
#------------------------------------------------------------------------------

import os
import subprocess
import sys
import types

import numpy as np
import pytest

from ladder import cascade, characterise, kit, twoport
from ladder import model as md

ROOT = kit.ROOT
CASES = ROOT / "tests" / "cases"
K = twoport.BOLTZMANN
FREQUENCY = np.array([0.5e9, 4e9, 12e9, 30e9])
OMEGA = 2 * np.pi * FREQUENCY


#==============================================================================
# Noise algebra
#==============================================================================

def two_port(network, ports):
    y, c = network.reduce(ports)
    return twoport.admittance_to_chain(y, c), y


def attenuator(db, temperature=twoport.T0):
    """Matched 50 ohm pi attenuator."""
    k = 10 ** (db / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    network = twoport.NoisyNodal(["a", "b"], len(FREQUENCY), temperature)
    one = np.ones(len(FREQUENCY), complex)
    network.add("a", "gnd", one / shunt)
    network.add("b", "gnd", one / shunt)
    network.add("a", "b", one / series)
    return network


def test_attenuator_noise_factor_is_its_loss():
    (abcd, chain), _ = two_port(attenuator(6.0), ["a", "b"])
    s = twoport.abcd_to_s(abcd)
    assert np.allclose(np.abs(s[0, 0]), 0, atol=1e-12)
    assert np.allclose(10 * np.log10(twoport.noise_factor(chain)), 6.0, atol=1e-9)


def test_lossless_ladder_carries_only_its_termination_noise():
    # Constant-k ladder with a 50 ohm shunt termination at its output port
    network = twoport.NoisyNodal(["a", "n1", "n2", "b"], len(FREQUENCY), twoport.T0)
    inductance, capacitance = 250e-12, 100e-15
    for left, right in (("a", "n1"), ("n1", "n2"), ("n2", "b")):
        network.add(left, right, 1 / (1j * OMEGA * inductance))
        network.add(right, "gnd", 1j * OMEGA * capacitance)
    network.add("b", "gnd", np.full(len(FREQUENCY), 1 / 50, complex))
    (abcd, chain), y = two_port(network, ["a", "b"])

    # Only the termination makes noise, and only at the output port
    c = network.reduce(["a", "b"])[1]
    expected = np.zeros_like(c)
    expected[1, 1] = 4 * K * twoport.T0 / 50
    assert np.allclose(c, expected, rtol=1e-9, atol=1e-30)

    # A passive two-port at T0 has F equal to its available loss
    s = twoport.abcd_to_s(abcd)
    available = np.abs(s[1, 0]) ** 2 / (1 - np.abs(s[1, 1]) ** 2)
    assert np.allclose(twoport.noise_factor(chain), 1 / available, rtol=1e-9)


def chain_from_parameters(fmin, y_opt, rn):
    """Chain correlation of a two-port of given noise parameters."""
    scale = 4 * K * twoport.T0
    c11 = rn
    c12 = (fmin - 1) / 2 - rn * np.conj(y_opt)
    c22 = rn * np.abs(y_opt) ** 2
    chain = np.array([[c11, c12], [np.conj(c12), c22]]) * scale
    return chain


def test_noise_parameters_round_trip():
    fmin, y_opt, rn = 1.6, 0.012 - 0.004j, 22.0
    chain = chain_from_parameters(fmin, y_opt, rn)[..., None]
    found = twoport.noise_parameters(chain)
    assert np.allclose([found[0][0], found[1][0], found[2][0]], [fmin, y_opt, rn])
    assert np.isclose(twoport.noise_factor(chain, 1 / y_opt)[0], fmin)
    assert np.all(twoport.noise_factor(chain, np.array([30.0, 50, 80 + 20j])[None, :]) >= fmin)


def test_friis():
    # Stage one: matched unilateral gain stage of given noise parameters
    gm = 0.08
    count = len(FREQUENCY)
    y1 = np.zeros((2, 2, count), complex)
    y1[0, 0] = y1[1, 1] = 1 / 50
    y1[1, 0] = -gm
    chain1 = np.repeat(chain_from_parameters(1.5, 0.015 + 0.003j, 18.0)[..., None], count, -1)
    first = (twoport.y_to_abcd(y1), chain1)
    (abcd2, chain2), _ = two_port(attenuator(3.0), ["a", "b"])

    abcd, chain = twoport.chain_cascade(first, (abcd2, chain2))
    f1 = twoport.noise_factor(chain1)
    gain1 = np.abs(twoport.abcd_to_s(first[0])[1, 0]) ** 2
    f2 = twoport.noise_factor(chain2)
    assert np.allclose(twoport.noise_factor(chain), f1 + (f2 - 1) / gain1, rtol=1e-9)


def random_hermitian(rng, count, scale):
    a = rng.normal(size=(2, 2, count)) + 1j * rng.normal(size=(2, 2, count))
    return scale * np.einsum("ikf,jkf->ijf", a, np.conj(a))


#==============================================================================
# Two-line cascade with noise
#==============================================================================

def test_core_matches_nodal_analysis():
    """The two-line transfer with noise columns against a plain nodal solve."""
    rng = np.random.default_rng(5)
    count = len(FREQUENCY)
    temperature = 310.0
    coils = {"lgi": 300e-12, "lg": 350e-12, "lgo": 280e-12,
             "ldi": 320e-12, "ld": 400e-12, "ldo": 310e-12}
    taps = []
    for number in range(4):
        y = np.zeros((count, 2, 2), complex)
        y[:, 0, 0] = 1e-3 + 1j * OMEGA * 20e-15
        y[:, 0, 1] = -1j * OMEGA * 1e-15
        y[:, 1, 0] = 0.035 * (1 + 0.1 * number) * np.exp(-1j * OMEGA * 2e-12)
        y[:, 1, 1] = 2e-4 + 1j * OMEGA * 25e-15
        chain = np.moveaxis(random_hermitian(rng, count, 1e-20), -1, 0)
        taps.append(types.SimpleNamespace(frequency=FREQUENCY, y=y, chain=chain))
    y_gate = (1 / 50 + 1j * OMEGA * 30e-15).astype(complex)
    c_gate = 4 * K * temperature / 50 * np.ones(count)
    y_back = (1 / 45 + 1j * OMEGA * 10e-15).astype(complex)
    c_back = 4 * K * temperature / 45 * np.ones(count) * 1.7
    # The bias couples the two ends: a current into ge set by db and back
    coupling = (2e-3 + 1j * OMEGA * 2e-15, -1e-3 + 0.5j * OMEGA * 1e-15)
    cross = 0.3 * np.sqrt(c_gate * c_back) * np.exp(0.4j)
    ends = (np.array([[y_gate, coupling[0]], [coupling[1], y_back]]),
            np.array([[c_gate, cross], [np.conj(cross), c_back]]))
    cells = []
    for tap in taps:
        y = np.moveaxis(tap.y, 0, -1)
        cells.append((y, twoport.chain_to_admittance(y, np.moveaxis(tap.chain, 0, -1))))
    abcd, chain = cascade.line_transfer(OMEGA, coils, cells, ends, temperature)

    # Nodal reference: gi0 g1..g4 ge on the gate line, db d1..d4 do0 on the drain line
    gate = ["gi0", "g1", "g2", "g3", "g4", "ge"]
    drain = ["db", "d1", "d2", "d3", "d4", "do0"]
    network = twoport.NoisyNodal(gate + drain, count, temperature)
    for line, names in ((gate, ("lgi", "lg", "lg", "lg", "lgo")),
                        (drain, ("ldi", "ld", "ld", "ld", "ldo"))):
        for left, right, name in zip(line[:-1], line[1:], names):
            z, y = cascade.coil_parts(coils[name], OMEGA)
            network.add(left, right, 1 / z)
            network.add_quiet(left, "gnd", y)
            network.add_quiet(right, "gnd", y)
    i, j = network.index["ge"], network.index["db"]
    network.y[np.ix_([i, j], [i, j])] += ends[0]
    network.c[np.ix_([i, j], [i, j])] += ends[1]
    for number, tap in enumerate(taps):
        g, d = gate[number + 1], drain[number + 1]
        i, j = network.index[g], network.index[d]
        y = np.moveaxis(tap.y, 0, -1)
        c = twoport.chain_to_admittance(y, np.moveaxis(tap.chain, 0, -1))
        for a, p in ((0, i), (1, j)):
            for b, q in ((0, i), (1, j)):
                network.y[p, q] += y[a, b]
                network.c[p, q] += c[a, b]
    (reference, reference_chain), _ = two_port(network, ["gi0", "do0"])
    assert np.allclose(abcd, reference, rtol=1e-9)
    assert np.allclose(chain, reference_chain, rtol=1e-8, atol=1e-30)


#==============================================================================
# Characterisation and the bench
#==============================================================================

def test_garbled_noise_data_fails():
    with pytest.raises(characterise.CellError, match="noise_garbled.txt: unreadable"):
        characterise.read_columns(CASES / "noise_garbled.txt", 2, 600)
    with pytest.raises(characterise.CellError, match="wrote no"):
        characterise.read_columns(CASES / "no_such_noise.txt", 2, 600)


# State of cell 1 in rl_amp at tt, from the model bench's operating point
CELL_ONE = characterise.CellBias(
    gate=0.8983965762, drain=1.8558857251, vcas=1.6795925336,
    state={"e": 0.0367857720, "mid": 0.8191686204, "cb": 1.6787172578, "xq1.t": 7.5107244991,
           "xq2.t": 9.9335182316})


def corner_header(path, corner="tt"):
    path.write_text(kit.header(kit.corners()[corner])
                    + ".option reltol=1e-4 rshunt=1e10 gmin=1e-10\n")
    return path


def test_cell_noise_sources_predict_a_held_out_source(tmp_path):
    header = corner_header(tmp_path / "header.spice")
    tap = characterise.characterise_at(header, ROOT / "cells" / "rl_cell.spice", CELL_ONE,
                                       tmp_path, "cell")
    assert tap.fit_error < characterise.NOISE_FIT_LIMIT
    assert 2.8e-3 < tap.current < 3.1e-3
    # A power matrix: |rho| below one at every point
    rho = np.abs(tap.chain[:, 0, 1]) / np.sqrt(tap.chain[:, 0, 0].real * tap.chain[:, 1, 1].real)
    assert np.all(rho < 1)


def test_fixture_away_from_the_amplifier_state_fails(tmp_path):
    header = corner_header(tmp_path / "header.spice")
    elsewhere = characterise.CellBias(CELL_ONE.gate, CELL_ONE.drain, CELL_ONE.vcas,
                                 dict(CELL_ONE.state, e=0.0, **{"xq1.t": 0.0, "xq2.t": 0.0}))
    with pytest.raises(characterise.CellError, match="settled with its emitter"):
        characterise.characterise_at(header, ROOT / "cells" / "rl_cell.spice", elsewhere,
                                     tmp_path, "cell")


def bench(tmp_path, netlist):
    header = corner_header(tmp_path / "header.spice")
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "ladder", "model-bench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("netlist", ["garbled_cell.spice", "no_such_cells.spice"])
def test_model_bench_fails_on_a_bad_cell_file(tmp_path, netlist):
    result = bench(tmp_path, CASES / netlist)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert " = " not in result.stdout


def test_model_bench_needs_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "ladder", "model-bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not set" in result.stderr
