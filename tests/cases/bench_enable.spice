*------------------------------------------------------------------------------
* bench_enable.spice   Bias waveforms of known answer in place of rl_amp
*------------------------------------------------------------------------------
* B sources replay the enable bench's events. The cells start at t_start
* with time constant tau, from 1 uA to 2.9 mA each, and stop at 1.7 us.
* Kicks at 1.1 us jump 10 mV and recover to +4 mV, first order for a ring
* of 0 and damped at ring Hz otherwise. The reference step at 1.3 us is a
* 10 mV second-order step of damping zeta at 50 MHz on the bias lines, and
* a first-order rise of step_tau by ref_step (cells 1 to 3) or last_step
* (cell 4) of the cell current until 1.45 us. Bumps lift the drain of cell 1
* and the midpoint of cell 4 from 1.6 to 1.62 us.
*
* At 1.7 us vgb falls by 200 mV and hx by 300 mV. The off-state kicks at
* 2.5 us jump 20 mV and recover to +5 mV, first order for an off_ring of 0 and
* damped at off_ring Hz otherwise. Levels, jump and recovery differ from those
* at 1.1 us, so a reading taken in the wrong window or from the other line
* shows.
*
* Every bias HBT has a fixed Vce, except that hc - hx grows by the fall of hx,
* and bias_bump adds to the one numbered bias_device (the bench's order) for
* 20 ns from bias_at. It is compared as abs(device - k) < 0.5, because ngspice
* can read {device} == 6 as false.
*
* Every Vbe is fixed as well, except that x - hx follows hx and qxb sits at
* a fixed 1.30 V. A dip of 20 ns from dip_at lowers the Vbe of device
* dip_device (cells then bias, the bench's order) by dip, and a second one
* (dip2_*) does the same. No dip moves another device's Vbe further than its
* own. From 2.2 to 2.5 us the supply draws 2 mA more, so the off-state
* current differs from the on state.

.subckt rl_amp in out vcc gnd iref en t_start=100.05n tau=5n en_load=1g
+ vgb_ring=0       hx_ring=0
+ vgb_zeta=0.5     hx_zeta=0.5
+ vgb_off_ring=0   hx_off_ring=0
+ first_drain=1.9  first_bump=0
+ last_mid=1.0     last_bump=0
+ ref_step=0       last_step=0     step_tau=5n
+ bias_device=-1   bias_bump=1     bias_at=1.8u
+ dip_device=-1    dip=1.5         dip_at=1.8u
+ dip2_device=-1   dip2=1.5        dip2_at=2.0u

* Supply, 10 mA with the bench's 0.5 ohm feed
rload vcc  gnd  249.5
boff  vcc  gnd  i = 2m * (time > 2.2u) * (time < 2.5u)
ren   en   gnd  {en_load}

* Bias lines
bvgb  vgb  gnd  v = 0.9 - 0.2 * (time > 1.7u)
+ + (time > 1.1u) * (time < 1.25u) * (4m + 6m * exp(-(time - 1.1u) / 20n)
+   * cos(6.283185307 * {vgb_ring} * (time - 1.1u)))
+ + (time > 1.3u) * (time < 1.45u) * 10m
+   * (1 - exp(-{vgb_zeta} * 314.159265e6 * (time - 1.3u))
+   * (cos(sqrt(1 - {vgb_zeta}^2) * 314.159265e6 * (time - 1.3u))
+   + {vgb_zeta} / sqrt(1 - {vgb_zeta}^2)
+   * sin(sqrt(1 - {vgb_zeta}^2) * 314.159265e6 * (time - 1.3u))))
+ + (time > 2.5u) * (time < 2.65u) * (5m + 15m * exp(-(time - 2.5u) / 20n)
+   * cos(6.283185307 * {vgb_off_ring} * (time - 2.5u)))
bdb   db   gnd  v = 1.95 + 0.5 * (time < 100n)
bvcas vcas gnd  v = 1.8

* Cell drains
bd1   d1   gnd  v = {first_drain} + {first_bump} * (time > 1.6u) * (time < 1.62u)
bd2   d2   gnd  v = 1.9
bd3   d3   gnd  v = 1.9
bd4   d4   gnd  v = 1.9

* Cells and bias
xc1   fcell t_start={t_start} tau={tau} step={ref_step} step_tau={step_tau} lift=0.1
xc2   fcell t_start={t_start} tau={tau} step={ref_step} step_tau={step_tau}
xc3   fcell t_start={t_start} tau={tau} step={ref_step} step_tau={step_tau}
xc4   fcell t_start={t_start} tau={tau} step={last_step} step_tau={step_tau}
+     mid={last_mid} bump={last_bump}
xbias dip1 dip2 fbias ring={hx_ring} zeta={hx_zeta} off_ring={hx_off_ring}
+     device={bias_device} bump={bias_bump} at={bias_at}
+     dip_device={dip_device} dip2_device={dip2_device}

* Vbe dips
bdip1 dip1 gnd  v = {dip} * (time >= {dip_at}) * (time <= {dip_at} + 20n)
bdip2 dip2 gnd  v = {dip2} * (time >= {dip2_at}) * (time <= {dip2_at} + 20n)
.func low(k) {v(dip1) * (abs({dip_device} - k) < 0.5) + v(dip2) * (abs({dip2_device} - k) < 0.5)}

* Cell bases
bcb1  xc1.cb    gnd  v = v(xc1.mid) + 0.80 - low(0)
bcb2  xc2.cb    gnd  v = v(xc2.mid) + 0.81 - low(1)
bcb3  xc3.cb    gnd  v = v(xc3.mid) + 0.82 - low(2)
bcb4  xc4.cb    gnd  v = v(xc4.mid) + 0.83 - low(3)
bg1   g1        gnd  v = v(xc1.e)   + 0.84 - low(4)
bg2   g2        gnd  v = v(xc2.e)   + 0.85 - low(5)
bg3   g3        gnd  v = v(xc3.e)   + 0.86 - low(6)
bg4   g4        gnd  v = v(xc4.e)   + 0.87 - low(7)
.ends rl_amp

*==============================================================================
* Cell and helper nodes
*==============================================================================
* The emitter carries 12.5 ohm times the cell current, as the bench reads it.
* lift raises the midpoint before enable.
.subckt fcell t_start=100.05n tau=5n mid=1.0 lift=0 bump=0 step=0 step_tau=5n
be    e    0    v = 12.5 * (1u + 2.899m * (1 - exp(-max(time - {t_start}, 0) / {tau})))
+               * (1 + {step} * (time > 1.3u) * (time < 1.45u)
+               * (1 - exp(-max(time - 1.3u, 0) / {step_tau})))
+               * (time < 1.7u)
bmid  mid  0    v = {mid} + {lift} * (time < 100n) + {bump} * (time > 1.6u) * (time < 1.62u)
.ends fcell

.subckt fbias dip1 dip2 ring=0 zeta=0.5 off_ring=0 device=-1 bump=1 at=1.8u
+ dip_device=-1 dip2_device=-1
.func low(k) {v(dip1) * (abs({dip_device} - k) < 0.5) + v(dip2) * (abs({dip2_device} - k) < 0.5)}
bhx   hx   0    v = 0.9 - 0.3 * (time > 1.7u)
+ + (time > 1.1u) * (time < 1.25u) * (4m + 6m * exp(-(time - 1.1u) / 20n)
+   * cos(6.283185307 * {ring} * (time - 1.1u)))
+ + (time > 1.3u) * (time < 1.45u) * 10m
+   * (1 - exp(-{zeta} * 314.159265e6 * (time - 1.3u))
+   * (cos(sqrt(1 - {zeta}^2) * 314.159265e6 * (time - 1.3u))
+   + {zeta} / sqrt(1 - {zeta}^2)
+   * sin(sqrt(1 - {zeta}^2) * 314.159265e6 * (time - 1.3u))))
+ + (time > 2.5u) * (time < 2.65u) * (5m + 15m * exp(-(time - 2.5u) / 20n)
+   * cos(6.283185307 * {off_ring} * (time - 2.5u)))

* Bias HBTs, emitter side first so that a bump moves one Vce alone
bhit  hit  0    v = {bump} * (time >= {at}) * (time <= {at} + 20n)
ber   er   0    v = 0.03
bmr   mr   0    v = v(er) + 0.71 + v(hit) * (abs({device} - 1) < 0.5)
bx    x    0    v = v(mr) + 0.62 + v(hit) * (abs({device} - 0) < 0.5) - low(10)
bhc   hc   0    v = 1.40 + v(hit) * (abs({device} - 2) < 0.5)
+               - v(hit) * (abs({device} - 3) < 0.5) + low(11)
bd2   d2   0    v = 0.77 + v(hit) * (abs({device} - 6) < 0.5) - low(14)
bd1   d1   0    v = v(d2) + 0.79 + v(hit) * (abs({device} - 5) < 0.5) - low(13)
bhb   hb   0    v = v(d1) + 0.83 + v(hit) * (abs({device} - 4) < 0.5) - low(12)
bda   da   0    v = 0.80 + v(hit) * (abs({device} - 8) < 0.5) - low(16)
brcb  rcb  0    v = v(da) + 0.81 + v(hit) * (abs({device} - 7) < 0.5) - low(15)
bex   ex   0    v = 0.42 - v(hit) * (abs({device} - 9) < 0.5)
brct  rct  0    v = v(mr) + 0.85 - low(8)
brb   rb   0    v = v(er) + 0.86 - low(9)
bqxb  qxb  0    v = 1.30 - low(17)
.ends fbias
