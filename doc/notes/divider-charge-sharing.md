# Divider output lost charge to its pull-down stack

In the first cut the output pull-down of each flop had the device gated by the evaluate node next to the output and the clk device next to ground. In a waveform run of the divider at ss, 2.4 GHz (schematic), first_out fell from 0.665 V to 0.43 V during the clk low half whenever it held a high level. When clk fell, the evaluate node precharged and turned its device on, so the output shared its charge with the discharged node between the two devices.

The clk device now sits next to the output. While clk is low it is off, so the middle node never reaches the output, and the same run holds first_out at the rail.
