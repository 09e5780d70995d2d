# Pump: comparators tripped several millivolts early

The first comparators had 2-fin second stages against a 1-fin current leg, so the second stage tripped away from the first stage's balance point. At ss the above comparator tripped 8.8 mV and the below comparator 6.7 mV below their thresholds (pump bench, ss).

Each second stage now has 64 fins, twice the load's current at the load's current density, and the bench prints every trip point within 0.3 mV of its threshold at tt, ss and ff.
