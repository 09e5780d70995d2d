# vcdl: the line's first inverter

The first inverter drives no ramp that another inverter ends, but its gates are the clock net's load. A copy of
the other inverters (48 and 36 fins) would load the clock six times as much as the second line's end stage,
and in scratch runs it moved the strobe's duty by about 3 points against a small first inverter, through the
clock's edges. The first inverter therefore has small switches and the same starved devices and loads.

With a pmos of 8 fins ngspice found no starting point for the line and buffer at ff: the mismatch bench's
strobe search at 1.6 GHz, band 0, 0.2625 V stopped with "Transient op failed, timestep too small" at the
clock's pad, and at tt two of the blocks bench's duty and supply runs stopped the same way. The same deck ran
with a 12 or 16-fin pmos, with a first inverter equal to the others, and with the 32-fin draft of the line,
and failed with 8 or 10 fins (with 8 fins also with the helpers taken out). The pmos is now 12 fins, and the buffer's first
pull-down was retuned to 9 fins, which brings the strobe's duty to 49.6 to 50.0 % in scratch runs at the
three corners.
