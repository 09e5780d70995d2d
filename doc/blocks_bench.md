# Blocks bench

The blocks bench (`scripts/blocks.tcl`) measures the blocks one at a time at one corner, each loaded by the
stage that follows it in the loop, and then runs the phase-domain model (Phase-domain loop model) on the
parameter table that it writes from those runs into `$SIGNOFF_DIR/model_parameters.json`. signoff runs it as the
command bench `blocks`, with all seven blocks in its netlist, and it prints its figures as `name = number`. It
holds the transistor rows `span_short`, `span_long` and `band_overlap`, and the model rows `bandwidth_low`,
`bandwidth_high`, `inl`, `pattern_jitter`, `random_jitter`, `relock` and `relock_fast`. The line it measures is
the eight-stage line, whose sixteen inverters starve only their pull-downs and take nbias from the bias
(`doc/notes/vcdl-eight-stage-line.md`).

TD, the select window and the divider ratio are the rows of the short `timing` bench (`scripts/timing.tcl`),
which runs the timing deck below and the divider deck and prints `td_ps`, the select window's figures and the
divider's ratios, so that the select-flop fault reruns about 25 CPU-s a corner rather than this bench. This
bench still runs the timing deck, since the model takes TD, the PFD's reset and release delays and the
selector's first-edge shifts from it, and benches share no results. It prints `td_ps` for the model's table
and no longer runs the divider.

A figure that cannot be made, such as a span when no band serves a clock or the model's figures when the model
rejects the table, is listed at the end of the output under `figures not made`, and its row fails as not
measured. The model's own messages are printed under `the model's messages`. The bench still ends normally,
since signoff reads no figure at all from a bench that exits with an error, and the rows it does measure would
be lost with it. A run that stops with an error, an unparsed line or a missing file stops the bench, except
the duty and supply runs, whose failure leaves only their own figures unmade. A run that has a fallback deck
runs that deck when it fails, and the failure is printed under `runs that failed and ran again as their
fallback decks`. At the end the bench prints the CPU seconds of every ngspice run and of each part, read from
the kernel's accounts of its child processes.

## Decks

The decks are written by `scripts/blocks_deck.tcl` and run by ngspice, one thread each, at most two at once
(`scripts/blocks_runs.tcl`). Every deck includes the corner header and the netlist that signoff gives it. The
blocks are joined by port name, read from the netlist, to the nets that `circuits/dll.sp` gives them, and every
net between blocks carries {cwire}. A port that has no net in the analog top stops the bench, so a block whose
ports change must be wired here too. The clock is the loop decks' bench clock, a pulse with 20 ps edges behind
50 Ω and two 6-fin inverters. Static logic inputs are DC levels, as in the loop decks.

| Deck | Blocks | Drive and loads | Runs |
|---|---|---|---|
| `timing` | bias, divider, selector, PFD and pump, joined as in the loop | bench clock on clk, strobe from a copy of the bench clock 380 ps late through a bench buffer, sel from the logic, 10 fF on strobe, the logic's clock pin (an 18-fin inverter, about 2 fF) on clk4, 1 fF synchroniser inputs on early, above and below | 2.4 GHz with the clock high 8 ps longer than half a period, 5 ns, and 2 GHz, 2.5 ns |
| `divider` | divider | bench clock, the logic's clock pin | 2.4 GHz, 5 ns, and 1.6 GHz, 7 ns |
| `pump` | a bias and a pump for every band, trim and switch state, and for standby and the preset | up, upb, dn and dnb from bench buffers, each pump's vctl from one swept source through a source of its own, 1 fF on above and below | one DC sweep over the control range |
| `pump` fallback | bias and pump | as above, one pump | DC sweeps over band, trim and vctl, then the pump in standby and the preset |
| `injection` | bias, PFD and pump | ref, fbk and clkd all on the bench clock at 2 GHz, vctl held by a source | 3.5 ns at 1 ps |
| `seed1` to `seed20` | bias and pump, with an offset on every transistor, the pump at the least current | as `pump` | one sweep of vctl across vlow and vhigh, every node written at every point |
| `pattern_points` | bias, pump and PFD, the pump at the least current | the PFD held in reset, its inputs low through 50 Ω and bench buffers, vctl held through a switch | an operating point at each end of the control range |
| `pattern_seedS_low`, `pattern_seedS_high` | bias, pump and PFD, with an offset on every transistor, the pump at the least current | ref, fbk and clkd from 20 ps edges behind 50 Ω and bench buffers, reset through a bench buffer, vctl held through a switch until 20 ps and then on the pump's capacitor, nodesets from the seed's sweep and from `pattern_points` | the lock pattern at one end of the control range, four cycles at 2 GHz (1.885 ns at tt), the time step set by a charge tolerance of 2e-17 C up to 10 ps |
| `line_bB_L_F` | line and buffer at band B, level L and clock F | its own bench clock, loaded by the selector's and the divider's clock inputs, vctl source and band levels, nbias from a source at the bias's level, the selector's strobe input and 10 fF on strobe | 3.5 periods from the operating point, or 2.5 where the next faster clock gave the level a steady delay |
| `line_fill_bB_F_N` | as the line runs | as the line runs | 3.5 periods at the middle of a gap where band B stops passing clock F |
| `cornerF_code0`, `cornerF_code63`, `cornerF_supply_high`, `cornerF_supply_low` | as the line runs | as the line runs, the supply runs with line and buffer on a source of their own | 4.5 periods |
| `startup` | bias and pump, and a copy of nbias as the line takes it (2 fins, 60 nm) into a held drain | enable steps up at 1 ns through a bench buffer, pump in standby | 300 ns, largest step 100 ps |
| `noise` | the decks of `scripts/noise.tcl` (Random jitter estimate), at ss only | the lock point of code 32 at 1.6 GHz | timing, `.noise` and charge-kick runs |

In the `timing` deck the pump is in standby, so its switches are open and vctl holds 0.40 V × vdd/0.70 on the
loop capacitor, in band 0. The PFD leaves reset on the first rise of clkd after 1 ns. The logic's sel is an
XSPICE toggle clocked by clk4 from the transistor divider, turned into a 20 ps edge by a bridge and driven
through a bench buffer, so that it reaches the selector about 200 ps after each rise of clk4, as late as the
logic's budget allows. sel therefore rises and falls on alternate clk4 cycles, and both orders of select change
are measured. The strobe follows each clock rise by 380 ps, the line's delay in band 0 at 0.40 V at tt. Line and
buffer held a third of the deck's devices and took most of its time, and none of its figures reads them. Without
them the figures at tt moved by 0.32 ps at most (the clock's high time at the selector, since the line's input
no longer loads clk), the select slack by 0.03 ps and TD by 0.04 ps. With the line's first two stages alone as
the load on clk they moved more (the select slack by 0.31 ps), so no stand-in load is kept.

The transient runs take a largest step of 2.5 ps (Time step of the loop runs). The injection run takes 1 ps,
since its charge a cycle read about 12 % larger at 2.5 ps and moved by 1 % from 1 ps to 0.5 ps at tt. A line run
at 5 ps gave a delay 3.6 ps longer than at 2.5 ps.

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
| `pump_ratio_min`, `pump_ratio_max` | pump | least and greatest up current over down current, every band, trim and control point from 0.25 to 0.50 V × vdd/0.70 |
| `pump_ratio_3sigma` | pattern | the larger over the two ends of the control range of \|mean\| + 3 sigma over the seeds of the code-dependent part of the pump's error in the lock pattern at the least current, as a relative up/down error (Lock pattern, below) |
| `pump_ratio_3sigma_vctl_v` | pattern | the end where that lies |
| `pump_lock_ratio_mean_E`, `pump_lock_ratio_sigma_E` | pattern | mean and sample sigma over the seeds of that error at end E, `low` or `high` |
| `pump_lock_fixed_mean_E_ps`, `pump_lock_fixed_sigma_E_ps` | pattern | mean and sample sigma over the seeds of the fixed part, the lock error at code 0 |
| `pump_lock_fixed_charge_E_as` | pattern | mean over the seeds of the charge of a sel-low cycle whose feedback edge meets the clock edge |
| `pump_lock_fixed_ps`, `pump_lock_fixed_vctl_v` | pattern | the larger over the two ends of \|mean\| + 3 sigma of the fixed part, a figure that no row holds, and the end where it lies |
| `pump_current_min_ua`, `pump_current_max_ua` | pump | least and greatest of both currents |
| `pump_trim_step_max`, `pump_trim_step_min` | pump | greatest and least ratio of a trim's mean current to the trim below it, every band and control point, with the place of each on a line of its own |
| `pump_trim_range_min` | pump | least ratio of trim 15's mean current to trim 0's, every band and control point |
| `pump_dump_offset_mv` | pump | largest dump node less vctl with the servo settled |
| `pump_injection_as` | injection | net charge a cycle into the held vctl |
| `pump_injection_ps` | injection | that charge over the mean of the up and down currents at the same point |
| `bias_vhigh_v`, `bias_vhigh_in_v`, `bias_vlow_in_v`, `bias_vlow_v`, `bias_vfast_v` | pump | the bias's outputs at the DC operating point |
| `span_min_ps`, `span_max_ps` | line | shortest and longest delay of the bands at the clocks they serve (below), with the band and clock as `_band` and `_clock_ghz`, the first clock served where several give the same delay |
| `band_overlap_ps` | line, seeds | least overlap of adjacent bands between the acceptance thresholds moved inward by the comparators' offsets, each band at a clock it serves (below) |
| `line_gain_bandB_F_ns_per_v` | line | band B at F MHz, delay at the slowest level the line passes less that at vhigh, over the vctl between them |
| `comparator_above_offset_3sigma_mv`, `comparator_below_offset_3sigma_mv` | seeds | \|mean\| + 3 sigma over the seeds of each comparator's trip point less its own threshold |
| `duty_F_codeC_pct`, `duty_min_pct`, `duty_max_pct` | corner | the strobe's duty over its last whole period at the lock points of codes 0 and 63 at 1.6 and 2.4 GHz, and the least and greatest of the four |
| `supply_rise_F_ps_per_mv`, `supply_fall_F_ps_per_mv` | corner | each strobe edge's delay from the clock edge of the same direction with line and buffer 10 mV above vdd less that 10 mV below, over 20 mV, at the lock point of code 32 |
| `bias_startup_ns` | startup | from the enable's rise to the first time the nbias copy's current reaches 90 % of its final value |
| `standby_leakage_na` | pump | the largest current out of the held vctl over the six control points in standby, less the 1 GΩ shunt on vctl |
| `preset_time_constant_ns` | pump | the loop capacitance (5 pF × cscale) over the slope of the current out of vctl against vctl with the preset closed |
| `pfd_reset_delay_ps` | timing, 2 GHz | mean of the shorter pulse of each pair of up and dn pulses after 1 ns |
| `pfd_release_delay_ps` | timing, 2 GHz | from the first rise of clkd_mux after reset falls to the first move of the PFD's release node |
| `select_shift_to_delayed_ps`, `select_shift_to_clock_ps` | timing, 2.4 GHz | delay from the last clock rise of the first ref edge after select rises (or falls), less the mean of the other edges with select in the same state |
| `jitter_*_ps`, `noise_*` | noise, ss | the lines of `noise::report` (Random jitter estimate), estimates from sensitivities and device noise |
| `bandwidth_min_mhz`, `bandwidth_max_mhz`, `inl_ps`, `pattern_jitter_ps`, `random_jitter_ps`, `relock_ns` and the rows behind them | model | the model's `figures` command on this run's table. `random_jitter_ps` is printed only where the noise estimate ran, at ss, and it is an estimate |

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
into the dump node. The pump deck holds a copy of bias and pump for every band and trim in that state, and
two more with up on and with dn on, whose pgate follows the settled copy's pgate through an ideal copy and
1 Ω. One DC sweep takes every copy's vctl from 0.25 to 0.50 V × vdd/0.70 in steps of a fifth of the spacing
between control points, through a source of its own. The current into vctl with up on, less the current with
both in the dump, is the up current, and the current drawn out with dn on, less the same, is the down current.
Both must be positive, or the bench stops. A copy in standby (pump_enable low, band 0, trim 9) gives the
standby current over the control points, and two copies with the preset closed hold vctl 10 mV either side
of the shared bias's vfast. The thresholds and vfast are read at the first point from the bias of band 0,
trim 0.

Every pump has a bias of its own, since 49 pumps on one bias pulled vhigh down by 28 mV, and one bias for
the 48 pumps of a band's deck made that deck take 53 s against 37 s at tt. With sixteen trims two decks run:
band 0 at every trim, with standby and the preset, and bands 1 to 3 at trim 9. The trim legs copy whatever
current the band legs set, so the rest of the table is composed, a band's current at a trim being its current
at trim 9 times band 0's ratio between that trim and trim 9, for up and down apart. The pump's ratio and the
dump's offset are read over the measured settings alone, and the currents, the trim steps and the model's table
over the composed one. The trim steps are therefore band 0's. Four decks of every band and trim took 137 CPU-s
at tt in a blocks bench run and gave steps of 1.0757 to 1.0985 over every band, against 1.0758 to 1.0985 from
band 0's deck alone, and one deck of all 195 copies took 10 minutes at tt and stopped at the last control point. The deck asks ngspice
for source stepping alone when Newton fails. At tt its operating point took 6 s, against 90 s with gmin stepping
first, and the whole deck 22 to 41 s in the bench runs at tt and ss against 75 to 78 s for the deck of one pump
swept band by band. At ff source stepping finds no operating point for the copies together, so the deck of one
pump now runs first and the copies last: for each band and trim it sweeps vctl with the currents in the dump, then again
with pgate held at its settled value by a sum of triangles, one a control point, with up on and with dn on, and
then runs the standby and preset steps, with source stepping alone where Newton fails. The settled sweep runs
from the top down, where the setting before ended, and a deck that restarts each setting from a reset and
sweeps from the bottom up is the last fallback (`doc/notes/blocks-pump-dc-decks.md`). From the bottom up, the loop bench's deck of one pump at ff found, for band 0 at trim 4 started from
trim 3's solution, a settled point with 60 µA into vctl at the first point. A reset before each setting mended
that, but with the balance servo left open (the planted fault) the reset's operating point at ff ran for over
12 minutes, where the deck from the top down with source stepping alone took 41 s, and 41 s without the
fault. The copies' figures agree with those of the deck of one pump within 1e-4
of each current and 8e-5 of each ratio at tt and ss, the standby current within 0.2 % and the preset's time
constant within 0.4 %.

The charge a cycle is measured where the pump's current is least, since a charge that does not scale with the
current weighs most there. The PFD leaves reset at the first rise of clkd after 0.3 ns, and the charge is
integrated over four cycles from half a period before the third rise of the clock. Each of up and dn must pulse
once a cycle there. The figure includes the pump's standing current with both currents in the dump.

### Seeds

Each seed is one deck of the bias and the pump with `scripts/mismatch.tcl` offsets on every transistor
(sigma_vt_1fin / sqrt(nfin)) and `.option seed` set to the seed before the corner's header, for seeds 1 to
`mismatch_runs`. The pump is at the band and trim of the least current in this run's pump table, where the
injection run is made too (band 0, trim 0 with the present pump). With the switches as the PFD holds them in
reset and pgate free, one sweep takes vctl 24 mV either side of the nominal vlow in 2 mV steps, on in steps of
at most 20 mV, and 24 mV either side of the nominal vhigh in 2 mV steps (0.25 and 0.50 V × vdd/0.70). A
comparator's offset is its one crossing of half the supply less its own threshold over the sweep, `below`
falling across vlow and `above` rising across vhigh. At tt the trips lay within 11 mV of the nominal
thresholds, and every trip fell midway between two steps, so the reading is good to 1 mV. The seed decks ran
at band 3, trim 9 before. For seeds 1 to 4 at tt the trips at band 0, trim 0 were the same to 0.1 µV, and over
the twenty seeds `comparator_below_offset_3sigma_mv` moved from 20.959 to 20.963 mV and
`comparator_above_offset_3sigma_mv` not at all. All seeds giving one offset fails the bench, since that is what
lost offsets look like.

The sweep writes every node at every point to `sweep.raw`. Its points at the middles of the two windows, the
ends of the control range, are the bias's and the pump's operating points in the seed's lock-pattern runs, and
become their nodesets. The seed decks hold no PFD, which cost about a third more time an iteration in the
sweep. The PFD's and the bench inputs' nodesets come from the `pattern_points` deck, the pattern's circuit
without offsets at both ends.

Every analysis in these decks starts with ngspice's gmin stepping, about 0.8 s each at tt, and so does every
flip of a comparator within a sweep. One sweep across both windows instead of two saves one.
With the four-bit pump, seeds 2, 5 and 20 at tt lost their way in the sweep at a comparator's flip: Newton from
the point before found no solution, and gmin stepping, source stepping and the transient operating point all
failed from there, while an operating point of that flip alone was found at once. The sweep therefore runs
from the top down, which meets each flip from the other side. A seed that fails runs again from the bottom up.
All twenty seeds as instances of one deck, each drawing its own offsets, was not tried: its forty comparator
flips would fall on forty different sweep points, each a stepping of a deck twenty times as large, where the
pump deck's copies, all flipping together, needed one.

### Lock pattern

In lock the PFD compares the feedback edge with the clock edge (sel low) or with clk+TD (sel high), and the
modulator sets sel high in a fraction p = code/64 of the cycles. The loop settles where the pump's charge,
averaged over that mix of cycles, is zero. Each seed's pattern run measures the charge of four cycles as the
mismatch bench's lock pattern does (Mismatch bench, Lock pattern): the feedback edge at TD/2 and at 0 after the
clock edge with sel low, then at TD/2 and TD with sel high, one cycle every 500 ps. TD is this run's `td_ps`
rounded to 2.5 ps. The rise of vctl on the pump's own capacitor over each cycle's window, from 100 ps before
its clock edge to 150 ps after TD, is the cycle's charge, with the simulator's shunt of 1 GΩ added back. A
straight line through the two cycles of each sel gives the charge Q0(x) and Q1(x) against the feedback's offset
x, read at the PFD's inputs, and the lock point of a code is the x where (1 − p) Q0(x) + p Q1(x) = 0. The
lock error is that point less p·TD. The runs start from the seed's own operating point at each end of the control
range, so their operating point takes a few Newton iterations, where from no nodesets or from those of the
pattern without offsets alone it took 1.2 to 1.9 s of gmin stepping at tt. The pattern decks place the bias and
the pump first, as the seed decks do, so that they draw the seed's offsets in the same order.

The lock errors at codes 0, 32 and 63 hold a part that moves every code alike, a charge a cycle that does
not depend on the feedback's offset, and a part that bends them. The model's INL takes the second as a
relative up/down error e (Phase-domain loop model, Equations), under which a code moves by

    err(p) = (err(0) (1 + e) − e p (1 − p) TD) / (1 + e (1 − p))

with the fixed charge and the reset overlap's share both held in err(0). The bench takes the e whose bow at
code 32, its distance from the straight line through codes 0 and 63, is the measured one. That is the
end-point INL of the three codes, and a lock error straight in the code does not move it. Of the quadratic's
two roots it takes the one nearest zero. The fixed part is err(0). For the ideal pair of sources the bow's e
equals the ratio of the two lines' slopes less one, and for seed 1 at tt it did to 0.0001.
`pump_ratio_3sigma` is the larger over the two ends of |mean| + 3 sigma over the seeds of e, and the fixed part
is printed beside it with its charge, the charge of a sel-low cycle whose feedback edge meets the clock edge.

A seed whose up current falls as the feedback lags, so that the sel-low line's slope is negative, has no lock
point at the low codes. Its e is then the ratio of the two lines' slopes less one, below −1, and the fixed
part is not made, with the seeds named under `figures not made`. A seed whose sel-high line falls so fails the
reading, since ref and fbk read the other way round turn both lines over. Only the pump-servo fault has
given seeds without a lock point (below).

The pattern differs from the mismatch bench's in two ways, both for time. Every input falls at one time in each
cycle, midway between the cycle's window and the next, so the PFD rearms in one burst of time steps rather than
three (about 11 % fewer steps). The step follows the charge on the nets' wire capacitors, a charge tolerance
(chgtol) of 2e-17 C up to a largest step of 10 ps, rather than a fixed largest step of 2.5 ps. The fixed step
misread the error. With the mismatch bench's falls, for seed 1 at tt, bottom end, it gave e = 0.0327, against
0.0464 and 0.0504 at 1.25 and 0.625 ps, and 0.0503 to 0.0507 at 1e-18 C with largest steps of 5 to 20 ps. With
the falls together, 1e-19 C with a 2.5 ps step gave 0.0507. Against 1e-18 C, 2e-17 C moved e by −0.0046 to
+0.0011 and the fixed part by −0.17 to +0.08 ps over seeds 2, 7, 13 and 19 at both ends at tt, with 556 to 574
time points a run against 1087 to 1128. A largest step of 20 ps saved 9 % of the points and moved e by up to
0.0067, and 4e-17 C saved 13 % and moved it by up to 0.013. A first cycle whose charge is not read, ahead of the
four, moved e of the pump without offsets by +0.0025 at the bottom end and by less than 0.0001 at the top at tt,
so the PFD's release ahead of the first cycle does not bend the reading.

At ff, 9 of the 40 runs stopped with a time step too small at the inputs' common fall, the trouble at the
bias's core node. A run that stops so runs again with each input falling half a period after it rises, as in
the mismatch bench, and then so with Gear's method. Seed 1 at ff, bottom end, read e = 0.0797 with the falls
together and 0.0772 with them apart, and seed 4 there 0.0691 with them apart and 0.0652 with Gear's method.
The runs made again are printed under `runs that failed and ran again as their fallback decks`.

The early sampler sits in the selector, which the seed decks do not hold, so `selector.sampler_offset` is 0 in
the table and not measured.

### Line

The line runs at six vctl levels: vhigh, the acceptance thresholds moved inward by the comparators' offsets
(vhigh_in less the `above` offset and vlow_in plus the `below` offset), two levels evenly between those two,
and vlow, all from this run's bias and seeds. The band overlap is read at the inner thresholds without
interpolation, and the span at the outer levels.

Each point is one run of one copy of line and buffer at one band, level and clock, with its own bench clock,
vctl source and band levels, and nbias from a source at the level the pump deck's bias gives. The bias in
every run took a quarter of a one-copy run's time and moved no delay by 0.1 ps. All copies of a clock in one
run, as the bench had them on the first line, cost about twice as much a copy, since every copy's edges then
set the step and the Newton iterations of all. Each copy's clock drives the selector's and the divider's
clock inputs, the devices clk drives in each and those they drive, as `circuits/dll.sp` joins them. Without
them every delay at tt read about 0.9 ps short, and with them a run took about 1.2 times as long (quiet run of
one point at tt). A run starts from its operating point and lasts 3.5 periods.
The first strobe edge from the operating point came 15 to 100 ps late, most in band 0, since the band loads
that are switched off start with no charge on their floating side, and the second was within 0.2 ps of every
later one. So a point is read at the third clock rise against the second. Strobe rises are paired with clock
rises by count from the first clock rise. A point is null where its strobe rise is missing, where either delay
is 1.5 periods or more, or where the two differ by more than 5 ps. A lost edge makes the count pairing read a
period more, which the 1.5-period limit catches wherever the delay is above half a period.

Each band runs its levels from vhigh down at every clock, and the first level that gives no delay at a clock
ends the band there. The levels below it are null at that clock, as past the band's last level that passes.
Each clock's table, and every gain read from it at lock, so comes from runs at that clock alone. A level that
gave a steady delay at the next faster clock runs for 2.5 periods at the slower one and is read once, at the
second clock rise, with the same limits on a missing strobe rise and on 1.5 periods. On the eight-stage line
at tt the second rise's delay was within 0.13 ps of the third's at every point that passed its clock, and the
first rise's came 17 to 145 ps late in bands 0 to 2 and within 0.9 ps in band 3, whose loads are all on. Such
a run takes about 0.7 of the time of one read twice. Until the
eight-stage line the bench ran a level only at the fastest clock that passed it and kept that delay at the
slower clocks, since on the second line a level's delay moved by about 1 ps between the clocks that passed it
(band 0 at 0.29 V gave 576.6, 576.4 and 575.7 ps at 1.6, 2.0 and 2.4 GHz at tt). That took about a third of
the runs.

A band's delay rises steeply toward the level where it stops passing a clock, and a clock's targets can lie
between two levels there. Each gap between a band's last level that passes a clock and the next runs once more
at its middle, at that clock, for the bands whose gap it is. The other bands take the straight line between
their levels there, as the model and the figures read them anyway, or null past their last level that
passes. The log says `between levels` for those values.

A band serves a clock when it holds both the code-0 and the code-63 target at that clock, T and
T + 63/64 × TD, with TD from the timing deck. It holds a target when the target lies between the delays of its
levels that pass, counted from vhigh down to the first null one, read by straight lines. `span_min_ps` is the
shortest delay at vhigh of any band at a clock it serves, and `span_max_ps` the longest delay it passes there.
A clock that no band serves is listed among the figures not made.

The overlap of two adjacent bands is the delay of the faster band at the lower inner threshold less that of the
slower band at the upper one, at every clock that both serve, and `band_overlap_ps` is the least over pairs
and clocks. A pair that serves no clock together leaves the figure unmade. The line's levels are written with
six digits, so an inner threshold within 1 µV of a level is read on that level. At ss the lower threshold once
fell 0.3 µV past its level, whose neighbour had no delay, and the overlap of bands 1 and 2 went unmade.

### Duty and supply

At 1.6 and 2.4 GHz the bench takes the band calibration would pick, the fastest band that serves the clock with
the lock points of codes 0 and 63 inside the acceptance thresholds, or else the fastest that serves it, and
reads the lock points of codes 0, 32 and 63 from its sweep. Each clock has four runs, as the line's: codes 0
and 63 on vdd, and code 32 with line and buffer on a supply 10 mV above and 10 mV below vdd, with the bias
level, vctl and the clock on vdd. A run lasts 4.5 periods. The duty is the strobe's high time over its period
from the third-last rise to the last, read at vdd/2, and the period before must give the same duty within half
a point. The supply figures are each edge's delay read as the line's, the rise at the fourth clock rise and the
fall at the third clock fall, the last whose strobe edge the run holds. A clock that no band serves gives no
duty or supply figure there, and a point whose strobe edge does not settle is listed among the figures not
made.

### Noise

At ss the bench runs the random-jitter estimate of `scripts/noise.tcl` at the lock point of code 32 at
1.6 GHz, with the charge kicks. Its `.noise` decks find the operating point of every held net with source
stepping alone, which at ss took about 14 s for the line's and buffer's nets against about 109 s with gmin
stepping first, with the same held currents and spectra. Where source stepping finds none, the deck runs again
as written. Of the line's nets inside its run of like stages, only the first pair, the last pair and every
fourth pair between are kicked, and the others take the straight line between their kicked neighbours'
sensitivities (Random jitter estimate, How the estimate is made). That leaves 29 kicks of 41, and 54 cycles of
the kick run of 78.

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
| line | one sweep a clock, the six levels and the clock's gap middles rising, and the delays of each band, null where the line does not pass |
| pump.vctl, pump.up, pump.down | the six control points and the up and down currents at each, for all 64 bands and trims |
| pump_ratio_3sigma | `pump_ratio_3sigma`, from the lock pattern at the least current |
| pfd.reset_delay, pfd.release_delay | `pfd_reset_delay_ps`, `pfd_release_delay_ps` |
| pfd.dead_zone | 0, not measured |
| injection | the charge a cycle less the standing current over one cycle, since the model adds the leakage separately |
| selector.shift_to_delayed, shift_to_clock | `select_shift_to_delayed_ps`, `select_shift_to_clock_ps` |
| selector.sampler_offset | 0, not measured (the seed decks hold no selector) |
| noise | at ss the parameters of the noise estimate, with the kick run, at the lock point of code 32 at 1.6 GHz, and zero at tt and ff, where no `random_jitter_ps` is printed |

The noise estimate takes the loop's decay a cycle as Icp·K/C, with the mean of the up and down currents at
trim 9 and the line's gain between the table points around the lock point.

The model reads the line's table at a clock of the table from that clock's sweep alone. Before, it mixed the
two neighbouring sweeps with weights 0 and 1, and a null of the other clock, though weighted 0, made the point
null, so band 2 at 1.6 GHz lost every level that did not pass 2.0 GHz and the model stopped at relock.

## Results

One development run of `signoff sim signoff/ratstrobe.toml blocks --corner C` at each corner, made on the
bench as it landed with the second line and estimated wire loads. Every
figure in the first table is from the schematic, the second table's from the model on that run's table. An
empty cell is a figure not made, with its reason under `figures not made` in the run's log, or a figure the
corner does not print (the noise estimate runs at ss alone).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `td_ps` | 50 to 150 | 80.652 | 114.308 | 58.589 |
| `select_slack_ps` | at least 0 | 8.243 | 11.127 | 6.053 |
| `select_slack_rise_ps` |  | 12.210 | 15.907 | 8.514 |
| `select_slack_fall_ps` |  | 8.243 | 11.127 | 6.053 |
| `select_start_margin_ps` |  | 8.243 | 11.127 | 6.053 |
| `select_end_slack_ps` |  | 81.201 | 32.720 | 112.901 |
| `select_clock_to_output_ps` |  | 19.219 | 26.580 | 13.950 |
| `select_arrival_ps` |  | 204.490 | 206.487 | 202.170 |
| `clock_high_2g4_ps` |  | 216.792 | 216.275 | 217.001 |
| `divider_ratio_1g6` |  | 4.000063 | 4.000075 | 4.000059 |
| `divider_ratio_2g4` |  | 4.000094 | 4.000112 | 4.000088 |
| `divider_ratio` | 3.99 to 4.01 | 4.000094 | 4.000112 | 4.000088 |
| `span_min_ps` | at most 417 | 305.04 | 386.29 | 232.00 |
| `span_min_band` |  | 0 | 0 | 0 |
| `span_min_clock_ghz` |  | 2.0 | 2.0 | 2.0 |
| `span_max_ps` | at least 775 | 936.65 | 934.84 | 887.65 |
| `span_max_band` |  | 2 | 2 | 3 |
| `span_max_clock_ghz` |  | 1.6 | 1.6 | 1.6 |
| `band_overlap_ps` | at least 150 | 184.06 |  | 209.34 |
| `comparator_above_offset_3sigma_mv` |  | 19.374 | 19.733 | 19.681 |
| `comparator_below_offset_3sigma_mv` |  | 16.344 | 16.835 | 16.466 |
| `pump_ratio_min` |  | 0.99990 | 0.99764 | 1.00007 |
| `pump_ratio_max` |  | 1.00048 | 1.00314 | 1.00056 |
| `pump_ratio_3sigma` |  | 0.00875 | 0.01480 | 0.00888 |
| `pump_ratio_3sigma_vctl_v` |  | 0.5000 | 0.4750 | 0.5250 |
| `pump_current_min_ua` |  | 3.8353 | 4.3296 | 3.7920 |
| `pump_current_max_ua` |  | 10.9474 | 12.1622 | 10.9420 |
| `pump_dump_offset_mv` |  | 0.5380 | 3.4692 | 0.3342 |
| `pump_injection_as` |  | -5.5486 | -5.1213 | -4.9232 |
| `pump_injection_ps` |  | -1.4465 | -1.1810 | -1.2981 |
| `bias_vhigh_v` |  | 0.49911 | 0.47399 | 0.52426 |
| `bias_vhigh_in_v` |  | 0.47909 | 0.45497 | 0.50324 |
| `bias_vlow_in_v` |  | 0.26919 | 0.25558 | 0.28282 |
| `bias_vlow_v` |  | 0.24922 | 0.23661 | 0.26184 |
| `bias_vfast_v` |  | 0.45935 | 0.43594 | 0.48240 |
| `duty_1600_code0_pct` |  | 50.38 | 50.18 | 50.34 |
| `duty_1600_code63_pct` |  | 50.52 | 50.39 | 50.45 |
| `duty_2400_code0_pct` |  | 50.14 | 49.57 | 50.29 |
| `duty_2400_code63_pct` |  | 50.24 | 49.76 | 50.29 |
| `duty_min_pct` |  | 50.14 | 49.57 | 50.29 |
| `duty_max_pct` |  | 50.52 | 50.39 | 50.45 |
| `supply_rise_1600_ps_per_mv` |  | 0.3803 | 0.3201 | 0.4254 |
| `supply_fall_1600_ps_per_mv` |  | 0.4287 | 0.3492 | 0.4864 |
| `supply_rise_2400_ps_per_mv` |  | 0.2669 | 0.1630 | 0.3518 |
| `supply_fall_2400_ps_per_mv` |  | 0.2938 | 0.1858 | 0.3476 |
| `bias_startup_ns` |  | 103.99 | 135.35 | 65.68 |
| `standby_leakage_na` |  | 2.1504 | 2.1971 | 2.3363 |
| `preset_time_constant_ns` |  | 29.123 | 43.286 | 18.451 |
| `pfd_reset_delay_ps` |  | 22.05 | 29.10 | 17.41 |
| `pfd_release_delay_ps` |  | 22.18 | 28.95 | 17.88 |
| `select_shift_to_delayed_ps` |  | 0.031 | 0.031 | 0.039 |
| `select_shift_to_clock_ps` |  | 0.027 | 0.027 | 0.028 |
| `line_gain_band0_1600_ns_per_v` |  | 1.4846 | 1.2932 | 1.4415 |
| `line_gain_band0_2000_ns_per_v` |  | 1.4846 | 1.2932 | 1.4415 |
| `line_gain_band0_2400_ns_per_v` |  | 1.2672 | 1.0209 | 1.3128 |
| `line_gain_band1_1600_ns_per_v` |  | 1.7777 | 1.6068 | 1.6533 |
| `line_gain_band1_2000_ns_per_v` |  | 1.6417 | 1.2715 | 1.6533 |
| `line_gain_band1_2400_ns_per_v` |  | 1.3360 | 1.0147 | 1.3723 |
| `line_gain_band2_1600_ns_per_v` |  | 2.0828 | 1.8082 | 1.8828 |
| `line_gain_band2_2000_ns_per_v` |  | 1.5737 | 1.3673 | 1.7153 |
| `line_gain_band2_2400_ns_per_v` |  | 1.2265 | 0.9457 | 1.3535 |
| `line_gain_band3_1600_ns_per_v` |  | 2.0293 | 1.7626 | 2.0878 |
| `line_gain_band3_2000_ns_per_v` |  | 1.5812 | 1.2440 | 1.7368 |
| `line_gain_band3_2400_ns_per_v` |  | 1.2290 |  | 1.3077 |
| `jitter_line_ps` |  |  | 1.0804 |  |
| `jitter_buffer_ps` |  |  | 0.0615 |  |
| `jitter_selector_ps` |  |  | 0.0256 |  |
| `jitter_clock_input_ps` |  |  | 0.0040 |  |
| `jitter_pump_ps` |  |  | 0.1016 |  |
| `jitter_estimate_total_ps` |  |  | 1.0873 |  |
| `noise_kick_floor_ps` |  |  | 0.0100 |  |
| `noise_kick_linearity` |  |  | 1.0924 |  |

| Model figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `bandwidth_min_mhz` | at least 0.5 | 0.4583 | 0.4123 | 0.5916 |
| `bandwidth_max_mhz` | at most 1.0 | 1.1939 | 0.8834 | 1.2390 |
| `inl_ps` | at most 1.0 | 0.1721 | 0.4286 | 0.1255 |
| `pattern_jitter_ps` | at most 1.5 (ss) | 0.4027 | 0.4771 | 0.4184 |
| `random_jitter_ps` | at most 2.0 (ss) |  | 1.0860 |  |
| `relock_ns` | at most 1000, stretch 500 | 1450.0 | 1178.8 | 904.0 |

At tt the bands serve 1.6 GHz (bands 1 to 3), 2.0 GHz (all four) and 2.4 GHz (bands 0 to 2). At ss they serve
1.6 GHz (bands 1 and 2), 2.0 GHz (bands 0 and 1) and 2.4 GHz (band 0). Band 3 serves no clock there, since its
delay at vhigh, 629.2 ps, is longer than the 1.6 GHz period, so the pair of bands 2 and 3 gives no overlap
and `band_overlap_ps` is not made. At ff every band serves every clock but band 0 at 1.6 GHz. Where several
clocks give band 0 the same delay at vhigh, `span_min_clock_ghz` names the first clock served, 2.0 GHz. The
rows that the second line misses, and why, are in the note "Blocks bench: rows the second line misses".

At ff the pump's copies found no operating point with source stepping, and the deck of one pump ran as its
fallback. Seed 18 at ff found no operating point with up on at the bottom point with gmin stepping first, and
ran again with source stepping for its operating points.

### Lock pattern and INL

One run of `signoff sim signoff/ratstrobe.toml blocks --corner C` at each corner with the lock pattern, on the
schematic with estimated wire loads. The tt and ss runs were made before the fallback decks and the slope
reading of seeds without a lock point were added, and the ff run before the slope reading. None of their
pattern runs failed at tt and ss, and every seed had a lock point at all three, so neither change moves their
figures. A run at tt with the bench as it now stands gave the same figures to the printed digit. The `pump_ratio_3sigma` and `inl_ps` of the table above come from the bench before the
lock pattern, from DC operating points at band 3, trim 9. `inl_ps` is the model's on this run's table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock pattern | band 0, trim 0, TD 80.0 ps | band 0, trim 0, TD 115.0 ps | band 0, trim 0, TD 57.5 ps |
| `pump_lock_ratio_mean_low`, `pump_lock_ratio_sigma_low` | 0.04615, 0.01628 | 0.01214, 0.00895 | 0.06310, 0.03244 |
| `pump_lock_ratio_mean_high`, `pump_lock_ratio_sigma_high` | −0.04252, 0.02065 | −0.00815, 0.12204 | −0.05208, 0.03445 |
| `pump_ratio_3sigma` (end) | 0.10445 (high) | 0.37426 (high) | 0.16040 (low) |
| `pump_lock_fixed_mean_low_ps`, sigma | 1.168, 1.461 | 0.059, 1.947 | 0.963, 1.782 |
| `pump_lock_fixed_mean_high_ps`, sigma | −2.211, 2.003 | −3.961, 8.092 | −2.449, 2.484 |
| `pump_lock_fixed_charge_low_as`, `_high_as` | −3.385, 5.418 | −0.380, 15.342 | −3.103, 5.630 |
| `pump_lock_fixed_ps` (end) | 8.221 (high) | 28.238 (high) | 9.902 (high) |
| `comparator_above_offset_3sigma_mv`, `below` | 16.240, 20.963 | 16.881, 21.054 | 16.381, 20.348 |
| `inl_ps` (model), row at most 1.0 | 1.876, missed | 7.461, missed | 1.978, missed |
| Pattern runs made again | none | none | 9 with the falls apart, 2 of them then with Gear's method |

The error is mostly the pump's own, not the seeds'. Without offsets at tt the lock pattern's lines give an up
current of 2.46 µA against a down current of 2.34 µA at the bottom of the range (e = 0.051) and 2.46 µA against
2.56 µA at the top (e = −0.040), where the DC pump deck gives up over down within 0.1 % of one at every point
(`pump_ratio_min` and `pump_ratio_max`, 1.00002 and 1.00088). At ss seed 13 at the top of the range reads
e = 0.509, with 5.12 µA up against 3.39 µA down, and the same from an operating point found by gmin stepping
without nodesets. In its seed deck the dump node sits 139.3 mV above vctl at 0.475 V, where the other nineteen
seeds hold it between 1.8 mV below and 13.2 mV above, so its balance servo has lost control at DC. The other nineteen seeds at ss read e between
−0.053 and −0.021 there. The INL row fails at every corner, and it stands in `signoff/pending` (note "Pump: the
lock pattern's up/down error").

### Against the bench before these changes

The bench as it stood on the second line before these changes was run through `signoff sim` once at ss and
ff and twice at tt, in the same configuration. The two tt runs gave the same figures to the last digit. At ss it did not finish: signoff
stopped it at its 15 minutes while the noise estimate's kick run was going, so no figure was printed there.
Against the tt and ff runs the figures moved as follows.

| Part | Largest move, tt | Largest move, ff | What moved them |
|---|---|---|---|
| TD, select window, PFD, selector shifts | 0.32 ps (clock high time), select slack +0.03 ps, TD −0.04 ps | 0.28 ps (rising select slack), select slack −0.15 ps, TD −0.19 ps | line and buffer out of the timing deck |
| divider, bias, comparator offsets | 1e-5 V in vhigh_in, 0.001 mV in an offset | none | the same seeds and bias in other decks |
| pump currents and ratios | 8e-5 in a ratio at one point (2e-5 in the printed figures), 0.14 % in the standby current, 0.18 % in the preset's time constant | the same deck as before (fallback) | copies in one sweep |
| span and overlap | −0.09 ps | +0.35 ps | a level's delay taken from a run at another clock |
| line gains | 0.004 ns/V | 0.004 ns/V | the same |
| duty | 0.05 points | 0.03 points | one run a point, nbias from a source |
| supply | −0.011 ps/mV (2.8 %) | −0.026 ps/mV (5.8 %), rise at 1.6 GHz | the same, and the lock point of code 32 moved with the table |
| model figures | bandwidth +0.002 MHz, INL +0.0004 ps, relock now made | bandwidth +0.003 MHz, relock +0.5 ns | the table, and the model reading a clock of the table from its own sweep |

The supply figure's two runs differ by about 9 ps, read to about 0.1 ps each, so it carries about 2 % of its own
from one run to the next. The rise at 1.6 GHz at ff moved by more: with the supply 10 mV low the strobe came
0.9 ps later than before, with it 10 mV high 0.3 ps later.

### CPU time

The CPU time of a run is ngspice's user and system time from the kernel's account of the process, which the
bench prints for every run and adds up by part. The whole bench is signoff's `bench_user_seconds` plus
`bench_system_seconds` from the command log, which also holds the model's run and tclsh. Other benches ran on
the machine's other cores at the same time (load 3 to 6 on 8 cores), and a part took up to 45 % more or less
from one run to the next. The runs before are those above. At ss the bench before stopped at signoff's
limit, and its parts are the seconds between each run's deck and its log, which on one thread are close to its
CPU time, with the kick run still going when it stopped.

| Part | tt before | tt after | ss before (stopped) | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| timing | 71.4 | 39.5 | 52 | 18.3 | 55.5 | 26.7 |
| pump | 74.7 | 40.7 | 78 | 22.3 | 86.1 | 119.3 |
| seeds | 175.5 | 129.5 | 135 | 87.1 | 146.3 | 139.1 |
| line | 708.6 | 116.5 | 660 | 102.6 | 614.4 | 108.8 |
| duty and supply | 78.3 | 30.6 | 63 | 32.1 | 49.9 | 35.9 |
| injection | 9.3 | 10.4 | 10 | 9.9 | 12.7 | 9.9 |
| startup | 4.4 | 8.3 | 6 | 5.2 | 6.1 | 4.9 |
| divider | 3.5 | 3.6 | 2 | 2.2 | 2.1 | 3.2 |
| noise |  |  | more than 349 | 192.7 |  |  |
| model | 7.2 | 5.9 |  | 6.3 | 7.3 | 8.0 |
| whole bench | 1139.0 | 388.4 | stopped at 900 s wall | 484.2 | 984.8 | 459.0 |

An earlier run of the same bench at tt, the same runs with the same figures, took 303.5 CPU-s (timing 28.4,
pump 29.6, seeds 89.0, line 97.0, duty and supply 35.0), so one run of this bench at tt varies by about a
quarter with the machine's load. The bench comes to about 300 to 390 CPU-s at tt. At ss it takes 484 CPU-s
against about 400, and at ff 459 against about 300.

With each clock's line table run at that clock (see Line above), CI's clean-clone run gave the bench 312, 371
and 336 CPU-s at tt, ss and ff, the line 148, 138 and 152 of them, against 78, 73 and 98 when the slower clocks
kept the 2.4 GHz delays. The runs read once at the slower clocks and the seed decks without ngspice's transient
operating point paid for most of it. The pump-servo fault's reruns took 299, 397 and 363 CPU-s, where a seed
that finds no operating point under the fault had spent 178 s at tt.

- At ss the noise estimate takes 193 s, 150 s of it the kick run: 29 kicks, each in its own cycle followed by
  a clean one, over 54 cycles (34.6 ns) of the strobe path, the selector, the PFD and the divider. Its `.noise`
  decks took about 15 s and its timing run 19 s. The kicks left out of the line moved its white term by
  0.08 %, and the estimate's total by 0.07 %, against the run with every net kicked.
- At ff the pump's copies found no operating point with source stepping, which cost about 40 s before the
  deck of one pump ran as the fallback (about 80 s). A deck of twelve of the copies, tried by hand at ff, took
  337 s to fail. Source stepping alone found the operating points of a settled, an up and a standby copy each
  on its own bias at ff, but not that of a preset copy, and gmin stepping first took 167 s for the whole deck
  there. No way round it was found, so at ff the pump costs more than before.
- The seed decks take 4 to 10 s each, most of it in gmin stepping at the start of the sweep, at each
  comparator's flip and at the four operating points. At ff seed 18's fallback added 30 s. One sweep across
  both windows saved a quarter of a seed deck at tt and nothing at ff (6.5 s against 6.3 s for seed 1 by hand).

#### Lock pattern

The lock pattern took the place of the seed decks' DC operating points of the ratio. Its cost against the
bench before it, from `signoff sim` runs of both on the same machine within an hour, the bench before in a copy
of the project as it stood (CPU-s, the parts as the bench prints them):

| Part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| seed | 66.6 | 38.6 | 69.6 | 25.5 | 100.5 | 50.0 |
| pattern, with `pattern_points` | | 75.2 | | 67.6 | | 117.9 |
| seed and pattern | 66.6 | 113.8 | 69.6 | 93.1 | 100.5 | 167.9 |
| whole bench | 278.6 | 349.4 | 387.7 | 413.6 | 361.1 | 432.0 |

The lock pattern adds 47, 24 and 67 CPU-s at tt, ss and ff to the seeds' part. A second run at tt with the
bench as it now stands took 35.7 s for the seeds and 82.8 s for the pattern, 52 s more than before. At ff the 9 runs made again
took 3.9 to 9.5 s each against 1.7 to 2.6 s for the other 31, about 30 s of the 67. A pattern run takes 1.5 to
2.6 s at tt, about 565 time points, and `pattern_points` about 1 s. The seed decks lost their four operating
points and the two fallback decks that served them. The other parts moved by up to 40 % between the runs with
the machine's load (timing 15.8 against 22.0 s at tt) and share no deck with the lock pattern.

## Left out

- The PFD's dead zone and the early sampler's offset, which the table gives as zero. The seed decks hold no
  selector, so the sampler's offset does not come from them.
- The noise estimate at tt and ff, so `random_jitter_ps` is printed at ss alone.
- The CPU time at ss and ff (above).
- The lock pattern between the two ends of the control range, and at bands, trims and clocks other than the
  least current and 2 GHz. At every corner the mean error changes sign between the two ends, and whether its
  spread peaks between them was not checked.
- The modulator's own sequence and the selector. The pattern has four cycles with one select change, as the
  mismatch bench's has, and ref and fbk come from the bench.

## Planted faults

`tests/faults/select_flop_edge.patch` is a deliberate test bug, run by a `[[fault]]` entry of
`signoff/ratstrobe.toml` against the `select_window` row. It swaps the clock phases of the select flop's
master, slave and keeper in `circuits/selector.sp`, so the flop fires on the rise of clkd. The runs below were
made on the first line with an earlier state of this bench, in a copy of the project with the patch applied,
and not again since.

| Corner | select_slack_ps | Row select_window |
|---|---|---|
| tt | −123.66 | missed |
| ss | −173.04 | missed |

With the fault, select moves on the rise of clkd that follows the fall the bench expects, about 206 ps after
clkd_mux fell, so it settles after clk_mux has risen again and the end slack is negative.

`tests/faults/pump_servo_open.patch`, a deliberate test bug run by a `[[fault]]` entry against the `inl` row,
puts the balance servo's sensing input on vctl in place of the dump node, so the servo no longer trims the
source. It was run with the lock pattern at tt in a copy of the project with the patch applied, through
`signoff sim signoff/ratstrobe.toml blocks --corner tt`. In a first run, before seeds without a lock point were
read by their slopes, three seeds at the bottom of the range had a sel-low line that falls as the feedback
lags (seeds 15, 18 and 19), so `pump_ratio_3sigma` and `inl_ps` were not made and the row failed as not
measured. Read by their slopes, those seeds gave e of −1.16, −1.43 and −1.42, and the run gave
`pump_ratio_3sigma` 2.678 at the bottom of the range (mean −0.842, sigma 0.612 over the seeds) and `inl_ps`
0.4514, under the row's 1 ps. Calibration failed on that table, so the model ran at band 0 and the start trim 9.
With the up current scaled by 3.68 the model's mean placements run from 327 to 405 ps over
the 64 codes, and lie within 0.45 ps of their line, against 0.14 ps at the table's own currents and 0.10 ps
with the up current divided by 3.68. Why a ratio this large leaves the placement so straight was not examined.
The fault therefore no longer moves the row by itself. With the lock pattern the row already fails
without the fault (above), so the entry tells nothing about the bench until the pump meets the row. It is
listed in `signoff/pending`.

## Tests

`tests/blocks_test.tcl` tests the measurements and the decks and ends with `blocks: N passed, M failed`. It runs
under `make test`. Its cases are written in the test itself.

| Case | Checks |
|---|---|
| TD | 80 ps on rising edges whose falls are 60 ps apart, 420 ps with the inputs swapped, a missing edge fails |
| Divider | 4 from clean edges, 8 from a clk4 that skips a period, the period farthest from 4 found in both orders, a divider that stops fails |
| Select window | a known window (18 ps at the start, 68.33 ps at the end), a flop on the rising edge (−372 ps), a late select, a slow select edge, the worse of rise and fall in both orders, a sel that only rises, a missing waveform and a select that never moves fail |
| Charge | 5 µA for 10 ps each cycle is 50 aC, a drawn current is negative, a window past the run fails |
| Pump lines | up and down less the settled current, and their ratio, from known lines, a source that draws current with up on fails, a missing, cut, repeated or foreign point or a trim past 15 fails, a missing threshold fails, the lines of chosen bands and trims alone are read and a missing one fails |
| Trim steps | the nominal table gives a greatest step of 1.1, a least of 1.077 and a range of 3.714, a trim at twice its current gives a step of 2.2 into it, the worst step and range are found in the last band as in the first, a table running down the trims gives steps and a range under one, a missing trim or a current that is not positive fails |
| Decks | ports joined by name in any order, an unknown port and a missing block fail, the clock's high time is lengthened, a copy of line and buffer has nets, clock and supply of its own, a bias net the line takes is held at the bias's level and one with no level fails, a seed deck sets its seed before the corner, places the bias and the pump before the PFD, holds the PFD in reset and its inputs low, holds the band and trim, sweeps both windows in one sweep through the ends of the range, writes every node and runs no operating point or transient, a pattern deck sets its seed before the corner, shares the seed deck's instances, drives each input with the pattern's edges, every input falling at one time a cycle, releases vctl at 20 ps and takes its nodesets, charge tolerance and largest step, one without a seed says so, the pump's copies each have a bias, up and dn copies take the settled copy's pgate, and source stepping is asked for only where wanted, the timing deck drives strobe from a delayed clock with no line or buffer, the standby steps open the switches and close the preset last |
| Input load | the devices a port drives and those they drive, with their wire loads, opened out of the block's own subcircuits and named by instance, a port that drives no gate fails |
| Sweep points | two windows joined by steps of at most 20 mV on their own grids, overlapping windows fail |
| ngspice runs | a log with 'Timestep too small' or an error fails although ngspice exits 0, a run with no log fails, a value is read by name and a garbled or missing one fails |
| Runs | waiting on no runs returns at once, waiting on one or any of runs never started fails, a failed run runs its fallback deck with its CPU added, the failure kept and its name listed, CPU seconds from a process status line whose name holds spaces, for the process and for its children, and a garbled line fails |
| Line delay | 470 ps from edges paired by count, with a stray strobe rise before the first clock rise, a delay of 1.5 periods, a lost edge, two delays 6 ps apart in either order and a strobe that stops give null, a drifting line read at the fifth rise gives 670 ps, falling edges give their own delay, a clock with too few rises fails |
| Line clocks | each clock's table from the runs at that clock alone in either order of the results, a level not run as past the band's last level that passes, a clock written another way, and a result at a clock, band or level outside the table, which fails |
| Line levels | a level waits for the level before it and for the next faster clock, runs once after a steady delay there and in full after none or past the faster clock's last passing level, runs no more after a failure or a run, and a clock not in the list fails; a delay read once at the second clock rise, with a missing strobe rise, a delay of 1.5 periods, a strobe rise before the first clock rise, and a read at the first rise or past the clock rises, which fail |
| Line tables | straight-line values and null past a null point, the vctl that holds a delay counted from the fast end, a delay that rises with vctl fails |
| Gap middles | the middle after each band's last level that passes, once and from the fast end, none where every level passes or none does |
| Span and overlap | known span, overlap, served clocks and gain with the clocks in both orders, offsets that move the overlap from 120 to 40 ps, the least overlap at whichever clock gives it, a band that does not serve a clock gives no overlap there and a clock that no band serves is named, offsets that close the acceptance range fail |
| Lock point | the fastest band with the code range inside the acceptance thresholds in either order of the bands served, the fastest that serves where none keeps the range inside, a clock no band serves fails |
| Standby and preset | the deck's lines read, a nan, a missing or a repeated line fails, the largest leakage found in both orders with its sign, 60 ns from a known slope with the points in both orders, a switch that pushes vctl away fails, 6 pF from {5p*cscale} at 1.2, a fixed or missing capacitor fails |
| Comparators | trips of +5.5 and −2.5 mV with their signs on a rising and a falling output, no crossing, the wrong direction or a missing vector fails, the spread of known samples of either sign, a spread of one value fails, a DC sweep read by name and a garbled or cut one fails |
| Lock pattern | TD on the 2.5 ps grid with its windows and run length, a TD that rounds to nothing fails; an ideal pair of sources 5 % apart with a fixed charge, behind a PFD with a 23 ps reset overlap, read as the closed-form lock errors, currents and fixed charge, down strong holds code 32 late and up strong early, ref and fbk swapped fail as a wrong-sign pump, an up current drawn out reads its currents with no lock point and a down current drawn out fails, and a table without vctl, a pattern without its windows or a run that ends before the last window fails |
| Lock error parts | errors made by the model's formula give back e of 0.05, −0.05, 0.1 and 0.3 and the fixed part, the ideal pair's pattern gives its ratio less one, a lock error straight in the code leaves e and the fixed part as they are and a shift moves the fixed part alone, codes 0 and 32 swapped give e of the other sign, a missing code, a word, a TD of zero and a bow that no e gives fail |
| Worst spread | \|mean\| + 3 sigma of known samples at whichever end it lies, in both orders, no points or one value fails |
| Start-up | 46.05 ns to 90 % of a known exponential, a current still rising at the end fails |
| PFD and selector | the shorter pulse of each pair whichever input carries it, first-edge shifts of +3 and −2 ps with their signs, a select that only rises fails |
| Duty | 40 % and, from the complement, 60 %, a duty that moves by 0.96 points between the last two periods fails, a strobe that stays high fails |
| Supply | −0.5 ps/mV from delays 10 ps apart, the sign follows the side, a missing side fails |

`tests/noise_test.tcl` holds cases for the noise decks' stepping (a deck runs with source stepping alone, and
where that fails, again as written) and for the line's kicks: of a run of like stages the right nets are left
out, each with its kicked neighbours and weight, a short line leaves out none, windows that do not match the
line's nets fail, a net left out takes the straight line between its neighbours' sensitivities with them in
either order, a neighbour that was not kicked fails, the plan leaves the nets out, and a net with only an
interpolated kick says so. The model's tests (`tests/model/test_parameters.py`) hold the line's table
read at a clock of the table from that clock's sweep alone, and between two clocks a null of either sweep
still a null.
