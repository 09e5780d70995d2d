# vcdl: fixed share and temperature

In the first drafts of the nmos-starved line the fixed and the tuned devices of a stage shared one 2 kohm
source resistor. The tuned current then pushed the fixed device off, most of all in the cold, where a
device's current falls faster with its gate drive. Band 3 at vlow gave 940, 1181 and 1328 ps at ss, tt and
ff (scratch sweep, 1.6 GHz, schematic), the wrong way round for the span rows, and ff could not carry
1.6 GHz there.

Each device now has its own resistor, and the fixed devices copy an rvt diode fed from the bias current.
The lvt copy of an rvt diode grows as it gets colder, which offsets the deeper ramps of the cold corner.
With the stage loads of the same draft band 3 at vlow then gave 738, 850 and 946 ps at ss, tt and ff.
The remaining spread comes from the end of each ramp, which is set by a pmos threshold and so moves with
temperature. The base load is a capacitor, whose spread over the corners (cscale) works against it.
