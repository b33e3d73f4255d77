# Changes to the plan

The plan of the library is the architecture note that the project started from. This note records where the project departs from it or adds to it, and why. The template changes came from drawing the first three cells and running them through the kit's DRC deck, and the cell-wiring changes from drawing the first flip-flop. The last group turns the cases of the second review of the plan into rules for parts that are not built yet. Each change went to the same kind of review as the plan, and the findings are in the design review table (`doc/design_review.rst`).

## Template

- **Edge straps are 0.16 um wide and stand apart.** Each edge strap is Metal1 exactly over its guard-stripe contact column, 0.09 to 0.25 from the side edge (0.09 is half of Cnt.b, so the contacts of two abutted cells keep Cnt.b), from the rail to M1.c1 past the stripe contact. Two abutted straps stand 0.18 apart (M1.b) and never merge, so neither is wide metal for M1.e. Signal Metal1 keeps M1.b from a strap and from supply Metal1 joined to it, and M1.e (0.22) where the signal wire itself is wider than 0.30 over a run of more than 1.0. A source contact column may join its strap, and it then reaches its rail through the strap, so the joined Metal1 is wider than 0.30 only over the contacts, for less than 1.0. The first straps ran from the side edge to 0.25 and merged with their neighbours' into 0.50 of wide metal, so every signal wire kept 0.22 from them. That left 0.50 between the straps of rhd_inv_1 for two pins and no room for a Via1 pad on A, and OpenROAD's detailed router found no access point for it.
- **Activ starts 0.18 from a side edge where a tap can stand beside it.** The tap's pSD reaches its edge over the whole NMOS height, so NMOS Activ keeps pSD.d (0.18) from the edge, and PMOS Activ keeps pSD.c (0.18) inside the cell's own pSD, which the tap does not continue. Half of Act.b (0.105) is not enough there.
- **A one-site cell has one stripe contact.** A single contact on each stripe sits at the centre, with one Metal1 column 0.16 wide over it from each rail, because two contacts 0.09 from each edge would overlap. A neighbour's strap stands 0.25 from it.
- **The PMOS implant runs from edge to edge.** pSD covers the PMOS zone over the full cell width, from pSD.i below the PMOS zone to pSD.d1 short of the N+ rail tie, so that abutted cells never leave a pSD gap narrower than pSD.b.
- **Rail tie contacts lie on one grid in every cell.** Their centres are at 0.24 + 0.48 k from the cell origin, in row cells, fillers and taps alike. Rows that share a rail overlap their tie contacts, and two contacts that overlap with an offset merge into a contact bar, which breaks the CntB rules.
- **rhd_tap is two sites wide and the same from both sides.** It is a filler with one Metal1 column 0.16 wide up its centre from each rail to its stripe, on top of a vertical P+ strip (VSS tie to P+ stripe) and a vertical N+ strip (N+ stripe to VDD tie). The strips are 0.30 wide (RH.GR.a), centred, and contacted along their length between the rail tie contacts. Its NWell reaches 0.24 (NW.e) past both side edges, and its pSD 0.03 (pSD.c1) past them beside the P+ tie and the P+ stripe only, because at a row end its stripes and ties stop at an edge with no neighbour. Limiting the pSD overhang keeps it pSD.d from a neighbour's NMOS Activ. A one-site tap cannot hold a 0.30 strip with 0.105 of Activ space to each edge. Being symmetric, the tap closes the rings in either flip at either row end.
- **Row cells take NW.c from their neighbours at the side edges.** A PMOS finger may start 0.18 from the side edge, where the cell's own NWell gives less than NW.c (0.31). In any row the NWell runs on through the neighbour, tap or filler, and signoff's drc places each row cell between two taps.

## Cell wiring

- **Cells may use Metal2 inside.** A flip-flop joins its NMOS and PMOS rows across the guard band with vertical Metal1 wires, one a column, and cannot also run its long horizontal joins (the two clock phases, the latch nodes) on Metal1. These joins run on horizontal Metal2 tracks with Via1 down to the Metal1 columns, and the LEF gives all cell Metal2 as obstruction. Pins stay on Metal1.
- **Pins are reached above the cell Metal2.** Cell Metal2 lies between y = 0.43 um, clear of the power grid's via stacks on the VSS rail, and y = 3.73 um, and every pin's Metal1 reaches up to y = 4.60 um. Each pin can then take a Via1 at y = 4.20 um, on the 0.42 um grid, whose Metal2 pad keeps Mn.b to all cell Metal2, and a Via2 to Metal3 on the same spot. Pins stand at least 0.80 um apart, so two such vias never face each other on neighbouring columns.
- **Columns stand 0.40 um apart in a flip-flop.** Contact centre to gate centre is 0.40 um, in place of the 0.255 um that Cnt.f allows, so a Metal1 wire or a Via1 pad fits on every column beside any other. The NMOS and PMOS rows line up column for column, each row as a few diffusion strips of one finger width.
- **Inner straps sit on supply columns.** A cell wider than 11.04 um takes its inner strap on a VSS and VDD diffusion column, whose Metal1 already runs to the rail, extended to the stripe and contacted there.

## Circuits

- **The TSPC cells keep a high state bit in the low phase.** Each third-stage output of the two TSPC cells carries a clocked keeper, a PMOS gated by CLK in series with a 0.30 um PMOS gated by the inverse of that node, from the node to VDD: XP5 and XP6 on QB in rhd_div2_1 (gated by CLK and Q), XP12 and XP13 on S1 (CLK and Q) and XP14 and XP15 on S2 (CLK and N2) in rhd_presc23_1. While CLK falls, the second stage starts to precharge before the third stage's CLK NMOS has turned off, so a high output sags, and without the keeper it floats at that level through the low phase. The next clock-to-Q then follows the slew of the falling edge, which an arc indexed by the rising edge cannot state. The keeper brings the node back to VDD before the next rising edge. A low output still floats for the low phase, so the cells stay dynamic and keep their longest high and low times. Every keeper device is 0.30 um wide, because a 1.24 um CLK device cost rhd_div2_1 its fmax margin at tt and loaded the CLK pin of rhd_presc23_1. In rhd_presc23_1 the device gated by the inverse sits at the state bit, so that the stack node, charged to VDD in every low phase, never shares charge onto a low bit. In rhd_div2_1 the CLK device sits at QB.
- **A row may step down to a narrow gate.** A keeper device that takes a full 1.24 um PMOS row loads its gate net too much, so `layout/columns.py` lets a single gate be narrower than its row. The Activ steps down at the contacted diffusion beside it, which keeps its contacts over the full width, and the narrow part is bottom-aligned in the PMOS zone.

## Hardening checks

These decisions were taken when the hardening deck, the spacing script and the pair search were built, and were put to a fresh reviewer with the requirements (third table of `doc/design_review.rst`).

- **RH.CS.b is held for every device.** The deck sees no net, so no piece of the layout left after removing the N+ ties, nor of that left after removing the P+ ties, may hold both a PMOS and an NMOS Activ. This is tighter than the rule for the drains of listed pairs and contains it.
- **RH.GR.d counts only contacts joined to a rail.** A stripe contact counts when the Metal1 over it belongs to a merged Metal1 piece that reaches both side edges, which in a row cell is a rail with its straps. A contact under a floating pad ties the stripe to nothing.
- **The narrowed guard ring keeps a pad under each contact.** A contacted tie under 0.30 um breaks the kit's Cnt.c (a 0.16 um contact with 0.07 um on each side), so a stripe narrowed to 0.20 um along its whole length is rejected by the kit's deck too, and the fault would not show a layout that only our rule rejects. The fault narrows the N+ stripe to 0.20 um between its contacts and keeps 0.30 um under each, and the kit's deck passes the narrowed cells and their abutment.
- **A charge-sharing pair is struck in one polarity.** One ion deposits charge in the same-type drains of both nodes, so both nodes are struck at once with the same shape, start and charge, both pulled down (polarity n, NMOS drains) or both pulled up (polarity p, PMOS drains). The joint critical charge is the least total charge, twice the charge on each node. A case is run only where at least one node sits at the level that its polarity pulls away from. The flip-flop's pair is judged on Q 2 ns after the strike and bisected up to 400 fC on each node, because the strike on one node can overdrive the gate that holds the other, and it is listed when its joint charge lies below the lower single-node charge of the same shape and drain type (a larger bound than the node's least, so the list can only grow). The dividers are struck while they run at 500 MHz and judged on their output sequence, and a divider pair is compared with the lower of the two nodes' least charges.
- **The spacing script reads the kit's LVS through a copy of the schematic.** The kit's KLayout reader takes only M devices, and our schematics give the kit's devices as X lines, so the script compares the layout with a copy in which those lines are M lines. A net's drain Activ is the source and drain diffusion of the devices on it, read from the cross-reference. The script also checks each pair net's drain count against the netlist that signoff extracted, because signoff runs a command bench only with a netlist.
- **The ratio bench loads Q with a capacitor.** Each copy's Q is loaded by 7.8 fF, the input capacitance of two rhd_inv_1 in the tt Liberty (3.78 fF at ss and 4.04 fF at ff, within 3.5%), in place of two rhd_inv_1 instances, which cut about a sixth of the devices of each prescaler copy. The clock and MC still reach each copy through its own rhd_inv_1.
- **The planted-fault table of the plan names the row hardening_violations.** The locked row is hardening_rules, on the figure `hardening.violations`, and the fault and the bench follow the locked file.

## Parts not built yet

These rules come from the second review of the plan. Each part takes them when it is built, and each case stays on the open list (`signoff/pending`) until then.

- **Critical charge covers the clock and input nodes.** The qcrit bench also strikes every internal clock node (the inverted clock made inside a cell, and any buffered clock) with CLK held static, and judges the stored state before the next clock edge. It strikes the output of every input inverter at times swept across the capturing clock edge, with D at the opposite of the stored value. These results are printed as a figure of their own, CELL_qcrit_clock_min_fc, held by a row of the project to the locked bound of the cell's CELL_qcrit_min_fc row, because the locked figure is defined over storage nodes. The bench reads such nodes from `benches/qcrit_nodes/CELL_clock.toml`, apart from the storage nodes of `hardening.toml`, with the clock levels at which each is struck. The prescaler's MC inverter is struck across the MC setup and hold window. This part is built for rhd_dfftg_1: CLKB is struck at both CLK levels, and DB at five times across the capturing edge for each pulse shape.
- **The ratio bench checks the whole output waveform.** Besides the mid-cycle samples, the bench writes Q at every solver point with a maximum step of 5 ps, and a script counts breaches as a figure of its own (CELL_glitches, at most 0): an expected output period without exactly one rise and one fall of Q through 50% of VDD, or a move of Q by more than 20% of VDD away from a level held within 10% of a rail. The count restarts after the lock window that follows each change of MC. The script has a test with a short false pulse that mid-cycle sampling misses.
- **The dividers state a longest clock edge.** At every corner, `char/` finds the longest CLK ramp that keeps the right ratio in every mode at the corner's claimed fmax, and writes it to Liberty as `max_transition` on CLK in the library's 20% to 80% units. The slew tables of CLK stay within it.
- **The prescaler's lock time covers a change of MC.** The ratio bench also steps MC both ways in every divider state, at eight offsets across the clock cycle, and the worst count goes into CELL_lock_periods. `char/` finds the MC setup and hold window by a bisection of both edges of the window, started from that coarse sweep, and writes it to Liberty as setup and hold of MC to CLK. This part is built for rhd_presc23_1, with one difference: each bisection starts from a fixed bracket (0.5 ns passing, 0.3 ns the other way failing) and then from the neighbouring grid point, because the bench's sweep runs inside signoff after the characterisation.
- **The divider models start in a defined state.** The Verilog writer reads the cell's `start` declaration to signoff and gives the model a behavioural state with a parameter that sets its initial value. The default is the declared start state, and a cell that declares several start states has no default, so its user must choose. A test simulates the shipped model from every state of its state space, the unused ones included, with no forced internal signal, and checks the divide ratio. signoff takes one start state a cell, and its logic check simulates the model from its default, so every divider declares one state and its model defaults to it. rhd_presc23_1 declares state 00, and its other three power-up states are covered by the ratio bench and by the model test.
- **Each new bench is timed before it gates.** The added qcrit, slew and MC runs come to about 3,200 transients across the release 1 cells. Each is timed on 2 cores when it is built and entered in `doc/budget.md` against the signoff and characterisation budgets.
