*------------------------------------------------------------------------------
* rl_dterm.spice   Drain-line back termination and vcc decoupling
*------------------------------------------------------------------------------

.subckt rl_dterm line arm ch vcc gnd

* Constant-resistance back end, from `make anneal`
* The choke branch (xrch units, then the choke from ch to vcc) sums to RD
* and CD = Lch / RD^2, so RD carries no DC
xrd   line rdc  gnd  rppd     w=3.63u  l=0.5u  b=0
xcd   rdc  vcc       cap_cmim w=36.37u l=36.37u

* Choke branch rppd, from `make anneal`
* Two equal units carry 45% of RD and all the drain DC
xrch1 line rc1  gnd  rppd     w=16.15u l=0.5u  b=0
xrch2 rc1  ch   gnd  rppd     w=16.15u l=0.5u  b=0

* Back m-derived arm MIM, from `make anneal`
* Coil outside the core
xca   arm  gnd       cap_cmim w=2.03u  l=2.03u

* Damped vcc decoupling
* 50 pF through 4.4 ohm damps the 1 nH feed; 20 pF holds vcc above 2 GHz.
* HV nmos in strong inversion, gate on the supply side. Each row is entered
* as single fingers with m, so each finger's modelled gate resistance is in
* parallel as the extraction gives it.
xrdmp vcc  vdmp gnd  rppd     w=45u    l=0.5u  b=0
xcdm1 gnd  vdmp gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdm2 gnd  vdmp gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdm3 gnd  vdmp gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdm4 gnd  vdmp gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdm5 gnd  vdmp gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdh1 gnd  vcc  gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcdh2 gnd  vcc  gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends rl_dterm
