# Bias: buffer offset from its mirrors

The first buffer had a 32-fin input pair and plain 8-fin mirrors. Its mirror devices run in weak inversion like the pair, so each one's threshold offset reached the input almost one to one. Over the 20 seeds of the offset bench at tt, vfast sat 6.0 mV below its tap on average with 9.2 mV sigma, 33.6 mV at the mean plus 3 sigma, more than the 20 mV between vfast and vhigh_in.

The pair now has 64 fins and every mirror device has about 70 mV across a source resistor. The same seeds give 1.8 mV of mean offset and 3.5 mV sigma at tt, and 12.3 to 12.9 mV at the mean plus 3 sigma at tt, ss and ff and at both ends of the temperature range.
