# Strobe slew and the dummy path

The first buffer drove the 10 fF strobe load from 5 fins, with 20 to 80 % edges of about 29 ps, while the clock
reached the selector with edges of about 7 ps. The selector's dummy AND-OR takes strobe through the same input
inverter as the clock, but that inverter's delay follows its input slew, so fbk came 6.1 ps later than a strobe
edge as sharp as the clock's would give. The loop then settles with the strobe about 6 ps early. It showed in the
all-transistor phase-step run at tt, whose error fell along a line toward an end point near −8 to −14 ps, and in a
20 ns probe run at tt that compared the two input stages directly (strobe to its mux node 17.2 ps, clk to its mux
node 11.1 ps).

The buffer now has 8 and 28 fins a side, which gives 11 ps edges and leaves 0.85 ps between the two input stages
in the same probe. The remaining term depends on the clock's slew at the block's input, which the loop bench sets
with 20 ps source edges through two 6-fin inverters.
