Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and working
concrete cases through it by hand and with small bit-level models. Each fault below was shown with a failing
case, and the plan was changed to fix it. No limit of the specification was eased. A second reading of the plan
found five more cases, listed after the first eleven.

Where a test is not built yet, the table names its row in ``signoff/pending``, where it stays until the test
exists and passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Standby exit released the PFD on the rise of clkd. At tt, 2 GHz, code 63 and a line 20 ps slow, the
       feedback edge arrives at 98.75 ps, after the release at about 92 ps, so the PFD pairs it with the next
       reference edge and drives toward a lock one period late.
     - blocks relock and lock rows
     - The PFD, selector and modulator run through standby. Only the pump switches open, and exit closes them on a
       fall of clk. The clkd release is kept for a cold start, where the line is preset below one period.
     - Loop bench phase-step run through a standby exit at code 32 (``scripts/loop.tcl``, rows
       ``lock_typical_count`` and ``lock_typical_sign``). The code 63 run at each corner and the model's relock
       over all codes are pending (``relock-code63-runs``, ``ratstrobe:spec:relock``).
   * - 2
     - The modulator's error states ran away at code 0, whose input sits on the quantizer's lower level, and a
       16-bit state wrapped in 120 cycles after code 63, leaving the strobe TD/2 late.
     - blocks INL and lock
     - States cleared on every code change and held clear with sel low at code 0, sized for their peak of 1568
       code steps (100352 LSB of 1/64 code), saturating with an overflow flag.
     - ``tests/rtl/sigma_delta_test.sv``: codes 63 to 0, 1 to 63 and back without reset, mean of sel over 8192
       cycles within 1/128 of code/64, no state beyond its bound. Calibration followed by codes 0, 1, 2 is
       pending with the logic bench (``ratstrobe:spec:logic_failures``).
   * - 3
     - The loss-of-reference watchdog sampled a clk4 toggle in pclk. At clock ratios from one PLL every sample
       sees the same level, so lor rises with the clock running.
     - blocks lock in mission mode
     - Request and acknowledge handshake between pclk and clk4, which cannot alias. lor gates the pump and PFD
       directly.
     - Pending with the logic bench (``lor-watchdog``, ``ratstrobe:spec:logic_failures``).
   * - 4
     - Pump up/down mismatch acts on pulses as wide as TD in lock. At ss, code 32, 15 % (3 sigma) puts the lock
       point 6.6 ps off and the end-point INL at 4.2 ps.
     - blocks static error and INL
     - One source and one sink conduct all the time and are steered into vctl or a dump node. A slow servo trims
       the source until the dump node stands at vctl, so balance rests on the same devices.
     - ``benches/pump.sp`` measures the settled balance. The mismatch bench is pending
       (``ratstrobe:spec:static_phase_error``).
   * - 5
     - A pump current copied from the starving current gives a loop gain that follows device strength and
       capacitor spread, 2.3:1 between ss and ff against the 2:1 allowed.
     - blocks bandwidth rows
     - 2-bit pump trim chosen at calibration from the half-settling time of a code step.
     - Pending with the model and calibration (``ratstrobe:spec:bandwidth_low``, ``ratstrobe:spec:bandwidth_high``).
   * - 6
     - The band budget ignored the capacitor spread and measured span at the rails. The slowest band fell to
       625 ps at ff against 775.
     - blocks span and overlap
     - Span and overlap measured at the tracking thresholds, with MOS band loads.
     - Pending with the blocks bench (``ratstrobe:spec:span_short``, ``ratstrobe:spec:span_long``,
       ``ratstrobe:spec:band_overlap``).
   * - 7
     - Acceptance and lock used the same thresholds, so a code-63 target a few ps inside vlow was accepted and
       lock then toggled.
     - degrades margin
     - Acceptance on inner thresholds, lock on the tracking thresholds with hysteresis.
     - The pump's comparators switch between the two sets. The logic case is pending (``calibration``).
   * - 8
     - A behavioural-line settling run compares the line gain with itself, and ten cycles remove only 0.44 ps of a
       20 ps step.
     - blocks model agreement
     - An all-transistor run of 100 ns from lock with a 20 ps step, fitted per cycle.
     - The loop bench's pair of all-transistor runs from 20 ps either side of lock, whose decay fit has unit tests
       with a known rate and twice that rate (``tests/measure_test.tcl``), and row ``model_agreement``.
   * - 9
     - The correction sign from ten cycles is decided by the modulator pattern 19 to 31 % of the time, and the loop
       bench's run time was not budgeted.
     - degrades margin
     - Count and sign from the 100 ns phase-step run, the time step chosen by a convergence check, run times
       recorded.
     - Count and sign from the loop bench's pair, both runs. ``.ci/run`` prints each run's time from the bench log.
   * - 10
     - The kit's DFFHQNx1 takes 69 ps clock-to-output at ss, against 85 ps for flop and AND-OR.
     - blocks select window
     - A custom select flop of at most 45 ps at ss.
     - ``benches/selector.sp`` and row ``select_window`` of the timing bench at every corner.
   * - 11
     - A shift of the selector's first edge after a select change moves the mean, which the INL budget left out.
     - degrades margin
     - 0.2 ps of the INL budget, measured by the selector bench and used by the model.
     - ``benches/selector.sp`` prints the shift, and the blocks bench measures it in its timing deck for the
       model's INL.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - At ss and 2.4 GHz the fastest band must reach 417 ps with about 7 ps to spare at the acceptance
       threshold, which is 3.5 mV at 2 ns/V. A comparator pair of 16 fins has a 3-sigma offset near 16 mV, so the
       ``above`` comparator can fire in the fastest band and calibration ends in cal_fail although the line
       could lock.
     - blocks span and calibration
     - Span and overlap are to be measured at the acceptance thresholds moved inward by the comparators' 3-sigma
       offset from the mismatch seeds, and the bands placed to meet the rows there.
     - Pending (``review-comparator-offset``), with the blocks and mismatch benches.
   * - 13
     - After a long standby, droop can slow the line by more than a period. One reference edge then arrives with
       UP already set, the pairing slips by one, and exit pulls the line toward two periods, where no band
       reaches and lock stays low.
     - blocks relock
     - At standby exit, if either tracking comparator fires, the sequencer makes a cold start in the kept band.
     - Pending with the sequencer (``review-long-standby``).
   * - 14
     - The gated INL figure came from a balanced nominal pump. A 5 % residual imbalance at ss gives 1.44 ps of
       INL from the pump alone while every row passes.
     - blocks INL
     - The blocks bench is to run the pump's fixed mismatch seeds and take blocks.inl_ps from the worst
       3-sigma up/down ratio over the control range.
     - Pending (``review-inl-mismatch``, ``ratstrobe:spec:inl``).
   * - 15
     - A few ps of sampler offset or static error moves the trim step's half-settling point, so calibration can
       pick a trim that puts the bandwidth under 0.5 MHz while the computed rows pass.
     - blocks bandwidth rows
     - Time both the 0 to 63 and 63 to 0 steps and use their sum, which cancels the offset to first order, and
       compute the bandwidth rows with the trim chosen under the measured sampler offset.
     - Pending with calibration and the model (``review-sampler-offset``).
   * - 16
     - A servo that only holds the dump node still leaves it at no set voltage. 0.1 V between dump and vctl
       moves each source's output node by 0.1 V at every switch, 30 aC a cycle on 0.15 fF, which the loop
       cancels with 10 ps of phase error.
     - blocks static error
     - The servo compares the dump node with vctl and trims the source until they are equal, so the currents
       balance where they are used and no charge is shared at a switch.
     - ``benches/pump.sp`` prints dump minus vctl and the charge a cycle with equal up and down pulses.

Review of the first loop
------------------------

The first loop on transistors was read again, with short runs of the line and buffer at ss and two loop runs at
the range's corners. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 17
     - The strobe's duty is not held. At ss, 2 GHz, a 1-sigma offset on one device of one line stage moves
       the duty by about 5 points, and offsets on every line device gave 13 to 59 %. At ss, 2.4 GHz, code 63
       the duty is about 44.9 % with no mismatch. The loop places only the rising edge.
     - blocks duty rows
     - A first attempt, a line that restores its edges every second stage and a slow duty corrector in the
       strobe buffer, held 49.8 to 50.1 % at every corner without mismatch but spread 4 points (sigma) over
       the seeds (``doc/notes/vcdl-duty-restoring-attempt.md``). The second line starves only the pull-downs
       of twenty loaded stages, so that each edge ramps on the same kind of device and current in every
       other stage and a shared error moves both edges alike (``doc/notes/vcdl-nmos-starved-line.md``).
     - Row ``duty_mismatch`` of the project's configuration, from the mismatch bench's 20 seeds of the line
       and buffer at 1.6 GHz, code 63 and 2.4 GHz, code 0. The loop bench's duty rows at 2 GHz, code 32,
       through select changes and the standby exit. The blocks bench's duty at the lock points of codes 0
       and 63 at 1.6 and 2.4 GHz.
   * - 18
     - The line follows its supply, −0.45 ps/mV (rise) and −0.78 ps/mV (fall) at ss, 1.6 GHz, partly because
       vfix comes from a PMOS with its gate at vss.
     - degrades margin
     - The restoring attempt took vfix from the bias's current. The sensitivity changed sign and did not
       shrink (+0.9 to +1.2 ps/mV at 1.6 GHz). The second line copies its fixed share from the bias's nbias
       and moves by +0.24 to +0.50 ps/mV in its own bench. A regulated line supply is left for after the
       specification is met.
     - ``benches/vcdl.sp``, the development runs of ``doc/notes/vcdl-nmos-starved-line.md``, and the blocks
       bench's rise and fall figures in ps/mV at 1.6 and 2.4 GHz.
   * - 19
     - The bias held vfast on 150 pF of 161 pF in all, about a quarter of a mm² for one DLL.
     - degrades area and start-up
     - vfast is driven by a unity-gain amplifier with a slew boost, and the reservoir is gone. The design
       holds 11.95 pF in all at cscale 1.
     - ``benches/bias.sp`` at tt, ss and ff and at −40 and 125 °C: start-up, vfast, and a preset of 5 pF ×
       cscale from 0 V and from vdd landing inside the acceptance window within 159 ns.
   * - 20
     - CI took 55 minutes on 8 cores and about 190 CPU-minutes, 150 of them in three settling runs of 1 µs.
     - blocks landing
     - The settling run on stand-ins is gone. The loop bench's pair of 60 ns all-transistor runs from either
       side of lock gives the settled point and the decay (row 28, ``doc/loop_bench.md``). The budget is now
       100 CPU-minutes and 30 minutes (row 33).
       The loop bench sweeps only the band in use, found by a probe at the middle of the acceptance window.
       A time-step study with the transistor pump at 1, 2.5, 5 and 10 ps kept 2.5 ps
       (``doc/timestep.md``). Every bench prints its wall and CPU time.
     - ``.ci/run`` prints each bench's time, their sum, the wall time and the CPU time of the whole run.
   * - 21
     - Set-up on a fresh machine copied ``../shared/lock``, which a clone lacks, and ``make`` took an hour.
     - degrades use
     - Set-up is ``make`` (the blocks bench at tt) and ``make test``. Bench targets run through ``signoff
       sim``, ``scripts/header.tcl`` is gone, and the lock copy is a maintainer's note in the README.
     - Tried from a clone with nothing beside it (``.ci/run`` with an empty HOME).

Review of the second loop
-------------------------

The second loop was read again with runs of the blocks bench at tt, the mismatch bench at other pump settings,
the model on the blocks bench's own tables, and all-transistor loop runs at three of the range's corners and on
either side of lock. The plan was then revised and read once more by hand against the specification, which
added rows 30 to 34. No limit was eased. Rows still open name their line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 22
     - The static phase error was judged at band 3, trim 1, 7.0 µA, while the least current was 3.8 µA. At ff,
       band 0, trim 0 the mismatch bench gave 7.75 ps against 6.
     - blocks static_phase_error
     - Judge the row at the least current calibration can pick and repair the pump's fixed charge and servo
       offset until it holds there.
     - The mismatch bench at band 0, trim 0, the least current of the trim table at every corner. The row is
       missed there (``ratstrobe:spec:static_phase_error``) with seven pump changes recorded in
       ``doc/notes/pump-fixed-charge.md``.
   * - 23
     - The INL took the pump's ratio from DC sweeps (0.875 % at tt) while the pump in the lock pattern shows 3.8
       to 8.3 %. The model's INL on the tt table is 0.73 ps at 3.8 % and 1.03 ps at 5.4 %.
     - blocks INL
     - The model takes the code-dependent part of the pump's error in the lock pattern at the least current,
       measured in the blocks bench's own run, with the fixed charge a cycle kept apart.
     - The blocks bench's lock-pattern runs of bias, PFD and pump over its seeds at the least current and the
       ends of the control range (``doc/blocks_bench.md``). The row is missed (``ratstrobe:spec:inl``,
       ``doc/notes/pump-lock-pattern-error.md``), so the pump-servo fault on it cannot show a catch
       (``ratstrobe:faults:pump_servo_open``).
   * - 24
     - Relock was counted from the ideal placement, so the loop's static offset (1.33 ps at tt) left 0.67 ps
       of the 2 ps window, which the 32-cycle mean's pattern ripple crosses again and again.
     - blocks relock
     - Count relock from the loop's own settled point over whole modulator patterns.
     - Open (``ratstrobe:spec:relock``).
   * - 25
     - Calibration's trim target is a count of clk4 cycles, so it aims at 0.56 MHz at 1.6 GHz and 0.84 MHz at
       2.4 GHz, and the model reads the line's gain as straight lines between points 50 mV apart.
     - blocks bandwidth rows, model agreement
     - A target in time for the clock in use, finer trim steps, and a smooth gain in the model.
     - The trim steps are in (row 30). The target in time and the model's smooth gain are open
       (``review-trim-target-time``, ``review-model-smooth-gain``).
   * - 26
     - The line had twenty loaded stages and two end stages, not the specification's eight.
     - blocks conformance
     - Eight stages, each of two inverters that starve only their pull-down, one ramping each edge, with the
       band loads (``doc/notes/vcdl-eight-stage-line.md``).
     - The blocks bench's span, overlap and gain at every corner, each clock's table from runs at that clock
       alone, and the mismatch bench's duty over seeds.
   * - 27
     - Standby holds vctl against 2.15 nA at tt, so 20 ps of error builds up in about 23 µs, and nothing states
       how long standby may last.
     - degrades use
     - Print the leakage at every corner and at −40 and 125 °C with the standby time to a 20 ps error.
     - Open (``review-standby-length``). The blocks bench prints ``standby_leakage_na`` at each corner.
   * - 28
     - The lock rows' settled error came from a settling run on a stand-in line and divider, extrapolated at
       the model's rate. Two all-transistor runs either side of lock settled at +1.7 to +1.8 ps at tt and
       +2.28 ps at ss.
     - blocks lock rows
     - The settled error from all-transistor runs whose decay and settled point are fitted apart.
     - The loop bench's pair of 60 ns all-transistor runs from 20 ps either side of lock, its decay from their
       half-difference, its settled point from their mean and from their charge windows, the larger taken, and
       the model's settled offset beside it on the bench's own runs of the pump's charge, the line's current and
       the selector's paths (``doc/loop_bench.md``, ``doc/notes/loop-settled-offset.md``). The selector's paths
       were matched (``doc/notes/selector-buffer-path-match.md``). ``model_offset`` is missed and the two
       readings part while a node drifts after the exit (``loop-settled-readings``).
   * - 29
     - Each circuit fault reran the whole blocks bench at three corners, and a loaded machine stretched the ss
       blocks bench past its 15-minute limit, so the run ended FAIL and both faults read as catching nothing.
     - blocks landing
     - TD, the select window and the divider ratio move to a short bench of their own, and each bench's time
       limit is at least twice its quiet wall time at its slowest corner.
     - The ``timing`` bench, which the select-flop fault reruns, and the benches' ``minutes`` in
       ``signoff/ratstrobe.toml``.
   * - 30
     - Two trim bits at steps of about 1.12 span 1.4:1, against the 3.2:1 between what ss at 2.4 GHz, code 0
       and ff at 1.6 GHz, code 63 need.
     - blocks bandwidth rows
     - A four-bit trim in steps of at most 1.12 over at least 3.5:1, through the pump, the ports, the BAND
       register and the model (``doc/notes/pump-four-bit-trim.md``).
     - The blocks bench's ``pump_trim_step_max`` and ``pump_trim_range_min`` at every corner, the logic
       bench's trim case, and the RTL against the model's trim step at every sum.
   * - 31
     - Counting relock from the ideal placement ties it to the static offset, which another row allows up
       to 6 ps, so a die within static_phase_error could never relock by that count.
     - blocks relock
     - Relock from the loop's settled point, over whole modulator patterns or with the ripple budgeted.
     - Open with row 24 (``ratstrobe:spec:relock``).
   * - 32
     - Repairing the static error at the least current before the trim reached below it would have raised the
       charge-over-current errors by about 1.6 at the new least current.
     - blocks static_phase_error and INL
     - The trim's range comes first, with the line, and the mismatch bench and the INL take their setting
       from the pump's trim table.
     - The four-bit trim is in. The least-current setting is open with rows 22 and 23.
   * - 33
     - Aiming the pump-servo fault at an own test would leave no circuit fault that moves a model row, and a
       quiet run took 238 CPU-minutes on a machine about 1.5 times slower, which on two cores would not finish
       in two hours.
     - blocks the faults rule and landing
     - The pump-servo fault stays on the INL row, the blocks bench is kept near 5 minutes a corner, and the
       budget is 100 CPU-minutes and 30 minutes on 8 cores with every fault rerun.
     - ``signoff run`` faults, three of four caught, the pump-servo fault open while the inl row fails
       without it, and the times ``.ci/run`` prints: 97.2 CPU-minutes and 1034 s in its clean-clone run, with
       the lock rows judged in calibration's band from runs with vctl held.
   * - 34
     - The static-error budget still granted 1 ps of injection and 1.5 ps of systematic error, more than the
       0.5 ps nominal offset now budgeted, and its terms add to 5.6 ps, not 3.9.
     - degrades margin
     - The offset is budgeted as a charge a cycle at the least current (about 1.2 aC) plus about 1 nA of
       leakage at 125 °C.
     - The loop bench prints the model's settled offset at the least current (``model_offset_least_ps``),
       1.4 to 1.8 ps early, and the mismatch bench the static phase error there. Both are over the budget
       with the pump as it stands (``ratstrobe:spec:static_phase_error``).
   * - 35
     - The lock rows were read outside calibration's band. In band 0 behind a BUFx4-sized clock the strobe
       settled 1.97 ps early at tt.
     - blocks lock rows
     - Band search as calibration, skewed selector inputs.
     - Loop bench held runs on two clocks (``lock_kit_clock``).
