# Results

These are the figures of rhd_dfftg_1 beside the kit's sg13g2_dfrbpq_1, the nearest flip-flop that the kit ships, on the same benches and the same footing: both cells are the netlists that `signoff extract` writes from their layouts, with the kit's models. All bench figures below come from one `signoff run signoff/rhd.toml` on 2026-12-20, on the tree committed as 9aa2680. The kit's cell has an asynchronous reset, which the benches hold inactive (RESET_B high).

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

`python benches/dq_check.py` on the tt output gave a ratio of the bench minimum to the Liberty sum of setup and clock-to-Q of 1.052 for D rising and 1.047 for D falling, inside its bound of 0.92 to 1.12.

## Energy per cycle at tt, 100 MHz

The study's patterns and split (`benches/energy.sp`): `internal` is the flip-flop's own supply, `clock` and `data` are the supplies of the rhd_inv_1 that drive CLK and D. The energy that charges the external loads is left out.

| pattern | part | rhd_dfftg_1 (fJ) | sg13g2_dfrbpq_1 (fJ) |
|---|---|---|---|
| prbs | whole | 70.8 | 47.8 |
| prbs | internal | 41.7 | 36.4 |
| prbs | clock | 26.0 | 9.3 |
| prbs | data | 3.1 | 2.1 |
| p0101 | whole | 97.3 | 65.2 |
| p0101 | internal | 63.9 | 51.0 |
| p0101 | clock | 27.3 | 10.0 |
| p0101 | data | 6.1 | 4.2 |
| ones | whole | 44.6 | 31.4 |
| ones | internal | 18.3 | 22.0 |
| ones | clock | 26.3 | 9.5 |
| zeros | whole | 44.5 | 31.3 |
| zeros | internal | 18.3 | 21.8 |
| zeros | clock | 26.2 | 9.5 |

The locked limit on the prbs figure is 55 fJ, with a stretch goal of 40 fJ, and rhd_dfftg_1 misses both. With the clock alone (ones, zeros) our cell spends less inside than the kit's, but its CLK pin takes 2.8 times as much from the clock driver, because CLK drives a full-width clock inverter and four full-width transmission-gate devices over long Metal2 tracks. `python benches/energy_check.py` on the same output put the all-ones parts at 1.00 (internal, CLKB) and 0.93 (clock, CLK pin) of their C V2 estimates from the extracted capacitances.

## Critical charge

Least charge, over the storage nodes of `hardening.toml`, both stored states and both pulse shapes (5 ps to 50 ps and 50 ps to 200 ps), that flips the latch for good (`benches/qcrit.py`). For the kit's cell the storage nodes are net6 and net4 of the master and net5 and net2 of the slave.

| corner | rhd_dfftg_1 (fC) | weakest case | sg13g2_dfrbpq_1 (fC) | weakest case | locked limit (fC) |
|---|---|---|---|---|---|
| tt | 20.91 | S holding 1, short pulse | 9.75 | net6 holding 1, short pulse | 18 |
| ss | 16.57 | S holding 1, short pulse | 7.76 | net2 holding 0, short pulse | 14 |

`python benches/qcrit_check.py` for S holding 1 at tt found the delivered charge of the injected current at 20.93 fC (1.001 of the figure), and the node's extracted capacitance (2.60 fF of wiring and 3.45 fF of gates) gives C VDD = 7.26 fC, so the latch's feedback holds off almost three times the charge that would swing the bare node. The same bench also strikes the clock node CLKB made inside rhd_dfftg_1, at both CLK levels, and the data inverter's output DB at five times across the capturing edge for each pulse shape. In the `signoff run` of 2026-12-20 at commit 83db62f the least of these was 37.72 fC at tt and 27.48 fC at ss, a short strike on DB 75 ps before the capturing edge, against the project's rows of 18 fC and 14 fC. The storage-node figures above were the same in that run.
