# Mismatch bench

The mismatch bench (`scripts/mismatch_bench.tcl`) gives the static phase error of the phase detector and pump
under threshold mismatch, the pump's up/down ratio for the model's INL, the comparators' offsets, and the
strobe's duty over seeds of the line and buffer. signoff runs it at each corner as the command bench
`mismatch`, with the bias, the PFD, the pump, the line and the buffer on transistors.

## Mismatch

Every transistor of the bias, the PFD, the pump, the line and the buffer gets its own threshold offset through
`delvtrand`, drawn from a Gaussian of sigma `sigma_vt_1fin / sqrt(nfin)` with `sigma_vt_1fin` = 15 mV, the
corner parameter (`scripts/mismatch.tcl`). The line's and buffer's offsets go on every subcircuit they
instantiate at any depth, so the line's stages get them whatever the stage subcircuit is called. The bench
runs `mismatch_runs` (20) seeds, 1 to 20, each fixed by `.option seed`. The seed line goes before the corner
header, because the header carries a seed of its own and ngspice keeps the first seed line it reads. A side
comment on a device line (` $ ...`) would swallow the offset appended after it, so the bench drops side
comments first and checks that every device holds a live offset. It also fails when all seeds give the same
ratio or the same duty, which is what a lost seed or lost offsets look like.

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
   of transient. ngspice starts that operating point from nodesets, the seed's own comparator sweep at the
   same vctl for the bias and the pump and a run without offsets for the PFD and the bench's inputs (see Run
   time).
2. At 20 ps vctl is let go on the pump's own 5 pF × cscale, at 80 ps a rise of clkd releases the PFD, and four
   cycles at 2 GHz follow. The feedback edge is placed at TD/2 and 0 with sel low, then at TD/2 and TD with
   sel high, so the pulses are as wide as the lock pattern makes them, up to TD.
3. The rise of vctl over each cycle, from 100 ps before its clock edge to TD + 150 ps after it, is that
   cycle's charge over the loop capacitor. The charge's scale drops out of the lock point and the ratio. The
   run ends 5 ps after the last window.
4. The offset x of each cycle is read at the PFD's inputs as the feedback rise less the reference rise, plus
   TD with sel high. A line through the two cycles of each sel gives Q0 and Q1.

The up/down ratio, as 1 + ε, is the slope of Q0 over the slope of Q1. Both slopes are taken over the same
pulse widths, from the reset overlap to TD/2 more than that.

A cycle's charge has settled 150 ps after its last input edge. At tt the rise over windows 250 to 500 ps long
differed by 0.01 to 0.02 µV a 50 ps, the drift of vctl between cycles, against about 1.9 µV a picosecond of
offset. At ss, with TD at 115 ps, the sel-high cycles moved by up to 0.04 µV between the ends of their pulses
and 250 ps after the clock edge, and not after that. The windows once lasted the whole period of 500 ps.

The comparators are swept in a second deck of the same seed with the bias and the pump alone and the pump's
switch inputs held as the PFD holds them in reset. vctl runs from 0.1905 to 0.5595 V × vdd/0.70 in steps of
0.125/63 V × vdd/0.70 (1.98 mV at tt), so that the sweep passes through the three control points. The trip is
where the comparator output crosses vdd/2, interpolated between steps, and the offset is the trip less the
threshold from the bias in the same sweep (vhigh for `above`, vlow for `below`, search low). The sweep writes
every node to a rawfile, and its points at the control points become the nodesets of the seed's lock-pattern
runs, which therefore start after it.
ngspice draws the offsets instance by instance in the order of the deck, and both decks place the bias and
the pump first, so they get the same draws. The bench checks this on the servo's offset at the middle point,
which differs by millivolts from one draw to the next, and fails on a difference over 20 µV.

## Strobe duty

The loop places only the strobe's rising edge, and a pulse-width error in one starved stage grows through the
stages after it, so the duty is measured over the seeds of the line and buffer at the range's corners. The
bench takes two of them, the two ends of the line's delay range: 2.4 GHz at code 0, the shortest delay and the
shortest period, and 1.6 GHz at code 63, the longest delay (T + 63/64 TD), where the stages run slowest. The
two other corners are left out for time. The points cost 100 to 260 CPU-s a corner together with the present
line (see Run time). 2.4 GHz at code 63 has the longest delay for its period, and the design review (finding
17) found the lowest duty without mismatch there at ss (44.9 %), so it is the first to add, as one more entry
of `duty_points`.

A point is measured in three steps.

1. On the line without offsets, the bench finds the band and vctl that give the point's delay. As the
   calibration does, it takes the fastest band whose slow end (vctl at the low control point) reaches the
   delay, then closes on it inside the band to within 3 ps by secant steps on the inverse of the delay, which
   the starved line makes nearly straight in vctl. At tt the inverse delay of band 1 rose by 6.0 /ns a volt
   from 0.25 to 0.31 V and by 5.9 /ns a volt from 0.31 to 0.50 V, while the delay's own slope fell from 3.1 to
   1.4 ps a mV. Each run of the search is a short transient of two clock pulses, whose second pulse's delay lay
   within 0.5 ps of the sixth's. The search fails where no band reaches the delay, where the bands leave a gap,
   or after eight runs.
2. Two runs without offsets, at that vctl and 10 mV × vdd/0.70 above it, give the point's duty without
   mismatch and the slope of duty on delay, and the line's gain.
3. At the first point, 2.4 GHz at code 0, each seed starts at that vctl. At the later points a seed starts
   where the line without offsets, sped by 1.5 times the seed's speed error at the first point, meets the
   delay, read off the runs of steps 1 and 2 on the inverse of the delay. The speed error is the delay without
   offsets over the seed's delay at the same vctl, less one. In the runs of the bench before it started so,
   the error at 1.6 GHz, code 63 was about 1.5, 1.8 and 1.4 times the one at 2.4 GHz, code 0 at tt, ss and ff.
   This sets only where the seed's servo starts. The loop would move vctl until the seed's strobe rises on the target,
   so the bench steps vctl by secant on the seed's own delay, with the gain from step 2 for the first step,
   until the delay lies within 30 ps of the target, in at most three runs. The rest of the miss is taken by the
   slope of duty on delay between the seed's two nearest runs where they lie on either side of the target, and
   by the slope without offsets otherwise. Where the last two runs lie on either side of the target and
   neither within 30 ps, both settled, the seed's duty is read at the target on the line through them, and
   the seed counts as `line`. Two runs on one side are not extrapolated, since at ff a seed's duty bent by up
   to a point between runs 60 ps apart. A seed that the band cannot bring to the target within three runs, or
   whose target lies beyond the band's ends, counts as unlocked, and its duty is the share of time its strobe
   spends high in the run nearest the target. A strobe that has stopped counts 0 or 100 %.

The figure is `duty_mismatch_pct`, |mean − 50| + 3 sigma of the seeds' duties in points, at the worse of
the two points. The row `duty_mismatch` holds it to at most 5.

A strobe run starts from the operating point with the clock low, and the clock then runs on. In the search and
the runs without offsets, the k-th rise of the strobe belongs to the k-th rise of the clock. A seed's line can
drop its first pulses while it starts, so in a seed's run the pulse of the k-th clock rise is the strobe rise
within half a period of that clock rise plus the target. The delay is the time between the two rises, and the
duty of a pulse is its high time at vdd/2 over the clock's period. The bench measures the pulse of the last of
`duty_pulses` (4) clock pulses and counts the run as not settled when its duty differs from the pulse before by
more than 0.25 points or its delay by more than 0.5 ps. Such a run is made again at a largest step of 2.5 ps,
and if it still has not settled, with `duty_pulses_long` (16) pulses at that step. Both counts stand near the
top of the script, and a buffer with a slow duty corrector needs them raised until its corrector settles within
them. The clock keeps running after the measured pulse because the next
rise moves the pulse's fall by a few picoseconds.

The first pulse comes out of the operating point 5 to 19 points short, and from the second on the duty creeps
up by under 0.1 points a pulse. In the seeds' runs of six pulses that the bench made before it took four, the
fourth pulse lay 0 to 0.07 points below the sixth at tt and ss. The third lay up to 0.17 points below the
sixth and differed from the second by up to 0.38 points, more than the settling tolerance, so three pulses
would send many runs to 16. At ff the 5 ps step makes some runs jump by up to half a point from pulse to pulse,
and there the fourth lay from 0.17 points below the sixth to 0.23 above it.

The deck feeds the clock through 50 Ω and two 6-fin inverters with 20 ps edges, as the other benches do, and
loads the strobe with 10 fF × cscale and a copy of the selector's strobe input (its 3-fin inverter and the two
stages behind it), with {cwire} on every net between blocks. The line and buffer are instantiated in one
place, `mismatch_deck::line_instances`. When the redesigned line or buffer takes `nbias` from the bias, that
port goes on those lines, and the deck brings in the bias, enabled, with its own offsets. The bench checks
each instance against its subcircuit's ports and fails on a difference. Band and vctl come from the search
above, so a line with other gains needs no change here.

## Bench set-up

| Item | Setting |
|---|---|
| Inputs | 2 GHz, ref, fbk, clkd and the PFD's reset from 20 ps edges behind 50 Ω and two 6-fin inverters |
| TD | 80, 115 and 60 ps at tt, ss and ff |
| Pump | band 0, trim 0, enabled, no preset, search low |
| Control points | vctl 0.25, 0.375 and 0.50 V × vdd/0.70 (low, middle, high) |
| Codes | 0, 32 and 63 |
| Loads | each PFD output drives the pump, 1 fF on each comparator output, {cwire} on every net between blocks |
| Time step | trap, largest step 2.5 ps |
| Lock-pattern windows | from 100 ps before each clock edge to TD + 150 ps after it |
| Strobe points | 2.4 GHz at code 0, then 1.6 GHz at code 63, band and vctl from the search without offsets |
| Strobe inputs | clock with 20 ps edges behind 50 Ω and two 6-fin inverters, band and vctl from sources |
| Strobe load | 10 fF × cscale and a copy of the selector's strobe input, {cwire} on clk, line and every net between blocks |
| Strobe runs | 4 clock pulses (16 where not settled, 2 in the search), trap, written every 2.5 ps, largest step 5 ps |
| Operating points | by source stepping alone where Newton fails in the comparators' sweeps, the strobe runs and the run of operating points without offsets, and made again as ngspice's default (gmin stepping first) where that fails; the lock-pattern runs from nodesets |
| Runs | one for each seed and control point, one for each seed's comparators, one to three strobe runs for each seed and strobe point, the search and two runs without offsets for each strobe point, one run of the operating points without offsets, two at once, one thread each |

TD is the loop bench's TD at the mux inputs (80.7, 114.3 and 58.8 ps) rounded to the 2.5 ps time step, so
that every edge of the pattern sits at the same place on the time grid. In runs without offsets at tt during
the bench's development, this cut the change of the up/down ratio at the low point between 2.5 and 1 ps steps
from 0.017 to 0.009. The pump runs at band 0 and trim 0, the least current of its trim table at every corner
(2.3 to 2.7 µA), since a charge that moves every code alike costs the most phase there. The bench ran at band 3
and trim 9 (about 7 µA) before, and its figures there are not comparable with those at the least current.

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
| `duty_mismatch_pct` | worse of the two strobe points of \|mean − 50\| + 3 sigma of the strobe's duty over the seeds, in points |
| `duty_vctl_v_POINT` | vctl at which the line without offsets meets the point's delay |
| `duty_mean_pct_POINT`, `duty_sigma_pct_POINT` | mean and sample sigma of the strobe's duty over the seeds |

The bench also prints the mean, sigma and |mean| + 3 sigma of each code and control point, and for each strobe
point its band, target delay, duty without offsets, slope of duty on delay, the count of locked, line, lost
and unlocked seeds with the reason for each unlocked one, and every seed's duty. The sigmas are sample sigmas over
the 20 seeds. The row `static_phase_error` holds `static_phase_error_ps` to at most 6 ps. Last it prints each
part's runs, CPU seconds and Newton iterations, and the same for every run (see Run time).

The measurements are in `scripts/mismatch_measure.tcl` and their tests in `tests/mismatch_bench_test.tcl`.
The tests use an ideal pair of currents behind a PFD with a fixed reset overlap, whose lock points are known in
closed form, and check both directions of an up/down error, swapped ref and fbk, the worst picked from both
orders, and tables, sweeps and logs that are missing, short or hold a word. For the strobe they use a clock
and a strobe drawn with known delay and high time: 48 % read as 48 % and its complement as 52 %, a strobe
delayed past one period still paired with its own clock edge, a pulse moved by 2 ps failing the settling
check, stuck strobes at 0 and 100 %, the duty's spread from both sides of 50 % and from both orders of the
points, and the band search and the seed's servo on a made-up line whose delay is known in closed form,
including a target beyond the band, a gap between bands, a gain of the wrong sign and lost edges. On that
line, whose inverse delay is straight in vctl, the search meets its target in one step inside the band, and
the vctl for a delay from runs in either order comes out at its closed form. The seed's duty takes the slope
through a run on the far side of the target and not through a nearer one on the same side, and the line
through two runs is only offered where they lie either side of the target. Windows of the lock pattern that
hold each cycle's charge read the same lock errors as whole periods, and windows that end before the charge
lands fail. Rawfiles, operating points and runs that are missing, short or hold a word fail. The CPU time of a
run reads 1.64 and 0.01 s as 1.65 s in either order, the iteration count of a log is its total and not the
transient's, and a time or log without its figure, with a word in it or with two counts fails. Every run's
name maps to its part, and a name of no part fails. A deck made for source stepping gains its option and the
transient operating point switched off and nothing else, and one without its option line or control section
fails. Band and trim reach the pump's select inputs bit by bit, which the tests check at band 0, trim 0
and at two settings whose words have unequal bits.

## Results

### At the least current

The bench runs at band 0, trim 0. Each figure comes from one run of the bench at its corner through
`signoff sim signoff/ratstrobe.toml mismatch`, on the schematics with estimated wire loads, and every figure is a
transistor figure. Before is the pump as it stood when the bench moved to band 0, trim 0 (build folders
`before-tt`, `before-ss`, `before-ff`), and now is the pump with a one-fin pmos beside each sink switch
(`final-mismatch-tt`, `-ss`, `-ff`).

| Figure | tt before, now | ss before, now | ff before, now | Limit |
|---|---|---|---|---|
| `static_phase_error_ps` | 8.228, 8.582, missed | 42.177, 9.323, missed | 11.612, 17.671, missed | at most 6 |
| Worst case | code 0 high, code 32 middle | code 63 high, code 0 high | code 0 high, code 0 middle | |
| `updown_error_pct` | 8.552, 10.943 | 37.218, 4.334 | 15.998, 12.130 | |
| `above_offset_3sigma_mv` | 16.104, 15.705 | 16.102, 15.887 | 16.263, 15.852 | |
| `below_offset_3sigma_mv` | 20.804, 20.331 | 21.098, 20.975 | 20.980, 20.163 | |
| `duty_mismatch_pct` | 2.533, 2.533 | 2.011, 2.011 | 2.758, 2.758 | at most 5 |
| Bench user CPU | 213, 239 s | 227, 257 s | 291, 316 s | |

Up/down ratio now, mean and three sigma:

| Corner | Low | Middle | High |
|---|---|---|---|
| tt | 1.0428, 0.0667 | 1.0014, 0.0196 | 0.9902, 0.0185 |
| ss | 1.0112, 0.0195 | 0.9863, 0.0134 | 0.9800, 0.0233 |
| ff | 1.0179, 0.1034 | 0.9769, 0.0773 | 0.9710, 0.0664 |

The two pmos devices come after the steering switches in the pump, so every device after them draws another
offset, which moved the comparators' figures by up to 0.8 mV. The line and buffer draw their own and the duty
did not move. At ss before, seed 13 ran the balance servo to its rail at the high point, with the dump 139 mV
above vctl and a ratio of 1.51, which set both the row and the ratio there. The note on the pump's fixed charge
gives the attempts and what is left: the fixed charge a cycle still runs from about −2 to +7 aC over the control
range, and the pump current at band 0, trim 0 spreads from 0.74 to 5.5 µA over the seeds at ff.

### At band 3, trim 9

The bench ran at band 3, trim 9 before. The design then, with the second line and the pump whose current was
raised by 1.4 (a 7-leg sink and a 64-fin source), gave the following. Each figure comes from one run of the present bench at its corner through
`signoff sim signoff/ratstrobe.toml mismatch`, on the schematics with estimated wire loads. Every figure is a
transistor figure. The column before gives the same run of the bench as it stood before the cuts under Run time,
with six pulses a strobe run and windows of a whole period.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `static_phase_error_ps` | 3.318 (3.371 before) | 4.673 (4.721) | 4.222 (4.264) | at most 6 |
| `updown_error_pct` | 3.842 (3.843) | 3.887 (3.887) | 5.354 (5.354) | |
| `above_offset_3sigma_mv`, `below_offset_3sigma_mv` | 19.214, 16.208 (the same) | 20.011, 16.803 (the same) | 19.609, 17.179 (the same) | |
| Duty at 2.4 GHz, code 0, mean and sigma | 50.08, 1.12 % (50.09, 1.10) | 49.81, 0.81 % (49.87, 0.77) | 49.68, 1.28 % (49.44, 1.28) | |
| Duty at 1.6 GHz, code 63, mean and sigma | 50.23, 1.46 % (50.26, 1.48) | 50.40, 1.28 % (50.44, 1.28) | 49.98, 1.70 % (49.99, 1.69) | |
| `duty_mismatch_pct` | 4.620 (4.703) | 4.246 (4.293) | 5.134, missed (5.083, missed) | at most 5 |
| CPU time of the bench | 384 s (675 s) | 372 s (581 s) | 563 s (714 s) | about 330 |

With 20 seeds, |mean| + 3 sigma has a sampling spread of about 0.54 sigma, 0.47 to 0.62 ps for the static
phase error and 0.69 to 0.91 points for the duty. Both rows moved by about a tenth of that or less. The static
phase error fell by 0.04 to 0.05 ps at every corner with the shorter windows, which leave out the drift of vctl
in the last 170 ps of each period. The comparators' figures and the up/down ratios are the same, but for
0.001 % of the ratio at tt. The mean duty at 2.4 GHz at ff moved most, by 0.24 points against 0.29 for the
sampling spread of a mean. There the 5 ps step moves a run's duty by up to half a point: the run without
offsets read 49.65 % at 5 ps before, and 50.10 % at nearly the same vctl now, made again at 2.5 ps since its
pulse had not settled (see Run time).

At ff, 1.6 GHz, code 63, seven seeds' targets lie beyond the slow end of band 1, and they count as unlocked
with the duty of their nearest run. The tables below are from the first line and the pump before its current
was raised, and show how the static phase error came down.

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

### Strobe duty

The runs `build/final_tt`, `build/final_ss` and `build/final_ff` of the present bench through `signoff sim`
(schematic, the committed line and buffer) gave the figures below. The lock pattern's and comparators' figures
of those runs are the ones above, to the printed digits, except the comparators' (see Run time).

| Corner | Point | Band, vctl | Duty without offsets | Mean, sigma over seeds | Locked, unlocked | \|mean − 50\| + 3 sigma |
|---|---|---|---|---|---|---|
| tt | 1.6 GHz, code 63 | 0, 0.2531 V | 49.25 % | 52.60 %, 18.23 | 2, 18 | 57.28 |
| tt | 2.4 GHz, code 0 | 0, 0.3803 V | 48.10 % | 51.79 %, 14.54 | 15, 5 | 45.39 |
| ss | 1.6 GHz, code 63 | 0, 0.3189 V | 49.29 % | 46.13 %, 16.31 | 9, 11 | 52.79 |
| ss | 2.4 GHz, code 0 | 0, 0.4382 V | 48.24 % | 52.47 %, 11.77 | 17, 3 | 37.76 |
| ff | 1.6 GHz, code 63 | 2, 0.3503 V | 49.74 % | 51.76 %, 14.38 | 17, 3 | 44.89 |
| ff | 2.4 GHz, code 0 | 0, 0.3191 V | 48.83 % | 49.38 %, 16.51 | 15, 5 | 50.15 |

| Corner | `duty_mismatch_pct` | Row, at most 5 |
|---|---|---|
| tt | 57.278 | missed |
| ss | 52.791 | missed |
| ff | 50.150 | missed |

The first line does not hold the duty under mismatch, as its design review and notes said, and the figure is
that failure. Most seeds at 1.6 GHz, code 63 cannot be brought to T + TD in the band that serves the line
without offsets: at the band's slow end their strobe rises early, or their pulses die on the way as vctl comes
near the target. A seed's duty also moves much faster with its lock point than the line's without offsets.
At tt, 2.4 GHz, seed 2 went from 35.9 % at 57 ps late to 44.5 % at 15 ps early, 0.12 points a ps against
0.019 without offsets, so a bench that held every seed at one vctl would read its duty several points off.

### Run time

#### Operating points by source stepping

The comparators' sweeps, the strobe runs and the run of operating points without offsets now go to source
stepping alone (`gminsteps=0`) where Newton fails, with ngspice's transient operating point switched off
(`optran` with a step of 0). A run that fails that way is made again as the deck stood, with gmin stepping
first, and the bench prints each such run with the failure that sent it back. The lock-pattern runs are
unchanged, since they start from nodesets and take 6 iterations for their operating point.

The bench prints each part's CPU seconds and Newton iterations (`rusage totiter` in every deck). The
iterations do not swell with the machine's load. The 60 lock-pattern runs at tt took 148,980 and 148,979
iterations in the two runs below, and 142.9 and 108.6 s of CPU. They are the measure of the cut here.

Iterations by part, before and after, on the schematics. Before is the bench as it stood with `rusage totiter`
added to its decks, run outside `signoff` on the netlists and headers of the `signoff sim` runs
`build/mismatchcost-base-tt`, `-base-ss` and `-base-ff`, whose every figure it printed to the digit. After is
the `signoff sim` runs `build/mismatchcost-a3-tt`, `-a3-ss` and `-a2-ff` of the present bench.

| Part | tt | ss | ff |
|---|---|---|---|
| Lock pattern, 60 runs | 148,980 → 148,979 | 154,599 → 154,595 | 145,721 → 145,712 |
| Comparator sweeps, 20 runs | 94,867 → 40,581 | 84,652 → 36,455 | 105,979 → 83,043, 6 made again |
| Operating points without offsets, 1 run | 3,349 → 799 | 3,079 → 917 | 4,041 → 1,530 |
| Band search | 18,591 → 13,147 | 18,649 → 17,357 | 37,065 → 27,354 |
| Strobe runs without offsets | 9,069 → 9,074 | 8,765 → 8,765 | 13,948 → 10,317 |
| Seeds' strobe runs | 102,061 → 102,029 | 100,478 → 100,478 | 171,375 → 160,764 |
| Bench | 376,917 → 314,609, −16.5 % | 370,222 → 318,567, −14.0 % | 478,129 → 428,720, −10.3 % |
| Bench CPU, user and system | 290.6 → 194.0 s | 340.7 → 244.4 s | 357.2 → 231.0 s |

The CPU time before is that of the `signoff sim` runs. It fell by more than the iterations because the
machine was less loaded in the runs after. The lock-pattern runs, whose decks did not change, took 24 % less
CPU at tt. A second run of the present bench at ff, `build/mismatchcost-a4-ff`, printed the same figures and
iterations to the digit and took 330.9 s of CPU against 231.0 s.

The figures that moved at tt and ss are the comparators' and one ratio.

| Figure | tt before, after | ss before, after |
|---|---|---|
| `above_offset_mean_mv` | −0.007, −0.006 | −0.121, −0.120 |
| `above_offset_3sigma_mv` | 16.104, the same | 16.103, 16.102 |
| `below_offset_mean_mv` | 0.285, 0.286 | 0.413, 0.414 |
| `below_offset_3sigma_mv` | 20.803, 20.804 | 21.639, 21.640 |
| `updown_ratio_mean_middle` | 0.99262, the same | 0.97817, 0.97816 |

No seed's offset moved by more than 0.9, 1.1 and 0.7 µV at tt, ss and ff. At ss the lock-pattern runs start
from nodesets taken from the seeds' sweeps, which moved by as little. Every other figure at tt and ss, and
every seed's duty, is the same to the printed digit.

At ff the band search without offsets started from an operating point found by source stepping, whose nodes
lay within 20 nV of those found by gmin stepping, and the runs after it started from those. The 5 ps step at
ff is sensitive to that. At 2.4 GHz the search's run at 0.3281 V stopped with a time step too small where it
had passed before, the run at 0.2953 V passed where it had stopped, and the search ended at 0.3233 V against
0.3232 V. The seeds' strobe runs followed from there, and their duties at 2.4 GHz moved by up to 0.42 points
(seed 16), where the 5 ps step moves a run's duty by up to half a point (see Strobe duty).

| Figure at ff | Before | After |
|---|---|---|
| `static_phase_error_ps`, `updown_error_pct` | 4.859, 6.725 | the same |
| `above_offset_mean_mv`, sigma, 3 sigma | −0.297, 5.322, 16.263 | −0.296, 5.322, 16.263 |
| `below_offset_mean_mv`, sigma, 3 sigma | 0.556, 6.809, 20.982 | the same |
| `duty_vctl_v_f2400_code0`, mean, sigma | 0.3232 V, 50.123, 0.683 % | 0.3233 V, 50.150, 0.714 % |
| `duty_vctl_v_f1600_code63`, mean, sigma | 0.2821 V, 49.895, 0.857 % | 0.2821 V, 49.909, 0.889 % |
| `duty_mismatch_pct` | 2.676 | 2.758 |

`duty_mismatch_pct` moved by 0.08 points against a sampling spread of about 0.54 sigma of the seeds, 0.47
points here. The up/down ratios at ff are the same to the printed digit.

Over the three corners the iterations fell by 13.3 %. Scaled by them, the 970 CPU-s of the bench in CI's last
clean-clone run would be about 840 s, under the 15 CPU-minutes that the plan gives the bench (architecture,
Simulation time), but that is an estimate and not a CI run. The lock pattern and the seeds' strobe runs now take
80 % of the iterations at tt and 71 % at ff, and neither has a cut left that keeps its figures. Their time
points are set by the 2.5 and 5 ps largest steps and their lengths by what is read from them: the last
window's end, the fall of the last pulse and the two periods before the end. In seed 1's lock-pattern run at
the middle point at tt, 91 % of the analysis time went to loading the devices' matrix entries and 1.2 % to
solving the matrix. KLU took 2.5 s for the same 2484 iterations of that deck against 1.7 and 2.1 s for Sparse
in two runs, so the decks keep Sparse. What is left to cut is in the comparators' sweeps, which still step at
three or four points of each sweep at tt, in the 6 sweeps at ff that are made again, and in the strobe runs at
ff that stop at 5 ps with a time step too small at the clock's pad and are made again at 2.5 ps (10 runs, 8 of
them seeds').

#### Earlier cuts

CPU time by part, the sum of each part's ngspice runs, from the runs of the bench before and after the cuts
below that gave the figures above (schematic):

| Part | tt | ss | ff |
|---|---|---|---|
| Lock pattern, 60 runs | 234 → 169 s | 230 → 155 s | 154 → 188 s |
| Comparator sweeps, 20 runs | 64 → 48 s | 52 → 45 s | 49 → 67 s |
| Operating points without offsets, 1 run | 3 → 3 s | 4 → 3 s | 3 → 4 s |
| Band search | 38 → 18 s | 38 → 22 s | 52 → 34 s |
| Strobe runs without offsets | 19 → 10 s | 16 → 9 s | 33 → 16 s |
| Seeds' strobe runs | 312 → 132 s | 236 → 132 s | 417 → 249 s |
| Bench, user and system time | 675 → 384 s | 581 → 372 s | 714 → 563 s |
| Machine load | 2 to 9 → 2 to 3 | about 6 → 3 to 4 | about 6 → 4 to 5 |

Runs and the simulated time they were set to run, which the load does not touch:

| Part | tt | ss | ff |
|---|---|---|---|
| Lock pattern | 60 runs, 123.3 → 113.1 ns | 60, 123.3 → 115.2 ns | 60, 123.3 → 111.9 ns |
| Band search | 10 → 7 runs, 22.2 → 11.0 ns | 13 → 10, 27.3 → 15.4 ns | 14 → 11, 29.4 → 17.0 ns |
| Strobe runs without offsets | 4 → 4 runs, 14.4 → 10.3 ns | 4 → 4, 14.5 → 10.3 ns | 6 → 5, 21.6 → 12.3 ns |
| Seeds' strobe runs | 60 → 50 runs, 219.7 → 125.2 ns | 57 → 49, 210.6 → 125.1 ns | 75 → 64, 287.5 → 157.5 ns |

The CPU time is the bench's user and system time as `/usr/bin/time` prints it, ngspice and Tcl together, and
each part's the sum of its runs' as `/usr/bin/time` prints it for each. The runs shared a machine of eight
cores with other work, and every run's CPU time swells with the load: one comparator deck took 1.4 to 2.6 s of
CPU for the same 2914 Newton iterations a few minutes apart, and the lock pattern at ff took more CPU after the
cuts in runs 9 % shorter.
In simulated time the strobe part fell by 40 to 45 % and the lock pattern by 7 to 9 %, and the comparators'
sweeps are unchanged. Scaled by simulated time at the loads of the runs before, the bench would take about 490,
440 and 470 s, a cut of a quarter to a third. It stays over the CI budget's 330 s at ff, and at tt and ss it
came under 400 s only at a load of three to four. The lock pattern is now the largest part. Its 60 runs cannot
be fewer for the same figures, and its step is the one cut left that is worth much, at the cost given below.

The cuts below were made, each checked against the runs before it.

| Cut | Saving | Cost in accuracy |
|---|---|---|
| The lock pattern's operating point from nodesets | the operating point took 1.9 s of gmin stepping alone at tt (seed 1, low point), 0.04 s from the nodesets | none seen: the pattern tables of seeds 1 to 3 at tt differ by at most 0.25 µV, and every lock-pattern figure at tt, ss and ff is the same to the printed digits |
| The comparators' sweep through the control points, for those nodesets | none of its own | the trips moved within the sweep's step of about 2 mV: `above_offset_3sigma_mv` by −0.14, −0.22 and +0.90 mV and `below_offset_3sigma_mv` by −0.12, +0.15 and +0.01 mV at tt, ss and ff |
| Strobe runs at a largest step of 5 ps, written every 2.5 ps | half of each strobe run, 1.9 s against 3.9 s on average at tt | the duties of seeds 1 to 5 at tt moved by at most 0.26 points and those without offsets by 0.06 points against runs at 2.5 ps (`build/check_step25`, a copy of the bench with that one setting changed, against `build/final_tt`) |
| Seeds within 10 ps of their target in at most three runs, the rest by slope (first line; with the second line, whose duty moves by 0.003 to 0.018 points a ps, the tolerance is 30 ps) | 23 seed runs against 35 for seeds 1 to 5 at tt | against 2 ps in at most five runs (`build/check_tol2`, a copy with those two settings changed), the locked seeds moved by up to 0.63 points, seed 3 at 2.4 GHz, whose own slope has the other sign from the slope without offsets; at 1.6 GHz one seed of five more locked, and its duty went from 20.05 % to 22.83 % |
| The band search in short runs (then of three pulses), to within 3 ps | a third of each search run | none on the seeds, which are brought to the target themselves |
| Lock-pattern windows from 100 ps before each clock edge to TD + 150 ps after it, the run ending with the last | 7 to 9 % of each lock-pattern run | the static phase error fell by 0.04 to 0.05 ps, the up/down ratios moved by at most 0.00001 and the comparators not at all |
| Strobe runs of four pulses instead of six | 29 % of each strobe run | the seeds' duties at 2.4 GHz at tt, where nothing else changed, moved by up to 0.09 points and their mean by 0.01, the fourth pulse lying up to 0.07 points below the sixth at tt and ss |
| Search runs of two pulses, closing on the inverse of the delay | seven search runs against ten at tt, and half to 0.58 of the simulated time | the search stops anywhere within 3 ps, so `duty_vctl_v_*` moved by up to 2.4 mV (ss, 2.4 GHz) and the runs without offsets with it |
| A seed's first run at 1.6 GHz where its speed error at 2.4 GHz puts it, 2.4 GHz first | 22, 23 and 26 seed runs at 1.6 GHz against 32, 31 and 38 at tt, ss and ff; a seed whose target lies beyond the band's slow end starts there and is known after one run | only where inside 30 ps a seed lands |
| The line through the last two runs where they lie either side of the target, neither within 30 ps, both settled, instead of a further run | on the runs before, a third run for seeds 9 and 18 at tt and seeds 9, 14 and 18 at ff | on the runs before, the line put seeds 9 and 18 at tt within 0.07 points of the duty from their third run, and seeds 9, 14 and 18 at ff within 0.28 |
| A run whose pulse has not settled made again at a largest step of 2.5 ps with the same pulses, before 16 pulses | a run of 4 pulses at twice the cost, where a run of 16 pulses costs eight times as much | none; at ff the run without offsets at 2.4 GHz would otherwise have stopped the bench, since the 5 ps step moved its last pulse by 0.36 points and 1.8 ps |

A guess from the run without offsets alone would have saved the same time as the lock pattern's nodesets, but
it left seed 13's servo node at tt 80 µV from where gmin stepping puts it, since Newton's method stops inside
its tolerance on that slow node, and moved the seed's middle-point ratio from 1.0008 to 1.0019. From the seed's
own sweep, which lands on the control point, it comes within 1 µV of the gmin-stepped value, and no lock-pattern
run at tt, ss or ff fell back to gmin stepping.

A strobe run at 5 ps can stop with a time step too small at the clock's input. The bench then makes it again
at 2.5 ps and prints how many it made: none at tt and ss and 10 at ff, against 14 before the cuts. It also
prints the runs made again for a pulse not settled: none at tt and ss and 4 at ff, all of four pulses.

These were tried and not taken, on the runs before the cuts at tt unless said:

| Idea | Result |
|---|---|
| Several seeds as instances of one deck | three seeds' lock patterns at the high point in one deck took the same 953 time points and 2681 Newton iterations against 2658 to 2667 for each alone, so three times the device evaluations of one run and no saving. Each instance drew its own offsets, but the second and third drew theirs after the first in seed 1's sequence, so they are not seeds 2 and 3 |
| Fewer ngspice start-ups, shared nodesets | a strobe deck stopped after 10 ps took 0.09 s of CPU without its operating point and 0.13 s with it from nodesets, 2 to 4 % of a run |
| The lock pattern at a largest step of 5 ps | 544 time points a run against 953 and 124 s of CPU for the 60 runs, but `static_phase_error_ps` went from 3.371 to 3.802 and `updown_error_pct` from 3.84 to 7.53 |
| The lock pattern with a charge tolerance of 1e-18 or 1e-19 C, so that the step is set by the error at the edges | 1400 to 1900 time points a run against 953; the BSIM-CMG devices add nothing to the step control, so the largest step sets the time points |
| The comparators by source stepping alone, with no fallback | about half the iterations at tt with the trips within 1 µV, but at ff 6 seeds of 20 found no operating point at a flip after about 37,000 iterations each, most of them in ngspice's transient operating point. It is now taken with that last resort off and the deck as it stood as the fallback (see Operating points by source stepping) |
| The comparators' first point from nodesets of the run without offsets | gmin stepping was still needed for one seed of three |
| Three strobe pulses | the third pulse lay up to 0.17 points below the sixth, and differed from the second by up to 0.38 points, over the settling tolerance |
| The line through two runs on one side of the target | at ff, seed 10 at 2.4 GHz read 48.76, 47.65 and 48.74 % at 304, 369 and 397 ps, and the line through the first two put it at 46.8 % at 417 ps against 48.38 % from the third |

## What the bench leaves out

- The selector. ref and fbk come from the bench, so the mismatch between the selector's AND-OR mux and its
  dummy AND-OR, and the selector's first-edge shift after a select change, are not in these figures.
- The modulator's own sequence. Each transient has one select change, before the first sel-high cycle, so
  that cycle carries the change and the other sel-high cycle does not.
- The servo's shift in lock. Its balance is the DC one, with both currents in the dump node. In lock each
  current leaves the dump node during its pulses.
- vctl's ripple in the loop and the line's response to it.
- Bands and trims other than band 0, trim 0, and clocks other than 2 GHz.
- The simulator's 1 GΩ shunts on the inner drain nodes of the devices whose drain is vctl, five with the present
  pump. The bench adds back vctl's own shunt alone, so the lock pattern loses about 2.5 nA × vctl / 0.5 V,
  1.25 aC a cycle or 0.5 ps at band 0, trim 0 at the high point (see the note on the pump's fixed charge).
- The error of the 2.5 ps time step, given under Results, and that of the strobe runs' 5 ps step, which at ff
  moves a run's duty by up to half a point.
- Duty at 1.6 GHz, code 0 and at 2.4 GHz, code 63, the range's other corners.
- The band search for each seed. A seed is brought to its target inside the band that serves the line
  without offsets, where the calibration would search the bands for it.
- The duty through select changes and the standby exit, and vctl's ripple, which are the loop bench's.
- The bias's share of the line's mismatch, while the line takes no current from the bias.
