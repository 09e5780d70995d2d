# Line runs at ff with KLU

In the blocks bench at ff, the run of band 1 at the upper acceptance threshold at 2.4 GHz found no operating
point with KLU, with source stepping alone and with gmin stepping first, and stopped the bench (trouble at the
bench clock's pad). The same deck with Sparse found it at once, in the same time (2.9 s), and so did a deck
that set the line's nodes to their logic levels with `.nodeset`. Line runs now fall back to Sparse after both
KLU decks. The cause inside the solver was not traced.
