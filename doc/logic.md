# Logic

The logic of ratstrobe is synthesisable SystemVerilog in `rtl/`, with `rtl/ratstrobe_logic.sv` as its top. It
runs in two clock domains. clk4 (400 to 600 MHz, from the divider) runs the sigma-delta modulator, the sequencer,
the calibration and the lock monitor. pclk (25 to 200 MHz, asynchronous, from the controller) runs the APB
registers and the loss-of-reference watchdog. Reset is asserted asynchronously and released on the second clock
edge in each domain (`reset_synchroniser`), and every asynchronous bit enters a domain through a two-flop
`synchroniser`.

| Module | Domain | Function |
|---|---|---|
| `sigma_delta` | clk4 | Second-order modulator, code to sel (unchanged here) |
| `sequencer` | clk4 | Modes, cold start, standby, and every control to the analog side as a flop |
| `calibration` | clk4 | Band search on the acceptance thresholds, then the pump trim from two half-settling times |
| `lock_monitor` | clk4 | lock and range on the tracking thresholds |
| `registers` | pclk and clk4 | APB registers, held-data crossing into clk4, status synchronisers into pclk |
| `lor_watchdog` | pclk and clk4 | Request and acknowledge handshake, lor |

A generic Yosys synthesis of the top (`read_slang`, `synth`) gives 1204 cells, 245 of them flops.
 The OpenROAD flow has not been run on it yet.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk4` | in | 1 | Modulator clock from the divider |
| `pclk` | in | 1 | APB clock |
| `reset_n` | in | 1 | Reset, asynchronous, active low |
| `psel`, `penable`, `pwrite` | in | 1 | APB control |
| `paddr` | in | 4 | APB address |
| `pwdata` | in | 8 | APB write data |
| `prdata` | out | 8 | APB read data, 0 when not read |
| `pready` | out | 1 | Low while a write waits for the last update to reach clk4 |
| `pslverr` | out | 1 | High for an address above 0x3 |
| `above`, `below` | in | 1 | Pump comparators, asynchronous |
| `early` | in | 1 | Early sampler (strobe before clk + TD/2), asynchronous |
| `sel` | out | 1 | Reference select, straight from the modulator's flop |
| `pump_enable` | out | 1 | Pump switches closed, forced low by lor |
| `preset` | out | 1 | vctl preset to vfast |
| `search` | out | 1 | Comparators on the acceptance thresholds |
| `band` | out | 2 | Line band in use |
| `trim` | out | 4 | Pump trim in use |
| `pfd_reset` | out | 1 | PFD held in reset, forced high by lor |
| `bias_enable` | out | 1 | Bias on |

Every output to the analog side is a clk4 flop, except that `pump_enable` and `pfd_reset` pass through one gate
with lor, because clk4 stops with the reference and could not remove them itself. `sel` has no logic after its
flop, so it arrives one clock-to-output and the wire after the clk4 edge. The selector allows about 200 ps, which
the flow is still to time.

## Registers

| Address | Register | Bits | Access |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 standby, 2 calibrate, 3 band_override | read and write |
| 0x1 | CODE | 5:0 code | read and write |
| 0x2 | BAND | 1:0 band, 5:2 trim | written values used under band_override, reads give those in use |
| 0x3 | STATUS | 0 lock, 1 calibrated, 2 cal_fail, 3 lor, 4 standby_ack, 5 range, 6 overflow | read only, writes are ignored |

Every register resets to 0. Bits 7 and 6 of BAND are not stored and read 0. calibrate reads 1 only until clk4 has taken the write that set it. range is high
while the loop tracks and a tracking comparator fires. overflow is the modulator's flag. An address from 0x4 to
0xF gives pslverr on a read or a write and changes nothing.

## Modes

| Mode | bias_enable | pfd_reset | pump_enable | preset | Code to the modulator |
|---|---|---|---|---|---|
| Off | 0 | 1 | 0 | 0 | 0 |
| Ready | 1 | 1 | 0 | 0 | 0 |
| Calibrate | 1 | from the calibration | from the calibration | from the calibration | 0 or 63 |
| Cold start, preset (256 cycles) | 1 | 1 | 0 | 1 | 0 |
| Cold start, release (4 cycles) | 1 | 0 | 1 | 0 | 0 |
| Run | 1 | 0 | 1 | 0 | CODE |
| Standby | 1 | 0 | 0 | 0 | CODE |
| Halt, while lor | 1 | 1 | 0 | 0 | 0 |

enable leaves Off for Ready. A calibrate write starts the band search, or under band_override a cold start in the
written band and trim. A successful calibration goes straight to Run, and a failed one back to Ready with
cal_fail set. Clearing enable returns to Off from any mode and clears calibrated.

**Cold start.** vctl is preset to vfast for 256 clk4 cycles (0.43 to 0.64 µs), because the preset buffer needs a
few hundred ns at the slow corner. The PFD is held and the code is 0, which holds sel low. The PFD is then
released and the pump closed together. The analog PFD leaves reset on the next rise of clkd, so the first edge it
pairs is a feedback edge. The code follows four cycles later.

**Standby.** Only the pump switches open. The PFD, selector and modulator keep running, and band, trim and code
are kept while vctl holds on the capacitor. The analog side retimes pump_enable to a fall of clk, so the exit
closes the switches when every locked pulse has ended. If a tracking comparator fires at the exit, vctl has
drooped out of the tracking window, and the sequencer makes a cold start in the kept band rather than trust the
PFD's pairing.

**Lock.** In Run and Standby, lock rises once both comparators have stayed quiet for 1024 cycles, and falls when
one of them has fired for 32 cycles in a row, so ripple at a threshold does not toggle it. Any other mode clears
it.

## Calibration

The band search starts at band 0, the fastest, with trim 9. In each band it makes a cold start with search high,
then runs the loop at code 0 and at code 63 for 1024 cycles each, which is 1.7 µs at 600 MHz and 2.6 µs at
400 MHz. A comparator counts as firing if it is high in any of the last 64 cycles of a run. A rising vctl speeds
the line up, so above means the line is too slow for the target in this band and the search moves one band
faster, and below means it is too fast and the search moves one band slower. The band is taken when neither fires
at either code. above in band 0, below in band 3, both at once, or a second reversal of direction end in cal_fail.

The trim step then steps the code from 63 to 0 and counts the cycles until the synchronised early rises, waits out
2048 cycles, steps back to 63 and counts until early falls. The sampler's offset lengthens one of the two times
and shortens the other, so their sum is used. The loop is first order, so each half-settling time is 0.69 time
constants and the sum falls as the pump current rises. The target sum is 158 cycles, the sum at 0.7 MHz with a
2 GHz clock.

The pump has sixteen trims. Trim t nominally gives r(t) = (10 + t mod 4)/10 × (1, 40/28, 2, 40/14)[t div 4] of
the current at trim 0, which makes steps of 1.08 to 1.10 and a range of 3.71:1. The sum is measured at trim 9,
and the bound between trims t and t + 1 is 158 × √(r(t) r(t+1)) / r(9) cycles, so each sum picks the trim whose
current brings it nearest the target on a logarithmic scale. The logic holds each ratio √(r(t) r(t+1)) / r(9) in
thousandths and rounds the bound as (158 × ratio + 500) / 1000.

| Trim | Nominal current over trim 9's | Sum at trim 9 (clk4 cycles) |
|---|---|---|
| 0 | 0.455 | below 75 |
| 1 | 0.500 | 75 to 81 |
| 2 | 0.545 | 82 to 89 |
| 3 | 0.591 | 90 to 97 |
| 4 | 0.649 | 98 to 107 |
| 5 | 0.714 | 108 to 117 |
| 6 | 0.779 | 118 to 127 |
| 7 | 0.844 | 128 to 137 |
| 8 | 0.909 | 138 to 150 |
| 9 | 1.000 | 151 to 164 |
| 10 | 1.091 | 165 to 178 |
| 11 | 1.182 | 179 to 195 |
| 12 | 1.299 | 196 to 214 |
| 13 | 1.429 | 215 to 235 |
| 14 | 1.558 | 236 to 255 |
| 15 | 1.688 | 256 and above |

The target is a count of clk4 cycles, because the logic has no other time base. It fixes the decay per clock
cycle, so the bandwidth it aims at scales with the clock: 0.56 MHz at 1.6 GHz and 0.84 MHz at 2.4 GHz. A crossing
that does not come within 2048 cycles ends in cal_fail.

## Crossings

| Signal | From | To | How |
|---|---|---|---|
| CTRL, CODE, BAND | pclk | clk4 | Held data and an update toggle. clk4 synchronises the toggle and takes the whole set when it changes, and returns it as the acknowledgement. A write waits (pready low) while an update is unacknowledged, unless lor is set. |
| calibrate | pclk | clk4 | A bit of the held data, turned into a one-cycle pulse where clk4 takes it, and cleared by any other write |
| lock, calibrated, cal_fail, standby_ack, range, overflow, band, trim | clk4 | pclk | A two-flop synchroniser each, for reading |
| above, below, early | analog | clk4 | A two-flop synchroniser each |
| lor request and its return | pclk | clk4 and back | A two-flop synchroniser each way |
| watchdog request and acknowledgement | pclk | clk4 and back | A two-flop synchroniser each way |

Band and trim are read back bit by bit, so a read that meets a change can mix old and new bits. They only change
at calibration or a cold start.

**Loss of reference.** pclk toggles a request, clk4 returns it through a synchroniser each way, and a new request
goes out as soon as the last one is back. Since each request waits for its answer, no ratio of the clocks can
make a running clk4 look stopped, which a sampled clk4 toggle could. When an acknowledgement is missing for 8
pclk cycles, lor is set. It opens the pump and holds the PFD at the top's outputs at once, and reaches clk4 as a
request that puts the sequencer in Halt. lor clears only when clk4 has both returned the lor request and answered
a fresh handshake request. The sequencer then makes a cold start in the kept band, or goes to Ready if it had
none. An acknowledgement already on its way when clk4 stops still arrives, so lor can come a few pclk cycles more
than 8 after the stop itself (9 in the stopped_clock case).

## Bench

The bench runs the logic in Icarus 13 under cocotb 2.0.1, from the project's root:

```
sh tests/logic/run.sh
```

It uses the Python in `.venv` (from `requirements.txt`), builds into `build/logic/bench/` (or `$SIGNOFF_DIR` under
signoff), and reads every case from `tests/cases/logic_*.json`. A case file that is missing a key or cannot be
read stops the bench with a non-zero exit, as does a build failure or a simulation that leaves a case without a
result. A case that crashes counts as a failed check. Every failed check is listed by name, and the last lines are
`listed_misses = N`, `failures = N`, `cases = N` and `unknown_outputs = N`. A case that fails and stays in is
named with its reason in `tests/logic/misses.txt`. Its failed checks count as listed misses rather than failures,
and a listed case that passes counts as one failure until it is taken off the list. CI prints the list with
`signoff/pending`.

In the cases that close the loop, each falling edge of clk4 reads the logic's outputs, runs the phase-domain model
(`model/ratstrobe_model`) for one modulator cycle of four clock cycles with them, and drives above, below and
early back, so they pass through the logic's own synchronisers. Status is read over APB, as software would. Most
cases use the model's typical table. The band-search runs replace its line by a synthetic one, the same in every
band up to a scale, delay = middle × exp(−(vctl − 0.375 V) / 0.35 V), which spans 1.82:1 over the acceptance
window, so that the search can be steered band by band without a false lock at two periods.
`tests/logic/cases_test.py` checks that each broken case file in `tests/cases/logic_broken/` stops the bench.

| Case | Kind | What it checks |
|---|---|---|
| reset | reset | Four-state reset test. Some outputs are x at power-up, so the simulation is four-state. After reset is asserted with no clock running, through release, 500 pclk cycles idle and 2000 more through a cold start, every output bit is 0 or 1. The count of bits ever unknown is `unknown_outputs`. |
| apb | apb | Addresses 0x4 to 0xF give pslverr on read and write and change no register, the known ones give none, calibrate clears itself, BAND reads back the override band and trim in use and the outputs carry them, for two writes that between them set every bit of both fields, the first with bits 7 and 6 set as well, which read 0, CODE reaches clk4 |
| calibration_lock | calibration | At 2 GHz on the typical table, calibration succeeds, lock rises within 20 µs, BAND reads the band in use, and at code 32 the mean of sel over 8192 cycles is within 1/128 of 32/64 and the strobe within 2 ps of its place |
| calibration_fail | calibration | On synthetic lines that pass the clock at every vctl, every band too fast for the target ends with below in band 3, and every band too slow with above in band 0, each in cal_fail with no lock, the pump open and the PFD held |
| band_search | calibration | On synthetic lines, band 0 too fast steps the search to band 1, which is taken and locks with code 32 settled. With band 1 too slow as well, the search reverses twice and ends in cal_fail in band 0 |
| code_sequences | codes | Codes 63 down to 0 and 1 up to 63 without reset, each held for 8192 cycles: mean of sel within 1/128 of code/64, strobe within 2 ps of its place over the last 1024 cycles, no overflow, lock never falls |
| codes_after_calibration | codes | Calibration, which ends at code 63, then codes 0, 1 and 2 with the same checks |
| crossing_exact | crossing | pclk 100 and 200 MHz against clk4 400 and 600 MHz at exact ratios, 50 µs each with a code written and read back every 0.5 µs: no lor, every code taken by clk4, lock seen in STATUS |
| crossing_offset | crossing | The same with pclk 100 ppm slow or fast |
| stopped_clock | stopped_clock | clk4 stopped in lock: lor within 8 pclk cycles of the unanswered request, pump open and PFD held as lor rises, lor held for 2 µs, then cleared when clk4 returns, with one cold start, the same band, lock, and the strobe within 2 ps |
| standby | standby | 50 µs of standby at code 48 with the model's leakage: pump never enabled, PFD running, band, trim and code kept, then an exit with no cold start, no fall of lock and the strobe within 2 ps |
| standby_droop | standby | The same with vctl drooping to 10 mV below vlow: one cold start at the exit, the same band, lock, and the strobe within 2 ps |
| vlow_boundary | boundary | The code-63 target at vlow in a band and 2 ps either side: the search takes the next slower band and lock holds for 100 µs |
| trim | trim | Pump current at 0.4, 1 and 2.5 times the table: the sum of the half-settling times times the current is within 15 % of the nominal one (which catches a factor of 2), each trim is the one the model's copy of the trim step picks for the logic's own sum, the trim falls as the pump strengthens, and the weakest pump picks trim 15, the strongest trim 0 and the nominal one a trim between |

## Results

The figures come from one run of `signoff sim signoff/ratstrobe.toml logic --out build/logic`, at tt, with the bench
as `sh tests/logic/run.sh`. The loop is the phase-domain model with its development table
(`tests/cases/model_typical.json`, sixteen trims a band), so these are model figures, not schematic ones. The run
took 46 s of CPU time, 33 s of it in code_sequences.

| Figure | Value |
|---|---|
| listed_misses | 5, in the two cases that `tests/logic/misses.txt` names |
| failures | 0 |
| cases | 14 |
| unknown_outputs | 0 |

| Case | Result |
|---|---|
| calibration_lock | band 0, trim 7, 4095 ones against 4096 at code 32, strobe +1.30 ps |
| calibration_fail | cal_fail in band 3 (too fast) and in band 0 (too slow) |
| band_search | band 1 and trim 15, strobe −0.36 ps, then cal_fail in band 0 after two reversals |
| code_sequences | mean of sel within 1 one of exact at every code, strobe within 2 ps at 125 codes and 2.60 and 2.04 ps off at codes 4 and 5 (2 failed checks) |
| codes_after_calibration | strobe at most 1.48 ps off |
| crossing_exact, crossing_offset | no lor, every code write carried, at most one wait cycle a run |
| stopped_clock | lor 8 pclk cycles after the unanswered request and 8.38 after the stop |
| standby | 6.0 mV of droop in 50 µs, no cold start, strobe +0.27 ps after the exit |
| standby_droop | 94 mV of droop, one cold start, strobe −0.04 ps after relock |
| trim | half-settling sums of 328, 136 and 60 cycles at 0.4, 1 and 2.5 times the pump current, trims 15, 7 and 0 |
| vlow_boundary | not set up (3 failed checks) |

With `tests/faults/modulator_gain.patch` applied to a copy (a gain of 1 for 2 in the modulator's error feedback),
`sh tests/logic/run.sh` in that copy counts 243 failed checks against 5 without it, 233 of them in the two listed
cases and 10 as failures, in the mean of sel and in the strobe's place.

## What is not covered

The two strobe misses of code_sequences stay in as failed checks. The bound is the specification's 2 ps of mean
error after relock. The misses lie 0.04 to 0.60 ps beyond it, with the mean of sel exact at those codes, and
calibration_lock shows +1.30 ps at code 32. Where the model's static error comes from has not been traced.

vlow_boundary cannot be set up with the development table. Every band's delay there is null (the line loses the
clock) below about 0.29 V at every clock of 1.6 to 2.4 GHz, so no clock puts a code-63 target at vlow (0.25 V) in
any band. Its three checks fail until a table from the block benches lands.

With the development table, band 0 holds every target from 1.6 to 2.4 GHz, so only the synthetic lines of
calibration_fail and band_search step through the bands. In development runs of this bench on the development
table, a line scaled to half its delay ran vctl to the supply in the model, where the table's delay is null, and a
line scaled to twice its delay locked at two periods with both comparators quiet. No case uses those tables.

The bench checks the trim's choice against the model's trim step for the logic's own sum and the sum against the
pump current, not the bandwidth that results. The trim case runs at 2 GHz only. The target is still a count of
clk4 cycles and the sampler's offset is not measured, so the bandwidth the trim aims at still follows the clock.
The OpenROAD flow has not been run on the logic, so the 200 ps from clk4 to sel is not timed yet. The modulator-gain
fault stands as a `[[fault]]` on logic_failures in the sign-off configuration, and the count above comes from the
bench on a patched copy, not from that entry.
