# Bias: vfast floating while disabled

With the buffer's tail off, vfast had no driver at all while enable was low. The operating point of the bias bench put it at 0.459 V before enable, so the settling of vfast after enable could not be seen, and a real part would start from wherever leakage had left it.

A 1-fin NMOS now holds vfast at vss while disabled, and the bench shows vfast settling from 0 V after enable.
