# Bias: preset boost fading before the tap

The first pull-up boost was a 2-fin LVT follower from vdd. In the bias bench at ss a preset from 0 V took 210 ns to settle within 1 %, because the follower's gate-source voltage fell to about 0.25 V as vctl passed 0.40 V, and the last 30 mV were left to the 9 µA class-A output.

The follower is now a 4-fin SLVT device. The same bench gives 148 ns at ss, and the preset from vdd, through a PMOS follower to vss, takes 127 ns.
