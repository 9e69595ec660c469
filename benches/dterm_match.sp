rl_dterm back termination testbench
*------------------------------------------------------------------------------
* dterm_match.sp   Return loss of the constant-resistance back end
*------------------------------------------------------------------------------
.include cells/rl_dterm.spice
.include top/rl_coil.spice
.include top/rl_lines.spice

*==============================================================================
* Supply feed
*==============================================================================
* Package and rail: 1 nH and 0.5 ohm
vsup  sup   0     {vdd}
rfeed sup   vf    0.5
lfeed vf    vcc   1n

*==============================================================================
* Back end as the drain line sees it
*==============================================================================
xlch  dch   vcc   0     rl_coil  l={lch}
xldab db    dba   0     rl_coil  l={ldab}
xdut  db    dba   dch   vcc   0  rl_dterm

* 50 ohm source through a bias tee, since db sits at vcc
vsrc  src   0     dc 0 ac 1
rsrc  src   p1    50
vsense p1   pt    0
ctee  pt    db    100n

*==============================================================================
* Analysis
*==============================================================================
* 50 MHz steps land on 1 and 16 GHz
.control
ac lin 301 1e9 16e9
let zin = v(pt) / i(vsense)
let s11db = db((zin - 50) / (zin + 50))
meas ac dterm_s11_max_db max s11db from=1e9 to=16e9
.endc
.end
