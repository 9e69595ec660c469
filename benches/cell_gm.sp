rl_cell transconductance testbench
*------------------------------------------------------------------------------
* cell_gm.sp   Transconductance of rl_cell at 1 GHz
*------------------------------------------------------------------------------
.include cells/rl_cell.spice

*==============================================================================
* Supply and bias
*==============================================================================
vsup  vcc   0     {vdd}

* Quarter replica at the cell's emitter density, so the cell carries four
* times iref (2.9 mA) at every corner
iref  vcc   rep   725u
xqr   rep   rep   rre   0     npn13G2  Nx=1
xrr   rre   0     0           rppd     w=4u   l=0.5u  b=0
lbias rep   b     1u

* Drain held 0.6 V below vcc as the choke leaves it, midpoint 0.95 V lower
vcol  col   0     {vdd - 0.6}
vcas  vcas  0     {vdd - 0.67}

*==============================================================================
* Drive
*==============================================================================
vsrc  src   0     dc 0 ac 1
rsrc  src   sb    50
cblk  sb    b     100n

xdut  b col vcas 0 rl_cell

*==============================================================================
* Analysis
*==============================================================================
.control
op
let ic_ma = -i(vcol) * 1e3
echo "ic_ma = $&ic_ma"
ac lin 1 1e9 1e9
let gm_ms = mag(i(vcol)) / mag(v(b)) * 1e3
echo "gm_ms = $&gm_ms"
.endc
.end
