# Bias: vfast as a tap of the threshold ladder

vfast was first a tap of the same 1 Mohm ladder as the four thresholds, with 150 pF on it. In the bias bench at tt the preset of an empty 5 pF capacitor moved the thresholds by 14.5 mV, and by calculation they recover with a time constant of about 34 µs (221 kohm on 155 pF), well into band search. At ss the off leakage of the preset switch, a 32-fin LVT stand-in in the bench, pulled vhigh 14 mV low (3 mV with a 48-fin RVT switch).

vfast now comes from its own 1 Mohm divider with the 150 pF reservoir. In the same bench the printed threshold shift is zero at every corner, and only vfast itself sits 3.6 mV low at ss from the RVT switch's leakage.
