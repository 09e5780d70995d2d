# Loop bench

The loop bench (`scripts/loop.tcl`) closes the whole loop in ngspice at one corner. signoff runs it as the command
bench `loop` with every block in its netlist, and `make` runs it by hand at the typical corner. It runs five
things in turn.

1. **Line sweep.** The bias, the line, the buffer, the selector and the divider on transistors, driven by the
   bench clock at 2 GHz. A probe with vctl at the middle of the acceptance window runs every band once, and the
   band whose delay there lies nearest T + 32/64 × TD is swept at 0.25 to 0.50 V. The runs give the line's delay
   from clk to strobe, TD between the selector's two mux inputs, and the divider's delay. A point counts only
   where the line passed the clock with two equal delays in a row under one and a half periods.
2. **Model table and trim.** A DC sweep of the bias and pump gives the pump's up and down currents by band and
   trim over the sweep's control points (the blocks bench's pump deck). With the line sweep, TD and the loop
   capacitor from the netlist, they make a parameter table for the phase-domain model, and the model's copy of
   the logic's trim step picks the trim in the swept band. The loop runs use that trim, as calibration would.
3. **Phase-step run.** Every block on transistors and the modulator in Icarus through d_cosim, at code 32.
   vctl is preset 20 ps slow with the pump switches open (standby). The PFD, selector and modulator run from
   1 ns, the pump switches close on a fall of clk at 4.27 ns, and the loop then runs alone for 80 ns.
4. **Settling run.** The same deck for 330 ns with the line and the divider replaced by stand-ins fitted to the
   sweep at the same corner, started 5 ps from the lock point that the sweep predicts. The loop's time constant is
   about 230 ns at the trim calibration picks, so the run covers more than one of them after the exit. The
   settled error is the asymptote of an exponential fitted to every strobe edge from 20 ns after the exit, which
   leaves the decay's tail out of the figure. Running the same deck until a flat mean of the last edges settles
   within 0.1 ps would take about three times as long.
5. **Model comparison.** The table is written again with the PFD's reset delay from the phase-step run (the
   shorter pulse of each pair), and the model runs the same step, 20 ps at code 32 in the chosen band and trim,
   for the same 160 cycles. Its decay is compared with the transistors'. Leakage, comparator offsets,
   injection, the selector's shifts and noise are not measured in this bench and go in as zero, which moves the
   model's lock point but not its decay.

Both loop runs use a largest time step of 2.5 ps, chosen as in `doc/timestep.md`.

## Figures

| Figure | Run | Definition |
|---|---|---|
| `settle_error_ps` | settling | magnitude of the settled placement error, the asymptote of the fitted decay |
| `settle_decay_per_cycle` | settling | per-cycle decay of the same fit |
| `settle_time_constants` | settling | time constants that the fitted edges cover, at least one or the fit fails |
| `settle_window_error_ps` | settling | mean placement error over the last 100 ns, still part of the decay |
| `count_error` | phase step | strobe rises missing or extra against the clock after the exit, plus those more than a quarter period from their place |
| `correction_sign` | phase step | 1 where the mean error of the last 10 ns is smaller than that of the first 10 ns after the exit, −1 where larger |
| `duty_min_pct`, `duty_max_pct` | phase step | least and greatest strobe duty of any whole cycle from 2 periods after the PFD's release, through the exit |
| `power_mw` | phase step | mean current of the analog top's supply after the exit, times vdd |
| `step_decay_per_cycle` | phase step | per-cycle decay from a straight-line fit of log of the error after the exit |
| `td_ps` | phase step | mean delay from the clk mux input to the clkd mux input, rising edges |
| `reset_delay_ps` | phase step | mean width of the shorter pulse of each up and down pair after the exit |
| `band`, `trim` | sweep, model | the swept band, and the trim that the model's copy of the logic's trim step picks in it |
| `model_decay_per_cycle` | model | the model's per-cycle decay on the same step, fitted as `step_decay_per_cycle` |
| `model_error_pct` | both | the magnitude of the model's decay less the transistors', over the transistors', in percent |

The placement error of a strobe rise is its time less the nearest clock rise one period plus 32/64 × TD earlier,
with TD measured in the same run. Edges are the crossings of vdd/2, interpolated between time points. The tests
of these measurements are in `tests/measure_test.tcl`.

The error is measured at the strobe port against the clk port. A difference in slew between the two at the
selector's inputs shifts it directly (see `doc/notes/buffer-strobe-slew.md`).
