*------------------------------------------------------------------------------
* nodeset.spice   Enabled bias of rl_amp as a starting point
*------------------------------------------------------------------------------
* The bias loop and the HBT self-heating make the enabled operating point
* hard to find when cold, so it starts near it
.nodeset v(xdut.xbias.x)=1.75 v(xdut.xbias.hx)=0.9 v(xdut.vcas)=1.65
