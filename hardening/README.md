# Hardening checks

The rhd rows are held to our own hardening rules on top of the kit's deck. Every row cell carries a P+ and an N+ guard stripe and a rail tie of each type, so each row closes two rings between its end taps: a P+ ring around the NMOS devices and an N+ ring around the PMOS devices. The KLayout deck `rhd_hardening.drc` checks the rings and their contacts, and the spacing script checks the drains of the charge-sharing pairs.

## Rules

| rule | description | value | checked by |
|---|---|---|---|
| RH.GR.a | Min. width of an N+ or P+ guard stripe or rail tie Activ | 0.30 | deck |
| RH.GR.b | Guard stripes and rail ties of a row cell reach both side edges of the cell | | deck |
| RH.GR.c | In an abutted row or a block, every PMOS Activ lies in a hole of the N+ tie Activ, and every NMOS Activ in a hole of the P+ tie Activ | | deck |
| RH.GR.d | Max. distance along a guard stripe between two contacts, and twice the distance from a side edge to the nearest contact, in a row cell alone | 11.04 | deck |
| RH.CS.a | Min. space between same-type drain Activ of the two nodes of a charge-sharing pair | 1.44 | spacing script |
| RH.CS.b | A PMOS drain and an NMOS drain of a charge-sharing pair are separated by a guard band | | deck |

## How the deck reads a layout

The deck works on the kit layers alone (Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, pSD 14/0, NWell 31/0, prBoundary 189/0) and takes no coordinate from the template. An Activ is P+ under pSD and N+ elsewhere. A tie is N+ Activ in NWell or P+ Activ outside NWell, less any GatPoly over it. PMOS Activ is P+ Activ in NWell, and NMOS Activ is N+ Activ outside it.

- RH.GR.a is a width check on the merged N+ ties and the merged P+ ties, each type on its own.
- RH.GR.b marks every tie that does not touch both side edges of the prBoundary. Each side edge must also meet two pieces of each tie type (the rail tie and the stripe), so that a stripe which is missing altogether is marked too.
- RH.GR.d counts only contacts on a tie under Metal1 that is joined to a rail, that is a merged Metal1 piece reaching both side edges, because a contact under a floating pad ties the stripe to nothing. Each such contact covers 5.52 of its tie either side of its centre, and 0.30 across it. Any part of a tie left uncovered is a marker, which holds both the spacing between contacts and the reach from a side edge. The stripes of the template stand far more than 0.30 apart, so a contact never covers a neighbouring tie.
- RH.GR.c marks PMOS Activ outside the holes of the merged N+ ties and NMOS Activ outside the holes of the merged P+ ties. A ring is closed only where the taps at the row ends join the stripe to the rail tie.
- RH.CS.b cannot see nets, so it is held for every PMOS and NMOS Activ. This is tighter than the rule and contains every pair. No piece of the extent left after removing the N+ ties, nor of that left after removing the P+ ties, may hold both a PMOS and an NMOS Activ. The extent is the bounding box of Activ, because wells and implants reach past the side edges.

The deck runs in two modes. Mode `cell` applies RH.GR.a, b, d and RH.CS.b to a row cell alone. Mode `row` applies RH.GR.a, c and RH.CS.b to an abutted row or the routed block.

    klayout -b -r hardening/rhd_hardening.drc -rd input=GDS -rd topcell=NAME -rd report=LYRDB -rd mode=cell|row

A run that cannot read its layout or find its top cell, or finds no Activ, or in mode `cell` no single prBoundary box, stops with a non-zero exit and writes no report. A relative report path is taken from the current folder.

## Bench

`deck.py` is the `hardening` bench of signoff. It builds the test rows with `row.py`, runs the deck on every cell of the `[library]` list of `signoff/rhd.toml` in mode `cell`, and on the test rows and `build/block/6_final.gds` in mode `row`. It prints a figure for each target and rule with markers (`rhd_inv_1_rh_gr_d = 2`) and the total as `violations = N`, which the spec row `hardening_rules` holds to 0. A report that is missing, unreadable, or lacks a rule of its mode fails the bench.

    .venv/bin/python hardening/deck.py [LAYOUTS] [--block GDS] [--work FOLDER]

LAYOUTS defaults to `build/gds`. The rows and reports go to `$SIGNOFF_DIR/hardening` under signoff, or to `build/hardening` otherwise. Starting KLayout costs about 4 s, so the bench runs every target in one KLayout process, with a fresh DRC engine for each.

`row.py` abuts `rhd_tap`, every library cell (taps and fillers included) and `rhd_tap` again, with their prBoundary boxes touching exactly. It stacks three such rows as the routed block does: the second row is flipped about the VDD rail that it shares with the first, and the third stands upright on the VSS rail that it shares with the second.

## Results

The bench was run with `.venv/bin/python hardening/deck.py --work build/lead/deckrun` on the working tree at f464b22 plus this issue's changes, the RH.GR.d rule with rail-joined contacts included. It found no marker on any target, and took 5.3 s on one core. signoff runs it once for each corner although it has `no_corners`, about 6 s each.

| target | mode | RH.GR.a | RH.GR.b | RH.GR.c | RH.GR.d | RH.CS.b |
|---|---|---|---|---|---|---|
| rhd_dfftg_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_inv_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_div2_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_presc23_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_buf_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_tiehi | cell | 0 | 0 | | 0 | 0 |
| rhd_tielo | cell | 0 | 0 | | 0 | 0 |
| rhd_tap | cell | 0 | 0 | | 0 | 0 |
| rhd_fill_1 | cell | 0 | 0 | | 0 | 0 |
| rhd_fill_2 | cell | 0 | 0 | | 0 | 0 |
| rhd_fill_4 | cell | 0 | 0 | | 0 | 0 |
| test rows (three rows of 45.60 um) | row | 0 | | 0 | | 0 |
| routed block (20 rows) | row | 0 | | 0 | | 0 |

With the N+ stripe narrowed to 0.20 um between its contacts by `tests/faults/narrow_guard_ring.patch`, with a 0.30 um pad kept under each contact, and the template pass rerun on the kept cores, the bench finds 60 markers, all of RH.GR.a: 12 on the cells (none on rhd_fill_1, whose one contact pad spans the cell) and 48 on the test rows. The kit's deck passes the same narrowed cells and their abutment (`signoff run --only drc,abutment` on a copy of the tree with the patch applied), so this is a layout that only our rule rejects. Narrowing the whole stripe would not show that, because a contacted tie under 0.30 um breaks the kit's Cnt.c (a 0.16 um contact with 0.07 um on each side). The routed block is not rebuilt by the fault.

## Test cases

`tests/cases/hardening_layouts.py` draws the test layouts at test time, and `tests/test_hardening_deck.py` runs the deck on all of them in one KLayout process. Each limit is tried just past it and just at it.

| case | just past | at the limit |
|---|---|---|
| N+ stripe height (RH.GR.a) | 0.295 | 0.30 |
| contact spacing along both stripes (RH.GR.d) | 11.045 | 11.04 |
| first contact from the left edge (RH.GR.d) | 5.525 | 5.52 |
| N+ stripe short of the left or right edge, or missing (RH.GR.b) | 0.005 short | |
| NMOS and PMOS below the N+ stripe, or each in its own zone (RH.CS.b) | one piece | apart |
| tap, cell, tap with an N+ stripe cut (RH.GR.c) | 0.005 cut | closed |
| DR1: 26-site template cell with an inner strap at 6.0 um into the core | strap removed | intact |
| DR1 cell with the inner strap's Metal1 cut down to pads over its contacts (RH.GR.d) | pads cut from the rails | strap to the rails |

The DR1 cell is drawn by `layout.template.apply_template`. Taking out the contacts and Metal1 of its inner strap leaves its stripe contacts 12.14 apart, and RH.GR.d marks 1.10 um of each stripe.

## Charge-sharing pairs

One ion can deposit charge in the same-type drains of two storage nodes. We strike such a pair with two double-exponential currents of the same shape, start and charge, both pulling down (polarity n, NMOS drains) or both pulling up (polarity p, PMOS drains). The joint critical charge is the least total charge, twice the charge on each node, that flips the stored state for good, judged on Q 2 ns after the strike. A pair is listed in `cells/CELL/hardening.toml` when its joint critical charge lies below the lower of the two single-node critical charges of the same shape and drain type.

The search is a design step at tt on the extracted netlist. It is the qcrit bench run under `signoff sim` with `--search` in its command (`.venv/bin/python benches/qcrit.py --search CELL`). It strikes every two storage nodes at each CLK level at which one of them holds, at both data values, with both shapes and both polarities. A case in which neither node sits at the level that its polarity pulls away from would move no node, and is left out. Each case is bisected in 14 steps from 0.1 to 400 fC on each node, in two ngspice processes, and the single-node figures come from the same run. The top charge is twice that of a single strike, because the strike on one node can overdrive the gate that holds the other. With M held at 1 and pushed to 2.1 V, 200 fC on each net lifts MB only from 0 to 0.37 V, and a top strike must carry one pulled node past mid-supply. The search prints each pair's least joint charge and least joint/single ratio with their cases, and the `[[pair]]` entries to copy into hardening.toml by hand. It writes nothing into the repository.

The qcrit bench re-checks each listed pair with one bisection in its listed case, in the same ngspice process as the single strikes, and prints `CELL_pair_NETA_NETB_fc`. At tt it fails when that figure is no longer below the listed `single_fc`, since the list is then out of date. At ss the figure is printed only.

### rhd_dfftg_1

The search lists no pair. The least joint/single ratio is 1.28, for M and MF pulled down with CLK at 1 and D at 0 (short shape, 30.03 fC in total against 23.43 fC on M alone). Where both nodes of a pair sit at the same level and are pulled together (M with MF, S with SF), each node needs less charge than alone (15.0 fC on M against 23.4 fC), but the total stays above the single charge. For every other pair the ratio is near 2 or higher, because the second strike does not help the first or even strengthens the gate that holds it.

| pair | least joint charge (fC) | its case | least joint/single | its case |
|---|---|---|---|---|
| M, MB | 130.59 | p, CLK 1, D 1, short | 4.79 | p, CLK 1, D 1, long |
| M, MF | 30.03 | n, CLK 1, D 0, short | 1.28 | n, CLK 1, D 0, short |
| M, S | 41.79 | n, CLK 0, D 1, short | 2.00 | n, CLK 0, D 1, short |
| M, SB | 47.75 | n, CLK 1, D 0, short | 2.01 | n, CLK 1, D 0, long |
| M, SF | 46.82 | n, CLK 1, D 0, short | 2.00 | n, CLK 1, D 0, short |
| MB, MF | 231.64 | n, CLK 1, D 1, short | 5.54 | p, CLK 1, D 0, short |
| MB, S | 40.91 | n, CLK 1, D 1, short | 1.94 | p, CLK 1, D 0, long |
| MB, SB | 70.10 | n, CLK 0, D 0, short | 2.00 | n, CLK 0, D 0, long |
| MB, SF | 70.79 | n, CLK 0, D 1, short | 1.98 | n, CLK 0, D 1, short |
| MF, S | 41.89 | n, CLK 0, D 1, short | 2.00 | n, CLK 0, D 1, long |
| MF, SB | 69.67 | n, CLK 0, D 0, short | 2.00 | n, CLK 0, D 0, short |
| MF, SF | 71.72 | n, CLK 0, D 1, short | 2.00 | p, CLK 0, D 0, long |
| S, SB | 138.98 | p, CLK 0, D 0, short | 5.16 | p, CLK 0, D 0, long |
| S, SF | 26.95 | n, CLK 0, D 1, short | 1.28 | p, CLK 0, D 0, short |
| SB, SF | 192.58 | n, CLK 0, D 0, short | 5.12 | p, CLK 0, D 1, short |

The search ran 152 double-strike bisections and 24 single ones in 404 s on two ngspice processes (670 s of CPU for the whole `signoff sim` run).

### rhd_div2_1 and rhd_presc23_1

The dividers hold their state on dynamic nodes, and an upset shows as a wrong output sequence, so they are struck by a bench of their own, `benches/qcrit_div.py`. The testbench clocks the cell at 500 MHz through rhd_inv_1 and loads Q with two rhd_inv_1 inputs. Each mode is locked once from the power-up state, and the state in the middle of the low CLK phase after 12 cycles is saved. Every strike run starts from that state with `.ic`, and the charge is bisected inside one ngspice process.

- A node is struck in its holding phase (holds_at_clk) at each cycle of the output period, 300 ps after the CLK edge that begins the phase, towards the rail it is not on. Cycles are counted from the saved state, and a case is named MODE_cCYCLE_clkLEVEL (for example div3_c2_clk0).
- The divider is upset when Q, sampled in the middle of each cycle over the struck output period and two more, differs from the unstruck run. A node that flips and recovers before it reaches Q is no upset.
- A pair is struck at each cycle and CLK level at which one of its nodes floats at the level that the polarity pulls away from. The bisection is of the charge on each node, from 0.1 to 200 fC in 14 steps, so that the top strike on each node is that of a single strike. The joint charge is the total on both nodes.

The search is `benches/qcrit_div.py --search CELL` at tt on the extracted netlist, and the prescaler can be split by `--mode`. It lists no pair in either divider. The tables below are of the dividers before their keepers were added. The search has been run since on rhd_div2_1 with its first keeper, whose XP5 was 1.24 um wide (the cell's `hardening.toml`), and not on the cells as they are now. In every pair the joint charge is about twice the single charge of the more sensitive node, so the second strike adds nothing to the upset. The second flip-flop of the prescaler (A2, B2, S2) cannot upset it in divide-by-2 mode, because MC low keeps N2 out of the first stage.

| node | critical charge at tt (fC) | its case |
|---|---|---|
| rhd_div2_1 A | 2.77 | div2_c0_clk1, short |
| rhd_div2_1 B | 4.08 | div2_c0_clk1, short |
| rhd_div2_1 QB | 5.48 | div2_c1_clk0, short |
| rhd_presc23_1 A1 | 2.50 | div2_c1_clk1, short |
| rhd_presc23_1 B1 | 4.89 | div2_c1_clk1, short |
| rhd_presc23_1 S1 | 8.18 | div3_c0_clk0, short |
| rhd_presc23_1 A2 | 3.30 | div3_c2_clk1, short |
| rhd_presc23_1 B2 | 3.83 | div3_c2_clk1, short |
| rhd_presc23_1 S2 | 4.68 | div3_c2_clk0, short |

| pair | least joint charge (fC) | its case | joint over lower single |
|---|---|---|---|
| rhd_div2_1 A, B | 5.69 | p, div2_c0_clk1, short | 2.05 |
| rhd_div2_1 A, QB | 5.54 | p, div2_c0_clk1, short | 2.00 |
| rhd_div2_1 B, QB | 8.16 | n, div2_c0_clk1, short | 2.00 |
| rhd_presc23_1 A1, B1 | 5.28 | p, div2_c1_clk1, short | 2.11 |
| rhd_presc23_1 A1 with S1, A2, B2 or S2 | 5.01 | p, div2_c1_clk1, short | 2.00 |
| rhd_presc23_1 B1, S1 | 9.81 | n, div2_c1_clk1, short | 2.01 |
| rhd_presc23_1 B1, A2 | 6.59 | p, div3_c2_clk1, short | 2.00 |
| rhd_presc23_1 B1, B2 | 8.16 | n, div3_c2_clk1, long | 2.13 |
| rhd_presc23_1 B1, S2 | 9.35 | p, div3_c2_clk0, short | 2.00 |
| rhd_presc23_1 S1, A2 | 6.59 | p, div3_c2_clk1, short | 2.00 |
| rhd_presc23_1 S1, B2 | 7.67 | n, div3_c2_clk1, short | 2.00 |
| rhd_presc23_1 S1, S2 | 9.30 | p, div3_c2_clk0, short | 1.99 |
| rhd_presc23_1 A2, B2 | 6.74 | p, div3_c2_clk1, short | 2.04 |
| rhd_presc23_1 A2, S2 | 6.59 | p, div3_c2_clk1, short | 2.00 |
| rhd_presc23_1 B2, S2 | 7.69 | n, div3_c2_clk1, short | 2.01 |

Note that the bisection assumes that a larger charge never upsets less. B and QB of rhd_div2_1 pulled down in div2_c1_clk0 may break that, since the short pulse gives 143.27 fC and the long one 11.50 fC. A likely cause is that B pulled low turns XP3 on and lifts QB back, which has not been checked in the waveforms. This case lies far above the least of its pair.

The searches ran on the extracted netlist and tt header that `signoff sim` wrote, on the working tree at f464b22 plus this issue's changes. The search of rhd_div2_1 took 324 s on one core. That of rhd_presc23_1 took 1570 s in divide-by-2 mode and 4984 s in divide-by-3 mode, on one core each, side by side. The re-check of one listed pair at tt (`pair_figures`) takes 17 s for rhd_div2_1 and 65 s for rhd_presc23_1 in divide-by-3 mode.

## Spacing of the pairs (RH.CS.a)

`spacing.py` is the signoff bench `spacing`. It holds every pair listed in a cell's `hardening.toml` to RH.CS.a. For each cell that lists a pair, the script:

- writes a copy of the schematic with the kit's devices as M lines, because the kit's LVS reader takes only M devices,
- runs the kit's KLayout LVS on `build/gds/CELL.gds` in a folder of its own, and requires the comparison to pass and each pair net to be matched in the cross-reference,
- takes the source and drain diffusion of every device on each net, merged by channel type, and checks that each pair net has as many NMOS and PMOS drains in the netlist that signoff extracted,
- measures the least Euclidean distance between the NMOS drains of the two nets and between their PMOS drains, and keeps the lesser (diffusion that touches or overlaps gives 0).

It prints `CELL_NETA_NETB_space_um` for each pair and `pair_space_min_um`, the least over all cells, which row pair_spacing holds to at least 1.44 um. A missing or unreadable layout, a failed comparison, an unmatched net, a pair whose nets share no drain type, a garbled `hardening.toml` and a library in which no cell lists a pair each fail the run.

No cell lists a pair, so the row is not measured and stays on the open list. Run over every two listed storage or dynamic nodes of each cell as trial pairs (not a result of the search), the script gave 0.130 um for nodes on the two sides of one transistor (rhd_dfftg_1 M with MF, MB with S, S with SF), 1.010 um for A and QB of rhd_div2_1 and 0.210 um for A2 and B2 of rhd_presc23_1 (`signoff sim` of the bench with a trial configuration, on the working tree at f464b22 plus this issue's changes). A pair that the search lists among such nodes fails RH.CS.a as the cells are drawn now. The 1.010 um of A and QB was also worked by hand from the cell's placement (`tests/test_spacing.py::test_div2_drain_space_by_hand`). The test cell `spacing_pairs` gives 1.435, 1.440 and 0.640 um, as drawn. The bench takes about 8 s a cell on one core, almost all of it in the kit's LVS.
