rl_amp noise testbench
*------------------------------------------------------------------------------
* noise.sp   Noise figure of rl_amp at 8 GHz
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
* Source and load
*==============================================================================
* Both terminations are noiseless: the source noise is added back at 290 K
* below, and the load belongs to the next stage.
vsrc  src   0     dc 0 ac 1
rsrc  src   in    50  noisy=0
rload out   0     50  noisy=0

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
.include benches/nodeset.spice

.noise v(out) vsrc lin 1 8e9 8e9

.control
run
setplot noise1
let source = 4 * 1.380649e-23 * 290 * 50
let factor = 1 + inoise_spectrum^2 / source
let nf_8g_db = 10 * log10(factor)
echo "nf_8g_db = $&nf_8g_db"
.endc
.end
