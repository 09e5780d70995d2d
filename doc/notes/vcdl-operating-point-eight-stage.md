# vcdl: starting points of the eight-stage line

ngspice often finds no operating point for decks that hold the eight-stage line. Gmin and source stepping both
fail, the transient's own starting step then stops with "Transient op failed, timestep too small", and the node
it names is on the bench clock's input (its pad or its buffer's middle node), not in the line. In the final
blocks bench runs four line runs at tt (`line_b0_4_24`, `line_b1_4_24`, `line_b2_4_24`, `line_b1_4_20`) and
`line_fill_b3_24_7` at ss found no point with source stepping and ran through as their fallback decks with gmin
stepping first. The duty run at tt, 1.6 GHz, code 0 (`corner16_code0`) has no fallback and stopped, so that
duty figure is not made at tt. `benches/vcdl.sp` at ss found no point for the first run after each reset with
KLU and source stepping alone, and ran through with the default stepping.

A first inverter with an 8 or 10-fin pmos failed this way in the mismatch bench's strobe search at ff
(`vcdl-input-inverter.md`), and a 12-fin pmos fixed that deck. The cause of the remaining failures was not
traced. They are not tied to the helpers, since the ff deck failed as well with the helpers taken out. A bench
that holds the line needs a fallback with the other stepping for every run, and the loop bench's decks have not
been run on this line.
