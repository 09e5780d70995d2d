# vcdl: duty under mismatch near a band's slow end

At ss, 1.6 GHz, band 1 with vctl at 0.276 V (about 751 ps, code 63), the line with restorations after
every second stage and a plain two-inverter buffer gave strobe duties of 14.5, 28.9, 54.1, 49.5 and 24.2 %
over seeds 1 to 5. A trial line with a restoring inverter after every starved stage, and the parity turned
once in the middle so that each edge still passes four pmos-starved and four nmos-starved ramps, gave 30.4,
60.5, 36.2, 70.3 and 56.3 % over the same seeds. Restoring more often does not help, so the error is not
growth along the line but each stage's own offset between its rising and falling delays.

Near vlow most of a stage's current is the fixed share, carried by a 2-fin slvt device at a gm/I of about
18 per volt, so its 10.6 mV offset sigma moves that stage's falling ramp by close to 20 %. Eight stages
then spread the pulse width by more than the buffer's corrector can take back. This is not fixed. The line
and buffer draw 0.04 to 0.06 mW, well under the line's 0.25 mW budget, so four times the fins on the
starve, fixed and switch devices and on the loads, with the corrector's range widened to match, is the
next step.
