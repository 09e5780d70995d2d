# Pump: four-bit trim

The two-bit trim gave 0.78, 1.0, 1.22 and 1.56 of the trim-1 current, a range of 2:1. Bringing the loop's bandwidth to its target needs about 1.72 times that current at ss, 2.4 GHz, code 0 and about 0.53 times it at ff, 1.6 GHz, code 63, so the trim now has four bits.

## Design

The current at trim t, relative to trim 0, is (10 + t mod 4)/10 × [1, 40/28, 2, 40/14][t div 4]. A copy of pmid of 10 fins, with 1 more fin from trim0 and 2 more from trim1, feeds the sink's diode. The diode has 40, 28, 20 or 14 fins from trim3 and trim2, switched as the band legs are, and the 26-fin sink copies the diode's current. Every switch is as large as the leg or legs it passes, so that the legs see the same drain voltage. The band legs, pmid, the source, the servo, the comparators and every capacitor are as they were.

| Trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Nominal | 1.000 | 1.100 | 1.200 | 1.300 | 1.429 | 1.571 | 1.714 | 1.857 |

| Trim | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Nominal | 2.000 | 2.200 | 2.400 | 2.600 | 2.857 | 3.143 | 3.429 | 3.714 |

Trim 0 carries 0.47 of the two-bit trim's trim-1 current and trim 15 carries 1.75 of it. Trim 9, at 1.03 of it, is the trim the mismatch bench and the blocks bench's seeds now use.

## Measured table

Mean of the up and down currents in µA at band 0 and band 3, vctl 0.25 and 0.50 V × vdd/0.70, from the blocks bench's pump DC decks with the bias block, run alone outside signoff at tt (schematic).

| Band, vctl | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0, 0.25 V | 2.333 | 2.563 | 2.793 | 3.022 | 3.316 | 3.642 | 3.969 | 4.294 | 4.621 | 5.075 | 5.529 | 5.982 | 6.565 | 7.208 | 7.852 | 8.492 |
| 0, 0.50 V | 2.464 | 2.706 | 2.948 | 3.188 | 3.497 | 3.839 | 4.182 | 4.523 | 4.865 | 5.341 | 5.816 | 6.290 | 6.900 | 7.573 | 8.246 | 8.916 |
| 3, 0.25 V | 3.230 | 3.548 | 3.866 | 4.183 | 4.590 | 5.041 | 5.492 | 5.941 | 6.393 | 7.020 | 7.647 | 8.271 | 9.075 | 9.963 | 10.849 | 11.732 |
| 3, 0.50 V | 3.406 | 3.740 | 4.074 | 4.406 | 4.832 | 5.305 | 5.777 | 6.248 | 6.720 | 7.377 | 8.032 | 8.685 | 9.526 | 10.454 | 11.381 | 12.304 |

Steps and range over every band, trim and control point.

| Corner | Largest step | Least step | Least range | Currents | Run |
|---|---|---|---|---|---|
| tt | 1.0985 | 1.0757 | 3.612 | 2.33 to 12.30 µA | blocks bench's pump DC decks, six points, schematic |
| ss | 1.0978 | 1.0751 | 3.562 | 2.66 to 13.82 µA | blocks bench's pump DC decks, six points, schematic |
| ff | 1.0989 | 1.0759 | 3.631 | 2.30 to 12.25 µA | blocks bench's fallback DC decks of one pump, six points, schematic |
| tt | 1.0986 | 1.0755 | 3.613 | 2.33 to 12.27 µA | pump bench, three points, 1 µA into nbias, schematic |
| ss | 1.0975 | 1.0749 | 3.567 | 2.37 to 12.27 µA | pump bench, three points, 1 µA into nbias, schematic |

The largest step is always trim 0 to 1 and the least is trim 7 to 8. Against the nominal table the measured one runs low as the current grows, by up to 2.7 % at tt and 4.0 % at ss at band 3, trim 15, the top of the control range (pump bench). As nsink rises with the current, the fine copy's drain voltage falls and the diode's drain voltage rises against the sink's. The steps only shrink by it. The pump bench was not made at ff (see below).

## Other figures

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Source margin over vdsat, band 3, trim 15, vctl 0.50 V × vdd/0.70 | 75.5 mV | 15.3 mV | 118.5 mV | pump bench, schematic |
| Sink margin over vdsat, band 3, trim 15, vctl 0.20 V × vdd/0.70 | 78.7 mV | 28.8 mV | 115.6 mV | pump bench, schematic |
| Up/down ratio over every band, trim and point | 0.9998 to 1.0009 | 0.9965 to 1.0060 | 1.0000 to 1.0009 | blocks bench's pump DC decks, schematic |
| Dump less vctl, largest | 0.66 mV | 4.10 mV | 0.49 mV | blocks bench's pump DC decks, schematic |
| Servo to 10 % and 1 % after 25 mV, band 0, trim 0 | 301, 603 ns | 455, 741 ns | 187, 400 ns | pump bench, schematic |
| Servo to 10 % and 1 % after 25 mV, band 3, trim 15 | 70, 257 ns | 91, 256 ns | 46, 172 ns | pump bench, schematic |
| Servo overshoot, band 0 trim 0 and band 3 trim 15 | 13.7, 19.9 % | 11.2, 10.1 % | 13.9, 24.8 % | pump bench, schematic |
| Injection with equal 40 ps pulses, band 0, trim 0, 0.25 to 0.50 V | −0.22 and 0.29 ps, 0.50 V not made | 0.00 to 1.02 ps | −0.21 to 0.27 ps | pump bench, schematic |

The servo settles at both ends of the current, with more overshoot at the largest current at tt and ff than the 9 to 13 % the two-bit pump gave. Its loop gain was not run with the loop broken. The comparators' tails still copy pmid, which the trim does not touch, and their trip points are within 0.3 mV of their thresholds at every corner (pump bench). The source's margin at ss is in the note on the source's headroom.

## Runs

The pump bench ran through a private signoff configuration with the bench as a deck, at tt, ss and ff. At tt it stopped on one transient operating point, the injection run at band 0, trim 0, 0.50 V, and at ff every trim sweep and the currents at band 3, trim 15, 0.25 V found no operating point, so the pump bench gives no table at ff. The blocks bench's pump DC decks, one a band, ran alone outside signoff with the bench's own procedures and the corner's models. At ff the decks of copies find no operating point, as before, so the ff figures come from the bench's fallback decks of one pump, run directly. The blocks bench itself at tt stopped on seed 2, whose bias and pump find no operating point, so it printed no figures.

The mismatch bench through signoff at tt, with the pump at band 3 and trim 9, gives a static phase error of 3.336 ps, up/down ratio errors at 3 sigma of 2.90, 1.22 and 2.32 % at the low, middle and high points (updown_error_pct 3.744), comparator offsets at 3 sigma of 16.1 mV above and 20.8 mV below, and a duty spread of 4.62 % (schematic). It was not run at ss or ff.
