# Flow

The logic (`rtl/`, top `ratstrobe_logic`) goes through the stock OpenROAD flow in `$FLOW_HOME` for asap7.
`flow/flow.tcl` empties a build folder, runs the flow's `make finish` on `flow/config.mk` and
`flow/ratstrobe_logic.sdc`, runs `flow/power.tcl` on the routed result through the flow's `make run`, and prints
the figures that it reads from the flow's own reports. `flow/corners.tcl` is the flow's hook after its final
report, and writes the worst slack at each corner on the routed and extracted design. signoff runs the script as
the command bench `flow`, and `make flow` runs it the same way. It builds in `$SIGNOFF_DIR/orfs` under signoff
and in `build/flow` otherwise, with two threads.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `CORNER` | WC | synthesis maps at the slow corner |
| `CORNERS` | slow fast, the kit's WC and BC Liberty | every repair and report sees both corners |
| `ASAP7_USE_VT` | LVT | the clk4 outputs miss their 200 ps with RVT cells (`doc/notes/flow-clk4-outputs.md`) |
| `DONT_BUFFER_PORTS` | 1 | one stage less on the clk4 outputs |
| `CTS_ARGS` | BUFx24 root, BUFx12f leaves, both LVT | a short tree from the clk4 pin |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.50 | room for the router, which was slower at 25 % and 0.35 and no faster at 50 % and 0.65 (Time, below) |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 site | neighbouring cells' pins stay apart, which cuts the pin access search to under half |
| `HOLD_SLACK_MARGIN` | 20 ps | hold is repaired with a margin at both corners |
| `DETAILED_ROUTE_ARGS` | the flow's own defaults and `-no_pin_access` | the detailed router takes the access points that the global routing step found and kept in the database, with the same first pass |

The kit's fast RVT Liberty is a later issue than its slow one, and gives the XOR, XNOR and half-adder cells a
non-unate arc from each input that the slow Liberty lacks, so OpenSTA warns (STA-1111) that it cannot pair those
arcs between the corners. The LVT Liberty of both corners has the same arcs, and the flow's logs hold no such
warning.

## Constraints

Times are in ps and loads in fF, as the platform's Liberty has them.

| Constraint | Value | Reason |
|---|---|---|
| clk4 | 1666.6667 ps | 600 MHz, from a 2.4 GHz clock |
| pclk | 5000 ps | 200 MHz, the fastest APB clock |
| Derate | 0.95 early, 1.05 late | on cells and nets at both corners |
| clk4 outputs to the analog side | at most 200 ps after the clk4 pin's edge, at least 0 | the analog side takes them on edges of clk, and sel must reach the select flop before the first fall of clkd after the clk4 edge (architecture, Budgets, Timing window) |
| APB inputs and outputs | 30 % of pclk, at least 0 | the APB controller's share of the cycle |
| Output load | 2 fF | one gate and its wire |
| Synchroniser first stages | at most 833 ps, no hold check | from pclk, clk4, above, below and early |
| Held data into clk4 | at most 833 ps, no hold check | taken after the update toggle has passed its synchroniser |
| reset_n | at most 833 ps, no hold check | asserted at once, released through the reset synchronisers |
| lor to pump_enable and pfd_reset | at most 200 ps after the output delay, no hold check | lor gates the pump and the PFD while clk4 may be stopped |

The bounds on the synchronised crossings are half a clk4 period, with the clock's latency left out. The lor path is the one bound
outside the synchronised crossings, since lor acts on the analog side asynchronously by design (architecture,
Logic, lor_watchdog). A max delay to a port counts the port's output delay, so that bound is the output delay plus
200 ps.

## Figures

| Figure | Read from |
|---|---|
| `clock4_period_ns` | the clk4 period in `6_final.sdc`, the SDC that the flow writes after routing |
| `derate_pct` | the least early and late derate in `6_final.sdc` |
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | `6_corners.rpt`, from the flow's hook after its final report, on the OpenRCX parasitics of the routed layout |
| `route_violations` | the detailed router's last count of violations in `5_2_route.log` |
| `power_mw` | the total of `report_power` in `6_power.rpt` |

A report that is missing, lacks its line or has a line that cannot be read stops the bench with a message that
names it. A slack beyond 10⁶ ps means that no path was constrained and also stops it. `tests/flow_test.tcl` checks
the reading of each report with a known answer, unequal derates in both orders, and missing and garbled reports.

## Power

`flow/power.tcl` reads the kit's typical LVT Liberty, the final database and the flow's extracted parasitics,
with clk4 at 2000 ps (a 2 GHz clock) and pclk at 5000 ps, both propagated. The activity is set with
`set_power_activity` as below, and every other register and input holds.

| Net | Activity a clk4 cycle | Reason |
|---|---|---|
| sel, error_1[11], error_2[11] | 0.5 | at code 32 the modulator repeats sel 1 0 0 1, and only bit 11 of each error register moves with it |
| early | 0.5 | the sampler sits at the strobe's mean place at code 32, so it is taken as random |
| the watchdog's request, its two synchronisers | 1/7.5 | the request goes round once every three pclk cycles |
| the watchdog's miss count, bits 0 and 1 | 2/7.5 | the count runs 0 1 2 in that round |
| APB inputs, above, below | 0 | the APB is idle and the comparators are quiet in lock |

`tests/rtl/sigma_delta_activity_test.sv` counts the toggles of every modulator bit at code 32 over 400 cycles in
Icarus and checks the first row. The watchdog's rate is read from `rtl/lor_watchdog.sv` at these clocks and is
not simulated. The script stops if a named register is missing from the netlist.

## Results

The figures come from one run of `signoff sim signoff/ratstrobe.toml flow --out build/flowcost` at tt, on the flow
as it is committed here, with other work on the machine. They are from the routed layout with OpenRCX parasitics,
the power with typical Liberty.

| Figure | Value | Limit |
|---|---|---|
| clock4_period_ns | 1.66667 | at most 1.6667 |
| derate_pct | 5 | at least 5 |
| setup_slack_slow_ns | 0.0390 | at least 0 |
| hold_slack_slow_ns | 0.0413 | at least 0 |
| setup_slack_fast_ns | 0.1145 | at least 0 |
| hold_slack_fast_ns | 0.0209 | at least 0 |
| route_violations | 0 | at most 0 |
| power_mw | 0.2432 | at most 2.5 |

With the loop bench's 0.2314 mW for the analog blocks, the total is about 0.47 mW against the goal's 2.5 mW.

The worst setup path at the slow corner in the flow's final report is the clk4 output pfd_reset, which arrives
161.0 ps after the clk4 pin's edge, 68.3 ps of it in the clock tree. The same report gives 245 sequential cells and
223 µm² of cells at 40 % of the core. The same command on the flow before the cell padding and the router's
`-no_pin_access` printed setup slack of 0.0349 and 0.1147 ns, hold slack of 0.0384 and 0.0194 ns at slow and fast,
no violations and 0.2494 mW.

## Time

The run above took 161 s of wall time and 237 s of CPU time (224 s user, 13 s system, as the bench prints them
from `/usr/bin/time`). A second run of the same command a few minutes later printed the same figures and took
200 s and 286 CPU-s. In the first run the detailed router took 140 CPU-s of it in three passes that left 296, 4 and 0
violations, and the global routing step 17 CPU-s. The same command on the flow before these two settings took
284 s and 436 s, 274 CPU-s in the detailed router. The machine's load differed between these runs, and on this
machine the CPU time of the same work moves by up to a factor of two with the load. Two runs of the flow's own
`make finish` with one thread each, started together, give the fairer comparison. The flow before the two
settings took 365 CPU-s and 415 s, the flow as committed 297 CPU-s and 341 s. Pin access took 38 and 27 CPU-s
in the global routing step and the detailed router before, and 16 CPU-s once after.

Each setting below was tried alone on the flow before these two settings, by the flow's `make` with the setting
given on its command line and one thread, on the shared machine. The tries of one thread, `MAX_ROUTING_LAYER` and
`-no_pin_access` reran only the routing steps on the placed design of the earlier run. The detailed router's
passes are given as the violations each left.

| Try | Passes | CPU-s | Finding |
|---|---|---|---|
| one thread for the detailed router | 221, 5, 0 | 285 in the router | no less than with two threads (274) |
| `CORE_UTILIZATION` 25 %, `PLACE_DENSITY` 0.35 | 269 after the first | 152 in the first pass | more violations and a slower first pass, stopped there |
| `CORE_UTILIZATION` 50 %, `PLACE_DENSITY` 0.65 | 286, 8, 0 | 351 in all, 179 in the router | no saving |
| `MAX_ROUTING_LAYER` M5 | 221, 5, 0 | 185 in the router | the same routes, no saving |
| M1 to M2 grid vias at 0.54 µm | 221 after the first | 86 in the first pass | no faster, stopped there |
| `-no_pin_access` for the detailed router | 221 after the first | | the first pass the same as with the search, in violations, wire length and vias |
| cell padding of one site | 296 after the first | 9 for pin access | pin access at about a third of the 23 to 36 CPU-s without, stopped in the second pass |

With both settings the flow took 313 CPU-s in one run and 297 CPU-s in another. Adding 50 % and 0.65 to them
gave four passes and 298 CPU-s, and a global routing adjustment of 0.6 on M2 gave 254, 4 and 0 violations and
281 CPU-s, neither clearly below the two settings alone, so neither is kept. The detailed router's first two
passes each route the whole block, since the second reroutes every region in which the first left a violation,
and the first leaves a few hundred. The two are about half of the CPU time. None of the settings tried lets the
first pass finish clean.

The bench's limit stays at 15 minutes, more than twice its wall time in either run above.

## Planted fault

`tests/faults/flow_period.patch` sets clk4 to 2000 ps in the SDC. signoff applies it to a copy of the project and
reruns the flow bench, whose `clock4_period_ns` must then fail flow_period. Applied with `patch -p1` to a copy of
the project as committed here, the same `signoff sim` run printed `clock4_period_ns` = 2 and flow_period missed,
with every other row met. That run took 199 s of wall time and 283 s of CPU time.

## What is not covered

The slack is the flow's own, at the kit's WC (0.63 V, 100 °C) and BC (0.77 V, 25 °C) Liberty, which are not the
specification's ss and ff corners. signoff does not time the logic itself, since the configuration is of kind
`models`. The flow's `make lvs` is not run, and no DRC is run on the GDS beyond the detailed router's own checks.
The 200 ps output window is applied to every clk4 output to the analog side, though only sel's is given in the
architecture.
