=============================================
resonant-ladder design review
=============================================

1. Result
=========

The plan was read against the specification by readers who had no part in
it. Each finding below was shown by a worked case, and the plan was changed
before design work began. No limit of the specification was eased. A second
reading of the plan added findings 13 to 15, and each was checked by
simulation on the circuit as built. Finding 13 held: the first-cut lines,
with the plate load in the netlist, gave -5.28 dB of S11 at tt. Finding 15
held too: the first cut of rl_bias drove a cell Vce to 1.87 V at turn-off
before its lift was slowed (design notes, section 2.4). For finding 14 the
iref kick and the replica-base reading were added to the enable testbench,
and the worst reading over every corner and extreme is 16.9%.

The table below gives each finding with its severity, its fix and the row,
bench or test that covers it. Rows are the locked rows of the
sign-off configuration, run by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both ports at bias level behind 1 uF bench couplers charge with
       100 us at enable, so a 1 us run reports a false settle and a false
       supply power.
     - high
     - On-chip 50 pF port blocks (rl_dcblock) hold both ports at 0 V, and
       the benches connect 50 ohm straight to them. Settling is judged on
       the summed cell emitter currents.
     - Rows settle and power_typ (enable bench) at every corner and extreme
   * - 2
     - RD from vcc to the drain line carried part of the drain DC, so the
       choke drop and every headroom figure were wrong.
     - high
     - Constant-resistance back end in rl_dterm: RD in series with CD
       across the choke, Rch = RD and Lch = RD^2 CD, so the choke carries
       all drain DC.
     - Rows s22_max and gd_variation (sparam bench); drain-line DC printed
       by the enable bench
   * - 3
     - A vcas set as a fraction of vcc saturates the cascode at 2.375 V and
       105 C and overstresses it at 2.625 V and -40 C.
     - high
     - The cascode midpoint is set at the drain DC less 0.95 V, so vcas
       follows vcc less a fixed drop plus one Vbe. Vce is budgeted at the
       signal extremes of both devices.
     - Rows vce_max_signal (eye bench) and vce_max_enable (enable bench) at
       every corner and extreme
   * - 4
     - With en low the drain line rises to vcc and the cascode midpoints
       float, so one device sees up to 2.6 V.
     - high
     - rl_bias holds the midpoints between 1.125 and 1.5 V while disabled.
     - Row vce_max_enable, whose run includes the off state
   * - 5
     - Exact low-band cancellation between the gate and drain ends cannot
       hold with the coil model, giving 26 to 30 ps of group-delay
       variation and a low-band shelf.
     - high
     - Cancellation dropped. The drain end is constant resistance, vgb is
       held stiff by CG, and the annealer weights group delay and S22 at
       the 1 GHz band edge.
     - Rows gd_variation, s11_max and s22_max (sparam bench); eye rows
   * - 6
     - The bench supply feed (1 nH) resonates with the vcc decoupling
       between 0.8 and 1.6 GHz, and the annealer treated vcc as ground.
     - high
     - Damped decoupling in rl_dterm (50 pF through 4.4 ohm of rppd, beside
       20 pF), and the feed is part of the annealer's cascade.
     - sparam rows with the feed in every bench; the cascade against
       ngspice test in tests/test_cascade.py
   * - 7
     - gm taken as Ic/Vt overstates the gain, so the worst corner falls
       below 7 dB with small cells.
     - medium
     - gm_eff is taken from the kit's card through the device tables, with
       Nx 4 to 8 and 18 to 22 ohm of total emitter resistance.
     - runs/tables from ``make tables``; rows s21_mean and s21_mean_typ
   * - 8
     - A 200 mVpp PRBS7 drives the cells past their small-signal range, so
       the mean current and supply power rise with traffic.
     - medium
     - Source convention fixed at 200 mVpp into the matched input. Swing,
       mean current and Vce are budgeted at that drive.
     - Rows power_signal_typ, vce_max_signal, eye_height and eye_width
   * - 9
     - CG on the beta-helper emitter puts a pole far below the loop
       bandwidth, leaving 0 to 22 degrees of phase margin.
     - medium
     - CG is fed through a resistor matched in the replica, and the loop is
       compensated at the least helper current.
     - Row bias_kick (enable bench) at every corner and extreme
   * - 10
     - The noise budget omitted most of the cell noise and was misadded.
     - medium
     - NF budgeted from the card, 4.5 dB typical and 5.5 dB worst.
     - Row nf_8g (noise bench); stretch row nf_8g_stretch printed
   * - 11
     - A 100 kohm resistor beside the bench reference steals up to 19 uA.
     - low
     - The benches use 1 Mohm and the mirror is sized with it in place.
     - Row power_typ; cell currents printed by the enable bench
   * - 12
     - CI time was undercounted for the eye and enable runs.
     - low
     - Budget restated and faults aimed at the sparam bench.
     - CI wall time in the README's results table
   * - 13
     - The 50 pF port blocks load each port with about 0.23 pF of plate
       capacitance that neither the schematic nor the annealer saw, worth
       -5.5 dB of S11 alone at 16 GHz.
     - high
     - rl_dcblock has a gnd port and carries its estimated plate
       capacitance, and the annealer absorbs it with a port coil.
     - Rows s11_max and s22_max (sparam bench)
   * - 14
     - A current kick into vgb hardly excites the mirror loop behind the
       feed resistor and CG, so a ringing loop could pass.
     - medium
     - The enable bench also kicks iref and reads the overshoot at vgb and
       at the replica base ahead of the feed resistor.
     - Row bias_kick (enable bench)
   * - 15
     - Turn-off was never simulated. If vcas falls before vgb discharges,
       the midpoint is left low while the drain rises to vcc.
     - high
     - The enable bench ends with a falling en edge from the settled on
       state, held low, inside the vce_max_v interval.
     - Row vce_max_enable (enable bench) at every corner and extreme

2. Review of the schematic design
=================================

The schematic that met every locked row was simulated again by a reader who
had no part in it, at the worst corners, at power-up and at the enable
edges. The six findings below came from that review. Findings 16, 17 and 20
changed the bias architecture, so the new bias plan (design notes, section
2.1) went to a second reader before it was built, and that reader's
findings follow in section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At fast_hot, 105 C and 2.625 V the first bias held its helper at
       1.81 V of Vce when on and 2.08 V when off, and its copy, replica and
       cascode-bias devices reached 1.69 to 1.89 V. The helper base hung on
       a current source, the open-base case that BVCEO describes.
     - high
     - New bias (design notes, section 2.1). The iref pin and every mirror
       drain are HV MOS, the replica has its own cascode, and the helper
       supply is a follower from a clamped node.
     - Row bias_vce_max (enable bench, every rl_bias HBT over off,
       enabling, on and disabling) at every corner and extreme
   * - 17
     - With en high and vcc ramped from 0 to 2.625 V in 10 ns, vcas
       overshot to 2.55 V while its fixed-drop node lagged, and the cell
       input devices sat at 1.58 to 1.72 V for about 40 ns at full current.
     - high
     - vcas is set from vcc and the drain DC by resistors with capacitors
       from vcc, so it follows a ramp at once, and nothing in it waits for
       a filtered reference.
     - Rows powerup_vce_max and powerup_settle (power-up bench: 10 ns and
       1 us ramps, iref held or ramped) at every corner and extreme
   * - 18
     - Three of the four line ends were not m-derived. Two arms resonated
       above 200 GHz, one was a notch near 50 GHz and the far gate arm
       trapped at 22 GHz, below its section's cutoff.
     - medium
     - Each end arm is bounded in the annealer to m from 0.4 to 0.8
       against the section it ends, and the lines were annealed again.
     - tests/test_ends.py reads the four arms from the netlists and holds m
       in range; every sparam row
   * - 19
     - At fast_hot, -40 C and 2.625 V vcas sat above the drain DC, and the
       cascode devices fell to 0.25 V of Vce with the PRBS7 applied.
     - medium
     - vcas follows half the drain drop, and its fixed part is a ratio of
       Vbe over rppd through rsil, with the cascode base current cancelled.
       The on-state cascode Vce stays between 0.99 and 1.12 V.
     - Row vce_min_signal (eye bench, least Vce of every cell device over
       the last two periods) at every corner and extreme
   * - 20
     - A 10% change of iref moved the cell current by 15.6%, because the
       scaled replica ran at a 7.25 times lower density.
     - medium
     - Exact-density replica, fed 7.25 times iref by HV MOS mirrors.
     - Row iref_step (enable bench, 8 to 12%) at every corner and extreme
   * - 21
     - The annealer wrote only the line coils, and the trims, arms, RG,
       RD, CD and CG were copied into the netlists by hand. Another winner
       confirmed by its line file alone gave 8.41 dB and 2.33 dB of ripple.
     - medium
     - The annealer rewrites every value it chooses in the netlists, and
       the layout script reads the same record.
     - tests/test_winner.py and tests/test_layout.py hold netlists, record
       and drawn sizes to each other

3. Review of the bias plan
==========================

The bias plan (design notes, section 2.1) and its first netlist went to a
reader who had no part in them, with the specification. The reader
simulated power-up, the enable edges, kicks, supply steps and the off state
at the three corners, at both crossings of passives against transistors and
at both ends of supply and temperature, and reported the seven faults
below. Power-up with iref held or ramped, power-down, en edges of 100 ps and
1 us to ven and to vcc, en held at 0.6 V, supply steps, iref at 90 and 110%
when enabled, the enabled kicks, the operating point from seven node-sets
and the sparam and eye rows at both crossings did not fail.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - vcc ramped in 10 ns with iref absent, en high or low, or with iref
       arriving 500 ns late. With no cell current the midpoints floated to
       vcas less a leakage Vbe, and an input device reached 1.62 to 1.70 V
       at 105 C and 2.625 V.
     - high
     - A long-channel PMOS feeds a few uA into the replica node, so the
       cells keep an off-state current without iref, and a device on the
       iref gate in series with the enable input treats a missing
       reference as en low.
     - Row powerup_vce_max, whose bench includes the late reference
       (xfl)
   * - 23
     - en low with a 100 uA kick into vgb, slow, 105 C, 2.625 V. The lift
       left the helper 39 to 198 uA, the kick cut it off, x fell to 0.29 V,
       the replica cascode pulled its base stack down and the vcas sink
       reached 1.72 V. At fast hbt with slow passives the helper also cut
       off without a kick at iref of 113 uA.
     - high
     - A switched 1.4 kohm load on the helper emitter while en is low keeps
       the helper at about 0.7 mA in the off state.
     - The enable bench adds a 100 uA kick into vgb with en low; rows
       bias_vce_max and vce_max_enable span it
   * - 24
     - Loop overshoot at the off state's helper current, 20 uA into vgb
       with en low: 28% at vgb and 40% at hx against the 20% row, which
       the bench read only when enabled.
     - medium
     - The dominant pole was doubled to 6 pF, still tied to vcc, and the
       helper carries more current when off.
     - Row bias_kick, now the largest of the enabled kicks, the iref step
       and the off-state kick
   * - 25
     - The eye bench at tt, -40 C and 2.625 V could not find its operating
       point (the HBT temperature limit received NaN), so four rows read
       not measured. The cause is numerical, not a second operating point.
     - high
     - Every bench that needs an operating point sets node-sets near the
       bias it expects, and the sign-off options add gmin of 0.1 nS and
       10 Gohm from every node.
     - Every row at every corner and extreme is measured in the sign-off
       run
   * - 26
     - PRBS7 eye bench with iref of 110 uA, slow, 105 C, 2.375 V: the least
       input-device Vce is 0.377 V against the 0.4 V row.
     - medium
     - None. The rows hold at the specified reference of 100 uA, where the
       margin is 0.42 V. The choke drop follows the cell current, which
       follows iref exactly, so a reference 10% high costs the input device
       about 45 mV.
     - Recorded here; the iref_step row holds the ratio
   * - 27
     - PRBS7 supply power at tt with iref of 105 and 110 uA: 39.94 and
       41.23 mW against 40 mW.
     - medium
     - None. The power row holds at the specified reference, with 38.9 mW.
       The cell current follows iref by design (row iref_step), so the
       margin covers a reference about 3% high.
     - Row power_signal_typ at the specified reference
   * - 28
     - Turn-off took 0.64 to 2.3 us to reach 10% of the on current, so the
       enable bench ended while the cells still carried 98% and never saw
       the disabling transition.
     - low
     - The slow enable fall was shortened to reach 2% in 120 to 390 ns, and
       the enable bench runs 1 us past the falling edge.
     - Rows vce_max_enable and bias_vce_max over the whole run

4. Review of the landed design
==============================

The design as it stood with its core drawn was measured at tt by a reader
who had no part in the sizing flow. The four findings below were reported,
and each is covered as given in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The cascade agreed with ngspice to 0.055 dB of S21 from 1 to 16 GHz,
       but was 1.20 dB off at 0.1 GHz and 0.17 dB at 0.5 GHz, with S11
       3.4 dB off at 0.1 GHz. rl_bias entered as CG alone, so the helper's
       feed to vgb was missing.
     - high
     - rl_bias is characterised at the amplifier's bias as a three-port over
       vgb, vcc and drn, which joins the gate end to the drain back end
       (design notes, sections 6.2 and 6.4).
     - Rows model_error and model_fullband at every corner;
       tests/test_model.py
   * - 30
     - Seed 1 at 150,000 evaluations rebuilt the committed winner, but seed 1
       at 100,000 and seeds 2 and 3 at 150,000 found designs of 17 to 20%
       lower cost, and no run of 30,000 evaluations came within 5%.
     - medium
     - ``make anneal`` runs eight fixed seeds side by side, keeps the best,
       polishes it, and records every seed's cost and its evaluations to
       within 1% (design notes, section 1.19).
     - The record runs/anneal/winner_tt.toml; tests/test_anneal.py
   * - 31
     - The cost saw tt alone, with no corner, mismatch or noise term, while
       the worst margins sat at slow_cold, 105 C and 2.375 V.
     - high
     - The cost takes each term at its worst over tt and the slow and fast
       corners at their supply and temperature ends, with the noise figure
       at 8 GHz from the cascade's noise (design notes, section 1.20).
     - The record's figures at each place; every row of the sign-off run
   * - 32
     - mu was scored on 1 GHz steps above 17 GHz and its minimum fell between
       points, the Zin terms ignored phase, and two terms read the single
       point at 1 GHz.
     - medium
     - A 0.2 GHz grid from 40 to 60 GHz, Zin measured in the complex plane,
       a fitted slope and a 1 to 2 GHz delay window (design notes,
       section 1.21).
     - tests/test_anneal.py

5. Review of the robustness of the landed design
================================================

The landed design was tried by simulation, on the extracted blocks at the
corners' extremes, in states that its benches left out. The twelve findings
below were reported with their measured cases, and each is covered as given
in the table. Figures of the present design are in the README and the
datasheet, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - vcc falling from 2.625 V to 0 in 10 ns reversed the helper's
       base-emitter junction to -1.44 V (slow_cold, -40 C), beyond the
       least BVEBO of 1.0 V, for up to 128 ns, and pulled the replica node x
       to -0.52 V.
     - high
     - A collector-base clamp across the helper's base and emitter, and the
       pole capacitor split two thirds to vcc and one third to gnd (design
       notes, sections 8.1 and 8.2).
     - Rows powerup_vbe_reverse (rising and falling vcc, 10 ns and 1 us) and
       vbe_reverse_enable at every corner and extreme
   * - 34
     - The drain DC drop rested on the coil model's DC resistance. With the
       choke's resistance halved a cascode reached 1.554 V under the PRBS7.
     - high
     - Two drawn rppd units in rl_dterm carry 45% of RD in series with a
       smaller choke, the two summing to RD (design notes, section 7.1).
     - The recorded coil run runs/coil/, choke at half and all of its
       resistance
   * - 35
     - Every coil 5% long with Q 8 gave 26.9 ps of group-delay variation, and
       5% short gave 6.85 dB at 16 GHz.
     - medium
     - The sizing cost scores the worst place again with every coil at
       0.95 and 1.05 L, each at Q 8 and 12 (design notes, section 9.3).
     - The record runs/anneal/winner_tt.toml, table coil_tolerance; the
       recorded coil run runs/coil/
   * - 36
     - A PRBS7 of 400 mVpp drove a cascode to 1.538 V at fast_hot, -40 C.
     - medium
     - The cells run at 27 iref, and vcas is kept where the least Vce of
       the two devices is balanced at the bench swing (design notes,
       section 8.5). The absolute maximum input swing is stated.
     - The recorded overdrive run runs/overdrive/
   * - 37
     - The PRBS7 supply power at tt was 39.66 mW against 40 mW, and 110 uA of
       iref gave 42.1 mW.
     - medium
     - The cells run at 27 iref, and the sizing cost guards the quiescent
       power (design notes, sections 8.3 and 9.4).
     - Row power_signal_margin (39 mW at tt); the recorded iref run
       runs/iref/
   * - 38
     - The block's MIMs took 148,073 um2, 85% of the kit's recommended
       total for a whole chip (rule MIM.gR).
     - medium
     - vcc decoupling in rl_dterm and most of CG in rl_bias on HV nmos rows,
       the CG MIM bounded to 4 pF (design notes, sections 7.4, 8.6 and 10.3)
     - The MIM table printed by ``make layout``
   * - 39
     - A 250 mV step of vcc moved the cell current by +54% and put 116 mVpp
       on the output, and no figure covered it.
     - low
     - The datasheet gives the supply rejection and the step response.
     - ``make supply``, runs/characteristics/supply.txt
   * - 40
     - The Touchstone files named no place and were not at the worst one.
     - low
     - One file at tt and at every supply and temperature extreme of each
       corner, named and commented with its place.
     - ``make touchstone``
   * - 41
     - The off state, compression, OIP3 and the stability margin were
       missing from the datasheet.
     - low
     - The enable bench prints the off-state supply current, and the
       datasheet quotes off-state match and isolation, compression and
       OIP3.
     - ``make offstate`` and ``make linearity``, runs/characteristics/;
       tests/test_linearity.py
   * - 42
     - ``make sim-model`` did not exist, ``make typical`` was described
       wrongly, and the eye and power-up benches ran silently.
     - low
     - The targets and the README were corrected, and each bench says how
       long it runs.
     - ``make -n typical``
   * - 43
     - The drawn-size functions sat in the record writer, the bench feed was
       repeated in six benches, and the overshoot block of the enable bench
       was repeated four times.
     - low
     - ladder/drawn.py, benches/feed.spice and benches/nodeset.spice, one
       overshoot loop in the enable bench, and datasheet values rounded by
       unit. The layout script is not yet split by block.
     - tests/test_layout.py, tests/test_benches.py, tests/test_datasheet.py;
       the split is on signoff/pending
   * - 44
     - The annealer needed a median of 76,039 evaluations to come within 1%
       of its cost, and never did on 20,000.
     - medium
     - Adaptive steps for each variable from four starts, then a CMA-ES
       polish (design notes, sections 9.1 and 9.2).
     - The recorded effort run runs/effort/effort.toml; tests/test_anneal.py
   * - 45
     - No document said that the rows rest on gnd joined directly to the
       ports' ground; a shared return inductance takes mu below 1.
     - medium
     - The datasheet and README state it.
     - Datasheet, sections 3 and 4; README, section 2
