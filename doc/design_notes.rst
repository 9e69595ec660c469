=============================================
resonant-ladder design notes
=============================================

Each note gives a failure met while designing, its cause and its fix. Figures
come from the schematic unless a note says otherwise, and each names the run
that gave it.

1. Lines and sizing
===================

1.1 Constant-k starting values miss the match
---------------------------------------------

With the line values of the constant-k equations (m = 0.6), ``signoff sim
signoff/resonant_ladder.toml sparam --corner tt`` gave 8.20 dB of mean S21,
3.24 dB of ripple, -5.28 dB of S11 and -4.63 dB of S22. The equations
ignore the 0.23 pF plate load of each port block, the coil shunt
capacitance and the cell's own capacitance change across the band. The line
values now come from the annealer, which sees all three.

1.2 Band edges left out of the measurement windows
--------------------------------------------------

``meas sp ... to=16e9`` prints the next sweep point (16.05 GHz) as its end,
which read as if it had taken that point. The windows were moved to end at
15.999 GHz, and ``meas`` then stopped at 15.95 GHz, so the 16 GHz and
20 GHz band edges were never judged. A test stand-in whose gain changes
only at the 16 GHz point read 0 dB of ripple where 1.67 dB is right
(tests/test_benches.py). The windows end at 16 and 20 GHz again, and the
test holds both edges.

1.3 Noisy cell phase gave false group delay
------------------------------------------

The cell two-port from ngspice carried 2 ps of false group-delay variation
against the whole-amplifier run. Bias tees of 1 F made the ``.sp`` matrix
ill-conditioned. Tees of 100 nF, removed again from the result, fixed it.

1.4 rppd from one formula drifted on long resistors
---------------------------------------------------

Values from one sheet-resistance formula drifted by 0.5% on long rppd, and
about 36% of the substrate capacitance shows at the driven end, not half.
The cascade now fits rppd at the drawn length of 0.5 um, where the fit is
exact, refuses other lengths, and models the substrate capacitance as
distributed.

1.5 Unbounded line coils gave a lumped amplifier
------------------------------------------------

Left free, the annealer shrank the line coils to 63 pH and matched the
ports with the end sections instead. Line coils are bounded at 150 pH, set
by the cell pitch, and the winner sits near that bound (159 and 165 pH).

1.6 Variants outside the emitter budget
---------------------------------------

The first variant table let the annealer choose 13.6 ohm of total emitter
resistance. The table now holds every variant between 18 and 22 ohm.

1.7 An Nx 8 winner overloaded the supply
----------------------------------------

With a free variant choice, seed 1 picks Nx 8 with 14 ohm, predicted at
9.76 dB. The replica of rl_bias is sized for Nx 4 with 12.5 ohm, and with
Nx 8 cells the amplifier draws 16.3 mA, or 40.8 mW at 2.5 V. ``make
anneal`` therefore holds the variant to Nx 4 with 16 um of emitter
resistor width (``--variant nx4_re16p0``). Moving to Nx 8 needs the replica
scaled first.

1.8 Cascade too slow at first
-----------------------------

The first cascade took 1.2 ms a score. Arrays with frequency last, pushing
the line state through each element instead of multiplying 4 x 4 matrices,
and reusing end networks that did not change bring it to 0.54 to 0.91 ms
(runs/anneal/winner_tt.toml).

1.9 Cascade against ngspice at 52 GHz
-------------------------------------

With the winner's rl_dterm the cascade's S22 differs from an ngspice run
of the same passive network by 5.5e-5 at 52 GHz, over the test's bound of
5e-5. In band the error is below 5e-6. The case stays in
tests/test_cascade.py as a listed miss and on the pending list.

1.10 Block ports differ from the plan
-------------------------------------

The m-derived shunt arm at each line end is a coil in series with a MIM.
The coil lies outside the drawn core, so the block that holds the MIM needs
a port for the node between them. rl_gterm (line arm vgb gnd), rl_dterm
(line arm vcc gnd) and rl_dcblock (a b arm gnd) carry that port, and
rl_dcblock carries gnd for its plate load as well. The port-end and back-end
arms came out of the annealer at the smallest MIM, so those ends act as
constant-k half sections, and only the far gate arm (27 fF with 1.5 nH)
does work, as a trap near 22 GHz.

2. Bias
=======

2.1 Bias plan
-------------

The bias was redesigned because the first version let its helper, replica
and cascode-bias devices reach 1.69 to 2.08 V of Vce, overstressed the cells
during a fast supply ramp, and multiplied a 10% change of iref into 15.6% of
cell current. The plan below replaces it. Every npn13G2 of the bias stays
below 1.5 V in every state, and every device that must stand more than that
is an HV MOS.

Reference. iref flows into an HV NMOS diode (xmn1). A 1:1 NMOS copy (xmn2)
pulls 100 uA from an HV PMOS diode (xmp1), and a 7.25:1 PMOS copy (xmp2)
feeds 725 uA into the replica node x. No HBT sees the iref pin voltage.

Exact-density replica. The replica is one emitter (Nx 1) with 50 ohm of
emitter rppd drawn as four of the cell's 12.5 ohm units, so it runs at the
density of one of the cell's four emitters. The replica current is exactly a
quarter of the cell current for any iref, so a 10% step of iref moves the
cells by 10% less the small errors of the MOS mirrors. A cascode device
(xqrc) holds the replica collector near the cell's own input-device Vce. Its
base sits on a stack of two diode-connected HBTs (rcb, about 2 Vbe), which is
referenced to ground, so the replica cascode stays below 1.5 V while vcc
ramps and vcas is still low.

Helper. The helper (xqh, Nx 2) is an emitter follower from x that drives
vgb through 12.5 ohm and the replica base through rb. Its collector is fed by
a second follower (xqhc) whose base is vcc clamped by three diode-connected
HBTs. At -40 C the clamp is idle and the helper collector sits one Vbe below
vcc, which leaves the helper at least 0.4 V at 2.375 V. At 105 C the clamp
holds the helper collector near 1.3 V, which keeps the helper below 1.5 V at
2.625 V when vgb undershoots at turn-off. A 2.4 pF capacitor from the clamp
node to vcc supplies the follower's base charge when the helper charges CG.
The feed resistor rb is 16 times the mean resistance from the helper emitter
to the cell bases (feed, RG, half the gate coils), because each cell input
device carries 16 times the replica base current.

Compensation. The dominant pole is a 3 pF capacitor from x to vcc. Tied to
vcc rather than to ground, it lifts x with a fast supply ramp, so the helper
starts charging vgb during the ramp instead of after it.

Enable. en drives a ratioed HV NMOS inverter (enb) and a second CMOS stage
(enhi) whose falling edge is slow (weak pull-down and 2.4 pF). With en low,
a 200 uA copy of the reference (xmpl through the switch xmps) flows into rb,
lifts the replica base 0.2 V above the helper emitter, and the loop lowers
vgb by as much. The replica keeps its full current, so the loop stays fast
and does not undershoot. The cells keep 0.1 to 1.6% of their current, which
holds every midpoint one small Vbe below vcas. Turn-off is slowed to about
100 ns so that vcas, which follows the drain with a 20 ns time constant,
keeps up with the drain as the cells turn off.

Cascode bias. vcas is the mean of vcc and the drain-line DC (the back end
node db, through two equal rsil resistors) less a drop D0:

    vcas = (vcc + V(db)) / 2 - D0

D0 is the current of xqx through the Thevenin resistance of the two
resistors. xqx takes its current from Vbe over an rppd resistor (xrx), so D0
is Vbe times a ratio of rsil to rppd. The ratio removes the resistor corner
(rsil moves 14% and rppd 10% together), and the rsil temperature
coefficient against the Vbe slope leaves the on-state cascode Vce flat to
within 30 mV from -40 to 105 C. The cascode base current of the four cells
also flows through that Thevenin resistance and would add 50 to 100 mV at
the slow corner. A 84 kohm resistor in the base of xqx lowers its current by
the same amount when the current gain falls, which cancels it. Following
half the drain drop means a cell that is turning on or off sees its cascode
midpoint move with it, so the cascode Vce does not peak part way through
an enable edge. With en low, a switched 26 kohm resistor (xmvo, xrvo) lowers
vcas by about 0.1 V to centre both off-state Vce near 1.3 V at 2.625 V. Two
9.7 pF capacitors from vcc to vcas make vcas follow 0.7 vcc during a fast
supply ramp.

Budget at the corners (enable bench, on state at 1 us, off state before
enable, every corner and extreme, schematic):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Cell current
     - 2.92 to 3.05 mA
   * - Cascode Vce on (drain DC less midpoint)
     - 0.99 to 1.12 V
   * - Input-device Vce on
     - 0.60 to 0.93 V
   * - Off state, input and cascode Vce at 2.625 V
     - 1.32 to 1.35 V and 1.26 to 1.29 V
   * - Cell current change for a 10% iref step
     - 9.5 to 9.7%
   * - Largest bias HBT Vce, whole run
     - 1.39 V
   * - Supply power, tt, quiescent
     - 33.5 mW

2.20 Notes on the first bias
----------------------------

The notes below concern the first bias, which the plan above replaced.

2.21 vgb settled in 90 ns
~~~~~~~~~~~~~~~~~~~~~~~~

A 200 ohm feed from the helper had to charge CG and the 50 pF input block.
The feed was cut to 12.5 ohm and the helper raised to 0.54 mA, which gives
about 6 ns.

2.22 Off-state midpoints were undefined
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cells fully off, nothing held the cascode midpoints. The disable
now leaves each cell a trickle of a few microamperes with vcas unchanged,
so each midpoint sits one Vbe below vcas.

2.23 vcas jumped at enable
~~~~~~~~~~~~~~~~~~~~~~~~~

The device copying the replica current for vcas hung off the replica base,
and the disable lift disturbed it. The copy now shares the replica emitter,
the fixed-drop node is filtered, and a bypass capacitor across the replica
feed was removed because it added a 7 ns tail.

2.24 Turn-off drove Vce to 1.87 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The disable lift came on faster than the helper, an emitter follower that
cannot sink, could discharge CG and the input block. The loop saturated,
the copy current spiked and vcas fell while the drains rose to vcc. A slow
second inverter stage and a degenerated PMOS now ramp the lift over about
200 ns.

2.25 Lift PMOS too weak
~~~~~~~~~~~~~~~~~~~~~~

Its source sat near 1 V with the body at vcc. It was moved into its own
well between two resistors.

2.26 Cell current drifted 15% over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica runs at 7.25 times less current density than the cell, and the
resulting Vbe step is proportional to absolute temperature. 290 ohm of the
shared emitter resistor is now rsil, whose positive temperature coefficient
holds the cell current within 3% from -40 to 105 C at tt.

2.27 Midpoint set by iref and rppd varied 0.15 V over process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Vce reached 1.55 V at the cold corners. The fixed drop under vcc is now one
Vbe plus rsil and rppd in series, flat at 1.40 V, and the midpoint was
centred about 1.5 V below vcc.

2.28 Off depth collapsed when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell current falls one decade for every 2.3 Vt of base drop, and Vt
grows with temperature. The replica feed is rsil, so the lift of about
0.2 V grows with temperature too.

2.29 Budgets still missed at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable bench at every corner and extreme meets each row, but three
budgets of the architecture are missed, and none of them is a row of the
specification.

* The cell current spans 2.49 to 3.31 mA over process (2.92 mA at tt),
  because the 51 mV density step of the scaled replica does not track the
  resistor corners. An exact-density replica with a PMOS gain of 7.25
  would fix it at about 0.6 mA more bias current.
* The cascode midpoint sits 0.81 to 1.07 V below the drain DC, against the
  0.95 V budget within 0.1 V, from the same current spread and the rsil and
  rppd spread of the 1.40 V drop.
* Settling takes up to 32.2 ns (slow_cold, 105 C, 2.625 V), against the
  30 ns budget and the 50 ns limit. The input port block charging through
  RG, the source and the feed sets the floor.

3. Benches
==========

3.1 Eye analysis ran twice
--------------------------

In batch mode a ``.control`` block with ``run`` plus a ``.tran`` line runs
the analysis twice, and the second pass breaks ``.meas ... param``. The eye
bench runs ``tran`` inside ``.control`` with no ``.tran`` line.

3.2 A bias that ignores enable read as settled
----------------------------------------------

The last exit from the 2% band was taken as the largest time at which the
summed cell current lay outside it. When the current never left the band
that time was zero, and settle_ns read minus the enable time, which passes
a row with only a maximum. The exit is now a ``meas ... cross=last``
crossing, so a bias that is on before enable or never turns on stops the
run (tests/test_benches.py).

3.3 cutout did not cut
----------------------

In ngspice 45 ``cutout`` reads its arguments as vector names. The eye bench
sets the ``lin-tstart``, ``lin-tstop`` and ``lin-tstep`` vectors and calls
``linearize``, which writes exactly the last two pattern periods on a 1 ps
grid.
