# Loop bench: the line sweep's copies without the selector's clock input

The loop bench's line sweep became one run a point, each a copy of line and buffer from `blocks::line_deck`,
in place of one deck with the bias, the line, the buffer and the selector that ran every point in turn. Its
first version read band 3 at tt 0.08 to 0.49 ps shorter than the deck before it between 0.35 and 0.50 V, the
larger shift at the fast end. The copy's clock drove the line alone, while in the loop and in the deck before
it the same net also drives the selector's clock input (3 fins), so the copy's clock carried a lighter load.

Each copy's clock then also took the selector's clock input, the devices it drives and those they drive, as
`blocks::input_load` gives them. The point at 0.50 V then read 406.94 ps as before, and every point of band 3
that passes the clock at tt came within 0.003 ps of the deck before (loop bench at tt, schematic). The bias
held by a source at its operating point moved no delay that the sweep reads. `blocks::line_deck` now gives
every copy's clock the selector's and the divider's clock inputs, as `circuits/dll.sp` joins them to clk, so
the blocks bench's line runs carry the same load.
