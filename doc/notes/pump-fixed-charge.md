# Pump: fixed charge a cycle at the least current

At band 0, trim 0 (about 2.3 µA) a charge that moves every code alike costs the most phase. The mismatch bench
now judges the static phase error there, and on the pump as it stood it gave 8.228, 42.177 and 11.612 ps at tt,
ss and ff against 6 ps. The plan budgets the nominal offset at about 1.2 aC a cycle at that current.

## Where the charge comes from

Injection runs are the blocks bench's injection deck (`blocks::injection_deck`, ref and fbk on one clock at
2 GHz, vctl held, 1 ps step) run alone on the schematic at band 0, trim 0, with the corner's models. Their
figure is the charge into vctl a cycle over four cycles less the held source's current before the PFD is
released, so that the simulator's shunts of 1 GΩ drop out. The runs of attempts 1 and 2 set the shunt to 1 TΩ
instead and take the charge as it is. On the pump as it stood, at tt and 0.25 V, the two gave −2.60 and
−2.75 aC.

| Pump as it stood, aC a cycle | 0.25 V × vdd/0.70 | 0.375 V × vdd/0.70 | 0.50 V × vdd/0.70 | band 3, trim 15, 0.375 V |
|---|---|---|---|---|
| tt | −2.60 | 3.09 | 5.72 | 2.08 |
| ss | −1.20 | 3.79 | 5.90 | 1.95 |
| ff | −1.94 | 4.23 | 6.56 | 2.52 |

The charge changes sign across the control range, so it is not a clock feed-through of fixed size. Meters on
every branch of vctl (tt, 0.25 V) put all of it in the two steering switches on vctl. Near 0.25 V the pmos pair
has about 0.28 V of gate drive and near 0.50 V the nmos pair about 0.2 V, and there each pair runs in weak
inversion. Both switches of a pair are off where their gates cross, so the source or sink node moves by up to
19 mV during the crossing. By estimate the node recovers through the weak switch with a time constant of 15 to
40 ps at 2.3 µA, as long as the 20 ps reset pulse, and what is left at the pulse's end goes to the dump instead
of vctl. The up pulse loses charge at the low end and the down pulse at the high end. With the same pump at
band 3, trim 15 (12 µA) the charge at 0.25 V was −4.67 aC against −2.75 aC (1 TΩ runs), so about 0.2 ps of it
scales with the current and the rest does not.

Standby leakage is not the 2.15 nA that the blocks bench prints at tt. An operating point of the bias and the
pump in standby at tt with the simulator's shunt at 1 TΩ draws 0.005 nA at 0.25 V and 0.15 nA at 0.50 V out of
vctl, and the pump bench, which sets no shunt, gives 0.004 and 0.147 nA there with the pump before and after
attempt 6 alike. With the shunt at 1 GΩ it draws 2.65 nA at 0.50 V, of which the blocks bench takes off
0.50 nA for vctl's own shunt. The other 2.0 nA is the shunt on the inner drain nodes of the four devices whose
drain is vctl (two steering switches and two preset switches), which the bench does not take off. The same
shunts put about 0.5 aC a cycle into the blocks bench's injection figure and 2 nA × vctl / 0.5 V into the
mismatch bench's lock pattern, which adds back vctl's own shunt alone. Attempt 6 adds a fifth such device.

Offsets zeroed device group by device group on the pump as it stood, over the 20 seeds of the mismatch bench
at ff, low point (the seeds' own lock-pattern decks with one group's offsets multiplied by zero, every draw
kept in place). The charge is that of both lines at the code-32 offset, and the phase is that charge over the
mean of the up and down currents.

| Offsets zeroed | Charge a cycle, sigma | Charge over current, sigma | Pump current, mean and sigma |
|---|---|---|---|
| none | 6.66 aC | 2.50 ps | 2.87, 1.16 µA |
| steering switches | 3.42 aC | 1.37 ps | 2.87, 1.17 µA |
| balance servo | 6.12 aC | 2.17 ps | 2.87, 1.16 µA |
| PFD | 6.53 aC | 2.31 ps | 2.89, 1.17 µA |
| bias | 5.66 aC | 2.26 ps | 2.60, 0.59 µA |
| pump's current mirrors | 6.36 aC | 2.40 ps | 2.59, 0.85 µA |

The steering switches' mismatch is the largest share of the charge's spread, since a switch pair in weak
inversion holds its node a gate-source voltage from its gate and the node jumps by the pair's mismatch at each
flip. The pump current at band 0, trim 0 runs from 0.74 to 5.5 µA over the seeds at ff with the kept pump and from
1.0 to 4.6 µA at tt. Zeroing the bias's offsets alone brings its sigma at ff from 1.16 to 0.59 µA, so most of
the spread comes from the bias, and a charge of a few attocoulombs becomes 10 to 16 ps on the weakest seeds.

## Attempts

Every attempt changed the pump alone. Charges are injection runs as above at band 0, trim 0 and the three
control points, and at band 3, trim 15 and 0.375 V where given. Static phase error and `updown_error_pct` are
`signoff sim signoff/ratstrobe.toml mismatch` at the corner (schematic), each in its own build folder.

| Attempt | tt charge (aC) | ss charge (aC) | ff charge (aC) | band 3, trim 15, tt, ss, ff (aC) |
|---|---|---|---|---|
| as it stood | −2.60, 3.09, 5.72 | −1.20, 3.79, 5.90 | −1.94, 4.23, 6.56 | 2.08, 1.95, 2.52 |
| as it stood, 1 TΩ | −2.75, 2.87, 5.46 | −1.46, 3.42, 5.33 | no operating point at 0.25 V, 4.01, 6.28 | |
| 1a, slvt switches of 4 fins, 1 TΩ | 0.88, 5.19, 3.72 | not run | not run | not run |
| 1b, slvt switches of 2 fins, 1 TΩ | −2.36, 0.78, 2.47 | not run | not run | not run |
| 2a, make-before-break drive, 1 TΩ | −0.39, −0.10, 0.23 | 7.75, 6.41, 6.01 | −2.55 at 0.375 V, no operating point at the others | 9.92, 27.60, not run |
| 2b, the same with a slower dump turn-off, 1 TΩ | −1.58, −1.88, −2.67 | 7.39, 1.69, 0.02 | not run | 0.61, 4.06, not run |
| 3a, each switch gate behind two inverters of 2 and 4 fins | −2.16, 0.23, 0.37 | 0.07, 2.67, 3.34 | −2.19, −0.35, −1.15 | 6.37, 7.37, 3.35 |
| 3b, the same with 3 and 6 fins | −1.80, 0.36, −0.12 | 0.53, 2.79, 2.97 | −2.76, −1.28, −0.57 | 6.44, 8.56, 3.18 |
| 4a, transmission gates of 2 and 2 fins behind the inverters of 3a | −1.67, −1.61, −1.87 | 0.21, 0.97, 1.03 | −2.63, −1.25, −2.11 | 0.34, −0.65, −0.62 |
| 4b, transmission gates of 4 and 2 fins behind the inverters of 3a | −4.03, −2.70, −3.95 | −1.13, 0.35, −0.02 | −5.98, −3.73, −5.50 | 0.71, 1.19, −2.03 |
| 5a, transmission gates of 4 and 2 fins on the PFD's own drive | 7.20, 8.35, 6.87 | 8.62, 9.32, 8.39 | 8.06, 10.09, 8.11 | 10.50, 8.99, 11.32 |
| 5b, transmission gates of 4 and 1 fins on the PFD's own drive, pass gates of 4 fins | 4.29, 6.13, 5.83 | 5.70, 7.11, 7.39 | 5.43, 7.50, 6.19 | 7.39, 7.29, 7.98 |
| 6, a one-fin pmos beside each sink switch, kept | −2.13, 4.71, 5.96 | −0.59, 5.47, 7.54 | −1.53, 6.03, 6.59 | 4.95, 4.69, 5.30 |

| Attempt | static phase error tt, ss, ff (ps) | `updown_error_pct` tt, ss, ff |
|---|---|---|
| as it stood | 8.228, 42.177, 11.612 | 8.552, 37.218, 15.998 |
| 3b | 8.687, not run, not run | 14.322 |
| 3a with one-fin transmission-gate partners | 9.971, not run, not run | 5.178 |
| 4a | 6.282, 8.323, 11.975 | 2.963, 3.010, 19.099 |
| 4b with inverters of 3 and 6 lvt fins | 10.879, not run, not run | 12.864 |
| 5b with the pass gates as they stood | not run, 22.252, not run | 7.709 at ss |
| 6, kept | 8.582, 9.323, 17.671 | 10.943, 4.334, 12.130 |

Attempt 2 delayed the vctl switches' gates by two inverters and drove the dump switches from a nor and a nand
of the gate and its input, so that the dump switch turns off after the vctl switch turns on and back on before
it turns off. With no node left floating the charge at tt fell to within 0.4 aC, but during the overlap the
current splits between both switches, and the nor and the nand split it differently for up and down. That is a
timing skew of 1.0 ps at tt and 1.9 ps at ss, which weighs most at the largest current, and at ss the pmos pair
still floated its node at the low end.

Attempt 3 gave every switch gate sharp edges from two local inverters, which shortens the crossing and leaves
the charge's spread over vctl at about 2.5 aC. It left 0.4 to 0.6 ps of skew, and the inverters' own mismatch
added timing spread: 8.687 ps at tt against 8.228.

Attempt 4a put an nmos beside each pmos switch and a pmos beside each nmos switch, on the pair's other gate,
so that one device of each transmission gate has strong drive at every vctl and the node follows vctl or the
dump. The charge lies within 1.1 aC of a constant at each corner (−1.7, 0.7 and −2.0 aC) and scales with no
current, and the mismatch bench gave its best figures. It misses the other limits: at ss, band 3, trim 15 and
0.50 V the 2-fin pmos drops 97 mV where the 4-fin pmos dropped 51 mV (operating point with both currents in the
dump), against the 15.3 mV of margin that the pump bench gave the source there, and at ff zeroing the inverters'
offsets cut the charge's spread from 4.68 to 2.41 aC. With 4-fin switches (4b) the headroom holds, but the
charge moves to −4 to −6 aC at tt and ff.

Attempt 5 kept the PFD's drive and added the transmission-gate partners. The charge lies between 6.9 and 11.3 aC (5a) at
every corner, control point and current, a constant that the partners add. Rvt partners lowered it by about
1.5 aC and slvt partners raised it.

Attempt 6 adds only the pmos beside each sink switch. At ss, band 0, trim 0 and 0.475 V the nmos pair has under
0.2 V of gate drive, and seed 13, whose sink is weak, ran the servo to its rail with the dump 139 mV above vctl
and an up/down ratio of 1.51. The pmos keeps the sink node on vctl there, and the row at ss goes from 42.177 to
9.323 ps. At 0.50 V and tt the one-fin pmos carries 1.9 of the 2.47 µA, and the mismatch of the one-fin pair
and the larger positive charge at the middle and high points raise the row at ff from 11.612 to 17.671 ps. It is
kept because its worst corner, 17.671 ps, is far below the 42.177 ps of the pump as it stood.

Other figures of the pump before and after attempt 6, from the pump bench at tt and ss (schematic, run directly
with the corner's models). The trim sweeps of those runs found no operating point with either pump, so the trim
table comes from the blocks bench below. The current path, the source, the servo and the capacitors are as
they were.

| Figure | tt before, after | ss before, after |
|---|---|---|
| Servo to 10 % after 25 mV, band 0 trim 0 and band 3 trim 15 | 300.6, 70.2 ns; 299.6, 69.7 ns | 454.7, 91.0 ns; 450.3, 52.5 ns |
| Servo to 1 % after 25 mV, band 0 trim 0 and band 3 trim 15 | 603.4, 257.4 ns; 603.2, 243.3 ns | 740.7, 256.0 ns; 740.2, 150.7 ns |
| Servo overshoot, band 0 trim 0 and band 3 trim 15 | 13.7, 19.9 %; 13.6, 19.6 % | 11.2, 10.1 %; 11.1, 9.7 % |
| Source margin over vdsat, band 3, trim 15, 0.50 V × vdd/0.70 | 75.5, 75.1 mV | 15.3, 14.9 mV |
| Sink margin over vdsat, band 3, trim 15, 0.20 V × vdd/0.70 | 78.7, 78.8 mV | 28.8, 29.2 mV |
| Comparator trips, above and below, tracking and search | 500.25, 250.25, 480.25, 270.24 mV, the same after | 500.25, 250.25, 480.25, 270.25 mV, the same after |
| Comparator delay at 240 and 510 mV | 11.06, 12.44 ns, the same after | 10.09, 11.63 ns, the same after |
| Preset to 1 % | 3.08 ns, the same after | 5.01 ns, the same after |
| Standby leakage of vctl at 0.50 V, magnitude | 0.148, 0.147 nA | 0.475, 0.503 nA |
| Ratio error with both switch pairs on vctl, band 3, trim 15, 0.50 V | −0.045, −0.072 % | −0.928, −0.999 % |

At ss the source's margin at the top of the range fell by 0.5 mV and the standby leakage at 0.50 V rose by
0.03 nA, so attempt 6 leaves both a little worse than they were.

The blocks bench through `signoff sim signoff/ratstrobe.toml blocks` ran at all three corners on the kept pump
(build folders `final-blocks-tt`, `-ss`, `-ff`, schematic). Before is the figure the blocks bench gave on the pump
as it stood.

| Figure | tt | ss | ff |
|---|---|---|---|
| `pump_injection_as`, before and after | −3.23, −2.8823 | −1.71, −1.2195 | −2.60, −2.3261 |
| `pump_injection_ps`, before and after | −1.38, −1.2353 | −0.64, −0.4579 | −1.13, −1.0129 |
| `standby_leakage_na`, before and after | 2.15, 2.6508 | 2.19, 2.6819 | 2.34, 2.8620 |
| `pump_ratio_min`, `pump_ratio_max` | 1.00006, 1.00116 | 0.99905, 1.00789 | 1.00015, 1.00119 |
| `pump_trim_step_max`, `pump_trim_step_min`, `pump_trim_range_min` | 1.0985, 1.0758, 3.6217 | 1.0979, 1.0754, 3.5858 | 1.0989, 1.0761, 3.6383 |
| `pump_current_min_ua`, `pump_current_max_ua` | 2.3326, 12.4199 | 2.6526, 13.9535 | 2.2958, 12.3802 |

The blocks bench's injection point is 0.25 V × vdd/0.70, where the charge is least. Its standby leakage rose by
0.50 nA at each corner, the shunt on the inner drain node of the new pmos at 0.50 V, while the pump bench, which
sets no shunt, gives the same leakage before and after.

## Where it stands

The row is missed at every corner. The fixed charge at the least current is within 1.2 aC nowhere over the
whole control range at every corner in these attempts. Attempt 4a came nearest and shows what is left: a
transmission gate on each side with the headroom of a 4-fin switch and a constant charge near zero, and drive
with less timing spread than 2-fin inverters. The spread of the least current over the seeds, most of it from
the bias, multiplies whatever charge is left by up to four on the weakest seeds.
