# Pump: the lock pattern's up/down error

The model's INL now takes the pump's up/down error from the lock pattern at the least current (band 0, trim 0),
over the blocks bench's 20 seeds at both ends of the control range. The blocks bench gives `pump_ratio_3sigma`
of 0.104, 0.374 and 0.160 at tt, ss and ff, and the model's `inl_ps` on those tables is 1.88, 7.46 and 1.98 ps
against 1 ps (one `signoff sim` run of the blocks bench at each corner, schematic). With the ratio from DC
operating points at band 3, trim 9 the row read 0.13 to 0.53 ps.

Most of the error is the pump's own. Without offsets at tt the charge of a pulse grows with its width as an
up current of 2.46 µA against a down current of 2.34 µA at the bottom of the range, and 2.46 µA against
2.56 µA at the top, over pulses of about 22 to 62 ps. The DC pump deck gives up over down within 0.1 % of one at
every point. The error changes sign across the range, so a trim of the pump's nominal ratio cannot remove it
at both ends. At ss one seed of twenty (seed 13) reads e = 0.51 at the top of the range. At DC its dump sits
139 mV above vctl there, against at most 13 mV for the other seeds, so its balance servo has lost control.

The bow that a relative error e gives code 32 is about 0.24 e TD, so the row needs |mean| + 3 sigma of e under
about 0.05, 0.036 and 0.07 at tt, ss and ff. No fix is made yet. The pump's matching in pulses of 20 to
140 ps, and the servo's range at the top of the control range at ss, are the pump's to repair, and the row
stands in `signoff/pending` until then.
