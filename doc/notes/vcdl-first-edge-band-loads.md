# vcdl: the first edge from the operating point is late, and the delay does not follow the clock

Runs of one copy of the second line and its buffer at tt, each started from its operating point with the clock
low, gave a first strobe edge 15 to 100 ps later than every edge after it: 100 ps in band 0 at vlow, 35 ps in
band 0 at vhigh and 0.4 ps in band 3. The second edge was within 0.2 ps of the later ones. A band load that is
switched off floats on its switch's side, and at the operating point it holds no charge, so the first ramp of
each stage pulls it below ground, where the switch conducts, and carries the load. From then on each cycle
leaves it charged as the next cycle finds it. Band 3, with both loads on, shows almost nothing. A run started
with the clock high, so that a falling edge comes first, gave a first rising edge within 4.7 ps.

The same runs at 1.6, 2.0 and 2.4 GHz gave the same delay at each band and level within about 1 ps wherever
the clock passed (band 0 at 0.29 V, 576.6, 576.4 and 575.7 ps). The second line's nodes reach their rails
within each half period, so an edge finds the line as the last one left it at any of the three clocks. The
blocks bench therefore reads each point at the third clock rise against the second, and runs each level at one
clock only, the fastest that passes it (Blocks bench, Line).
