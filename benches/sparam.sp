rl_amp sparam testbench
*------------------------------------------------------------------------------
* sparam.sp   S-parameters, group delay and stability of rl_amp
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

*==============================================================================
* Supply feed and bias
*==============================================================================
vsup  sup   0     {vdd}
.include benches/feed.spice
ven   enx   0     {ven}

*==============================================================================
* Ports
*==============================================================================
vp1   in    0     dc 0 ac 1 portnum 1 z0 50
vp2   out   0     dc 0 ac 1 portnum 2 z0 50

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
.include benches/nodeset.spice

* 50 MHz steps land on 1, 16 and 20 GHz, so each window holds its edges
.control
sp lin 1199 0.1e9 60e9

let s21db = db(s_2_1)
let s11db = db(s_1_1)
let s22db = db(s_2_2)
let gdps  = group_delay(s_2_1) * 1e12

meas sp s21_mean_db     avg s21db from=1e9 to=16e9
meas sp s21_max         max s21db from=1e9 to=16e9
meas sp s21_min         min s21db from=1e9 to=16e9
meas sp s21_mean_20g_db avg s21db from=1e9 to=20e9
meas sp s11_max_db      max s11db from=1e9 to=16e9
meas sp s22_max_db      max s22db from=1e9 to=16e9
meas sp gd_max          max gdps  from=1e9 to=16e9
meas sp gd_min          min gdps  from=1e9 to=16e9

* Edwards-Sinsky mu over the whole sweep
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu    = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)

let s21_ripple_db   = s21_max - s21_min
let gd_variation_ps = gd_max - gd_min
echo "s21_mean_db = $&s21_mean_db"
echo "s21_ripple_db = $&s21_ripple_db"
echo "s21_mean_20g_db = $&s21_mean_20g_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
echo "gd_variation_ps = $&gd_variation_ps"
echo "mu_min = $&mu_min"
.endc
.end
