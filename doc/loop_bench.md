# Loop bench

The loop bench (`scripts/loop.tcl`) closes the whole loop in ngspice at one corner, with every block on
transistors and the modulator in Icarus through d_cosim. signoff runs it as the command bench `loop`, and
`make loop` runs it by hand at the typical corner. It runs six things in turn.

1. **Bias and pump at DC.** DC sweeps of the bias and pump give the pump's up and down currents over the
   control points 0.25 to 0.50 V, for band 0 at every trim and the other bands at trim 9, with the rest of the
   table composed from them as in the blocks bench (the blocks bench's deck of one pump by source stepping
   alone, two at once, with the deck that restarts each setting and the copies as fallbacks). Their operating
   point gives the bias's levels, nbias among them, for the line sweep. The decks that restart each setting
   took 100, 68 and 99 s wall at tt, ss and ff in CI's run, and the decks by source stepping took 19 and 22 s
   at tt and ss. At ff with the loop bench's control points the band-0 deck by source stepping found no
   operating point and fell back, which took 110 s.
2. **Line sweep.** One ngspice run a point, two at once, each a copy of the line and the buffer on transistors
   as the blocks bench runs them (`blocks::line_deck`), driven by its own bench clock at 2 GHz. nbias is held by
   a source at the bias's level, the strobe is loaded by the selector's strobe input and 10 fF, and the clock by
   the selector's and the divider's clock inputs. A probe with vctl at the middle of the acceptance window runs every band once,
   and the band whose delay there lies nearest T + 32/64 × TD is swept at 0.25 to 0.50 V. TD comes from one run
   of the selector beside the probe, with sel low, its clock also driving the line's and the divider's inputs,
   and ref, fbk and clkd loaded by the PFD's inputs as in the loop. It is read between the selector's two mux
   inputs at the second and third clock rises. A point runs 3.5 periods from its operating point and is read at
   the third clock rise against the second. It counts only where the two delays agree within 5 ps under one and
   a half periods. The sweep keeps a largest step of 2 ps, since at 2.5 ps the probe at ff stopped with a time
   step too small on the bench clock's pad. Two more points 15 mV either side of the lock point join the sweep,
   and the lock point and the presets are read again with them. The eight-stage line's gain bends so much
   between points 50 mV apart that the model's straight lines between them gave a decay 22.7 % off the pair's
   at tt (band 3, trim 6), and 4.5 % with the two points beside the lock point.
3. **Model table and trim.** With the pump's currents, the line sweep, TD and the loop capacitor from the
   netlist, the bench makes a parameter table for the phase-domain model, and the model's copy of the logic's
   trim step picks the trim in the swept band. The loop runs use that trim, as calibration would.
4. **Pump's charge.** Four runs of the bias, PFD and pump with vctl held at the lock point by a source whose
   current is recorded, at 1 ps steps, two at once. At the pair's band and trim and at the pump's least current
   at the lock point, one run has ref, fbk and clkd on one bench clock, as the blocks bench's injection run,
   and one drives the lock pattern of code 32, fbk TD/2 after each cycle's start and ref at the start for four
   cycles and TD after it for four, each from its own bench source and buffer. The line's runs beside the lock
   point also record the current of their vctl source, which gives the line's share of vctl's current.
5. **Loop pair.** Two runs of the whole loop at code 32, made in parallel. Each starts in standby (pump switches
   open) with vctl preset so that the strobe sits 20 ps late (the late run) or 20 ps early (the early run) of
   the lock point that the sweep predicts. The PFD, selector and modulator run from 1 ns, the pump switches close
   on a fall of clk at 4.27 ns, and the loop then runs alone for 60 ns.
6. **Model comparison.** The table is written again with TD and the PFD's reset delay from the pair, and the
   model runs a 20 ps step at code 32 in the chosen band and trim for the same 120 cycles. Its decay is compared
   with the pair's. Leakage, comparator offsets, injection, the selector's shifts and noise go in as zero in
   this table, which moves the model's lock point but not its decay. Two more tables carry the pump's charge
   and vctl's leakage from step 4, one for each pump setting, and the model's `offset` command gives the loop's
   settled offset on each at 2 GHz and code 32 in the pair's band and line, with the selector's path offset
   read from the pair added (see the settled offset below).

Both loop runs use a largest time step of 2.5 ps, chosen as in `doc/timestep.md`.

## The pair

In a first-order loop the error of each run is the settled point, plus the pattern ripple of the sigma-delta
modulator, plus a start error that decays by the same factor every cycle. Both runs see the same modulator
pattern from the same reset, so half their difference is the start error alone and decays cleanly. Their mean
keeps the settled point and the ripple, and moves from where the sweep put the lock point towards the loop's own
settled point at the loop's rate.

The bench pairs each strobe edge of the late run with the edge of the early run placed against the same clock
edge. It fits a straight line through log of the half-difference for the decay a cycle, and then fits the mean
as settled + amount × exp(−rate × t) at that decay's rate, so the settled point rests on the transistors' own
rate and not on the model's. Over 60 ns the mean moves only about a quarter of the way to its settled point, so
the settled point is an extrapolation whose leverage grows as one over the time constants covered. The fit fails
below a fifth of a time constant.

## Figures

| Figure | Run | Definition |
|---|---|---|
| `settle_error_ps` | pair | magnitude of `settle_signed_error_ps`, the lock rows' figure |
| `settle_signed_error_ps` | pair | the larger in magnitude of `settle_fit_error_ps` and `settle_zero_charge_ps`, positive where the strobe settles late |
| `settle_fit_error_ps` | pair | the settled point from the fit of the pair's mean at its half-difference's rate |
| `settle_fit_amount_ps` | pair | the part of the mean still to decay 2 ns after the exit, from the same fit |
| `settle_time_constants` | pair | time constants at the pair's decay that the fitted edges cover, at least a fifth or the fit fails |
| `pair_decay_per_cycle` | pair | per-cycle decay from a straight-line fit of log of the half-difference from 2 ns after the exit |
| `count_error` | both runs | strobe rises missing or extra against the clock after the exit, plus those more than a quarter period from their place, added over both runs |
| `correction_sign` | both runs | 1 where the mean error of the last 10 ns is smaller than that of the first 10 ns after the exit, −1 where larger, the lesser of the two runs |
| `duty_min_pct`, `duty_max_pct` | both runs | least and greatest strobe duty of any whole cycle from 2 periods after the PFD's release, through the exit, over both runs |
| `late_*`, `early_*` | each run | each run's count, sign, and mean error over the first and last 10 ns after the exit |
| `power_mw` | late run | mean current of the analog top's supply after the exit, times vdd |
| `td_ps` | both runs | mean delay from the clk mux input to the clkd mux input, rising edges |
| `reset_delay_ps` | both runs | mean width of the shorter pulse of each up and down pair after the exit |
| `band`, `trim` | sweep, model | the swept band, and the trim that the model's copy of the logic's trim step picks in it |
| `model_decay_per_cycle` | model | the model's per-cycle decay on a 20 ps step, fitted through log of its error |
| `model_error_pct` | both | the magnitude of the model's decay less the pair's, over the pair's, in percent |
| `pump_current_ua` | pump's charge | charge a cycle in the lock pattern with the select low less that with it high, over TD, which is the mean of the up and down currents |
| `pump_injection_as` | pump's charge | net charge a cycle into the held vctl with ref and fbk on one clock, less the standing current at the start over a cycle |
| `pump_lock_charge_as` | pump's charge | net charge a cycle in the lock pattern with fbk midway between ref's two places, standing current included |
| `pump_lock_ratio_pct`, `pump_table_ratio_pct` | pump's charge, DC sweeps | up current over down current less one, from the lock pattern's charge less the charge with ref and fbk together over TD/4, and from the DC table at the lock point |
| `pump_pfd_skew_ps` | pump's charge | mean delay from a clock rise to the up rise less that to the dn rise, with ref and fbk together |
| `pump_vctl_leakage_na` | pump's charge, line | current out of vctl: the pump's standing current with the bench's shunt of vctl, plus `line_vctl_current_na` |
| `line_vctl_current_na` | line | current out of vctl into the line over the last two periods of its runs 15 mV either side of the lock point, less the shunt, interpolated at the lock point |
| `least_pump_*` | pump's charge | the same at the least current at the lock point, with its band and trim |
| `path_offset_ps` | both runs | mean delay from a clk rise to the ref rise it made, less TD where the select was high, less the mean delay from a strobe rise to its fbk rise |
| `path_reference_low_ps`, `path_reference_high_ps`, `path_feedback_ps` | both runs | the parts of `path_offset_ps`, the reference's with the select low and high |
| `pfd_skew_ps` | both runs | the PFD's delay from ref to up less that from fbk to dn |
| `clock_phase_pp_ps` | both runs | greatest less least mean clock period by its place in groups of four |
| `pair_zero_charge_offset_ps` | both runs | fbk's offset after ref at which the charge a cycle is zero, from a line through windows of 16 cycles |
| `pair_zero_charge_current_ua`, `pair_zero_charge_residual_as` | both runs | that line's slope and the rms charge of the windows off it |
| `settle_zero_charge_ps` | both runs | `path_offset_ps` plus `pair_zero_charge_offset_ps`, a settled point that needs no fit in time |
| `model_offset_ps` | model | the model's settled offset in the pair's band and trim, signed as `settle_signed_error_ps` |
| `model_offset_injection_ps`, `_leakage_ps`, `_ratio_ps`, `_path_ps`, `_loop_ps` | model | its parts, each term alone, and the loop's offset without the path |
| `model_offset_difference_ps` | model, pair | magnitude of `model_offset_ps` less `settle_signed_error_ps` |
| `model_offset_least_ps` | model | the model's settled offset with the pump at its least current, a figure and not a gate |

The two readings of the settled point part by up to 1.4 ps, since the pump's charge at a given offset still
moves over the 60 ns after the exit, which bends the pair's mean away from one exponential and moves the
charge windows' line. Longer runs in the hold study lay beyond both at tt and ss with the selector's paths as
they were (`doc/notes/loop-settled-offset.md`). Until that drift is repaired the lock rows take the reading of
larger magnitude, and the bench names it.

The placement error of a strobe rise is its time less the nearest clock rise one period plus 32/64 × TD earlier,
with TD measured in the same runs. Edges are the crossings of vdd/2, interpolated between time points. The tests
of these measurements are in `tests/measure_test.tcl`.

The error is measured at the strobe port against the clk port. A difference in slew between the two at the
selector's inputs shifts it directly (see `doc/notes/buffer-strobe-slew.md`).

## The settled offset

In lock the pump's charge a cycle over a whole pattern of the modulator is zero, and the PFD compares fbk with
ref. The strobe therefore settles off its ideal place by the selector's path offset (clk to ref less the
select's TD, less strobe to fbk) plus the offset of fbk after ref at which the charge is zero. The bench reads
the first from the pair's ref and fbk, and gives the model what sets the second, from its runs of the pump's
charge and the line.

- The charge with ref and fbk on one clock, less the standing current over a cycle, is the model's injection,
  as in the blocks bench. It holds the PFD's own skew between up and dn.
- The lock pattern's charge with fbk midway, less that charge, is the up current less the down current over
  TD/4 of each cycle. The model's up current is scaled so that its ratio at the lock point is that one, and the
  injection it is given is the charge with ref and fbk together less that difference over the reset pulses,
  which the model adds itself. The DC table's ratio is far smaller (see the results).
- The leakage out of vctl is the pump's standing current at the start of the run with ref and fbk together,
  with the bench's shunt of vctl, since the pair carries the same shunt, plus the line's current from its runs
  beside the lock point, which is into vctl.

The model's `offset` command runs the locked loop in the pair's band and trim with its line for 8000 cycles
or 12 time constants, whichever is longer, and averages the next 8192 cycles, whole patterns of the modulator.
It does so once with every term and once with each term alone, and adds the path offset. With the pump at its least current it runs on the pair's line with that
setting's currents, charge and leakage, since the settled offset in time does not depend on the line's gain.

The pair's charge windows give a second settled point that needs no fit in time. Over windows of 16 cycles, one
pattern of the modulator at code 32, the rise of vctl times the loop capacitance is the charge a cycle and the
mean of fbk less ref the offset. A line through the windows of both runs, which lie 12 to 23 ps either side of
zero, crosses zero charge at `pair_zero_charge_offset_ps`, and `settle_zero_charge_ps` adds the path offset to
it. The pump's current barely moves between the two runs' control voltages, so the line interpolates where the
fit in time extrapolates. `doc/notes/loop-settled-offset.md` gives what sets the offset at each corner.

A hold study runs in place of the pair with `RATSTROBE_STUDY=hold` and two start offsets in ps from the sweep's
lock point in `RATSTROBE_HOLD_STARTS`, for `RATSTROBE_PAIR_RUN`. It prints each run's mean error over the first
and the last 128 cycles, whole patterns of the modulator, and the settled point from the charge windows of both
runs where those lie on both sides of zero offset. Runs started near the settled point move little, so their
drift shows which reading of the settled point holds. It is a development run and gives no row's figure.

## Length of the pair

A loop run costs about 3.9 CPU-s a simulated ns at tt, so the pair runs only as long as its figures need. The
studies of this section were made with the second line and the two-bit trim. The rows below refit a development pair at tt, made by the bench with a pair of 80 ns and the earlier 3.2 ns line
sweep, over its first 50, 60, 70 and 80 ns after the exit, with the fits starting 2, 5 and 10 ns after it
(schematic).

| Fitted span | Decay a cycle | Settled from 2 ns | Settled from 5 ns | Settled from 10 ns | Time constants from 2 ns |
|---|---|---|---|---|---|
| 50 ns | 0.002519 | +0.794 ps | +1.074 ps | +1.093 ps | 0.240 |
| 60 ns | 0.002582 | +0.799 ps | +0.981 ps | +0.990 ps | 0.297 |
| 70 ns | 0.002609 | +0.760 ps | +0.885 ps | +0.883 ps | 0.353 |
| 80 ns | 0.002598 | +0.788 ps | +0.884 ps | +0.883 ps | 0.403 |

At 60 ns the decay lies within 0.7 % of the 80 ns figure and the settled point within 0.02 ps when the fit
starts 2 ns after the exit. Starting the fit later moves the settled point by up to 0.3 ps at 50 ns and 0.1 ps
at 80 ns. The bench's own pairs of 60 ns at each corner, refitted the same way, spread further at ss and ff.

| Corner | First 50 ns from 2 ns | 60 ns from 2 ns (the bench) | 60 ns from 5 ns | 60 ns from 10 ns |
|---|---|---|---|---|
| tt | +0.792 ps | +0.817 ps | +0.997 ps | +1.034 ps |
| ss | +0.097 ps | +0.675 ps | +1.076 ps | +0.867 ps |
| ff | +1.455 ps | +2.056 ps | +2.106 ps | +2.381 ps |

So the settled point of a 60 ns pair carries an uncertainty of about 0.2 ps at tt and about 0.5 ps at ss and
ff, where the mean moves less of its way or has further to go. The pair's charge windows (see the settled offset
above) put the fit further off than that spread shows, 0.6 to 1.7 ps from the settled point they read, and hold
runs of 300 ns put the loop about 2.5 ps late at ss and 1.4 to 1.5 ps late at tt, where the fit reads 0.70 and
0.44 ps. A development run of the bench at ss with a
2.5 ps sweep step put the presets 0.2 mV away and gave +0.789 ps. A pair of 50 ns would save about 80 CPU-s a
corner but covers only 0.20 time constants at ss, at the fit's guard. A longer pair would narrow the spread
at about 8 CPU-s a ns for the two runs, so the pair runs 60 ns to stay near the bench's budget of about 600
CPU-s a corner.

The settled point also takes both runs to decay at one rate. The line's gain grows about as its delay squared,
so the late run, which starts on a slower line, can decay faster than the early one. Refitting each run with the
late run's rate 5 % above the early's moves the settled point by about 0.4 ps at every corner, and 10 % by about
0.7 to 0.8 ps. The all-transistor pair of 100 ns at tt in the design review of the plan (Review of the second
loop, finding 28) settled at +1.7 to +1.8 ps with the same fit. A rate for each run from its own line gain and
pump current is not built yet and is listed in `signoff/pending`.

## Results

The rows below come from `signoff sim signoff/ratstrobe.toml loop --corner CORNER` on the bench as committed,
with the eight-stage line and the four-bit trim, on the schematic netlists with every block on transistors and
the pair of 60 ns, one run a corner. The machine carried other runs at a load of about 5 to 8 on 8 cores, so the
times are loaded times. No loop run stopped with a time step too small.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, trim, lock vctl | 3, 6, 0.3929 V | 1, 13, 0.3914 V | 3, 0, 0.3423 V |
| Line gain at lock | 2.092 ns/V | 1.543 ns/V | 3.246 ns/V |
| TD | 80.714 ps | 114.33 ps | 58.714 ps |
| Start errors, late and early | +18.45, −19.15 ps | +19.65, −18.32 ps | +16.36, −21.47 ps |
| `settle_signed_error_ps` | +0.535 ps | +0.885 ps | +1.577 ps |
| `settle_fit_amount_ps` | −0.952 ps | −0.312 ps | −4.207 ps |
| `settle_time_constants` | 0.264 | 0.275 | 0.289 |
| `pair_decay_per_cycle` | 0.0022897 | 0.0023878 | 0.0025066 |
| `model_decay_per_cycle` | 0.0023915 | 0.0024025 | 0.0026533 |
| `model_error_pct` | 4.45 % | 0.62 % | 5.85 % |
| `count_error`, `correction_sign` | 0, 1 | 0, 1 | 0, 1 |
| `duty_min_pct`, `duty_max_pct` | 49.984 %, 50.088 % | 50.081 %, 50.217 % | 49.699 %, 49.946 % |
| `reset_delay_ps` | 21.663 ps | 28.577 ps | 17.151 ps |
| `power_mw` | 0.5763 mW | 0.4944 mW | 0.6127 mW |
| Line sweep, wall (one deck of every point) | 89 s | 59 s | 77 s |
| Loop pair, wall | 330 s | 219 s | 250 s |
| Bench, wall and CPU | 492 s, 698 CPU-s | 315 s, 514 CPU-s | 385 s, 624 CPU-s |

These rows were made with the line sweep as one deck of every point. The section on the cost of the line sweep
gives how far its change moved them at tt.

The eight-stage line's inverters carry three times the second line's fins and current, so the analog power at
tt rose from 0.231 to 0.576 mW. Before the two points beside the lock point joined the sweep, the same bench at tt
gave a model error of 22.66 % and at ff of 40.5 %, where the presets, read from the straight line between
points 50 mV apart, started the pair 8.5 ps late and 22.3 ps early and the settled point came out at +3.16 ps.

With the second line and the two-bit trim the pairs settled at +0.817, +0.675 and +2.056 ps at tt, ss and ff
(band 2 trim 2, band 1 trim 3 and band 3 trim 0 of that trim, 587, 550 and 657 CPU-s). The design review of the
plan (Review of the second loop, finding 28) gives an all-transistor pair of 100 ns at tt (band 2, trim 2 of the
two-bit trim) decaying at 0.00273 a cycle and settling at +1.7 to +1.8 ps, and at ss (band 1, trim 3) at 0.00226
a cycle and +2.28 ps. The settled point's offset from the ideal placement is the static offset of the
architecture (ratstrobe architecture, Static offset), whose repair in the circuit at the least current is not done
yet.

### Settled offset

The rows below come from one run a corner of `signoff sim signoff/ratstrobe.toml loop --corner CORNER` with the
pump's charge runs and the model's settled offset, on the schematic netlists with every block on transistors.
The machine carried other runs. The settled points came out as in CI's runs of the bench before this change,
and at tt every figure of the table above as in a run of that bench on this machine, not as in the table, which
an earlier bench made. Among them the decay a cycle was 0.0022814, 0.0023701 and 0.0025065 and
`model_error_pct` 4.60, 0.95 and 5.67 %.

| Figure | tt | ss | ff |
|---|---|---|---|
| `settle_signed_error_ps` | +0.437 ps | +0.701 ps | +1.584 ps |
| `settle_zero_charge_ps` | +1.037 ps | +2.062 ps | +0.306 ps |
| `model_offset_ps` | +1.133 ps | +2.075 ps | −0.094 ps |
| `model_offset_difference_ps` (`model_offset`, at most 0.3 ps) | 0.696 ps | 1.373 ps | 1.678 ps |
| `model_offset_injection_ps`, `_leakage_ps`, `_ratio_ps` | −0.526, −0.094, +0.407 ps | −0.646, −0.125, +0.762 ps | −0.604, −0.168, −0.262 ps |
| `path_offset_ps` | +1.346 ps | +2.085 ps | +0.940 ps |
| `path_reference_low_ps`, `_high_ps`, `path_feedback_ps` | 25.912, 26.537, 24.867 ps | 35.512, 36.465, 33.887 ps | 19.512, 19.943, 18.780 ps |
| `pfd_skew_ps`, `pump_pfd_skew_ps` | 0.220, 0.083 ps | 0.101, 0.122 ps | 0.026, 0.050 ps |
| `pump_current_ua` | 5.753 µA | 9.406 µA | 3.313 µA |
| `pump_injection_as` | +1.775 aC | +2.407 aC | +2.446 aC |
| `pump_lock_charge_as` | −0.364 aC | −2.121 aC | +1.967 aC |
| `pump_lock_ratio_pct`, `pump_table_ratio_pct` | −0.966, +0.025 % | −1.321, +0.048 % | +0.826, +0.053 % |
| `line_vctl_current_na` | −3.094 nA | −4.223 nA | −2.857 nA |
| `pump_vctl_leakage_na` | −1.069 nA | −2.317 nA | −1.099 nA |
| `pair_zero_charge_offset_ps` | −0.309 ps | −0.023 ps | −0.634 ps |
| `pair_zero_charge_current_ua`, `_residual_as` | 5.759 µA, 2.967 aC | 9.602 µA, 6.543 aC | 3.149 µA, 1.030 aC |
| `clock_phase_pp_ps` | 0.137 ps | 0.186 ps | 0.132 ps |
| `least_pump_band`, `least_pump_trim`, `least_pump_current_ua` | 0, 0, 2.442 µA | 0, 0, 2.816 µA | 0, 0, 2.393 µA |
| `least_pump_injection_as`, `least_pump_lock_ratio_pct` | +3.184 aC, −0.784 % | +4.067 aC, −0.811 % | +3.303 aC, +0.887 % |
| `model_offset_least_ps` | −0.035 ps | +0.427 ps | −0.818 ps |
| Pump's charge runs | 35.5 CPU-s | 43.0 CPU-s | 39.6 CPU-s |
| Bench, wall and CPU | 293 s, 523 CPU-s | 285 s, 510 CPU-s | 384 s, 624 CPU-s |

The four charge runs take 35 to 45 CPU-s a corner and the model's two offset runs about 3 CPU-s each. The same
bench at tt without them took 438 CPU-s in a run just before on the same machine, whose load moves the pair's
own CPU by tens of seconds. `model_offset` is not met at any corner. The model and the settled point read from
the pair's charge windows agree within 0.10, 0.013 and 0.40 ps, and the pair's fit lies away from both, which
`doc/notes/loop-settled-offset.md` traces to the pump's charge moving over the 60 ns after the exit.

## Cost of the line sweep

The line sweep once ran as three decks, each one ngspice process with the bias, the line, the buffer and the
selector on transistors that ran its points in turn with a reset, each point 2.2 ns. It now runs one copy of line
and buffer a point and one run of the selector for TD, two runs at once. The rows below compare the two on the
schematic netlists. The figures before come from the bench as it stood before the change, the whole bench at tt
and its line sweep alone at ss and ff (at ff its script cut after the sweep, on the header and netlists that
signoff wrote for the run after). Those after come from the bench after the change, the whole bench at tt and
stopped after the sweep at ss and ff. The rows of one run at a time rerun each version's sweep decks from their
run folders in turn, under a load of about 3 to 5 from other runs on the 8 cores. The bench's own line gives the
new sweep's CPU with its runs two at once.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band probe, bands 0 to 3 (ps) | 389.6, 480.0, 485.6, 579.0 | 389.6, 480.0, 485.6, 579.0 | 494.8, 619.1, 626.6, beyond 1.5 periods | 494.8, 619.1, 626.6, beyond 1.5 periods | 287.0, 343.7, 347.3, 405.3 | 287.0, 343.7, 347.3, 405.2 |
| Band chosen | 3 | 3 | 1 | 1 | 3 | 3 |
| 0.30, 0.35, 0.40, 0.45, 0.50 V (ps) | none, 647.3, 525.6, 451.3, 406.9 | none, 647.3, 525.6, 451.3, 406.9 | none, 632.6, 544.0, 489.8, 458.2 | none, 632.6, 544.0, 489.8, 458.2 | 701.2, 504.4, 394.4, 328.1, 287.7 | 701.1, 504.3, 394.4, 328.1, 287.7 |
| Beside the lock point | 0.3789 V 569.7 ps, 0.4089 V 509.4 ps | 0.3789 V 569.7 ps, 0.4089 V 509.4 ps | 0.3775 V 578.7 ps, 0.4075 V 534.0 ps | 0.3776 V 578.5 ps, 0.4076 V 533.9 ps | 0.3286 V 573.8 ps, 0.3586 V 481.0 ps | 0.3287 V 573.4 ps, 0.3587 V 480.7 ps |
| Lock vctl, line gain | 0.3929 V, 2.092 ns/V | 0.3929 V, 2.092 ns/V | 0.3914 V, 1.54 ns/V | 0.3914 V, 1.54 ns/V | 0.3423 V, 3.25 ns/V | 0.3423 V, 3.24 ns/V |
| Presets | 0.3833, 0.4025 V | 0.3834, 0.4025 V | 0.3784, 0.4043 V | 0.3785, 0.4044 V | 0.3361, 0.3485 V | 0.3361, 0.3485 V |
| TD | 80.83 ps | 80.73 ps | 114.60 ps | 114.34 ps | 58.8 ps | 58.67 ps |
| Sweep, one run at a time | 69.6 CPU-s | 27.9 CPU-s | 85.4 CPU-s | 30.8 CPU-s | 95.8 CPU-s | 36.5 CPU-s |
| Sweep in the bench | 71 s wall | 11 s wall, 18.5 CPU-s | 69 s wall | 11 s wall, 19.3 CPU-s | 105 s wall | 12 s wall, 19.9 CPU-s |

Below 0.30 V, and at 0.30 V at tt and ss, the band in use passes no clock either way, read as no edge or
beyond 1.5 periods. Every delay of the band in use that passes the clock came within 0.003 ps of the deck
before at tt, within 0.001 ps at ss and within 0.08 ps at ff, where the slowest point moved most. The points
beside the lock point at ss and ff moved with it by 0.1 mV, and their delays by 0.1 to 0.4 ps along the line.
TD moved by −0.11, −0.26 and about −0.13 ps at tt, ss and ff in the selector's run as the loop loads it, and
lies within 0.05 ps of the pairs' 80.714, 114.33 and 58.714 ps in the results above. The lock point moved by
less than a tenth of a millivolt, and the presets by a tenth of a millivolt in the last printed digit or not at
all. The sweep's CPU, one run at a time, fell to 0.36 to 0.40 of the deck before.

The whole bench at tt after the change gave the pair's start errors as +18.41 and −19.19 ps, its settled point
as +0.520 ps, its decay as 0.0022885 a cycle and the model's error as 4.50 %, against +18.45, −19.15, +0.535 ps,
0.0022897 and 4.45 % before, from the presets' shift of a tenth of a millivolt. The pair's TD, reset delay and
the model table's line delays stayed within 0.003 ps. It took 265 s wall and 467 CPU-s under a lighter load than
the run before (377 s, 614 CPU-s), so the bench's totals do not compare. The bias and pump DC decks now run
before the sweep, since their operating point gives nbias, and took 40 s wall at tt.

## Time step too small

ngspice with this kit can stop a loop run with a time step too small on a bench clock buffer, and a small change
of the start point moves or removes the stop (`doc/timestep.md`). A run that stops so is made once more with a
charge tolerance of 1e-16 C, and the log says so. No run of the pair stopped in the results above, so the
retry's cost on the pair is not measured. An earlier 200 ns loop run at ff took about twice as long at the
tighter tolerance as at the default.
