# Blocks bench: rows the second line misses

The blocks bench's runs of this state at tt, ss and ff (schematic, the phase-domain model on each run's table)
leave these rows missed or not measured. The figures are in Blocks bench, Results.

| Row | tt | ss | ff |
|---|---|---|---|
| band_overlap, at least 150 ps | 184.06 ps, met | not measured | 209.34 ps, met |
| bandwidth_low, at least 0.5 MHz | 0.4583 MHz | 0.4123 MHz | 0.5916 MHz, met |
| bandwidth_high, at most 1.0 MHz | 1.1939 MHz | 0.8834 MHz, met | 1.2390 MHz |
| relock, at most 1000 ns | 1450.0 ns | 1178.8 ns | 904.0 ns, met |
| relock_fast, at most 500 ns | 1450.0 ns | 1178.8 ns | 904.0 ns |

## Band overlap at ss

Band 3 serves no clock at ss. Its delay at vhigh is 629.2 ps, 4 ps longer than the 1.6 GHz period, so it
cannot hold code 0 at 1.6 GHz, and it is far too slow for 2.0 and 2.4 GHz. The pair of bands 2 and 3 then
serves no clock together, and the overlap is not made. A lighter
load on band 3, or more current at the fast end of the line, would bring band 3 under the period. Neither is
made here.

## Bandwidth

The least bandwidth lies at code 0, the fast end of a band at 1.6 GHz (band 2, trim 0 at tt, band 1, trim 1 at
ss), and the greatest at code 63 (band 0 at 2.4 GHz with trim 3 at tt, band 3 at 2.0 GHz with trim 0 at ff). Within one band and trim the bandwidth
moves by up to 1.5 times between codes (0.81 to 1.19 MHz in band 0 at 2.4 GHz at tt), since the line's gain
does (1.36 ns/V between 0.40 and 0.34 V against 2.0 ns/V between 0.34 and 0.29 V there), and calibration picks
one trim for all codes. With the trim's steps of 1.22 to 1.28 times on top, the spread does not fit in the 2 to 1
window of the two rows. A line whose gain moves less over the codes of a band, or a pump current that follows
the gain, is the fix. Neither is made here.

## Relock

The slowest relock is at code 1, 20 ps late, at 1.6 GHz at tt and ss, where the bandwidth is least, and at
2.0 GHz at ff. At tt and ss it takes longer than the 1000 ns row, and at no corner does it reach the 500 ns
stretch. It follows the bandwidth, and
the same fix would serve it. Before the model read a clock of the table from that clock's sweep alone, relock
was not made at tt and ss at all (the note "model: a null of the next clock's sweep removed points at a clock of
the table").
