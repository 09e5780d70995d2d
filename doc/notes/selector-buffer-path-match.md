# Selector and buffer: the reference and feedback paths

The loop settled 0.4 to 1.6 ps late of its ideal placement. Two differences between the path from the clk port
to ref and the path from the strobe port to fbk set most of it.

## Causes

The eight-stage line's first inverter loads the clk port with 24 fins, so the bench's clock reached the port with
20 to 80 % rises of 8.7, 12.9 and 6.4 ps at tt, ss and ff, while the buffer's 28-fin output stage gave the strobe
6.0, 8.8 and 4.4 ps. The selector's strobe input is a copy of its clock input, but an inverter's delay follows its
input's slew, so the strobe path ran faster, and the loop moved the strobe late by as much.

The TD line ended in its slow 100 nm stage, so the clkd driver saw a fall of 11.9 ps at tt against the 4.7 ps that
the clk driver saw from the clock input. With sel high, ref then came later after clkd_mux than it comes after
clk_mux with sel low, and TD measured between the two mux inputs fell short of the reference's real shift.

## Fix

The buffer's output stage has 17 fins a side, which gives the strobe the clock's edge at every corner. The TD line
takes its 100 nm stage one place earlier, at 120 nm so that TD stays where it was, and ends in a 3-fin stage as
strong as the clock input.

| Figure | tt | ss | ff |
|---|---|---|---|
| Strobe rise with 28 fins | 6.00 ps | 8.76 ps | 4.39 ps |
| Strobe rise with 17 fins | 8.75 ps | 12.94 ps | 6.19 ps |
| Clock rise at its port | 8.75 ps | 12.86 ps | 6.35 ps |
| clk to ref less strobe to fbk, 28 fins | +1.186 ps | +1.727 ps | +0.849 ps |
| clk to ref less strobe to fbk, 17 fins | +0.012 ps | +0.055 ps | +0.048 ps |
| ref after clkd_mux less ref after clk_mux, before | 0.573 ps | 0.911 ps | 0.342 ps |
| ref after clkd_mux less ref after clk_mux, after | 0.107 ps | 0.160 ps | 0.066 ps |
| TD between the mux inputs, before | 80.94 ps | 114.71 ps | 58.82 ps |
| TD between the mux inputs, after | 80.11 ps | 114.16 ps | 57.48 ps |

These come from a deck outside the benches (schematic, 1 ps step, the fourth rise): the bench clock behind 50 ohm
and two 6-fin inverters, loaded by the selector, the divider and the line's first inverter, and the buffer driven
by a bench buffer into the selector's strobe input and 10 fF. The slews are 20 to 80 % of vdd.

The timing bench then gave TD of 80.06, 113.96 and 57.56 ps and select slack of 8.42, 11.13 and 6.18 ps at tt, ss
and ff (8.24, 11.13 and 6.05 before), and the mismatch bench a duty_mismatch of 2.122 % at ss and 2.681 % at ff
(2.011 and 2.758 before), all through `signoff sim` on the schematic.

The offset now rests on the strobe's edge matching the clock's at the ports. A clock driven with a sharper or a
slower edge than the bench's moves the settled point by about 0.43 ps for each ps of difference in its 20 to 80 %
rise at tt, the slope of the path difference on the strobe's rise between 28 and 17 fins.
