# sigma_delta: d_cosim demo deck stalled in ngspice

The first version of the d_cosim demo deck used a d_cosim delay of 60 ps, 10 ps adc_bridge delays, 20 ps dac_bridge edges and a 2.5 ps maximum step. At tt it stopped with "timestep too small" at 122 ns, on a rising edge of sel, and it stopped on the same edge with delays of 50, 55, 65 and 70 ps. At ff it stopped at 12 ns on the end of a dac_bridge ramp.

Smaller decks separated two causes. The kit's inverters alone stall at 5 ps steps at tt (a pulse into one inverter, no XSPICE, stopped at 36 ns) and at 2.5 ps steps at ff (a PWL ramp into the three sel inverters, no XSPICE, stopped at 14 ns), so the deck runs at 1 ps. At 1 ps it still stopped at tt (244 ns), ss and ff (11 ns) while the delays added up to 70 ps, because the adc_bridge fires on a time point and a whole number of picoseconds puts sel's edges on the grid. A 1.2 µs run at ff also stopped at 601.02 ns, where the code bits' adc_bridge events landed on the breakpoint that ends their own PWL step.

The deck now runs at 1 ps, with delays of 10.13 ps on the adc_bridge and 60.31 ps on d_cosim, and the code step sits halfway between clk4 edges. It completed 584 ns at tt, ss and ff, and 1.2 µs at tt and ff. Switching to KLU or adding rshunt did not help, and with KLU the deck stopped at the first clock edge.
