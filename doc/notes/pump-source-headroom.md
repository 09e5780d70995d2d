# Pump: source near the edge of saturation at the largest current

With the four-bit trim the largest current, band 3 at trim 15, is 12.3 µA against 10.9 µA for the two-bit trim's largest. The 64-fin source kept its size. At ss the pump bench gives the source 15.3 mV over vdsat at vctl 0.50 V × vdd/0.70 (0.475 V), the top of the control range, and −11.3 mV at vctl 0.50 V. At 0.50 V the servo then holds the dump 6.7 mV below vctl and the up/down ratio is 0.93 % low (pump bench, schematic, ss).

The source is still in saturation across the control range at every corner. A wider source was not tried with the four-bit trim, since a 68-fin source found no operating point in the pump's DC deck at ff while 64 fins did (note on the static error under mismatch), and a wider drain adds to the charge each switch flip leaves in vctl.
