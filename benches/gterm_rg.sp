rl_gterm termination testbench
*------------------------------------------------------------------------------
* gterm_rg.sp   Resistance of RG from line to vgb
*------------------------------------------------------------------------------
.include cells/rl_gterm.spice
.include top/rl_coil.spice
.include top/rl_lines.spice

* vgb at its working level, 40 uA of cell base current through RG
vvgb  vgb   0     0.9
itest vgb   line  40u

* Far arm coil, which holds arm at the line's DC as in the amplifier
xlgae line  arm   0     rl_coil  l={lgae}
xdut  line arm vgb 0 rl_gterm

.control
op
let rg_ohm = (v(line) - v(vgb)) / 40e-6
echo "rg_ohm = $&rg_ohm"
.endc
.end
