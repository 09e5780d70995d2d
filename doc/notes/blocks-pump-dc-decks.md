# Blocks and loop benches: the pump's DC decks at sixteen trims

The pump's DC table has a copy of bias and pump for every band, trim and switch state. At sixteen trims one
deck of all 195 copies took 10 minutes at tt and stopped at the last control point, and four decks of a band
took 137 CPU-s at tt, which the bench's budget of about 300 CPU-s a corner could not carry. The trim legs copy
whatever current the band legs set, so the bench now runs band 0 at every trim and the other bands at trim 9,
and composes the rest of the table (`scripts/blocks_measure.tcl`, `blocks::composed_currents`). That took
45 CPU-s at tt. Band 0's steps (1.0758 to 1.0985) lay within 1e-4 of those over every band from the four
decks.

At ff the copies find no operating point, and the deck of one pump, swept setting by setting, runs instead.
Swept from the bottom up with each setting started from the last one's solution, band 0 at trim 4 in the loop
bench found a settled point with 60 µA into vctl at 0.25 V, and the bench stopped on a dn current of the wrong
sign. A reset before each setting mended it, but with the balance servo left open the reset's operating points
at ff ran for over 12 minutes, past the blocks bench's limit, so the planted fault would have timed out there.
Swept from the top down without a reset, the fault's deck took 53 s, but the deck without the fault then lost
its way at trim 7, and in one bench run the fault's deck ran for over 7 minutes in gmin stepping. With source
stepping alone when Newton fails, the same deck took 41 s with the fault and 41 s without it at ff, and 23 to
31 s at tt and ss with and without the fault, every point made and within 1e-4 of the copies' currents at tt
(decks of the bench run alone). The copies of band 0's trims with the fault at ff ran for over 7 minutes in
one bench run. The blocks bench therefore runs the deck of one pump with source stepping alone first, then
the one with a reset each setting, then the copies, and the loop bench, which the faults do not rerun, runs
the one with resets. The other bands' three settings run as the deck of one pump first, 12.7 s at ff, where
their copies took about 200 s to find no operating point.
