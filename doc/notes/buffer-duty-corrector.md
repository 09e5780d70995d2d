# buffer: duty corrector range, amplifier headroom and filter level

The first corrector starved only the pull-up of the buffer's first stage, with its pull-down strong. It
could only delay the strobe's falling edge, and with a line near 50 % it had to sit near its strongest
setting, with no room left to move the falling edge earlier. Its amplifier had a 1 uA tail into 0.2 pF.
In a 150 ns run at tt, 2 GHz, starting with the corrector off, vcorrect was still falling at the end and
the strobe was at 65 %. The fall of the first stage now rides on a fixed share of the bias current (six
times, 12 fins), so the falling edge of the strobe can move either way around the rising edge's delay, and
the tail carries 4 uA.

The amplifier's first load was a 2-fin rvt pmos of 1 um, chosen for offset. At ss it needed more gate drive
than the supply left, the input device on its side dropped out of saturation and vcorrect sat at 0.09 V
with the strobe at 48.1 % (line bench at ss, 1.6 GHz, band 1, code 0). The load is now a 4-fin lvt pmos of
200 nm, and the same point settles to 49.8 %.

Both averages came first from 40 kohm filters, one on the strobe and one on a 2-fin complement. The
filter's current pulled the complement's high level down, so its average read about 0.5 points of duty
away from the strobe's. The filters are now 200 kohm and 12 fF, on a 4-fin complement.

Under mismatch the corrector is not good enough yet. With 55 ns runs from its level without mismatch, at
ss, 2 GHz, code 32 and at ff, 2.4 GHz, code 63, it takes the line's own duty from as low as 14 % to within
1 point of 50 %, but where the line's duty is above about 52 % vcorrect reaches the amplifier's lowest
output and the strobe stays at the line's duty less a few points (59.7 and 63.6 % on two ss seeds, 67.8 %
on one ff seed). Two ff seeds lost the strobe's falling edge entirely. On the ss seed it was traced on, it
also rings with a period of about 10 ns and takes about 45 ns to settle, since the pmos sits near the weak
end of its range where the loop gain is several times that at the nominal point. This is not fixed. The
fixed fall of first needs to be slower, or the line's own duty placed well below 50 %, so that the
corrector has room both ways, and the line's spread has to come down (see the line's note on duty near a
band's slow end).
