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
the second line's lvt copy did, which keeps the slow end of band 3 slow enough at ff (`vcdl-band-three-ff.md`). A rising vctl speeds the line up. A
helper nmos sits between the input switch's source and vss with its gate on the next inverter's output. Once
the next inverter has switched, it grounds the rest of the ramp, so a node is back at ground long before its
input turns even at the slow end of band 3 (`vcdl-ramp-tail.md`).

Every inverter carries a 9.4 fF base load and band loads of 4.6 fF (band0) and 4.9 fF (band1), each switched
to vss by a 6-fin nmos from a buffered band bit. The loads are nearly equal, so bands 1 and 2 are nearly alike.
Band 2 alone must stay inside 1.5 periods of 1.6 GHz at the lower inner threshold at ss, where the blocks bench
reads the overlap, while band 3 with both loads must hold T + TD at 1.6 GHz inside that threshold at ff. The first inverter has small switches (12 and 12 fins),
since its gates load the clock net (`vcdl-input-inverter.md`). The last ramp is ended by the buffer's first
inverter, a 48-fin lvt pmos and a 9-fin pull-down, which ends it about where an inverter ends its neighbour's.
A 2-fin inverter on the output gives the last helper its gate.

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
at 166 ps a ramp (`vcdl-ramp-memory.md`). The duty spread over seeds grows as the square root of the ramp
length over the ramp count, so eight ramps an edge spread it by about sqrt(10/8) more at the same fins.
The fixed share's lvt copy of an rvt diode makes the cold corner's slow end faster, and the capacitor loads
scale with cscale, which together spread band 3 at vlow by about 1.4 between ss and ff, so that the eight-stage
line at first held 1.6 GHz in no band at ff.

So the eight-stage line has three times the fins of the second line's devices (1.5 times those of the 32-fin
draft), which brings the duty spread down, and the helper, which lets each ramp run to nearly half a period.
Its tuned share is less degenerated, which widens each band to about 2.8:1 between the tracking thresholds,
because at ss the bands tuned only 1.55:1 between the inner thresholds and bands 0 and 1 overlapped by too
little (`vcdl-overlap-tuning-ratio.md`).

## Results

The figures in the first table come from `signoff sim signoff/ratstrobe.toml blocks` at each corner and
`signoff sim signoff/ratstrobe.toml mismatch --corner ff`, on the schematic with estimated wire loads, line and
buffer loaded as in the blocks bench. The runs are `build/blocks-tt`, `build/blocks-ss`, `build/blocks-ff` and
`build/mismatch-ff`. The mismatch bench was run at ff alone.

RESULTS_TABLE

The line's gain at each band's lock points, codes 0 and 63, in ns/V, is the slope of the blocks bench's line
table between the two levels around each target, read from the model parameter file of the same runs. It
is coarse, since the levels are about 30 to 60 mV apart. Only bands that serve the clock are listed.

GAIN_TABLE

## Attempts on the way

| Line | Change | Figure | Result |
|---|---|---|---|
| 32-fin draft, no helper, 2 kohm tuned share | first sizing | overlap of bands 0 and 1 at ss 116 ps, band 3 at vlow 1058 ps at tt at 46.7 % duty | overlap missed, pulses shrinking |
| same | rvt pmos | band 3 at vlow at tt 1126 ps at 44.3 % | pulses still shrinking |
| same | rvt fixed device | band 3 at vlow 1274 and 922 ps at ss and ff | spread 1.38, too long at ss |
| 32-fin draft, 1 kohm, helper | helper and less degeneration | overlaps 236 ps at ss, band 3 at vlow passing | kept |
| 32-fin draft | duty over 20 seeds at ff, 2.4 GHz, band 0, vctl 0.30 V held (`benches/vcdl_mismatch.tcl`) | mean 49.12 %, sigma 1.34, 3 seeds without a starting point | too close to 5 points |
| 48-fin draft | the same bench | mean 49.58 %, sigma 1.05, 12 seeds without a starting point | fins kept |
| 48-fin draft, lvt fixed share | blocks bench at ff | no band holds codes 0 to 63 at 1.6 GHz inside the acceptance thresholds | rvt fixed share, heavier band 3 |

All but the last two rows come from scratch runs of the line and buffer with the blocks bench's clock, one
run a point, at 1.6 GHz (schematic). The block-level mismatch bench holds vctl, so a seed's delay moves, and its
decks often found no starting point with offsets at ff, so its sigma rests on 17 and 8 seeds. The mismatch
bench proper, which brings each seed to its delay, gives the figure in the table above.
