# PFD transfer excess

The first cut used RVT devices, hung the output pass gate and inverters directly on each cell's set node and took the reset from a NOR of the two set nodes. The transfer sweep of the PFD bench at tt (schematic) gave an up-minus-dn width of 40.97 ps at a 40 ps offset and 2.26 ps at 2 ps, about 1 ps more than the offset on either side.

The cell that set second was cleared while its set node and the inverter after it were still settling, so its pulse came out short by up to 1 ps. That is an odd nonlinearity which moves the lock point at the end codes, where one of the two errors the detector sees each cycle is only a few ps, and it would use the whole INL limit.

Each set node now drives a 1-fin flag inverter for the reset logic and one strong inverter for the outputs, the set stack has 6 fins, the detector uses LVT devices, and the reset NAND gives each flag one upper and one lower device. The same sweep now stays within 0.06 ps of the offset at tt, 0.07 ps at ss and 0.08 ps at ff. Delaying the reset also removed the error, but only with a minimum pulse of 40 ps or more.
