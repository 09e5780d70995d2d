# Pump: servo amplifier out of headroom at vctl = 0.5 V

With an LVT input pair and a 48-fin source, the servo amplifier's output, pgate, came within about 80 mV of its tail node at vctl = 0.5 V and ss, and the dump settled 8.9 mV below vctl at band 0 trim 3 (scratch operating-point deck, ss). With the source near the edge of saturation there, that is a ratio error of about 1 %.

An RVT input pair moves the tail node about 70 mV lower and the offset to 4.1 mV in the same run. The pump bench at ss prints 3.0 mV and a ratio error of 0.28 % at band 0 trim 1, vctl = 0.5 V, and under 0.14 % elsewhere.
