*------------------------------------------------------------------------------
* rl_cell.spice   Cascode gain cell, npn13G2 with emitter degeneration
*------------------------------------------------------------------------------

.subckt rl_cell b c vcas gnd

* Input device, Nx and RE from `make anneal`
* Emitter count keeps the current per emitter well under ikf (runs/tables)
xq1   mid  b    e    gnd  npn13G2  Nx=4
* RE plus the internal re lies in the 18 to 22 ohm total
xre   e    gnd  gnd       rppd     w=16u  l=0.5u  b=0

* Cascode device
xq2   c    cb   mid  gnd  npn13G2  Nx=4
* 200 ohm damps the local MIM against the vcas wiring
xrb   vcas cb   gnd       rppd     w=1u   l=0.5u  b=0
* 0.94 pF holds the cascode base at AC ground to 60 GHz
xcb   cb   gnd            cap_cmim w=25u  l=25u

* Line trims, from `make anneal`
* Tap capacitance less cell, coil halves and wiring
xctg  b    gnd            cap_cmim w=4.91u l=4.91u
xctd  c    gnd            cap_cmim w=6.61u l=6.61u
.ends rl_cell
