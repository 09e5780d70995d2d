# Random jitter of the starved line

The noise estimate (`doc/noise.md`) gives the strobe about 6.4 ps rms of random jitter at ss, 1.6 GHz, on the
first loop's line and buffer, against 2.0 ps for the whole DLL and 1.3 ps budgeted for the line. The line is
nearly all of it. Each starved stage carries about 3 µA at the lock point and ramps its output for 65 to 140 ps,
so the white noise of its current source alone moves each edge by 2 to 3 ps, and eight such stages add in
quadrature. The loop cannot remove it, since it is white from edge to edge.

The jitter of a stage falls roughly as the square root of its current at a given delay, so meeting the line's
share needs about twenty times the current, with the band loads scaled up to keep the delay. That is a redesign
of the line and its loads, and it is not made yet. The row stays in `signoff/pending` with this figure.
