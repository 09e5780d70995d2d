# Blocks bench: seeds that lost their way at a comparator's flip

With the four-bit pump the blocks bench stopped at tt on seed 2, and seeds 5 and 20 needed their fallback
decks. Each seed deck sweeps vctl across both comparators' thresholds in one DC sweep. At the flip of the
`below` comparator, Newton from the point before found no solution, and gmin stepping, source stepping and
ngspice's transient operating point all failed from that state (trouble at the bias's core node). An
operating point at the same vctl on its own was found at once, so the circuit has its solution there. The
pump's new trim devices come before the comparators in the netlist, so every comparator device drew another
offset for the same seed, and other seeds met the flip at a bad point.

The fix is in the bench. The sweep runs from the top down, which meets each flip from the other side, and a
seed that still fails runs from the bottom up, then each way with source stepping alone. All twenty seeds
passed from the top down at tt in 3.1 to 6.2 s each, seed 10 in 23.4 s (decks of the bench run alone). A seed
that fails every deck leaves the pump's ratio and the INL unmade and the comparators' offsets are taken over
the other seeds, with their count printed as `comparator_offset_seeds`, since with the balance servo left open
(the planted fault) seed 11 found no solution at tt in any of them.
