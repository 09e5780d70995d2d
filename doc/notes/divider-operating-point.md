# Divider had no operating point with dynamic outputs

With purely dynamic flop outputs, ngspice found no operating point for the divider alone with clk held low at tt and ff. Gmin and source stepping failed and every node went to NaN. With clk low each output sits between two off devices, at a level set only by leakage, and drives the ring inverter or the output inverter in its high-gain region.

Each flop output now has a weak keeper, a 1-fin inverter of 100 nm length fed back from the next inverter, so the outputs are static. It also holds the output through the clk low half at ss, 125 C, and shortens the dip on a held-high output at the clk rise. The stage overrides it at every corner in the divider bench.

Convergence at -40 C still depends on luck. A stack node between two off devices leaks too little there, and reordering the netlist lines alone turned ff from converging to failing. In a three-device test, ngspice even converged without a warning to a node at -3 kV. The divider bench therefore sets rshunt to 10 GOhm, about 70 pA a node. An LVT precharge device was tried, to give a defined level with clk held high, and was dropped because ff then lost its operating point with clk low. With clk held high at t = 0 the twisted ring is an inverting loop through leakage, and ss finds no operating point even with rshunt. So decks start clk low.
