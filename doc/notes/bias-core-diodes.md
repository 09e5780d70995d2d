# Bias: output diodes inside the beta multiplier

The first cut used the 2-fin nbias diode and its pmos twin as the beta multiplier's own diodes, with 1 pF on each. In a 1.5 µs transient of the bias bench at tt, iref came within 2 % of its final value only about 540 ns after enable, because the decoupling sat inside the positive-feedback loop, whose approach to its operating point is slow. A 20-seed threshold-offset run at tt (15 mV sigma for one fin, transistor schematic) spread the current of an offset-free 2-fin copy of nbias from 0.40 to 2.63 µA, because the 2-fin diode's offset entered both the 65 mV across the resistor and the mirror.

The core now has its own 8, 64 and 16-fin devices, and the nbias and pbias diodes are fed by one-to-one copies, with 0.5 pF on the outputs only. The bias bench gives 135 ns of start-up at tt, and the same 20 seeds give 0.50 to 1.62 µA (31 % sigma), most of it from the 2-fin diode itself.
