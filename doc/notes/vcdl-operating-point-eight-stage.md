# vcdl: starting points of the eight-stage line

ngspice often finds no operating point for decks that hold the eight-stage line with one of its stepping
methods, and the transient's own starting step then stops with "Transient op failed, timestep too small", and the node
it names is on the bench clock's input (its pad or its buffer's middle node), not in the line. In the final
blocks bench run at tt, ten line runs, every one at the lower inner threshold (0.286 V, `line_b0_4_24` to
`line_b3_4_16`), found no point with source stepping and ran through as their fallback decks with gmin
stepping first. The duty run at tt, 1.6 GHz, code 0 (`corner16_code0`) has no fallback and
stopped, so that duty figure is not made at tt. The final runs at ss and ff had no line run fall back.
`benches/vcdl.sp` found no point for the first run after each reset at ss with KLU and source stepping alone
(on the draft with an lvt fixed share), and ran through with the default stepping, which it now uses.

A first inverter with an 8 or 10-fin pmos failed this way in the mismatch bench's strobe search at ff
(`vcdl-input-inverter.md`), and a 12-fin pmos fixed that deck. The cause of the remaining failures was not
traced. They are not tied to the helpers, since the ff deck failed as well with the helpers taken out. A bench
that holds the line needs a fallback with the other stepping for every run, and the loop bench's decks have not
been run on this line.
