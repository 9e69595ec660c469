*------------------------------------------------------------------------------
* bench_powerup.spice   Power-up waveforms of known answer in place of rl_amp
*------------------------------------------------------------------------------
* The bench's seven copies share this stand-in, so each one tells itself from
* its ports: a ramped reference is absent before the supply, a slow ramp is
* still below a quarter of vdd at 15 ns, a late reference is still absent at
* 25 ns on a full supply, a fast fall is below half of vdd at 620 ns and a
* slow fall, not a slow ramp, is below 95% of vdd at 700 ns. Copies count 0 to 6 in the order xfh,
* xfr, xsh, xsr, xfl, xfd, xsd. The first five are told apart by 26 ns, and
* xfd and xsd count as xfh until 700 ns.
*
* Every cell current follows vcc and iref, whichever comes later, and then
* decays from the ramp's end (20 ns or 1.01 us) or from the late reference's
* arrival (520 ns) as 1 + tail * exp(-t / tail_tau), with cell k taking
* k / 2.5 of the tail, so the sum takes all of it. With stuck_copy set, every
* copy carries stuck_level times 2.9 mA until 26 ns, and copy stuck_copy
* keeps it to the end.
*
* Every Vce is fixed. A bump of 20 ns from bump_at raises device bump_device
* (the bench's order) of copy bump_copy.
*
* Every Vbe is fixed as well, except that x - hx and hb - hc follow vcc. A
* dip of 20 ns from dip_at lowers the Vbe of device dip_device of copy
* dip_copy by dip, and a second one (dip2_*) does the same. No dip moves
* another device's Vbe further than its own.
*
* Nodes carry the names the bench reads below the instance (xc1.e is the
* emitter of cell 1), which saves a subcircuit for each cell and the bias.
* Parameters are compared as abs(p - k) < 0.5, because ngspice can read
* {p} == 6 as false.

.subckt rl_amp in out vcc gnd iref en
+ tail_fh=0  tail_fr=0  tail_sh=0  tail_sr=0  tail_fl=0  tail_tau=20n
+ stuck_copy=-1  stuck_level=1
+ bump_copy=-1  bump_device=-1  bump=1  bump_at=1.2u
+ dip_copy=-1   dip_device=-1   dip=1.5   dip_at=300n
+ dip2_copy=-1  dip2_device=-1  dip2=1.5  dip2_at=300n

rload vcc  gnd  1meg
ren   en   gnd  1meg
* Reference sunk at 0 V, so i(vref) is the pin current
vref  iref gnd  0

*==============================================================================
* Which copy
*==============================================================================
* Latches on 1 pF. The ramped flag is set from the operating point onwards.
bramp gnd  ramp i = 1p * (time < 5n) * (i(vref) < 50u)
cramp ramp gnd  1p
rramp ramp gnd  1t
bslow gnd  slow i = 1m * (time > 14n) * (time < 16n) * (v(vcc) < {vdd} / 4)
cslow slow gnd  1p
rslow slow gnd  1t
blate gnd  late i = 1m * (time > 24n) * (time < 26n) * (i(vref) < 50u) * (v(vcc) > {vdd} / 2)
clate late gnd  1p
rlate late gnd  1t
bfdn  gnd  fdn  i = 1m * (time > 615n) * (time < 625n) * (v(vcc) < {vdd} / 2)
cfdn  fdn  gnd  1p
rfdn  fdn  gnd  1t
bsdn  gnd  sdn  i = 1m * (time > 695n) * (time < 705n) * (v(vcc) < 0.95 * {vdd})
+               * (v(vcc) > {vdd} / 2) * (v(slow) < 0.5)
csdn  sdn  gnd  1p
rsdn  sdn  gnd  1t
bcopy copy gnd  v = 2 * (v(slow) > 0.5) + (v(ramp) > 0.5) + 3 * (v(late) > 0.5)
+               + 5 * (v(fdn) > 0.5) + 6 * (v(sdn) > 0.5)

*==============================================================================
* Cell currents
*==============================================================================
btend tend gnd  v = 20n + 990n * (v(slow) > 0.5) + 500n * (v(late) > 0.5)
btail tail gnd  v = {tail_fh} * (abs(v(copy)) < 0.5) + {tail_fr} * (abs(v(copy) - 1) < 0.5)
+               + {tail_sh} * (abs(v(copy) - 2) < 0.5) + {tail_sr} * (abs(v(copy) - 3) < 0.5)
+               + {tail_fl} * (abs(v(copy) - 4) < 0.5)
bheld held gnd  v = ({stuck_copy} > -0.5) * ((time < 26n) + (abs(v(copy) - {stuck_copy}) < 0.5) > 0.5)
bfall fall gnd  v = v(tail) * (v(held) < 0.5) * (time > v(tend)) * exp(-max(time - v(tend), 0) / {tail_tau})
bon   on   gnd  v = v(held) > 0.5 ? {stuck_level} : v(vcc) / {vdd} * min(i(vref) / 100u, 1)

*==============================================================================
* Vce bumps
*==============================================================================
bhit  hit  gnd  v = {bump} * (abs(v(copy) - {bump_copy}) < 0.5)
+               * (time >= {bump_at}) * (time <= {bump_at} + 20n)

*==============================================================================
* Vbe dips, one volt per device in the bench's order
*==============================================================================
bdip1 dip1 gnd  v = {dip} * (abs(v(copy) - {dip_copy}) < 0.5)
+               * (time >= {dip_at}) * (time <= {dip_at} + 20n)
bdip2 dip2 gnd  v = {dip2} * (abs(v(copy) - {dip2_copy}) < 0.5)
+               * (time >= {dip2_at}) * (time <= {dip2_at} + 20n)
.func low(k) {v(dip1) * (abs({dip_device} - k) < 0.5) + v(dip2) * (abs({dip2_device} - k) < 0.5)}

*==============================================================================
* Cells: emitter, midpoint, drain
*==============================================================================
be1   xc1.e   gnd  v = 36.25m * v(on) * (1 + v(fall) * 1 / 2.5)
be2   xc2.e   gnd  v = 36.25m * v(on) * (1 + v(fall) * 2 / 2.5)
be3   xc3.e   gnd  v = 36.25m * v(on) * (1 + v(fall) * 3 / 2.5)
be4   xc4.e   gnd  v = 36.25m * v(on) * (1 + v(fall) * 4 / 2.5)
bm1   xc1.mid gnd  v = v(xc1.e)   + 0.82 + v(hit) * (abs({bump_device} - 4) < 0.5)
bm2   xc2.mid gnd  v = v(xc2.e)   + 0.84 + v(hit) * (abs({bump_device} - 5) < 0.5)
bm3   xc3.mid gnd  v = v(xc3.e)   + 0.86 + v(hit) * (abs({bump_device} - 6) < 0.5)
bm4   xc4.mid gnd  v = v(xc4.e)   + 0.88 + v(hit) * (abs({bump_device} - 7) < 0.5)
bd1   d1      gnd  v = v(xc1.mid) + 1.02 + v(hit) * (abs({bump_device} - 0) < 0.5)
bd2   d2      gnd  v = v(xc2.mid) + 1.04 + v(hit) * (abs({bump_device} - 1) < 0.5)
bd3   d3      gnd  v = v(xc3.mid) + 1.06 + v(hit) * (abs({bump_device} - 2) < 0.5)
bd4   d4      gnd  v = v(xc4.mid) + 1.08 + v(hit) * (abs({bump_device} - 3) < 0.5)

*==============================================================================
* Cell bases
*==============================================================================
bcb1  xc1.cb  gnd  v = v(xc1.mid) + 0.80 - low(0)
bcb2  xc2.cb  gnd  v = v(xc2.mid) + 0.81 - low(1)
bcb3  xc3.cb  gnd  v = v(xc3.mid) + 0.82 - low(2)
bcb4  xc4.cb  gnd  v = v(xc4.mid) + 0.83 - low(3)
bg1   g1      gnd  v = v(xc1.e)   + 0.84 - low(4)
bg2   g2      gnd  v = v(xc2.e)   + 0.85 - low(5)
bg3   g3      gnd  v = v(xc3.e)   + 0.86 - low(6)
bg4   g4      gnd  v = v(xc4.e)   + 0.87 - low(7)

*==============================================================================
* Bias
*==============================================================================
* A dip on hc is taken back out of hx, so that x - hx keeps its value
ber   xbias.er  gnd  v = 0.03
bmr   xbias.mr  gnd  v = v(xbias.er)  + 0.71 + v(hit) * (abs({bump_device} - 9) < 0.5)
bx    xbias.x   gnd  v = v(xbias.mr)  + 0.62 + v(hit) * (abs({bump_device} - 8) < 0.5) - low(10)
bhc   xbias.hc  gnd  v = v(vcc)       - 1.10 - v(hit) * (abs({bump_device} - 11) < 0.5) + low(11)
bhx   xbias.hx  gnd  v = v(xbias.hc)  - 0.50 - v(hit) * (abs({bump_device} - 10) < 0.5) - low(11)
bd2b  xbias.d2  gnd  v = 0.77                + v(hit) * (abs({bump_device} - 14) < 0.5) - low(14)
bd1b  xbias.d1  gnd  v = v(xbias.d2)  + 0.79 + v(hit) * (abs({bump_device} - 13) < 0.5) - low(13)
bhb   xbias.hb  gnd  v = v(xbias.d1)  + 0.83 + v(hit) * (abs({bump_device} - 12) < 0.5) - low(12)
bda   xbias.da  gnd  v = 0.80                + v(hit) * (abs({bump_device} - 16) < 0.5) - low(16)
brcb  xbias.rcb gnd  v = v(xbias.da)  + 0.81 + v(hit) * (abs({bump_device} - 15) < 0.5) - low(15)
bex   xbias.ex  gnd  v = 0.42
bvcas vcas      gnd  v = v(xbias.ex)  + 1.38 + v(hit) * (abs({bump_device} - 17) < 0.5)
brct  xbias.rct gnd  v = v(xbias.mr)  + 0.85 - low(8)
brb   xbias.rb  gnd  v = v(xbias.er)  + 0.86 - low(9)
bqxb  xbias.qxb gnd  v = v(xbias.ex)  + 0.88 - low(17)
.ends rl_amp
