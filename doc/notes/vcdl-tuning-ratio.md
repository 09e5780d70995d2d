# vcdl: tuning ratio set by vctl alone

The first line starved each stage with one vctl-driven device and nothing else. On the scratch sweep bench at tt, 2 GHz, the delay changed by far more than 2:1 between vctl = 0.5 V and 0.3 V, and at 0.25 V the starved current was so small that the clock no longer reached the output. A device's current falls steeply below about 0.3 V of gate drive, so vctl alone cannot give a band of about 2:1 across the tracking range.

A fixed current now flows beside the vctl device in each stage. A first try put the fixed device's gate on vdd, which made it carry most of the current and left only 1.4 to 1.6:1 per band on the same bench. The fixed devices now take their gate from a small diode reference inside the line, and the replica carries the same fixed share, so the pmos side follows. A reference giving half the current held each band to about 2.35:1 at tt, which left 125 ps of overlap at ff (see the band overlap note). The reference now gives 0.4 of its current and the bands tune 2.6 to 2.9:1 at tt on the line bench.
