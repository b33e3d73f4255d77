# rhd_div2_1

True single-phase clock (TSPC) divide-by-2, rising edge, with no reset. Q toggles on every rising edge of CLK, so it runs at half the clock frequency. It is 15 sites wide (7.20 um by 5.04 um, 36.29 um2).

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock, reaches transistor gates only |
| Q | output | CLK divided by 2, driven by a static inverter |
| VDD, VSS | supply | |

## Circuit

The core is the nine-transistor TSPC D flip-flop (positive edge) with its inverted output fed back to its input, a clocked keeper on QB, and an output inverter so that the external load never sits on a dynamic node.

- The first stage (XP0 and XP1 in series, XN0) sets A to the inverse of QB while CLK is low.
- The second stage precharges B through XP2 while CLK is low, and while CLK is high discharges it through XN1 and XN2 in series if A is high.
- The third stage drives QB to the inverse of B while CLK is high: XP3 lifts it when B falls, XN3 and XN4 in series pull it down when B stays high. QB is fed back to the gates of XP0 and XN0.
- The keeper (XP5 and XP6 in series from QB to VDD, gated by CLK and Q) holds QB at VDD while CLK is low and Q is low.
- The output inverter (XN5, XP4) drives Q from QB.

At a rising edge QB takes the inverse of its previous value, so the cell divides by 2. The stack nodes between series devices are PA (XP0 and XP1), NB (XN1 and XN2), NQ (XN3 and XN4) and K (XP5 and XP6).

The keeper mends a slow falling CLK edge at ff (1.32 V, -40 C). While CLK falls, XP2 starts to precharge B before XN3 has turned off, so the third stage pulls QB part way down through XN3 and XN4, to about 1.04 V after a 0.45 ns fall and 1.21 V after a 0.005 ns fall (schematic runs of 2026-12-21 on commit 34334be, ideal clock, 5 ns period, Q on 0.5 fF). Without the keeper QB then floats at that level through the low phase, and the next rise of Q depends on the slew of the falling edge, which Liberty cannot index. With the keeper QB is back at VDD before every rising edge.

## Power-up state

The cell has no reset. Its power-up state is declared to signoff in `signoff/rhd.toml` as `start = {QB = "vdd"}`, so Q is low at power-up. Liberty takes this as state 0, and the Verilog model takes it as its initial value.

The deck `start.sp` sets each of the 128 rail combinations of the seven nets A, B, QB, Q, PA, NB and NQ with `.ic`, with CLK starting low and starting high, and clocks the schematic at 500 MHz. After a lock window of four output periods it samples Q just before each CLK rise and counts the samples that are not within 10% of a rail or equal to the one before. It has not been run since the keeper was added, and it leaves K to the operating point. The unit test `test_schematic_divides_from_every_state` of `tests/test_div2_cell.py` sets the eight rail combinations of A, B and QB on the schematic at tt and 1 GHz, and all eight divide on the working tree at commit 1975c14.

## Dynamic nodes

`hardening.toml` lists the three dynamic nodes with the CLK level at which each floats.

| node | floats while | how |
|---|---|---|
| A | CLK high (holds_at_clk = 1) | XP1 is off. A floats low through the high phase when QB was high at the edge, and is driven low by XN0 otherwise, once QB has risen |
| B | CLK high (holds_at_clk = 1) | XP2 is off. B floats high when A is low, and floats low once it has been discharged and A has fallen |
| QB | CLK low (holds_at_clk = 0) | XN3 is off and B is precharged, so XP3 is off too. While Q is low the keeper holds QB at VDD. QB low floats for the whole low phase |

Q is static. The critical-charge bench of this cell is a later issue.

## Sizing

| device | stage | drain, gate, source | W (um) | why |
|---|---|---|---|---|
| XP0 | first | PA, QB, VDD | 1.24 | two PMOS in series lift A in the low phase, so both fill the PMOS zone |
| XP1 | first | A, CLK, PA | 1.24 | as XP0 |
| XN0 | first | A, QB, VSS | 0.52 | pulls A down after QB rises, off the critical path, and kept small to limit the load on QB |
| XP2 | second | B, CLK, VDD | 1.24 | precharge of B in the low phase; it shares its diffusion row with XP3 |
| XN1 | second | B, A, NB | 0.88 | series evaluation of B on the rising edge, the first half of the critical path |
| XN2 | second | NB, CLK, VSS | 0.88 | as XN1 |
| XP3 | third | QB, B, VDD | 1.24 | lifts QB after B falls, the second half of the critical path |
| XN3 | third | QB, CLK, NQ | 0.88 | series pull-down of QB on the rising edge |
| XN4 | third | NQ, B, VSS | 0.88 | as XN3 |
| XP5 | keeper | QB, CLK, K | 0.30 | restores QB in the low phase; narrow to keep the load on CLK and QB small, which sets fmax |
| XP6 | keeper | K, Q, VDD | 0.30 | the least contacted Activ (Cnt.a + 2 Cnt.c), since a wider XP6 adds delay through the load on Q |
| XN5 | output | Q, QB, VSS | 0.52 | output inverter, small to limit the load on QB |
| XP4 | output | Q, QB, VDD | 1.24 | shares its diffusion row with XP0 and XP1 |

Every device is one finger with L = 0.13 um, within the template's zones (0.88 um NMOS, 1.24 um PMOS). The layout gives each diffusion row of a strip one width, so XP2 takes XP3's width and XP4 takes that of XP0 and XP1, except where a gate is drawn narrower than its row (XP5 and XP6).

With these sizes the extracted cell gave the same Q rise for every pair of CLK rise and fall slews of 0.005 and 0.45 ns at ff and at ff and 125 C (runs of 2026-12-21 with an ideal clock, a 5 ns period and Q on 0.5 fF), and the states bench holds it at every corner. A 1.24 um XP5, drawn first, gave 4.0 GHz at tt in `fmax.sp` against 4.5 GHz with 0.30 um.

### Loop delay

The deck `delays.sp` clocks the cell at 1 GHz and measures each stage from the 50% crossing of its input to that of its output (ps), on the schematic and on the extracted netlist. The figures come from runs of 2026-12-21 on the working tree that became the commit which narrowed XP5, the extracted netlist being that of `make library` on the same tree:

| stage | tt | ss | tt, extracted | ss, extracted |
|---|---|---|---|---|
| CLK rise to B fall (XN1, XN2) | 45.8 | 71.6 | 54.7 | 88.3 |
| B fall to QB rise (XP3) | 45.4 | 71.3 | 49.9 | 80.5 |
| CLK rise to QB fall (XN3, XN4) | 43.6 | 67.9 | 57.1 | 91.0 |
| QB rise to A fall (XN0) | 23.6 | 39.3 | 35.9 | 60.1 |
| CLK fall to A rise (XP0, XP1) | 32.8 | 52.1 | 45.4 | 73.1 |
| CLK fall to B rise (XP2) | 28.4 | 45.5 | 44.6 | 72.4 |
| QB rise to Q fall | 50.9 | 80.3 | 62.6 | 100.8 |
| QB fall to Q rise | 44.1 | 69.2 | 54.0 | 86.1 |

The high phase must hold the longest path, CLK to B to QB: 91.2 ps at tt and 142.9 ps at ss on the schematic, 104.6 ps and 168.8 ps extracted. The low phase needs only the A rise and the B precharge, and the keeper's restore of QB runs in the same phase. The A fall after QB rises has the rest of the period.

## Figures on the schematic and the extracted cell

The decks `fmax.sp`, `hold.sp`, `start.sp` and `delays.sp` include `bench.inc`, which clocks the cell through rhd_inv_1 from 20 ps edges and loads Q with two rhd_inv_1 inputs. Each runs in one ngspice process with one thread, in a folder that holds the decks, `bench.inc`, the netlist `rhd_div2_1.spice` (the schematic, or `build/extracted/rhd_div2_1.spice`), the kit's `libs.tech/ngspice/.spiceinit`, and a `corner.inc` with the model section, the temperature and the supply, for example `.lib cornerMOSlv.lib mos_ss`, `.temp 125` and `.param vd=1.08`. The command is `PDK=ihp-sg13g2 ngspice fmax.sp </dev/null`.

`fmax.sp` runs 50% duty clocks from 1 to 10 GHz from the declared start. At each frequency it prints two counts: the ratio errors, where Q sampled at half VDD once in every input period from 10 to 39, at the best of eight phases, equals the sample before, and the swing errors, the output periods in which Q does not come within 10% of both rails. A frequency passes with no error of either kind. `hold.sp` stretches the high or the low phase alone to 20 ns, 50 ns, 100 ns, 200 ns, 500 ns and 1 us, the other phase being 0.5 ns, and samples Q at the end of every phase of six periods. Q must hold each level within 10% of a rail over each long phase.

Runs of 2026-12-21 on the same tree as the loop delays:

| figure | corner | schematic | extracted |
|---|---|---|---|
| highest passing clock, 50% duty (GHz) | tt, 1.20 V, 25 C | 5.0 (5.5 fails) | 4.5 (5.0 fails) |
| highest passing clock, 50% duty (GHz) | ss, 1.08 V, 125 C | 3.0 (3.5 fails) | 2.5 (3.0 fails) |
| longest high phase held (ns) | ff, 1.32 V, 125 C | 200 (500 fails) | 200 (500 fails) |
| longest low phase held (ns) | ff, 1.32 V, 125 C | 200 (500 fails) | 200 (500 fails) |

The locked rows ask for 4 GHz at tt, 2.5 GHz at ss and 20 ns for each phase, so all are met on these decks, the ss row with no step to spare. Every failing frequency fails on swing first: Q still divides, but does not reach both rails in every output period. The high-phase path of the extracted cell is 15% longer than the schematic's at tt and 18% at ss. The stretch goal of 6 GHz at tt is missed.

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in two diffusion strips whose NMOS and PMOS columns line up at 0.40 um, as in rhd_dfftg_1. The first strip holds the output inverter and the first stage, with its NMOS row two columns shorter than its PMOS row. The second holds the third and second stages and the keeper, both rows on all nine columns:

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| NMOS | QB | CLK | NQ | B | VSS | CLK | NB | A | B |
| PMOS | B | CLK | VDD | B | QB | CLK | K | Q | VDD |

XP2 shares its CLK gate with XN3, XP3 its B gate with XN4, and XP5 its CLK gate with XN2. Column 7 is split: A reaches the gate of XN1 from below and Q the gate of XP6 from above. XP5 and XP6 are 0.30 um wide, bottom-aligned in the PMOS zone, so that their gate poly comes straight up from the PMOS pad. The PMOS Activ steps down at QB, which keeps its contacts over the full 1.24 um, and the wide Activ ends Cnt.c beyond the contact, 0.185 um from XP5's gate poly (Gat.d is 0.07 um). K has one contact on the narrow Activ, so its Metal1 is drawn up to y = 3.905 um to meet M1.d. `layout/columns.py` takes a width for each strip, a narrower width for single gates, and lets a row leave columns empty at a strip end. The stack nodes PA, NB, NQ and K are contacted diffusions joined to nothing, so that both rows keep the column pitch.

Every column carries vertical Metal1, one wire where both rows share a net. A, QB, CLK, B and Q join their columns on horizontal Metal2 tracks at y = 1.16, 1.99, 2.40, 2.81 and 3.22 um with one Via1 on each member, all between y = 0.43 um and y = 3.73 um. Column 0 of the second strip carries QB below and B above, so the QB track lies below the CLK and B tracks, with the two vias of that column 0.82 um apart. The Q track runs from the Q pin column to the gate of XP6, whose wire is drawn up to y = 3.535 um to meet M1.d. The gates of XN0 and XP0 reach QB through their own Via1 at x = 1.75 um on the QB track.

| pin | column, x from the cell's left edge (um) | Metal1 | Via1 room |
|---|---|---|---|
| Q | 0.55 | drains of XN5 and XP4, from y = 0.61 to 4.60 um | pad of 0.21 by 0.29 um centred at y = 4.20 um, 0.195 um from the edge strap |
| CLK | 2.55 | gate of XP1, from y = 2.255 to 4.60 um | the same pad, 0.215 um from the Metal1 on both sides |

The pins stand 2.0 um apart. Device Activ starts 0.40 um from the left edge and ends 0.39 um from the right edge, and no source column joins an edge strap. The cell is 7.20 um wide, so its two edge straps hold RH.GR.d without an inner strap.

The cell passes drc, abutment, lvs, pex, lef and original in `signoff run signoff/rhd.toml --only drc,abutment,lvs,pex,lef,original`, run on commit a9fce10 with the layouts and LEF built by `make library JOBS=2`.

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_div2_1 | 15 | 5.04 | 36.29 | 0.74 |
| sg13g2_dfrbpq_1 | 27 (of 0.48 um) | 3.78 | 48.99 | 1 |

The kit has no divider cell. A divide-by-2 from the kit takes a flip-flop with its inverted output fed back, and sg13g2_dfrbpq_1 is the nearest. It has only a Q output, so it would also need an inverter.
