# Strobe duty, jitter and range: an nmos-starved line, second attempt

The restoring line with a duty corrector (see `vcdl-duty-restoring-attempt.md`) held the duty without
mismatch but not over the seeds, and its slow bands still lost pulses. This attempt drops the corrector and
makes the line itself keep the pulse width, with about ten times the current a stage for the jitter.

## Design

Each stage starves only its pull-down. Its output falls as a ramp until the next stage's pmos wins against
that stage's own starved pull-down, about 0.4 V below vdd, and rises at once through its own pmos. A rising
clock edge so ramps in the odd stages and a falling one in the even stages, and both edges pass the same kind
of device on the same current. A shared error, such as the fixed current, the threshold of the ramps' end or
the ratio of pmos to nmos, moves both edges alike and leaves the duty. Only the stages' own offsets spread it,
and twenty loaded stages average them. The first and last stages carry no load, so that the ramp ended by the
buffer, which is not a line stage, is a short one, matched by the short first ramp on the other edge.

A stage's current is a tuned share from vctl on a 16-fin slvt device over 4 kohm and a fixed share of about
15 uA on a 16-fin lvt device over 7 kohm, copied from an rvt diode fed with 1 uA from the bias's nbias. The
resistors make the current follow vctl about linearly and lower the effect of an offset. The lvt copy of an
rvt diode grows in the cold, which offsets the deeper ramps there. Nothing in the line is biased from the
supply. The loads are capacitors, the band loads switched to vss by 2-fin nmos (`vcdl-mos-loads.md`).

The line's ports gain `nbias`, and `circuits/dll.sp`, the stand-in in `behavioural/vcdl.sp` and the loop
bench's line sweep (which now carries the bias) follow.

| Part | Devices |
|---|---|
| 20 loaded stages | 6 transistors, 2 resistors, 3 capacitors each |
| 2 end stages | 4 transistors, 2 resistors each |
| fixed reference and band drivers | 12 transistors, 1 resistor, 1 capacitor |
| buffer | 8 transistors |
| line and buffer | 148 transistors, 45 resistors, 61 capacitors besides the wire loads |

## Results

All figures are from the schematic with estimated wire loads. Span, overlap and carrying come from
`benches/vcdl.sp` at each corner. Duty, power, supply and K come from development runs of a scratch deck with
the same clock chain, bias, buffer and strobe load, at the vctl of codes 0 and 63 in the band that first
holds both codes with a tenth of the range to spare. That vctl was interpolated from a sweep of six vctl
levels a band at 1.6 GHz, and the runs at it gave delays within 2 ps of the targets. The supply figures
are the slopes between runs with the line and buffer supply 10 mV above and below vdd, vctl held. Duty over
seeds comes from `benches/vcdl_mismatch.tcl`, twenty seeds each, at the same vctl.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 at vhigh, band 3 at vlow | 304.6, 1064.2 ps | 388.4, 1150.0 ps | 230.2, 883.2 ps |
| Overlaps, bands 0-1, 1-2, 2-3 | 310.9, 389.1, 455.4 ps | 222.9, 309.1, 361.7 ps | 341.0, 397.7, 453.6 ps |
| Edges lost, 4 bands at both thresholds at 1.6, 2.0 and 2.4 GHz | none | none | none |
| Serving band at 1.6 and 2.4 GHz | 1, 0 | 1, 0 | 2, 0 |
| Duty, 1.6 GHz codes 0 and 63 | 50.02, 50.08 % | 49.68, 49.81 % | 50.11, 50.16 % |
| Duty, 2.4 GHz codes 0 and 63 | 49.71, 49.74 % | 49.02, 49.14 % | 49.89, 49.92 % |
| Duty over seeds, 1.6 GHz code 63 | | mean 49.91 %, sigma 1.24, error 3.80 | |
| Duty over seeds, 2.4 GHz code 63 | | mean 49.20 %, sigma 1.14, error 4.23 | mean 49.98 %, sigma 1.62, error 4.87 |
| Supply, rise and fall, 1.6 GHz code 63 | +0.43, +0.45 ps/mV | +0.39, +0.38 ps/mV | +0.46, +0.50 ps/mV |
| Supply, rise and fall, 2.4 GHz code 63 | +0.33, +0.33 ps/mV | +0.27, +0.24 ps/mV | +0.39, +0.41 ps/mV |
| Power, line and buffer, 2 GHz codes 0 and 63 | 135, 140 uW | | |

The random jitter is an estimate from one loaded stage's `.noise` at the lock bias at ss, 1.6 GHz, band 1,
vctl 0.305 V (code 32, about 683 ps), with its output held 0.2 V below vdd and its input high. The stage
carries 33.7 uA there, with a white current noise of about 4.0e-24 A²/Hz with the fixed gate held. Ten ramps
an edge, each taken as a tenth of the whole delay (68 ps, which overstates them since the buffer and the
short edges are in it), give 1.1 ps rms from white noise, and the flicker between 10 kHz and 800 MHz adds
under 0.01 ps. The fixed gate's noise, which every stage shares, is 208 uV rms between 10 kHz and 800 MHz
and moves the whole line by 0.35 ps through the fixed devices' 84 uS (with their resistors). In all about
1.2 ps against the line's 1.3 ps. The estimate leaves out the pmos that ends each ramp, the two end stages,
the buffer (0.3 ps in the budget) and vctl's own noise, and it was not made with the charge kicks of the
noise estimate (`doc/noise.md`), whose procs need the loop's decks.

The line's gain K at codes 0 and 63, in ns/V, for every band that holds both codes at a clock, is the slope
between the two neighbouring levels of the six-level sweep, so it is coarse.

| Corner, band | 1.6 GHz | 2.0 GHz | 2.4 GHz |
|---|---|---|---|
| tt, 0 | | 2.1, 2.7 | 1.6, 2.1 |
| tt, 1 | 2.6, 3.3 | 1.9, 1.9 | 1.3, 1.9 |
| tt, 2 | 2.2, 3.0 | 1.5, 2.2 | 0.9, 1.5 |
| tt, 3 | 1.7, 2.5 | 1.1, 1.7 | |
| ss, 0 | | 1.4, 1.8 | 0.6, 1.4 |
| ss, 1 | 1.8, 2.3 | 0.8, 1.8 | |
| ss, 2 | 1.5, 2.1 | | |
| ff, 0 | | 2.9, 2.9 | 2.1, 2.1 |
| ff, 1 | 3.3, 3.3 | 2.4, 2.4 | 1.7, 2.4 |
| ff, 2 | 2.7, 3.7 | 1.9, 2.7 | 1.3, 1.9 |
| ff, 3 | 3.0, 3.0 | 2.2, 2.2 | 1.4, 1.4 |

## What is open

The gain falls to 0.6 ns/V near the fast end of a band (ss, 2.4 GHz, code 0), under the 2 to 6 ns/V
that the first pump suited. The pump's current was raised by 1.4 and its band legs turned round, so that
the slower bands get the larger current, but a gain that varies 2.3 to 1 within one band at ss still spreads
the loop's bandwidth by as much. At the slow end of bands 1 to 3 at 2.4 GHz, where the loop does not lock since band 0 holds every code there, the
duty falls to 40 to 46 %, because a node has not reached ground when its next edge comes. The edges stay
full swing. The duty over seeds at ff, 2.4 GHz leaves 0.13 point of the 5 points, so the next step on it is
more fins on the starved devices. The supply sensitivity is +0.24 to +0.50 ps/mV, against +0.88 to
+1.20 ps/mV for the restoring attempt at 1.6 GHz, code 63. What sets it was not traced.

The eight-stage line that replaced it is in `vcdl-eight-stage-line.md`.
