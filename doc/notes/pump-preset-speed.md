# Pump: preset switch too slow

The first preset gate, 32 PMOS and 16 NMOS fins, took 12 ns at tt and 20 ns at ss to bring 5 pF from 0.25 V to within 1 % of vfast (scratch preset deck). With 128 and 64 fins the pump bench prints 3.1 ns at tt, 5.0 ns at ss and 1.8 ns at ff, and the standby leakage of vctl stays under 0.6 nA at ss.
