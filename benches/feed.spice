*------------------------------------------------------------------------------
* feed.spice   Bench supply feed, reference and enable of rl_amp
*------------------------------------------------------------------------------
* The bench supply sup reaches vcc through 1 nH and 0.5 ohm of package and
* rail. iref has 1 Mohm beside it, and en is driven through 1 kohm from enx.
.param reference = 100u
rfeed sup   vf    0.5
lfeed vf    vcc   1n
iref  0     iref  {reference}
rref  iref  0     1meg
ren   enx   en    1k
