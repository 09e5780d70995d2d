# Selector TD short of its target

Six inverter stages of 60 nm and two fins gave TD = 72.9 ps at the mux inputs in the selector bench at tt, against about 80 ps. A stage of that size takes about 12 ps, and the line needs an even count of stages, so eight would overshoot. The last stage is now 100 nm long, which gives 80.7 ps at tt, 114.3 ps at ss and 58.7 ps at ff in the same bench.
