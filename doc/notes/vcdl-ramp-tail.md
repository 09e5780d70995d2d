# vcdl: pulses shrink at the slow end of the eight-stage line

The first sizings of the eight-stage line had no helper device. A ramp then ends when the next inverter
switches, about 0.3 V below vdd, and its node goes on falling to ground on the starved current alone, which
takes about twice as long again. With eight ramps an edge instead of ten, each ramp is a quarter longer for
the same delay, and at the slow end of band 3 the nodes had not reached ground when their inputs turned.

In scratch runs at 1.6 GHz (schematic, 32-fin drafts, one run a point) band 3 at vlow
gave 1058 ps with a duty of 46.7 % at tt and 1155 ps with 48.7 % at ss, and with the fixed share lowered
1105 ps with 44.2 % at tt, the strobe's high pulse well short of half the period. Two changes that move where a ramp ends
did not help. A pmos of rvt instead of lvt uses more of the swing as delay, but tt band 3 at vlow still
gave 44.3 % at 1126 ps. An rvt fixed device, which takes less current in the cold, narrowed the corner
spread at vlow only from 1.46 to 1.38 (ss over ff), while band 3 at vlow needs to pass at tt and ss and be
800 ps or more at ff.

Each inverter now has a helper nmos from the node between its input switch and its starved devices to vss,
with its gate on the next inverter's output. Once the next inverter has switched, the helper grounds the
rest of the ramp at once. It sits behind the input switch, so when the input falls the pmos meets the helper
and the switch in series, which only moves the point where the previous ramp ends. The last inverter's
helper takes its gate from a 2-fin inverter on the line's output. With the helper, band 3 at vlow gave
1170 ps at 49.3 % at tt and ran stable at ss (scratch runs, 1.6 GHz).
The final line still loses pulses at the slow end of some bands at the fastest clock they serve, which
`vcdl-eight-stage-line.md` lists.
