*------------------------------------------------------------------------------
* bench_eye.spice   Cell nodes of known Vce in place of rl_amp
*------------------------------------------------------------------------------
* The input is a 50 ohm load and the output stays at 0 V. The supply draws
* 10 mA behind the bench's 0.5 ohm feed. Every cell Vce is fixed, and two
* 50 ps dips lower one device each (the bench's order, cascodes first): dip
* from dip_at and early_dip from 12.6 ns, just ahead of the judged periods.
* Nodes carry the names the bench reads (xc1.e is the emitter of cell 1).
* Parameters are compared as abs(p - k) < 0.5, because ngspice can read
* {p} == 6 as false.

.subckt rl_amp in out vcc gnd iref en
+ dip_device=-1    dip=0.4        dip_at=20n
+ early_device=-1  early_dip=0.9

rin   in   gnd  50
rload vcc  gnd  249.5
rref  iref gnd  10k
ren   en   gnd  1meg

bdip  dip   gnd   v = {dip} * (time >= {dip_at}) * (time <= {dip_at} + 50p)
bearly early gnd v = {early_dip} * (time >= 12.6n) * (time <= 12.65n)

* Emitter, midpoint and drain of each cell, 2.9 mA in 12.5 ohm
be1   xc1.e   gnd  v = 36.25m
be2   xc2.e   gnd  v = 36.25m
be3   xc3.e   gnd  v = 36.25m
be4   xc4.e   gnd  v = 36.25m
bm1   xc1.mid gnd  v = v(xc1.e) + 0.82 - v(dip) * (abs({dip_device} - 4) < 0.5)
+                  - v(early) * (abs({early_device} - 4) < 0.5)
bm2   xc2.mid gnd  v = v(xc2.e) + 0.84 - v(dip) * (abs({dip_device} - 5) < 0.5)
+                  - v(early) * (abs({early_device} - 5) < 0.5)
bm3   xc3.mid gnd  v = v(xc3.e) + 0.86 - v(dip) * (abs({dip_device} - 6) < 0.5)
+                  - v(early) * (abs({early_device} - 6) < 0.5)
bm4   xc4.mid gnd  v = v(xc4.e) + 0.88 - v(dip) * (abs({dip_device} - 7) < 0.5)
+                  - v(early) * (abs({early_device} - 7) < 0.5)
bd1   d1      gnd  v = v(xc1.mid) + 1.02 - v(dip) * (abs({dip_device} - 0) < 0.5)
+                  - v(early) * (abs({early_device} - 0) < 0.5)
bd2   d2      gnd  v = v(xc2.mid) + 1.04 - v(dip) * (abs({dip_device} - 1) < 0.5)
+                  - v(early) * (abs({early_device} - 1) < 0.5)
bd3   d3      gnd  v = v(xc3.mid) + 1.06 - v(dip) * (abs({dip_device} - 2) < 0.5)
+                  - v(early) * (abs({early_device} - 2) < 0.5)
bd4   d4      gnd  v = v(xc4.mid) + 1.08 - v(dip) * (abs({dip_device} - 3) < 0.5)
+                  - v(early) * (abs({early_device} - 3) < 0.5)
.ends rl_amp
