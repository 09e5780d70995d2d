# vcdl: band 3 too fast at ff for 1.6 GHz

The first blocks bench run of the eight-stage line at ff (lvt fixed devices, band loads of 2.9 and 4.6 fF)
made every line row, but the model made no bandwidth, pattern jitter, random jitter or relock figure, since no
band held codes 0 to 63 inside the acceptance thresholds at 1.6 GHz. Band 3 gave 630 ps at the lower threshold
moved inward by the comparators' offsets (0.299 V), short of T + 63/64 TD = 683 ps, and the other bands less.

The fixed share was an lvt copy of an rvt diode, which grows in the cold and so makes the slow end of every
band faster at ff than the ss corner's spread would suggest. A larger fixed share (3 kohm) with loads 17 %
heavier moved band 3 at ff by only 14 ps, while band 0 at vhigh at ss went from 378 to 406 ps. An rvt copy with a 2.67 kohm
resistor, which does not grow in the cold, raised band 3 at ff to 659 ps at the same loads, and band loads of
4.6 and 4.9 fF then gave 705 ps there, with band 2 at 899 ps at ss, under the 937 ps that the blocks bench
reads at 1.6 GHz, and band 3 at vhigh at ss at 575 ps (scratch runs, 1.6 GHz, schematic). The two band loads
are nearly equal, so bands 1 and 2 are nearly alike, since band 2 alone is held by the 1.5-period reading at
ss while band 3 needs both loads.
