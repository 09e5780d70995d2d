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

RESULTS_TABLE

## Sign-off

The project is signed off by `signoff`, a sign-off command installed on the machine (`signoff help`). It is a
tool the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row of the
specification not yet met and every part not yet built.

## Use

Set-up, from a clone with the kit under `$PDK_ROOT`:

```
make rtl
signoff run signoff/ratstrobe.toml
```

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
