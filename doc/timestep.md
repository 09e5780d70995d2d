# Time step of the loop runs

The loop decks run trap integration with a largest step of 2.5 ps and ngspice's default tolerances. We chose
it with `make timestep`, which runs the first 10 ns after the standby exit of the loop pair's late run
(every block on transistors, the modulator in Icarus) at several largest steps, one run at a time, and compares
every strobe edge with the run at 1 ps. The rows below come from `make timestep` at tt and ss on the schematic
netlists of the first loop, on a machine shared with other runs, so the times compare within a corner only.

| Largest step | Tolerances | tt time | tt mean, largest difference | ss time | ss mean, largest difference |
|---|---|---|---|---|---|
| 1 ps | default | 179 s | reference, 28 edges | 140 s | reference, 28 edges |
| 2.5 ps | default | 92 s | 0.011 ps, 0.178 ps | 98 s | 0.166 ps, 0.177 ps |
| 5 ps | default | stopped at 2.15 ns | | 42 s | 0.611 ps, 0.677 ps |
| 10 ps | default | stopped at 0.38 ns | | stopped | |
| 5 ps | chgtol=1e-16 | 111 s | 0.056 ps, 0.099 ps | 103 s | 0.023 ps, 0.058 ps |
| 10 ps | chgtol=1e-16 | 110 s | 0.230 ps, 0.362 ps | 149 s | 0.072 ps, 0.174 ps |

A larger step buys nothing here. At default tolerances ngspice stops at 5 and 10 ps with a time step too small
(and exits 0), and where 5 ps runs at ss its edges move by 0.6 ps. A charge tolerance of 1e-16 C mends the stop
at both steps, but the truncation-error control then holds the step near 2 ps by itself, so those runs take as
long as the 2.5 ps run or longer. At ss the 2.5 ps run carries an offset of about 0.17 ps on every edge, which
is small beside the 2 ps of the lock rows and far below the others.

`make timestep` at tt on the present circuits (schematic, the loop pair's late run, on a loaded machine) gave
the rows below. The placement column is the strobe's shift less the clock's, which is what the loop figures see.

| Largest step | Tolerances | Time | Strobe mean, largest difference | Placement mean |
|---|---|---|---|---|
| 1 ps | default | 115 s | reference, 28 edges | reference |
| 2.5 ps | default | 53 s | 0.910 ps, 1.036 ps | +0.831 ps |
| 5 ps | default | 38 s | 2.168 ps, 2.864 ps | +2.460 ps |
| 10 ps | default | stopped at 0.013 ns | | |
| 5 ps | chgtol=1e-16 | 130 s | 0.199 ps, 0.258 ps | −0.175 ps |
| 10 ps | chgtol=1e-16 | 120 s | 0.186 ps, 0.235 ps | −0.169 ps |

At 2.5 ps the strobe now sits about 0.8 ps later against the clock than at 1 ps over the first 10 ns after the
exit, against 0.01 ps for the first loop's circuits. The settled point hardly moves with it. A development run
of the loop bench at tt with the pair at 1 ps (the same sweep, presets and trim) started the pair's mean about
0.8 ps earlier than the bench at 2.5 ps, as the table says, but settled at +0.880 ps against +0.817 ps, with a
decay of 0.00252 a cycle against 0.00260 (schematic). Its pair took 456 s wall and the bench 1023 CPU-s, so the
loop runs stay at 2.5 ps.

We looked for the cause of the stop in hand runs at tt, 10 ps, on the same deck with the modulator replaced by a
fixed sel and cut down to one block at a time. The divider, the selector and the line each stopped the same way,
the bias, the PFD, the pump and the buffer each ran, and so did the bench parts alone. ngspice named a different
node each time (the bench clock's pad, an inner node of a bench buffer, the pump enable's source, a band driver
in the line). A damped integration (gear, or trap with xmu below 0.5) stopped earlier, during the first clock
edge, so the stop is not trap ringing. Only a tighter charge tolerance, which shortens the step, moves it.

The run's cost is therefore cut by its length and its device count, not its step. The loop pair runs 60 ns
after the exit (see `doc/loop_bench.md`).

Every loop deck also sets `rshunt=1e9`, a 1 Gohm leak from every node to ground. Without a leak ngspice finds no
operating point for the divider's and the PFD's dynamic nodes at −40 °C, the stand-in loop stopped with a time
step too small, and with 10 Gohm one point of the line sweep (the line's switched MOS loads) still found no
operating point at tt. The leak draws about 0.3 nA from vctl, which the pump replaces in a shift of about 0.03 ps.
