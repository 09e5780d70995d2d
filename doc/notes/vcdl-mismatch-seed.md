# vcdl: every mismatch seed gave the same draw

The first duty run over seeds of the line placed `.option seed=N` after the corner header, which already
carries `.option seed=1`. Twelve seeds at ss, 1.6 GHz then gave the same duty to ten digits. On a two-device
deck, a second `.option seed` line changed nothing, and the draw followed whichever seed line came first.

The mismatch driver of the restoring line's attempt (see `vcdl-duty-restoring-attempt.md`) dropped the
header's seed line and put its own at the top of each deck, and the same twelve seeds then gave twelve
different duties. `scripts/mismatch.tcl` says the same for every deck that draws offsets.
