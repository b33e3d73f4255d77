# rhd_presc23_1

True single-phase clock (TSPC) divide-by-2/3 prescaler, rising edge, with no reset. With MC low, Q runs at half the clock frequency. With MC high it runs at a third, high for two input periods and low for one. It is the building block of the 4/5 and 8/9 prescalers of the next release.

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock, reaches transistor gates only |
| MC | input | mode control, high divides by 3; reaches transistor gates only |
| Q | output | the divided clock, driven by a static inverter from S1 |
| VDD, VSS | supply | |

## Circuit

The cell holds two nine-transistor TSPC D flip-flops whose state nodes S1 and S2 are the two state bits, a clocked keeper on each state bit, a static inverter N2 = not S2, and an output inverter Q = not S1, so that the external load never sits on a dynamic node.

- The first flip-flop's first stage is a merged NOR-AND gate. While CLK is low it sets A1 = not (S1 or (N2 and MC)). Its pull-up is XP0 (N2) and XP1 (MC) in parallel, then XP2 (S1) and XP3 (CLK) in series. Its pull-down is XN0 (S1) in parallel with XN1 (N2) and XN2 (MC) in series.
- The second stages precharge B1 and B2 while CLK is low and discharge them while CLK is high if A1 or A2 is high.
- The third stages drive S1 and S2 to the inverse of B1 and B2 while CLK is high.
- The second flip-flop's first stage is an inverter of S1 (XP6 and XP7 in series, XN7), so S2 takes not S1 at each edge.
- The keepers hold a high state bit at VDD while CLK is low: XP13 (Q) and XP12 (CLK) in series from S1 to VDD, and XP15 (N2) and XP14 (CLK) from S2. Q and N2 are the inverses of S1 and S2, so each keeper conducts only while its bit is high. The device gated by the inverse sits at the state bit, so that the stack nodes K1 and K2, charged to VDD in every low phase, never meet a low bit.

The keepers mend a slow falling CLK edge at ff (1.32 V, -40 C), as in rhd_div2_1. While CLK falls, the precharge device starts to lift B1 or B2 before XN5 or XN10 has turned off, so the third stage pulls a high state bit part way down. The next edge then depends on the slew of the falling edge, which Liberty cannot index. With the keepers each high state bit is back at VDD before every rising edge.

At each rising edge of CLK the state moves as follows.

| MC | S1 S2 now | S1 S2 next | Q now |
|---|---|---|---|
| low | 00 | 11 | 1 |
| low | 01 | 11 | 1 |
| low | 10 | 00 | 0 |
| low | 11 | 00 | 0 |
| high | 00 | 01 | 1 |
| high | 01 | 11 | 1 |
| high | 10 | 00 | 0 |
| high | 11 | 00 | 0 |

With MC low the cell runs 00, 11, 00, so Q toggles on every edge. With MC high it runs 00, 01, 11, 00, and Q reads 1, 1, 0. MC acts only in state 00, where it decides between 11 and 01. State 10 is used in neither mode and leaves for 00 at the first edge, so every start state is on its cycle within one clock period in both modes. The stack nodes between series devices are P1, P2 and N1 in the merged gate, M1, R1, P3, M2 and R2 in the flip-flops, and K1 and K2 in the keepers.

## Power-up state

The cell has no reset, and it can power up in any of its four states. Its state 0, S1 and S2 low, is declared to signoff in `signoff/rhd.toml` as `start = {S1 = "0", S2 = "0"}`. Liberty takes this as state 0 of its statetable. The Verilog model takes the power-up state from its parameter START, whose default is this declared state (2'b00), because signoff takes one start a cell and its logic check simulates the model from its default. A user who needs another power-up state sets START.

`start.py` sets each of the 64 rail combinations of the six dynamic nodes A1, B1, S1, A2, B2 and S2 with `.ic`, with CLK starting low and starting high, in each mode, and clocks the schematic at 500 MHz through rhd_inv_1 with Q loaded by two rhd_inv_1 inputs. After a lock window of four output periods it samples Q in the middle of 12 input periods and sets the samples against the mode's ratio at its best phase. It leaves K1 and K2 to the operating point, and it has not been run in full since the keepers were added. Its unit test in `tests/test_presc23_cell.py` runs the start 000000 in divide-by-2 at tt, which divides on the working tree at commit 0664de1. The signoff ratio bench covers the four states of S1 and S2 in each mode, with the other dynamic nodes at the levels that hold each state.

## Dynamic nodes

`hardening.toml` lists the six dynamic nodes with the CLK level at which each floats.

| node | floats while | how |
|---|---|---|
| A1, A2 | CLK high (holds_at_clk = 1) | XP3 or XP7 is off, so the node can only be pulled down |
| B1, B2 | CLK high (holds_at_clk = 1) | the precharge device is off; the node floats high when A1 or A2 was low at the edge |
| S1, S2 | CLK low (holds_at_clk = 0) | the third stage's NMOS stack is off and B1 or B2 is precharged, so both of its devices are off. A high bit is held at VDD by its keeper, and a low bit floats |

N2 and Q are static.

## Sizing

| device | stage | drain, gate, source | W (um) | why |
|---|---|---|---|---|
| XP0, XP1 | first of S1 | P1, N2 or MC, VDD | 1.24 | three PMOS in series lift A1 in the low phase, so each fills the PMOS zone |
| XP2 | first of S1 | P2, S1, P1 | 1.24 | as XP0 |
| XP3 | first of S1 | A1, CLK, P2 | 1.24 | as XP0, next to A1 so that the clock isolates the stack |
| XN0 | first of S1 | A1, S1, VSS | 0.52 | pulls A1 down after S1 rises, off the critical path, small to limit the load on S1 |
| XN1, XN2 | first of S1 | A1, N2, N1 and N1, MC, VSS | 0.52 | pull A1 down in state 00 with MC high; the setup of MC rise hangs on them |
| XP4, XN3, XN4 | second of S1 | B1 | 1.24, 0.88, 0.88 | as rhd_div2_1's second stage |
| XP5, XN5, XN6 | third of S1 | S1 | 1.24, 0.88, 0.88 | as rhd_div2_1's third stage; S1 carries six gates |
| XP6, XP7, XN7 | first of S2 | A2 = not S1 | 1.24, 1.24, 0.52 | as rhd_div2_1's first stage |
| XP8, XN8, XN9 | second of S2 | B2 | 1.24, 0.88, 0.88 | as the first flip-flop |
| XP9, XN10, XN11 | third of S2 | S2 | 1.24, 0.88, 0.88 | as the first flip-flop |
| XP10, XN12 | N2 | N2 = not S2 | 1.24, 0.52 | drives two gates of the merged stage |
| XP11, XN13 | output | Q = not S1 | 1.24, 0.52 | output inverter, small to limit the load on S1 |
| XP12, XP14 | keepers | K1, CLK, VDD and K2, CLK, VDD | 0.30 | restore the bit in the low phase; narrow to keep the load on CLK small |
| XP13, XP15 | keepers | S1, Q, K1 and S2, N2, K2 | 0.30 | the least contacted Activ (Cnt.a + 2 Cnt.c), to keep the load on Q and N2 small |

Every device is one finger with L = 0.13 um, within the template's zones (0.88 um NMOS, 1.24 um PMOS). The keepers take the sizes of rhd_div2_1's keeper. With them the extracted cell gave the same rise of Q (MC low) for every pair of 0.005 and 0.45 ns CLK edges at ff, and divided in both modes with 0.45 ns edges at ff and at ff and 125 C (runs of 2026-12-21, ideal clock, 5 ns period, Q on 0.5 fF).

### Loop delay

The deck `delays.sp` clocks the schematic at 1 GHz from state 00 in each mode and measures each stage from the 50% crossing of its input to that of its output (ps). The figures are from runs on commit 0664de1, whose keeper CLK devices were 1.24 um wide and whose keepers had the CLK device at the state bit; they have not been rerun on the cell as it is now. The runs were made in a folder set up as for rhd_div2_1 (`corner.inc` with `.lib cornerMOSlv.lib mos_tt`, `.temp 25`, `.param vd=1.2`, and the ss equivalents with 1.08 V and 125 C):

| stage | mode | tt | ss |
|---|---|---|---|
| CLK rise to B1 fall (XN3, XN4) | divide by 2 | 58.0 | 91.5 |
| CLK rise to B1 fall (XN3, XN4) | divide by 3 | 60.2 | 94.6 |
| B1 fall to S1 rise (XP5) | divide by 2 | 53.6 | 84.1 |
| B1 fall to S1 rise (XP5) | divide by 3 | 54.5 | 85.4 |
| CLK rise to B2 fall (XN8, XN9) | divide by 3 | 56.3 | 89.1 |
| B2 fall to S2 rise (XP9) | divide by 3 | 40.6 | 64.9 |
| S2 rise to N2 fall | divide by 3 | 35.6 | 57.2 |
| CLK fall to A1 rise (XP0, XP2, XP3) | divide by 3 | 58.4 | 93.0 |
| CLK fall to A1 rise (XP1, XP2, XP3) | divide by 2 | 45.3 | 72.6 |
| CLK rise to S1 fall (XN5, XN6) | both | 79.0 | 121.5 |
| S1 rise to A1 fall (XN0) | divide by 3 | 30.3 | 50.2 |
| S1 rise to Q fall | both | 58.0 | 91.2 |
| S1 fall to Q rise | divide by 3 | 52.5 | 83.0 |

The high phase must hold CLK to B1 to S1, 111.6 ps at tt and 175.6 ps at ss in divide-by-2 mode, 114.7 ps and 180.0 ps in divide-by-3 mode. In divide-by-3 mode the path through the second flip-flop is longer: CLK to B2 to S2 to N2 takes 132.5 ps at tt and 211.2 ps at ss, and A1 can only start to rise once N2 has fallen and CLK is low. These stage delays of the schematic bound no clock rate of the extracted cell, and no fmax is estimated from them here. The locked rows ask for 3 GHz at tt and 1.8 GHz at ss, and the fmax bench of a later issue measures the extracted cell.

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in four diffusion strips whose NMOS and PMOS columns line up at 0.40 um, as in rhd_div2_1. It is 32 sites wide (15.36 um by 5.04 um, 77.41 um2).

| strip | NMOS (width) | PMOS (1.24 um unless narrow) | columns |
|---|---|---|---|
| first | second and third stages of the second flip-flop, XN8 to XN11 (0.88 um), from the third column | XP14 and XP15 (0.30 um), XP9, XP6 and XP7 | 11 |
| second | XN12 and XN13 of the two inverters (0.52 um) | XP10 and XP11 | 5 |
| third | first stage of the first flip-flop, XN0 to XN2, and XN7 (0.52 um) | XP1, XP0, XP2 and XP3 | 9 |
| fourth | second and third stages of the first flip-flop, XN3 to XN6 (0.88 um) | XP4, XP5, XP13 and XP12 (0.30 um) and XP8 | 11 |

The keepers add four PMOS gates to the twelve, and every PMOS row now runs its strip without a break. The PMOS rows need at least four runs, because VDD, P1, A1, B1, A2, B2, N2 and Q are each on an odd number of PMOS terminals, and the NMOS rows need four runs as well. Four strips with 16 gate columns between them, 36 columns in all, are therefore the fewest at this pitch. Their first and last columns stand 14.33 um apart, which 31 sites cannot hold beside the edge straps. In 32 sites they fit because the first column is a VDD source whose contact lies against the left edge strap, as in rhd_inv_1, so that it reaches the rail through the strap. That column's Metal1 stops at its one contact, so the joined metal is 0.32 um wide over 0.26 um only, under the 1.0 um run that makes it wide metal for M1.e. Device Activ starts 0.18 um from the left edge, for pSD.c and pSD.d against the tap's implant, and ends 0.55 um from the right edge.

The four keeper devices are 0.30 um wide, bottom-aligned in the PMOS zone, and the PMOS Activ steps at the contacted diffusions beside them: at S2 for XP15 and XP14, which run to the strip's left end, and at S1 and at the VDD source shared with XP8 for XP13 and XP12. K1 and K2 sit on one contact of the narrow Activ each, so their Metal1 is drawn up to y = 3.905 um to meet M1.d. Each step keeps its contacts over the full 1.24 um, and the wide Activ ends Cnt.c beyond the contact, 0.185 um from the narrow gate's poly (Gat.d is 0.07 um). The stack nodes N1, P2, P3, M1, R1, M2, R2, K1 and K2 are contacted diffusions joined to nothing. N1 sits over a single contact of a 0.52 um finger, so its Metal1 is drawn up to y = 1.18 um to meet M1.d. The VDD source in the middle of the first strip has its own Metal1 to the rail, since its stack draws none.

Every column carries vertical Metal1, one wire where both rows share a net, else one wire a row. Joins between columns run on horizontal Metal2 tracks with one Via1 on each member, all between y = 0.45 um and y = 3.58 um:

| net | track centre y (um) | net | track centre y (um) |
|---|---|---|---|
| B2 | 0.55 | A1 | 2.19 |
| A2 | 0.96 | CLK | 2.60 |
| N2 | 1.37 | P1, B1 | 3.01 |
| S2, S1 | 1.78 | S1 | 3.07 |
| Q, N2, CLK | 3.48 | | |

Three rules set these heights. Where a column carries one net in its NMOS row and another in its PMOS row, the two vias stand at least 0.47 um apart (two Via1 pads of 0.29 um and M1.b), so the lower net must run on a lower track. Tracks that overlap in x stand at least 0.41 um apart. Two vias on neighbouring columns are only 0.21 um apart in x, under V1.b (0.22 um), so no track takes vias on neighbouring columns. S1 runs below CLK in the third and fourth strips and above it in the first, where the gate of XN9 (CLK) lies under that of XP6 (S1), so it takes two tracks joined in the S1 gate column of the second strip. In the first strip A2 reaches the gate of XN8 and the drain of XP7 on neighbouring columns, so a Metal1 jog at the height of the NMOS gate pad joins them, and the A2 track takes its via on the gate column alone. Several of these spacings are met exactly, with no margin.

| pin | column, x from the cell's left edge (um) | Metal1 | Via1 room |
|---|---|---|---|
| CLK | 0.73 | gate of XP14, from y = 2.455 to 4.60 um | pad of 0.21 by 0.29 um centred at y = 4.20 um; the Metal1 of the neighbouring columns ends below 3.91 um |
| MC | 7.35 | gates of XN2 and XP1, from y = 1.45 to 4.60 um | the same pad, 0.215 um from the Metal1 on both sides |
| Q | 12.66 | gate of XP13, from y = 2.97 to 4.60 um | the same pad, 0.215 um from the Metal1 of S1 on its left; K1's Metal1 on its right ends at 3.905 um |

The pins stand 6.62 um and 5.31 um apart. The gate columns of XP15 and XP12 carry CLK below and N2 or A1 above, so N2 and CLK each take a short second track at y = 3.48 um to a column that already carries them. The cell is wider than 11.04 um, so it takes one inner strap for RH.GR.d, on the VSS and VDD column between the two inverters at x = 5.64 um. Its stripe contacts leave gaps of 5.47 um and 9.55 um to those of the edge straps.

The cell passes drc, abutment, lvs, pex and lef in `signoff run signoff/rhd.toml --only drc,lvs,pex,lef,abutment`, run on 2026-12-21 on the working tree that became the commit which narrowed XP12 and XP14, with the layouts and LEF built by `make layouts lef extract`.

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_presc23_1 | 32 | 5.04 | 77.41 | 0.79 |
| two sg13g2_dfrbpq_1 | 2 x 27 (of 0.48 um) | 3.78 | 97.98 | 1 |

The kit has no prescaler cell. A divide-by-2/3 from the kit takes two flip-flops, and sg13g2_dfrbpq_1 is the nearest. The gate into the first flip-flop and the inverters would come on top of the two flip-flops.

## Figures

The ratio bench, in both modes and across changes of MC, and its figures for this cell are in the library's Results note, section Prescaler: its rows are met at tt and ff, and at ss the bench stops because it reads S1 and S2 before S2 has risen (`signoff sim signoff/rhd.toml ratio` on commit 817822f). The characterised timing in the Characterisation note, section Prescaler, is of this cell (`python -m char.run` on the working tree that became commit 28fd9f2).
