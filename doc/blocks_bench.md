# Blocks bench

The blocks bench (`scripts/blocks.tcl`) measures the blocks one at a time at one corner, each loaded by the
stage that follows it in the loop. signoff runs it as the command bench `blocks`, with all seven blocks in its
netlist, and it prints its figures as `name = number`. It holds the rows `td`, `select_window` and
`divider_ratio`, and it writes the parameter table of the phase-domain model (`doc/model.md`) into
`$SIGNOFF_DIR/model_parameters.json`.

The bench in CI covers TD, the select window, the divider, the pump and the bias. The rest of it (the line
sweep for span, band overlap and line gain, the comparators' offsets and the pump's ratio from 20 seeds, the
strobe's duty and the line's supply sensitivity at lock points, bias start-up, the noise sensitivities and the
model's figures) is kept on the branch `blocks`, with its own tests and notes, and is not in CI. On the first
line it took 670 to 750 CPU-s a corner, and each planted fault on a blocks row reruns the bench at all three
corners, against about 300 CPU-s a corner in CI's budget. It has not been run on the second line.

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

In the `timing` deck the pump is in standby, so its switches are open and vctl holds 0.40 V × vdd/0.70 on the
loop capacitor, in band 0. The PFD leaves reset on the first rise of clkd after 1 ns. The logic's sel is an
XSPICE toggle clocked by clk4 from the transistor divider, turned into a 20 ps edge by a bridge and driven
through a bench buffer, so that it reaches the selector about 200 ps after each rise of clk4, as late as the
logic's budget allows. sel therefore rises and falls on alternate clk4 cycles, and both orders of select change
are measured. The transient starts with line and strobe low. The strobe buffer's duty corrector holds strobe
off its rails at DC (0.17 V at tt), and there ngspice finds no operating point for the selector's strobe input
and sampler.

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

## Parameter table

The bench writes these keys of the model's table. The others are left to the parts of the bench not built yet.

| Key | Source |
|---|---|
| corner, source, vdd | the corner, and a line naming the runs |
| td | `td_ps` |
| vfast, thresholds | the bias's outputs |
| pump.vctl, pump.up, pump.down | the six control points and the up and down currents at each, for all 16 bands and trims |
| injection | the charge a cycle less the standing current over one cycle, since the model adds the leakage separately |

## Results

One run of `signoff sim build/blocks/ratstrobe.toml blocks --corner C --out build/blocks/signoff_C` at each
corner, with a configuration that holds this bench, on the schematics as they stood at the time, with estimated
wire loads. The CPU time is signoff's user time for the whole command, both ngspice processes included. The pump
figures are from the pump before its current was raised for the second line. In the CI run that brought that
change in, the pump's current spans 3.8 to 10.9, 4.3 to 12.2 and 3.8 to 10.9 µA over bands and trims at tt, ss
and ff, its injection is −1.45, −1.18 and −1.30 ps, and the bench took 197, 149 and 188 CPU-s.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| td_ps | 50 to 150 | 80.71 | 114.31 | 58.77 |
| select_slack_ps | at least 0 | 8.39 | 10.90 | 6.16 |
| select_slack_rise_ps | | 11.85 | 16.09 | 8.79 |
| select_slack_fall_ps | | 8.39 | 10.90 | 6.16 |
| select_end_slack_ps | | 81.37 | 32.92 | 112.79 |
| select_clock_to_output_ps | | 19.20 | 26.66 | 14.37 |
| select_arrival_ps | | 203.6 | 205.3 | 201.5 |
| divider_ratio | 3.99 to 4.01 | 4.00009 | 4.00011 | 4.00009 |
| pump_ratio_min | | 0.99984 | 0.99766 | 1.00000 |
| pump_ratio_max | | 1.00080 | 1.00118 | 1.00090 |
| pump_current_min_ua | | 1.94 | 2.21 | 1.92 |
| pump_current_max_ua | | 7.72 | 8.59 | 7.71 |
| pump_dump_offset_mv | | 0.88 | 3.44 | 0.31 |
| pump_injection_as | | −4.65 | −5.67 | −2.65 |
| pump_injection_ps | | −2.39 | −2.56 | −1.38 |
| bias_vhigh_v | | 0.4991 | 0.4740 | 0.5243 |
| bias_vlow_v | | 0.2492 | 0.2366 | 0.2618 |
| bias_vfast_v | | 0.4594 | 0.4359 | 0.4824 |
| CPU time | | 110 s | 119 s | 132 s |

The select slack is set at every corner by the start of the window: select starts to move 6 to 11 ps after
clkd_mux has fallen through 10 %. The hand-run selector bench (`benches/selector.sp`) gave 8.9, 13.2 and
5.9 ps with sel 50 ps after the clock edge, the strobe from a pulse source and inverters in place of the PFD.

The charge a cycle with ref and fbk together is 1.4 to 2.6 ps of equivalent phase error, drawn out of vctl,
against the 1 ps that the architecture's static-error budget gives charge injection. No row holds this figure.
The pump's own bench gave 0.25 to 1.0 ps at band 3, trim 1 with 40 ps pulses from inverters, where here the
PFD drives the switches with its 21.6 ps minimum pulses (tt).

## Planted fault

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
