*------------------------------------------------------------------------------
* rl_amp.spice   Four-cell distributed amplifier, top level
*------------------------------------------------------------------------------
* Benches include this file; the leaf cells come from the sign-off netlist.

.include rl_coil.spice

.subckt rl_amp in out vcc gnd iref en
.include rl_lines.spice

*==============================================================================
* Input port
*==============================================================================
xlpi  in   pai  gnd        rl_coil   l={lpi}
xbi   pai  gi0  gia  gnd   rl_dcblock
xlgai gi0  gia  gnd        rl_coil   l={lgai}

*==============================================================================
* Gate line
*==============================================================================
xlg0  gi0  g1   gnd        rl_coil   l={lgi}
xlg1  g1   g2   gnd        rl_coil   l={lg}
xlg2  g2   g3   gnd        rl_coil   l={lg}
xlg3  g3   g4   gnd        rl_coil   l={lg}
xlg4  g4   ge   gnd        rl_coil   l={lgo}
xlgae ge   gea  gnd        rl_coil   l={lgae}
xgt   ge   gea  vgb  gnd   rl_gterm

*==============================================================================
* Gain cells
*==============================================================================
xc1   g1   d1   vcas gnd   rl_cell
xc2   g2   d2   vcas gnd   rl_cell
xc3   g3   d3   vcas gnd   rl_cell
xc4   g4   d4   vcas gnd   rl_cell

*==============================================================================
* Drain line
*==============================================================================
xlch  dch  vcc  gnd        rl_coil   l={lch}  rscale={choke_rscale}
xdt   db   dba  dch  vcc  gnd  rl_dterm
xldab db   dba  gnd        rl_coil   l={ldab}
xld0  db   d1   gnd        rl_coil   l={ldi}
xld1  d1   d2   gnd        rl_coil   l={ld}
xld2  d2   d3   gnd        rl_coil   l={ld}
xld3  d3   d4   gnd        rl_coil   l={ld}
xld4  d4   do0  gnd        rl_coil   l={ldo}
xldao do0  doa  gnd        rl_coil   l={ldao}

*==============================================================================
* Output port
*==============================================================================
xbo   pao  do0  doa  gnd   rl_dcblock
xlpo  pao  out  gnd        rl_coil   l={lpo}

*==============================================================================
* Bias
*==============================================================================
xbias iref en   vgb  vcas db   vcc  gnd  rl_bias
.ends rl_amp
