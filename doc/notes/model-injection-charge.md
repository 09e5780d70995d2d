# Model: injection entered as a static charge

The first development table gave injection as the charge that moves vctl far enough to shift the lock
point by the pump bench's 0.53 ps, 0.53 ps / K × C = 1.06 fC. The model adds injection at every reset of
the detector, so that was 1.06 fC a cycle, about 200 times a locked pulse's charge. In a cold start at
2 GHz the loop settled 211 ps late, and one cycle of the kernel showed net pump charge equal to 167 ps of
pump current while the detector's pulses came to 44 ps.

The pump bench's figure is a phase equivalent at one current, so the charge a cycle is that time times the
current it was measured with, 0.53 ps × 2.5 µA (band 3, trim 1) = 1.3 aC. With that value the cold start
locks 0.33 ps from T, of which 0.27 ps is injection and 0.06 ps leakage.
