# vcdl: tied-terminal MOS loads at ff

The nmos-starved line first took its base and band loads from MOS capacitors with source and drain tied,
as the first line did. At ff the transients stopped with "Timestep too small" at 3.6 to 6.4 ns and one
operating point failed, with ngspice pointing at the internal nodes of the load devices. A smaller step
and the gear method did not help.

The base load is now a capacitor of 1.9 fF × cscale and each band load a capacitor (1 and 2.2 fF ×
cscale) switched to vss by a 2-fin nmos from its band bit. Every operating point converged after
that. Of the development runs at ff one (band 2 at vlow, 1.6 GHz) still stopped once at 2 ps and ran
through when repeated, and none of the 72 runs of the line bench or the 80 seed runs stopped early.
