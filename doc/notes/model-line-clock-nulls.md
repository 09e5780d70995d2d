# model: a null of the next clock's sweep removed points at a clock of the table

The blocks bench at tt and ss on the second line gave no relock figure. The model stopped with "band 2 cannot
start 20.0 ps from code 56" (tt) and "from code 53" (ss), though the bench's own 1.6 GHz sweep of band 2 passed
every level down to vlow (936.6 ps at tt).

The model reads the line at a clock by mixing the two sweeps around it, with a weight that is 0 or 1 at a
clock of the table. It multiplied both sweeps by their weights and added them, so a null of the other sweep,
times a weight of 0, still gave a null. At 1.6 GHz band 2 kept only the levels that also passed 2.0 GHz, and its
last point (715.5 ps at tt) lay short of code 56's target plus the 20 ps start error.

At a clock of the table the model now takes that clock's sweep alone, and between two clocks a null of either
sweep is still a null. The model's tests hold both cases.
