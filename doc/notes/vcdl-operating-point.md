# vcdl: DC operating point of the switched loads

With MOS loads whose source and drain are tied together, the DC operating point of the line bench often failed at tt (gmin and source stepping both failed, singular internal nodes of the load devices), whichever way round the loads were connected. Loads built as inverters powered from the band nets converged only while enabled and produced NaN once their outputs floated.

The tied-terminal MOS loads are kept, since they track the devices over corners. The bench starts its transients flat (uic) and the line powers up within the first nanosecond. In a sweep of 30 operating points of the line at tt (an earlier sizing), 8 failed at the default tolerances and none with `.options rshunt=1e9`, or with abstol 1e-10 and vntol 1e-5. A larger deck that includes the line can use either for its operating point.
