rl_amp eye testbench
*------------------------------------------------------------------------------
* eye.sp   10 Gb/s PRBS7 eye, supply power and Vce of rl_amp
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

* Written by `python3 -m ladder prbs build/stimuli/prbs7.spice`
.include build/stimuli/prbs7.spice

*==============================================================================
* Supply feed, reference and enable
*==============================================================================
* Package and rail: 1 nH and 0.5 ohm
vsup  sup   0     {vdd}
rfeed sup   vf    0.5
lfeed vf    vcc   1n

* Reference current into the iref pin
.param reference = 100u
iref  0     iref  {reference}
rref  iref  0     1meg

ven   enx   0     {ven}
ren   enx   en    1k

*==============================================================================
* Ports and device
*==============================================================================
* swing is the peak-to-peak voltage into the matched input. The stimulus
* gives 400 mVpp open circuit, 200 mVpp into 50 ohm, and esrc scales it.
.param swing = 0.2
xsrc  raw   0     prbs7
esrc  src   0     raw   0     {swing / 0.2}
rsrc  src   in    50
rout  out   0     50

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
* Start the operating point near the enabled bias, which the bias loop and
* the HBT self-heating otherwise make hard to find when cold
.nodeset v(xdut.xbias.x)=1.75 v(xdut.xbias.hx)=0.9 v(xdut.vcas)=1.65

* Three pattern periods of 12.7 ns. The first covers the settling of the
* bias and the port blocks (5 ns each) and is left out of every figure
* except vce_max_v, which spans the whole run.
.options method=gear
.csparam vdd = {vdd}
.control
save v(out) i(vsup)
save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
save v(xdut.xc1.mid) v(xdut.xc2.mid) v(xdut.xc3.mid) v(xdut.xc4.mid)
save v(xdut.xc1.e) v(xdut.xc2.e) v(xdut.xc3.e) v(xdut.xc4.e)
tran 1p 38.1n 0 2p

* Supply power over the last two periods
meas tran isup avg i(vsup) from=12.7e-9 to=38.1e-9
let supply_mw = -vdd * isup * 1e3

* Cell Vce over the whole run, cascode devices then input devices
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

* Least cell Vce over the last two periods
let late = time ge 12.7e-9
let vce[0] = vecmin((v(xdut.d1) - v(xdut.xc1.mid)) * late + 9 * (1 - late))
let vce[1] = vecmin((v(xdut.d2) - v(xdut.xc2.mid)) * late + 9 * (1 - late))
let vce[2] = vecmin((v(xdut.d3) - v(xdut.xc3.mid)) * late + 9 * (1 - late))
let vce[3] = vecmin((v(xdut.d4) - v(xdut.xc4.mid)) * late + 9 * (1 - late))
let vce[4] = vecmin((v(xdut.xc1.mid) - v(xdut.xc1.e)) * late + 9 * (1 - late))
let vce[5] = vecmin((v(xdut.xc2.mid) - v(xdut.xc2.e)) * late + 9 * (1 - late))
let vce[6] = vecmin((v(xdut.xc3.mid) - v(xdut.xc3.e)) * late + 9 * (1 - late))
let vce[7] = vecmin((v(xdut.xc4.mid) - v(xdut.xc4.e)) * late + 9 * (1 - late))
let vce_min_v = vecmin(vce)
let vce_min_cascode_v = vecmin(vce[0,3])
let vce_min_input_v = vecmin(vce[4,7])

print supply_mw vce_max_v vce_min_v vce_min_cascode_v vce_min_input_v

* Output over the last two periods on a 1 ps grid, for `python3 -m ladder eye-post`
let lin-tstart = 12.7e-9
let lin-tstop  = 38.1e-9
let lin-tstep  = 1e-12
linearize v(out)
wrdata eye_out.txt v(out)
.endc
.end
