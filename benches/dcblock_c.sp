rl_dcblock series capacitance testbench
*------------------------------------------------------------------------------
* dcblock_c.sp   Series capacitance of the port DC block at 1 GHz
*------------------------------------------------------------------------------
.include cells/rl_dcblock.spice
.include top/rl_coil.spice
.include top/rl_lines.spice

* Drive a, hold b at AC ground and read the current through the block.
* The arm coil then sees 0 V at both ends and carries nothing.
vdrv  a     0     dc 0 ac 1
vb    b     0     dc 0
xlgai b     arm   0     rl_coil  l={lgai}
xdut  a b arm 0 rl_dcblock

.control
ac lin 1 1e9 1e9
let dcblock_c_pf = abs(imag(i(vb))) / (2 * pi * 1e9) * 1e12
echo "dcblock_c_pf = $&dcblock_c_pf"
.endc
.end
