# rhd_presc23_1

True single-phase clock (TSPC) divide-by-2/3 prescaler, rising edge, with no reset. With MC low, Q runs at half the clock frequency. With MC high it runs at a third, high for two input periods and low for one. It is the building block of the 4/5 and 8/9 prescalers of the next release.

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock, reaches transistor gates only |
| MC | input | mode control, high divides by 3; reaches transistor gates only |
| Q | output | the divided clock, driven by a static inverter from S1 |
| VDD, VSS | supply | |

## Circuit

The cell holds two nine-transistor TSPC D flip-flops whose state nodes S1 and S2 are the two state bits, a static inverter N2 = not S2, and an output inverter Q = not S1, so that the external load never sits on a dynamic node.

- The first flip-flop's first stage is a merged NOR-AND gate. While CLK is low it sets A1 = not (S1 or (N2 and MC)). Its pull-up is XP0 (N2) and XP1 (MC) in parallel, then XP2 (S1) and XP3 (CLK) in series. Its pull-down is XN0 (S1) in parallel with XN1 (N2) and XN2 (MC) in series.
- The second stages precharge B1 and B2 while CLK is low and discharge them while CLK is high if A1 or A2 is high.
- The third stages drive S1 and S2 to the inverse of B1 and B2 while CLK is high.
- The second flip-flop's first stage is an inverter of S1 (XP6 and XP7 in series, XN7), so S2 takes not S1 at each edge.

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

With MC low the cell runs 00, 11, 00, so Q toggles on every edge. With MC high it runs 00, 01, 11, 00, and Q reads 1, 1, 0. MC acts only in state 00, where it decides between 11 and 01. State 10 is used in neither mode and leaves for 00 at the first edge, so every start state is on its cycle within one clock period in both modes. The stack nodes between series devices are P1, P2 and N1 in the merged gate, M1, R1, P3, M2 and R2 in the flip-flops.

## Power-up state

The cell has no reset, and it can power up in any of its four states. Its state 0, S1 and S2 low, is declared to signoff in `signoff/rhd.toml` as `start = {S1 = "0", S2 = "0"}`. Liberty takes this as state 0 of its statetable. The Verilog model takes the power-up state from its parameter START, whose default is this declared state (2'b00), because signoff takes one start a cell and its logic check simulates the model from its default. A user who needs another power-up state sets START.

`start.py` sets each of the 64 rail combinations of the six dynamic nodes A1, B1, S1, A2, B2 and S2 with `.ic`, with CLK starting low and starting high, in each mode, and clocks the schematic at 500 MHz through rhd_inv_1 with Q loaded by two rhd_inv_1 inputs. After a lock window of four output periods it samples Q in the middle of 12 input periods and sets the samples against the mode's ratio at its best phase. At tt all 256 starts divide, each with a lock of 0 output periods (`python cells/rhd_presc23_1/start.py --jobs 6`, 5.7 minutes on 6 cores, on the working tree at 2e53e4b plus this check). The signoff ratio bench covers the four states of S1 and S2 in each mode, with the other dynamic nodes at the levels that hold each state.

## Dynamic nodes

`hardening.toml` lists the six dynamic nodes with the CLK level at which each floats.

| node | floats while | how |
|---|---|---|
| A1, A2 | CLK high (holds_at_clk = 1) | XP3 or XP7 is off, so the node can only be pulled down |
| B1, B2 | CLK high (holds_at_clk = 1) | the precharge device is off; the node floats high when A1 or A2 was low at the edge |
| S1, S2 | CLK low (holds_at_clk = 0) | the third stage's NMOS stack is off and B1 or B2 is precharged, so both of its devices are off |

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

Every device is one finger with L = 0.13 um, within the template's zones (0.88 um NMOS, 1.24 um PMOS).

### Loop delay

The deck `delays.sp` clocks the schematic at 1 GHz from state 00 in each mode and measures each stage from the 50% crossing of its input to that of its output (ps):

| stage | mode | tt | ss |
|---|---|---|---|
| CLK rise to B1 fall (XN3, XN4) | both | 55.6 | 88.2 |
| B1 fall to S1 rise (XP5) | both | 52.1 | 81.4 |
| CLK rise to B2 fall (XN8, XN9) | divide by 3 | 53.9 | 84.8 |
| B2 fall to S2 rise (XP9) | divide by 3 | 38.2 | 60.7 |
| S2 rise to N2 fall | divide by 3 | 32.6 | 52.2 |
| CLK fall to A1 rise (XP0, XP2, XP3) | divide by 3 | 55.3 | 87.8 |
| CLK fall to A1 rise (XP1, XP2, XP3) | divide by 2 | 43.8 | 69.9 |
| CLK rise to S1 fall (XN5, XN6) | both | 62.3 | 96.2 |
| S1 rise to A1 fall (XN0) | divide by 3 | 29.2 | 48.2 |
| S1 rise to Q fall | both | 54.6 | 85.7 |
| S1 fall to Q rise | divide by 3 | 48.4 | 76.2 |

The high phase must hold CLK to B1 to S1, 107.7 ps at tt and 169.6 ps at ss, in both modes. In divide-by-3 mode the path through the second flip-flop is longer: CLK to B2 to S2 to N2 takes 124.7 ps at tt and 197.7 ps at ss, and A1 can only start to rise once N2 has fallen and CLK is low, then takes 55 ps at tt and 88 ps at ss. In divide-by-3 mode A1 is high 124.7 + 55.3 = 180 ps after the edge at tt (285.5 ps at ss). These stage delays of the schematic bound no clock rate of the extracted cell, and no fmax is estimated from them here. The locked rows ask for 3 GHz at tt and 1.8 GHz at ss, and the fmax bench of a later issue measures the extracted cell.

The figures above are from `delays.sp` on the schematic, run on the working tree at 472925d plus the uncommitted changes of issue 12, in a folder set up as for rhd_div2_1 (`corner.inc` with `.lib cornerMOSlv.lib mos_tt`, `.temp 25`, `.param vd=1.2`, and the ss equivalents with 1.08 V and 125 C).

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in four diffusion strips whose NMOS and PMOS columns line up at 0.40 um, as in rhd_div2_1. It is 29 sites wide (13.92 um by 5.04 um, 70.16 um2).

| strip | NMOS (width) | PMOS (1.24 um) | columns |
|---|---|---|---|
| first | second and third stages of the first flip-flop, XN3 to XN6 (0.88 um) | XP4 and XP5, then XP11 of the output inverter | 9 |
| second | first stage of the first flip-flop, XN0 to XN2, and XN13 of the output inverter (0.52 um) | XP0 to XP3 | 9 |
| third | XN12 of the N2 inverter and XN7 (0.52 um) | XP10 of the N2 inverter and XP6 | 5 |
| fourth | second and third stages of the second flip-flop, XN8 to XN11 (0.88 um) | XP7, then XP8 and XP9 | 9 |

The NMOS rows take two finger widths, and their diffusion runs must end at B1, S1, B2, S2, N2, Q and A2 and at one VSS source (there are nine), so they need four runs. Four strips of 32 columns in all are therefore the fewest at this pitch, and with the strap keep-outs they need at least 13.75 um, more than 28 sites give. The PMOS rows need at least five runs, because VDD has nine sources and P1 three terminals, and they take six. The first and fourth strips each carry two PMOS runs, separated by an empty gate column that leaves 0.50 um of Activ space. A row that stops and starts again in this way is built by `placement.py` itself, since `layout/columns.py` accepts empty columns only at a strip end. The stack nodes N1, P2, M1, R1, M2 and R2 are contacted diffusions joined to nothing. N1 sits over a single contact of a 0.52 um finger, so its Metal1 is drawn up to y = 1.18 um to meet M1.d. P1 is contacted twice in the second strip, and P3 once in each of the third and fourth strips, and both are joined on Metal2.

Every column carries vertical Metal1, one wire where both rows share a net, else one wire a row. Joins between columns run on horizontal Metal2 tracks with one Via1 on each member, all between y = 0.45 um and y = 3.465 um:

| net | track centre y (um) | net | track centre y (um) |
|---|---|---|---|
| N2 | 0.55 | B2 | 2.365 |
| A2 | 1.135 and 1.955 | S1 | 2.485 |
| Q, S2 | 1.545 | P1, P3 | 2.895 |
| A1 | 2.015 | B1 | 2.955 |
| CLK | 3.365 | | |

Three rules set these heights. Where a column carries one net in its NMOS row and another in its PMOS row, the two vias stand at least 0.47 um apart (two Via1 pads of 0.29 um and M1.b), so the lower net must run on a lower track. Tracks that overlap in x stand at least 0.41 um apart. Two vias on neighbouring columns are only 0.21 um apart in x, under V1.b (0.22 um), so no track takes vias on neighbouring columns. In the fourth strip A2 reaches a gate and a drain on neighbouring columns, so it runs on two tracks, joined through the A2 drain of XN7 in the third strip. Several of these spacings are met exactly, with no margin.

| pin | column, x from the cell's left edge (um) | Metal1 | Via1 room |
|---|---|---|---|
| CLK | 0.95 | gates of XN5 and XP4, from y = 1.45 to 4.60 um | pad of 0.21 by 0.29 um centred at y = 4.20 um, 0.215 um from the Metal1 on both sides |
| Q | 2.95 | drain of XP11, from y = 1.40 to 4.60 um | the same pad, 0.47 um or more from other Metal1 |
| MC | 7.06 | gates of XN2 and XP1, from y = 1.45 to 4.60 um | the same pad, 0.215 um from the Metal1 on both sides |

The pins stand 2.00 um and 4.11 um apart. Device Activ starts 0.40 um from the left edge and ends 0.49 um from the right edge, and no source column joins an edge strap.

The cell is wider than 11.04 um, so it takes one inner strap for RH.GR.d, on the VSS and VDD column in the middle of the third strip at x = 8.77 um. Its stripe contacts leave gaps of 8.60 um and 4.98 um to those of the edge straps.

The GDS, LEF and extracted netlist are built by `make library`, as for every cell. The cell passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and routed in `signoff run signoff/rhd.toml` on the working tree that became commit 16f1ca7, where LVS matched its 26 devices and 5 ports and the extracted wiring is 21.43 fF.

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_presc23_1 | 29 | 5.04 | 70.16 | 0.72 |
| two sg13g2_dfrbpq_1 | 2 x 27 (of 0.48 um) | 3.78 | 97.98 | 1 |

The kit has no prescaler cell. A divide-by-2/3 from the kit takes two flip-flops, and sg13g2_dfrbpq_1 is the nearest. The gate into the first flip-flop and the inverters would come on top of the two flip-flops.

## Figures

The ratio bench in both modes and across changes of MC is described in the library's Results note, section Prescaler, and the characterised timing in its Characterisation note, section Prescaler. In the signoff run of commit 16f1ca7 the cell divided from every start state in both modes and after all 40 changes of MC, with no wrong sample, a lock of 0 output periods and no breach at tt, ss and ff.
