# vcdl: band overlap at ff

With band bit 0 loaded by 1 fin of 100 nm a side and the fixed reference at half current, the line bench at tt gave 227 ps between band 0 at 0.25 V and band 1 at 0.5 V, but at ff only 125 ps (band 0 at 0.25 V 370 ps, band 1 at 0.5 V 245 ps), short of the 150 ps every corner needs. The bit 0 step was large against the narrow ff range of band 0.

Bit 0 now loads 1 fin of 60 nm a side, and the fixed reference gives 0.4 of its current, which widens every band. On the line bench the overlaps are 329, 375 and 653 ps at tt and 212, 222 and 456 ps at ff, with vctl at 0.25 and 0.5 V.
