# vcdl: the slow bands pass no edge at the lower acceptance threshold

The blocks bench at tt (`build/final_tt`) runs the line at five vctl levels at 1.6, 2.0 and 2.4 GHz. At the
lower acceptance threshold moved inward by the comparators' offsets (0.283 V), band 2 and band 3 pass no edge
at any of the three clocks, and band 0 and band 1 pass none at 2.4 GHz. At 1.6 GHz band 1 reaches 783 ps there
and band 2 already 742 ps at the middle level (0.373 V). The line carries at most about 1.5 periods
(`vcdl-clock-limit.md`), and the slow bands' delay near vlow is far beyond that at every clock. Bands 2 and 3
therefore never both pass the acceptance thresholds at a clock they serve, and `band_overlap_ps` is not made.

The fix belongs to the line, whose redesign is under way. The bench reads the overlap at the inner
thresholds themselves, so a line that passes edges there gives the figure without a change to the bench.

On the second line the blocks bench gives the overlap at tt (184.06 ps, bands 0 and 1 at 2.0 GHz) and at ff
(209.34 ps). At ss band 3 serves no clock, since its delay at vhigh is longer than the 1.6 GHz period, and the
overlap is not made (the note "Blocks bench: rows the second line misses").
