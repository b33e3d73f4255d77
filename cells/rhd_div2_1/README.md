# rhd_div2_1

True single-phase clock (TSPC) divide-by-2, rising edge, with no reset. Q toggles on every rising edge of CLK, so it runs at half the clock frequency. It is 15 sites wide (7.20 um by 5.04 um, 36.29 um2).

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock, reaches transistor gates only |
| Q | output | CLK divided by 2, driven by a static inverter |
| VDD, VSS | supply | |

## Circuit

The core is the nine-transistor TSPC D flip-flop (positive edge) with its inverted output fed back to its input, and an output inverter so that the external load never sits on a dynamic node.

- The first stage (XP0 and XP1 in series, XN0) sets A to the inverse of QB while CLK is low.
- The second stage precharges B through XP2 while CLK is low, and while CLK is high discharges it through XN1 and XN2 in series if A is high.
- The third stage drives QB to the inverse of B while CLK is high: XP3 lifts it when B falls, XN3 and XN4 in series pull it down when B stays high. QB is fed back to the gates of XP0 and XN0.
- The output inverter (XN5, XP4) drives Q from QB.

At a rising edge QB takes the inverse of its previous value, so the cell divides by 2. The stack nodes between series devices are PA (XP0 and XP1), NB (XN1 and XN2) and NQ (XN3 and XN4).

## Power-up state

The cell has no reset. Its power-up state is declared to signoff in `signoff/rhd.toml` as `start = {QB = "vdd"}`, so Q is low at power-up. Liberty takes this as state 0, and the Verilog model takes it as its initial value.

The deck `start.sp` sets each of the 128 rail combinations of the seven nets A, B, QB, Q, PA, NB and NQ with `.ic`, with CLK starting low and starting high, and clocks the schematic at 500 MHz. After a lock window of four output periods it samples Q just before each CLK rise and counts the samples that are not within 10% of a rail or equal to the one before. At tt, all 256 starts divide, with no wrong sample after the lock window.

## Dynamic nodes

`hardening.toml` lists the three dynamic nodes with the CLK level at which each floats.

| node | floats while | how |
|---|---|---|
| A | CLK high (holds_at_clk = 1) | XP1 is off. A floats low through the high phase when QB was high at the edge, and is driven low by XN0 otherwise, once QB has risen |
| B | CLK high (holds_at_clk = 1) | XP2 is off. B floats high when A is low, and floats low once it has been discharged and A has fallen |
| QB | CLK low (holds_at_clk = 0) | XN3 is off and B is precharged, so XP3 is off too. QB floats at either level for the whole low phase |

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
| XN5 | output | Q, QB, VSS | 0.52 | output inverter, small to limit the load on QB |
| XP4 | output | Q, QB, VDD | 1.24 | shares its diffusion row with XP0 and XP1 |

Every device is one finger with L = 0.13 um, within the template's zones (0.88 um NMOS, 1.24 um PMOS). The layout gives each diffusion row of a strip one width, so XP2 takes XP3's width and XP4 takes that of XP0 and XP1.

### Loop delay

The deck `delays.sp` clocks the cell at 1 GHz and measures each stage from the 50% crossing of its input to that of its output (ps), on the schematic and on the extracted netlist:

| stage | tt | ss | tt, extracted | ss, extracted |
|---|---|---|---|---|
| CLK rise to B fall (XN1, XN2) | 45.3 | 70.8 | 44.9 | 72.1 |
| B fall to QB rise (XP3) | 45.0 | 70.6 | 42.9 | 68.7 |
| CLK rise to QB fall (XN3, XN4) | 43.0 | 66.9 | 51.3 | 81.8 |
| QB rise to A fall (XN0) | 23.4 | 38.8 | 35.9 | 60.0 |
| CLK fall to A rise (XP0, XP1) | 32.6 | 51.7 | 45.9 | 73.7 |
| CLK fall to B rise (XP2) | 27.7 | 44.3 | 33.4 | 54.3 |
| QB rise to Q fall | 49.3 | 77.6 | 54.8 | 88.0 |
| QB fall to Q rise | 42.2 | 66.3 | 46.6 | 74.4 |

The high phase must hold the longest path, CLK to B to QB: 90.3 ps at tt and 141.4 ps at ss on the schematic, 87.8 ps and 140.8 ps extracted. XP3 stops lifting QB once B is precharged again, so at 50% duty the clock can run up to about 1 / (2 x 90.3 ps) = 5.5 GHz at tt and 1 / (2 x 141.4 ps) = 3.5 GHz at ss. The low phase needs only the A rise and the B precharge (at most 73.7 ps extracted at ss). The A fall after QB rises has the rest of the period.

## Figures on the schematic and the extracted cell

The decks `fmax.sp`, `hold.sp`, `start.sp` and `delays.sp` include `bench.inc`, which clocks the cell through rhd_inv_1 from 20 ps edges and loads Q with two rhd_inv_1 inputs. Each runs in one ngspice process with one thread, in a folder that holds the decks, `bench.inc`, the netlist `rhd_div2_1.spice` (the schematic, or `build/extracted/rhd_div2_1.spice`), the kit's `libs.tech/ngspice/.spiceinit`, and a `corner.inc` with the model section, the temperature and the supply, for example `.lib cornerMOSlv.lib mos_ss`, `.temp 125` and `.param vd=1.08`. The command is `PDK=ihp-sg13g2 ngspice fmax.sp </dev/null`.

`fmax.sp` runs 50% duty clocks from 1 to 10 GHz from the declared start. At each frequency it prints two counts: the ratio errors, where Q sampled at half VDD once in every input period from 10 to 39, at the best of eight phases, equals the sample before, and the swing errors, the output periods in which Q does not come within 10% of both rails. A frequency passes with no error of either kind. `hold.sp` stretches the high or the low phase alone to 20 ns, 50 ns, 100 ns, 200 ns, 500 ns and 1 us, the other phase being 0.5 ns, and samples Q at the end of every phase of six periods. Q must hold each level within 10% of a rail over each long phase.

On 2026-12-20, on the working tree at 3e1074f plus the uncommitted changes of issue 11:

| figure | corner | schematic | extracted |
|---|---|---|---|
| highest passing clock, 50% duty (GHz) | tt, 1.20 V, 25 C | 5.5 (6.0 fails) | 5.5 (6.0 fails) |
| highest passing clock, 50% duty (GHz) | ss, 1.08 V, 125 C | 3.5 (4.0 fails) | 3.5 (4.0 fails) |
| highest clock with no ratio error (GHz) | tt | 6.5 (7.0 fails) | 6.5 (7.0 fails) |
| highest clock with no ratio error (GHz) | ss | 4.0 (4.5 fails) | 4.0 (4.5 fails) |
| longest high phase held (ns) | ff, 1.32 V, 125 C | 200 (500 fails) | 200 (500 fails) |
| longest low phase held (ns) | ff, 1.32 V, 125 C | 200 (500 fails) | 200 (500 fails) |
| start states that divide, of 256 | tt | 256 | |

The locked rows ask for 4 GHz at tt, 2.5 GHz at ss and 20 ns for each phase, so all are met on these decks. The stretch goal of 6 GHz at tt is missed on full swing: at 6 GHz and 6.5 GHz Q still divides, but in no output period does it come within 10% of both rails. Q stays high about 54 ps longer than it stays low, because its fall waits for B and then QB. A trial with XN0 and XN5 at 0.88 um and XP0, XP1 and XP4 at 1.00 um passed 6 GHz at tt on the schematic, with 3.5 GHz at ss and 200 ns for each phase, but failed 6 GHz on its extracted netlist, so it was not taken.

At ff and 125 C a long high phase fails on B floating low: leakage lifts it to about 0.5 V some 180 ns into the phase, and XN4 with XN3 then pulls QB down. A floating B high settles near 0.73 V within about 100 ns, which lets a static current flow through the third stage but leaves QB low. In a long low phase QB floating low rises to 0.6 V in about 400 ns. In these runs no dynamic node is more than 0.1 V from its rail 20 ns into a stretched phase.

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in two diffusion strips whose NMOS and PMOS columns line up at 0.40 um, as in rhd_dfftg_1. The first strip holds the output inverter and the first stage, with its NMOS row two columns shorter than its PMOS row. The second holds the third and second stages, with its PMOS row on the middle five of its nine columns. `layout/columns.py` takes a width for each strip and lets a row leave columns empty at a strip end for this. The stack nodes PA, NB and NQ are contacted diffusions joined to nothing, so that both rows keep the column pitch.

Every column carries vertical Metal1, one wire where both rows share a net. A, CLK, QB and B join their columns on horizontal Metal2 tracks at y = 1.16, 1.99, 2.40 and 2.81 um with one Via1 on each member, all between y = 0.43 um and y = 3.73 um. The gates of XN0 and XP0 reach QB through their own Via1 at x = 1.75 um on the QB track.

| pin | column, x from the cell's left edge (um) | Metal1 | Via1 room |
|---|---|---|---|
| Q | 0.55 | drains of XN5 and XP4, from y = 0.61 to 4.60 um | pad of 0.21 by 0.29 um centred at y = 4.20 um, 0.195 um from the edge strap |
| CLK | 2.55 | gate of XP1, from y = 1.845 to 4.60 um | the same pad, 0.215 um from the Metal1 on both sides |

The pins stand 2.0 um apart. Device Activ starts 0.40 um from the left edge and ends 0.39 um from the right edge, and no source column joins an edge strap. The cell is 7.20 um wide, so its two edge straps hold RH.GR.d without an inner strap.

The cell passes drc, abutment, lvs, pex, lef, original, rebuilt and routed in `signoff run build/div2cell/rhd_div2cell.toml --only drc,abutment,lvs,pex,lef,original` and `--only routed,rebuilt`, with the library rebuilt by `make library JOBS=2`.

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_div2_1 | 15 | 5.04 | 36.29 | 0.74 |
| sg13g2_dfrbpq_1 | 27 (of 0.48 um) | 3.78 | 48.99 | 1 |

The kit has no divider cell. A divide-by-2 from the kit takes a flip-flop with its inverted output fed back, and sg13g2_dfrbpq_1 is the nearest. It has only a Q output, so it would also need an inverter.
