# vcdl: strobe duty where the loop locks each seed

The mismatch bench's strobe part brings each seed of the line and buffer to the point's delay, as the loop
would, before it reads the duty. With the first line it gave `duty_mismatch_pct` of 57.3, 52.8 and 50.2 points
at tt, ss and ff (schematic, runs `build/final_tt`, `build/final_ss` and `build/final_ff` of the mismatch
bench), against 5.

Two things make it fail beyond the spread of the duty at one vctl.

- At 1.6 GHz, code 63, most seeds cannot be brought to T + TD in band 0, the band that serves the line without
  offsets. Some rise early even at the band's slow end, and in others the pulses die on the way as vctl comes
  near the target. At tt, 8 of the 20 seeds had the target beyond the band and 10 did not come within 10 ps of
  it in three runs.
- A seed's duty moves with its lock point several times faster than the line's without offsets. At tt,
  2.4 GHz, code 0, seed 2 moved 0.12 points a ps against 0.019 without offsets.

Cause: the pulse-width error that each starved stage passes on grows along the line, most where each stage's
ramp is close to half a period, and a seed's own offsets set how close it is. The fix is the line's redesign
(restoring stages, more fins on the starve and fixed devices, a duty corrector), described in the note on the
first restoring attempt. The bench needs no change for it beyond the line's and buffer's instance lines and,
for a slow corrector, `duty_pulses`.
