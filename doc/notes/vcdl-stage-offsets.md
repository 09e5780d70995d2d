# vcdl: duty under mismatch from the starved devices

In the nmos-starved line each stage's ramp belongs to one edge of the clock, so an offset on a stage's
starved devices or on the pmos that ends its neighbour's ramp moves one edge of the strobe and not the
other. Twenty stages average these moves, but only as the square root.

A first sizing had 8-fin tuned and fixed devices with 2 kohm source resistors, whose drop (20 to 35 mV at
vlow) did little against offsets near threshold. Nine seeds at ss, 1.6 GHz, band 3 at vlow gave a sigma of
2.0 points. With 16-fin devices, 3 and 4 kohm, and 16-fin pmos, twenty seeds at ss, 1.6 GHz, code 63 gave a
mean of 50.09 % and a sigma of 1.37 (error 4.19 points), but twenty seeds at ff, 2.4 GHz, code 63 gave a
sigma of 1.82 (error 5.61), since that point sits near vlow in the cold, where the devices are closest to
threshold. The resistors are now 4 kohm (tuned) and 7 kohm (fixed), which lowers the current's
sensitivity to an offset by about a fifth, and the same seeds at ff gave a sigma of 1.47 (error 4.40).
With the loads then retuned for the span, the errors are 3.80 at ss, 1.6 GHz, 4.23 at ss, 2.4 GHz and 4.87
at ff, 2.4 GHz, all at code 63 (see the line's note). The nine-seed figure comes from a scratch driver, the
others from `benches/vcdl_mismatch.tcl` (schematic, vctl held at the code's level without mismatch).
