*------------------------------------------------------------------------------
* rl_bias.spice   Exact-density bias, cascode bias and enable
*------------------------------------------------------------------------------

.subckt rl_bias iref en vgb vcas drn vcc gnd

*==============================================================================
* Reference mirror
*==============================================================================
* HV MOS take the iref pin and the mirror drains, so no HBT sees them
xmn1  iref iref gnd  gnd  sg13_hv_nmos w=10u   l=2u    as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmn2  pd   iref gnd  gnd  sg13_hv_nmos w=10u   l=2u    as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmp1  pd   pd   vcc  vcc  sg13_hv_pmos w=80u   l=0.5u  ng=8  as=27.2p ad=27.2p ps=160.7u pd=160.7u

* 54 to 8 fingers give 6.75 iref, a quarter of one cell, so the cells carry
* 27 iref and the PRBS7 supply power stays clear of 40 mW
xmp2  x    pd   vcc  vcc  sg13_hv_pmos w=540u  l=0.5u  ng=54 as=183.4p ad=183.4p ps=1080.7u pd=1080.7u

*==============================================================================
* Enable
*==============================================================================
* Ratioed first stage, so en may sit at 1.08 V or at vcc. The series
* device on the iref gate treats a missing reference as en low.
xmen  enb  en   ens  gnd  sg13_hv_nmos w=2u    l=0.45u as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmir  ens  iref gnd  gnd  sg13_hv_nmos w=2u    l=0.45u as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmpu  enb  gnd  vcc  vcc  sg13_hv_pmos w=0.5u  l=10u   as=0.17p ad=0.17p ps=1.68u   pd=1.68u

* Fast rise, slow fall. The 200 to 400 ns fall lets vcas follow the drain
* line while the cells turn off.
xmpu2 enhi enb  vcc  vcc  sg13_hv_pmos w=10u   l=0.45u as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmen2 enhi enb  gnd  gnd  sg13_hv_nmos w=0.3u  l=10u   as=0.1p  ad=0.1p  ps=1.28u   pd=1.28u
xcen  enhi gnd            cap_cmim     w=20u   l=20u

*==============================================================================
* Replica
*==============================================================================
* Nx 1 over four cell-sized emitter units runs at one cell emitter's density
xqr   mr   rb   er   gnd  npn13G2  Nx=1
xre1  er   e1   gnd       rppd     w=16u   l=0.5u  b=0
xre2  e1   e2   gnd       rppd     w=16u   l=0.5u  b=0
xre3  e2   e3   gnd       rppd     w=16u   l=0.5u  b=0
xre4  e3   gnd  gnd       rppd     w=16u   l=0.5u  b=0

* Cascode on a ground-referenced 2 Vbe, so it holds while vcas ramps. The
* 0.2 V step above the stack keeps it clear of x when x leads at power-up.
xqrc  x    rct  mr   gnd  npn13G2  Nx=1
xrrc  vcc  rct  gnd       rppd     w=0.5u  l=32u   b=0
xrct  rct  rcb  gnd       rppd     w=0.5u  l=6.4u  b=0
xqda  rcb  rcb  da   gnd  npn13G2  Nx=1
xqdb  da   da   gnd  gnd  npn13G2  Nx=1

* Keep-alive, a few uA that hold the cells in their off state without iref
xmka  x    gnd  vcc  vcc  sg13_hv_pmos w=1u    l=5u    as=0.34p ad=0.34p ps=2.68u   pd=2.68u

* Dominant pole, two thirds on vcc so x rises with a fast supply ramp, and
* one third on gnd so a fast fall drags x down by two thirds of vcc only
xcc   x    vcc            cap_cmim     w=52.26u l=52.26u
xccg  x    gnd            cap_cmim     w=36.95u l=36.95u

*==============================================================================
* Helper
*==============================================================================
xqh   hc   x    hx   gnd  npn13G2  Nx=2
xrph  hx   gnd  gnd       rppd     w=2u    l=16.9u b=0

* Collector-base clamp, emitter on base, holds the helper's reverse Vbe
* near 0.7 V while a falling vcc drags x below hx
xqcl  x    hx   hx   gnd  npn13G2  Nx=4

* 16 times the feed, RG and gate-coil path, as the base currents are.
* Part rsil, so the disable lift grows with temperature.
xrrb  hx   rr   gnd       rppd     w=2u    l=3.85u b=0
xrrs  rr   rb   gnd       rsil     w=1u    l=71u   b=0

* Helper supply. The three-diode clamp holds hc near 1.3 V when hot, so the
* helper stays under 1.5 V when vgb undershoots at turn-off.
xqhc  vcc  hb   hc   gnd  npn13G2  Nx=4
xrhb  vcc  hb   gnd       rppd     w=0.5u  l=29u   b=0
xchb  hb   vcc            cap_cmim     w=36u   l=36u
xqd1  hb   hb   d1   gnd  npn13G2  Nx=1
xqd2  d1   d1   d2   gnd  npn13G2  Nx=1
xqd3  d2   d2   gnd  gnd  npn13G2  Nx=1

*==============================================================================
* Disable lift
*==============================================================================
* Twice iref into the replica feed lifts its base 0.2 V, and the loop lowers
* vgb by as much while the replica keeps its full current
xmpl  lf   pd   vcc  vcc  sg13_hv_pmos w=160u  l=0.5u  ng=16 as=54.4p ad=54.4p ps=320.7u pd=320.7u
xmps  rb   enhi lf   vcc  sg13_hv_pmos w=10u   l=0.45u as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u

* Extra helper load while off, so the lift and a kick never cut it off
xmho  ho   enb  gnd  gnd  sg13_hv_nmos w=2u    l=0.45u as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xrho  hx   ho   gnd       rppd     w=1u    l=5.3u  b=0

*==============================================================================
* Gate bias vgb
*==============================================================================
* 12.5 ohm feed keeps CG off the helper emitter and charges the input block
* in about 6 ns
xrgf  hx   vgb  gnd       rppd     w=16u   l=0.5u  b=0

* CG, HV nmos rows in inversion at vgb for the bulk of it (about 18 pF) and
* a MIM from `make anneal` for the rest, so MIM stays for the RF parts.
* Each row is entered as single fingers with m, as the extraction gives it.
xmcg1 gnd  vgb  gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcg2 gnd  vgb  gnd  gnd  sg13_hv_nmos w=20u l=4u m=28 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcg1  vgb  gnd            cap_cmim w=50.39u l=50.39u

*==============================================================================
* Cascode bias vcas
*==============================================================================
* Mean of vcc and the drain DC, so the midpoints follow the choke drop
xrva  vcc  vcas gnd       rsil     w=0.5u  l=222u  b=0
xrvb  drn  vcas gnd       rsil     w=0.5u  l=222u  b=0

* Vbe over rppd through the rsil Thevenin sets the drop, a ratio that
* ignores the resistor corner
xqx   vcas qxb  ex   gnd  npn13G2  Nx=2
xrx   ex   gnd  gnd       rppd     w=1u    l=8.2u  b=0

* 84 kohm in the base cancels the cascode base current in the Thevenin
xrqb  rcb  qxb  gnd       rppd     w=0.5u  l=161u  b=0

* vcas follows 0.7 vcc during a fast supply ramp
xctp1 vcc  vcas           cap_cmim     w=58u   l=58u
xctp2 vcc  vcas           cap_cmim     w=58u   l=58u

* Off state, about 0.1 V lower to centre both cell devices
xmvo  vo   enb  gnd  gnd  sg13_hv_nmos w=2u    l=0.45u as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xrvo  vcas vo   gnd       rppd     w=0.5u  l=50u   b=0

.ends rl_bias
