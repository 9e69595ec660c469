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
off state is given below at tt and at fast_hot, 105 C, 2.625 V, where the
isolation is least, from ``make offstate`` (runs/characteristics/, sparam
bench with en held low and the enable bench's settled off state, extracted
layout). The match rows of section 5 hold in the on state only, and S11 in
the off state reaches -7.80 dB at fast_hot.

==================================  ============  ==================  ====
Parameter                           tt            fast_hot, 105 C     Unit
==================================  ============  ==================  ====
Supply current, en low              1.885         1.974               mA
Largest S21, 1 to 16 GHz            -28.8         -21.7               dB
Largest S11, 1 to 16 GHz            -9.35         -7.80               dB
Largest S22, 1 to 16 GHz            -11.40        -9.26               dB
==================================  ============  ==================  ====

2.3 Power-up and power-down
---------------------------

vcc may ramp from 0 V to its level in 10 ns or in 1 us, with iref present
from the start, ramped with vcc, or arriving after the supply, and it may
collapse to 0 V in 10 ns or in 1 us with en and iref held. Every HBT stays
below 1.5 V of Vce and within 1.0 V of reverse Vbe (the least BVEBO of the
process specification) during every ramp, and the cell current settles
within 200 ns of the end of a rising ramp, or of the arrival of a late iref
(rows ``powerup_vce_max``, ``powerup_vbe_reverse`` and ``powerup_settle``).
A collector-base clamp across the helper's base and emitter holds its
reverse Vbe when vcc falls.

2.4 Reference current
---------------------

iref is 100 uA into the pin from the chip reference. The cell current
follows iref 27 times, and a 10% step of iref must move it by 8 to 12% (row
``iref_step``). The reference range was run at 95 and 102 uA in ``make
iref`` (runs/iref/, enable bench at every corner and extreme, eye bench at
tt and its worst places, extracted layout; the sparam and noise benches
were not run at the range ends). At 95 uA every row that was run holds,
with 36.6 mW of PRBS7 supply power at tt. At 102 uA the PRBS7 supply power
at tt is 38.2 mW, but the least cell Vce under the PRBS7 falls to 0.395 V
at fast_hot, -40 C, 2.625 V, under the 0.4 V of row ``vce_min_signal``, so
iref is specified from 95 to 100 uA. While iref is missing or
late, a keep-alive current holds the replica and the cells at their
off-state current, and a missing reference is treated as en low, so the
off-state vcas step applies as well. The cells turn on when iref arrives.

3. Ports
========

The ports of ``rl_amp`` are listed below.

=====  =========  ==================================================================
Port   Direction  Description
=====  =========  ==================================================================
in     input      RF input, 50 ohm, AC coupled on chip, 0 V DC
out    output     RF output, 50 ohm, AC coupled on chip, 0 V DC
vcc    supply     2.5 V supply
gnd    ground     Substrate and emitter return, joined directly to the ports' ground
iref   input      Bias reference current into the pin
en     input      Enable, high at the 1.2 V logic level, tolerates vcc
=====  =========  ==================================================================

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

Every row holds with gnd joined directly to the ground of both ports. A
return inductance that gnd shares with the ports takes mu below 1.

The absolute maximum ratings below must not be exceeded. The input swing
comes from ``make overdrive`` (runs/overdrive/, eye bench at every corner
and extreme, extracted layout): it is the largest PRBS7 swing run at which
every HBT stays under 1.5 V of Vce (1.34 V at 300 mVpp, while 350 mVpp
gives 1.55 V at fast_hot, -40 C, 2.375 V). Above the 200 mVpp of the eye rows the
least cell Vce falls under 0.4 V, so the eye and Vce rows are specified at
200 mVpp only.

=======================================  ========  ====  ==========================
Rating                                   Max       Unit  Note
=======================================  ========  ====  ==========================
Supply vcc                               2.625     V     Any ramp to or from 0 V
PRBS7 swing into the matched input       300       mVpp  600 mVpp open circuit
en                                       vcc       V
=======================================  ========  ====  ==========================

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

5.1 Linearity
-------------

Compression and third-order intercept at 8 GHz are given below at tt and at
slow_cold, 105 C, 2.375 V, where the output compresses first. They come from
``make linearity`` (runs/characteristics/linearity.txt, linearity bench,
extracted layout): one tone swept in available input power, and two tones
at 7.8 and 8.2 GHz, each measured by a Fourier bin over whole periods.

=====================================  =========  ===================  ====
Parameter                              tt         slow_cold, 105 C     Unit
=====================================  =========  ===================  ====
Gain at 8 GHz, small signal            9.54       8.01                 dB
Input 1 dB compression, available      -6.16      -5.28                dBm
Output 1 dB compression                +2.37      +1.73                dBm
OIP3, per tone                         +12.12     +11.71               dBm
=====================================  =========  ===================  ====

5.2 Supply rejection
--------------------

The transfer from the bench supply (behind its 1 nH and 0.5 ohm) to the
output, and the response to a 250 mV step of the supply in 1 ns, are given
below, worst over tt and the supply and temperature ends of both corners,
from ``make supply`` (runs/characteristics/supply.txt, supply bench,
extracted layout). The back termination returns the drain line to vcc, so
supply noise between about 0.3 and 3 GHz reaches the output with little loss.

===============================================  ==========  ====
Parameter                                        Worst       Unit
===============================================  ==========  ====
vcc to out at 1 MHz                              -35.3       dB
vcc to out at 100 MHz                            -15.2       dB
vcc to out at 1 GHz                              -9.5        dB
vcc to out at 8 GHz                              -42.2       dB
vcc to out at 16 GHz                             -51.2       dB
vcc to out, largest from 1 MHz to 16 GHz         -3.3        dB
Cell current peak after the step                 +49.7       %
Cell current after the step, settled             +4.4        %
Output swing after the step                      86.6        mVpp
Settling to 10% of the excursion                 10.2        ns
===============================================  ==========  ====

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
largest MIM area. The coils, lines and choke are not drawn. The vcc
decoupling and most of CG are rows of HV nmos, so MIM stays for the port
blocks, the line trims and the RF parts of the terminations. Each block's
sign-off requires zero DRC errors and an LVS match, and the areas below
are from those runs of 2026-12-23 12:51 (rl_bias and rl_dterm: 2026-12-24
15:33) and the MIM table that ``make layout`` prints.

==========  ======  ==========  ================
Block       Copies  Area um2    MIM um2
==========  ======  ==========  ================
rl_cell     4       2,174       693 (all four)
rl_bias     1       63,269      15,060
rl_gterm    1       100         11
rl_dterm    1       39,183      1,327
rl_dcblock  2       35,970      33,348 (both)
rl_amp                          85,865
==========  ======  ==========  ================

The block's 85,865 um2 of MIM is under half of the kit's recommended total
for a whole chip (rule MIM.gR, 174,800 um2).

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
section 5. ``make touchstone`` writes the model with its noise parameters
as a Touchstone file at tt and at each supply and temperature end of every
corner, named by its place (for example
build/touchstone/rl_amp_slow_cold_2v375_105c.s2p) and naming its place in
its comment line. The least gain and the highest noise figure are at
slow_cold, 105 C, 2.375 V (model mean S21 of 8.22 dB and 5.97 dB of noise
figure at 8 GHz, from the ``make touchstone`` run of 2026-12-23 13:13 on the
extracted layout), which is the file to use for a worst-case link budget.
