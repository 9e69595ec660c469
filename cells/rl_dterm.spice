*------------------------------------------------------------------------------
* rl_dterm.spice   Drain-line back termination and vcc decoupling
*------------------------------------------------------------------------------

.subckt rl_dterm line arm vcc gnd

* Constant-resistance back end, from `make anneal`
* RD equals the choke resistance and CD = Lch / RD^2, so RD carries no DC
xrd   line rdc  gnd  rppd     w=4.16u  l=0.5u  b=0
xcd   rdc  vcc       cap_cmim w=52.53u l=52.53u

* Back m-derived arm MIM, from `make anneal`
* Coil outside the core
xca   arm  gnd       cap_cmim w=2.03u  l=2.03u

* Damped vcc decoupling
* 50 pF through 4.4 ohm damps the 1 nH feed; 20 pF holds vcc above 2 GHz.
* Both are split in units under the largest MIM of 5625 um2 (MIM.g)
xrdmp vcc  vdmp gnd  rppd     w=45u    l=0.5u  b=0
xcdm1 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm2 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm3 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm4 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm5 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm6 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm7 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdm8 vdmp gnd       cap_cmim w=64.56u l=64.56u
xcdh1 vcc  gnd       cap_cmim w=57.7u  l=57.7u
xcdh2 vcc  gnd       cap_cmim w=57.7u  l=57.7u
xcdh3 vcc  gnd       cap_cmim w=57.7u  l=57.7u
xcdh4 vcc  gnd       cap_cmim w=57.7u  l=57.7u
.ends rl_dterm
