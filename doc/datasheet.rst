=============================================
resonant-ladder datasheet
=============================================

1. Design
=========

resonant-ladder (top level ``rl_amp``) is a single-ended distributed
amplifier hard block in IHP SG13G2 for the receive path of an optical-link
chip, placed behind the transimpedance stage. Four npn13G2 cascode cells with
emitter degeneration tap a 50 ohm gate line and feed a 50 ohm drain line.
Both lines are lumped coil ladders, and each of the four line ends carries
an m-derived shunt arm with m between 0.4 and 0.8 against the section it
ends.
The drain line takes all its DC through two drawn rppd units in series with
a choke, whose resistances sum to the termination RD, so RD in series with
CD across that branch forms a constant-resistance back end. The choke
carries 55% of RD. On-chip 50 pF blocks hold both ports at 0 V. A
beta-helper mirror with an exact-density replica sets every cell current to
27 times the 100 uA reference, holds the far end of the gate line at vgb and
sets the cascode bias vcas, and an enable pin switches it. The five leaf
blocks are drawn, while the coils and lines stay lumped outside the drawn
core. Line values, terminations and trims come from parasitic-aware
simulated annealing on the extracted blocks.

The blocks of the amplifier are listed below.

==========  ==================================================================
Block       Contents
==========  ==================================================================
rl_cell     npn13G2 cascode with rppd emitter degeneration, one a tap (four)
rl_bias     Beta-helper mirror, enable, vgb with CG (HV nmos and MIM), vcas
rl_gterm    Gate-line termination RG to vgb and the far m-derived arm MIM
rl_dterm    RD with CD, choke-branch rppd, back arm MIM, HV nmos decoupling
rl_dcblock  50 pF port block with the port arm MIM (one at in, one at out)
rl_coil     Coil model with Q = 10 at 8 GHz and its shunt capacitance
==========  ==================================================================

2. Operation
============

2.1 Enable
----------

The amplifier is on while en is high. en is driven from 1.2 V logic, whose
high level (ven) is 1.08 V at slow_cold, 1.2 V at tt and 1.32 V at
fast_hot, or it can be tied to vcc. The cell current must settle within
50 ns of enable (row ``settle``).

2.2 Off state
-------------

With en low, a copy of the reference lifts the replica base, and the bias
loop lowers vgb by the same step. The replica keeps its full current, so the
loop stays fast and does not undershoot. The cells keep a small fraction of
their current, so no cascode midpoint floats, and a switched resistor lowers
vcas to centre both devices of each cell below the 1.5 V Vce limit. The
supply current in the off state is not a row of the specification and no
bench reports it, so this datasheet gives no figure for it.

2.3 Power-up
------------

vcc may ramp from 0 V to its level in 10 ns or in 1 us, with iref present
from the start, ramped with vcc, or arriving after the supply. Every HBT
stays below 1.5 V of Vce during the ramp, and the cell current settles
within 200 ns of the end of the ramp, or of the arrival of a late iref
(rows ``powerup_vce_max`` and ``powerup_settle``).

2.4 Reference current
---------------------

iref is 100 uA into the pin from the chip reference. The cell current
follows iref, and a 10% step of iref must move it by 8 to 12% (row
``iref_step``). While iref is missing or late, a keep-alive current holds
the replica and the cells at their off-state current, and a missing
reference is treated as en low, so the off-state vcas step applies as well.
The cells turn on when iref arrives.

3. Ports
========

The ports of ``rl_amp`` are listed below.

=====  =========  ==========================================================
Port   Direction  Description
=====  =========  ==========================================================
in     input      RF input, 50 ohm, AC coupled on chip, 0 V DC
out    output     RF output, 50 ohm, AC coupled on chip, 0 V DC
vcc    supply     2.5 V supply
gnd    ground     Substrate and emitter return
iref   input      Bias reference current into the pin
en     input      Enable, high at the 1.2 V logic level, tolerates vcc
=====  =========  ==========================================================

4. Operating conditions
=======================

Every row of section 5 holds over the conditions below.

====================  ======  ======  ======  ====  ==========================
Condition             Min     Typ     Max     Unit  Note
====================  ======  ======  ======  ====  ==========================
Supply vcc            2.375   2.5     2.625   V
Temperature           -40     27      105     C
Reference iref                100             uA    Into the pin
en high (ven)         1.08    1.2     1.32    V     Or en tied to vcc
Source impedance              50              ohm   At in
Load impedance                50              ohm   At out
====================  ======  ======  ======  ====  ==========================

The benches judge the amplifier at the three process corners below, each
at its four supply and temperature extremes. Mismatch is judged at tt with
8 samples of fixed seed.

=========  ===========  =========================  =====  ====  =====
Corner     MOS process  Resistors, MIMs and HBTs   vcc    temp  ven
=========  ===========  =========================  =====  ====  =====
tt         tt           typical                    2.5    27    1.2
slow_cold  ss           worst case (wcs)           2.375  -40   1.08
fast_hot   ff           best case (bcs)            2.625  105   1.32
=========  ===========  =========================  =====  ====  =====

The benches feed vcc through 1 nH and 0.5 ohm of package and rail, iref from
a current source with 1 Mohm beside it and en through 1 kohm with 100 ps
edges. The eye is measured with a 10 Gb/s PRBS7 input of 200 mVpp from
50 ohm with 20 ps edges.

5. Electrical characteristics
=============================

Every row is judged by sign-off on the configured netlists, and since every
leaf block is drawn these are the extracted layout (capacitance only, with
the coils and lines lumped outside the core). The model rows compare the
model with the transistors at the same corner. Stretch rows gate nothing
and are printed for information.

.. include:: datasheet_values.rst

6. Typical curves
=================

The curves below come from the model bench at each corner's own supply and
temperature (section 4). Solid lines are the model and dashed lines the
transistors of the extracted layout, simulated whole in ngspice through the
same models and netlists.

.. figure:: plots/s21.png

   Figure 1. S21 from 0.1 to 60 GHz, model and transistors of the
   extracted layout, from |model_run|.

.. figure:: plots/s11.png

   Figure 2. S11 from 0.1 to 60 GHz, model and transistors of the
   extracted layout, from |model_run|.

.. figure:: plots/s22.png

   Figure 3. S22 from 0.1 to 60 GHz, model and transistors of the
   extracted layout, from |model_run|.

.. figure:: plots/noise_figure.png

   Figure 4. Noise figure from 1 to 16 GHz from the model, with the
   ``.noise`` point of the transistors of the extracted layout at 8 GHz
   marked, from |model_run|.

.. figure:: plots/group_delay.png

   Figure 5. Group delay of S21 from 1 to 16 GHz, model and transistors of
   the extracted layout, from |model_run|.

.. figure:: plots/mu.png

   Figure 6. Stability factor mu from 0.1 to 60 GHz, model and transistors
   of the extracted layout, from |model_run|.

.. figure:: plots/eye.png

   Figure 7. Output eye of the 10 Gb/s PRBS7 at the place of least eye
   height, UI-wide traces of the last two pattern periods, transistors of
   the extracted layout, from |eye_run|.

7. Layout
=========

The five leaf blocks are drawn with one gdstk script and shown below. The
npn13G2 devices are the kit's own cell, the four cells are identical and
share one orientation, and every MIM is split into units within the kit's
largest MIM area. The coils, lines and choke are not drawn. The area of
each block is reported by the sign-off of its own configuration, which also
requires zero DRC errors and an LVS match.

.. figure:: core_layout.png

   Figure 8. Drawn blocks rl_cell, rl_bias, rl_gterm, rl_dterm and
   rl_dcblock, drawn by ``make layout-png`` from the layout.

8. Model
========

The model of errors and noise cascades ABCD matrices and chain noise
correlation matrices of the two lines from the far ends to the ports. It
takes the four cell two-ports and the rl_bias port admittances with their
noise from ngspice at the operating point of the whole amplifier, and the
kit's resistor and MIM values from a fit, all at the same corner and through
the same header and netlists as the transistor run. The coils are the coil
model, and the port blocks, terminations and arms are stamped from their
extracted netlists. Rows ``model_error`` (mean S21 over 1 to 16 GHz) and
``model_fullband`` (S21 from 0.1 to 60 GHz where the transistors give more
than -20 dB) hold it to the transistors, and their figures are in
section 5. ``make touchstone`` writes the model at each corner as a
Touchstone file with its noise parameters (build/touchstone/).
