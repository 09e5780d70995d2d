# clk4 outputs late at the slow corner

The first runs of the flow missed the 200 ps that the SDC gives every clk4 output to the analog side, counted
from the clk4 pin.

| Development run of the flow | Worst setup slack, slow corner |
|---|---|
| RVT cells, the flow's default clock tree, buffered ports, 45 % utilisation | −96.6 ps at pfd_reset, after routing |
| The same with a BUFx24 root and BUFx12f leaves | −51.4 ps after the clock tree |
| The same with RVT and LVT cells at 35 % utilisation | −7.2 ps at trim[1] after the clock tree |
| The same with LVT tree buffers and unbuffered ports | +12.0 ps after routing |
| The same with LVT cells alone (the flow as it stands) | +35.4 ps after routing |

**Cause.** In the first run the clock tree took 140 ps from the clk4 pin to the flops, the RVT flop with its
asynchronous reset 98 ps to its output, and the gate and port buffer after it about 60 ps. The tree's root was a
BUFx4 driving 16 leaf buffers with a 103 ps slew.

**Fix.** A BUFx24 root and BUFx12f leaves cut the tree to 93 ps, and to 72 ps as LVT cells. LVT flops take
69 ps from clock to output, and ports without the flow's buffers save one stage. The flow uses LVT cells alone,
which also loads half the Liberty at every step and keeps the fast corner's arcs whole (`doc/flow.md`).
