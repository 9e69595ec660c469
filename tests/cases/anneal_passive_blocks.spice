*------------------------------------------------------------------------------
* anneal_passive_blocks.spice   Passive rl_cell and rl_bias for the cascade test
*------------------------------------------------------------------------------
* Kit passives only, so the cascade can compute the same two-port exactly.
* The cell couples its gate and drain taps through a MIM and an rppd. Each
* rppd sits behind a MIM because DC through it would move its value.

.subckt rl_cell b c vcas gnd
xcin  b    gnd            cap_cmim w=5u   l=5u
xcbc  b    c              cap_cmim w=4u   l=4u
xrbc  b    mbc  gnd       rppd     w=0.5u l=0.5u b=0
xcmbc mbc  c              cap_cmim w=20u  l=20u
xrout c    mo   gnd       rppd     w=1u   l=0.5u b=0
xcmo  mo   gnd            cap_cmim w=20u  l=20u
xcout c    gnd            cap_cmim w=3u   l=3u
xwb   b    gnd  cparasitic c=4f
xwc   c    gnd  cparasitic c=5f
.ends rl_cell

* CG at vgb and the drain path of the real bias, drn to vcas through rsil.
* vcas is held at AC ground, as the cascade takes it, and the other pins by
* resistors so that no node floats.
.subckt rl_bias iref en vgb vcas drn vcc gnd
xcg   vgb  gnd            cap_cmim w=100u l=100u
xrvb  drn  vcas gnd       rsil     w=0.5u l=222u b=0
rv    vcas gnd  1m
xri   iref gnd  gnd       rppd     w=1u   l=0.5u b=0
xre   en   gnd  gnd       rppd     w=1u   l=0.5u b=0
.ends rl_bias
