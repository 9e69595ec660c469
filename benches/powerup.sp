rl_amp power-up testbench
*------------------------------------------------------------------------------
* powerup.sp   Supply ramps, Vce, reverse Vbe and settling of rl_amp
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

*==============================================================================
* Ramps
*==============================================================================
* Seven amplifiers start together at 10 ns: vcc from 0 to vdd in 10 ns (fast)
* or 1 us (slow), with iref present from the start (held), ramped with vcc
* (ramped), or arriving 500 ns after a fast ramp (late). Each of the first
* five settles against its own current at the end of the run, from the end
* of its ramp or, when late, from the arrival of iref. The last two rise
* fast with iref held and lose vcc from 600 ns, in 10 ns or in 1 us, with en
* and iref still applied.
.param t0     = 10n
.param fast   = 10n
.param slow   = 1u
.param late   = 500n
.param t_down = 600n

vfast sf    0     pwl(0 0 {t0} 0 {t0+fast} {vdd})
vslow ss    0     pwl(0 0 {t0} 0 {t0+slow} {vdd})
vfdn  df    0     pwl(0 0 {t0} 0 {t0+fast} {vdd} {t_down} {vdd} {t_down+fast} 0)
vsdn  ds    0     pwl(0 0 {t0} 0 {t0+fast} {vdd} {t_down} {vdd} {t_down+slow} 0)
vlven lven  0     {ven}

*==============================================================================
* Amplifiers
*==============================================================================
* Package and rail: 1 nH and 0.5 ohm; iref with 1 Mohm beside it; en high
* through 1 kohm; 50 ohm ports
.subckt ramped_amp sup iref ven gnd
rfeed sup   vf    0.5
lfeed vf    vcc   1n
rref  iref  gnd   1meg
ren   ven   en    1k
rin   in    gnd   50
rout  out   gnd   50
xamp  in out vcc gnd iref en rl_amp
.ends ramped_amp

* Reference current into each iref pin
.param reference = 100u
ifh   0     ifh   {reference}
ifr   0     ifr   pwl(0 0 {t0} 0 {t0+fast} {reference})
ish   0     ish   {reference}
isr   0     isr   pwl(0 0 {t0} 0 {t0+slow} {reference})
ifl   0     ifl   pwl(0 0 {t0+late} 0 {t0+late+fast} {reference})
ifd   0     ifd   {reference}
isd   0     isd   {reference}

xfh   sf    ifh   lven  0  ramped_amp
xfr   sf    ifr   lven  0  ramped_amp
xsh   ss    ish   lven  0  ramped_amp
xsr   ss    isr   lven  0  ramped_amp
xfl   sf    ifl   lven  0  ramped_amp
xfd   df    ifd   lven  0  ramped_amp
xsd   ds    isd   lven  0  ramped_amp

*==============================================================================
* Analysis
*==============================================================================
.options method=gear
.control
tran 0.1n 1.61u 0 0.5n

let t_fast = 20n
let t_slow = 1.01u
let t_late = 520n
let powerup_vce_max_v = 0
let powerup_settle_ns = 0
let powerup_vbe_reverse_v = 0
let ramps = 0

foreach amp xfh xfr xsh xsr xfl xfd xsd
  * Every HBT of the amplifier, cells then bias
  let vce = vector(18)
  let vce[0]  = vecmax(v({$amp}.xamp.d1) - v({$amp}.xamp.xc1.mid))
  let vce[1]  = vecmax(v({$amp}.xamp.d2) - v({$amp}.xamp.xc2.mid))
  let vce[2]  = vecmax(v({$amp}.xamp.d3) - v({$amp}.xamp.xc3.mid))
  let vce[3]  = vecmax(v({$amp}.xamp.d4) - v({$amp}.xamp.xc4.mid))
  let vce[4]  = vecmax(v({$amp}.xamp.xc1.mid) - v({$amp}.xamp.xc1.e))
  let vce[5]  = vecmax(v({$amp}.xamp.xc2.mid) - v({$amp}.xamp.xc2.e))
  let vce[6]  = vecmax(v({$amp}.xamp.xc3.mid) - v({$amp}.xamp.xc3.e))
  let vce[7]  = vecmax(v({$amp}.xamp.xc4.mid) - v({$amp}.xamp.xc4.e))
  let vce[8]  = vecmax(v({$amp}.xamp.xbias.x) - v({$amp}.xamp.xbias.mr))
  let vce[9]  = vecmax(v({$amp}.xamp.xbias.mr) - v({$amp}.xamp.xbias.er))
  let vce[10] = vecmax(v({$amp}.xamp.xbias.hc) - v({$amp}.xamp.xbias.hx))
  let vce[11] = vecmax(v({$amp}.vcc) - v({$amp}.xamp.xbias.hc))
  let vce[12] = vecmax(v({$amp}.xamp.xbias.hb) - v({$amp}.xamp.xbias.d1))
  let vce[13] = vecmax(v({$amp}.xamp.xbias.d1) - v({$amp}.xamp.xbias.d2))
  let vce[14] = vecmax(v({$amp}.xamp.xbias.d2))
  let vce[15] = vecmax(v({$amp}.xamp.xbias.rcb) - v({$amp}.xamp.xbias.da))
  let vce[16] = vecmax(v({$amp}.xamp.xbias.da))
  let vce[17] = vecmax(v({$amp}.xamp.vcas) - v({$amp}.xamp.xbias.ex))
  let worst = vecmax(vce)
  echo "$amp: largest Vce $&worst V"
  if worst gt powerup_vce_max_v
    let powerup_vce_max_v = worst
  end

  * Least Vbe of every HBT, same order
  let vbe = vector(18)
  let vbe[0]  = vecmin(v({$amp}.xamp.xc1.cb) - v({$amp}.xamp.xc1.mid))
  let vbe[1]  = vecmin(v({$amp}.xamp.xc2.cb) - v({$amp}.xamp.xc2.mid))
  let vbe[2]  = vecmin(v({$amp}.xamp.xc3.cb) - v({$amp}.xamp.xc3.mid))
  let vbe[3]  = vecmin(v({$amp}.xamp.xc4.cb) - v({$amp}.xamp.xc4.mid))
  let vbe[4]  = vecmin(v({$amp}.xamp.g1) - v({$amp}.xamp.xc1.e))
  let vbe[5]  = vecmin(v({$amp}.xamp.g2) - v({$amp}.xamp.xc2.e))
  let vbe[6]  = vecmin(v({$amp}.xamp.g3) - v({$amp}.xamp.xc3.e))
  let vbe[7]  = vecmin(v({$amp}.xamp.g4) - v({$amp}.xamp.xc4.e))
  let vbe[8]  = vecmin(v({$amp}.xamp.xbias.rct) - v({$amp}.xamp.xbias.mr))
  let vbe[9]  = vecmin(v({$amp}.xamp.xbias.rb) - v({$amp}.xamp.xbias.er))
  let vbe[10] = vecmin(v({$amp}.xamp.xbias.x) - v({$amp}.xamp.xbias.hx))
  let vbe[11] = vecmin(v({$amp}.xamp.xbias.hb) - v({$amp}.xamp.xbias.hc))
  let vbe[12] = vecmin(v({$amp}.xamp.xbias.hb) - v({$amp}.xamp.xbias.d1))
  let vbe[13] = vecmin(v({$amp}.xamp.xbias.d1) - v({$amp}.xamp.xbias.d2))
  let vbe[14] = vecmin(v({$amp}.xamp.xbias.d2))
  let vbe[15] = vecmin(v({$amp}.xamp.xbias.rcb) - v({$amp}.xamp.xbias.da))
  let vbe[16] = vecmin(v({$amp}.xamp.xbias.da))
  let vbe[17] = vecmin(v({$amp}.xamp.xbias.qxb) - v({$amp}.xamp.xbias.ex))
  let reverse = -vecmin(vbe)
  let reverse = (reverse + abs(reverse)) / 2
  echo "$amp: largest reverse Vbe $&reverse V"
  let replica_least = vecmin(v({$amp}.xamp.xbias.x))
  echo "$amp: least replica collector $&replica_least V"
  if reverse gt powerup_vbe_reverse_v
    let powerup_vbe_reverse_v = reverse
  end

  * Settling of the rising ramps alone
  let ramps = ramps + 1
  if ramps gt 5
    continue
  end

  * Summed cell current against its value at the end of the run
  let isum = (v({$amp}.xamp.xc1.e) + v({$amp}.xamp.xc2.e) + v({$amp}.xamp.xc3.e) + v({$amp}.xamp.xc4.e)) / 12.5
  meas tran iend find isum at=1.6u
  let excess = abs(isum - iend) - 0.02 * iend
  meas tran t_last when excess=0 cross=last
  * A current already inside the band at the end of the ramp reads zero
  let t_ramp = t_fast + (ramps gt 2) * (t_slow - t_fast) + (ramps gt 4) * (t_late - t_slow)
  let settle = (t_last - t_ramp) * 1e9
  let settle = settle * (settle gt 0)
  echo "$amp: cell current $&iend A, settled $&settle ns after the ramp or the late iref"
  if settle gt powerup_settle_ns
    let powerup_settle_ns = settle
  end
end

print powerup_vce_max_v powerup_settle_ns powerup_vbe_reverse_v
.endc
.end
