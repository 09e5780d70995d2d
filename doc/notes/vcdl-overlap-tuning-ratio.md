# vcdl: band overlap at ss with a heavily degenerated tuned share

The eight-stage line first kept the second line's tuned share, a 2 kohm source resistor on twice the fins.
Its bands then tuned 1.81:1 at tt but only 1.55:1 at ss between the acceptance thresholds moved inward by the
comparators' offsets. Bands 0 and 1 overlapped by 116 ps at ss (scratch run at 1.6 GHz, schematic), short of
the 150 ps every corner needs, and no split of the two band loads gives both that overlap and 800 ps for band 3
at vlow at ff, since the binary loads fix band 3 as the sum of the other two steps.

Less degeneration widens every band. With 1 kohm (667 ohm on the final 48 fins) the ss ratio was 1.69:1 in
the same scratch runs, and the band loads were then set so that band 2 stays inside 1.5 periods of 1.6 GHz at
the lower threshold at ss, where the blocks bench still reads it. The final line overlaps by 198.59 ps at ss
(blocks bench, `build/blocks-ss`). The price is a steeper delay near vlow, so the line's gain at the slow end
of a band, where the 1.6 GHz lock points sit, is higher than the second line's.
