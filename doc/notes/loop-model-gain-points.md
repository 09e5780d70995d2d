# Loop bench: the model's gain at the eight-stage line's lock point

With the eight-stage line the loop bench's model decay came out 22.7 % off the all-transistor pair at tt
(band 3, trim 6) and 40.5 % off at ff (band 3, trim 0), against 20 % for `model_agreement`. The line's gain
bends steeply between the sweep's points 50 mV apart, and the model reads it as the straight line between
them. The same straight line set the pair's presets, so at ff the pair started 8.5 ps late and 22.3 ps early
rather than 20 ps either way.

The bench now sweeps two more points 15 mV either side of the lock point and reads the lock point, the gain and
the presets again with them. The model's error became 4.45, 0.62 and 5.85 % at tt, ss and ff, and the pair
started within 1.7 ps of 20 ps either way. The blocks bench's tables keep their points 50 mV apart, so the
bandwidth rows still read the straight lines (listed in `signoff/pending` as `review-model-smooth-gain`).
