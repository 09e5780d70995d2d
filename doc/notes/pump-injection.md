# Pump: equal short pulses left net down charge

Equal 40 ps up and dn pulses at 2 GHz drew a net 8.7 aC a cycle out of a held vctl at tt, band 0 trim 1, 0.375 V, 1.7 ps of equivalent phase error (scratch injection deck, tt, 0.5 ps steps; 2 ps steps were off by several aC). There were two causes.

The servo's resistor left pgate at high impedance at these speeds, so each step of the source's drain at a switch flip coupled through the 96-fin source's 1 fF gate-drain capacitance and moved the source current for about 0.6 ns. A 150 fF capacitor from pgate to vdd removed most of it. The rest came from the source's drain capacitance, 1.3 fF with 96 fins, which recovers slowly through a PMOS switch in saturation at vctl = 0.25 V, so short up pulses lost charge (1.4 ps at tt, band 3). With 48 fins the pump bench prints at most 0.53 ps at tt, 1.0 ps at ss and 0.25 ps at ff, the worst at band 3 trim 1 and vctl = 0.25 V.
