# Pump: band and trim decode left floating stack nodes

The first band and trim decode used NAND and NOR gates. With band 0 and trim 3, or band 3 and trim 0, two stack nodes sat between off devices, and an operating point of the pump alone failed at ff in a scratch deck, every node going to NaN.

The thermometer groups now switch from the inverted band and trim bits alone. Group A has two parallel switches, and group C passes through group B's switch, so no node lies between two off devices. Operating points at ff from a cold start still fail about once in one or two hundred, and which one fails changes with any edit of the netlist or options. The pump bench therefore starts nbias and the servo near their operating point and puts 10 Gohm on every node, which ran 160 operating points a corner without a failure, and lifts that shunt only for the runs that count picoamperes or attocoulombs on vctl.
