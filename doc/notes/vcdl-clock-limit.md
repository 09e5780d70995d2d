# vcdl: delay the line can carry at one clock

Eight starved stages spend about half of each output ramp as delay, so every node needs close to twice its stage delay to settle before the next edge. On the line bench at tt the line carries a 2 GHz clock up to about 750 to 800 ps (1.5 to 1.6 periods), with the duty falling to 44.7 % at 750 ps in band 2. Beyond that an edge is lost or the duty drifts. At tt, band 1 at 0.25 V (787 ps), band 2 at 0.25 and 0.30 V and band 3 at 0.25 to 0.35 V cannot be measured at 2 GHz.

Switch devices of 3 fins made this worse, since their source nodes keep charge from one edge to the next. The stage uses 2 fins. The bench measures a point that the 2 GHz clock cannot pass at 1.6, 1.25 or 0.8 GHz and prints the clock it used. In the loop the line needs at most about 1.2 periods (one period plus TD), which at 2 GHz sits in band 1 near 0.36 V. The delay near a band's slow end depends a little on the clock, so the loop model should take the line's curves at its own clock.
