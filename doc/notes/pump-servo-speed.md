# Pump: balance servo faster than intended

The first servo, with 1 pF on the dump, a 0.5 uA amplifier tail and 80 kohm with 3 pF, brought the dump back after a 25 mV step of vctl with a time constant of about 6 ns at tt, band 0 trim 3, some 12 cycles of a 2 GHz clock (scratch step deck, tt). Its proportional path also passed the dump's wander with the modulator's pattern straight to the source.

The dump now has 2 pF, the tail 0.3 uA, and the network 70 kohm with 3 pF plus 150 fF on pgate. Loop gain runs with the loop broken at the amplifier's dump input give crossings of 1.1 to 10 MHz and 69 to 81 degrees of margin over tt, ss and ff, band 0 trim 3 and band 3 trim 0, vctl 0.25 and 0.5 V. In the pump bench a 25 mV step settles to 10 % in 53 to 435 ns and to 1 % in 330 to 730 ns, with 9 to 13 % overshoot.
