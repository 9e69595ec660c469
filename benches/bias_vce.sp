rl_bias cell headroom testbench
*------------------------------------------------------------------------------
* bias_vce.sp   Cell input-device Vce set by rl_bias
*------------------------------------------------------------------------------
.include cells/rl_bias.spice

*==============================================================================
* Supply, reference and enable
*==============================================================================
vsup  vcc   0     {vdd}
.param reference = 100u
iref  0     iref  {reference}
rref  iref  0     1meg
ven   enx   0     {ven}
ren   enx   en    1k

* Drain line at its quiescent DC, 0.6 V below vcc
vdrn  drn   0     {vdd - 0.6}
vcol  col   0     {vdd - 0.6}

*==============================================================================
* Four cell stand-ins
*==============================================================================
* The cell's devices and resistors from kit parts. RG and the gate coils
* drop about 2 mV of base current and are left out.
.subckt cell_standin b c vcas gnd
xq2   c     cb    mid   gnd   npn13G2  Nx=4
xq1   mid   b     e     gnd   npn13G2  Nx=4
xre   e     gnd   gnd         rppd     w=16u  l=0.5u  b=0
xrb   vcas  cb    gnd         rppd     w=1u   l=0.5u  b=0
.ends cell_standin

xc1   vgb   col   vcas  0     cell_standin
xc2   vgb   col   vcas  0     cell_standin
xc3   vgb   col   vcas  0     cell_standin
xc4   vgb   col   vcas  0     cell_standin

xdut  iref en vgb vcas drn vcc 0 rl_bias

*==============================================================================
* Analysis
*==============================================================================
.nodeset v(xdut.x)=1.6 v(xdut.hx)=0.75 v(vcas)=1.85
.control
op
let vce_input_v = v(xc1.mid) - v(xc1.e)
let vce_cascode_v = v(col) - v(xc1.mid)
let cell_ma = -i(vcol) * 1e3 / 4
let bias_ma = -i(vsup) * 1e3
let vgb_v = v(vgb)
let vcas_v = v(vcas)
echo "vce_input_v = $&vce_input_v"
echo "vce_cascode_v = $&vce_cascode_v"
echo "cell_ma = $&cell_ma"
echo "bias_ma = $&bias_ma"
echo "vgb_v = $&vgb_v"
echo "vcas_v = $&vcas_v"
.endc
.end
