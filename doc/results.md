# Results

These are the figures of rhd_dfftg_1 beside the kit's sg13g2_dfrbpq_1, and of the routed block that uses every row cell, the nearest flip-flop that the kit ships, on the same benches and the same footing: both cells are the netlists that `signoff extract` writes from their layouts, with the kit's models. All bench figures below come from the `signoff run signoff/rhd.toml` inside `.ci/run` on a clean clone of commit 3e1074f, on 2026-12-20, after rhd_inv_1, the driver and load of every bench, was redrawn for the narrow edge straps. The critical charges do not depend on the inverter and are the same as in the run of commit 0b8f02d. The kit's cell has an asynchronous reset, which the benches hold inactive (RESET_B high).

## Area

| cell | sites | area (um2) |
|---|---|---|
| rhd_dfftg_1 | 23 of 0.48 um, 5.04 um high | 55.64 |
| sg13g2_dfrbpq_1 | 27 of 0.48 um, 3.78 um high | 48.99 |
| rhd_div2_1 | 15 of 0.48 um, 5.04 um high | 36.29 |
| rhd_presc23_1 | 32 of 0.48 um, 5.04 um high | 77.41 |

The kit has no divider, and a divide-by-2 built from its cells needs at least sg13g2_dfrbpq_1, so rhd_div2_1 takes 0.74 of that area. A divide-by-2/3 needs two of them and a gate, so rhd_presc23_1 takes at most 0.79 of that. Both dividers carry a clocked keeper on each state bit ("Changes to the plan", section Circuits), which took three more sites in rhd_presc23_1 and none in rhd_div2_1.

## D-Q delay

Least sum of the data-to-clock offset and clock-to-Q over a swept data edge, every input driven by an rhd_inv_1 from 20 ps edges, Q and D each loaded by two rhd_inv_1 inputs (`benches/dq.sp`).

| corner | figure | rhd_dfftg_1 | sg13g2_dfrbpq_1 | locked limit |
|---|---|---|---|---|
| tt | D rising (ps) | 336.3 | 351.6 | |
| tt | D falling (ps) | 330.8 | 339.1 | |
| tt | mean (ps) | 333.5 | 345.3 | 350 |
| ss | D rising (ps) | 546.3 | 577.5 | |
| ss | D falling (ps) | 537.5 | 556.0 | |
| ss | mean (ps) | 541.9 | 566.8 | 560 |

With the inverter before the narrow straps, whose input took 6% more capacitance, the means were 335.1 and 347.1 ps at tt and 544.5 and 569.6 ps at ss (CI run of commit 0b8f02d).

`python benches/dq_check.py` on the bench's tt `post.log` gave a ratio of the bench minimum to the Liberty sum of setup and clock-to-Q of 1.064 for D rising and 1.059 for D falling, inside its bound of 0.92 to 1.12, and a rise less fall within 5 ps of Liberty's (5.6 ps against 3.8 ps), at the bench's slews of that run.

## Energy per cycle at tt, 100 MHz

The study's patterns and split (`benches/energy.sp`): `internal` is the flip-flop's own supply, `clock` and `data` are the supplies of the rhd_inv_1 that drive CLK and D. The energy that charges the external loads is left out.

| pattern | part | rhd_dfftg_1 (fJ) | sg13g2_dfrbpq_1 (fJ) |
|---|---|---|---|
| prbs | whole | 71.9 | 48.5 |
| prbs | internal | 41.6 | 36.4 |
| prbs | clock | 27.3 | 10.0 |
| prbs | data | 3.0 | 2.1 |
| p0101 | whole | 98.2 | 64.7 |
| p0101 | internal | 64.8 | 50.4 |
| p0101 | clock | 27.3 | 10.1 |
| p0101 | data | 6.0 | 4.2 |
| ones | whole | 45.3 | 32.1 |
| ones | internal | 18.1 | 22.1 |
| ones | clock | 27.3 | 10.0 |
| zeros | whole | 45.3 | 32.0 |
| zeros | internal | 18.1 | 22.0 |
| zeros | clock | 27.3 | 10.0 |

The clock does the same in every pattern, so its part must not move with the data. The deck runs at `reltol=1e-4`, and the bench's own rows hold the spread of the clock part over the four patterns to 1%: 0.09% for rhd_dfftg_1 and 0.30% for the kit's cell at tt. At the default tolerance the step grew on the tail of each edge and the spread was 5.2% and 7.9%. A copy of the deck with the step halved again (reltol 1.25e-5), run at all three corners on the tree that became commit d398a6d, moved the clock parts by at most 0.17% for rhd_dfftg_1 and 0.65% for the kit's cell (at ff).

The locked limit on the prbs figure is 55 fJ, with a stretch goal of 40 fJ, and rhd_dfftg_1 misses both. With the clock alone (ones, zeros) our cell spends less inside than the kit's, but its CLK pin takes 2.7 times as much from the clock driver, because CLK drives a full-width clock inverter and four full-width transmission-gate devices over long Metal2 tracks. `python benches/energy_check.py` on the tt output put the all-ones parts at 1.01 (internal, CLKB) and 0.98 (clock, CLK pin) of their C V2 estimates from the extracted capacitances, and the p0101 and prbs data parts at 0.97 of theirs (C V2 of the D net for each rising D, plus the driving inverter's own energy from its Liberty table).

## Critical charge

Least charge, over the storage nodes of `hardening.toml`, both stored states and both pulse shapes (5 ps to 50 ps and 50 ps to 200 ps), that flips the latch for good (`benches/qcrit.py`). For the kit's cell the storage nodes are net6 and net4 of the master and net5 and net2 of the slave. Each cell is struck from its settled holding state: a first run holds each written state for 1 s, every net must move by less than 2% of VDD over the last 0.9 s of it, and each strike case starts from those values and checks them again at the strike time. Every strike must deliver its stated charge within 1%, towards the other rail, and the top strike of 200 fC must drive its node past mid-supply, or the run fails.

| corner | rhd_dfftg_1 (fC) | weakest case | sg13g2_dfrbpq_1 (fC) | weakest case | locked limit (fC) |
|---|---|---|---|---|---|
| tt | 20.91 | S holding 1, short pulse | 10.25 | net6 holding 1, short pulse | 18 |
| ss | 16.57 | S holding 1, short pulse | 8.04 | net2 holding 0, short pulse | 14 |

Before the bench waited for the settled state, it struck 0.8 ns after the write edge, when the kit cell's feedback stack nodes were still moving (net9 at 0.76 V of its settled 1.03 V at tt), and it gave 9.75 and 7.76 fC for the kit's cell. Our cell's figures did not change.

`python benches/qcrit_check.py` for S holding 1 at tt found the delivered charge at 20.93 fC (1.001 of the figure). It treats S, joined to SF by the slave's open transmission gate, as one node of 13.2 fF (3.44 fF of wiring, 3.29 fF of gates at the redrawn inverter's 1.55 fF an um, and 6.45 fF of junctions and overlaps), against the restoring current of SF's inverter (110 uA at mid-supply), and finds that a short strike of 19.0 fC swings it to mid-supply. The bench's figure is 1.10 of that. The same script with `--net DB` strikes DB 25 ps after the capturing edge: 3.96 fF against the data inverter's 306 uA gives 24.45 fC, and the bench's strike needs 26.0 fC, 1.06 of it. Each ratio must lie within 1/1.4 to 1.4, so a figure wrong by a factor of 2 fails. Both were run on 2026-12-20 at commit 3e1074f.

The same bench also strikes the clock node CLKB made inside rhd_dfftg_1, at both CLK levels, and the data inverter's output DB at five times across the capturing edge for each pulse shape. The least of these was 37.72 fC at tt and 27.48 fC at ss, a short strike on DB 75 ps before the capturing edge, against the project's rows of 18 fC and 14 fC. Some CLKB strikes are not upset at 200 fC (two cases at tt, three at ss). The run shows CLKB driven past mid-supply in each, so they are noted and left out of the least.

## Divider

rhd_div2_1 is clocked at 500 MHz through an rhd_inv_1 from 20 ps edges, with Q loaded by 7.8 fF, the input capacitance of two rhd_inv_1, from each of the eight states of its nodes A, B and QB (`benches/ratio.sp`, `benches/ratio.py`). After a lock window of four output periods, Q is sampled in the middle of 64 input periods and the samples are set against divide-by-2 at its best phase. The figures are from `signoff sim signoff/rhd.toml ratio` at tt, ss and ff on commit 817822f, the cell with its keeper. At ss the bench stops in the prescaler's case up_11_1 (section Prescaler) and prints no figure of either cell.

| corner | wrong samples, worst start | lock, output periods | breaches of the waveform | rising edges in the window (expected) |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 32 (32) |
| ss | not printed | not printed | not printed | not printed |
| ff | 0 | 0 | 0 | 32 (32) |

The locked rows div2_ratio (0 samples) and div2_lock (4 periods) and the project's row div2_glitches (0) are met at tt and ff. At ss they are unmeasured and stand in `signoff/pending`. With the feedback gates cut from QB (the planted fault cut_div2_feedback, applied to a copy of commit 817822f and run with the same command), Q sticks from all eight start states at tt, ss and ff, with no rising edge in the window, and the bench reads 32 wrong samples at each corner. signoff's faults check does not judge that catch while div2_ratio is unmeasured at ss without the fault, so the fault stands in `signoff/pending` too. The fmax and leakage benches are not built yet. The cell's own decks on its extracted netlist, with the keeper, give 4.5 GHz at tt and 2.5 GHz at ss with full swing (locked rows 4 and 2.5 GHz, stretch goal 6 GHz); at 5.0 GHz at tt and 3.0 GHz at ss Q still toggles but no longer comes within 10% of both rails. They held a 200 ns clock phase either way at ff and 125 C (rows of 20 ns). The cell's README gives the runs.

## Prescaler

rhd_presc23_1 runs on the same bench as rhd_div2_1: 500 MHz through an rhd_inv_1 from 20 ps edges, Q loaded by 7.8 fF, every solver point written with a 5 ps largest step (`benches/ratio_bench.py`, `benches/ratio_presc.py`). It powers up in each of its four states (S1, S2) in each mode, and after a lock window of four output periods Q is sampled in the middle of 36 input periods. MC is then stepped low to high in each state of the divide-by-2 cycle (00, 11) and high to low in each state of the divide-by-3 cycle (00, 01, 11), with its 50% crossing at k/8 of a period after a rising CLK edge for k = 0 to 7, 40 cases with one cell each. Each case runs one old-mode output period, then four new-mode periods of lock window and two sampled periods. The lock after a change is counted from the first rising edge after it, and the breaches from the end of its lock window. The figures are from the same runs on commit 817822f, the cell with its keepers. The bench runs the prescaler's decks only after rhd_div2_1 has divided right, so in a run where it does not, the prescaler's rows are not measured.

| corner | wrong samples, MC low | wrong samples, MC high | lock, output periods, worst of power-up and 40 changes | breaches |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 |
| ss | not printed | not printed | not printed | not printed |
| ff | 0 | 0 | 0 | 0 |

The locked rows presc23_ratio2 and presc23_ratio3 (0 samples) and presc23_lock (4 periods) and the project's row presc23_glitches (0) are met at tt and ff. Every one of the 40 changes read a lock of 0 output periods there, so from the first edge after the change every sample matched the new ratio at its best phase. MC reaches the cell before its intended offset, 32 to 35 ps at tt, 49 to 52 ps at ss and 21 to 22 ps at ff, because the inverter that drives CLK carries more load than the one that drives MC (18.6 fF against 3.2 fF of pin capacitance in the ss Liberty); the script allows a quarter of the offset spacing (62.5 ps).

At ss the bench stops in case up_11_1, where MC rises in state 11, in which it does not act. State 11 is entered from 00, so S1 and S2 both rise after the edge. MC crosses half VDD 199 ps after the rising edge at the CLK pin, and the bench reads the state 30 ps before that, when S2 has started to rise and is at 0.096 V, under 10% of VDD. It reads state 10 and ends. S2 crosses 10% of VDD 171 ps and half VDD 224 ps after the edge, inside the 0.99 ns high phase. These ss figures, and the skew of MC at ss above, were read from the records of the ss run by a script outside the repository that calls the bench's own readers, since the bench prints nothing at ss. No row asks S2 to have risen by the bench's reading instant, and the rows at ss stay open in `signoff/pending` until the bench reads the state where it has settled. The fmax, leakage and qcrit rows of the prescaler come with their benches (pending).

## Hardening rules

Every row cell, an abutted test row of three rows and the routed block are clean in our hardening deck (rules RH.GR.a to RH.CS.b), with 0 markers at every corner in the CI run of commit ee3965f; `hardening/README.md` gives each rule and target. The deck rejects a guard stripe narrowed to 0.20 um between its contacts, which the kit's deck accepts (the planted fault narrow_guard_ring).

No cell lists a charge-sharing pair. The search at tt found no double strike whose total charge lies below the lower of the two single-node critical charges: the least ratio is 1.28 for rhd_dfftg_1 (M and MF), 2.00 for rhd_div2_1 and 1.99 for rhd_presc23_1. So the spacing row pair_spacing has no pair to measure and stays on the open list. The same search gave single-node critical charges of the dividers' dynamic nodes from 2.50 to 8.18 fC at tt, against the 9 fC stretch goal, with rhd_div2_1 at 2.77 fC on A and rhd_presc23_1 at 2.50 fC on A1 (`hardening/README.md`, design step, not in CI).

## Routed block

`rhd_block` (`block/rhd_block.v`) is a shift register of four rhd_dfftg_1, with a buffered output through rhd_buf_1 and an inverted one through rhd_inv_1, two more flip-flops loaded from rhd_tiehi and rhd_tielo whose outputs reach ports through rhd_buf_1, and two rhd_presc23_1. The one whose MC comes from rhd_tiehi divides the clock by 3 and clocks rhd_div2_1, which drives the port `sixth`. The one whose MC comes from rhd_tielo divides by 2 and drives the port `half` through rhd_buf_1. OpenROAD-flow-scripts places and routes it on a core of 20 rows of 209 sites (100.32 by 100.8 um), with rhd_tap at both ends of every row and the fillers in every gap. The figures below are from `make library JOBS=2` and `signoff run signoff/rhd.toml` on the working tree that became commit 16f1ca7. The flow's tie repair gives each tie load its own tie cell, so two of each are placed. At commit 04a1be0, before the prescaler, the block routed at 7% utilisation and LVS matched 175 devices.

| cell | placed |
|---|---|
| rhd_dfftg_1 | 6 |
| rhd_presc23_1 | 2 |
| rhd_div2_1 | 1 |
| rhd_buf_1 | 7 (4 in the netlist, 3 in the clock tree) |
| rhd_inv_1 | 2 (1 in the netlist, 1 from the clock tree) |
| rhd_tiehi, rhd_tielo | 2 each |
| rhd_tap | 40 |
| rhd_fill_1, rhd_fill_2, rhd_fill_4 | 26, 12, 946 |

| figure | value |
|---|---|
| utilisation, taps included, fillers not | 8% (837 um2) |
| wire length, Metal2 / Metal3 / Metal4 / Metal5 (um) | 184 / 139 / 161 / 0 |
| violations after detailed routing | 0 |
| signoff `routed` (every row cell used as drawn, the kit's KLayout deck, LVS) | passed, 13 of 13 items, 235 devices matched |

The block's Metal1 tracks are 0.36 um apart in y, not the tech LEF's 0.42 um, because the detailed router places a pin's access via on a Metal1 track and rhd_inv_1's A takes a centred pad only 2.34 um above the cell's bottom edge (2.70 um in a flipped row). A dense trial of the same cells (`make dense`, 114 rhd_dfftg_1 at 70% utilisation, crossing chains) routed with no violation after detailed routing, with 728 um of Metal2 and 505 um of Metal4, on the tree that became commit 3e1074f. It is a measurement and is not part of CI.
