*------------------------------------------------------------------------------
* rl_dcblock.spice   Port DC block and port-end m-derived arm
*------------------------------------------------------------------------------
* Port a faces the pad, b the line. The Metal5 bottom plates (MINUS) sit on
* the pad side and carry about 0.23 pF to the substrate, which the annealer
* absorbs with the port coil.

.subckt rl_dcblock a b arm gnd

* DC block
* 8 x 6.25 pF, 5 ns with the two 50 ohm ports. Eight units, because no
* single MIM may exceed 5625 um2 (MIM.g)
xcb1  b    a         cap_cmim w=64.56u l=64.56u
xcb2  b    a         cap_cmim w=64.56u l=64.56u
xcb3  b    a         cap_cmim w=64.56u l=64.56u
xcb4  b    a         cap_cmim w=64.56u l=64.56u
xcb5  b    a         cap_cmim w=64.56u l=64.56u
xcb6  b    a         cap_cmim w=64.56u l=64.56u
xcb7  b    a         cap_cmim w=64.56u l=64.56u
xcb8  b    a         cap_cmim w=64.56u l=64.56u

* Arm MIM of both port ends, from `make anneal`
* One size serves the gate-line and drain-line port ends. Coil outside the core.
xca   arm  gnd       cap_cmim w=2.04u l=2.04u
.ends rl_dcblock
