# Selector flops with misordered clock devices

In the first netlist the p-channel clock device of every clocked inverter in the select flop and the early sampler had its gate and source swapped. The selector bench at tt showed early stuck low and the sampler's master node never rising. The devices now follow the drain, gate, source, bulk order, and both flops switch as intended in the same bench.
