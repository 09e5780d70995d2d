# Phase-domain loop model

The model steps the DLL one clock cycle at a time. Within a cycle it places the reference edge and the
strobe's edge in time, runs them through a three-state detector in the order they arrive, integrates
the pump's current over the detector's pulses, and moves vctl by that charge over the loop capacitor.
The line then gives the next strobe edge from the new vctl. Everything rests on one parameter table a
corner, written by a bench in SI units. The package is `model/ratstrobe_model`, and it is imported with
`model/` on the path (`PYTHONPATH=model` from the project's top).

## Equations

Time in a cycle runs from the clock edge at 0 to the next at T = 1/Fclk.

| Part | Model |
|---|---|
| Reference | The edge is at sel·TD, plus shift_to_delayed or shift_to_clock on the first edge after sel changes, plus reference jitter. sel is the logic's output retimed on the fall of clkd, so a new sel reaches the edge of the next clock cycle. |
| Line | The strobe of this clock is at D(band, vctl, Fclk), linear in vctl between table points and linear in Fclk between sweeps, plus the line's white and flicker noise. A segment with a null end gives no edge. Beyond the table's vctl range the delay holds its end value. |
| Detector | An edge in the idle state opens its pulse. The other input's edge then opens its own pulse, and both end reset_delay later. Edges that arrive during the reset are lost. Edges pair in arrival order, so a feedback edge later than the next reference pairs with that one. A pulse delivers no current for its first dead_zone. |
| Release | With pfd_reset high the detector ignores every edge. After pfd_reset falls it counts edges from the next rise of clkd, at TD + release_delay. |
| Pump | Q = I_up(vctl)·t_up − I_dn(vctl)·t_dn + injection at each reset, with the currents of the present band and trim. With pump_enable low Q = 0. |
| Capacitor | vctl ← vctl + (Q − leakage·T)/C, held within 0 and vdd. With preset high vctl then relaxes toward vfast by exp(−T/τ). |
| Modulator | Bit-exact with the RTL modulator, widths, saturation, overflow and clearing included. One step a clk4 edge, every fourth clock cycle. |

Near lock the charge a cycle changes by (I_up(1−p) + I_dn·p) for each second of strobe delay, with p =
code/64, so the phase error shrinks by a = Icp·K/C a cycle, where K is the line's gain in s/V. The
bandwidth is a·Fclk/2π, and the lock point is T + p·TD. A relative up/down error ε moves the lock point
by ε(p(1−p)TD + reset_delay)/(1 + ε(1−p)), which is the pump's share of the INL.

Each cycle is handled over a window from a small guard before its clock edge to the same guard before
the next one, so that a reference edge moved early by a select shift or by jitter is still handled
after every feedback edge before it. Pump charge is counted over the window even for a pulse that is
still open, so a line that loses its edges still drives vctl up.

## Parameter table

A missing key, an unknown key, a key of the wrong type or a table that breaks the rules below fails with
`ParameterError` naming the key. `comment` may stand beside any key and is ignored.

| Key | Unit | Meaning |
|---|---|---|
| corner | | Corner name, as in the limits |
| source | | The run that made the table, and what in it is assumed |
| vdd | V | Supply |
| td | s | TD at the mux inputs |
| capacitance | F | Loop capacitor, with cscale |
| leakage | A | Current out of vctl with the pump open (standby droop) |
| vfast | V | Preset voltage |
| preset_time_constant | s | Time constant of the preset switch and buffer |
| thresholds.vhigh, vlow | V | Tracking thresholds |
| thresholds.vhigh_in, vlow_in | V | Acceptance thresholds, used with search high. Must order as vlow < vlow_in < vhigh_in < vhigh < vdd |
| comparator_offset.above, below | V | Trip point of each comparator minus its threshold |
| line | | List of sweeps, one a clock |
| line[].clock_hz | Hz | Clock of the sweep |
| line[].vctl | V | Control points, rising |
| line[].delay | s | Four lists, one a band, clock to strobe at each point. null where the line cannot pass this clock. Must fall as vctl rises. A band with fewer than two points serves no code at that clock, and each sweep needs one band with two |
| pump.vctl | V | Control points, rising |
| pump.up, pump.down | A | Source and sink current at each point, keyed "band,trim" for all 64 pairs, bands 0 to 3 and trims 0 to 15 |
| pump_ratio_3sigma | | The code-dependent part of the pump's error in the lock pattern at the least current, as the relative up/down error e of the formula above: the worse over the two ends of the control range of \|mean\| + 3 sigma over the blocks bench's seeds of the e that gives each seed's lock errors at codes 0, 32 and 63 their bow. The fixed charge a cycle, which moves every code alike, is kept out of it. null where there is none |
| pfd.reset_delay | s | Reset delay, the minimum pulse on up and down |
| pfd.dead_zone | s | Start of each pulse that delivers no current |
| pfd.release_delay | s | Time from the rise of clkd at the mux output to the detector leaving reset |
| injection | C | Charge into vctl at each reset of the detector, negative when drawn out |
| selector.shift_to_delayed | s | Shift of the first reference edge after sel rises |
| selector.shift_to_clock | s | Shift of the first reference edge after sel falls |
| selector.sampler_offset | s | Early sampler's threshold minus T + TD/2 |
| noise.line_white | s | White jitter of the strobe path, rms an edge |
| noise.line_flicker | s² | k of the strobe path's one-sided delay PSD k/f |
| noise.pump_current | A²/Hz | One-sided PSD of the pump current while it drives vctl |
| noise.reference | s | White jitter of the reference edge at the detector, rms an edge |

The line needs every clock the model runs at to lie within its sweeps, except that a table of one sweep
serves every clock. Flicker is made by eighteen first-order sections from 1 kHz up, three a decade.

`tests/cases/model_typical.json` is a development table, written with `tests/cases/model_linear.json`
and `tests/cases/model_garbled.json` by `model/make_cases.py`. Its `source` lists the first loop's
figures it is built from and what it assumes. It is not a bench's table, and no figure from it is a
sign-off figure. Its pump gives the first loop's trim-1 current at trim 9 and every other trim that current times
its nominal current over trim 9's, (10 + t mod 4)/10 × (1, 40/28, 2, 40/14)[t div 4] of trim 0's.

## Interface

```
from ratstrobe_model import Parameters, ParameterError, Loop
parameters = Parameters.load(path)
loop = Loop(parameters, clock_hz=2.0e9, seed=1)
above, below, early = loop.clock4(sel, pump_enable, preset, search, band, trim, pfd_reset)
```

A new loop has vctl at vfast, the detector held in reset, band 0 and trim 9. Each `clock4` call is one
modulator cycle, four clock cycles with the logic's outputs held. Noise is drawn from the seed, and
`Loop(..., noise=False)` leaves it out.

| Input | Meaning |
|---|---|
| sel | Reference select, retimed on the fall of clkd |
| pump_enable | Pump switches closed |
| preset | vctl driven toward vfast |
| search | Comparators on the acceptance thresholds |
| band, trim | 0 to 3 and 0 to 15 |
| pfd_reset | Detector held in reset, released on the next rise of clkd after it falls |

| Output or property | Meaning |
|---|---|
| above | vctl above vhigh_in (search) or vhigh, plus its offset, after the four cycles |
| below | vctl below vlow_in (search) or vlow, plus its offset |
| early | Strobe delay below T + TD/2 + sampler_offset |
| loop.vctl | Control voltage, settable |
| loop.delay | Noiseless clock-to-strobe delay at the present vctl and band, NaN where no edge passes |
| loop.clock_hz | Clock, settable between calls |
| loop.pfd_in_reset | Detector held or waiting for its release |
| loop.placement_error(code) | loop.delay − (T + code/64·TD) |

## Figures

Each command is `python -m ratstrobe_model COMMAND TABLE`, prints `name = number` lines, and exits with
2 on a bad table and 1 when a figure cannot be made, naming the reason. Band and trim are what
calibration would pick. The band is the fastest whose lock points for codes 0 and 63 lie inside the
acceptance thresholds. The trim follows the logic's trim step. From lock at code 63 and trim 9, the model
steps the code to 0 and back to 63, counts the clk4 cycles from each step to the crossing of early (the
strobe against clk + TD/2 + the sampler's offset) plus two synchroniser cycles, and picks as its trim the
count of the logic's fifteen bounds, 75 to 256 cycles, at or below the sum. The bounds are the logic's own
integers (Logic, Calibration). A step with no crossing within 2048 cycles is a failed
calibration, and the figures that need it are not made, except the INL (below).

| Command | Figure | How |
|---|---|---|
| decay | decay_per_cycle | From lock at `--code` (32), the strobe set `--error` (20 ps) late, pump closed, `--cycles` (200) of placement error fitted by a straight line through log\|error\| as the loop bench fits its pair's half-difference. Also prints Icp·K/C. `--clock`, `--band`, `--trim` choose the point, and a band given without a trim takes the trim calibration picks in it |
| bandwidth | bandwidth_min_mhz, bandwidth_max_mhz | a·Fclk/2π from the tables at the lock points of codes 0, 32 and 63, at 1.6, 2.0 and 2.4 GHz, in every band that calibration would accept, each with its own trim. Every row is printed |
| inl | inl_ps | Codes 0 to 63 in order at 2 GHz, each settled for 6000 cycles and averaged over 8192, end-point INL. With pump_ratio_3sigma it repeats with up multiplied and divided by 1 + that ratio and gives the worst. Where the trim step fails it runs at the accepted band and the start trim, trim 9, where the logic leaves them, and says so on stderr |
| pattern_jitter | pattern_jitter_ps | rms of the noiseless strobe delay over the same 8192 cycles, worst code, 1.6 GHz |
| random_jitter | random_jitter_ps | Estimate from the noise parameters through the loop's transfer, 10 kHz to 800 MHz at 1.6 GHz, worst of codes 0, 32 and 63. It is not a noise simulation and says so on stderr |
| relock | relock_ns | From lock with the strobe 20 ps early or late, at codes 0 to 63 and each of the three clocks, the time after standby exit from which the mean of the last 32 placement errors stays within 2 ps of T + code/64·TD for the rest of a 4 µs run, at least 0.5 µs. Worst case |
| figures | all of the above but decay | For the blocks bench. A figure that cannot be made is named on stderr and the rest are still made, and the command then exits with 1 |

## Tests

`.venv/bin/python -m unittest discover -s tests/model -t .` from the project's top runs them and ends with
`model: N passed, M failed`. A skipped test counts as failed. The modulator and trim-step tests need
`iverilog` and `vvp` and write their files in `build/model/`.

| Test | Checks |
|---|---|
| Decay | The fitted decay equals Icp·K/C within 3 % on the straight-line table, and doubles within 3 % with twice the pump current |
| Placement | Mean placement at codes 1, 17, 32, 48 and 63 within 0.05 ps of code/64·TD. An up current 5 % high gives the INL of the formula above within 10 %. A first-edge shift of 1 ps moves the mean by the shift times the transitions a cycle, within 10 % |
| Pairing | The design review's finding 1 with the strobe 40 ps late and the detector released after the reference edge: each feedback edge opens a down pulse that the next reference closes. Released before it, the same edges give up pulses |
| Swapped pump | A deliberate test bug, `tests/model/swapped_pump.patch`, applied to a copy in `build/model/swapped`, swaps the pump's sign. The copy runs 5 ps from lock away by more than 50 ps or loses its edges, and the product settles within 1 ps |
| Modulator | 2,001 clk4 edges of codes with changes, code-0 holds, random codes and two deposits beyond the error limit, run through the RTL modulator in Icarus, match the model's sel and overflow at every edge |
| Noise | Time-domain runs give reference jitter times √(a/(2−a)) and line jitter times √(2/(2−a)) within 15 % and 5 %. The estimate's transfer integrates to the same values |
| Trim step | The bounds' ratios equal the geometric means of neighbouring nominal trims over trim 9 in thousandths. Sums of 0, 74, 75, 79, 136, 158, 255, 256, 316 and 4095 cycles pick trims 0, 0, 1, 1, 7, 9, 14, 15, 15 and 15. Run in Icarus with both half-settling times forced, `rtl/calibration.sv` holds trim 9 after reset and picks the model's trim at every sum from 0 to 8190 cycles |
| Tables and commands | A missing file, a file cut short and a table with a missing, unknown or garbled key fail with the key's name, among them a missing trim 15 and an unknown trim 16. Every command exits non-zero on both bad files and prints no figure |
| Measurements | Worst-of picks in both orders, decay fit of known exponentials at two rates, relock time of a known exponential of either sign, end-point INL of a known bow |

The tests do not check the flicker generator's spectrum or the pump noise in the time domain.

## Results

These come from the development table, not from a bench, so they show that the model runs and nothing
about the design. One run of `python -m ratstrobe_model figures tests/cases/model_typical.json` on one
core took 7 s, numba's compilation included.

| Figure | Value |
|---|---|
| bandwidth_min_mhz | 0.293 (2.4 GHz, band 0, trim 15, code 0) |
| bandwidth_max_mhz | 1.551 (2.4 GHz, band 0, trim 15, code 63) |
| inl_ps | 5.2e-07 (band 0, trim 7, pump up equal to down and no select shift in the table) |
| pattern_jitter_ps | 0.441 (code 63) |
| random_jitter_ps | 1.44, an estimate from assumed noise parameters |
| relock_ns | 1353 (2.4 GHz, code 1, −20 ps) |

The trim step picks trims 2, 6 and 14 in bands 0, 1 and 2 at 1.6 GHz, trims 7 and 12 in bands 0 and 1 at
2 GHz, and trim 15, the top of the range, in band 0 at 2.4 GHz. The bandwidth spread and the relock time
follow from the table's assumed curve, which is flat near 0.45 V where band 0 locks code 0 at 2.4 GHz. On
the same table `decay` at 2 GHz, code 32 (band 0, trim 7) gives 0.00249 a cycle against 0.00225 from
Icp·K/C, since the 20 ps step spans a stretch of the curve where K changes. The test suite runs in about
17 s on one core.

With the strobe 20 ps late at code 63, as the design review's finding 1 has it, the feedback edge
follows the reference by about 19 ps, less than the 23 ps reset delay. In the model the first down
pulse then ends in a reset that swallows the next feedback edge, and the pairing recovers after one
cycle. The wrong pairing holds only where the feedback edge follows its reference by more than the
reset delay.
