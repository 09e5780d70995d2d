# Mismatch bench

The mismatch bench (`scripts/mismatch_bench.tcl`) gives the static phase error of the phase detector and pump
under threshold mismatch, the pump's up/down ratio for the model's INL and the comparators' offsets. signoff
runs it at each corner as the command bench `mismatch`, with the bias, the PFD and the pump on transistors.

## Mismatch

Every transistor of the bias, the PFD and the pump gets its own threshold offset through `delvtrand`, drawn
from a Gaussian of sigma `sigma_vt_1fin / sqrt(nfin)` with `sigma_vt_1fin` = 15 mV, the corner parameter
(`scripts/mismatch.tcl`). The bench runs `mismatch_runs` (20) seeds, 1 to 20, each fixed by `.option seed`.
The seed line goes before the corner header, because the header carries a seed of its own and ngspice keeps
the first seed line it reads. A side comment on a device line (` $ ...`) would swallow the offset appended
after it, so the bench drops side comments first and checks that every device holds a live offset. It also
fails when all seeds give the same ratio, which is what a lost seed or lost offsets look like.

## Lock pattern

In lock the PFD compares the feedback edge with the clock edge (sel low) or with clk+TD (sel high), and the
modulator sets sel high in a fraction p = code/64 of the cycles. The loop is far slower than the modulator, so
vctl settles where the pump's charge, averaged over that mix of cycles, is zero. With the feedback x after the
clock edge, a sel-low cycle gives an up pulse of about x and a sel-high cycle a down pulse of about TD − x, both
plus the reset overlap. Their charges Q0(x) and Q1(x) are nearly straight lines in x, so the lock point at a
code is the x where

    (1 − p) Q0(x) + p Q1(x) = 0

and the static phase error of that seed is x − p × TD. Mismatch in the detector, in the pump's source and sink,
in its switches and in its servo all move the two lines, and so the lock point. A sweep of eight offsets for
each sel at tt and 0.375 V without offsets, made while the bench was developed, gave slopes between
neighbouring offsets within 7 % of each other, and the bench reads each lock point close to an offset that it
measured.

Running the loop itself would take 180 long transients a corner. The bench instead measures the two lines in
one short transient for each seed and control point.

1. The PFD is held in reset and vctl is held by a source, so the DC operating point settles the pump's balance
   servo with both currents in the dump node. The servo crosses over at 1 to 10 MHz and would need microseconds
   of transient.
2. At 20 ps vctl is let go on the pump's own 5 pF × cscale, at 80 ps a rise of clkd releases the PFD, and four
   cycles at 2 GHz follow. The feedback edge is placed at TD/2 and 0 with sel low, then at TD/2 and TD with
   sel high, so the pulses are as wide as the lock pattern makes them, up to TD.
3. The rise of vctl over each cycle, from 100 ps before its clock edge to 400 ps after, is that cycle's charge
   over the loop capacitor. The charge's scale drops out of the lock point and the ratio.
4. The offset x of each cycle is read at the PFD's inputs as the feedback rise less the reference rise, plus
   TD with sel high. A line through the two cycles of each sel gives Q0 and Q1.

The up/down ratio, as 1 + ε, is the slope of Q0 over the slope of Q1. Both slopes are taken over the same
pulse widths, from the reset overlap to TD/2 more than that.

The comparators are swept in a second deck of the same seed with the bias and the pump alone and the pump's
switch inputs held as the PFD holds them in reset. vctl runs from 0.19 to 0.56 V × vdd/0.70 in 2 mV steps,
the trip is where the comparator output crosses vdd/2, interpolated between steps, and the offset is the trip
less the threshold from the bias in the same sweep (vhigh for `above`, vlow for `below`, search low).
ngspice draws the offsets instance by instance in the order of the deck, and both decks place the bias and
the pump first, so they get the same draws. The bench checks this on the servo's offset at the middle point,
which differs by millivolts from one draw to the next, and fails on a difference over 20 µV.

## Bench set-up

| Item | Setting |
|---|---|
| Inputs | 2 GHz, ref, fbk, clkd and the PFD's reset from 20 ps edges behind 50 Ω and two 6-fin inverters |
| TD | 80, 115 and 60 ps at tt, ss and ff |
| Pump | band 3, trim 1, enabled, no preset, search low |
| Control points | vctl 0.25, 0.375 and 0.50 V × vdd/0.70 (low, middle, high) |
| Codes | 0, 32 and 63 |
| Loads | each PFD output drives the pump, 1 fF on each comparator output, {cwire} on every net between blocks |
| Time step | trap, largest step 2.5 ps |
| Runs | one for each seed and control point, one for each seed's comparators, two at once, one thread each |

TD is the loop bench's TD at the mux inputs (80.7, 114.3 and 58.8 ps) rounded to the 2.5 ps time step, so
that every edge of the pattern sits at the same place on the time grid. In runs without offsets at tt during
the bench's development, this cut the change of the up/down ratio at the low point between 2.5 and 1 ps steps
from 0.017 to 0.009. Band 3 at trim 1 has the least pump current of the untrimmed settings, so a given charge
error costs the most phase there.

The simulator's shunt of 1 GΩ from every node to ground drains vctl / 1 GΩ from the loop capacitor. No part of
the pump delivers that charge, so the bench adds it back. At tt it is worth about 0.1 ps at the high point.

## Figures

| Figure | Definition |
|---|---|
| `static_phase_error_ps` | worst over codes 0, 32, 63 and the three control points of \|mean\| + 3 sigma of the lock error over the seeds |
| `vctl_POINT_v` | vctl at each control point |
| `updown_ratio_mean_POINT` | mean of 1 + ε over the seeds |
| `updown_ratio_3sigma_POINT` | three times the sample sigma of 1 + ε over the seeds |
| `updown_error_pct` | worst over the control points of \|mean of ε\| + 3 sigma, in percent |
| `above_offset_mean_mv`, `below_offset_mean_mv` | mean of the comparator's trip less its threshold |
| `above_offset_sigma_mv`, `below_offset_sigma_mv` | sample sigma of the same |
| `above_offset_3sigma_mv`, `below_offset_3sigma_mv` | \|mean\| + 3 sigma of the same |

The bench also prints the mean, sigma and |mean| + 3 sigma of each code and control point. The sigmas are
sample sigmas over the 20 seeds. The row `static_phase_error` holds `static_phase_error_ps` to at most 6 ps.

The measurements are in `scripts/mismatch_measure.tcl` and their tests in `tests/mismatch_bench_test.tcl`.
The tests use an ideal pair of currents behind a PFD with a fixed reset overlap, whose lock points are known in
closed form, and check both directions of an up/down error, swapped ref and fbk, the worst picked from both
orders, and tables, sweeps and logs that are missing, short or hold a word.

## Results

The figures below come from runs of the bench at each corner through `signoff sim` with a configuration that
held this bench alone, on the schematics with estimated wire loads (there is no layout). The bias in those runs
was a revision of 36 transistors that had not been committed yet. Every figure is a transistor figure. The
first column is the pump before the change described in the pump's note on static phase error, the second is
the present pump, with LVT steering switches and a 192-fin balance servo whose mirror has a resistor under
each source.

| Corner | `static_phase_error_ps` before | `static_phase_error_ps` now | Worst case now | Row, at most 6 ps |
|---|---|---|---|---|
| tt | 11.116 | 6.739 | code 0, high | missed |
| ss | 7.944 | 5.788 | code 0, high | met |
| ff | 14.511 | 11.748 | code 0, middle | missed |

Mean and sigma of the lock error at code 32 with the present pump, in ps:

| Corner | Low | Middle | High |
|---|---|---|---|
| tt | −0.423 ± 1.849 | −1.034 ± 1.169 | −0.747 ± 1.778 |
| ss | 0.385 ± 1.337 | −0.460 ± 1.148 | −0.182 ± 1.742 |
| ff | 0.939 ± 2.774 | −2.761 ± 2.544 | −2.070 ± 2.633 |

Up/down ratio with the present pump, mean and three sigma:

| Corner | Low | Middle | High | `updown_error_pct` |
|---|---|---|---|---|
| tt | 1.0289, 0.0276 | 1.0019, 0.0117 | 0.9788, 0.0313 | 5.65 |
| ss | 1.0020, 0.0182 | 0.9853, 0.0099 | 0.9782, 0.0225 | 4.43 |
| ff | 1.0148, 0.1796 | 0.9711, 0.0608 | 0.9985, 0.0946 | 19.43 |

Comparator offsets at the tracking thresholds, in mV, the same before and after:

| Corner | above mean, sigma, \|mean\| + 3 sigma | below mean, sigma, \|mean\| + 3 sigma |
|---|---|---|
| tt | −0.914, 5.367, 17.014 | −0.119, 4.564, 13.811 |
| ss | −0.592, 5.820, 18.054 | 0.188, 4.366, 13.287 |
| ff | −0.655, 5.447, 16.997 | −0.070, 4.450, 13.419 |

The lock error of a seed is nearly the same at all three codes, so it is a fixed charge each cycle divided by
the pump current. That current spreads widely over the seeds. Before the change, the up charge of the TD/2 cycle
at the middle point ran from 49 to 175 aC at tt, 96 to 243 aC at ss and 32 to 153 aC at ff. At tt, seeds 9, 14
and 18 had nbias at 0.318, 0.313 and 0.314 V against 0.349 V at seed 10, and the sink carried 1.1 to 1.3 µA
against 4.2 µA.

### Check against long runs

Long runs of the lock pattern at tt, on the pump before the change, checked the bench's reading. They used this
bench's deck procedures, netlist and seeds with a 1 ps step and 48 cycles, sel low for four cycles and high for
four as at code 32, and the feedback at a fixed offset. Two offsets 6 ps apart gave the mean charge a pattern
on each side of zero, and the lock point is where the line between them crosses zero.

| Case, low point, code 32 | Long runs | Bench, 2.5 ps step | Bench, 1 ps step |
|---|---|---|---|
| no offsets | 0.92 ps | 1.19 ps | 0.96 ps |
| seed 9 | 7.73 ps | 8.54 ps | 7.93 ps |
| seed 14 | −7.49 ps | −6.79 ps | −7.04 ps |

The bench reads these lock points within 0.8 ps. The charge a pattern drifted by at most 0.3 aC from one pattern
to the next, about 0.02 ps, as the servo moved from its DC balance. The long runs were made once by hand with
scratch decks and are not part of the bench.

### Time step

The decks of seeds 9 and 14 at tt, with the pump before the change, were run again with a largest step of
1 ps.

| Seed, step | Ratio low, middle, high | Code 32 error low, middle, high (ps) |
|---|---|---|
| 9, 2.5 ps | 0.9344, 1.0213, 0.9662 | 8.54, −1.80, −8.09 |
| 9, 1 ps | 0.9494, 1.0187, 0.9555 | 7.93, −2.41, −7.63 |
| 14, 2.5 ps | 1.1156, 1.0107, 0.9433 | −6.79, −3.17, −1.11 |
| 14, 1 ps | 1.1487, 1.0062, 0.9267 | −7.04, −3.56, −0.93 |

Over all codes and points the lock error moved by up to 0.67 ps and the ratio by up to 0.033. A 1 ps step
would about double the bench's time.

### Run time

| Corner | Wall time before | ngspice CPU time before | Wall time now | ngspice CPU time now |
|---|---|---|---|---|
| tt | 181 s | 328 s | 170 s | 298 s |
| ss | 174 s | 309 s | 184 s | 325 s |
| ff | 207 s | 350 s | 200 s | 355 s |

The runs shared a machine of eight cores with other work. The ss and ff runs are over the five CPU-minutes a
corner that the project's CI budget gives this bench, and the tt run is just under it. A lock-pattern run spends
about three quarters of its time in the transient and a quarter in the operating point, which ngspice reaches
only by gmin stepping with these blocks. That operating point is fragile. With the same pump written with its
mirror resistors in another place in the subcircuit, seed 3 at the high point found no transient operating point
at tt and the bench failed, as it should when a run stops.

## What the bench leaves out

- The selector. ref and fbk come from the bench, so the mismatch between the selector's AND-OR mux and its
  dummy AND-OR, and the selector's first-edge shift after a select change, are not in these figures.
- The modulator's own sequence. Each transient has one select change, before the first sel-high cycle, so
  that cycle carries the change and the other sel-high cycle does not.
- The servo's shift in lock. Its balance is the DC one, with both currents in the dump node. In lock each
  current leaves the dump node during its pulses.
- vctl's ripple in the loop and the line's response to it.
- Bands and trims other than band 3, trim 1, and clocks other than 2 GHz.
- The error of the 2.5 ps time step, given under Results.
- The strobe's duty over seeds of the line and buffer, which is to be the bench's second part and is not
  built yet.
