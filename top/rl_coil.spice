*------------------------------------------------------------------------------
* rl_coil.spice   Lumped coil model, Q of 10 at 8 GHz
*------------------------------------------------------------------------------
* The kit has no inductor model for ngspice, so this ideal-element model
* stands in for every line coil and the choke. It lies outside the drawn core.
* Series resistance 2 pi (8 GHz) L / Q (5.03 ohm per nH at Q 10); shunt
* capacitance 10 fF + 15 fF per nH of drawn value, split equally to gnd at
* both ends.

* Tolerance runs set these as corner parameters; the defaults are the model
.param coil_lscale  = 1
.param coil_q       = 10
.param choke_rscale = 1

.subckt rl_coil a b gnd l=400p rscale=1
.param lx  = {l*coil_lscale}
.param rs  = {2*3.14159265358979*8e9*lx/coil_q*rscale}
.param csh = {10e-15 + 15e-6*l}

lser  a  mid  {lx}
rser  mid b   {rs}
cha   a  gnd  {csh/2}
chb   b  gnd  {csh/2}
.ends rl_coil
