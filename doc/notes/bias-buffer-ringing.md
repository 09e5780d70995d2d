# Bias: buffer ringing with the preset open

The source resistors in the mirrors leave about 190 kohm on each mirror node, which brought the mirror poles down towards the buffer's crossing while the preset is open and vfast carries only its own capacitor. In the bias bench at ff, a 0.5 µA load step on vfast with the preset open overshot its final deviation by 8.7 % with 0.5 pF on vfast. With 0.8 pF it overshot by 0.85 %, but the preset from 0 V then took 192 ns at ss, so the output was raised from 8 to 12 times the pair current, and the overshoot at ff came back to 8.9 %. With the preset closed the loop capacitor holds the crossing low and no run overshot.

The mirror devices are now 60 nm long instead of 100 nm, which cuts the gate capacitance on the mirror nodes, and the output is 10 times the pair current with 0.8 pF on vfast. The step overshoots by 1.1 % at ff and not at all at tt and ss, and the preset from 0 V settles in 159 ns at ss.
