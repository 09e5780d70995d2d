# Early sampler threshold away from TD/2

With the sampler clocked from the middle of the TD line, early fell when strobe crossed clk + 19 ps in the selector bench at tt, against TD/2 of about 37 ps. The strobe reaches the sampler through a copy of the first line stage, and the sampler needs about 10 ps to decide, so both moved the threshold early. Clocking from the fifth stage put it at 45 ps, and from the fourth stage through a 20 nm inverter at 37 ps. The sampler is now clocked from the fourth stage through a 40 nm inverter, and early falls at 39 ps (tt), 57 ps (ss) and 29 ps (ff), against half of TD at ref of 40.6, 57.6 and 29.5 ps, with the bench's 2 ps resolution.
