# vcdl: the eight-stage line

The line is eight current-starved stages with a 2-bit band switch, as the specification names it. A stage is
two inverters, and each inverter starves only its pull-down. Its output falls as a ramp until the next
inverter switches, and rises at once through its own pmos. A rising clock edge ramps in the first inverter of
every stage and a falling one in the second, so both edges pass eight ramps on the same kind of device and
current, and the stage is non-inverting. The line instantiates its sixteen inverters directly rather than as
eight stage subcircuits, so that every ramp node is a net of the line for the noise estimate's kicks.

## Design

Each inverter takes its current from a tuned share on vctl (48 fins slvt, 40 nm, over 667 ohm) and a fixed
share on vfix (48 fins rvt, 40 nm, over 2.67 kohm). vfix is an rvt diode fed with 1 uA copied from the bias's
nbias, so every current in the line comes from the bias or from vctl. An rvt copy does not grow in the cold as
the second line's lvt copy did, which keeps the slow end of band 3 slow enough at ff
(`vcdl-band-three-ff.md`). A rising vctl speeds the line up. A helper nmos sits between the input switch's
source and vss with its gate on the next inverter's output. Once the next inverter has switched, it grounds
the rest of the ramp, so a node reaches ground soon after the next inverter switches rather than on the
starved current (`vcdl-ramp-tail.md`).

Every inverter carries a 9.4 fF base load and band loads of 4.6 fF (band0) and 4.9 fF (band1), each switched
to vss by a 6-fin nmos from a buffered band bit. The loads are nearly equal, so bands 1 and 2 are nearly
alike. Band 2 alone must stay inside 1.5 periods of 1.6 GHz at the lower inner threshold at ss, where the
blocks bench reads the overlap, while band 3 with both loads must hold T + TD at 1.6 GHz inside that threshold
at ff. The first inverter has small switches (12 and 12 fins), since its gates load the clock net
(`vcdl-input-inverter.md`). The last ramp is ended by the buffer's first inverter, a 48-fin lvt pmos and a
9-fin pull-down, which ends it about where an inverter ends its neighbour's. A 2-fin inverter on the output
gives the last helper its gate.

| Part | Devices |
|---|---|
| 16 inverters | 7 transistors, 2 resistors, 3 capacitors each |
| fixed reference, band drivers, last helper's gate | 14 transistors, 1 resistor, 1 capacitor |
| line | 126 transistors, 33 resistors, 49 capacitors besides the wire loads |
| buffer | 8 transistors |

The second line had 140 transistors, 45 resistors and 61 capacitors.

## What the twenty-stage line taught

The second line (`vcdl-nmos-starved-line.md`) showed that starving only the pull-down keeps the duty without a
corrector, because every shared error moves both edges alike. It also showed the limits that eight stages make
harder. A ramp must end well inside half a period, and the sixteen-inverter draft without a helper lost pulses
at 166 ps a ramp (`vcdl-ramp-memory.md`). At a given delay the duty spread over seeds grows as one over the
square root of the ramp count, so eight ramps an edge spread it by about sqrt(10/8) more at the same fins. The
fixed share's lvt copy of an rvt diode makes the cold corner's slow end faster, and the capacitor loads scale
with cscale, which together spread band 3 at vlow by about 1.4 between ss and ff, so that the eight-stage line
at first held 1.6 GHz in no band at ff.

So the eight-stage line has three times the fins of the second line's devices (1.5 times those of the 32-fin
draft), which brings the duty spread down, and the helper, which lets a ramp run longer before its tail meets
the next edge. Its tuned share is less degenerated, which widens each band to about 3:1 between the tracking
thresholds (2.9:1 for band 0 at tt), because at ss the bands tuned only 1.55:1 between the inner thresholds
and bands 0 and 1 overlapped by too little (`vcdl-overlap-tuning-ratio.md`).

## Results

The figures in the first table come from `signoff sim signoff/ratstrobe.toml blocks` at each corner and
`signoff sim signoff/ratstrobe.toml mismatch` at each corner, on the schematic with estimated wire loads, line
and buffer loaded as in the blocks bench. The runs are `build/blocks-tt`, `build/blocks-ss`, `build/blocks-ff`,
`build/mismatch-tt`, `build/mismatch-ss` and `build/mismatch-ff`, one each.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `span_min_ps` (band 0 at vhigh, 1.6 GHz) | at most 417 | 278.54 | 381.11 | 196.71 |
| `span_max_ps` (1.6 GHz) | at least 775 | 937.37 (band 3) | 898.51 (band 2) | 834.77 (band 2) |
| `band_overlap_ps` | at least 150 | 255.84 | 198.59 | 240.81 |
| duty, 1.6 GHz, codes 0 and 63 (%) | 45 to 55 | not made, 49.55 | 49.88, 49.65 | 49.67, 49.60 |
| duty, 2.4 GHz, codes 0 and 63 (%) | 45 to 55 | 49.99, 49.76 | 49.96, 49.98 | 49.93, 49.68 |
| supply, rise and fall, 1.6 GHz (ps/mV) | | 0.390, 0.394 | 0.337, 0.327 | 0.396, 0.396 |
| supply, rise and fall, 2.4 GHz (ps/mV) | | 0.224, 0.216 | 0.112, 0.087 | 0.264, 0.271 |
| duty over 20 seeds, 1.6 GHz code 63, mean and sigma (%) | | 49.884, 0.805 | 49.880, 0.630 | 49.895, 0.857 |
| duty over 20 seeds, 2.4 GHz code 0, mean and sigma (%) | | 50.171, 0.452 | 50.257, 0.384 | 50.123, 0.683 |
| `duty_mismatch_pct` | at most 5 | 2.533 | 2.011 | 2.676 |
| `jitter_line_ps` (estimate) | | | 1.079 | |
| blocks bench, CPU-s and wall s | | 273.1, 151.3 | 342.5, 240.9 | 351.1, 219.1 |
| mismatch bench, CPU-s | | 288.5 | 274.1 | 367.1 |

The CPU seconds are the bench's user and system time from signoff's command log, with one or two other benches
running on the machine. The duty at tt, 1.6 GHz, code 0 is not made, because its run found no operating point
(`vcdl-operating-point-eight-stage.md`). At ss band 3 at vhigh is 574 ps in the blocks bench's table, under the
1.6 GHz period, so band 3 serves 1.6 GHz and the overlap is made at ss for the first time. The line's part of the random jitter at ss, 1.6 GHz, code 32 is the noise estimate's, not a noise
simulation.

`benches/vcdl.sp` was run once at ss and once at ff on the final line outside signoff (one ngspice run of the
bench with the corner's header). It follows a clock edge through every node and asks each node to come within a
tenth of its rail inside half a period of its driver's crossing. At the slow end of a band and the fastest
clock that the band serves, the line does not meet that, so the target that every ramp ends inside half a
period at the slow end of each band that serves a clock is not met.

| Corner | Band at vlow, clock | Result |
|---|---|---|
| ss | band 2, 2.0 GHz | no strobe edge from the operating point (a scratch run of the point shows the strobe stuck) |
| ss | band 1, 2.0 GHz | passes, 1078 ps, duty 39.4 % |
| ss | band 3, 1.6 GHz | passes, 1328 ps, duty 43.4 % |
| ff | band 3, 2.4 GHz | edge lost |

The other points it flags (bands 1 and 2 at 2.4 GHz and band 3 at 2.0 GHz at ss) are at clocks those bands do
not serve. The blocks bench reads none of these points, since they lie beyond 1.5 periods, and no lock point
is near them. A likely cause at ss, band 2, is the first edge from the operating point
(`vcdl-first-edge-band-loads.md`): band 2 leaves the 4.6 fF load of band0 floating, the first ramp then
carries it and is too slow for half a period at 2.0 GHz, and a pulse that dies leaves the floating node
uncharged for the next. This was not traced further.

The model's figures on these tables moved as well. The bandwidth is 0.496 to 1.286 MHz at tt, 0.452 to
0.940 MHz at ss and 0.951 to 1.609 MHz at ff, and relock is not made at any corner (no relock within 4000 ns at
1.6 GHz, 20 ps late), against 1450, 1179 and 904 ns on the second line. The cause was not traced. The line's
gain at the 1.6 GHz lock points is about 1.2 to 2 times the second line's, which raises both the bandwidth
there and any static offset in ps that comes from a fixed charge a cycle.

The line's gain at each band's lock points, codes 0 and 63, in ns/V, is the slope of the blocks bench's line
table between the two levels around each target, read from the model parameter file of the same runs. It
is coarse, since the levels are about 30 to 60 mV apart. Only bands that serve the clock are listed.

| Corner, band | 1.6 GHz | 2.0 GHz | 2.4 GHz |
|---|---|---|---|
| tt, 0 | 5.3, 5.3 | 3.0, 3.0 | 1.6, 2.5 |
| tt, 1 | 3.8, 3.8 | 2.0, 3.2 | 1.2, 2.0 |
| tt, 2 | 3.9, 3.9 | 2.1, 3.2 | 1.2, 2.1 |
| tt, 3 | 2.5, 4.6 | 1.4, 2.5 | 0.8, 1.4 |
| ss, 0 | 2.8, 3.9 | 1.7, 2.8 | 1.0, 1.7 |
| ss, 1 | 2.2, 3.6 | 0.8, 2.2 | |
| ss, 2 | 2.2, 3.7 | 0.8, 2.2 | |
| ss, 3 | 1.6, 2.7 | | |
| ff, 0 | 5.0, 5.0 | 5.0, 5.0 | 2.6, 2.6 |
| ff, 1 | 6.1, 6.1 | 3.1, 3.1 | 3.1, 3.1 |
| ff, 2 | 6.2, 6.2 | 3.2, 3.2 | 3.2, 3.2 |
| ff, 3 | 3.7, 3.7 | 3.7, 3.7 | 1.9, 1.9 |

At 2.4 GHz the gain is 0.8 to 3.2 ns/V, near the second line's 0.6 to 2.4 ns/V. At 1.6 GHz, and at 2.0 GHz
in band 0 at ff, the lock points sit in the lower part of a band, where the tuned share is nearly off and the
delay rises steeply, and the gain reaches 5 to 6.2 ns/V, above the 1.3 to 2.8 ns/V that the pump's trim range
was sized around. A larger fixed share flattens that end only a little (3.2 to 3.1 ns/V at tt, band 1, for a
third more fixed current in scratch runs), and more degeneration on the tuned share narrows the bands that the
overlap at ss needs, so the gain at 1.6 GHz is left open.

## Attempts on the way

| Line | Change | Figure | Result |
|---|---|---|---|
| 32-fin draft, no helper, 2 kohm tuned share | first sizing | overlap of bands 0 and 1 at ss 116 ps, band 3 at vlow 1058 ps at tt at 46.7 % duty | overlap missed, pulses shrinking |
| 32-fin draft, no helper, 1 kohm tuned share | rvt pmos | band 3 at vlow at tt 1126 ps at 44.3 % | pulses still shrinking |
| 32-fin draft, no helper, 1 kohm tuned share | rvt fixed device | band 3 at vlow 1274 and 922 ps at ss and ff | spread 1.38, too long at ss |
| 32-fin draft, 1 kohm, helper | helper and less degeneration | overlaps 236 ps at ss, band 3 at vlow passing | kept |
| 32-fin draft | duty over 20 seeds at ff, 2.4 GHz, band 0, vctl 0.30 V held (`benches/vcdl_mismatch.tcl`) | mean 49.12 %, sigma 1.34, 3 seeds without a starting point | too close to 5 points |
| 48-fin draft | the same bench | mean 49.58 %, sigma 1.05, 12 seeds without a starting point | fins kept |
| 48-fin draft, lvt fixed share | blocks bench at ff | no band holds codes 0 to 63 at 1.6 GHz inside the acceptance thresholds | rvt fixed share, heavier band 3 |

The first four rows come from scratch runs of the line and buffer, one run a point, at 1.6 GHz (schematic),
the first with a clock from two small inverters and the others with the blocks bench's clock. The block-level mismatch bench holds vctl, so a seed's delay moves, and its
decks often found no starting point with offsets at ff, so its sigma rests on 17 and 8 seeds. The mismatch
bench proper, which brings each seed to its delay, gives the figure in the table above.
