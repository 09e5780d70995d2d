# Bias: vfast held on a 150 pF reservoir

vfast came from a 1 Mohm divider with 150 pF on it, so that a preset of the empty 5 pF loop capacitor pulled it only 3.2 % of the step. That capacitor was 150 of the design's 161 pF, about 15,000 µm² at 10 fF/µm² for a thin-oxide MOS capacitor, and through 221 kohm it took 165 to 240 µs to settle at power-up.

The divider now feeds a one-stage buffer whose mirrored pair currents drive vfast, with 0.8 pF on vfast for phase margin while the preset is open. A class-A output fast enough for the sequencer's 427 ns hold would need tens of µA, so two followers pull vfast towards the tap while the pair is far out of balance and turn off within about 20 mV of it. In the bias bench, which presets the loop capacitor through the pump's own switch, the preset from 0 V settles within 1 % in 93 ns at tt and 159 ns at ss. The bias now draws 7.4 µA more at tt and 8.5 µA more at ss.
