# Time step of the loop runs

The loop decks run trap integration with a largest step of 2.5 ps. We chose it by running the first 20 ns after
the standby exit of the phase-step run at 1, 2.5 and 5 ps (`make timestep`) and comparing every strobe edge with
the run at 1 ps.

| Largest step | Result at tt |
|---|---|
| 1 ps | reference, 48 strobe edges |
| 2.5 ps | 48 edges, mean difference 0.010 ps, largest 0.172 ps |
| 5 ps | stopped at 1.64 ns with a time step too small |

The run was made at tt with the transistor bias, divider, selector, PFD, line and buffer and the pump's stand-in,
before the transistor pump was joined, so it should be repeated with the whole loop and at ss and ff. The loop's
figures are means over many edges, and 0.01 ps is far below every limit they are held to. 5 ps cannot serve at any
accuracy, since the kit's inverters alone stop ngspice at that step.

Every loop deck also sets `rshunt=1e9`, a 1 Gohm leak from every node to ground. Without a leak ngspice finds no
operating point for the divider's and the PFD's dynamic nodes at −40 °C, the stand-in loop stopped with a time
step too small, and with 10 Gohm one point of the line sweep (the line's switched MOS loads) still found no
operating point at tt. The leak draws about 0.3 nA from vctl, which the pump replaces in a shift of about 0.03 ps.
