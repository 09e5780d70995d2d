# ratstrobe

ratstrobe is an analog delay-locked loop for the DQS read path of a DDR5 PHY on the ASAP7 predictive FinFET
kit, at 0.7 V ±5 % from −40 to 125 °C. It places its strobe one clock period plus code/64 × TD behind a 1.6 to
2.4 GHz clock, where code (0 to 63) comes from read training and TD is a fixed delay of about 80 ps.

The fine offset does not come from matched taps. A second-order single-bit sigma-delta modulator, clocked at
clk/4, chooses every modulator cycle whether the phase detector compares the line against the clock or against a
fixed delayed copy of it (clk+TD). The loop is far slower than the modulator, so it settles on the average and
filters the shaped steps.

```
 clk ──┬──────────────────► vcdl (8 starved stages, band[1:0]) ──► buffer ──┬──► strobe (10 fF)
       │                         ▲ vctl                                     │
       │                pump + C + balance servo ◄── up/dn ── pfd ◄── fbk ── dummy AND-OR (selector)
       │                         ▲ bias, trim[1:0]           ▲ ref   ▲ clkd
       ├──► selector: TD line, select flop on the fall of clkd, AND-OR mux, early sampler
       │                         ▲ sel                                     │ early
       └──► divider ÷4 ──► clk4 ──► logic: modulator, calibration, lock, LOR watchdog, sequencer, registers
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of the revision that added the loop's model
comparison (later commits change this text, the pending list's wording and where the decks' bench inverter is
written, with the loop decks' text unchanged), whose `signoff run
signoff/ratstrobe.toml` ended `SIGNOFF OPEN` with 16 of 35 items passed and every miss on the pending list. All
transistor figures are schematic with estimated wire loads, since ASAP7 has no analog layout here. The loop's
settling run has the line and divider replaced by stand-ins fitted to the same corner's sweep, and every other
loop figure is all transistors with the modulator in Icarus.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| td | 50 to 150 ps | 80.7 ps | 114.3 ps | 58.8 ps | schematic, blocks bench |
| select_window | at least 0 ps | 8.4 ps | 10.9 ps | 6.1 ps | schematic, blocks bench at 2.4 GHz |
| divider_ratio | 3.99 to 4.01 | 4.00009 | 4.00011 | 4.00009 | schematic, blocks bench |
| static_phase_error | at most 6 ps | 6.74 ps (missed) | 5.79 ps | 11.75 ps (missed) | schematic, mismatch bench, 20 seeds |
| lock_typical, lock_corners | at most 2 ps | 0.18 ps | 0.09 ps | 1.06 ps | schematic, loop bench settling run |
| lock_typical_count, lock_corners_count | 0 | 0 | 0 | 0 | schematic, loop bench phase-step run |
| lock_typical_sign, lock_corners_sign | 1 | 1 | 1 | 1 | schematic, loop bench phase-step run |
| duty_low, duty_high | 45 to 55 % | 47.9 to 48.1 % | 46.5 to 46.8 % | 49.4 to 49.4 % | schematic, loop bench phase-step run |
| model_agreement | at most 20 % | 10.4 % | 11.3 % | 4.8 % | model against the phase-step run |
| power_analog | at most 2.5 mW | 0.117 mW | | | schematic, loop bench phase-step run |
| logic_failures | 0 | 0, with 6 listed misses | | | model and RTL, logic bench |
| logic_cases | at least 10 | 14 | | | logic bench |
| logic_reset | 0 | 0 | | | RTL in Icarus, logic bench |

The span, overlap, bandwidth, INL, jitter and relock rows, the duty under mismatch and the flow's rows have no
figure in CI yet and are listed in `signoff/pending` with the best figures of their development runs. The noise
estimate gives 6.4 to 6.6 ps of random jitter at ss, 1.6 GHz, nearly all of it from the starved line, against
2.0 ps (`doc/noise.md`, an estimate from simulated sensitivities and device noise). The same run gives the
following figures, which no row holds.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Band and vctl at lock, 2 GHz, code 32 | band 1 at 0.369 V | band 0 at 0.373 V | band 2 at 0.402 V | loop bench sweep |
| Line gain at lock | 2.51 ns/V | 2.34 ns/V | 2.37 ns/V | loop bench sweep |
| Decay a cycle, transistors and model | 0.00223, 0.00199 | 0.00247, 0.00219 | 0.00220, 0.00209 | loop bench |
| Loop bandwidth implied by the transistors' decay | 0.71 MHz | 0.79 MHz | 0.70 MHz | loop bench |
| PFD reset delay | 21.7 ps | 28.5 ps | 17.1 ps | loop bench phase-step run |
| Pump up over down at DC, every band, trim and point | 1.000 to 1.001 | 0.999 to 1.007 | 1.000 to 1.001 | blocks bench |
| Pump charge injection with the PFD's pulses | −0.95 ps | −0.28 ps | −0.80 ps | blocks bench |
| Up/down error under mismatch, 3 sigma | 5.6 % | 4.4 % | 19.4 % | mismatch bench |
| Comparators' offset, 3 sigma, above and below | 17.0, 13.8 mV | 18.1, 13.3 mV | 17.0, 13.4 mV | mismatch bench |

## Blocks

| Block | File | Function | Devices |
|---|---|---|---|
| bias | `circuits/bias.sp` | Beta multiplier with start-up, 1 µA reference (nbias, pbias), comparator thresholds, and the preset voltage vfast from a buffered divider | 36 |
| divider | `circuits/divider.sp` | TSPC divide-by-four, a two-stage Johnson counter with no unused state | 26 |
| selector | `circuits/selector.sp` | TD line, select flop on the fall of clkd, AND-OR mux giving ref, dummy AND-OR giving fbk, early sampler | 94 |
| pfd | `circuits/pfd.sp` | Three-state PFD with a delayed reset, released on a rise of clkd | 56 |
| pump | `circuits/pump.sp` | Steered source and sink on LVT switches, balance servo holding the dump node at vctl, band and trim legs, 5 pF, preset switch, two comparators | 81 |
| vcdl | `circuits/vcdl.sp` | Eight current-starved stages with a fixed and a tuned share of current and MOS band loads | 85 |
| buffer | `circuits/buffer.sp` | Two inverters driving the 10 fF strobe load | 4 |

Each block has its own design bench in `benches/`. The logic is in `rtl/` (`doc/logic.md`), the phase-domain
model in `model/` (`doc/model.md`), and `doc/notes/` keeps a short note on each design failure met on the way.

## Sign-off

The project is signed off by `signoff`, a sign-off command installed on the machine (`signoff help`). It is a
tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the
specification not yet met and every part not yet built.

| Bench | Script | What it holds |
|---|---|---|
| `blocks` | `scripts/blocks.tcl` (`doc/blocks_bench.md`) | TD, the select window, the divider, the pump by band and trim, the bias, and the model's table and figures |
| `mismatch` | `scripts/mismatch_bench.tcl` (`doc/mismatch_bench.md`) | the static phase error of the PFD and pump over 20 seeds, and the comparators' offsets |
| `loop` | `scripts/loop.tcl` (`doc/loop_bench.md`) | lock on transistors, count, sign, duty, power, and the model against the phase-step run |
| `logic` | `tests/logic/run.sh` (`doc/logic.md`) | the logic's cocotb bench around the model, and the four-state reset test |

## Use

On a machine with the kit under `$PDK_ROOT`, ngspice, Icarus and `signoff`:

```
make
make test
```

`make` builds the modulator for d_cosim and the Python environment (`.venv`, from `requirements.txt`), then runs
the blocks bench at tt through `signoff sim` in a few minutes and prints its figures (TD, the select window, the
divider, the pump by band and trim, the bias's levels). `make test` runs the project's own tests: the measurements of the benches in Tcl, the mismatch and
noise procs, the model's tests, the logic bench's case files and the modulator's self-checking test in Icarus.

Each sign-off bench runs alone at one corner through `signoff sim`, for example `make loop CORNER=ss`,
`make blocks`, `make mismatch` or `make logic`. `make behavioural` closes the loop with every block replaced by its
stand-in in `behavioural/`, and `make timestep` repeats the time-step study of `doc/timestep.md`. The whole
sign-off is `signoff run signoff/ratstrobe.toml`, which CI runs on every landing (about 31 minutes on eight
cores and 135 CPU-minutes in all, most of it in the loop bench).

The Python packages are numpy, numba and cocotb at the versions in `requirements.txt`, installed from PyPI into
`.venv` so that the system's Python is left alone.

For maintainers: the locked limits in `signoff/ratstrobe.limits.toml` are a copy of the project's lock, which
signoff compares with the lock where there is one. After the lock changes, refresh the copy with
`rsync -rl --exclude pending ../shared/lock/ .` from a checkout that has the lock beside it.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written subcircuit a block, and `dll.sp`, which joins them |
| `benches/` | Block design benches, plain ngspice decks |
| `rtl/` | The modulator, calibration, lock monitor, LOR watchdog, sequencer, registers and their top |
| `model/` | The phase-domain loop model |
| `scripts/` | The sign-off benches, their decks and measurements |
| `behavioural/` | Stand-ins for development runs and the fitted line and divider |
| `tests/` | Tests of the measurements, the model, the logic bench and the modulator, with their cases and planted faults |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review and notes on design failures |
