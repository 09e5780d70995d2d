# vcdl: pulses shrink when a ramp outlasts its half period

The nmos-starved line lets each stage ramp only until the next stage's pmos takes over, so an edge needs
only the top third of the swing. A first draft had sixteen loaded stages, eight ramps an edge. At ff,
1.6 GHz, band 3 at vlow (1328 ps, about 166 ps a ramp), a node that ramped for one edge was pulled up
again before it had reached ground, from 0.01 V at stage 4 to 0.32 V at stage 16. Its next rise then
started higher and came early, the low pulse lost about 13 ps every two stages, and stage 17 no longer
swung past 0.55 V. The strobe's duty was 84 % in that run of the scratch sweep (schematic).

A node must reach ground before its input turns, which takes about 1.6 ramps, so a ramp must stay under
about half of a half period. The line now has twenty loaded stages, ten ramps an edge, and the slowest
band at ff is held near 880 ps at vlow. Every band then carries 1.6, 2.0 and 2.4 GHz at both tracking
thresholds with its delay moving under 0.3 ps from one edge to the next.

A device that pulled a node to ground once the next stage had switched (its gate on the next stage's
output) was tried first. It was still on when the node's input fell as a ramp, so the stage could no
longer rise, and the line latched after three stages. It was dropped.
