*------------------------------------------------------------------------------
* rl_gterm.spice   Gate-line termination and far m-derived arm
*------------------------------------------------------------------------------

.subckt rl_gterm line arm vgb gnd

* Termination, from `make anneal`
* RG to vgb also carries the cell base current
xrg   line vgb  gnd  rppd     w=3.45u l=0.5u  b=0

* Far m-derived arm MIM, from `make anneal`
* Coil outside the core
xca   arm  gnd       cap_cmim w=3.28u l=3.28u
.ends rl_gterm
