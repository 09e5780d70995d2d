# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the strobe's random jitter
is an estimate. We combine impulse sensitivities, measured with small charge kicks in one transient, with
device noise from `.noise` at the bias points that each edge passes through. The procs are in the namespace
`noise` of `scripts/noise.tcl`, for the blocks bench to call at each corner, and they return the jitter by
source and the model's noise parameters. No figure here is a noise simulation of the loop.

## How the estimate is made

The strobe path is run as the loop has it. The bench clock (20 ps edges behind 50 ohm and two inverters)
drives the line, the selector and the divider, the buffer drives the 10 fF strobe and the selector's strobe
input, and the PFD (released) loads ref, fbk and clkd. vctl is held where the loop locks at the clock, and
sel is held high so that the reference passes the TD line, which is the longer of the two reference paths.
The instance lines of the line and the buffer are written from their port lists in the netlist, so a new
port list needs no change here, and a port the decks have no net for stops the run.

The edge's path is found from the netlist by following each transistor from gate to drain and each
subcircuit from its `in` port to its `out` port, from the clock through the line and buffer to the strobe.
The selector's two timed paths (clock input, TD line, mux and output NAND to ref, and strobe input, dummy
mux and NAND to fbk) are listed by name. Each net gets a window, from the crossing of the net that drives
it to its own crossing, both at vdd/2, taken from a 7-cycle run at the fifth clock edge.

For the sources, the same blocks sit at DC with the clock high, so every net is where a rising clock
leaves it. Each net in turn is pulled to vdd/2 through 1 ohm, which puts its driver where its ramp
crosses, and `.noise` gives the one-sided PSD of the held current (white level from 300 MHz up, flicker
coefficient below 110 kHz). The line's and buffer's nets are run a second time with the shared bias nets
(nbias and every net that two or more line stages share) held as well, which leaves the net's own devices.
The pump's source and sink are read the same way at the lock point, with vctl held and the servo's gate
held at its settled value. Since KLU breaks `.noise`, these decks ask for the Sparse solver and their
logs must show it.

For the sensitivities, one kick of 2 ps times the held current (6 aC on a starved stage, 1.2 fC on the strobe)
goes into the middle of each net's window, each in its own clock cycle and followed by a clean cycle. The
shift of the strobe, ref or fbk edge over the charge is the ISF there, and the shift of the next cycle's edge
is kept as well, since a kick on the line moves the next cycle's strobe by up to a quarter of its own shift at
ss. The divider's load repeats every four clock cycles and moves the edges by up to 0.2 ps, and the duty
corrector of the present buffer drifts slowly, so the clean delay of each cycle is a straight line through the
cycles of the same phase just before the first kick and just after the last. Four more clean cycles at the end
check that line. The line's first net, or the net named by `double_node`, is kicked a second time with twice
the charge. Without the kick run, the ISF is taken as 1/I of the held current across the window.

A net of the line inside a run of like stages, where the stage that drives it, the one before and the one
after are instances of one subcircuit, is kicked only if it is in the run's first pair, its last pair or
every fourth pair between. The others take the straight line between the single kicks of the nearest kicked
nets of the same direction on either side, or the nearer one at the run's ends, over their own window and
with their own noise. On the second line at ss the white terms of the falling nets from the fifth to the
nineteenth lay within 4 % of each other, and those of the rising nets from the fourth to the eighteenth within
1 %, while the run's first and last net, both kicked, lay 4 and 5 % outside those. From the kicks of every net, left out and
interpolated, the line's white term moved by 0.09 % and its flicker term by 0.25 %. That leaves 29 kicks of 41 and 54 cycles of 78. The net's
1/I is no stand-in there, since it gave the rising nets a sixth of their kicked term.

| Part | How it is combined |
|---|---|
| White, a net | (ISF² + next-cycle ISF²) integrated over the window, times S/2 |
| Flicker, a net | (∫ISF + ∫next-cycle ISF)² times the own devices' k, as a delay PSD k/f |
| Flicker, shared bias | In phase over the nets of the line, or of the buffer |
| Pump | Charge variance S/2 times the on time a cycle (2p(1−p)TD plus twice the reset delay), over the pump current, on the side with more time noise |
| Line and buffer | Through the loop's high-pass (z−1)/(z−1+a) |
| Selector, clock input, pump | Through the loop's low-pass a/(z−1+a) |

Each figure is integrated from 10 kHz to 800 MHz at the clock (1.6 GHz). The loop's decay a is an input.
The model's keys are `line_white` (line and buffer, rms an edge), `line_flicker` (line and buffer),
`reference` (selector, fbk path and clock input, rms an edge) and `pump_current` (the larger of the
source's and the sink's white PSD). The model's `random_jitter` integrates the same transfers.

## Interface

`noise::estimate SETUP` runs everything and returns a dict with `figures`, `parameters`, `windows`,
`kicks`, `groups`, `floor`, `linearity` and `steps` (milliseconds from the start to the end of each step).
`noise::report RESULT` gives the bench's `name = value` lines.

| Key | Meaning |
|---|---|
| header, netlist | The corner's header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) |
| folder | Run folder, one subfolder a run |
| vdd, vctl, band | Supply and the lock point at the clock |
| decay | The loop's decay a cycle at the clock and code |
| td, reset_delay | TD and the PFD's reset delay, for the pump's on time |
| kick | 1 for the kick run (needed only at ss), 0 for 1/I |
| clock_hz, code, trim | 1.6e9, 32 and 1 unless given |
| initial | Optional `.ic` pairs of node and voltage for the transient decks |
| double_node | The net kicked twice, the line's first net unless given |

The run stops with an error if a doubled kick moves its edge outside 1.6 to 2.5 times the single kick's
shift, if the line through the clean cycles misses the last four by more than 0.2 ps, if a held
net's current flows the wrong way (its driver is not the one a rising clock turns on), or if any run's log
holds an error.

| Figure | Meaning |
|---|---|
| jitter_line_ps, jitter_buffer_ps, jitter_selector_ps, jitter_clock_input_ps, jitter_pump_ps | Each source through its transfer, an estimate |
| jitter_estimate_total_ps | The five in quadrature |
| noise_line_white, noise_line_flicker, noise_reference, noise_pump_current | The model's keys, SI units |
| noise_kick_floor_ps, noise_kick_linearity | Largest miss of the clean line on the last four cycles, and the doubled kick's shift over twice the single one's |

## Results

These come from development runs of `build/noise/try.tcl` at 1.6 GHz, code 32, with a = 0.0024 (the
loop bench's ss phase-step run at 2 GHz, since no model table from the blocks bench exists yet). The headers
are signoff's, vctl was set by hand runs of the timing deck to put fbk on the average reference edge, and
the figures are schematic estimates with estimated wire loads. Most runs use the line and buffer of the last
commit. The last column uses the present circuits, whose buffer needs `initial` with vcorrect at 0.30 V.
From its own operating point vcorrect starts near 0.6 V, and at ss the strobe does not toggle within 16 ns.

| Source | ss, kicks | ss, 1/I | tt, 1/I | ff, 1/I | ss, kicks, present circuits | Budget |
|---|---|---|---|---|---|---|
| Line | 6.41 ps | 5.37 ps | 4.34 ps | 2.85 ps | 6.95 ps | 1.3 ps |
| Buffer | 0.39 ps | 0.15 ps | 0.08 ps | 0.04 ps | 0.55 ps | 0.3 ps |
| Selector | 0.027 ps | 0.027 ps | 0.016 ps | 0.009 ps | 0.026 ps | 0.6 ps |
| Clock input | 0.004 ps | 0.004 ps | 0.002 ps | 0.002 ps | 0.004 ps | 0.4 ps |
| Pump | 0.091 ps | 0.091 ps | 0.099 ps | 0.101 ps | 0.103 ps | 0.5 ps |
| Total | 6.42 ps | 5.37 ps | 4.34 ps | 2.85 ps | 6.97 ps | 1.6 ps |
| Lock point | band 0, 0.340 V | band 0, 0.340 V | band 1, 0.332 V | band 2, 0.360 V | band 1, 0.307 V | |
| Floor, linearity | 0.001 ps, 1.03 | | | | 0.044 ps, 0.88 | |
| CPU time | 150 s | 28 s | 25 s | 19 s | 247 s | about 90 s |

The CPU times are for one core of a machine that ran other work on its other cores at the same time, so
they are high. In the first column the kick run took 114 s of 52 clock cycles, the timing run 15 s and
the `.noise` runs 23 s. The last column's kick run has 58 cycles of about 345 devices.

The model's `random_jitter`, on the development table with its noise keys replaced by these estimates,
gives 6.43 ps from the first column and 6.97 ps from the last, worst at code 63. That table's loop gain is
the development table's at tt, so this only checks that the model takes the figures. The specification's
limit is 2.0 ps.

On the starved stages the kicked ISF is 0.9 to 1.6 times 1/I (2.6 to 2.9 times on the present line's
restoring inverters), and the next cycle carries up to a quarter of that again, which is why the 1/I
figures at ss fall 16 % short. On the last commit's buffer the first inverter's kicked ISF is 2.6 times
1/I, because its input is the line's slow ramp, so the 1/I figures of that buffer at tt and ff are low.

The line sets the figure. Each starved stage carries about 3 µA at these ss lock points and charges its
node for 65 to 140 ps, and the white current noise over that window gives 2 to 3 ps an edge for each
stage. The jitter falls as the charge a stage moves (current times window) grows, so holding the line's
delay with several times the current and capacitance, or with fewer starved stages, is what would bring it
down.

## What the estimate leaves out

- Noise of the bench clock and its source, which is the input's jitter and not the DLL's.
- The PFD, the divider, the modulator, the pump's servo (its gate is held) and the supply.
- The reference path with sel low. Only the longer path through the TD line is kicked and held.
- Noise in a net's driver after the net's crossing and before the next stage has switched, and the change
  of the PSD over the ramp. Each net is held at vdd/2 and its ISF is sampled once, at the window's middle.
- White noise of the shared bias nets, which is added as if each stage's were its own.
- The shift of the second cycle after a kick (about 3 % of the first), and the spectral shape of the
  next-cycle shift. The model takes the line's noise as white an edge.
- MOS capacitors (drain tied to source) in the DC decks. They carry no DC current and their channel noise
  closes inside the device, but from a cold start with the clock high they leave ASAP7's matrix singular.
  The transient decks keep them and start from the DC deck's operating point.
- Flicker of the reference path and of the pump, which has no key in the model. At ss they are
  8.8e-31 s² (clock input), 2.1e-29 s² (selector) and 5.0e-28 s² (pump, as time), below 0.05 ps each.

## Tests

`tclsh tests/noise_test.tcl` ends with `noise: N passed, M failed` and exits non-zero on a failure. It
checks the ISF integrals of a flat and a straight ISF, the jitter of a flat 1/I ISF with a known white PSD,
the flicker integral over 10 kHz to 800 MHz, the line and detector transfers against σ²·2/(2−a) and
σ²·a/(2−a), the sign of a kick's shift on a rising and a falling net, the fit of white and flicker from a
known spectrum, the kick plan, the pattern's clean delays, the pump's worst side and PSD in both orders,
the netlist walk, and missing or garbled tables, spectra, logs and operating points, which must fail.
