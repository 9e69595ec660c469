rl_amp enable testbench
*------------------------------------------------------------------------------
* enable.sp   Bias enable, settling, kicks and Vce of rl_amp
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

*==============================================================================
* Events
*==============================================================================
* en is low from the start and rises to ven at 100 ns. The on state is
* judged at 1 us, and nothing else moves from 100 ns to 1 us. Current steps
* of 150 ns go into vgb at 1.1 us and into iref at 1.3 us. en goes to vdd
* at 1.5 us, falls at 1.7 us from the settled on state and stays low until
* the run ends at 2.7 us. The cells are off by 2.1 us, and a second step
* into vgb at 2.5 us tries the loop in the off state. The windows in the
* control section follow these.
.param t_on    = 100n
.param t_kickg = 1.1u
.param t_kickr = 1.3u
.param t_high  = 1.5u
.param t_off   = 1.7u
.param t_kicko = 2.5u
.param edge    = 100p

*==============================================================================
* Supply feed, reference and enable
*==============================================================================
vsup  sup   0     {vdd}
.include benches/feed.spice

ven   enx   0     pwl(0 0 {t_on} 0 {t_on+edge} {ven} {t_high} {ven}
+                     {t_high+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)

* Kicks: 100 uA into vgb, a tenth of the reference into iref. rl_amp has
* no vgb port, so the vgb kick reaches the net by its hierarchical name.
ikg   0     kg    pwl(0 0 {t_kickg} 0 {t_kickg+edge} 100u {t_kickg+150n} 100u
+                     {t_kickg+150n+edge} 0 {t_kicko} 0 {t_kicko+edge} 100u
+                     {t_kicko+150n} 100u {t_kicko+150n+edge} 0)
vkg   kg    xdut.vgb 0
ikr   0     iref  pwl(0 0 {t_kickr} 0 {t_kickr+edge} {reference/10}
+                     {t_kickr+150n} {reference/10} {t_kickr+150n+edge} 0)

* Levels for the control section
vlvdd lvdd  0     {vdd}
vlven lven  0     {ven}

*==============================================================================
* Ports and device
*==============================================================================
rin   in    0     50
rout  out   0     50

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
* Start the operating point near the disabled bias, which the bias loop
* and the HBT self-heating otherwise make hard to find when cold
.nodeset v(xdut.xbias.x)=1.6 v(xdut.xbias.hx)=0.75 v(xdut.vcas)=1.85

* Gear integration, since the HV MOS switches can stop trapezoidal runs
* with a timestep too small
.options method=gear
.control
save v(en) v(lvdd) v(lven) i(vsup) v(xdut.vgb) v(xdut.xbias.hx) v(xdut.db)
save v(xdut.vcas) v(vcc) v(xdut.xbias.x) v(xdut.xbias.mr) v(xdut.xbias.er)
save v(xdut.xbias.hb) v(xdut.xbias.d1) v(xdut.xbias.d2) v(xdut.xbias.hc)
save v(xdut.xbias.rcb) v(xdut.xbias.da) v(xdut.xbias.ex)
save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
save v(xdut.xc1.mid) v(xdut.xc2.mid) v(xdut.xc3.mid) v(xdut.xc4.mid)
save v(xdut.xc1.e) v(xdut.xc2.e) v(xdut.xc3.e) v(xdut.xc4.e)
save v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
save v(xdut.xc1.cb) v(xdut.xc2.cb) v(xdut.xc3.cb) v(xdut.xc4.cb)
save v(xdut.xbias.rb) v(xdut.xbias.rct) v(xdut.xbias.qxb)
tran 0.1n 2.7u 0 0.5n

let vdd = v(lvdd)[0]
let ven = v(lven)[0]

* Cell currents from the emitter resistors at their typical 12.5 ohm
let i1 = v(xdut.xc1.e) / 12.5
let i2 = v(xdut.xc2.e) / 12.5
let i3 = v(xdut.xc3.e) / 12.5
let i4 = v(xdut.xc4.e) / 12.5
let isum = i1 + i2 + i3 + i4

* Settling. The last exit from the 2% band is a crossing, so a current that
* never leaves the band stops the run instead of reading negative.
let en_half = v(en) - ven / 2
meas tran t_en when en_half=0 rise=1
meas tran isum_ref find isum at=1u
let band = 0.02 * isum_ref
let excess = abs(isum - isum_ref) - band
meas tran t_last when excess=0 cross=last from=100n to=1u
let settle_ns = (t_last - t_en) * 1e9

* Quiescent supply, on state
meas tran isup avg i(vsup) from=0.9u to=1u
let supply_mw = -vdd * isup * 1e3

* Quiescent supply, off state after the turn-off
meas tran isup_off avg i(vsup) from=2.35u to=2.45u
let supply_off_ua = -isup_off * 1e6

* Settled on state
meas tran on_i1 find i1 at=1u
meas tran on_i2 find i2 at=1u
meas tran on_i3 find i3 at=1u
meas tran on_i4 find i4 at=1u
meas tran on_drain find v(xdut.db) at=1u
meas tran on_vcas find v(xdut.vcas) at=1u
meas tran on_mid1 find v(xdut.xc1.mid) at=1u
meas tran on_mid4 find v(xdut.xc4.mid) at=1u
meas tran on_vgb find v(xdut.vgb) at=1u
let cell1_ma = on_i1 * 1e3
let cell2_ma = on_i2 * 1e3
let cell3_ma = on_i3 * 1e3
let cell4_ma = on_i4 * 1e3
let drain_dc_v = on_drain
let vcas_v = on_vcas
let mid1_v = on_mid1
let mid4_v = on_mid4
let vgb_v = on_vgb
let mid_below_drain_v = on_drain - on_mid1

* Off state before enable
meas tran off_isum find isum at=90n
meas tran off_mid find v(xdut.xc1.mid) at=90n
meas tran off_drain find v(xdut.db) at=90n
let cells_off_ua = off_isum * 1e6
let mid_off_v = off_mid
let drain_off_v = off_drain

* Kicks: into vgb at 1.1 us (vgb), a step of iref at 1.3 us (ref) and into
* vgb with en low at 2.5 us (off), each read on vgb and hx against the
* means over 50 ns before it and 110 to 145 ns after it. A vgb kick jumps
* and recovers to a new level, so its overshoot is the swing past that
* level after the first peak, in percent of the jump. The iref step is read
* as the peak past the new level in percent of the step. It is not repeated
* with en low, because the lift follows iref and moves vgb by design.
let overshoots = vector(6)
let number = 0
foreach kick vgb ref off
  let number = number + 1
  let start = 1.1u + (number eq 2) * 0.2u + (number eq 3) * 1.4u
  let before = start - 50n
  let later = start + 110n
  let stop = start + 145n
  let window = (time ge start) * (time le stop)
  let side = 0
  foreach node vgb hx
    let side = side + 1
    let wave = v(xdut.vgb) * (side eq 1) + v(xdut.xbias.hx) * (side eq 2)
    * A failed meas keeps its old value, so the last kick's levels go first
    unlet level_before level_after
    meas tran level_before avg wave from=$&before to=$&start
    meas tran level_after avg wave from=$&later to=$&stop
    let peak = vecmax(wave * window - 1e3 * (1 - window))
    let hit = window * (wave ge peak)
    let recovery = window * (time ge vecmin(time * hit + (1 - hit)))
    let dip = vecmin(wave * recovery + 1e3 * (1 - recovery))
    if number eq 2
      let overshoot = 100 * (peak - level_after) / (level_after - level_before)
    else
      let overshoot = 100 * (level_after - dip) / (peak - level_before)
    end
    let kick_{$kick}_{$node}_pct = overshoot
    let overshoots[2 * number + side - 3] = overshoot
  end
end
let kick_overshoot_pct = vecmax(overshoots)

* Every cell Vce over the whole run
let vce = vector(8)
let vce[0] = vecmax(v(xdut.d1) - v(xdut.xc1.mid))
let vce[1] = vecmax(v(xdut.d2) - v(xdut.xc2.mid))
let vce[2] = vecmax(v(xdut.d3) - v(xdut.xc3.mid))
let vce[3] = vecmax(v(xdut.d4) - v(xdut.xc4.mid))
let vce[4] = vecmax(v(xdut.xc1.mid) - v(xdut.xc1.e))
let vce[5] = vecmax(v(xdut.xc2.mid) - v(xdut.xc2.e))
let vce[6] = vecmax(v(xdut.xc3.mid) - v(xdut.xc3.e))
let vce[7] = vecmax(v(xdut.xc4.mid) - v(xdut.xc4.e))
let vce_max_v = vecmax(vce)

* Least Vce of the settled on state
let on = (time ge 0.99u) * (time le 1u)
let vce[0] = vecmin((v(xdut.d1) - v(xdut.xc1.mid)) * on + 9 * (1 - on))
let vce[1] = vecmin((v(xdut.d2) - v(xdut.xc2.mid)) * on + 9 * (1 - on))
let vce[2] = vecmin((v(xdut.d3) - v(xdut.xc3.mid)) * on + 9 * (1 - on))
let vce[3] = vecmin((v(xdut.d4) - v(xdut.xc4.mid)) * on + 9 * (1 - on))
let vce[4] = vecmin((v(xdut.xc1.mid) - v(xdut.xc1.e)) * on + 9 * (1 - on))
let vce[5] = vecmin((v(xdut.xc2.mid) - v(xdut.xc2.e)) * on + 9 * (1 - on))
let vce[6] = vecmin((v(xdut.xc3.mid) - v(xdut.xc3.e)) * on + 9 * (1 - on))
let vce[7] = vecmin((v(xdut.xc4.mid) - v(xdut.xc4.e)) * on + 9 * (1 - on))
let vce_min_on_v = vecmin(vce)

* Every bias HBT over the whole run: replica and its cascode, helper and its
* supply follower, the two diode stacks and the vcas sink
let vceb = vector(10)
let vceb[0] = vecmax(v(xdut.xbias.x) - v(xdut.xbias.mr))
let vceb[1] = vecmax(v(xdut.xbias.mr) - v(xdut.xbias.er))
let vceb[2] = vecmax(v(xdut.xbias.hc) - v(xdut.xbias.hx))
let vceb[3] = vecmax(v(vcc) - v(xdut.xbias.hc))
let vceb[4] = vecmax(v(xdut.xbias.hb) - v(xdut.xbias.d1))
let vceb[5] = vecmax(v(xdut.xbias.d1) - v(xdut.xbias.d2))
let vceb[6] = vecmax(v(xdut.xbias.d2))
let vceb[7] = vecmax(v(xdut.xbias.rcb) - v(xdut.xbias.da))
let vceb[8] = vecmax(v(xdut.xbias.da))
let vceb[9] = vecmax(v(xdut.vcas) - v(xdut.xbias.ex))
let bias_vce_max_v = vecmax(vceb)

* Largest reverse Vbe of every HBT over the whole run, cells then bias
let vbe = vector(18)
let vbe[0]  = vecmin(v(xdut.xc1.cb) - v(xdut.xc1.mid))
let vbe[1]  = vecmin(v(xdut.xc2.cb) - v(xdut.xc2.mid))
let vbe[2]  = vecmin(v(xdut.xc3.cb) - v(xdut.xc3.mid))
let vbe[3]  = vecmin(v(xdut.xc4.cb) - v(xdut.xc4.mid))
let vbe[4]  = vecmin(v(xdut.g1) - v(xdut.xc1.e))
let vbe[5]  = vecmin(v(xdut.g2) - v(xdut.xc2.e))
let vbe[6]  = vecmin(v(xdut.g3) - v(xdut.xc3.e))
let vbe[7]  = vecmin(v(xdut.g4) - v(xdut.xc4.e))
let vbe[8]  = vecmin(v(xdut.xbias.rct) - v(xdut.xbias.mr))
let vbe[9]  = vecmin(v(xdut.xbias.rb) - v(xdut.xbias.er))
let vbe[10] = vecmin(v(xdut.xbias.x) - v(xdut.xbias.hx))
let vbe[11] = vecmin(v(xdut.xbias.hb) - v(xdut.xbias.hc))
let vbe[12] = vecmin(v(xdut.xbias.hb) - v(xdut.xbias.d1))
let vbe[13] = vecmin(v(xdut.xbias.d1) - v(xdut.xbias.d2))
let vbe[14] = vecmin(v(xdut.xbias.d2))
let vbe[15] = vecmin(v(xdut.xbias.rcb) - v(xdut.xbias.da))
let vbe[16] = vecmin(v(xdut.xbias.da))
let vbe[17] = vecmin(v(xdut.xbias.qxb) - v(xdut.xbias.ex))
let reverse = -vecmin(vbe)
let vbe_reverse_v = (reverse + abs(reverse)) / 2

* Cell current against the 10% step of iref
meas tran r0_isum avg isum from=1.25u to=1.3u
meas tran r1_isum avg isum from=1.41u to=1.445u
let iref_step_pct = 100 * (r1_isum - r0_isum) / r0_isum

print settle_ns supply_mw kick_overshoot_pct vce_max_v vce_min_on_v bias_vce_max_v
print iref_step_pct vbe_reverse_v supply_off_ua
print cell1_ma cell2_ma cell3_ma cell4_ma drain_dc_v vcas_v mid1_v mid4_v
print mid_below_drain_v vgb_v cells_off_ua mid_off_v drain_off_v
print kick_vgb_vgb_pct kick_vgb_hx_pct kick_ref_vgb_pct kick_ref_hx_pct
print kick_off_vgb_pct kick_off_hx_pct
.endc
.end
