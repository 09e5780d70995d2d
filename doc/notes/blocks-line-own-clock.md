# Blocks bench: each clock's line table from its own runs

The blocks bench ran each of a band's levels at the fastest clock that passed it and kept that delay at the
slower clocks, so the 1.6 and 2.0 GHz tables and the gains read from them at lock rested on 2.4 GHz runs
wherever those passed. Each band now runs its levels from vhigh down at every clock. On the eight-stage line
at tt no delay moved by more than 0.3 ps against the runs at the faster clock, and no row moved (blocks
bench at tt, ss and ff, schematic).

Run in full at every clock, the line took about twice its CPU time (151 against 78 CPU-s at tt, 121 against
73 at ss), which the budget of CI could not carry with the pump-servo fault rerunning the bench. The second
of a run's strobe rises was within 0.13 ps of the third wherever the line passed its clock, so a level that
gave a steady delay at the next faster clock now runs 2.5 periods at the slower one and is read once, at the
second clock rise. That brought the line at tt to 87 CPU-s.

With the selector's and the divider's clock inputs on each copy's clock, every band's level next to vhigh at
ss found no operating point with KLU, with source stepping alone or gmin stepping first, at every clock. Sparse
with source stepping alone found it at once, as it had at ff before (doc/notes/vcdl-klu-operating-point.md).
Sparse with source stepping is now the second deck of every line run, and a level whose run fell back once
starts its later runs with it. The cause inside the solver was not traced.
