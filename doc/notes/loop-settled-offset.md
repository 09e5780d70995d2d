# Loop: what sets the settled offset

The loop pair settles off the ideal placement by +0.437, +0.701 and +1.584 ps at tt, ss and ff
(settle_signed_error_ps, positive where the strobe is late), against the nominal offset's budget of 0.5 ps
(ratstrobe architecture, Static offset). The loop bench now measures the terms that set it in its own runs, at
the pair's band and trim and at the lock point, and prints the model's settled offset from them. Every figure
below comes from one run a corner of `signoff sim signoff/ratstrobe.toml loop --corner CORNER` on the schematic
netlists with every block on transistors, at 2 GHz and code 32 (tt band 3 trim 6, ss band 1 trim 13, ff band 3
trim 0, as in CI).

## How the terms add

In lock the pump's charge a cycle, over a whole pattern of the modulator, is zero. The PFD compares fbk with ref,
so the strobe settles where fbk reaches the PFD at the mean of ref's two places, less the offset at which that
charge is zero. The settled offset at the strobe port against the clk port is therefore the selector's path
offset (clk to ref less the select's TD, less strobe to fbk) plus the offset of fbk at the PFD at which the charge
is zero. That charge is the pump's charge in the lock pattern with fbk midway, plus the standing current of vctl
and the line's current into vctl over a cycle, and divided by the pump's mean current it is a time. A charge
into vctl speeds the line up, so a positive charge moves the strobe early.

The terms are measured so that they hold with any pump. The pump enters only through the current of a source
that holds vctl at the lock point, in two runs of bias, PFD and pump, one with ref and fbk on one clock and one in
the lock pattern with fbk midway. The selector's paths and the PFD's skew are read from ref, fbk, up and dn in the
pair, and the line's current from its own runs beside the lock point.

## Terms

| Term | tt | ss | ff |
|---|---|---|---|
| Pump's mean current, from the lock pattern | 5.753 µA | 9.406 µA | 3.313 µA |
| Selector, clk to ref with the select low, less strobe to fbk | +1.045 ps | +1.625 ps | +0.732 ps |
| Selector, the select-high path beyond TD between the mux inputs, half the cycles | +0.31 ps | +0.48 ps | +0.22 ps |
| Selector's paths together (`path_offset_ps`) | +1.346 ps | +2.085 ps | +0.940 ps |
| Pump's charge with ref and fbk together, less the standing current | −0.309 ps (+1.775 aC) | −0.256 ps (+2.407 aC) | −0.738 ps (+2.446 aC) |
| Pump's up/down ratio in the lock pattern | +0.196 ps (−0.97 %) | +0.380 ps (−1.32 %) | −0.121 ps (+0.83 %) |
| Pump's standing current out of vctl, the bench's shunt among it | +0.176 ps (2.025 nA) | +0.101 ps (1.906 nA) | +0.265 ps (1.758 nA) |
| Line's current into vctl | −0.269 ps (3.094 nA) | −0.225 ps (4.223 nA) | −0.431 ps (2.857 nA) |
| PFD's skew in the pair less that with ref and fbk together | +0.138 ps | −0.022 ps | −0.023 ps |
| Divider's kick, clock period by its four states, peak to peak | 0.137 ps, none on the mean | 0.186 ps, none | 0.132 ps, none |
| Sum | +1.278 ps | +2.064 ps | −0.108 ps |

The selector's paths set most of the offset at every corner. The clk port's rise at tt takes 8.7 ps from 20 to
80 % of vdd and the strobe port's 6.2 ps (read from the pair's waveforms with the bench's crossing procedure,
outside the bench), so the selector's clock input inverter switches later after its port's crossing than the
strobe input's copy does, the effect that the note on the strobe's slew found for a larger difference. The
select-high path adds 0.4 to 1.0 ps beyond the TD measured between the two mux inputs, which lies between the
clkd mux input and ref.

The pump's terms and the leakage nearly cancel at ss and leave −0.21 ps at tt and −1.03 ps at ff. The pump's
charge with ref and fbk together is positive at every corner, and the line's current into vctl, through the
tuning devices' gates, is larger than the pump's standing current out of it, so both move the strobe early,
while the standing current, and at tt and ss the ratio, move it late. The pump's DC table gives up/down ratios of
+0.025, +0.048 and +0.053 % at these settings, while the lock pattern gives −0.97, −1.32 and +0.83 %, so the
ratio that moves the settled point is the pump's in the pattern, not at DC. The bench's 1 GΩ shunt of vctl is
0.034, 0.021 and 0.052 ps of the standing current's share. The PFD's skew with ref and fbk on one bench clock is
inside that run's charge, so only its difference in the pair, where ref and fbk come from the selector's gates,
is a term of its own. The divider moves each clock period by its state, but every state falls once in each
modulator cycle and four periods always add to the bench clock's, so it leaves the mean.

## Three readings of the settled point

| Reading | tt | ss | ff |
|---|---|---|---|
| The pair's fit of its mean at its half-difference's rate (`settle_signed_error_ps`) | +0.437 ps | +0.701 ps | +1.584 ps |
| The paths plus the zero of the charge a cycle read from vctl in the pair (`settle_zero_charge_ps`) | +1.037 ps | +2.062 ps | +0.306 ps |
| The model on the measured terms (`model_offset_ps`) | +1.133 ps | +2.075 ps | −0.094 ps |
| The terms added by hand | +1.278 ps | +2.064 ps | −0.108 ps |

The second reading needs no fit in time. Over windows of 16 cycles, one modulator pattern at code 32, it takes
the rise of vctl times the loop capacitance as the charge a cycle and the mean of fbk less ref as the offset,
and puts a line through the windows of both runs, which lie between 12 and 23 ps either side of zero. The
line's slope is 5.759, 9.602 and 3.149 µA against the lock pattern's 5.753, 9.406 and 3.313 µA. Its zero and
the pump's terms with the pair's PFD skew agree within 0.24 ps at tt and 0.001 ps at ss, and differ by 0.41 ps
at ff, where the line's slope is 5 % under the pattern's. The windows scatter 2.97, 6.54 and 1.03 aC rms about
the line.

The scatter is not random. At a given offset the charge a cycle rises over the late run, by about 10.6 aC at tt
and 20.6 aC at ss over 48 ns, and falls over the early run, by 4.9 and 15.9 aC. That points to a node of the
pump or the bias that follows vctl over tens of nanoseconds after the standby exit, which the runs do not
record. The note on the pump's static error gave its balance servo, as it stood then, 121 and 290 ns at bands
0 and 3 to settle within 10 % after a 25 mV step at tt. The two runs' moves do not cancel in their mean, which
the pair's fit extrapolates from 0.26 to 0.29 of a time constant at one rate for both runs.

The model and the terms added by hand agree within 0.15 ps at every corner, and the model and the reading from
the charge windows within 0.10 ps at tt, 0.013 ps at ss and 0.40 ps at ff. The pair's fit lies 0.6 to 0.7 ps
below both at tt and 1.4 ps below both at ss, and 1.3 to 1.7 ps above them at ff, where the pair started 16.3 ps
late and 21.7 ps early and the fit's amount still to decay was −4.3 ps. The fit is therefore the likely outlier.
The settled point that the lock rows read from it would then be too small at tt and ss, and at ss both direct
readings exceed the 2 ps of lock_corners. The hold studies below bear that out.

## Hold studies at tt and ss

Development runs of the bench's hold study (schematic, outside CI) started two loop runs near the settled point
and ran them longer than the pair. The starts asked for are offsets from the sweep's lock point, and the error
over the first 16 cycles after the exit was read afterwards from each run's edges with the bench's placement
procedure. Other mean errors are over 128 cycles, whole patterns of the modulator.

| Corner, run | Start asked for | First 16 cycles | 2 to 66 ns after the exit | Last 64 ns |
|---|---|---|---|---|
| ss, 150 ns | 0.6 ps | −0.816 ps | −0.213 ps | +0.829 ps |
| ss, 150 ns | 1.96 ps | +0.554 ps | +0.978 ps | +1.513 ps |
| ss, 300 ns | 2.1 ps | +0.709 ps | +1.094 ps | +2.060 ps |
| ss, 300 ns | 2.6 ps | +1.148 ps | +1.491 ps | +2.184 ps |
| tt, 300 ns | 1.4 ps | −0.175 ps | +0.092 ps | +0.992 ps |
| tt, 300 ns | 2.0 ps | +0.430 ps | +0.586 ps | +1.175 ps |

Every run rises through the whole run, and in the 300 ns runs the charge a cycle is still negative at the end
(−2.80 and −1.62 aC a cycle at ss, −2.02 and −1.24 aC at tt), so the strobe is still moving late. At the pair's
decay rate the 300 ns runs point to +2.58 ps at ss and +1.47 and +1.48 ps at tt (worked by hand from the
table, from the first 16 cycles to the middle of the last 64 ns). At ss their charge windows lie on both sides
of zero offset and give a settled point of +2.486 ps (path offset 2.081 ps, zero of the charge 0.405 ps, slope
8.23 µA, 0.65 aC rms off the line). At tt they lie on one side, and the last window carried along the lock
pattern's current to zero charge gives +1.41 ps (by hand). The loop therefore holds the strobe about 2.5 ps late
at ss, over the 2 ps of lock_corners, where the pair's fit reads +0.701 ps, and about 1.4 to 1.5 ps late at tt,
where it reads +0.437 ps. Both lie 0.3 to 0.5 ps above the pair's charge windows and the model, as they would
if the pump's balance still moves over hundreds of nanoseconds after the exit.

## Least current

At the pump's least current at the lock point, band 0, trim 0 (2.442, 2.816 and 2.393 µA), its charge with ref
and fbk together is +3.184, +4.067 and +3.303 aC and its ratio in the lock pattern −0.78, −0.81 and +0.89 %.
With the same line, selector and leakage the model settles at −0.035, +0.427 and −0.818 ps
(`model_offset_least_ps`). There the fixed charge alone is worth −1.30, −1.44 and −1.38 ps, so the pump's terms
and the selector's paths nearly cancel at tt.

## Fix

Not made here. The budget's 0.5 ps cannot hold while the selector's paths alone give 0.9 to 2.1 ps. Matching the
clk port's edge to the strobe's at the selector's inputs, and the select-high path to TD, would remove most of
it, and the pump's fixed charge, its ratio in the pattern and the line's gate current would then set the rest.
The row `model_offset` is printed as unmet, since the model and the pair's fit differ by 0.696, 1.373 and
1.678 ps. Against the hold studies the model still lies 0.3 to 0.5 ps early at tt and ss, which is about the
pump's balance moving after the exit, which the bench's short charge runs from a DC operating point do not see.
A charge run long enough for that balance to settle, or a pair long enough, would close that part.

## After the paths were matched

The buffer's output stage now gives the strobe the clock's edge, and the TD line ends in a stage as strong as the
clock input (`doc/notes/selector-buffer-path-match.md`). One run a corner of the loop bench through `signoff sim`
on the schematic then gave the following, the lock rows still read from the pair's fit.

| Reading | tt | ss | ff |
|---|---|---|---|
| `path_offset_ps` | −0.007 ps | +0.048 ps | −0.077 ps |
| The pair's fit | −0.905 ps | −1.297 ps | +0.524 ps |
| The charge windows (`settle_zero_charge_ps`) | −0.394 ps | +0.010 ps | −0.861 ps |
| `model_offset_ps` | −0.202 ps | +0.022 ps | −1.085 ps |
| `model_offset_least_ps` | −1.359 ps | −1.659 ps | −1.811 ps |

The paths no longer count, and what is left is the pump's charge with ref and fbk together, its ratio in the
pattern, the pump's standing current and the line's current into vctl. The model and the charge windows agree
within 0.19, 0.012 and 0.22 ps, while the pair's fit lies 0.7, 1.3 and 1.6 ps from the model, so the fit stays
the outlier. The lock rows now take the reading of larger magnitude, which is within 2 ps at every corner, and
`model_offset` is judged against it and stays open. At the least current the model settles 1.4 to 1.8 ps early,
which is the pump's fixed charge over its least current (`doc/notes/pump-fixed-charge.md`) and over the 0.5 ps of
the plan's budget.

