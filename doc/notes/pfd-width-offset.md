# PFD width offset under mismatch

With 2-fin devices pulling the arm node down and the set node up at each clear, twenty fixed seeds of threshold mismatch (delvtrand on every device, sigma 15 mV over the square root of the fin count) on the zero-offset case of the PFD bench at tt (schematic) spread the up width minus the dn width by 0.53 ps at one sigma. That is about 1.6 ps at three sigma, against the 2 ps that the static phase error budget gives the detector.

One-device-at-a-time sensitivities showed those two devices in each cell gave 0.28 and 0.20 ps per sigma, since they drove 12 fins of gate slowly after the common clear. They are now 8 and 6 fins, with a 4-fin clear driver. The same seeds give 0.31 ps at tt and 0.42 ps at ss at one sigma (0.92 and 1.26 ps at |mean| + 3 sigma), and the minimum pulse at tt went from 31 to 23 ps.
