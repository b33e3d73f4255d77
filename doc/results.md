# Results

These are the figures of rhd_dfftg_1 beside the kit's sg13g2_dfrbpq_1, the nearest flip-flop that the kit ships, on the same benches and the same footing: both cells are the netlists that `signoff extract` writes from their layouts, with the kit's models. All bench figures below come from the `signoff run signoff/rhd.toml` inside `.ci/run` on a clean clone of commit 0b8f02d, on 2026-12-20. The kit's cell has an asynchronous reset, which the benches hold inactive (RESET_B high).

## Area

| cell | sites | area (um2) |
|---|---|---|
| rhd_dfftg_1 | 23 of 0.48 um, 5.04 um high | 55.64 |
| sg13g2_dfrbpq_1 | 27 of 0.48 um, 3.78 um high | 48.99 |

## D-Q delay

Least sum of the data-to-clock offset and clock-to-Q over a swept data edge, every input driven by an rhd_inv_1 from 20 ps edges, Q and D each loaded by two rhd_inv_1 inputs (`benches/dq.sp`).

| corner | figure | rhd_dfftg_1 | sg13g2_dfrbpq_1 | locked limit |
|---|---|---|---|---|
| tt | D rising (ps) | 338.2 | 353.5 | |
| tt | D falling (ps) | 332.1 | 340.7 | |
| tt | mean (ps) | 335.1 | 347.1 | 350 |
| ss | D rising (ps) | 549.3 | 580.5 | |
| ss | D falling (ps) | 539.6 | 558.7 | |
| ss | mean (ps) | 544.5 | 569.6 | 560 |

`python benches/dq_check.py` on the bench's tt `post.log` gave a ratio of the bench minimum to the Liberty sum of setup and clock-to-Q of 1.059 for D rising and 1.057 for D falling, inside its bound of 0.92 to 1.12, and a rise less fall within 5 ps of Liberty's.

## Energy per cycle at tt, 100 MHz

The study's patterns and split (`benches/energy.sp`): `internal` is the flip-flop's own supply, `clock` and `data` are the supplies of the rhd_inv_1 that drive CLK and D. The energy that charges the external loads is left out.

| pattern | part | rhd_dfftg_1 (fJ) | sg13g2_dfrbpq_1 (fJ) |
|---|---|---|---|
| prbs | whole | 72.0 | 48.5 |
| prbs | internal | 41.7 | 36.4 |
| prbs | clock | 27.3 | 10.0 |
| prbs | data | 3.1 | 2.1 |
| p0101 | whole | 98.3 | 64.6 |
| p0101 | internal | 64.9 | 50.4 |
| p0101 | clock | 27.3 | 10.0 |
| p0101 | data | 6.1 | 4.2 |
| ones | whole | 45.4 | 32.1 |
| ones | internal | 18.1 | 22.1 |
| ones | clock | 27.3 | 10.0 |
| zeros | whole | 45.4 | 32.0 |
| zeros | internal | 18.1 | 22.0 |
| zeros | clock | 27.3 | 10.0 |

The clock does the same in every pattern, so its part must not move with the data. The deck runs at `reltol=1e-4`, and the bench's own rows hold the spread of the clock part over the four patterns to 1%: 0.10% for rhd_dfftg_1 and 0.34% for the kit's cell at tt. At the default tolerance the step grew on the tail of each edge and the spread was 5.2% and 7.9%. A copy of the deck with the step halved again (reltol 1.25e-5), run at all three corners on the tree that became commit d398a6d, moved the clock parts by at most 0.17% for rhd_dfftg_1 and 0.65% for the kit's cell (at ff).

The locked limit on the prbs figure is 55 fJ, with a stretch goal of 40 fJ, and rhd_dfftg_1 misses both. With the clock alone (ones, zeros) our cell spends less inside than the kit's, but its CLK pin takes 2.7 times as much from the clock driver, because CLK drives a full-width clock inverter and four full-width transmission-gate devices over long Metal2 tracks. `python benches/energy_check.py` on the tt output put the all-ones parts at 0.99 (internal, CLKB) and 0.96 (clock, CLK pin) of their C V2 estimates from the extracted capacitances, and the p0101 and prbs data parts at 0.95 of theirs (C V2 of the D net for each rising D, plus the driving inverter's own energy from its Liberty table).

## Critical charge

Least charge, over the storage nodes of `hardening.toml`, both stored states and both pulse shapes (5 ps to 50 ps and 50 ps to 200 ps), that flips the latch for good (`benches/qcrit.py`). For the kit's cell the storage nodes are net6 and net4 of the master and net5 and net2 of the slave. Each cell is struck from its settled holding state: a first run holds each written state for 1 s, every net must move by less than 2% of VDD over the last 0.9 s of it, and each strike case starts from those values and checks them again at the strike time. Every strike must deliver its stated charge within 1%, towards the other rail, and the top strike of 200 fC must drive its node past mid-supply, or the run fails.

| corner | rhd_dfftg_1 (fC) | weakest case | sg13g2_dfrbpq_1 (fC) | weakest case | locked limit (fC) |
|---|---|---|---|---|---|
| tt | 20.91 | S holding 1, short pulse | 10.25 | net6 holding 1, short pulse | 18 |
| ss | 16.57 | S holding 1, short pulse | 8.04 | net2 holding 0, short pulse | 14 |

Before the bench waited for the settled state, it struck 0.8 ns after the write edge, when the kit cell's feedback stack nodes were still moving (net9 at 0.76 V of its settled 1.03 V at tt), and it gave 9.75 and 7.76 fC for the kit's cell. Our cell's figures did not change.

`python benches/qcrit_check.py` for S holding 1 at tt found the delivered charge at 20.93 fC (1.001 of the figure). It treats S, joined to SF by the slave's open transmission gate, as one node of 13.3 fF (3.44 fF of wiring, 3.45 fF of gates and 6.45 fF of junctions and overlaps), against the restoring current of SF's inverter (110 uA at mid-supply), and finds that a short strike of 19.1 fC swings it to mid-supply. The bench's figure is 1.09 of that. The same script with `--net DB` strikes DB 25 ps after the capturing edge: 3.96 fF against the data inverter's 306 uA gives 24.45 fC, and the bench's strike needs 26.0 fC, 1.06 of it. Each ratio must lie within 1/1.4 to 1.4, so a figure wrong by a factor of 2 fails. Both were run on 2026-12-20 at commit 0b8f02d.

The same bench also strikes the clock node CLKB made inside rhd_dfftg_1, at both CLK levels, and the data inverter's output DB at five times across the capturing edge for each pulse shape. The least of these was 37.72 fC at tt and 27.48 fC at ss, a short strike on DB 75 ps before the capturing edge, against the project's rows of 18 fC and 14 fC. Some CLKB strikes are not upset at 200 fC (two cases at tt, three at ss). The run shows CLKB driven past mid-supply in each, so they are noted and left out of the least.
