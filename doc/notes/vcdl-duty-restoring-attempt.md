# Strobe duty: a restoring line with a duty corrector, first attempt

The first line lets a pulse-width error grow from stage to stage, and at ss, 2 GHz, five draws of 1-sigma
offsets gave strobe duties of 13 to 59 %. A first repair was designed and run on its own bench, and is kept in
the project's history as the commit "Try a line that restores its edges every second stage and a strobe buffer
with a duty corrector", with its benches and notes. It is not the product yet.

The line of that attempt puts a plain inverter after every second starved stage, takes its fixed current from
the bias's nbias, and has longer starve devices. The strobe buffer gets a slow corrector that moves only the
strobe's falling edge, from an amplifier that compares the filtered strobe with its complement. The figures
below come from that attempt's line bench (schematic, one run a corner) and its 20-seed mismatch driver.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at 1.6 and 2.4 GHz, codes 0 and 63, no mismatch | 49.91 to 49.96 % | 49.78 to 50.13 % | 49.94 to 49.95 % |
| Duty over 20 seeds, 2 GHz code 32 (ss) and 2.4 GHz code 63 (ff) | | mean 51.6 %, sigma 4.0, two seeds failed | mean 51.4 %, sigma 4.3, three seeds failed |
| Supply sensitivity, rise and fall, 1.6 GHz, code 63 | +0.98, +1.10 ps/mV | +0.88, +0.87 ps/mV | +1.13, +1.20 ps/mV |
| Line gain K, band 0, 2 GHz | 1.09 to 1.74 ns/V | 1.28 to 1.52 ns/V | 0.82 to 1.53 ns/V |

It holds the duty without mismatch at every corner, but not over the seeds. Each stage's own offset between its
rising and falling delays, mostly from the 2-fin fixed-current device near vlow, spreads the pulse by more than
the corrector can take back, and the corrector cannot shorten a strobe the line makes too long, since its
amplifier reaches its floor above about 52 %. It also rings for about 45 ns where its gain is high. The supply
sensitivity changed sign and did not shrink, because the delay of a stage on a fixed current follows its swing.
The line's gain fell to about half of the first line's, which would halve the loop's bandwidth with the pump's
present band legs, and the slowest band no longer carries the clock at vlow.

So the loop keeps the first line and buffer until the next attempt. That attempt is to give the line about four
times the fins on its starve, fixed and switch devices, widen the corrector's range with a slower fixed fall and
a larger integrating capacitor, and retune the pump's band legs to the new gain. The row `duty_mismatch` stays
in `signoff/pending`.

The next attempt, a line whose stages starve only their pull-down, is in `vcdl-nmos-starved-line.md`.
