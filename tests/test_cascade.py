#------------------------------------------------------------------------------
# test_cascade.py   Cascade against closed forms and ngspice
#------------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy as np
import pytest
import skrf

from ladder import cascade, characterise, kit, netlist, record, topology, twoport
from ladder.passives import measure_passives

ROOT = kit.ROOT
CASES = ROOT / "tests" / "cases"


#==============================================================================
# Lossless constant-k ladder
#==============================================================================

def ladder_state(line, sections, inductance, capacitance, omega):
    """Full 4x4 transfer matrix of pi sections on one line."""
    state = np.zeros((4, 4, len(omega)), complex)
    for row in range(4):
        state[row, row] = 1
    for _ in range(sections):
        cascade.through_shunt(state, line, 0.5j * omega * capacitance)
        cascade.through_series(state, line, 1j * omega * inductance)
        cascade.through_shunt(state, line, 0.5j * omega * capacitance)
    return state


def image_s(sections, inductance, capacitance, omega, z0=50.0):
    """S21 and S11 of n pi sections from image parameters."""
    z, y = 1j * omega * inductance, 1j * omega * capacitance
    cosh = 1 + z * y / 2
    gamma = np.arccosh(cosh.astype(complex))
    image = z / np.sinh(gamma)
    big = np.cosh(sections * gamma)
    small = np.sinh(sections * gamma)
    denominator = 2 * big + (image / z0 + z0 / image) * small
    return 2 / denominator, (image / z0 - z0 / image) * small / denominator


@pytest.mark.parametrize("line", [cascade.GATE, cascade.DRAIN])
def test_constant_k_ladder_matches_image_parameters(line):
    capacitance = 200e-15
    inductance = 50.0 ** 2 * capacitance * 1.3
    cutoff = 1 / (np.pi * np.sqrt(inductance * capacitance))
    frequency = np.linspace(0.02, 1.5, 80) * cutoff
    omega = 2 * np.pi * frequency

    state = ladder_state(line, 4, inductance, capacitance, omega)
    block = state[line:line + 2, line:line + 2]
    s = twoport.abcd_to_s(block)
    s21, s11 = image_s(4, inductance, capacitance, omega)

    assert np.allclose(s[1, 0], s21, rtol=1e-9, atol=1e-12)
    assert np.allclose(s[0, 0], s11, rtol=1e-9, atol=1e-12)
    assert np.allclose(s[1, 1], s11, rtol=1e-9, atol=1e-12)

    # The other line stays untouched and uncoupled
    other = 2 - line
    assert np.allclose(state[other:other + 2, other:other + 2],
                       np.eye(2)[:, :, None], atol=0)
    assert np.all(state[line:line + 2, other:other + 2] == 0)

    # Above cutoff the ladder stops, below it passes
    below, above = frequency < 0.8 * cutoff, frequency > 1.3 * cutoff
    assert np.min(np.abs(s[1, 0, below])) > 0.7
    assert np.max(np.abs(s[1, 0, above])) < 0.1


def test_matched_ladder_reflects_little_and_mismatched_one_does():
    capacitance = 300e-15
    omega = 2 * np.pi * np.array([1e9, 2e9])
    matched = twoport.abcd_to_s(
        ladder_state(cascade.GATE, 4, 50.0 ** 2 * capacitance, capacitance, omega)[:2, :2])
    doubled = twoport.abcd_to_s(
        ladder_state(cascade.GATE, 4, 2 * 50.0 ** 2 * capacitance, capacitance, omega)[:2, :2])
    assert np.max(np.abs(matched[0, 0])) < 0.01
    assert np.min(np.abs(doubled[0, 0])) > 0.1


#==============================================================================
# One tap, known gain
#==============================================================================

def one_tap(y21, y12, gate_end=100.0, drain_back=200.0):
    """One cell between a gate node loaded by gate_end and a drain node
    loaded by drain_back, both ports 50 ohm."""
    count = 3
    y = np.zeros((2, 2, count), complex)
    y[1, 0], y[0, 1] = y21, y12
    ends = np.zeros((2, 2, count), complex)
    ends[0, 0], ends[1, 1] = 1 / gate_end, 1 / drain_back
    state = cascade.line_start(ends)
    cascade.through_tap(state, y)
    middle, _, _ = cascade.close_ends(state, ends)
    return twoport.abcd_to_s(middle)


def nodal_s(y21, y12, gate_end, drain_back, z0=50.0):
    """S of the same two nodes straight from their admittance matrix."""
    y = np.array([[1 / gate_end, y12], [y21, 1 / drain_back]])
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def test_single_tap_gain_and_direction():
    gm = 0.04
    forward = one_tap(gm, 0)
    # Vg = 2/3 Vs, Vd = -gm Vg (200 || 50 ohm), S21 = 2 Vd / Vs
    assert np.allclose(forward[1, 0], -2 * gm * 40 * 2 / 3)
    assert np.allclose(forward[0, 0], (100 - 50) / 150)
    assert np.allclose(forward[1, 1], (200 - 50) / 250)
    assert np.allclose(forward[0, 1], 0)

    # Terminations swapped
    swapped = one_tap(gm, 0, gate_end=200.0, drain_back=100.0)
    assert np.allclose(swapped[1, 0], -2 * gm * (100 / 3) * 4 / 5)
    assert np.allclose(swapped[0, 0], (200 - 50) / 250)


@pytest.mark.parametrize("y21, y12", [(0.04, 0.01), (0.01, 0.04), (0.03, -0.02)])
def test_single_tap_with_feedback(y21, y12):
    s = one_tap(y21, y12)
    assert np.allclose(s[:, :, 0], nodal_s(y21, y12, 100.0, 200.0))


def test_abcd_and_y_conversions_agree():
    y = np.array([[0.02 + 0.01j, -0.001], [0.03 - 0.002j, 0.015 + 0.004j]])[:, :, None]
    abcd = twoport.y_to_abcd(y)
    # Port 2 open: V1 / V2 = A
    z = np.linalg.inv(y[:, :, 0])
    assert np.isclose(abcd[0, 0, 0], z[0, 0] / z[1, 0])
    assert np.isclose(abcd[1, 0, 0], 1 / z[1, 0])


#==============================================================================
# Whole rl_amp network against ngspice
#==============================================================================

PASSIVE_DECK = """\
* rl_amp with passive cells, S parameters
{header}
.include {top}
.include {gterm}
.include {dterm}
.include {dcblock}
.include {blocks}
* Bench supply feed (architecture, ports)
vsup  sup   0    dc {{vdd}}
lfeed sup   vf   1n
rfeed vf    vcc  0.5
viref iref  0    dc 0
ven   en    0    dc 0
v1    in    0    dc 0 ac 1 portnum 1 z0 50
v2    out   0    dc 0 ac 1 portnum 2 z0 50
xamp  in    out  vcc  0  iref en rl_amp
.csparam Rbase=50
.control
sp lin 60 1G 60G
wrs2p passive.s2p
.endc
.end
"""


@pytest.fixture(scope="module")
def passive_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("passive_amp")
    passives = measure_passives("tt", work)
    deck = PASSIVE_DECK.format(
        header=kit.header(kit.corners()["tt"]), top=ROOT / "top" / "rl_amp.spice",
        gterm=ROOT / "cells" / "rl_gterm.spice", dterm=ROOT / "cells" / "rl_dterm.spice",
        dcblock=ROOT / "cells" / "rl_dcblock.spice",
        blocks=CASES / "anneal_passive_blocks.spice")
    kit.run(deck, work, "passive")
    network = skrf.Network(str(work / "passive.s2p"))
    path = characterise.characterise_path(CASES / "anneal_passive_blocks.spice", "tt", work)
    return passives, network, path


def passive_amplifier(passives, frequency, path):
    blocks = netlist.read_subckts((CASES / "anneal_passive_blocks.spice").read_text())
    omega = 2 * np.pi * frequency
    y = cascade.subckt_admittance(blocks["rl_cell"], ["b", "c"], omega, passives)
    table = [characterise.CellTwoPort({"name": "passive"}, frequency, np.moveaxis(y, -1, 0), {})]
    amplifier = cascade.Amplifier(passives, table, frequency,
                                  drawn={"rl_bias": CASES / "anneal_passive_blocks.spice"},
                                  path=path)
    cg = passives.mim(100e-6)
    design = record.read_design(passives, cg=cg, variant=0)
    design.update(ctg=0.0, ctd=0.0)
    return amplifier, design


def test_cascade_matches_ngspice_with_feed(passive_run, monkeypatch):
    passives, network, path = passive_run
    frequency = network.f
    amplifier, design = passive_amplifier(passives, frequency, path)
    s = amplifier.s_parameters(design)
    spice = np.moveaxis(network.s, 0, -1)

    error = np.abs(s - spice)
    assert np.max(error) < 5e-5, f"largest S error {np.max(error):.2e}"
    # The passive cells still couple the lines, so S21 is not trivially zero
    assert np.min(np.abs(spice[1, 0])) > 1e-3

    # Without the supply feed the cascade no longer matches
    monkeypatch.setattr(cascade, "FEED_L", 1e-15)
    monkeypatch.setattr(cascade, "FEED_R", 1e-6)
    grounded, _ = passive_amplifier(passives, frequency, path)
    assert np.max(np.abs(grounded.s_parameters(design) - spice)) > 1e-2


def test_supply_feed_moves_s_more_than_the_cascade_error(passive_run, monkeypatch):
    passives, network, path = passive_run
    frequency = network.f
    spice = np.moveaxis(network.s, 0, -1)
    amplifier, design = passive_amplifier(passives, frequency, path)
    with_feed = np.max(np.abs(amplifier.s_parameters(design) - spice))

    monkeypatch.setattr(cascade, "FEED_L", 1e-15)
    monkeypatch.setattr(cascade, "FEED_R", 1e-6)
    grounded, _ = passive_amplifier(passives, frequency, path)
    without_feed = np.max(np.abs(grounded.s_parameters(design) - spice))
    assert without_feed > 100 * with_feed


def test_drain_path_moves_s_more_than_the_cascade_error(passive_run):
    passives, network, path = passive_run
    frequency = network.f
    spice = np.moveaxis(network.s, 0, -1)
    amplifier, design = passive_amplifier(passives, frequency, path)
    with_path = np.max(np.abs(amplifier.s_parameters(design) - spice))

    open_path = dataclasses.replace(path, y=np.zeros_like(path.y))
    without, _ = passive_amplifier(passives, frequency, open_path)
    assert np.max(np.abs(without.s_parameters(design) - spice)) > 100 * with_path


def test_drain_path_must_be_given(passive_run):
    passives, network, path = passive_run
    with pytest.raises(cascade.CascadeError, match="xrvb on drn"):
        passive_amplifier(passives, network.f, None)
    with pytest.raises(cascade.CascadeError, match="xrvb on drn"):
        passive_amplifier(passives, network.f, dataclasses.replace(path, devices=["xrva"]))


def test_drain_path_takes_kit_passives_to_vcas_only():
    bias = netlist.read_subckts(
        ".subckt rl_bias iref en vgb vcas drn vcc gnd\n"
        "xrvb  drn  vcas gnd  rsil     w=0.5u l=222u b=0\n"
        "xqd   drn  vcas x    gnd  npn13G2  Nx=1\n"
        ".ends rl_bias\n", "bias")["rl_bias"]
    with pytest.raises(characterise.CellError, match="xqd"):
        characterise.drain_path(bias)
    bias.devices.pop("xqd")
    bias.devices["xrvc"] = netlist.Device("xrvc", ["drn", "vcc", "gnd"], "rsil",
                                          {"w": 0.5e-6, "l": 222e-6, "b": 0})
    with pytest.raises(characterise.CellError, match="xrvc"):
        characterise.drain_path(bias)


def test_drain_path_takes_extracted_capacitors_to_ground():
    # Extraction ties drn to vcc and to a floating resistor body; both are
    # AC ground for the path, while a resistor to another net stays refused.
    bias = netlist.read_subckts(
        ".subckt rl_bias iref en vgb vcas drn vcc gnd\n"
        "x16   drn  vcas gnd  rsil     l=0.222m w=0.5u\n"
        "cw15  drn  net_1_3   2e-17\n"
        "cw16  drn  vcc       6e-18\n"
        ".ends rl_bias\n", "bias")["rl_bias"]
    path = {device.name: device for device in characterise.drain_path(bias)}
    assert path["cw15"].nodes == ["drn", "gnd"]
    assert path["cw16"].nodes == ["drn", "gnd"]
    assert path["x16"].nodes == ["drn", "vcas", "gnd"]
    assert characterise.path_line(path["cw15"]) == "cw15 p1 0 2e-17"
    bias.devices["rw1"] = netlist.Device("rw1", ["drn", "net_1_3"], "resistor", {"r": 10.0})
    with pytest.raises(characterise.CellError, match="rw1"):
        characterise.drain_path(bias)


def test_drain_path_of_the_bias_is_a_light_load(tmp_path):
    path = characterise.characterise_path(ROOT / "cells" / "rl_bias.spice", "tt", tmp_path)
    assert path.devices
    # vcas is AC ground in the cascade, which holds while the path is kilohms
    resistance, capacitance = path.at(1e9)
    assert resistance > 1e3
    assert 0 < capacitance < 100e-15


def test_cascade_refuses_a_changed_top_level(tmp_path):
    for folder in ("top", "cells"):
        (tmp_path / folder).mkdir()
    for name in ("rl_amp", "rl_coil", "rl_lines"):
        (tmp_path / "top" / f"{name}.spice").write_text(
            (ROOT / "top" / f"{name}.spice").read_text())
    for name in topology.BLOCKS + (topology.BIAS,):
        (tmp_path / "cells" / f"{name}.spice").write_text(
            (ROOT / "cells" / f"{name}.spice").read_text())
    top = tmp_path / "top" / "rl_amp.spice"
    top.write_text(top.read_text().replace("xlg2  g2   g3   gnd", "xlg2  g3   g2   gnd"))
    with pytest.raises(topology.TopologyError, match="xlg2"):
        topology.read_top(tmp_path)


CHAIN_BLOCK = """\
.subckt rl_dterm line arm ch vcc gnd
xrd  line rdc  gnd rppd w=4u l=0.5u b=0
xcd  rdc  vcc  cap_cmim w=20u l=20u
xca  arm  gnd  cap_cmim w=2u l=2u
x10  ch   n1   gnd rppd w=16u l=0.5u b=0
x14  n1   line gnd rppd w=16u l=0.5u b=0
.ends rl_dterm
"""


def test_choke_branch_is_followed_whatever_its_inner_nets():
    block = netlist.read_subckts(CHAIN_BLOCK)["rl_dterm"]
    found = topology.sized_devices(block)
    assert found == {"xrd": "rd", "xcd": "cd", "xca": "ca_back", "x14": "rch", "x10": "rch"}

    short = netlist.read_subckts(CHAIN_BLOCK.replace("x10  ch   n1", "x10  vcc  n1"))
    with pytest.raises(topology.TopologyError, match="vcc"):
        topology.sized_devices(short["rl_dterm"])
    forked = netlist.read_subckts(CHAIN_BLOCK.replace("x10  ch   n1", "x10  ch   line"))
    with pytest.raises(topology.TopologyError, match="2 rppd leave line"):
        topology.sized_devices(forked["rl_dterm"])


#==============================================================================
# rl_bias drain path in the whole amplifier
#==============================================================================

AMPLIFIER_DECK = """\
* rl_amp with transistors, S parameters
{header}
.include {top}
.include {blocks}
* sparam bench supply, reference and enable
vsup  sup   0     {{vdd}}
rfeed sup   vf    0.5
lfeed vf    vcc   1n
iref  0     iref  100u
rref  iref  0     1meg
ven   enx   0     {{ven}}
ren   enx   en    1k
v1    in    0     dc 0 ac 1 portnum 1 z0 50
v2    out   0     dc 0 ac 1 portnum 2 z0 50
xamp  in    out   vcc  0  iref en rl_amp
.option reltol=1e-4 rshunt=1e10
.csparam Rbase=50
.control
sp lin 151 1G 16G
wrs2p {name}.s2p
.endc
.end
"""

BIAS_LINE = "xbias iref en   vgb  vcas db   vcc  gnd  rl_bias"


@pytest.fixture(scope="module")
def bias_path_runs(tmp_path_factory):
    """ngspice S of rl_amp as drawn and with drn fed through 1 H, so the
    path keeps its DC and loses its AC."""
    work = tmp_path_factory.mktemp("bias_path")
    for name in ("rl_coil", "rl_lines"):
        (work / f"{name}.spice").write_text((ROOT / "top" / f"{name}.spice").read_text())
    top = (ROOT / "top" / "rl_amp.spice").read_text()
    assert top.count(BIAS_LINE) == 1
    blocks = work / "blocks.spice"
    blocks.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text()
                              for name in ("rl_cell", "rl_bias") + topology.BLOCKS))
    spice = {}
    for name, text in (("drawn", top),
                       ("cut", top.replace(BIAS_LINE, BIAS_LINE.replace(" db ", " dbx")
                                           + "\nlcut  db   dbx  1"))):
        (work / f"{name}.spice").write_text(text)
        kit.run(AMPLIFIER_DECK.format(header=kit.header(kit.corners()["tt"]),
                                      top=work / f"{name}.spice", blocks=blocks, name=name),
                work, name)
        spice[name] = skrf.Network(str(work / f"{name}.s2p"))
    return work, spice


# Listed miss (signoff/pending, cascade-drain-path): on the present blocks the
# cascade reproduces the change to 0.0115 against the 0.0082 asked
@pytest.mark.xfail(reason="cascade-drain-path on signoff/pending", strict=False)
def test_cascade_follows_the_drain_path_of_the_bias(bias_path_runs):
    work, spice = bias_path_runs
    frequency = spice["drawn"].f
    passives = measure_passives("tt", work)
    variant = characterise.VARIANTS[record.read_variant()]
    table = [characterise.characterise(ROOT / "cells" / "rl_cell.spice", "tt", variant, work)]
    path = characterise.characterise_path(ROOT / "cells" / "rl_bias.spice", "tt", work)
    design = record.read_design(passives, variant=0)
    with_path = cascade.Amplifier(passives, table, frequency, path=path).s_parameters(design)
    open_path = dataclasses.replace(path, y=np.zeros_like(path.y))
    without = cascade.Amplifier(passives, table, frequency, path=open_path).s_parameters(design)

    # The path moves S22 in ngspice, and the cascade moves it the same way
    moved = np.moveaxis(spice["drawn"].s - spice["cut"].s, 0, -1)
    assert np.max(np.abs(moved[1, 1])) > 5e-3
    assert np.max(np.abs((with_path - without) - moved)) < 0.1 * np.max(np.abs(moved))


#==============================================================================
# HV MOS capacitors of rl_dterm
#==============================================================================

def test_mos_capacitor_follows_its_size():
    omega = 2 * np.pi * np.array([1e9, 16e9])
    params = {"w": 20e-6, "l": 4e-6}
    single = netlist.Device("xm", ["gnd", "vcc", "gnd", "gnd"], "sg13_hv_nmos", params)
    double = netlist.Device("xm", ["gnd", "vcc", "gnd", "gnd"], "sg13_hv_nmos",
                            dict(params, m=2))
    one = characterise.mos_admittance(single, omega, "tt")
    two = characterise.mos_admittance(double, omega, "tt")
    # Thick oxide near 4.5 fF/um2 over 80 um2 of gate
    capacitance = (1 / (1 / one).imag / -omega)
    assert np.all((capacitance > 0.3e-12) & (capacitance < 0.42e-12))
    assert np.allclose((1 / two).imag, 0.5 * (1 / one).imag, rtol=1e-3)
    assert np.allclose((1 / two).real, 0.5 * (1 / one).real, rtol=1e-3)
    assert np.all((1 / one).real > 0)


def test_mos_capacitor_refuses_other_wiring_and_frequencies():
    params = {"w": 20e-6, "l": 4e-6}
    wired = netlist.Device("xm", ["vcc", "vcc", "gnd", "gnd"], "sg13_hv_nmos", params)
    with pytest.raises(characterise.CellError, match="not a MOS capacitor"):
        characterise.mos_admittance(wired, np.array([2 * np.pi * 1e9]), "tt")
    grounded = netlist.Device("xm", ["gnd", "gnd", "gnd", "gnd"], "sg13_hv_nmos", params)
    with pytest.raises(characterise.CellError, match="not a MOS capacitor"):
        characterise.mos_key(grounded)
    good = netlist.Device("xm", ["gnd", "vcc", "gnd", "gnd"], "sg13_hv_nmos", params)
    with pytest.raises(characterise.CellError, match="beyond the MOS grid"):
        characterise.mos_admittance(good, np.array([2 * np.pi * 2e11]), "tt")


def test_garbled_mos_run_fails(tmp_path):
    (tmp_path / "mos_capacitor.txt").write_text("1e7 nan\n")
    with pytest.raises(characterise.CellError):
        characterise.read_columns(tmp_path / "mos_capacitor.txt", 3, 401)
