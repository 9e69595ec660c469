rl_amp linearity testbench
*------------------------------------------------------------------------------
* linearity.sp   Compression and two-tone intermodulation at 8 GHz
*------------------------------------------------------------------------------
.include top/rl_amp.spice
.include cells/rl_cell.spice
.include cells/rl_bias.spice
.include cells/rl_gterm.spice
.include cells/rl_dterm.spice
.include cells/rl_dcblock.spice

*==============================================================================
* Supply feed, reference and enable
*==============================================================================
vsup  sup   0     {vdd}
.include benches/feed.spice

ven   enx   0     {ven}

*==============================================================================
* Ports and device
*==============================================================================
* Two tones in series behind 50 ohm. The control section sets each
* amplitude from the available power of its tone.
vone  src   s2    sin(0 0 8g)
vtwo  s2    0     sin(0 0 8.2g)
rsrc  src   in    50
rout  out   0     50

xdut  in out vcc 0 iref en rl_amp

*==============================================================================
* Analysis
*==============================================================================
.include benches/nodeset.spice
.options method=gear
.control
save v(out)

* Compression, one tone at 8 GHz. The last 2 ns hold 16 periods, after
* 4 ns in which the bias follows the drive.
foreach dbm -20 -14 -10 -8 -7 -6 -5 -4 -3 -2 -1 0 2
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alter @vone[sin] = [ 0 $&amplitude 8g ]
  alter @vtwo[sin] = [ 0 0 8.2g ]
  tran 1p 6n 0 2p
  let lin-tstart = 4n
  let lin-tstop  = 6n
  let lin-tstep  = 1p
  linearize v(out)
  wrdata one_tone_{$dbm}.txt v(out)
end

* Two tones at 7.8 and 8.2 GHz, each at the level named. The last 5 ns hold
* whole periods of both tones and of the third-order products at 7.4 and
* 8.6 GHz.
foreach dbm -24 -20 -16
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($dbm / 10))
  alter @vone[sin] = [ 0 $&amplitude 7.8g ]
  alter @vtwo[sin] = [ 0 $&amplitude 8.2g ]
  tran 1p 9n 0 2p
  let lin-tstart = 4n
  let lin-tstop  = 9n
  let lin-tstep  = 1p
  linearize v(out)
  wrdata two_tone_{$dbm}.txt v(out)
end
.endc
.end
