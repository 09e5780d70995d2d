# Loop: the settled point in the band that calibration takes

The loop bench once judged the lock rows in the band whose delay at the middle of the acceptance window lay nearest
the target, band 3 at tt and ff and band 1 at ss, with vctl near 0.39 V. Calibration's band search starts at the
fastest band and takes the first one that holds codes 0 and 63 inside the acceptance thresholds, which at 2 GHz is
band 0 at every corner, with vctl at 0.29 to 0.33 V. The bench now makes the same search on its line sweep and
takes the trim that the model's copy of the trim step picks there (tt band 0 trim 5, ss band 0 trim 10, ff band 0
trim 0).

## What was found

The lock rows' settled point was read from the loop pair, two runs of 60 ns after the standby exit, by a fit of
their mean in time or by a line through their charge windows. Both move while the pump and the line settle after
the exit. The bench now reads it from runs with vctl held at the sweep's lock point, in which the loop is open and
the strobe error less the charge a cycle over the pump's current gives the offset at which the charge would be
zero.

In development runs of 200 to 400 ns with vctl held (band 0, trim 9, schematic, the charge summed from the held
source's sampled current), that reading moved by at most 0.2 ps after the first 40 ns at tt and ss, while the
line's delay at the held vctl drifted by 0.75 ps at tt and the dump node moved by up to 0.8 mV. On the bench clock
(20 ps edges behind 50 ohm and two 6-fin inverters) the strobe settled within 0.6 ps of its place. Behind a buffer
of the kit's BUFx4 sizes (25 ps edges, two fins then twelve) it settled 1.4 to 1.7 ps earlier. One run a corner of
the bench on the selector as it stood (`signoff sim ... loop`, schematic, held runs of 28 ns) gave these settled
points.

| Clock | tt | ss |
|---|---|---|
| Bench clock | −0.576 ps | −0.054 ps |
| Kit-sized buffer | −1.967 ps | −1.750 ps |

At ff the held run on the kit-sized buffer did not settle (see below).

## Cause

The strobe is placed against the clk port, and the loop matches the selector's clk to ref path against its strobe
to fbk path. Each begins with an inverter of 3 fins a side, whose delay from its input's crossing of vdd/2 grew by
about 0.4 ps for each picosecond of the input's 20 to 80 % edge (ramps of 3 to 14 ps into the inverter and its
loads, every corner). The strobe buffer gives the strobe port the bench clock's edge, so the two paths matched on
the bench clock. The kit-sized buffer gives the clk port a faster edge (about 5 ps against 7.5 ps at tt) and moved
the path offset by about 0.9 ps.

Two more terms were measured in the same runs. The pump's offset of zero charge moved by about 0.5 ps at tt between
the two clocks after the fix (held runs with the simulator's integral), which is not explained yet. The held
source's charge, summed from its sampled current, differed by up to 2 aC a cycle from the simulator's own integral
of it (1.9 aC on the bench clock and 0.35 aC on the kit-sized buffer at tt), since ngspice takes backward Euler
steps at the sources' corners beside the line's coupling of hundreds of attocoulombs a cycle. The held runs now
integrate the charge in the simulator, into 1 pF through a current-controlled source.

## Fix

The selector's clock input and its copy on the strobe are skewed to a low threshold, an slvt nmos of 6 fins against
an slvt pmos of 2. The timed rising edge then starts earlier on a slow port edge, which offsets its later finish,
and the delay moves by at most 0.7 ps over port edges of 3 to 14 ps, against 4.3 ps before. The untimed edge keeps
its speed (10.9 against 10.8 ps into the same loads at tt). TD, the select window and the divider ratio hold
(timing bench, schematic: TD 79.7, 113.6 and 57.2 ps, select window 8.1, 11.2 and 5.9 ps at tt, ss and ff).

The clean-clone CI run after the fix (held runs of 20 ns, schematic) gave these settled points.

| Settled point after the fix | tt | ss | ff |
|---|---|---|---|
| Bench clock | −0.119 ps | +0.152 ps | −0.300 ps |
| Kit-sized buffer | −0.831 ps | −0.177 ps | −0.303 ps |

## Still open

At ff calibration takes band 0 at trim 0, the pump's least current. There a development run of 200 ns with the fix
behind the kit-sized buffer wandered from −1.7 to +0.5 ps, with a rise of about 4 aC a cycle in the charge from 50
to 100 ns after the exit, while the run on the bench clock held between −0.49 and −0.66 ps. The bench's two
windows, 2 to 18 ns after the exit, differ by 0.13 ps, inside its 0.3 ps, but a third window moved the reading by
0.34 ps, so the figure at ff rests on a run that has not settled. The pump's offset of zero charge also moved by
about 0.5 ps at tt between the two clocks, which no measured term explains yet.
