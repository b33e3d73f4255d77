# Changes to the plan

The plan of the library is the architecture note that the project started from. This note records where the project departs from it or adds to it, and why. The first group came from drawing the first three cells and running them through the kit's DRC deck. The second group turns the cases of the second review of the plan into rules for parts that are not built yet. Each change went to the same kind of review as the plan, and the findings are in the design review table (`doc/design_review.rst`).

## Template

- **Edge straps are 0.25 um wide.** Each strap is Metal1 from the side edge inwards, with its guard-stripe contact at 0.09 (half of Cnt.b) from the edge, so that the contacts of two abutted cells keep Cnt.b (0.18). This puts the strap 0.01 past the half-site padding. Two abutted straps merge into 0.50 um of Metal1, which is wide metal for M1.e, so every signal wire keeps 0.22 (M1.e) from a strap, that is at least 0.47 from a side edge.
- **Rail tie contacts lie on one grid in every cell.** Their centres are at 0.24 + 0.48 k from the cell origin, in row cells, fillers and taps alike. Rows that share a rail overlap their tie contacts, and two contacts that overlap with an offset merge into a contact bar, which breaks the CntB rules.
- **rhd_tap is two sites wide and the same from both sides.** It is a filler whose Metal1 runs over the full width from each rail to its stripe, on top of a vertical P+ strip (VSS tie to P+ stripe) and a vertical N+ strip (N+ stripe to VDD tie). The strips are 0.30 wide (RH.GR.a), centred, and contacted along their length between the rail tie contacts. Its NWell reaches 0.24 (NW.e) and its pSD 0.03 (pSD.c1) past both side edges, because at a row end its stripes and ties stop at an edge with no neighbour. A one-site tap cannot hold a 0.30 strip with 0.105 of Activ space to each edge. Being symmetric, the tap closes the rings in either flip at either row end.
- **Row cells take NW.c from their neighbours at the side edges.** A PMOS finger may start 0.23 from the side edge, where the cell's own NWell gives less than NW.c (0.31). In any row the NWell runs on through the neighbour, tap or filler, and signoff's drc places each row cell between two taps.

## Parts not built yet

These rules come from the second review of the plan. Each part takes them when it is built, and each case stays on the open list (`signoff/pending`) until then.

- **Critical charge covers the clock and input nodes.** The qcrit bench also injects into every internal clock node (the inverted clock made inside a cell, and any buffered clock) and into the output of every input inverter, in both clock phases, with D held at the opposite of the stored value. Those results count in CELL_qcrit_min_fc. `hardening.toml` lists such nodes apart from the storage nodes, with the clock phase in which each is struck.
- **The ratio bench checks the whole output waveform.** Besides the mid-cycle samples, every expected output period must hold exactly one rise and one fall of Q through 50% of VDD, and Q must not move more than 20% of VDD from a level that it holds. Each breach counts as one error in the ratio figure. The ratio script has a test with a short false pulse that mid-cycle sampling misses.
- **The dividers state a longest clock edge.** At every corner, a bench finds the longest CLK rise and fall time that keep the right ratio in every mode (CELL_clk_slew_max_ps). Liberty gives it as `max_transition` on CLK, and the slew tables of CLK stay within it.
- **The prescaler's lock time covers a change of MC.** The ratio bench also steps MC both ways in every divider state, at offsets across the whole clock cycle, and the worst count goes into CELL_lock_periods. The MC setup and hold window that gives a clean change is found by the same sweep and stated in Liberty as setup and hold of MC to CLK.
- **The divider models start in a defined state.** The Verilog written for a cell without reset has a parameter that sets the initial state, with the default from the cell's `start` declaration to signoff. A test simulates the shipped model from each state with no forced internal signal and checks the divide ratio.
