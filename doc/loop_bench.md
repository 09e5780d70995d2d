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
   1 ns, the pump switches close on a fall of clk at 4.27 ns, and the loop then runs alone for 40 ns.
4. **Settling run.** The same deck for 170 ns with the line and the divider replaced by stand-ins fitted to the
   sweep at the same corner, started 5 ps from the lock point that the sweep predicts. The loop's time constant is
   about 180 to 240 ns at the trim calibration picks, so the run covers about two thirds of one after the exit. The
   settled error is the asymptote of an exponential fitted to every strobe edge from 20 ns after the exit, at the
   decay rate that the model gives on the same table (`model_decay_per_cycle`, step 5). The stand-in line is
   fitted to the same sweep as the model's table, so the two loops share their gain.
5. **Model comparison.** The table is written again with the PFD's reset delay from the phase-step run (the
   shorter pulse of each pair), and the model runs the same step, 20 ps at code 32 in the chosen band and trim,
   for the same 80 cycles. Its decay is compared with the transistors'. Leakage, comparator offsets,
   injection, the selector's shifts and noise are not measured in this bench and go in as zero, which moves the
   model's lock point but not its decay.

Both loop runs use a largest time step of 2.5 ps, chosen as in `doc/timestep.md`.

## Figures

| Figure | Run | Definition |
|---|---|---|
| `settle_error_ps` | settling | magnitude of the settled placement error, the asymptote of the decay fitted at the model's rate |
| `settle_fit_amount_ps` | settling | the part of the error still decaying 20 ns after the exit, from the same fit |
| `settle_time_constants` | settling | time constants at the model's rate that the fitted edges cover, at least a half or the fit fails |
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

## Length of the settling run

The settling run's cost grows with its length at about 3.6 CPU-s a simulated ns, so it runs only as long as its
figure needs. A fit that searches the decay rate as well as the asymptote is poorly conditioned over one or two
time constants, because the sigma-delta pattern makes the error wander slowly. Refitting the edges of the 330 ns
runs from 5 ps of the clean-clone CI run at commit a62bd2a at fixed rates moved the asymptote by about 0.5 ps for
a fifth more or less rate, at every corner, so the rate comes from the model on the same table.

The rows below give the settled error at the model's rate from those runs' edges, over all 330 ns and over their
first 200, 170 and 150 ns, and from hand runs of the same decks cut to 200 ns and started 2 ps from lock
(schematic, stand-in line and divider).

| Corner | Model decay a cycle | 330 ns from 5 ps | First 200 ns | First 170 ns | First 150 ns | 200 ns from 2 ps |
|---|---|---|---|---|---|---|
| tt | 0.00275 | 0.21 ps | 0.03 ps | −0.01 ps | −0.04 ps | 0.37 ps |
| ss | 0.00214 | 0.20 ps | 0.25 ps | 0.30 ps | 0.28 ps | 0.50 ps |
| ff | 0.00275 | −0.43 ps | −0.42 ps | −0.24 ps | −0.09 ps | −0.24 ps from 2.2 ps |

Cutting the run to 170 ns moves the figure by at most 0.22 ps, well inside the 2 ps of the lock rows, and saves
about 530 CPU-s a corner. At 170 ns the fitted edges cover 0.64 time constants at ss, and the fit's guard of half
a time constant leaves room for a decay down to about 0.0017 a cycle. A start at 2 ps would make the figure less sensitive to the rate, but at ff the hand
run from 2 ps stopped at 91 ns with a time step too small on the bench clock buffer's middle node (the deck from
2.2 ps ran through), so the run keeps the 5 ps start, whose first 200 ns ran at every corner. A loop run that
stops so is made once more with a charge tolerance of 1e-16 C, which mended every such stop in the time-step
study, and the log says so. That rerun is slow: the 200 ns run from 2 ps at ff took about 1600 s with it on a loaded
machine (a whole loop bench at ff, `signoff sim`), against about 780 s for the hand run at default tolerances.

## Length of the phase-step run

The phase-step run on transistors is the costlier of the two per simulated ns, about 6 CPU-s. Its decay, fitted
to the first 30, 40, 50, 60 and 80 ns after the exit of the 80 ns runs of the clean-clone CI run at commit a62bd2a,
read as below, so the run stops 40 ns after the exit, which keeps the decay within 1.5 % of the 80 ns figure
and saves about 240 CPU-s a corner.

| Corner | 30 ns | 40 ns | 50 ns | 60 ns | 80 ns |
|---|---|---|---|---|---|
| tt | 0.002553 | 0.002464 | 0.002422 | 0.002459 | 0.002459 |
| ss | 0.002221 | 0.002170 | 0.002055 | 0.002043 | 0.002142 |
| ff | 0.002756 | 0.002568 | 0.002397 | 0.002330 | 0.002590 |

