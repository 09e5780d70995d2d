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
       └──► divider ÷4 ──► clk4 ──► logic: sigma-delta modulator (rtl/sigma_delta.sv)
```

## Results

The figures below come from one run of `signoff run signoff/ratstrobe.toml` on a clean clone, through the loop
bench (`doc/loop_bench.md`) at each corner, at 2 GHz and code 32. The phase-step run is all transistors with the
modulator in Icarus. The settling run has the line and the divider replaced by stand-ins fitted to the line sweep
of the same corner, with every other block on transistors. All are schematic figures with estimated wire loads,
since ASAP7 has no analog layout here. No model figure exists yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lock_typical, lock_corners (settled error) | at most 2 ps | 1.087 ps | 1.125 ps | 0.452 ps | settling run |
| lock_typical_count, lock_corners_count | 0 | 0 | 0 | 0 | phase-step run |
| lock_typical_sign, lock_corners_sign | 1 | 1 | 1 | 1 | phase-step run |
| duty_low, duty_high | 45 to 55 % | 47.9 to 48.1 % | 46.6 to 46.8 % | 49.4 to 49.4 % | phase-step run |
| power_analog | at most 2.5 mW | 0.111 mW | | | phase-step run |

The same runs also give the following figures, which no row holds yet.

| Figure | tt | ss | ff |
|---|---|---|---|
| TD at the mux inputs | 80.7 ps | 114.3 ps | 58.8 ps |
| Band and vctl at lock | band 1 at 0.369 V | band 0 at 0.373 V | band 2 at 0.402 V |
| Line gain at lock | 2.51 ns/V | 2.34 ns/V | 2.37 ns/V |
| Phase step, error 0 to 10 ns and 90 to 100 ns after exit | 18.8 to 12.8 ps | 18.6 to 12.0 ps | 19.9 to 13.6 ps |
| Decay a cycle | 0.00213 | 0.00240 | 0.00214 |
| Loop bandwidth implied by that decay (a × 2 GHz / 2π) | 0.68 MHz | 0.77 MHz | 0.68 MHz |

Every other row of the specification is open and listed in `signoff/pending`: the blocks, mismatch, logic and
flow benches, the phase-domain model and the rest of the logic are not built yet.

## Blocks

| Block | File | Function | Devices |
|---|---|---|---|
| bias | `circuits/bias.sp` | Beta multiplier with start-up, 1 µA reference (nbias, pbias), comparator thresholds and the preset voltage vfast | 18 |
| divider | `circuits/divider.sp` | TSPC divide-by-four, a two-stage Johnson counter with no unused state | 26 |
| selector | `circuits/selector.sp` | TD line, select flop on the fall of clkd, AND-OR mux giving ref, dummy AND-OR giving fbk, early sampler | 94 |
| pfd | `circuits/pfd.sp` | Three-state PFD with a delayed reset, released on a rise of clkd | 56 |
| pump | `circuits/pump.sp` | Steered source and sink, balance servo holding the dump node at vctl, band and trim legs, 5 pF, preset switch, two comparators | 81 |
| vcdl | `circuits/vcdl.sp` | Eight current-starved stages with a fixed and a tuned share of current and MOS band loads | 85 |
| buffer | `circuits/buffer.sp` | Two inverters driving the 10 fF strobe load | 4 |

Each block has its own bench in `benches/`, run by hand while it was designed. The sign-off benches that are to
hold the block rows are not built yet. The modulator is `rtl/sigma_delta.sv`, and `doc/notes/` keeps a short note
on each design failure met on the way.

## Sign-off

The project is signed off by `signoff`, a sign-off command installed on the machine (`signoff help`). It is a
tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the
specification not yet met and every part not yet built.

## Use

Set-up, from a clone with the kit under `$PDK_ROOT`:

```
rsync -rl --exclude pending ../shared/lock/ .
make rtl && signoff run signoff/ratstrobe.toml
```

The first command refreshes the project's copy of the locked limits, which signoff compares with the lock. A
whole sign-off run takes about an hour on eight cores, most of it in the three settling runs.

`make` runs the closed loop at the typical corner as the sign-off bench runs it and prints its figures.
`make test` runs the project's own tests (the loop bench's measurements in Tcl and the modulator's self-checking
test in Icarus). `make behavioural` closes the same loop with every block replaced by its behavioural stand-in in
`behavioural/`, and `make timestep` compares strobe edges at time steps of 1, 2.5 and 5 ps.
`CORNER=ss` or `CORNER=ff` selects another corner of the locked limits.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written subcircuit a block, and `dll.sp`, which joins them |
| `benches/` | Block benches, plain ngspice decks |
| `rtl/` | The modulator and its d_cosim wrapper |
| `scripts/` | The loop bench (`loop.tcl`), its deck text and measurements |
| `behavioural/` | Stand-ins for development runs and the fitted line and divider |
| `tests/` | Tests of the measurements and the modulator |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review and notes on design failures |
