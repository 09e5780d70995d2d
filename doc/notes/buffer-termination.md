# buffer: the end of the line's last ramp

The last stage of the nmos-starved line ramps for the clock's falling edge, and the buffer's first
inverter ends that ramp, where every other ramp is ended by the pmos of a line stage against that stage's
starved pull-down. With 12 fins of nmos in the buffer's first inverter, as in a stage's switch, its
threshold sat lower than a stage's, the falling edge came late and the strobe's duty was 50.0 to 51.5 %
at codes 0 and 63 over the corners (development runs without mismatch). With 9 fins it ends the ramp about
where a stage would, and ss at 1.6 GHz, tt and ff at 2.4 GHz, code 63, gave 49.99, 49.95 and 50.04 % on
that draft's line. On the present line the twelve points of codes 0 and 63 at 1.6 and 2.4 GHz give 49.02
to 50.16 %, lowest at ss, 2.4 GHz (development runs, schematic).
