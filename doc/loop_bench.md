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
2. **Band search and line sweep.** One ngspice run a point, two at once, each a copy of the line and the buffer
   on transistors as the blocks bench runs them (`blocks::line_deck`), driven by its own bench clock at 2 GHz.
   nbias is held by a source at the bias's level, the strobe is loaded by the selector's strobe input and 10 fF,
   and the clock by the selector's and the divider's clock inputs. The search sweeps band 0, the fastest, at
   0.25 to 0.50 V with the acceptance thresholds and two points 10 and 20 mV above vlow_in, and takes it where
   code 0's place (T) lies at or below vhigh_in and code 63's (T + 63/64 × TD) at or above vlow_in, each between
   two neighbouring points that passed the clock. Otherwise it sweeps the next slower band, as calibration's
   band search steps. TD comes from one run of the selector beside the sweep, with sel low, its clock also
   driving the line's and the divider's inputs, and ref, fbk and clkd loaded by the PFD's inputs as in the loop.
   It is read between the selector's two mux inputs at the second and third clock rises. A point runs 3.5
   periods from its operating point and is read at the third clock rise against the second. It counts only where
   the two delays agree within 5 ps under one and a half periods. The sweep keeps a largest step of 2 ps, since
   at 2.5 ps a point at ff stopped with a time step too small on the bench clock's pad. Two more points 15 mV
   either side of the lock point of code 32 join the sweep, since the line's gain bends too much between points
   50 mV apart for the model's straight lines, and the lock point and the presets are read again with them.
3. **Model table and trim.** With the pump's currents, the line sweep, TD and the loop capacitor from the
   netlist, the bench makes a parameter table for the phase-domain model, and the model's copy of the logic's
   trim step picks the trim in the band that the search took. The loop runs use that trim, as calibration would.
4. **Pump's charge.** Four runs of the bias, PFD and pump with vctl held at the lock point by a source whose
   current is recorded, at 1 ps steps, two at once. At the pair's band and trim and at the pump's least current
   at the lock point, one run has ref, fbk and clkd on one bench clock, as the blocks bench's injection run,
   and one drives the lock pattern of code 32, fbk TD/2 after each cycle's start and ref at the start for four
   cycles and TD after it for four, each from its own bench source and buffer. The line's runs beside the lock
   point also record the current of their vctl source, which gives the line's share of vctl's current.
4. **Pump's charge.** Four runs of the bias, PFD and pump with vctl held at the lock point by a source whose
   current is recorded, at 1 ps steps, two at once. At the pair's band and trim and at the pump's least current
   at the lock point, one run has ref, fbk and clkd on one bench clock, as the blocks bench's injection run,
   and one drives the lock pattern of code 32, fbk TD/2 after each cycle's start and ref at the start for four
   cycles and TD after it for four, each from its own bench source and buffer. The line's runs beside the lock
   point also record the current of their vctl source, which gives the line's share of vctl's current.
5. **Loop pair and held runs.** Four runs of the whole loop at code 32, two at a time. Each starts in standby
   (pump switches open), the PFD, selector and modulator run from 1 ns, and the pump switches close on a fall of
   clk at 4.27 ns. In the pair, vctl is preset so that the strobe sits 20 ps late (the late run) or 20 ps early
   (the early run) of the lock point that the sweep predicts, and the loop then runs alone for 24 ns. In the two
   held runs a source holds vctl at that lock point for 20 ns after the exit, one on the bench clock and one on
   a clock buffer of the kit's BUFx4 sizes (25 ps edges, two fins and then twelve), whose stiffer edge at the clk
   port tests the placement's dependence on the clock's edge.
6. **Model comparison.** The table is written again with TD and the PFD's reset delay from the pair, and the
   model runs a 20 ps step at code 32 in the chosen band and trim for the same 48 cycles. Its decay is compared
   with the pair's. Leakage, comparator offsets, injection, the selector's shifts and noise go in as zero in
   this table, which moves the model's lock point but not its decay. Two more tables carry the pump's charge
   and vctl's leakage from step 4, one for each pump setting, and the model's `offset` command gives the loop's
   settled offset on each at 2 GHz and code 32 in the pair's band and line, with the selector's path offset
   read from the pair added (see the settled offset below).

Every loop run uses a largest time step of 2.5 ps, chosen as in `doc/timestep.md`.

## The pair

In a first-order loop the error of each run is the settled point, plus the pattern ripple of the sigma-delta
modulator, plus a start error that decays by the same factor every cycle. Both runs see the same modulator
pattern from the same reset, so half their difference is the start error alone and decays cleanly. The bench
pairs each strobe edge of the late run with the edge of the early run placed against the same clock edge and
fits a straight line through log of the half-difference for the decay a cycle. The pair also gives the count,
the sign of the correction, the duty through select changes and the exit, and the power.

## The held runs

In lock the charge a cycle into vctl over a whole pattern of the modulator is zero. With vctl held the loop is
open, and the bench reads, over windows of 16 cycles (one pattern at code 32) from 2 ns after the exit, the
strobe's mean placement error and the charge a cycle into the held source. That charge is the simulator's own
integral of the source's current, in 1 pF through a current-controlled source, since a sum of the sampled current
missed its backward Euler steps at the sources' corners by up to 2 aC a cycle. Each window's error less its charge
over the pump's current in the lock pattern (`pump_current_ua`) is where the charge would be zero. The mean over
the later half of the windows is the settled point, and a run whose later half lies more than 0.3 ps from its
earlier half gives no settled point, since its servo or line has not settled, and the lock rows then have no
figure. Otherwise they take the held run of larger magnitude, and `lock_kit_clock` holds the run on the kit-sized
buffer.

The held point lies within about 3 ps of the settled one, so an error of 10 % in the current moves the reading
by about 0.3 ps at most. In development runs of 200 to 400 ns, with the charge summed from the sampled current, the
reading moved by at most 0.2 ps after the first 40 ns at tt and ss, while the line's delay at the held vctl and the pump's dump node still moved
(`doc/notes/loop-calibrated-band.md`).

## Figures

| Figure | Run | Definition |
|---|---|---|
| `settle_error_ps` | held runs | magnitude of `settle_signed_error_ps`, the lock rows' figure |
| `settle_signed_error_ps` | held runs | the held run's settled point of larger magnitude, positive where the strobe settles late |
| `held_bench_signed_error_ps`, `held_kit_buffer_signed_error_ps` | held runs | the settled point of each held run |
| `held_bench_drift_ps`, `held_kit_buffer_drift_ps` | held runs | the mean of each run's later half of windows less that of its earlier half |
| `held_kit_buffer_error_ps` | held run | magnitude of `held_kit_buffer_signed_error_ps`, the figure of `lock_kit_clock` |
| `pair_decay_per_cycle` | pair | per-cycle decay from a straight-line fit of log of the half-difference from 2 ns after the exit |
| `count_error` | both runs | strobe rises missing or extra against the clock after the exit, plus those more than a quarter period from their place, added over both runs |
| `correction_sign` | both runs | 1 where the mean error of the last 10 ns is smaller than that of the first 10 ns after the exit, −1 where larger, the lesser of the two runs |
| `duty_min_pct`, `duty_max_pct` | both runs | least and greatest strobe duty of any whole cycle from 2 periods after the PFD's release, through the exit, over both runs |
| `late_*`, `early_*` | each run | each run's count, sign, and mean error over the first and last 10 ns after the exit |
| `power_mw` | late run | mean current of the analog top's supply after the exit, times vdd |
| `td_ps` | both runs | mean delay from the clk mux input to the clkd mux input, rising edges |
| `reset_delay_ps` | both runs | mean width of the shorter pulse of each up and down pair after the exit |
| `band`, `trim` | sweep, model | the band that the search takes, and the trim that the model's copy of the logic's trim step picks in it |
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
| `settle_zero_charge_ps` | both runs | `path_offset_ps` plus `pair_zero_charge_offset_ps`, the pair's reading of the settled point while the pump and line still settle, a figure and not a gate |
| `model_offset_ps` | model | the model's settled offset in the pair's band and trim, signed as `settle_signed_error_ps` |
| `model_offset_injection_ps`, `_leakage_ps`, `_ratio_ps`, `_path_ps`, `_loop_ps` | model | its parts, each term alone, and the loop's offset without the path |
| `model_offset_difference_ps` | model, held runs | magnitude of `model_offset_ps` less `settle_signed_error_ps` |
| `model_offset_least_ps` | model | the model's settled offset with the pump at its least current, a figure and not a gate |

The placement error of a strobe rise is its time less the nearest clock rise one period plus 32/64 × TD earlier,
with TD measured in the same runs. Edges are the crossings of vdd/2, interpolated between time points. The tests
of these measurements are in `tests/measure_test.tcl`.

The error is measured at the strobe port against the clk port. The selector's skewed input inverters keep its
dependence on the two ports' edges small (`doc/notes/loop-calibrated-band.md`).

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
  which the model adds itself. The DC table's ratio is far smaller (see the README's results).
- The leakage out of vctl is the pump's standing current at the start of the run with ref and fbk together,
  with the bench's shunt of vctl, since the pair carries the same shunt, plus the line's current from its runs
  beside the lock point, which is into vctl.

The model's `offset` command runs the locked loop in the pair's band and trim with its line for 8000 cycles
or 12 time constants, whichever is longer, and averages the next 8192 cycles, whole patterns of the modulator.
It does so once with every term and once with each term alone, and adds the path offset. With the pump at its least current it runs on the pair's line with that
setting's currents, charge and leakage, since the settled offset in time does not depend on the line's gain.

The pair's charge windows give another reading of the settled point. Over windows of 16 cycles the rise of vctl
times the loop capacitance is the charge a cycle and the mean of fbk less ref the offset. A line through the
windows of both runs crosses zero charge at `pair_zero_charge_offset_ps`, and `settle_zero_charge_ps` adds the
path offset to it. It is read in the first 24 ns after the exit and gates nothing.

A hold study runs in place of the pair with `RATSTROBE_STUDY=hold` and two start offsets in ps from the sweep's
lock point in `RATSTROBE_HOLD_STARTS`, for `RATSTROBE_PAIR_RUN`. It prints each run's mean error over the first
and the last 128 cycles, whole patterns of the modulator, and the settled point from the charge windows of both
runs where those lie on both sides of zero offset. Runs started near the settled point move little, so their
drift shows which reading of the settled point holds. It is a development run and gives no row's figure.

## Time step too small

ngspice with this kit can stop a loop run with a time step too small on a bench clock buffer, and a small change
of the start point moves or removes the stop (`doc/timestep.md`). A run that stops so is made once more with a
charge tolerance of 1e-16 C, and the log says so. An earlier 200 ns loop run at ff took about twice as long at the
tighter tolerance as at the default.
