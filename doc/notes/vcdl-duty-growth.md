# vcdl: strobe duty under mismatch

Each starved stage of the first line drove the next starved stage, and each ramp took close to half a
period, so a pulse-width error from one stage grew through the stages after it. At ss, 2 GHz, band 0 near
588 ps, five draws of 1-sigma offsets on the line gave strobe duties of 13 to 59 %. The loop places only
the rising edge, so nothing pulled the falling edge back.

The line now puts a plain inverter after every second starved stage, so a ramp reaches at most one more
starved stage, and the restorations sit so that each edge of the strobe passes four pmos-starved and four
nmos-starved ramps. With a plain two-inverter buffer, twelve seeds at ss, 1.6 GHz, band 0, vctl 0.30 V gave
44.2 to 56.1 %, a mean of 48.4 % and a sigma of 3.7 points. The pulse no longer collapses, but three sigma
is still 11 points. It comes from the starve devices, whose offset sigma is 10.6 mV at two fins against a
gm/I of about 14 per volt, and fins enough to bring it under 5 points would multiply the line's power. The
rest is left to a duty corrector in the buffer (see the buffer's corrector note).
