# Loop bandwidth spread over clocks, codes and corners

The first runs of the blocks bench's model figures on the second line gave a loop bandwidth of 0.46 to 1.19 MHz
at tt and 0.59 to 1.24 MHz at ff, against 0.5 to 1.0 MHz at every point. They are development runs of the blocks
bench through `signoff sim` at tt and ff (schematic tables, model figures). Three causes add up.

The trim step aims at one decay a cycle, not one bandwidth. `rtl/calibration.sv` picks the trim whose two
half-settling times add up nearest 158 clk4 cycles, which is 0.7 MHz at 2 GHz. Counted in cycles of the clock
it runs on, the same sum is 0.56 MHz at 1.6 GHz and 0.84 MHz at 2.4 GHz, so the clock alone spreads the
bandwidth by 1.5 before the trim's own steps (a factor of 1.22 to 1.28 between neighbours) and the codes.

The line's gain grows about as the square of its delay, so within one band and trim the bandwidth at code 63
runs 1.25 to 1.4 times the one at code 0. The model read the gain as the slope of a straight line between
table points about 45 mV apart, so the gain jumped by up to 1.5 at a table point and one code could read 1.5
times its neighbour. Recomputed on a smooth curve through the same points (monotone cubic), the spread within a band and trim
is 1.25 to 1.4.

At ff the pump is strong for the line's gain. At 1.6 GHz in band 3, trim 0, the least current, gives 0.94 to
1.07 MHz on the smooth curve, so no trim reaches 0.7 MHz there.

| Cause | Spread it adds | Where it shows |
|---|---|---|
| Trim target in clk4 cycles | 1.5 over 1.6 to 2.4 GHz | every corner |
| Trim steps | up to 1.28 | every corner |
| Gain against delay within a band | 1.25 to 1.4 over codes 0 to 63 | every corner |
| Straight-line gain between table points | up to 1.5 at a table point | the model only |
| Least trim too strong | about 1.4 above 0.7 MHz | ff, 1.6 GHz |

The next design step is a trim target that the register block sets for the clock in use, so that the sum is
counted against 0.7 MHz at any clock, a trim range reaching about 0.6 of today's least current, and a smooth
gain in the model. Until then the bandwidth rows and relock, whose longest run at tt (1451 ns) falls at 1.6 GHz
near code 0 where the bandwidth is least, stay in `signoff/pending` with their figures.
