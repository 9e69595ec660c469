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
-------------------------------------------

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
by the cell pitch, and the winner sits near that bound (150 and 151 pH in
runs/anneal/winner_tt.toml).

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

With an earlier rl_dterm the cascade's S22 differed from an ngspice run of
the same passive network by 5.5e-5 at 52 GHz, over the test's bound of
5e-5. With the decoupling drawn as MIM units of at most 5625 um2 and the
estimated wire loads gone, the largest difference is 1.05e-5 (S21 at
60 GHz, tests/test_cascade.py at tt), so the case is an ordinary test again.

1.10 Block ports differ from the plan
-------------------------------------

The m-derived shunt arm at each line end is a coil in series with a MIM.
The coil lies outside the drawn core, so the block that holds the MIM needs
a port for the node between them. rl_gterm (line arm vgb gnd), rl_dterm
(line arm vcc gnd) and rl_dcblock (a b arm gnd) carry that port, and
rl_dcblock carries gnd for its plate load as well.

1.11 Free end arms were not m-derived
-------------------------------------

With each arm coil and MIM free, the annealer took the input and back arms
to the smallest MIM with about 55 pH, so they resonated near 180 GHz and
acted as wire. It made the output arm a notch near 50 GHz (575 pH) and the
far gate arm a trap near 19 GHz (1.5 nH with 27 fF), below the cutoff of the
section it ends, where no real m fits.

Each line end is now an m-derived half section against the section it ends,
with m from 0.4 to 0.8, so its shunt arm resonates at f_c / sqrt(1 - m^2),
between 1.09 and 1.67 times the section cutoff. The annealer varies each
end's m and the place of each arm MIM within its range, and the arm coil
follows from the resonance, so every candidate is legal. Arm coils stay at
50 pH and up. If the drawn grid moves an end out of range, its coil is
stepped by 1 pH until it is back inside. One rl_dcblock serves both ports,
so the input end (gate line) and the output end (drain line) share one arm
MIM, which is kept small enough for both coils. The series coils lgi, lgo,
ldi and ldo stay free to absorb the port blocks, so only the shunt arms
follow the m-derived form.

The section cutoff is f_c = 1 / (pi sqrt(L C)). L is the line coil (lg or
ld). C is one tap: the cell's input or output capacitance, Im(Y11) / omega
or Im(Y22) / omega at 1 GHz from its two-port including its wiring, plus
the trim MIM and the shunt capacitance of one line coil (its two halves of
10 fF + 15 fF/nH). The arm resonance counts the arm MIM, the wiring from the
arm node to gnd and the half of the arm coil's shunt capacitance at that
node. tests/test_ends.py reads the coils from top/rl_lines.spice and the
MIMs from the block netlists, takes the cell capacitances and arm wiring
that the annealer scored from its record, and holds every m between 0.4 and
0.8.

The table below gives the four ends of the winner of ``make anneal`` (seed
1, 150,000 evaluations, runs/anneal/winner_tt.toml).

===========  =====  ====================  ====  =============  ==============
End          Line   Arm                   m     Arm resonance  Section cutoff
===========  =====  ====================  ====  =============  ==============
Input port   gate   lgai, rl_dcblock xca  0.80  142.3 GHz      85.7 GHz
Far end      gate   lgae, rl_gterm xca    0.51  99.8 GHz       85.7 GHz
Back end     drain  ldab, rl_dterm xca    0.79  131.8 GHz      81.5 GHz
Output port  drain  ldao, rl_dcblock xca  0.80  135.1 GHz      81.5 GHz
===========  =====  ====================  ====  =============  ==============

The port and back arms sit at the smallest MIM (6.5 fF) with coils of 97 to
111 pH, so in band they load their ends with about 14 fF. Only the far arm
is sized above the minimum.

The bound costs group-delay variation. Two annealer runs on the same
extracted blocks, seed and evaluation count, one with the arms made free
variables again, gave 10.1 ps in the cascade with free arms and 18.4 ps
with the bounded ends. Mean S21, ripple, S11, S22 and mu stayed within
0.1 dB and 0.01 of each other. The free winner again used a far gate trap
near 19 GHz to flatten the delay at the top of the band. Four changes to
the cost were then tried in the same way, and none was kept.

=============================  ================================
Cost change                    Cascade result at tt
=============================  ================================
Delay 1.0 per ps (from 0.3)    10.0 ps, S22 -6.8 dB at 15 GHz
Delay 3.0 per ps               10.0 ps, S22 -6.7 dB
Delay 1.0, match 5.0 per dB    15.1 ps, S21 9.04 dB (from 9.30)
As above, match target -10 dB  11.9 ps, S11 and S22 -10.0 dB
=============================  ================================

Flattening the delay within the bound costs S22 at the top of the band or
mean gain, and the sparam runs at the corners lose about 2 dB of match
against the cascade at tt. The kept cost leaves 5.0 ps of group-delay
margin at the worst corner (section 1.14).

1.12 Sized values were copied by hand
-------------------------------------

The annealer wrote only top/rl_lines.spice. The trims, arm MIMs, RG, RD, CD
and CG were copied into the block netlists by hand, and their comments held
a third copy, so a netlist could hold the lines of one winner and the
blocks of another. The annealer now writes every value it chooses into the
netlists itself. It finds each sized device by instance name, changes only
its size parameters and keeps the rest of each file as it was. CG is written
as the run of xcg units in rl_bias, and the cell variant as Nx and the RE
width in rl_cell. The comments no longer restate sized values. A missing or
doubled instance stops the run before any file is written, and so does a
change to any netlist it read during the run, because the winner would
then belong to other netlists. tests/test_winner.py holds the netlists and
the record to each other.

1.13 Drawn blocks hid their parasitics from the annealer
--------------------------------------------------------

Once rl_cell, rl_gterm, rl_dterm and rl_dcblock were drawn, their estimated
plate and wire loads left the schematics, and sign-off simulated them
extracted. A winner annealed on the bare schematics predicted 10.30 dB of
mean S21 and -18.4 dB of S11, but ``signoff sim signoff/resonant_ladder.toml
sparam --corner tt`` gave 8.17 dB, 5.46 dB of ripple, -3.95 dB of S11 and
-3.08 dB of S22. The extracted rl_dcblock holds 273 fF from the pad-side
plates to gnd and 29 fF on the line side. The same deck, run in ngspice with
rl_dcblock alone taken from its schematic, gave -18.8 dB of S11.

``make anneal`` now draws the layout of the last record and extracts the
drawn blocks with ``signoff extract``. The annealer then scores every block
that the sign-off configuration draws from its extracted netlist, and it
stops if that netlist is missing or older than its GDS. The sized devices of
an extracted block are found by model and nodes. On the extracted blocks of
that winner the cascade gave 8.21 dB, 5.34 dB of ripple, -3.93 dB of S11 and
-3.10 dB of S22, against the ngspice run above. The extraction belongs to
the layout of the previous record, so the wiring of the trims and arms lags
one run, and each record names the extracted netlists it scored by their
hash.

1.14 Winner on the extracted blocks
-----------------------------------

The winner of ``make anneal`` was drawn with ``make layout`` and confirmed
in ngspice by ``signoff sim signoff/resonant_ladder.toml sparam --corner
NAME`` and ``... noise --corner NAME`` at each corner in turn. rl_cell,
rl_gterm, rl_dterm and rl_dcblock were extracted, and rl_bias was its
schematic. The table below gives the worst of each row with the corner,
temperature and supply where it occurred. The annealer predicted
9.31 dB, 1.19 dB of ripple, -11.49 dB of S11, -11.48 dB of S22, 18.1 ps and
a mu of 1.015 at tt.

======================================  ========  =========================
Row                                     Worst     Where
======================================  ========  =========================
Mean S21, tt alone                      9.28 dB   tt
Ripple, tt alone                        1.26 dB   tt
Mean S21                                7.74 dB   slow_cold, 105 C, 2.375 V
Ripple                                  1.84 dB   slow_cold, -40 C, 2.375 V
S11                                     -9.38 dB  fast_hot, -40 C, 2.625 V
S22                                     -8.93 dB  fast_hot, 105 C, 2.625 V
Group-delay variation                   19.95 ps  fast_hot, 105 C, 2.375 V
Stability factor mu                     1.0143    fast_hot, 105 C, 2.375 V
Mean S21, mismatch                      8.35 dB   slow_cold, sample 3
Ripple, mismatch                        2.05 dB   slow_cold, sample 1
Noise figure at 8 GHz                   6.31 dB   slow_cold, 105 C, 2.375 V
Mean S21, 1 to 20 GHz (stretch)         7.29 dB   slow_cold, 105 C, 2.375 V
Noise figure at 8 GHz (stretch, 5 dB)   missed    6.31 dB, as above
======================================  ========  =========================

1.15 CG units over the MIM area limit
-------------------------------------

CG was drawn as two MIMs of 91 um a side, over the 5625 um2 that one MIM
may have (MIM.g). The annealer now splits CG into equal units of at most
75 um a side (three for the present CG) and refuses any other sized MIM
larger than that.

1.16 Passes between the annealer and the layout did not settle
--------------------------------------------------------------

The trims and arm MIMs that one run of ``make anneal`` chooses are drawn and
extracted only by the next run (section 1.13), and each record is scored on
the wiring of the record before it. ``make anneal`` (seed 1, 150,000
evaluations, variant nx4_re16p0) was therefore run in passes, each followed
by ``make layout`` and ``signoff extract signoff/resonant_ladder.toml rl_cell
rl_gterm rl_dterm rl_dcblock``, until a pass would change no drawn size and
no line coil, for at most five passes. Passes A1 to A5 used the cascade of
section 1.14, and passes B1 to B3 the cascade with the drain path of
section 1.17.

The passes never settled, and since no record came back they did not cycle
either. Every pass changed 14 to 19 of the 23 drawn sizes and coils, although
the extracted wiring of the line and arm nodes moved by at most 0.21 fF from
one pass to the next, and that of the decoupled nodes by at most 0.9 fF.
Every run starts from the constant-k point with the same seed, and any change
of its input sends the annealer along another path that ends elsewhere on a
flat optimum. From the start record to A5 the predicted mean S21 stayed
within 0.01 dB, the ripple within 0.015 dB, S11 and S22 within 0.05 dB, the
group-delay variation within 0.42 ps and mu within 0.001. The far gate arm
and the back arm moved most, while lg, ld and lgai moved by at most 2 pH and
ca_port and the three CG units not at all.

The table below gives the drawn sizes of each record, MIM sides and rppd
widths in um and coils in pH. The start is the record of section 1.14.

========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Size      Start     A1     A2     A3     A4     A5     B1     B2     B3
========  =====  =====  =====  =====  =====  =====  =====  =====  =====
ctg        5.39   5.42   5.39   5.34   5.32   5.33   5.16   5.14   4.83
ctd        6.76   6.76   6.76   6.82   6.83   6.82   6.97   6.99   2.13
ca_port    2.03   2.03   2.03   2.03   2.03   2.03   2.03   2.03   2.03
ca_gate    3.06   3.14   3.62   2.63   3.42   2.36   2.95   3.22   5.46
ca_back    2.03   2.04   2.04   2.04   2.04   2.03   2.03   2.03   2.16
rg width   4.18   4.20   4.15   4.14   4.13   4.12   3.91   3.84   4.24
rd width   3.66   3.64   3.70   3.69   3.71   3.73   3.87   3.95   3.81
cd        49.27  49.15  49.50  49.49  49.58  49.70  50.67  51.18  50.29
cg unit   69.49  69.03  68.37  67.94  68.31  70.09  65.42  64.48  74.47
lpi         309    311    308    314    320    314    313    311    311
lgai         97     97     97     96     96     98     93     94     88
lgi         490    489    489    495    502    493    504    500    537
lg          150    150    150    150    150    150    150    151    150
lgo         362    360    374    360    381    356    387    393    629
lgae        119    104     54    139     74    178    128    101     50
lch       10847  10899  10745  10750  10709  10657  10255  10052  10412
ldab        111    105    112    144    118    106    169    198     59
ldi         517    523    511    509    500    504    484    477     50
ld          151    150    150    151    150    150    150    150    150
ldo         455    454    455    449    444    447    451    451    118
ldao        107    106    106    108    108    107    110    111     42
lpo         252    249    254    241    240    242    247    249    223
========  =====  =====  =====  =====  =====  =====  =====  =====  =====

The cascade predicted the figures below at tt for each record. The costs of
the two series are not comparable, because the B passes score the drain path
as well.

===============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure            Start      A1      A2      A3      A4      A5      B1      B2      B3
===============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Mean S21 (dB)     9.305   9.300   9.299   9.303   9.297   9.300   9.300   9.300   9.301
Ripple (dB)       1.190   1.197   1.193   1.203   1.204   1.190   1.192   1.194   1.195
S11 (dB)         -11.49  -11.52  -11.48  -11.52  -11.50  -11.51  -11.50  -11.50   -8.57
S22 (dB)         -11.48  -11.49  -11.49  -11.52  -11.50  -11.50  -11.51  -11.51   -9.10
Delay var. (ps)   18.12   18.26   18.18   18.38   18.23   17.97   18.91   18.86   16.92
mu               1.0155  1.0155  1.0153  1.0162  1.0162  1.0161  1.0153  1.0151  1.0374
Cost               4.78    4.77    4.79    4.79    4.79    4.78    5.08    5.11    8.77
Changed sizes                18      14      19      17      19      18      18      19
===============  ======  ======  ======  ======  ======  ======  ======  ======  ======

Pass B3 left the optimum of B1 and B2, at a cost of 8.77 against 5.08 and
5.11, with 2.13 um of ctd and 50 pH of ldi. Its rl_cell also failed the
layout match in ``signoff extract``, which found the bottom plate of xctd
unjoined. ``make anneal`` could not extract it, and the series stopped at
B3. A run from B2 would score the same extraction and give B3 again, because
the same netlists and seed give the same winner.

A1 to A5 were run through the sparam and noise benches at tt, slow_cold and
fast_hot with the sign-off options reltol=1e-4 and rshunt=1e10, before the
benches had their node-sets. They lay within 0.02 dB of mean S21, 0.08 dB of
ripple, 0.12 dB of S11, 0.02 dB of S22, 0.32 ps and 0.05 dB of noise figure
of each other, and A5 led on mean S21, S11, group delay and noise figure.
A5, B1 and B2 were then each drawn, extracted and confirmed with ``signoff
sim signoff/resonant_ladder.toml sparam --corner NAME`` and ``... noise
--corner NAME`` at each corner in turn, rl_bias as its schematic. The table
below gives the worst of each row over the three corners and their supply
and temperature extremes. The estimated wire loads that rl_bias received
afterwards moved B1 by at most 0.001 dB and 0.002 ps (section 1.18).

==========================  ========  ========  ========
Row                         A5        B1        B2
==========================  ========  ========  ========
Mean S21                    7.744 dB  7.802 dB  7.801 dB
Ripple                      1.84 dB   1.95 dB   1.97 dB
S11                         -9.42 dB  -9.47 dB  -9.47 dB
S22                         -8.95 dB  -9.37 dB  -9.36 dB
Group-delay variation       19.77 ps  21.07 ps  21.06 ps
Stability factor mu         1.0148    1.0145    1.0145
Mean S21, mismatch          8.27 dB   8.33 dB   8.34 dB
Ripple, mismatch            2.05 dB   2.20 dB   2.19 dB
Noise figure at 8 GHz       6.27 dB   6.19 dB   6.16 dB
==========================  ========  ========  ========

B1 was kept. B1 and B2 lie within 0.03 dB and 0.02 ps of each other on every
row, and B1 holds the larger margin on S22, the row that the drain path was
added for, and on ripple. Against A5, the best record without the drain
path, B1 gains 0.42 dB of S22, 0.06 dB of mean S21 and 0.09 dB of noise
figure, and gives up 1.3 ps of group delay and 0.11 dB of ripple, all within
their limits. Section 1.18 gives B1 at each corner.

1.17 Drain path of rl_bias left out of the cascade
--------------------------------------------------

The cascade took rl_bias as CG at vgb alone. rl_bias also joins the back-end
node db to vcas through xrvb, an rsil of 0.5 um by 222 um that shows 3.01
kohm and 10.5 fF at its db end at tt, and vcas is held at AC ground by its
MIMs to vcc and the cascode-base MIMs of the cells. The sparam bench circuit
was run in ngspice at tt with the drawn blocks extracted and rl_bias as its
schematic, once as drawn and once with drn fed through 1 H, which keeps the
bias DC and removes the AC path. The cascade was run with and without the
path on the same values. The table below gives the band figures of the
winner of section 1.16 on a 0.1 GHz grid.

=====================  =============  ================  =============  ================
Figure at tt           ngspice, path  ngspice, no path  cascade, path  cascade, no path
=====================  =============  ================  =============  ================
Mean S21               9.348 dB       9.419 dB          9.299 dB       9.369 dB
Ripple                 1.27 dB        1.26 dB           1.19 dB        1.20 dB
S11                    -11.57 dB      -11.57 dB         -11.51 dB      -11.51 dB
S22                    -11.50 dB      -12.06 dB         -11.51 dB      -12.07 dB
Group-delay variation  18.49 ps       18.79 ps          18.90 ps       19.35 ps
=====================  =============  ================  =============  ================

Between 1 and 2 GHz the path moves S21 by up to 0.026 and S22 by up to
0.0077 in linear magnitude, and the cascade with the path reproduces that change to within
0.0038. The S22 error of the cascade there falls from 0.74 to 0.35 dB. Its
S21 error grows from 0.04 to 0.12 dB, because the cascade lies about 0.06
below ngspice in S21 near 1 GHz with or without the path, and the path no
longer hides that offset. Below 1 GHz the error is set by vgb, which the
cascade takes as CG alone (S11 differs by up to 0.39 at 0.1 GHz), and not by
the path. The path matters most at the top of the band, where its 10.5 fF
loads the back end and costs 0.56 dB of S22. The cascade therefore needs it.

The cascade now adds the rl_bias devices on drn to the back end. Their
two-port from drn to vcas comes from one ngspice ``.sp`` run at the corner,
on the grid of the cell two-ports, and the admittance into drn with vcas
grounded is stamped at db, because vcas is AC ground in the cell two-ports
as well. Only kit resistors and capacitors from drn to vcas or gnd are
accepted, and a bias with devices on drn but no two-port stops the cascade.
The record lists the path in its [drain_path] table. Of rl_bias, only the
lines that name drn count as an input of the run. An edit elsewhere in the
bias therefore no longer stops ``make anneal``, while a change to the path
does. tests/test_cascade.py holds the path in the passive amplifier against
ngspice (1.1e-5 with the path, 4.1e-3 without) and, with transistors and the
block schematics, checks that the cascade moves S with the path as ngspice
does, to within a tenth of the change.

1.18 Winner with the drain path
-------------------------------

B1 of section 1.16 was drawn with ``make layout``, its blocks extracted, and
confirmed by ``signoff sim signoff/resonant_ladder.toml sparam --corner
NAME`` and ``... noise --corner NAME`` at each corner in turn, rl_bias as its
schematic with its estimated wire loads. The annealer predicted 9.30 dB,
1.19 dB of ripple, -11.50 dB of S11, -11.51 dB of S22, 18.9 ps and a mu of
1.015 at tt, and ngspice gave 9.35 dB, 1.27 dB, -11.57 dB, -11.50 dB,
18.8 ps and 1.015 there. The table below gives the worst of each row at each
corner over its supply and temperature extremes, and over 8 mismatch samples
for the mismatch rows.

=====================================  =========  =========  =========
Row                                    tt         slow_cold  fast_hot
=====================================  =========  =========  =========
Mean S21, nominal                      9.35 dB    8.92 dB    9.51 dB
Ripple, nominal                        1.27 dB    1.95 dB    1.03 dB
Mean S21                               8.63 dB    7.80 dB    9.42 dB
Ripple                                 1.34 dB    1.95 dB    1.08 dB
S11                                    -11.26 dB  -12.39 dB  -9.47 dB
S22                                    -11.42 dB  -12.21 dB  -9.37 dB
Group-delay variation                  19.73 ps   20.24 ps   21.08 ps
Stability factor mu                    1.0150     1.0145     1.0150
Mean S21, mismatch                     8.71 dB    8.33 dB    8.81 dB
Ripple, mismatch                       1.42 dB    2.20 dB    1.11 dB
Noise figure at 8 GHz                  5.83 dB    6.19 dB    5.53 dB
Mean S21, 1 to 20 GHz (stretch)        8.40 dB    7.28 dB    9.44 dB
=====================================  =========  =========  =========

Every row of both benches is met at every extreme. The worst mean S21,
ripple, noise figure and 20 GHz mean occur at slow_cold (105 C and 2.375 V,
the ripple at -40 C), and the worst S11, S22 and group-delay variation at
fast_hot. The noise-figure stretch row of 5 dB is still missed at 105 C at
every corner (5.53 to 6.19 dB).

1.19 One seed was not a converged search
----------------------------------------

A review of the landed design found that seed 1 at 150,000 evaluations
rebuilt the committed winner exactly, while seed 1 at 100,000 and seeds 2
and 3 at 150,000 found designs of 17 to 20% lower cost, so the result was a
point of one random path rather than a minimum. ``make anneal`` now runs
eight fixed seeds side by side, one process a core (the seeds are forked
from one scorer, so each keeps its own numpy generator and a run gives the
same result whether its seeds run together or one at a time, which
tests/test_anneal.py holds). The best seed is then polished by a coordinate
pattern search in the unit space of the continuous variables, up to 3,000
evaluations with its step halved from 0.02 to 0.0005. The record keeps the
cost of every seed, the evaluations each needed to come within 1% of its own
final cost, and the polish.

1.20 Only the typical corner was scored
---------------------------------------

The cost saw tt at 2.5 V and 27 C alone, while the worst margins sat at
slow_cold at 105 C and 2.375 V. The sizing run now characterises the cell,
the bias ports, the passives and the drain path at five places (tt at its
own supply and temperature, and slow_cold and fast_hot each at their own
supply and both temperature ends), takes each cell at its bias in the whole
amplifier (the fixture of section 6.3), and scores a design on all five
cascades. Each cost term takes its worst over the five, the least gain and
mu and the largest of every other term. The ends are filled from the tt
cell, so every place judges the same drawn design. The noise figure at
8 GHz enters from the cascade's own noise, with the end networks' noise
thermal (Twiss) and that of rl_bias as measured at its ports.

The cascade also takes rl_bias as the three-port of section 6.4 with its
drawn CG taken out, so CG can still be sized. Against the whole amplifier in
ngspice at tt the annealer's cascade then differed by at most 0.070 dB of
S21 from 0.1 to 60 GHz and 0.003 dB on the mean (the design of section
1.18), where the CG-alone cascade was 0.90 dB off at 0.2 GHz.

1.21 Terms that read the band edge or missed the minimum
--------------------------------------------------------

mu was scored on 1 GHz steps above 17 GHz, and its minimum fell between
points. The scoring grid is now 0.1 GHz from 0.1 to 16 GHz, 1 GHz from 17 to
39 GHz and 0.2 GHz from 40 to 60 GHz, where the least mu sits (near 57 GHz
and at 60 GHz). The input-impedance terms took |Zin| and so ignored its
phase; they now measure the distance of Zin from 50 ohm in the complex plane.
The mean slope was a mean of neighbour differences, which telescopes to the
two band-edge points, and the low-band delay term read the delay of the first
0.1 GHz step alone. The slope is now a least-squares fit over the band and
the low-band delay a mean from 1 to 2 GHz. The terms and their weights are
listed below. Each is taken at its worst over the five places.

==================  ==========================================================  ========================
Term                Measures                                                    Weight
==================  ==========================================================  ========================
gain_mean           Mean S21 over 1 to 16 GHz, a reward up to 9.2 dB             0.5 per dB
gain_short          Mean S21 below 8.2 dB                                       4 per dB
gain_spread         Standard deviation of S21 in dB over the band               2.5 per dB
slope_mean          Fitted slope of S21 in dB against frequency                10 per dB/GHz
slope_spread        Standard deviation of the 0.1 GHz slopes                    3 per dB/GHz
phase_slope_spread  Standard deviation of the group delay over the band         0.3 per ps
zin_mean            Mean distance of Zin from 50 ohm                            0.1 per ohm
zin_spread          RMS distance of Zin from its own mean                       0.1 per ohm
ripple              Peak-to-peak S21 above 1.2 dB                               3 per dB
s11_edge            Largest S11 above -11.5 dB                                  1.5 per dB
s22_edge            Largest S22 above -11.5 dB                                  1.5 per dB
delay_edge          Group-delay variation above 15 ps                           0.6 per ps
delay_low           Mean delay from 1 to 2 GHz against the band median          0.2 per ps
stability           Least mu from 0.1 to 60 GHz below 1.03                      150 per unit
noise               Noise figure at 8 GHz above 6 dB                            2 per dB
gain_guard          Mean S21 below 7.8 dB                                       10 per dB
ripple_guard        Peak-to-peak S21 above 2.2 dB                               10 per dB
s11_guard           Largest S11 above -9.5 dB                                   5 per dB
s22_guard           Largest S22 above -9.5 dB                                   5 per dB
delay_guard         Group-delay variation above 22 ps                           3 per ps
noise_guard         Noise figure at 8 GHz above 6.3 dB                          5 per dB
==================  ==========================================================  ========================

The guards (section 1.25) keep each figure that a row of the specification
judges inside its limit with some margin, and only count past their level.

1.22 The first worst-corner cost gave up S22 for gain
-----------------------------------------------------

With the targets of the typical-corner cost (9.3 dB of gain, S11 and S22 at
1 dB a dB over -11.5 dB), the worst-corner run (8 seeds of 40,000
evaluations) raised the gain at slow_cold and 105 C from 7.84 to 9.30 dB by
leaving the drain line unmatched, with S22 at -4.5 dB at every place. The
gain target now sits at 8.2 dB, near the worst-corner budget of 7.8 dB, and
S11 and S22 weighed 3 a dB (1.5 a dB once the guards of section 1.25 came). A second trial with mu weighed 400 a unit against
1.03 and the delay term at 1 a ps lost the gain instead (7.06 dB at
slow_cold and 105 C) while mu rose only from 1.015 to 1.017, so the weights
of the table above sit between the two. Both trials, like the run of
section 1.24, still scored every place with the tt values of the passives.

1.23 mu is held near 1.02 by the output at 60 GHz
-------------------------------------------------

Above 30 GHz S21 and S12 are small, so mu falls to 1/|S22|, and the least mu
is set by the reflection of the output at 57 to 60 GHz (-0.13 dB of return
loss gives 1.015). The earlier schematic design reached 1.022 there. The
attempts below, all on the extracted blocks, stayed under it.

=====  ===================================================================  ============================
Run    Change                                                               Least mu, worst place
=====  ===================================================================  ============================
1      Typical-corner cost, one seed (section 1.18)                         1.0145
2      Worst-corner cost, mu 150 a unit against 1.03, 8 seeds of 40,000     1.015
3      mu 400 a unit, delay 1 a ps, 6 seeds of 40,000                       1.017, gain 7.06 dB
4      lpo and ldo of the design of section 1.18 swept by 0.1 to 2 times    1.020 at best, S22 -5.8 dB
5      The flow of section 1.26, guards and corner passives, sign-off run   1.0138
=====  ===================================================================  ============================

Runs 2 and 3 are the trials of section 1.22, run 4 a sweep on the cascade at
tt, and run 5 the extracted winner in ngspice. Only the output coil lpo moves this mu much. lpo at 0.4 times with ldo
halved gives 1.0199 with an in-band S22 of -5.8 dB, and with ldo kept 1.0183
with -9.6 dB. The cause is the loss of the output
network near 60 GHz, where the coil model's Q is 75 and the 50 pF port
block and the extracted wiring are nearly lossless, so a larger margin would
need a lossy element at the output that the band does not see.


1.24 Every corner was scored with the typical passive values
-----------------------------------------------------------

The first full corner-aware run (8 seeds of 150,000 evaluations, 33 minutes
on 8 cores) scored each place with the design's resistances and
capacitances as values, so a drawn rppd kept its tt resistance at fast_hot.
It predicted -11.65 dB of S22 and 21.8 ps of group-delay variation at
fast_hot, 105 C and 2.625 V, and the drawn winner gave -9.57 dB and 24.8 ps
(the latter at 2.375 V) in ngspice, 0.2 ps inside the limit. Read back from
the drawn sizes with the fast_hot passives, RG was 52.4 ohm instead of
57.0 ohm and CG 22.5 pF instead of 25.0 pF, and the cascade then gave
-9.58 dB and 24.7 ps. Each place now takes the sizes that the design draws
with the tt passives and reads them back with its own (record.at_corner),
and the run was repeated.


1.25 The corrected run traded the limits for match
-------------------------------------------------

With the corner passives of section 1.24, the repeated run (8 seeds of
150,000 evaluations, 40 minutes) converged, seven seeds within 0.2% of each
other at a cost of 20.73 to 20.78, but its winner predicted 25.9 ps of
group-delay variation at fast_hot and 105 C and 2.87 dB of ripple at
slow_cold and 105 C, against limits of 25 ps and 3 dB. The match terms at
3 a dB had bought S11 and S22 of -11.5 dB at every place with the two
figures that rows judge. The cost of the earlier design of section 1.18
was 27.10 on the same five places, so the search was not at fault. Guards
now hold every judged figure inside its limit (the last six rows of the
table of section 1.21), and the match terms were eased to 1.5 a dB. On the
same places the earlier design then scores 21.55 and the run's winner
39.23. A trial of 8 seeds of 20,000 evaluations reached 18.80 with 8.20 dB
of worst gain, 1.77 dB of ripple, -9.52 dB of S11, -9.54 dB of S22, 22.0 ps
and a noise figure of 5.95 dB in the cascade, and ``make anneal`` was run
again with these weights and 100,000 evaluations a seed.


1.26 Winner of the corner-aware flow
------------------------------------

``make anneal`` with the weights of section 1.21 (8 seeds of 100,000
evaluations, 25.5 minutes on 8 cores, record runs/anneal/winner_tt.toml)
left five seeds within 0.26% of each other (18.57 to 18.61) and three in a
second basin (26.85 to 26.87). Each seed came within 1% of its own final
cost after 62,921 to 73,681 evaluations, and the polish took the best from
18.567 to 18.544 in 1,192 evaluations. The winner was drawn, extracted and
signed off whole (``signoff run signoff/resonant_ladder.toml`` of
2026-12-23 06:50, SIGNOFF PASS). The table gives the worst of each row at
each corner over its supply and temperature extremes, on the extracted
layout, beside the worst over all corners of the design of section 1.18.

=====================================  =========  =========  =========  ==============
Row                                    tt         slow_cold  fast_hot   Section 1.18
=====================================  =========  =========  =========  ==============
Mean S21, nominal                      9.73 dB                          9.35 dB
Mean S21                               9.02 dB    8.20 dB    9.78 dB    7.80 dB
Ripple                                 1.24 dB    1.84 dB    1.02 dB    1.95 dB
S11                                    -10.58 dB  -10.83 dB  -9.42 dB   -9.47 dB
S22                                    -11.55 dB  -13.27 dB  -9.49 dB   -9.37 dB
Group-delay variation                  20.79 ps   21.66 ps   21.37 ps   21.06 ps
Stability factor mu                    1.0140     1.0138     1.0140     1.0145
Noise figure at 8 GHz                  5.55 dB    5.89 dB    5.27 dB    6.18 dB
Eye height                             492 mV     473 mV     511 mV     462 mV
Mean S21, 1 to 20 GHz (stretch)        8.74 dB    7.63 dB    9.77 dB    7.28 dB
=====================================  =========  =========  =========  ==============

Against the earlier schematic design that the review measured (0.69 dB of
mean gain, 0.34 dB of noise figure and 0.022 of mu as worst-corner margins),
the extracted core now has 1.20 dB, 1.11 dB and 0.014. The mu margin stays
below, as section 1.23 explains. The supply power with the PRBS7 at tt rose
from 38.9 to 39.66 mW against 40 mW while the quiescent power stayed at
33.5 mW, so the rise is in the current drawn under the signal swing, and the
bias-loop kick overshoot rose from 12.9 to 16.7% against 20%. Neither cause
was traced further, and both are thin margins that the cost does not see.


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
2.625 V when vgb undershoots at turn-off. A 1.9 pF capacitor from the clamp
node to vcc supplies the follower's base charge when the helper charges CG.
The replica feed (rb) is 16 times the mean resistance from the helper emitter
to the cell bases (feed, RG, half the gate coils), because each cell input
device carries 16 times the replica base current.

Compensation. The dominant pole is a 6 pF capacitor from x to vcc. Tied to
vcc rather than to ground, it lifts x with a fast supply ramp, so the helper
starts charging vgb during the ramp instead of after it. The replica
cascode's base sits 0.2 V above its 2 Vbe stack, which keeps it clear of x
when x leads at the end of a 10 ns ramp.

Keep-alive. A long-channel PMOS feeds a few uA into x from vcc. Without iref
it keeps the replica, and so the cells, at an off-state current, so no
midpoint floats while the chip reference is missing. A device on the iref
gate in series with the first enable stage treats a missing reference as en
low, which also applies the off-state vcas step.

Enable. en drives a ratioed HV NMOS inverter (enb) and a second CMOS stage
(enhi) whose falling edge is slow (weak pull-down and 0.6 pF). With en low,
a 200 uA copy of the reference (xmpl through the switch xmps) flows into rb,
lifts the replica base 0.2 V above the helper emitter, and the loop lowers
vgb by as much. The replica keeps its full current, so the loop stays fast
and does not undershoot. Half of the replica feed is rsil, so the lift grows
with temperature, and the cells keep 0.15 to 1% of their current, which
holds every midpoint one small Vbe below vcas. While en is low a switched
1.4 kohm load on the helper emitter keeps the helper at about 0.7 mA, so the
lift or a current pushed into vgb cannot cut it off. Turn-off is slowed to
reach 2% in 120 to 390 ns so that vcas, which follows the drain with a
20 ns time constant, keeps up with the drain as the cells turn off.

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
the slow corner. An 84 kohm resistor in the base of xqx lowers its current by
the same amount when the current gain falls, which cancels it. Following
half the drain drop means a cell that is turning on or off sees its cascode
midpoint move with it, so the cascode Vce does not peak part way through
an enable edge. With en low, a switched 26 kohm resistor (xmvo, xrvo) lowers
vcas by about 0.1 V to centre both off-state Vce near 1.3 V at 2.625 V. Two
5 pF capacitors from vcc to vcas make vcas follow 0.7 vcc during a fast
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
     - 0.98 to 1.11 V
   * - Off state, input-device Vce at 2.625 V
     - 1.31 to 1.35 V
   * - Off state, cascode Vce
     - 1.22 to 1.30 V
   * - Off-state summed cell current
     - 17 to 123 uA
   * - Cell current change for a 10% iref step
     - 9.5 to 9.7%
   * - Largest bias HBT Vce, whole run
     - 1.40 V
   * - Supply power, tt, quiescent
     - 33.5 mW

2.2 Enable switch starved the mirror
------------------------------------

The first build switched the 1:1 NMOS copy with an HV NMOS driven straight
from en. At en of 1.08 to 1.2 V the switch left the copy 0.1 V of drain, so
the copy ran in triode, the cells drew 2.47 mA at tt and a 10% iref step
moved them by 6.7% (``signoff sim signoff/resonant_ladder.toml enable
--corner tt``). The mirror now runs undisturbed and en acts through the
lift instead.

2.3 A reduced replica current undershot at turn-off
---------------------------------------------------

Cutting the replica to 1% of its current for the off state left the loop
with 7 uA to recharge its 3 pF pole. vgb fell to 0.32 V before the loop
caught it, every cell turned fully off and a floating midpoint put 1.59 V
on an input device at tt, 105 C, 2.625 V. The lift keeps the replica at its
full current and moves vgb by a fixed offset instead.

2.4 Helper overstressed when hot
--------------------------------

With the helper supply one Vbe below vcc, the helper reached 1.66 V at
105 C and 2.625 V while vgb dipped at turn-off. The three-diode clamp on the
supply follower's base holds the helper collector near 1.3 V when hot and
leaves it idle when cold, where the helper needs the headroom.

2.5 Replica cascode overstressed during a slow ramp
---------------------------------------------------

With its base on vcas, the replica cascode reached 1.49 V at -40 C in the
middle of a 1 us supply ramp, because vcas sits a fixed drop below vcc while
the replica collector sits two Vbe above ground. Its base now sits on a
ground-referenced 2 Vbe stack (``signoff sim ... powerup --corner tt``).

2.6 Cascode Vce peaked during the enable edges
----------------------------------------------

With vcas a fixed drop below vcc, the cascode Vce peaked at 1.50 V at
slow_cold, -40 C and 2.625 V while the cells turned on, because the midpoint
moves with Vbe at low current and the drain only at high current. vcas now
follows half the drain drop, and the enable fall was slowed to about 100 ns
so that vcas, with its 20 ns time constant, keeps up at turn-off.

2.7 Resistor corners moved the midpoint
---------------------------------------

A vcas drop made from an iref copy through rsil gave an on-state cascode Vce
from 0.94 V (fast_hot, -40 C) to 1.39 V (slow_cold, 105 C), which left the
input devices 0.27 V with the PRBS7 applied (``signoff sim ... eye --corner
slow_cold``). Two parts of it were fixed. The drop is now Vbe over rppd
through rsil, a ratio that the resistor corners move by 4%. The cascode base
current through the Thevenin resistance, which grows at the slow corner and
when hot, is cancelled by 84 kohm in the base of the sink device. The range
is now 0.98 to 1.11 V.

2.8 Off state off centre
------------------------

The on-state centring left the off-state input devices at up to 1.47 V
(fast_hot, 105 C, 2.625 V). A switched 26 kohm resistor lowers vcas by about
0.1 V while en is low, which puts both off-state devices between 1.08 and
1.36 V.

2.9 Operating point failed when cold
------------------------------------

The enable bench at -40 C and 2.625 V, and the eye bench at -40 C and
2.375 V, stopped with "Transient op failed". With a lift of fixed size the
cells carried only 7 to 16 uA in the off state when cold, where the HBT
model's self-heating stalls. Half of the replica feed is now rsil, so the
lift grows with temperature and the off-state current stays between 17 and
123 uA. The sign-off options also add 10 Gohm from every node to ground
(rshunt), which carries at most 0.3 nA and let the remaining cases converge.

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

3.4 Comparing a substituted parameter exactly
---------------------------------------------

In ngspice 45 ``({p} == 6)`` with ``.param p=6`` read false, and so did 3
and 7, while 5 read true. The testbench stand-ins compare with
``abs(p - k) < 0.5`` instead.

3.5 Worst cases picked on too few places
----------------------------------------

Power-up settling cases whose worst lay only on the first and last
amplifier did not catch a deck that used the slow ramp's end for the second
one, and eye cases that dipped only two cell devices did not catch slices
shifted by one. Every amplifier and every device is now the worst once.

3.6 Off-state kick readings went unchecked
------------------------------------------

When the enable bench gained its kick with en low, the stand-in stayed flat
after 2.5 us, so the bench printed -100% (0/0 after rounding) and every
test still passed. With vgb and hx at the same level, a deck that read hx
from vgb's means passed too. The stand-in now kicks both nodes in the off
state with known answers and drops them by different amounts at turn-off,
and each of the six kick readings must be the worst once.

3.7 A whole-run bump inside the run
-----------------------------------

When the enable run grew from 2.3 to 2.7 us, a bias bump at 2.28 us no
longer tested that the bias Vce maximum covers the end of the run. It now
sits at 2.68 us.

3.8 Power-up tests passed without the fifth amplifier
-----------------------------------------------------

The power-up stand-in told only four amplifiers apart and took the one with
the late reference for the fast ramped one, so it always read 0 ns of
settling and was never the worst. The stand-in now recognises it and
replays its late reference, and the tests make it the worst for settling
and for Vce and check that a stuck current on it fails the run.

4. Crossings run
================

The locked corners already cross slow transistors with cold and fast
transistors with hot at low supply, through their supply and temperature
grids. The run below crosses the passives against the transistors, with
the two corners of the configuration in runs/crossings/ (hbt wcs with MOS
ss and resistors and capacitors bcs, and hbt bcs with MOS ff and resistors
and capacitors wcs), each at both supply and temperature ends. It was run
once, outside CI, with ``signoff sim runs/crossings/crossings.toml BENCH
--corner NAME`` for the sparam, noise, enable, powerup and eye benches. The
four passive and cell blocks were extracted and rl_bias was its schematic.
No block stopped working and no row was missed, so no case was added as a
row. The table gives the worst value of each row over the five runs of each
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - hbt wcs, passives bcs
     - hbt bcs, passives wcs
   * - Mean S21, 1 to 16 GHz
     - 8.17 dB
     - 9.03 dB
   * - Ripple
     - 1.15 dB
     - 1.73 dB
   * - S11 and S22
     - -10.54 and -9.71 dB
     - -11.79 and -12.30 dB
   * - Group-delay variation
     - 22.6 ps
     - 19.2 ps
   * - mu
     - 1.0153
     - 1.0146
   * - Mean S21, mismatch samples
     - 8.69 dB
     - 8.47 dB
   * - NF at 8 GHz
     - 6.22 dB
     - 5.50 dB
   * - Eye height and width
     - 434 mV, 0.871 UI
     - 518 mV, 0.892 UI
   * - Cell Vce with the PRBS7, largest and least
     - 1.27 and 0.487 V
     - 1.28 and 0.486 V
   * - Settling after enable
     - 22.5 ns
     - 29.3 ns
   * - Cell and bias Vce, enable run
     - 1.37 and 1.41 V
     - 1.45 and 1.40 V
   * - Kick overshoot
     - 11.1%
     - 16.5%
   * - Cell current for a 10% iref step
     - 9.52 to 9.66%
     - 9.39 to 9.65%
   * - Power-up Vce and settling
     - 1.43 V, 25.2 ns
     - 1.43 V, 34.2 ns

5. Layout
=========

5.1 MIMs over the kit's largest area
------------------------------------

DRC reported rule MIM.g on the 91.3 um DC-block and decoupling units and on
the 91.2 um CG units. The kit allows at most 5625 um2 a MIM, so they were
split into units of at most 75 um a side with the same total area.

5.2 Pin box larger than its metal
---------------------------------

The b pin rectangle of rl_dcblock overhung its TopMetal1 strap. DRC flagged
Pin.g, and Magic took the pin box as metal, so LVS reported a missing top
plate. The pin box now sits inside the strap.

5.3 Base and emitter leads stacked
----------------------------------

The input-device base lead ran on Metal1 under the emitter lead on Metal2,
giving 3.8 fF from b to e. Side by side they give 2.4 fF.

5.4 Narrow top plates of small MIMs
-----------------------------------

Below about 3 um the kit's MIM recipe gives a TopMetal1 plate narrower than
the 1.64 um TopMetal1 width (1.26 um at 2.03 um). The plate is widened to
1.64 um, which still fits inside the MIM.

5.5 MIMs and rppd drawn by the script
-------------------------------------

MIMs and rppd are drawn by layout/core.py with the kit's PCell geometry,
checked against PCell output, rather than generated by KLayout. This keeps
the build in the project's Python environment with gdstk alone and avoids
running the PCells one at a time. EXTBlock is drawn on every rppd, and the
resistors use b=0.

5.6 rl_dcblock line-side capacitance
------------------------------------

Magic gives 29 fF from the rl_dcblock line side to gnd, from the MIM edges,
whatever the TopMetal1 cover. Splitting the MIMs raised it by about the
square root of two. The annealer scores the extracted block, so it absorbs
this load with the port coils.

5.7 Contacts dropped on exact-fit boxes
---------------------------------------

A contact box of exactly one contact and two enclosures (0.30 um) got no
contact, because 0.36 // 0.36 gave 0 in floating point. HV MOS contact
boxes are drawn 5 nm wider.

5.8 First DRC of rl_bias
------------------------

The first run reported NW.e1, pSD.i and pSD.i1 at the 10 um long PMOS
(xmpu), whose well and implant edges were fixed rather than taken from the
device, M2.c1 where the x bus ended before a drain via, and TM1.b where the
capacitor top-plate via pads sat 1.62 um from the MIM top plates against
1.64 um. The edges now follow the device, the bus was extended and the
pads moved 0.5 um.

5.9 Resistor bodies extract as floating nets
--------------------------------------------

Magic extracts each resistor body as a net of its own (for example 28 fF
from the body of xrvb to gnd), so a long resistor's substrate capacitance is
not on its terminals in the extracted netlist. The annealer takes an
extracted capacitor from drn to such a net, or to vcc, as one to ground.

5.10 rl_cell trims left a plate floating
----------------------------------------

The Metal5 strap that joins the two trim MIM bottom plates to ground was
2 um wide at the wider plate's left edge. A winner whose trims differed by
more than 2 um left the narrower plate floating, and extraction of rl_cell
failed. The strap now reaches the narrower plate's edge as well.

6. Model of errors and noise
============================

6.1 Model
---------

The model (ladder/model.py and the two-line transfer of ladder/cascade.py)
cascades ABCD matrices and chain noise correlation matrices (en, in at the
input) from the far ends of the two lines to the ports. The four cells are
Y two-ports with their short-circuit noise correlation, each coil is the
coil model with its series noise 4kTR, and the port blocks, terminations,
arms, the supply feed and the vcc decoupling are reduced from their extracted
netlists onto the nodes they share with the lines, each element with its
thermal noise, so a passive network carries 2kT(Y + Y^H). rl_bias enters as
the three-port of section 6.4. Each unit noise source is one more column of
the transfer, and closing the two ends leaves each column as a chain noise
vector at the gate input. tests/test_model.py holds the transfer with coupled
ends and correlated noise to a plain nodal solve of the same network, a
matched attenuator to a noise factor equal to its loss, a lossless ladder to
the noise of its termination alone, and a cascade to Friis.

Every parameter is simulated at the corner being judged, through the header
and netlist that sign-off gives the model bench, and the bench simulates the
whole amplifier through the same files. Each cell is held at the node
voltages that the whole amplifier's operating point gives it, so it carries
exactly its own current (2.94 mA at tt against the 2.9 mA of the sizing
fixture). Its chain noise comes from the input noise of five fixture copies
with noiseless source impedances (a short, a current drive, 50 ohm, 50 ohm
with 1 nH and 50 ohm with 0.4 pF), solved per point by least squares. A
sixth copy (25 ohm with 0.5 nH) checks the fit, and its input noise was
predicted to within 1e-7 at every point.

6.2 Below-band error of the CG-alone cascade
--------------------------------------------

With rl_bias entering as CG alone, the cascade of the design of section 1.18
was 0.68 dB off ngspice at 0.1 GHz and 0.90 dB at 0.2 GHz, with S11 4.6 dB
off at 0.1 GHz (``python3 -m ladder model --corner tt`` before the bias ports,
extracted blocks). The vgb port of rl_bias reads 62 + j16 ohm at 0.1 GHz, not
the -j80 ohm of CG, because the helper follower with its 12.5 ohm feed holds
vgb there. With the measured vgb port the error fell to 0.09 dB at 0.1 GHz
and at most 0.23 dB (at 0.5 GHz) over the band above -20 dB, and 0.21 to
0.25 dB at the three corners.

6.3 The voltage-held cell has a second state
--------------------------------------------

The cell fixture holds base, collector and vcas at the amplifier's voltages.
Held by a voltage, the self-heated cell has two operating points, and one
fixture copy settled cold while the others ran at 2.9 mA, so the noise fit
missed its readings by a factor of 12. Every copy now starts from the
amplifier's emitter, midpoint and cascode-base voltages and the two thermal
nodes (7.5 and 9.9 K above ambient at tt), and the characterisation fails
unless every copy's emitter lands within 1 mV of the amplifier's.

6.4 rl_bias couples the two line ends
-------------------------------------

With the vgb, vcc and drn ports each taken alone, 0.23 dB of S21 error was
left at 0.5 GHz and the group delay at 1 GHz read 47.8 ps against 55.6 ps.
The helper follows x, and x follows vcc through the 6 pF pole MIM, so vcc
drives vgb with about 10 mS, as much as the port's own conductance. rl_bias
is now characterised as a three-port over vgb, vcc and drn (each port in turn
driven with the others held, the held sources giving the transfer terms),
and the gate end behind RG and the drain back end with vcc are reduced
together through it onto ge and db. The far-end current into ge then depends
on the drain voltage at db, which the transfer carries as a fourth far-end
state, and the two end conditions are solved together. The error fell to
0.069 dB and the delay at 1 GHz to 52.4 against 55.6 ps. The noise of the
bias ports is taken as uncorrelated between ports, and vcas is taken as AC
ground as in the cell fixture; holding vcas at AC ground in ngspice moved
S21 by 0.06 dB near 1 GHz, which is most of what remains.

6.5 Model against the transistors
---------------------------------

The table gives the model bench's figures for the design of section 1.26 in
``signoff run signoff/resonant_ladder.toml`` of 2026-12-23 06:50, model
against the whole amplifier simulated as extracted transistors at each
corner's own supply and temperature.

=========================================  =========  =========  =========
Figure                                     tt         slow_cold  fast_hot
=========================================  =========  =========  =========
Mean S21 error, 1 to 16 GHz (model_error)  0.0022 dB  0.0021 dB  0.0023 dB
Largest S21 error where S21 > -20 dB       0.074 dB   0.088 dB   0.071 dB
Mean S21, model                            9.737 dB   9.333 dB   9.884 dB
Noise figure at 8 GHz, model               4.748 dB   4.311 dB   5.261 dB
Noise figure at 8 GHz, .noise              4.749 dB   4.312 dB   5.261 dB
Largest NF difference, 1 to 16 GHz         0.008 dB   0.006 dB   0.010 dB
mu, model                                  1.0145     1.0138     1.0143
Cell current at the amplifier's bias       2.94 mA    2.82 mA    3.07 mA
=========================================  =========  =========  =========

6.6 Second circuit fault
------------------------

The fault cell_cascode_mim enters the cascode-base MIM of rl_cell at the size
of a line trim (2.8 um a side for 25 um) in both the schematic and the
drawing, so the drawn cell still matches its schematic. The cascode base is
then no longer held at AC ground and the amplifier goes unstable: mu fell to
-0.65 at tt in ngspice (row mu_min), and the model, built from the faulted
cell's extraction, read -0.649 against its 1.015 without the fault (design of
section 1.18, ``python3 -m ladder model --corner tt`` on a patched copy).

7. Drain back end and vcc decoupling
====================================

The choke no longer carries the whole of RD. Two rppd units inside rl_dterm
(xrch1, xrch2, from the line to the port ch) carry 45% of RD, and the choke
from ch to vcc carries the other 55% in its own series resistance. CD stays
Lch / RD^2, so the back end is still constant resistance. The values below
were set from the rd of runs/anneal/winner_tt.toml with the package's own
drawn-size functions, not by a new anneal, so the record's cost and figure
tables are those of the earlier design.

======================================  ============  ============
Value                                   Before        Now
======================================  ============  ============
Lch                                     9.542 nH      5.251 nH
CD side                                 52.53 um      38.94 um
Choke-branch rppd unit width, two       none          18.52 um
Choke-branch rppd unit resistance       none          10.79 ohm
MIM of rl_dterm                         49,425 um2    1,520 um2
MIM of rl_amp, layout script            148,073 um2   100,168 um2
======================================  ============  ============

7.1 Choke share of RD
---------------------

A smaller share makes the drain DC less sensitive to the coil's real DC
resistance, which is below its 8 GHz value. It also moves the back end's
crossover (RD / 2 pi Lch) up the band. The cascade of the corner-aware
flow, at the five scoring places, gave the largest group-delay variation
at slow_cold as 25.59 ps at a share of 0.25, 24.74 ps at 0.5, 24.26 ps at
0.55 and 23.59 ps at 0.6, and the largest S22 at fast_hot as -10.35,
-9.64, -9.52 and -9.38 dB. ngspice on the extracted core at a share of
0.25 read 25.06 to 25.12 ps at slow_cold, past the 25 ps limit. The share
is 0.55, which keeps the delay inside the limit and S22 near its earlier
figure.

7.2 rppd current rating
-----------------------

rppd is rated for 1.2 mA per um of width for 11 years at 105 C (process
specification, section 2.8). The enable bench gave at most 3.06 mA a cell,
12.3 mA in all, at slow_cold, 105 C, 2.375 V. Each choke-branch unit is
therefore kept at 12 um or wider, which drawn.drawn() refuses to go under,
and the present units are 18.52 um (22 mA). The units sit in series
because the cascade models rppd only at 0.5 um length.

7.3 Extraction renames the inner nets of the choke branch
---------------------------------------------------------

Magic named the nets between the rppd units net_..., so the cascade found
no rppd between line and rc1. The units are now found by following the
chain of rppd from line to ch, whatever its inner nets are called.

7.4 vcc decoupling on HV nmos
-----------------------------

The 8 damped and 4 direct MIM squares are now seven rows of 28 sg13_hv_nmos
fingers (20 um by 4 um), gate on vdmp or vcc and drain, source and bulk on
gnd, in strong inversion at every corner. One finger is 0.348, 0.360 and
0.372 pF at slow_cold, tt and fast_hot (ngspice at the corner's supply and
1 GHz), so five rows give 50 pF behind the 4.4 ohm damping rppd and two
give 20 pF direct.

The kit models each instance's gate with a fixed resistance (rgo, 35 ohm,
near 44 ohm in all at 20 by 4 um) whatever its width or finger count.
Extraction gives one device a finger, so a row entered as one instance
with ng = 28 would simulate 28 times stiffer as drawn than as schematic.
Each row is entered as one finger with m = 28, which ngspice and the
extraction then read alike (0.87 ohm for 50 fingers). The damped bank
adds about 0.3 ohm to the damping and the direct bank about 0.8 ohm. The
kit's model is quasi-static and leaves out the channel resistance; at
4 um length it is of the order of 0.1 ohm a row.

The cascade and the model take each MOS capacitor from ngspice at its
corner's supply and temperature (characterise.mos_capacitor), as series
resistance and capacitance on a log grid, and the cascade still matched
ngspice to within 5e-5 in S (tests/test_cascade.py).

7.5 Coil model parameters
-------------------------

top/rl_coil.spice holds coil_lscale, coil_q and choke_rscale, whose
defaults give the earlier model. Sign-off writes a corner's params in the
header and again after the bench, so a corner's value overrides the
default; a probe corner with coil_q = 8 moved mu at slow_cold, 105 C,
2.375 V from 1.0138 to 1.0173. A plain deck with the .param before the
include keeps the default, because ngspice keeps the last definition.
runs/coil/coil.toml holds the tolerance corners.

7.6 Figures of the amplifier
----------------------------

These figures are for the hand-set back end before the re-anneal of
section 10.

The figures come from ``signoff sim signoff/resonant_ladder.toml BENCH
--corner NAME --at vdd=V --at temp=T``, one place a run, on the extracted
layout of all five blocks with rl_dterm as drawn here (2026-12-23, about
10:35 to 11:55). The worst of the four supply and temperature extremes of
each corner is given.

==========================  ==========  ==========  ==========  ===========
Figure                      tt          slow_cold   fast_hot    Limit
==========================  ==========  ==========  ==========  ===========
Mean S21                    9.118 dB    8.299 dB    9.885 dB    7 dB min
Ripple                      1.150 dB    1.803 dB    0.976 dB    3 dB max
S11                         -10.58 dB   -10.84 dB   -9.42 dB    -8 dB max
S22                         -11.80 dB   -12.44 dB   -9.79 dB    -8 dB max
Group-delay variation       21.01 ps    23.24 ps    20.97 ps    25 ps max
mu                          1.0143      1.0138      1.0144      1 min
Mean S21, 8 samples         8.583 dB    7.779 dB    9.347 dB    7 dB min
Ripple, 8 samples           1.204 dB    1.995 dB    1.020 dB    3 dB max
==========================  ==========  ==========  ==========  ===========

The eye and enable benches were run at tt (2.5 V, 27 C), at slow_cold
(2.375 V, 105 C, and for the eye also 2.625 V, 105 C) and at fast_hot
(2.625 V, -40 C), one place each, in the same way. The slow_cold column
gives the worse of its two eye places.

==============================  ==========  ==========  ==========  ==============
Figure                          tt          slow_cold   fast_hot    Limit
==============================  ==========  ==========  ==========  ==============
Eye height                      526.0 mV    472.4 mV    589.3 mV    250 mV min
Eye width                       0.889 UI    0.902 UI    0.894 UI    0.7 UI min
Largest cell Vce, PRBS7         1.289 V     1.339 V     1.282 V     1.5 V max
Least cell Vce, PRBS7           0.603 V     0.444 V     0.461 V     0.4 V min
Supply power, PRBS7             39.65 mW                            40 mW max, tt
Supply power, quiescent         33.51 mW                            40 mW max, tt
Settling after enable           28.2 ns     32.8 ns     24.6 ns     50 ns max
Largest cell Vce, enable run    1.396 V     1.377 V     1.375 V     1.5 V max
Largest bias Vce                1.215 V     1.192 V     1.324 V     1.5 V max
Bias-loop kick                  14.8%       12.5%       16.7%       20% max
Cell current for 10% iref       9.54%       9.68%       9.38%       8 to 12%
==============================  ==========  ==========  ==========  ==============

7.7 Coil tolerance runs
-----------------------

These figures are for the hand-set back end before the re-anneal of
section 10.

``signoff sim runs/coil/coil.toml sparam --corner NAME``, one place a run,
on the same layout. Each line is the worst over the four supply and
temperature extremes.

=========================  ========  ========  =========  =========  ========  ======
Corner                     S21 dB    Ripple    S11 dB     S22 dB     GD ps     mu
=========================  ========  ========  =========  =========  ========  ======
choke_half_slow_cold       8.373     1.849     -10.83     -12.38     21.93     1.014
choke_half_fast_hot        9.961     1.087     -9.40      -9.79      23.41     1.014
choke_full_slow_cold       8.299     1.803     -10.84     -12.44     23.24     1.014
choke_full_fast_hot        9.885     0.976     -9.42      -9.79      20.97     1.014
coil_l105_q8_slow_cold     8.206     2.121     -11.29     -12.98     28.23     1.016
coil_l105_q8_fast_hot      9.851     1.067     -9.59      -10.03     25.32     1.018
coil_l105_q12_slow_cold    8.612     1.484     -11.27     -13.06     25.06     1.011
coil_l105_q12_fast_hot     10.210    1.003     -9.45      -9.76      25.37     1.012
coil_l095_q8_slow_cold     7.921     2.260     -10.40     -11.83     22.69     1.018
coil_l095_q8_fast_hot      9.507     1.342     -9.38      -9.83      17.23     1.018
coil_l095_q12_slow_cold    8.291     1.675     -10.35     -11.82     19.73     1.012
coil_l095_q12_fast_hot     9.837     0.995     -9.29      -9.62      17.13     1.012
=========================  ========  ========  =========  =========  ========  ======

Every coil 5% above its value puts the group-delay variation past 25 ps
at both kit corners, at Q 8 and at Q 12. The other rows hold in every
tolerance corner.

The eye bench gave the following at the places where the tolerances bite,
``signoff sim runs/coil/coil.toml eye --corner NAME --at vdd=V --at temp=T``
on the same layout. Supply power is a tt row and is left out.

========================================  ==========  =========  ============  =========
Corner and place                          Eye height  Width      Largest Vce   Least Vce
========================================  ==========  =========  ============  =========
choke_half_slow_cold, 2.625 V, 105 C      439.5 mV    0.898 UI   1.445 V       0.747 V
choke_half_fast_hot, 2.625 V, -40 C       523.7 mV    0.876 UI   1.423 V       0.528 V
coil_l105_q8_slow_cold, 2.375 V, 105 C    473.7 mV    0.895 UI   1.277 V       0.397 V
coil_l095_q8_slow_cold, 2.375 V, 105 C    466.8 mV    0.897 UI   1.287 V       0.416 V
========================================  ==========  =========  ============  =========

With half the choke's resistance the largest cell Vce stays under 1.5 V,
against 1.554 V when the choke carried all of RD. At Q 8 with every coil
5% high, the input device falls to 0.397 V, under the 0.4 V of row
vce_min_signal (0.383 V before).
8. Bias robustness
==================

The figures below come from the extracted blocks unless a note says
otherwise, each from ``signoff sim signoff/resonant_ladder.toml BENCH
--corner CORNER --at vdd=V --at temp=T`` of 2026-12-23.

8.1 Helper reversed at power-down
---------------------------------

With vcc falling from 2.625 V to 0 in 10 ns, en and iref held, the helper
xqh reached a base-emitter voltage of -1.35 V (tt, -40 C, extracted) and
-1.45 V (slow_cold, -40 C, schematic), beyond the 1.0 V least BVEBO of
npn13G2. The 6 pF pole capacitor from x to vcc dragged the helper base down
while CG held its emitter near 0.9 V. A collector-base clamp (xqcl, Nx 4,
emitter tied to base) now joins hx to x, and a third of the pole capacitance
(xccg) was moved from vcc to gnd, so a fast fall drags x by two thirds of
vcc and the clamp carries a third less current. The largest reverse Vbe of
any HBT is now 0.725 V (slow_cold, 105 C, 2.625 V), and x stays at or above
0 V in every ramp (row powerup_vbe_reverse).

8.2 Pole re-referenced in full or in half
-----------------------------------------

The pole capacitor was first tried on gnd alone. x then lagged a fast
supply ramp and a cell cascode reached 1.92 V (slow_cold, -40 C, 2.625 V,
schematic). With half of it on gnd, the reverse Vbe fell to 0.60 V but the
late-iref ramp raised the cell Vce to 1.47 V. The clamp alone gave 0.96 V
(Nx 2) and 0.89 V (Nx 6), too close to the rating when cold. Two thirds on
vcc with the Nx 4 clamp gave 0.71 V and 1.42 V (schematic), and 0.69 V and
1.41 V extracted.

8.3 PRBS7 supply power against its limit
----------------------------------------

The PRBS7 supply power at tt was 39.66 mW against the 40 mW row
power_signal_typ, 6 mW above the quiescent power, because the cells
rectify the signal. A 10% higher iref would have exceeded the row. The
reference mirror now gives 6.75 iref to the replica (54 to 8 fingers), so
the cells carry 27 iref. The PRBS7 power is 37.97 mW and the quiescent power
31.43 mW at tt, and row power_signal_margin holds it at 39 mW or less. The
worst mean S21 fell from 8.20 to 8.00 dB (slow_cold, 105 C, 2.375 V), and mu
stayed at 1.0138.

8.4 Schematic eye misread the cell Vce
--------------------------------------

On the schematic the least cascode Vce under the PRBS7 read 0.314 V at
fast_hot, -40 C and 2.625 V, against 0.454 V on the extracted blocks of the
same design, and the largest 1.369 against 1.270 V. The eye rows are
therefore judged on the extracted blocks alone.

8.5 Overdrive and the vcas balance
----------------------------------

At twice the bench swing (400 mVpp into the matched input) an HBT reached
1.649 V (fast_hot, -40 C, 2.375 V). vcas was not moved, because the least
cell Vce at the bench swing is already balanced between the cascode device
(0.474 V, fast_hot, -40 C, 2.625 V) and the input device (0.481 V,
slow_cold, 105 C, 2.375 V), and any shift of vcas costs row vce_min_signal
volt for volt. At 1.5 times the swing every HBT stays at or below 1.383 V.
The overdrive run and the largest swing are recorded in the overdrive
results of the runs folder. These figures are for the design before the
re-anneal. On the signed-off design the least cell Vce at the bench swing
is 0.401 V, every HBT stays at or below 1.340 V at 1.5 times the swing, and
1.75 times the swing reaches 1.551 V, so the absolute maximum is 300 mVpp.

8.6 Decoupling on HV MOS
------------------------

An HV NMOS gives 4.1 to 4.2 fF/um2 of gate capacitance from 1.2 V of gate
voltage, but 3.7 fF/um2 at 0.8 V and 1.8 fF/um2 at 0.6 V (ss, -40 C, ac
sweep of a 10 by 10 um device with source, drain and bulk on gnd). Only xccg
sits on a node that holds more than 1.5 V in every settled state. CG sees
0.55 to 0.95 V on vgb, and a PMOS in its place would need its other plate on
vcc, which has no on-chip decoupling. xcc, xctp and xchb have their other
plate on vcc with less than 0.8 V across them, and xcen sits at 0 V with en
low.

With the amplifier at 100,168 um2 of MIM after the drain back end moved to HV
nmos, CG was the only large MIM left outside the port blocks. It is now two
rows of 28 HV nmos fingers (20 by 4 um, gate on vgb, about 18 pF at tt) in
parallel with one sized MIM, whose value the annealer chooses between 1.5
and 8 pF. Above 0.75 V the rows give 3.7 to 4.2 fF/um2 at every corner, so
vgb is stiff in the on state, and in the off state (vgb near 0.55 V) the
loss of half of it is harmless. The bias three-port of the cascade is taken
from ngspice on the extracted block, so the rows reach the annealer with
their corner and bias. The MIM of rl_bias fell from 29,162 to 15,187 um2
before the re-anneal.

8.7 Power-up stand-in read a slow ramp as a slow fall
-----------------------------------------------------

With the two falling copies added, the power-up stand-in took a slow ramp,
still below 95% of vdd at 700 ns, for the slow fall, and the settling test of
xsh read 44.9 ns against 46.7 ns. The slow fall is now told apart only on a
copy that was not a slow ramp.

9. Sizing search
================

9.1 The annealer spent most of its budget settling
--------------------------------------------------

The geometric-schedule annealer moved one to three variables a step with one
step length for all, shrunk on a fixed schedule. On the five-place cost it
needed about 76,000 evaluations to come within 1% of its best, and on a
20,000 schedule it never did. The cost also has two basins about 8 apart
(near 18.5 and 26.6). The second holds ldi and ctd at their lower bounds and
the drain back end at m = 0.48, and misses S11 by 1 dB, and an annealing run
chooses its basin within its first 5,000 evaluations.

The search (``annealer.search``) now anneals from the constant-k start four
times, each on its own stream of the seed and with 70% of the budget shared
between them, and polishes the best by CMA-ES with the rest. Each annealing
run moves one variable at a time and widens or narrows each variable's step
every 10 sweeps to hold its acceptance between 40 and 60%, after Corana,
Marchesi, Martini and Ridella, "Minimizing multimodal functions of
continuous variables with the simulated annealing algorithm" (ACM
Transactions on Mathematical Software, 1987). The temperature falls
geometrically once a cycle to 1e-4 of its start. The polish is a
(mu/mu_w, lambda) CMA-ES after Hansen, "The CMA Evolution Strategy: A
Tutorial", in the unit space of the continuous variables from a step of
0.05, the cell variant held where the annealing left it. A sample outside
the unit box is scored at its nearest point inside plus 100 times its
squared distance, so the polish can rest on a bound (cg does). Every limit
is a count of evaluations, and a seed gives the same result alone or beside
others.

9.2 Effort of the two searches
------------------------------

``make effort`` (record runs/effort/effort.toml, 3 processes) characterised
the five places once on the extracted blocks of the time, froze the present
cost (without the guards of sections 7.3 and 7.4), and ran both searches on
it. The best known cost, 18.469, came from the longer reference run, so
within 1% means 18.654 or lower. The table gives the figures of each method
over five seeds.

==============================  ====================  ====================  =================
Figure                          Geometric, 20,000     Search, 20,000        Search, 100,000
==============================  ====================  ====================  =================
Seeds                           1 to 5                1 to 5                1
Final cost                      18.78 to 27.19        18.53 to 18.61        18.469
Seeds within 1% of 18.469       0                     5                     1
Evaluations to within 1%        not reached           6,877 to 15,812       14,879
Median evaluations to within 1% not reached           13,962                14,879
Wall time a seed                244 to 260 s          239 to 252 s          1,246 s
==============================  ====================  ====================  =================

Three of the five geometric runs ended in the second basin. Every search seed
came within 1% of the best known cost inside 20,000 evaluations, so ``make
anneal`` now gives each seed 20,000 evaluations, annealing and polish
together, and its record states each seed's evaluations and wall time.

9.3 Coil tolerance was not scored
---------------------------------

At slow_cold, 105 C and 2.375 V, every coil at 1.05 L and Q 8 gave 26.9 ps
of group-delay variation against the 25 ps limit, and every coil at 0.95 L
and Q 8 gave 2.22 dB of ripple. The coil model of the cascade now takes an
inductance scale and a Q (defaults 1 and 10, the model of rl_coil), and the
cost scores the place whose own cost is the largest again with every coil,
choke and arm coils included, at 0.95 and 1.05 L, each at Q 8 and Q 12. The
worst of the four cases feeds three guards, nearer the limits than the
nominal ones because the tolerance is an extra margin. The cascade at
1.05 L and Q 8 matches ngspice with rl_coil scaled the same way to within
5e-5 of S (tests/test_guards.py). The table lists the new guards, power
included.

==========================  ==================================================  ==========
Guard                       Counts                                              Weight
==========================  ==================================================  ==========
tolerance_gain_guard        Least mean S21 of the coil cases below 7.2 dB       10 per dB
tolerance_ripple_guard      Largest ripple of the coil cases above 2.7 dB       10 per dB
tolerance_delay_guard       Largest group-delay variation above 24 ps           3 per ps
power_guard                 Quiescent supply power at tt above 37.5 mW          20 per mW
==========================  ==================================================  ==========

9.4 Supply power was not scored
-------------------------------

The PRBS7 supply power at tt was 39.66 mW against 40 mW, and the cost did
not see it. The sizing now takes the quiescent supply current from the
operating point of the amplifier run at tt, as the drop across the 0.5 ohm
bench feed, corrects it by four times each variant's own cell current, and
holds the power to the guard above. The PRBS7 adds about 6 mW, so the guard
starts at 37.5 mW. The bias, not the line values, sets the current, so the
guard bears on the cell variant and stays at zero for the present design,
whose quiescent power the record states.

10. Re-anneal on the repaired blocks
====================================

10.1 Trim top plate against its pad
-----------------------------------

The re-anneal set the gate trim of rl_cell to 4.99 um, one vmim column more
than 4.77 um, and its top plate came within 1.58 um of the TopMetal1 pad,
with the strap between them. KLayout reported two TM1.b notches. A trim is
now placed so that its top plate keeps 1.7 um from its pad whatever its
size.

10.2 Metal4 pins of rl_bias met
-------------------------------

With a larger CG MIM the plates of the upper capacitor row moved right, and
the gnd pin and the pin of xccg landed on Metal4 columns of other nets. The
layout script stopped with its own spacing check. Both pins now take the
first free column on their plate.

10.3 MIM over half of MIM.gR after the first re-anneal
------------------------------------------------------

The first re-anneal chose 5.3 pF of MIM for CG beside the HV nmos rows, and
the block came to 88,706 um2 of MIM against 87,400 um2. The MIM part of CG
is now bounded to 1.5 to 4 pF, and the blocks were annealed again.

10.4 Coil tolerance after the re-anneal
---------------------------------------

With coil tolerance in the cost, ``make coil`` on the design signed off at
2026-12-23 13:03 (runs/coil/sparam.txt, extracted layout, every supply and
temperature end and 8 mismatch samples at each tolerance corner) met every
sparam row at every tolerance corner but one. Every coil 5% long at Q 8
gave 25.22 ps of group-delay variation at slow_cold, 105 C, 2.375 V, where
the design of section 7.7 gave 28.23 ps. The annealer scores the coil cases
at the worst nominal place, which was fast_hot, 105 C, for this winner, so
the slow_cold case was not in its view. The miss stays on signoff/pending.
With the choke at half its resistance every row holds, the largest ripple
being 2.28 dB and the group-delay variation 22.4 ps. Every coil 5% short at
Q 8 gives the least gain, 7.85 dB, and the largest ripple, 2.74 dB.

The eye bench at the same corners (runs/coil/eye.txt) gave a largest cell
Vce of 1.409 V with the choke at half its resistance (slow_cold, 105 C,
2.625 V), against 1.554 V before the drain drop moved into rppd. With every
coil 5% long at Q 8 the input device falls to 0.384 V under the PRBS7 at
slow_cold, 105 C, 2.375 V, under the 0.4 V of row vce_min_signal, and 5%
short it holds 0.404 V. Both misses stay on signoff/pending.
