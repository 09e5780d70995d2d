# sigma_delta: error states sized for 1568 LSB

The first sizing stored the two error states in 12 bits and saturated them at ±1568 LSB, with one LSB being 1/64 of a code (4096 LSB a TD), as the Logic section of the architecture gives it. The RTL test in Icarus (codes 63 down to 0, 1 up to 63 and back) then failed 524 of its 768 checks. Overflow was set at every code from 1 to 63, code 1 gave no ones at all in 8192 cycles, and code 16 gave a mean of 0.2609 against 0.25.

The bound cannot hold for a single-bit modulator with a noise transfer of (1 - z^-1)^2. The quantization error is the double sum of sel minus the input, and at code 1 a single one every 64 cycles makes that double sum swing by about eight TD from peak to peak. Run to its periodic orbit from a cleared state, the exact recursion peaks at 100352 LSB (24.5 TD) at codes 1 and 63, which is 1568 code steps, so the figure of 1568 is in code steps rather than in 1/64 of a code. The lowest peak of any nonzero code is 2048 LSB (codes 16, 24, 32, 40 and 48), so no nonzero code stays inside 1568 LSB.

The states are now 18 bits and saturate at ±100352 LSB, which no legal code sequence reaches, and the same test passes all 768 checks.
