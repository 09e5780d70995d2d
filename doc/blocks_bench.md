# Blocks bench

The blocks bench (`scripts/blocks.tcl`) measures the blocks one at a time at one corner, each loaded by the
stage that follows it in the loop, and then runs the phase-domain model (`doc/model.md`) on the parameter table
that it writes from those runs into `$SIGNOFF_DIR/model_parameters.json`. signoff runs it as the command bench
`blocks`, with all seven blocks in its netlist, and it prints its figures as `name = number`. It holds the
transistor rows `td`, `select_window`, `span_short`, `span_long`, `band_overlap` and `divider_ratio`, and the
model rows `bandwidth_low`, `bandwidth_high`, `inl`, `pattern_jitter`, `random_jitter`, `relock` and
`relock_fast`.

A figure that cannot be made, such as a span when no band serves a clock or the model's figures when the model
rejects the table, is listed at the end of the output under `figures not made`, and its row fails as not
measured. The bench still ends normally, since signoff reads no figure at all from a bench that exits with an
error, and the rows it does measure would be lost with it. A run that stops with an error, an unparsed line
or a missing file stops the bench.

## Decks

The decks are written by `scripts/blocks_deck.tcl` and run by ngspice, one thread each, at most two at once.
Every deck includes the corner header and the netlist that signoff gives it. The blocks are joined by port
name, read from the netlist, to the nets that `circuits/dll.sp` gives them, and every net between blocks
carries {cwire}. A port that has no net in the analog top stops the bench, so a block whose ports change must
be wired here too. The clock is the loop decks' bench clock, a pulse with 20 ps edges behind 50 Ω and two
6-fin inverters. Static logic inputs are DC levels, as in the loop decks.

| Deck | Blocks | Drive and loads | Runs |
|---|---|---|---|
| `timing` | all seven, joined as in the loop | bench clock on clk; sel from the logic; 10 fF on strobe, the logic's clock pin (an 18-fin inverter, about 2 fF) on clk4, 1 fF synchroniser inputs on early, above and below | 2.4 GHz with the clock high 8 ps longer than half a period, 5 ns; 2 GHz, 3 ns |
| `divider` | divider | bench clock, the logic's clock pin | 2.4 GHz, 5 ns; 1.6 GHz, 7 ns |
| `pump` | bias and pump | up, upb, dn and dnb from bench buffers, vctl held by a source, 1 fF on above and below | DC sweeps over band, trim and vctl |
| `injection` | bias, PFD and pump | ref, fbk and clkd all on the bench clock at 2 GHz, vctl held by a source | 3.5 ns at 1 ps |
| `standby` | bias and pump | as `pump`, with the pump in standby | operating points at the six control points, and with the preset closed 10 mV either side of vfast |
| `line16`, `line20`, `line24` | bias, line and buffer | bench clock on clk, the selector's strobe input and 10 fF on strobe, vctl held by a source, line and buffer on a supply of their own | one run of 3.5 periods from the operating point for each band and each of four vctl levels from vhigh to vlow, five at 2.4 GHz |
| `seed1` to `seed20` | bias and pump, with an offset on every transistor | as `pump`, switches as the PFD holds them in reset | DC sweeps of vctl 40 mV either side of vhigh and of vlow in 2 mV steps |
| `line16_long`, `line20_long`, `line24_long` | as `line16` | as `line16` | 7.5 periods for each point of `line16` to `line24` that was still drifting |
| `supply16_high`, `supply16_low`, `supply24_high`, `supply24_low` | as `line16` | as `line16`, line and buffer supply 10 mV above or below vdd | one run of 7.5 periods at the lock point of code 32 |
| `duty16_30`, `duty24_30` | as `line16` | as `line16` | one run of 7.5 periods at each of the lock points of codes 0 and 63, with a plain strobe buffer |
| `duty16_20`, `duty16_45`, `duty24_20`, `duty24_45` | as `line16` | as `line16` | with a corrector in the strobe buffer, one run of 3.5 periods at each of the lock points of codes 0 and 63 |
| `startup` | bias and pump, and a copy of nbias as the line takes it (2 fins, 60 nm) into a held drain | enable steps up at 1 ns through a bench buffer, pump in standby | 600 ns, largest step 100 ps |
| `noise` | the decks of `scripts/noise.tcl` (`doc/noise.md`), at ss only | the lock point of code 32 at 1.6 GHz | timing, `.noise` and charge-kick runs |

In the `timing` deck the pump is in standby, so its switches are open and vctl holds 0.40 V × vdd/0.70 on the
loop capacitor, in band 0. The PFD leaves reset on the first rise of clkd after 1 ns. The logic's sel is an
XSPICE toggle clocked by clk4 from the transistor divider, turned into a 20 ps edge by a bridge and driven
through a bench buffer, so that it reaches the selector about 200 ps after each rise of clk4, as late as the
logic's budget allows. sel therefore rises and falls on alternate clk4 cycles, and both orders of select change
are measured. The transient starts with line and strobe low. The strobe buffer's duty corrector holds strobe
off its rails at DC (0.17 V at tt), and there ngspice finds no operating point for the selector's strobe input
and sampler.

A strobe buffer with a duty corrector (nets vcorrect, complement, high and low) sits at vdd at DC, where the
strobe's first stage is held low and the strobe never falls. Every transient that runs the line therefore
starts the corrector 0.3 V below the supply. With a plain buffer that initial condition names no node, and
ngspice ignores it. In a 20 ns run at ss and 1.6 GHz the strobe's rising edge stayed within 0.25 ps while the corrector rang
between 0.31 and 0.22 V below the supply, so the rising edge does not depend on where the corrector starts.
In the line decks both kinds of gmin stepping fail at almost every operating point, after about 2 s each,
before source stepping finds it. Without gmin stepping, source stepping failed at one line point at tt and in
the comparator sweeps at ff, so the decks keep ngspice's default order.

The transient runs take a largest step of 2.5 ps. The injection run takes 1 ps, since its charge a cycle read
about 12 % larger at 2.5 ps and moved by 1 % from 1 ps to 0.5 ps at tt.

## Figures

| Figure | Deck | Definition |
|---|---|---|
| `td_ps` | timing, 2 GHz | mean delay from each rise of clk_mux to the next rise of clkd_mux after 1 ns, at vdd/2 |
| `select_slack_ps` | timing, 2.4 GHz | least slack of the select changes, rising and falling (below) |
| `select_slack_rise_ps`, `select_slack_fall_ps` | timing, 2.4 GHz | the same for sel rising and for sel falling |
| `select_start_margin_ps`, `select_end_slack_ps` | timing, 2.4 GHz | least margin at each end of the window |
| `select_clock_to_output_ps` | timing, 2.4 GHz | greatest delay from the fall of clkd to select at vdd/2 |
| `select_arrival_ps` | timing, 2.4 GHz | greatest delay from a rise of clk4 to the change of sel that follows it |
| `clock_high_2g4_ps` | timing, 2.4 GHz | high time of clk at the selector's input |
| `divider_ratio_1g6`, `divider_ratio_2g4` | divider | the clk4 period farthest from 4 clock periods, after 1 ns |
| `divider_ratio` | divider | the farther from 4 of those two |
| `pump_ratio_min`, `pump_ratio_max` | pump | least and greatest up current over down current, every band, trim and control point |
| `pump_current_min_ua`, `pump_current_max_ua` | pump | least and greatest of both currents |
| `pump_dump_offset_mv` | pump | largest dump node less vctl with the servo settled |
| `pump_injection_as` | injection | net charge a cycle into the held vctl |
| `pump_injection_ps` | injection | that charge over the mean of the up and down currents at the same point |
| `bias_vhigh_v`, `bias_vhigh_in_v`, `bias_vlow_in_v`, `bias_vlow_v`, `bias_vfast_v` | pump | the bias's outputs at the DC operating point |
| `span_min_ps`, `span_max_ps` | line | shortest and longest delay of the bands at the clocks they serve (below), with the band and clock as `_band` and `_clock_ghz` |
| `band_overlap_ps` | line, seeds | least overlap of adjacent bands between the acceptance thresholds moved inward by the comparators' offsets (below) |
| `line_gain_bandB_F_ns_per_v` | line | band B at F MHz, delay at the slowest point the line passes less that at vhigh, over the vctl between them |
| `comparator_above_offset_3sigma_mv`, `comparator_below_offset_3sigma_mv` | seeds | \|mean\| + 3 sigma over the seeds of each comparator's trip point less its own threshold |
| `supply_rise_F_ps_per_mv`, `supply_fall_F_ps_per_mv` | supply | each strobe edge's delay from the clock edge of the same direction, 10 mV above less 10 mV below, over 20 mV |
| `duty_F_codeC_pct`, `duty_min_pct`, `duty_max_pct` | duty | the strobe's duty with the corrector balanced (below), at 1.6 and 2.4 GHz and codes 0 and 63, and the least and greatest of the four |
| `bias_startup_ns` | startup | from the enable's rise to the first time the nbias copy's current reaches 90 % of its final value |
| `standby_leakage_na` | standby | the largest current out of the held vctl over the six control points in standby, less the 1 GΩ shunt on vctl |
| `preset_time_constant_ns` | standby | 5 pF × cscale over the slope of the current out of vctl against vctl with the preset closed |
| `pfd_reset_delay_ps` | timing, 2 GHz | mean of the shorter pulse of each overlapping pair of up and dn pulses after 1 ns |
| `pfd_release_delay_ps` | timing, 2 GHz | from the first rise of clkd_mux after reset falls to the first move of the PFD's release node |
| `select_shift_to_delayed_ps`, `select_shift_to_clock_ps` | timing, 2.4 GHz | delay from the last clock rise of the first ref edge after select rises (or falls), less the mean of the other edges with select in the same state |
| `jitter_*_ps`, `noise_*` | noise, ss | the lines of `noise::report` (`doc/noise.md`), estimates from sensitivities and device noise |
| `bandwidth_min_mhz`, `bandwidth_max_mhz`, `inl_ps`, `pattern_jitter_ps`, `random_jitter_ps`, `relock_ns` and the rows behind them | model | the model's `figures` command on this run's table. `random_jitter_ps` is printed only where the noise estimate ran, at ss |

### Select window

The select flop fires on the fall of clkd, and the new select and the AND gates it drives must settle while
both mux inputs are low. For each change of sel between 1 ns and two periods before the end of the run, the
bench takes the first fall of clkd after sel crosses vdd/2, and the fall of clkd_mux through 10 % of vdd
nearest to it. The start margin is the time from that fall to the first move of select or select_bar, their
last crossing of 10 % (or 90 %) before they cross vdd/2. The end slack is the time from the last of three
settling points to the next rise of clk_mux or clkd_mux through 10 %: select at 90 % of its swing, select_bar
at 90 % of its swing, and the stack node of the NAND that select opens below 10 %. The slack of a change is the
smaller of its two margins. A flop on the wrong edge moves select a whole half period early or late, which
shows in one margin or the other.

### Pump and bias

The balance servo only settles in DC with the source and the sink steered as they are between pulses, both
into the dump node. For each band and trim the bench sweeps vctl from 0.25 to 0.50 V × vdd/0.70 in that
state and records pgate at the six control points. It then holds pgate, through 1 Ω, at the settled value of
each point and sweeps again with up on and with dn on. The current into vctl with up on, less the current with
both in the dump, is the up current, and the current drawn out with dn on, less the same, is the down current.
Both must be positive, or the bench stops. The hold source is a sum of one triangle a control point, worth
that point's settled pgate at its own vctl and nothing at the others, so pgate takes exactly its settled value
at every point that is read. The sweeps step by a fifth of the spacing between control points (10 mV at tt),
since with whole steps ngspice fell back to gmin stepping at several points and took more Newton iterations in
all. The thresholds
and vfast are read at the first operating point, band 0 and trim 0 at 0.25 V × vdd/0.70.

The charge a cycle is measured where the pump's current is least, since a charge that does not scale with the
current weighs most there. That was band 3, trim 0 at the lowest control point at every corner. The PFD
leaves reset at the first rise of clkd after 0.3 ns, and the charge is integrated over four cycles from half
a period before the third rise of the clock. Each of up and dn must pulse once a cycle there. The figure
includes the pump's standing current with both currents in the dump, which is the current at the operating
point (about −1.3 nA at tt, 0.25 nA of it the 1 GΩ from every node to ground that the decks add for
convergence).

### Line

Each band runs at 1.6, 2.0 and 2.4 GHz at four vctl levels evenly spaced from vhigh to vlow, the tracking
thresholds from the bias's operating point at the corner. At 2.4 GHz a fifth level lies a sixth of the range
below vhigh, since there the slowest band passes only near vhigh and the model wants two points of every band. A point is one run from the operating point, since
after a step of vctl the line's replica bias took several periods to settle. Strobe rises are paired with
clock rises by count, from the first clock rise on, and a point's delay is that of the third clock rise,
through half the supply. The point is null where the third strobe rise is missing, where the second or third
delay is 1.5 periods or more, or where they differ by more than 5 ps. From DC the delay settled to 0.2 ps of its
final value by the third rise at ss, band 0, vhigh, but near the slow end of a band it still drifted by 10 to
20 ps a period there. A point that differs only by drifting runs again for 7.5 periods and is read at the
seventh rise against the sixth, and it is null if it still drifts. A lost edge makes the count pairing read a period more,
which the 1.5-period limit catches, since every delay is above half a period.

A band serves a clock when it holds both the code-0 and the code-63 target at that clock, T and
T + 63/64 × TD, with TD from the timing deck. It holds a target when the target lies between the delays of its
points that pass, counted from vhigh down to the first null one. `span_min_ps` is the shortest delay at vhigh
of any band at a clock it serves, and `span_max_ps` the longest delay it passes there. A clock that no band
serves is listed among the figures not made.

The overlap of two adjacent bands at a clock is the delay of the faster band at the lower acceptance threshold
less that of the slower band at the upper one, with vlow_in raised and vhigh_in lowered by each comparator's
|mean| + 3 sigma from the seeds, both read by straight lines between points. It counts at every clock where
both bands pass at those levels, and `band_overlap_ps` is the least over pairs and clocks. A pair that no clock
gives leaves the figure unmade.

### Comparators

The seeds are drawn in this bench, with `scripts/mismatch.tcl` on every transistor of the bias and the pump,
sigma_vt_1fin / sqrt(nfin) at seeds 1 to `mismatch_runs`. Each seed is one run of two DC sweeps with the
switches as the PFD holds them in reset and search low. A comparator's offset is its one crossing of half the
supply less the mean of its own threshold over the sweep, `above` rising across vhigh and `below` falling
across vlow. All seeds giving one offset fails the bench, since that is what lost offsets look like.

### Duty

A plain strobe buffer settles with the line, and each point is one run of 7.5 periods, read from the sixth
strobe rise after the first clock rise to the seventh. With a corrector in the buffer (nets vcorrect,
complement, high and low) the duty is found as follows. The corrector settles over tens of nanoseconds, and it rings (20 ns at ss, 1.6 GHz from
0.34 V below the supply went from 48.8 % through 57.9 % back to 50.4 %), longer than the bench can afford at
each point. It settles where the means of the strobe and of its complement are equal, since both filters are
plain RC. Each point therefore runs twice, with the corrector started 0.2 V and 0.45 V below the supply and
both filters at half the supply, and over the period from the second to the third strobe rise the bench takes
the duty at half the supply and the difference of the two means. The duty is read where that difference is
zero, on the straight line through the two runs, which must have differences of opposite sign. The
amplifier's own offset is left out. The points are the lock points of codes 0 and 63 at 1.6 and 2.4 GHz in
the fastest band that serves the clock.

### Supply

Line and buffer run on a supply of their own, 10 mV above and 10 mV below vdd, with the bias, vctl and the
clock on vdd, at the lock point of code 32 at 1.6 and 2.4 GHz in the fastest band that serves the clock. The
corrector starts 0.3 V below the moved supply, as it follows a supply step through its capacitor to vdd. Each
run lasts 7.5 periods. The rising edge is read at the seventh clock rise and the falling edge at the sixth
clock fall, the last whose strobe edge the run holds. With a corrector in the buffer the falling edge is
measured with the corrector near where it starts, not settled.

## Parameter table

| Key | Source |
|---|---|
| corner, source, vdd | the corner, and what the runs were and what is assumed |
| td | `td_ps` |
| capacitance | the pump's capacitor from vctl to vss, written {5p*cscale}, with the corner's cscale |
| leakage | `standby_leakage_na` |
| vfast, thresholds | the bias's outputs |
| preset_time_constant | `preset_time_constant_ns` |
| comparator_offset | −`comparator_above_offset_3sigma_mv` and +`comparator_below_offset_3sigma_mv`, so both trip inside their thresholds |
| line | one sweep a clock, the four levels rising and the delays of each band, null where the line does not pass |
| pump.vctl, pump.up, pump.down | the six control points and the up and down currents at each, for all 16 bands and trims |
| pump_ratio_3sigma | null. The ratio under mismatch comes from the lock-pattern runs of the mismatch bench, which this bench does not repeat |
| pfd.reset_delay, pfd.release_delay | `pfd_reset_delay_ps`, `pfd_release_delay_ps` |
| pfd.dead_zone | 0, not measured |
| injection | the charge a cycle less the standing current over one cycle, since the model adds the leakage separately |
| selector.shift_to_delayed, shift_to_clock | `select_shift_to_delayed_ps`, `select_shift_to_clock_ps` |
| selector.sampler_offset | 0, not measured |
| noise | at ss the parameters of the noise estimate, with the kick run, at the lock point of code 32 at 1.6 GHz, and zero at tt and ff, where no `random_jitter_ps` is printed |

The noise estimate takes the loop's decay a cycle as Icp·K/C, with the mean of the up and down currents at
trim 1 and the line's gain between the table points around the lock point.

## Results

One run of `signoff sim build/blocks2/ratstrobe.toml blocks --corner C --out build/blocks2/signoff_C` at each
corner, with a configuration that holds this bench, on the schematics in the working tree at the time (the
first line and the plain strobe buffer, and a pump that was being changed between the runs), with estimated
wire loads. Every figure in the table is from the schematic. The model's are below. The CPU time is the user and
system time of the whole command, ngspice included. At tt and ss the comparator decks still left gmin
stepping out, which at ff failed to find an operating point, so ff ran with ngspice's default and its seeds
cost about 2.5 s more each. The ff run was repeated once the bench kept the model's figures made before a
failure, and its figures did not change.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| td_ps | 50 to 150 | 80.711 | 114.305 | 58.765 |
| select_slack_ps | at least 0 | 8.375 | 10.895 | 6.145 |
| select_end_slack_ps | | 81.353 | 32.893 | 112.896 |
| select_clock_to_output_ps | | 19.203 | 26.662 | 14.338 |
| divider_ratio | 3.99 to 4.01 | 4.000094 | 4.000112 | 4.000088 |
| span_min_ps | at most 417 | 259.78 | 379.36 | 226.01 |
| band and clock of span_min_ps | | band 0 at 2.4 GHz | band 0 at 1.6 GHz | band 1 at 2.0 GHz |
| span_max_ps | at least 775 | 882.50 | 781.43 | 867.08 |
| band and clock of span_max_ps | | band 2 at 1.6 GHz | band 2 at 1.6 GHz | band 2 at 1.6 GHz |
| band_overlap_ps | at least 150 | not made | not made | 165.29 |
| comparator_above_offset_3sigma_mv | | 16.715 | 16.774 | 16.606 |
| comparator_below_offset_3sigma_mv | | 13.132 | 13.228 | 13.131 |
| supply_rise_1600_ps_per_mv | | −1.2220 | −0.4222 | −0.5581 |
| supply_fall_1600_ps_per_mv | | −1.0652 | −0.4726 | −0.5598 |
| supply_rise_2400_ps_per_mv | | −0.3702 |  | −0.0951 |
| supply_fall_2400_ps_per_mv | | −0.2913 |  | −0.1056 |
| duty_1600_code0_pct | | 49.04 | 48.83 | 49.74 |
| duty_1600_code63_pct | | 48.92 | 48.16 | 49.74 |
| duty_2400_code0_pct | | 48.04 |  | 49.47 |
| duty_2400_code63_pct | | 44.89 |  | 49.33 |
| bias_startup_ns | | 104.00 | 135.45 | 65.68 |
| standby_leakage_na | | 2.1476 | 2.2191 | 2.3363 |
| preset_time_constant_ns | | 29.175 | 43.157 | 18.451 |
| pfd_reset_delay_ps | | 22.07 | 29.04 | 17.48 |
| pfd_release_delay_ps | | 22.20 | 28.94 | 17.81 |
| select_shift_to_delayed_ps | | 0.030 | 0.032 | 0.021 |
| select_shift_to_clock_ps | | 0.041 | 0.028 | 0.031 |
| jitter_estimate_total_ps (estimate) | | | 6.5976 | |
| pump_ratio_min | | 0.99997 | 0.99406 | 1.00008 |
| pump_ratio_max | | 1.00222 | 1.00330 | 1.00100 |
| pump_injection_ps | | −0.9453 | −2.7875 | −0.7974 |
| CPU time | | 335 s | 430 s | 519 s |

An empty cell is a figure not made: at ss no band serves 2.0 or 2.4 GHz, so there is no supply, duty or lock
point there, and the noise estimate runs at ss alone.

At tt the bands serve 1.6 GHz (bands 0 to 2), 2.0 GHz (bands 1 to 3) and 2.4 GHz (band 0 alone), and bands 2
and 3 never both pass at the acceptance thresholds moved inward by the offsets, so no overlap is made. At ss no
band serves 2.0 or 2.4 GHz. Band 0 reaches 486 ps at 2.4 GHz against the 530 ps that code 63 needs, and bands 2
and 3 pass 2.0 GHz only at vhigh. At ff the least overlap is 165 ps, between bands 1 and 2 at 2.0 GHz. The line table is
printed in the log of each run, point by point, with the reason for every null.

At tt the model's calibration found no band that holds codes 0 to 63 inside the acceptance thresholds at
1.6 GHz, and at ss the model rejected the table, since band 2 passes 2.0 GHz at vhigh alone and the model wants
two points of every band in every sweep. Neither gave a figure, so the model rows fail there as not measured.
At ff the model gave the figures below and then stopped at relock ("band 2 cannot start 20.0 ps from code
47"), so `relock_ns` is not made. Its random jitter comes from zero noise parameters and is not printed.

| Model figure at ff | Limit | Value |
|---|---|---|
| bandwidth_min_mhz | at least 0.5 | 0.4772 (band 3, trim 3, 2.4 GHz, code 0) |
| bandwidth_max_mhz | at most 1.0 | 0.6924 (band 2, trim 2, 1.6 GHz, code 0) |
| inl_ps | at most 1.0 | 0.0041, nominal pump (band 2, trim 1) |
| pattern_jitter_ps | | 0.3001 (code 1), the row is at ss |

The noise estimate at ss gives 6.60 ps of total jitter, 6.59 ps of it the line's, against the 2.0 ps row, but
it reaches no row without the model.

The select slack is set at every corner by the start of the window, where select starts to move a few
picoseconds after clkd_mux has fallen through 10 %. The charge a cycle with ref and fbk together, as
`pump_injection_ps`, is a phase error drawn out of vctl, against the 1 ps that the architecture's
static-error budget gives charge injection. No row holds this figure.

## Planted faults

`tests/faults/select_flop_edge.patch` is a deliberate test bug. It swaps the clock phases of the select flop's
master, slave and keeper in `circuits/selector.sp`, so the flop fires on the rise of clkd. It was applied with
`patch -p1` to a copy of the project in `build/blocks/fault` and the bench run there through the same
configuration at tt and ss. No `[[fault]]` entry runs it.

| Corner | select_slack_ps | Row select_window |
|---|---|---|
| tt | −123.66 | missed |
| ss | −173.04 | missed |

With the fault, select moves on the rise of clkd that follows the fall the bench expects, about 206 ps after
clkd_mux fell, so it settles after clk_mux has risen again and the end slack is negative.

`tests/faults/pump_servo_open.patch` is a deliberate test bug. It leaves the pump's balance servo open by
tying the source's gate to pmid, the fixed pmos bias of the band stage, instead of the servo's output pgate,
so the up current no longer follows the down current. It is aimed at the `inl` row. It was applied with
`patch -p1` to a copy of the circuits then committed (the first line, the plain buffer and the pump before its
LVT steering pairs) in `build/blocks2/fault`, and the bench run there at tt, against the same circuits without
the patch. Both runs were of an earlier state of this bench, with four vctl levels at every clock. No
`[[fault]]` entry runs it.

| Run at tt | pump_ratio_min | pump_ratio_max | inl_ps (model) |
|---|---|---|---|
| without the patch | 0.99984 | 1.00082 | 0.0031, on the table without its 2.4 GHz sweep |
| with the patch | 6.125 | 21.67 | not made, on the same table |

Neither run gave `inl_ps` itself, since the model rejects the bench's table (band 3 passes the 2.4 GHz clock
at vhigh alone, and the model wants two points a band). With the 2.4 GHz sweep taken out of a copy of each
table, the model's `inl` gave 0.0031 ps without the fault, and with it the trim step failed (the early sampler
never fell in a code step from 0 to 63 at band 1, trim 0), so no INL is made. The fault therefore fails the
`inl` row as a figure not made, not as a figure above 1.0 ps.

## Left out

- The pump's up/down ratio under mismatch. `pump_ratio_3sigma` is null, so the model's INL comes from the
  nominal pump tables alone, and the design review's case 14 (INL from the worst 3-sigma ratio) stays open.
- The PFD's dead zone and the early sampler's offset, which the table gives as zero.
- The strobe's duty in a settled transient run, the corrector amplifier's offset, and duty over mismatch seeds.
- A settled corrector behind the supply runs' falling edge.
- The line between its four vctl levels (five at 2.4 GHz), which the model and the overlap read by straight
  lines.
- The bench's CPU time is over the 5.5 CPU-minutes a corner that it is given (335, 430 and 519 s above). The
  line sweep, the pump's DC deck and, at ss, the noise estimate's kick run take most of it.
- The noise estimate at tt and ff, so `random_jitter_ps` is printed at ss alone.

## Tests

`tests/blocks_test.tcl` tests the measurements and ends with `blocks: N passed, M failed`. Its cases are
written in the test itself.

| Case | Checks |
|---|---|
| TD | 80 ps on rising edges whose falls are 60 ps apart, 420 ps with the inputs swapped, a missing edge fails |
| Divider | 4 from clean edges, 8 from a clk4 that skips a period, the period farthest from 4 found in both orders, a divider that stops fails |
| Select window | a known window (18 ps at the start, 68.33 ps at the end), a flop on the rising edge (−372 ps), a late select, a slow select edge, the worse of rise and fall in both orders, a sel that only rises, a missing waveform and a select that never moves fail |
| Charge | 5 µA for 10 ps each cycle is 50 aC, a drawn current is negative, a window past the run fails |
| Pump lines | up and down less the settled current, and their ratio, from known lines, a source that draws current with up on fails, a missing, cut, repeated or foreign point fails, a missing threshold fails |
| Decks | ports joined by name in any order, an unknown port and a missing block fail, the clock's high time is lengthened |
| ngspice runs | a log with 'Timestep too small' or an error fails although ngspice exits 0, a run with no log fails, a value is read by name and a garbled or missing one fails |
| Line delay | 470 ps from edges paired by count, with a stray strobe rise before the first clock rise, a delay of 1.5 periods, a lost edge, two delays 6 ps apart and a strobe that stops give null, a drifting line read at the seventh rise gives 670 ps, a clock with too few rises fails |
| Line tables | straight-line values and null past a null point, the vctl that holds a delay counted from the fast end, a delay that rises with vctl fails |
| Span and overlap | known span, overlap, served clocks and gain with the clocks in both orders, offsets that move the overlap from 120 to 40 ps, a band pair with no common clock and a clock that no band serves are named, offsets that close the acceptance range fail |
| Standby and preset | the deck's lines read, a nan, a missing or a garbled line fails, the largest leakage found in both orders with its sign, 60 ns from a known slope with the points in both orders, a switch that pushes vctl away fails, 6 pF from {5p*cscale} at 1.2, a fixed or missing capacitor fails |
| Comparators | trips of +5.5 and −2.5 mV with their signs on a rising and a falling output, no crossing or a missing vector fails, the spread of a known sample, a DC sweep read by name and a garbled one fails |
| Start-up | 46.05 ns to 90 % of a known exponential, a current still rising at the end fails |
| PFD and selector | the shorter pulse of each overlapping pair whichever input carries it, pulses that never overlap fail, known pulse widths, first-edge shifts of +3 and −2 ps with their signs, a select that only rises fails |
| Duty | 40 % and, with strobe and complement swapped, 60 %, with differences of means of ∓0.14 V, 40 % read from the sixth rise, the balanced duty with the runs in both orders, two runs on one side of the balance fail, a strobe that stays high fails |
| Input load | the devices a port drives and those they drive, with their wire loads, a port that drives no gate fails |
| Buffer nets | a buffer with a corrector is told from a plain one, a missing subcircuit fails |
