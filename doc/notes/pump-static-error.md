# Pump: static phase error under mismatch

The mismatch bench gave a static phase error of 11.1, 7.9 and 14.5 ps at tt, ss and ff against 6 ps. The lock
error of a seed was nearly the same at codes 0, 32 and 63, so it came from a fixed charge each cycle rather than
from an up/down ratio.

## Bench or circuit

Long runs of the lock pattern at tt settled the question. They used the bench's own deck with the bench's
netlist and seeds, a 1 ps step, 48 cycles with sel low for four cycles and high for four, and the feedback at a
fixed offset. Two offsets 6 ps apart gave the charge a pattern on each side of zero, and the lock point is where
the line between them crosses zero. Each run took 68 to 102 s of CPU time.

| Case, low point, code 32 | Long runs | Bench, 2.5 ps step | Bench, 1 ps step |
|---|---|---|---|
| no offsets | 0.92 ps | 1.19 ps | 0.96 ps |
| seed 9 | 7.73 ps | 8.54 ps | 7.93 ps |
| seed 14 | −7.49 ps | −6.79 ps | −7.04 ps |

The bench reads the lock point within 0.8 ps, so the figure is the circuit's. The charge a pattern drifted by at
most 0.3 aC a pattern over the last five patterns, about 0.02 ps, as the balance servo moved from its DC
balance. Runs long enough to show where it ends were not made.

## Cause

Zeroing the offsets of chosen devices, while keeping every draw in place, showed where the error came from
(bench decks at tt, 20 seeds, worst of |mean| + 3 sigma over the codes).

| Offsets zeroed | Low | High |
|---|---|---|
| none | 11.1 ps | 9.2 ps |
| the four steering switches | 4.1 ps | 6.6 ps |
| the balance servo | 11.1 ps | 7.2 ps |

The RVT steering switches ran as cascodes at the ends of the vctl range, the PMOS pair at the low point and the
NMOS pair at the high one. The source or sink node then sat a gate-source voltage from the switch gate, and it
jumped by the pair's threshold mismatch (10.6 mV sigma for two 4-fin devices) at every flip. An operating point
of one 4-fin switch at 2.5 µA and tt put 77 % (PMOS at 0.25 V) and 95 % (NMOS at 0.5 V) of its threshold shift
onto that node. The node's charge moved into vctl once each pulse, about q = C·ΔV, and the loop answered with a
phase of q/Icp. Seeds with a small pump current gave the largest errors, since band 3 at trim 1 carried 1.1 to
4.2 µA of sink current over the seeds.

A switch in triode has the opposite weakness. Its node follows the dump between pulses and vctl during them, so
the servo's offset moves the same kind of charge each cycle.

## Attempts

Attempts 1 to 3 were bench decks at tt with the same netlist and seeds, run outside signoff, and each changed
only the pump. Figures are the worst |mean| + 3 sigma at the low, middle and high points.

| Attempt | Change | tt low, middle, high |
|---|---|---|
| before | RVT switches of 4 fins, servo pair and mirror of 48 fins | 11.1, 5.6, 9.2 ps |
| 1 | SLVT switches of 8 fins | 7.4, 15.9, 10.6 ps |
| 2 | LVT switches of 4 fins | 7.4, 7.3, 8.3 ps |
| 2b | SLVT switches of 4 fins | 8.4, 9.5, 7.3 ps |
| 3 | LVT switches of 4 fins, servo pair and mirror of 192 fins | 5.9, 4.3, 6.3 ps |

Attempt 1 cut the up/down ratio's spread to a third but moved the middle point by −3.7 ps without offsets.
Larger and faster switches left channel charge in vctl, and so did LVT at 8 fins (−3.2 ps). Attempt 3 at 192
fins halves the servo's offset sigma. Runs with a 192-fin pair and a 96-fin mirror gave 6.1, 5.1 and 6.7 ps, so
the mirror's share matters.

Through signoff attempt 3 gave 6.264, 7.050 and 11.677 ps at tt, ss and ff. The worst case at ss was code 32 at
the low point with a mean of 2.6 ps, and at ff code 0 at the middle point with a mean of −3.0 ps.

At ff the LVT switches made things worse at the middle point. There, at code 0, 20 seeds gave −0.22 ± 2.04 ps
with the RVT switches, 0.18 ± 1.25 ps with RVT switches and the 192-fin servo, and −3.03 ± 2.88 ps for attempt
3. Zeroing the switch offsets left −3.14 ± 2.94 ps, so this is a systematic charge divided by the spread pump
current, not the switches' mismatch. LVT on the PMOS pair alone gave −0.88 ± 1.94 ps and on the NMOS pair alone
−1.93 ± 2.06 ps.

Attempt 4 added half-size dummy switches on vctl, driven by the dump switches' gates, to take back the channel
charge. Without offsets at ff, middle point, it moved the code 0 error from −2.46 to −1.53 ps (4-fin dummies
gave −1.06 ps). Through signoff it gave 8.465 ps at ss, worse than attempt 3, and the bench stopped at tt and ff
on a transient operating point that found no solution (seed 8, middle point, and seed 4, low point). The dummies
were taken out again.

The pump bench without offsets at ss then showed the dump 6.2 to 9.6 mV below vctl with attempt 3, since the
192-fin mirror's diode sits higher than pgate, and an equal-pulse injection of −1.3 to −2.6 ps. Attempt 5 kept
the 192-fin pair and put the mirror back to 48 fins. Bench decks outside signoff, with the same netlist and
seeds, gave 5.43 ps at ss, but 7.37 ps at tt and 13.18 ps at ff, so it was not kept.

Attempt 6 kept attempt 3 and put 330 kohm under each of the mirror's sources. The 50 mV they drop brings the
wide mirror's diode back near pgate and cuts the mirror's share of the offset. With the resistors beside the
mirror in the netlist, the bench at tt stopped on seed 3 at the high point, whose transient operating point
found no solution, while ss and ff gave 5.788 and 11.748 ps. With the same resistors last in the subcircuit,
which is the order the bench decks outside signoff had used, the figures below came out.

| Attempt | tt | ss | ff | Run |
|---|---|---|---|---|
| before | 11.116 ps | 7.944 ps | 14.511 ps | signoff |
| 3 | 6.264 ps | 7.050 ps | 11.677 ps | signoff |
| 4 | stopped | 8.465 ps | stopped | signoff |
| 5 | 7.37 ps | 5.43 ps | 13.18 ps | bench decks outside signoff |
| 6 | 6.739 ps | 5.788 ps | 11.748 ps | signoff |

## Where it stands

The pump is attempt 6. It is kept over attempt 3, whose worst corner is the same, because it holds the balance
without offsets where the pump was before. The pump bench without offsets gives the following, before the change
and with attempt 6, at band 0 and band 3, trim 1, over vctl 0.25 to 0.50 V.

| Figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| Icp at band 0 and band 3 | 4.98, 2.56 µA | 5.01, 2.57 µA | 4.98, 2.60 µA | 5.02, 2.61 µA |
| dump less vctl | −0.59 to −0.09 mV | −0.22 to 0.24 mV | −2.96 to −1.19 mV | −3.10 to −0.36 mV |
| injection with equal 40 ps pulses | −0.50 to 0.03 ps | −0.17 to 0.13 ps | −0.98 to −0.18 ps | −0.51 to 0.01 ps |
| servo to 10 % after 25 mV, band 0 and 3 | 53, 301 ns | 121, 290 ns | 96, 435 ns | 97, 441 ns |
| overshoot, band 0 and 3 | 9.8, 13.4 % | 10.7, 13.4 % | 8.6, 11.5 % | 8.4, 11.3 % |

The pump bench was not run at ff with attempt 6. At tt its comparator delay step at 510 mV found no operating
point, the fragility that the note on the pump's decode stacks describes. The servo's loop gain was not rerun
with the larger devices.

The row is met at ss and missed at tt and ff, so it stays open. What is left is a trade between corners. RVT
switches cascode at tt and LVT switches leave a systematic charge at ff, and both errors are divided by a pump
current that spreads about four to one over the seeds. Zeroing the offsets of the whole bias on attempt 3 at tt
brought the low and high points from 5.86 and 6.26 ps to 5.27 and 5.30 ps, and zeroing only the 2-fin nbias
diode (10.6 mV sigma) gave 5.68 and 5.29 ps. One seed found no operating point at the low point with the bias's
offsets zeroed, so that figure is over 19 seeds.

## Seventh attempt, a larger pump current

The second line has less gain at lock than the first (1.3 to 2.0 ns/V against 2.3 to 2.5 ns/V at 2 GHz,
code 32), so the pump's current was raised by 1.4 (a 7-leg sink and a 64-fin source), and its band legs were
turned round so that band 0 carries the least current and band 3 the most. A fixed charge a cycle is divided
by a larger current, and the mismatch bench then gave 4.26 ps at ff and 4.75 ps at ss (schematic, runs of the
mismatch bench through signoff sim, ss with a 68-fin source). A 68-fin source found no operating point in the
pump's DC deck at ff, −40 °C, while 58, 64 and 72 fins did, so 64 fins were kept.
