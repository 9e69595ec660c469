rl_amp supply rejection testbench
*------------------------------------------------------------------------------
* supply.sp   Supply rejection and supply step response of rl_amp
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

*==============================================================================
* Supply feed, reference and enable
*==============================================================================
* The source carries the AC drive of the rejection and a 250 mV step in
* 1 ns at 20 ns for the step response. Package and rail: 1 nH and 0.5 ohm.
.param t_step = 20n
vsup  sup   0     dc {vdd} ac 1 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd+0.25})
.include benches/feed.spice

ven   enx   0     {ven}

*==============================================================================
* Ports and device
*==============================================================================
rin   in    0     50
rout  out   0     50

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
.include benches/nodeset.spice
.options method=gear
.control
save v(out) v(sup) v(xdut.xc1.e) v(xdut.xc2.e) v(xdut.xc3.e) v(xdut.xc4.e)

* Rejection, out over the source behind the feed, 1 MHz to 16 GHz. The
* sweep runs on to 20 GHz so that 16 GHz lies inside it.
ac dec 20 1meg 20g
let gain_db = db(v(out))
meas ac psr_1meg_db find gain_db at=1meg
meas ac psr_100meg_db find gain_db at=100meg
meas ac psr_1g_db find gain_db at=1g
meas ac psr_8g_db find gain_db at=8g
meas ac psr_16g_db find gain_db at=16g
meas ac psr_max_db max gain_db from=1meg to=16g
wrdata supply_rejection.txt gain_db

* Step response. Cell currents from the emitter resistors at 12.5 ohm.
tran 0.02n 80n 0 0.05n
let isum = (v(xdut.xc1.e) + v(xdut.xc2.e) + v(xdut.xc3.e) + v(xdut.xc4.e)) / 12.5
meas tran before find isum at=19n
meas tran after find isum at=80n
meas tran high max isum from=20n to=80n
meas tran low min isum from=20n to=80n
let step_current_pct = 100 * (high - before) / before
let step_current_dip_pct = 100 * (before - low) / before
let step_current_final_pct = 100 * (after - before) / before
meas tran out_high max v(out) from=20n to=80n
meas tran out_low min v(out) from=20n to=80n
let step_out_mvpp = (out_high - out_low) * 1e3
let excess = abs(isum - after) - 0.1 * abs(high - before)
meas tran t_last when excess=0 cross=last from=20n to=80n
let step_settle_ns = (t_last - 20n) * 1e9
print step_current_pct step_current_dip_pct step_current_final_pct step_out_mvpp step_settle_ns
.endc
.end
