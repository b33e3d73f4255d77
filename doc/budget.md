# Budget

Each stage was timed in a fresh clone with an empty HOME, once on all 8 cores of the session's machine and once on 2 of them (`taskset -c 0,1`). The runs were made on 2026-12-20 at commit 7b83fd5, with three cells built (rhd_inv_1, rhd_tap, rhd_fill_1) and characterised at three corners. The setup stage is mostly the download and install of the Python packages, so it depends on the registry more than on the cores. `make verilog` was timed after `make liberty` had run, and the table gives its own part.

| stage | command | 8 cores (s) | 2 cores (s) | budget |
|---|---|---|---|---|
| setup | `make setup` | 43.0 | 44.7 | |
| layouts | `make layouts` | 0.5 | 0.5 | 5 min, all cells |
| LEF | `make lef` | 0.9 | 1.0 | |
| extraction | `make extract` | 2.1 | 2.7 | |
| characterisation | `make liberty` (2 jobs) | 9.3 | 9.8 | 15 min on 2 cores |
| Verilog | `make verilog` | below 1 | below 1 | |
| unit tests | `pytest -q tests` | 30.6 | 37.2 | |
| signoff run, whole | `signoff run signoff/rhd.toml` | 14.7 | 34.3 | 25 min |
| CI, whole | `bash .ci/run` | 131 | 135 | 60 min on 2 cores |

The unit tests include four real characterisations (the kit's inverter on its 7 by 7 grid, and rhd_inv_1 at the grid centres at three corners), which take most of their time.

## Characterisation

On 2026-12-20 at commit bde5d86, `taskset -c 0,1 python -m char.run rhd_inv_1 rhd_tap rhd_fill_1 --jobs 2` took 7.8 s for the three corners (4.5 s on 8 cores with three jobs). Each corner of rhd_inv_1 is one ngspice process of 25 transients and two operating points, which took 3.1 s on one core, so a transient of the inverter costs about 0.1 s after the 0.4 s of model loading.

On 2026-12-20 at commit f32af18, `make liberty` with rhd_dfftg_1 added took 358 s on 2 cores (`taskset -c 4,5`, with other simulations running on the remaining cores of the machine). One corner of the flip-flop is one ngspice process of 442 transients (25 clock-to-Q points, 304 setup and hold trials, 112 pulse-width trials and one leakage run), and the three corners ran as two jobs, so a corner takes about 175 s on one core, or 0.4 s a transient.

An earlier estimate, made before the sequential characteriser existed, took 250 transients a corner at the kit flip-flop's 0.38 s each (from a deck made for that estimate alone and not kept in the repository) and came to 12.5 minutes for the eleven cells of release 1. The measured flip-flop needs more trials than that estimate assumed, mostly in the setup and hold bisections, which run both data edges and both ends of each bracket:

| part | runs | projection on 2 cores |
|---|---|---|
| six combinational cells, three corners | 18 processes of about 3 s | 0.5 min |
| five sequential cells, three corners | 15 processes of about 175 s | 22 min |
| total | | 22.5 min, over the 15 min budget |

This is a projection from one flip-flop, and the divider cells may cost less, but as it stands the budget is not met. The open list carries it (`plan:budget:characterisation`) until the sequential runs are shortened, for example with fewer bisection steps after the first grid point or a shorter settling time at small loads.

## Benches and the whole signoff run

The study's D-Q and energy benches and the critical-charge bench run inside `signoff run`. On 2026-12-20, on the tree committed as 9aa2680 with its documents, the whole `signoff run signoff/rhd.toml` took 348 s on 8 cores and 789 s on 2 cores (`taskset -c 6,7`, `-j 2`), within its 25 minute budget. The benches' own times, each on one core while other simulations shared the machine, were:

| bench | cells | time a corner on one core | corners run |
|---|---|---|---|
| `dq` | rhd_dfftg_1 and sg13g2_dfrbpq_1, 52 sweep points | about 3 min | tt, ss, ff |
| `energy` | both, 163 cycles | 25 s | tt, ss, ff |
| `qcrit` | both, 14 bisection steps for each node, state and shape, and for our cell's clock and input nodes | about 9.5 min (6 min ours, 3 min the kit's) | tt, ss, ff |
| `ratio` | rhd_div2_1 from 8 start states, 74 cycles at 500 MHz, 5 ps largest step | about 1.9 min | tt, ss, ff |

The repairs after the review of the first flip-flop changed two of these. The energy deck now runs at `reltol=1e-4`, which took 38 s of ngspice a corner against 26.5 s before, both timed with `/usr/bin/time ngspice -b run.sp` on the same deck run side by side. The qcrit bench now settles each written state in a run of its own and strikes 0.1 ns into each case instead of 1 ns, which took 6.5 min of one core a corner (user time of `signoff sim ... qcrit` at tt, ss and ff) against 9.8 min before, with other simulations on the machine in both runs.

The clock and input strikes, added after the timed runs above, brought the whole `signoff run` to 566 s on 8 cores at commit 83db62f. The plan runs the critical-charge bench at tt and ss only. signoff 1.6c runs a bench only at the corners that its rows name, and in the run on the working tree that became commit 16f1ca7 the qcrit bench ran at tt and ss and not at ff.

## CI, whole

At commit afe641b, with rhd_dfftg_1, its characterisation and the three study benches in place, `bash .ci/run` on a clean clone with an empty HOME took 964 s on 8 cores (other work shared the machine for part of the run) and 1381 s on 2 cores (`taskset -c 6,7`), within the 60 minute budget. The stage table at the top of this note predates the flip-flop.

The block (`make -f block/block.mk block`: platform assembly, then the flow from the netlist to `6_final.gds`) took 87 s, 97 s and 88 s in three runs on 2 cores (`taskset -c 6,7`) on the tree that became commit 3e1074f, within its 5 minute budget. The flow's own steps took 21 s to 30 s of that. signoff's routed check adds 28 s on 2 cores. The dense trial (`make dense`, to the detailed route) took 100 s and is not part of CI.

At commit 0b8f02d, after the repairs of the review of the first flip-flop, `bash .ci/run` on a clean clone with an empty HOME took 1312 s (21.9 min) on 2 cores (`taskset -c 0,1`), within the 60 minute budget. Other simulations ran on the remaining six cores during the run. Inside it, 477 unit tests took 124 s, and signoff's drc, abutment, logic, arcs and spec checks took 261 s, 270 s, 330 s, 725 s and 769 s, partly side by side.

At commit 3e1074f, with the five new row cells and the routed block, `bash .ci/run` on a clean clone with an empty HOME took 1610 s (26.8 min) on 2 cores (`taskset -c 0,1`), within the 60 minute budget, while other simulations ran on the remaining six cores. Inside it, 527 unit tests took 153 s, and signoff's logic, arcs and spec checks took 767 s, 774 s and 836 s, partly side by side.

The divider rhd_div2_1 adds one characterisation process a corner, which took 47.7 s for 82 transients and 2 operating points on one core (`taskset -c 2`), and `python -m char.run` for all ten cells at three corners with `--jobs 2` took 343.7 s on 2 cores (`taskset -c 2,3`), on the tree that became commit 04a1be0. The three sequential cells of release 1 that are not built yet (rhd_dffc2_1, rhd_dffmux_1 and rhd_presc23_1), taken at the measured flip-flop's 175 s a corner, would add 787 s on 2 jobs, 18.8 min in all, so the 15 min budget is still projected to be missed (`plan:budget:characterisation`). The ratio bench took 111 s to 116 s a corner on one core, and the fault cut_div2_feedback reruns it at three corners, which took 238 s of the spec check on 2 cores.

At commit 62e9bcc, with rhd_div2_1, its characterisation, the ratio bench and the fault cut_div2_feedback added, `bash .ci/run` on a clean clone with an empty HOME took 1771 s (29.5 min) on 2 cores (`taskset -c 0,1`), within the 60 minute budget, while another CI run shared the machine's other cores. Inside it, 651 unit tests took 140 s, and signoff's logic, arcs and spec checks took 816 s, 828 s and 907 s, partly side by side.

The prescaler rhd_presc23_1 adds one characterisation process a corner: `taskset -c 4,5 python -m char.run rhd_presc23_1 --jobs 2` took 361 s for the three corners on 2 cores, about 180 s a corner on one core, on the working tree that became commit 16f1ca7. `make library JOBS=2` for all eleven cells and the block took 621 s on that tree, with the machine's other cores free. The two flip-flops of release 1 that are not built yet (rhd_dffc2_1 and rhd_dffmux_1), taken at the measured flip-flop's 175 s a corner, would add 525 s on 2 jobs, about 19 minutes of characterisation in all, so the 15 minute budget is still projected to be missed (`plan:budget:characterisation`).

At commit 16f1ca7 the ratio bench ran five decks one after another at each corner: rhd_div2_1 from its 8 start states, the prescaler's power-up in each mode (4 start states each), and its 16 rising and 24 falling changes of MC, one cell a case. In the `signoff run` on the working tree that became commit 16f1ca7, with the machine's 8 cores shared by the run's other benches, they took 109 to 116 s, 68 to 77 s, 70 to 77 s, 151 to 164 s and 159 to 162 s, about 9.4 minutes a corner. On 2 cores (`taskset -c 6,7 signoff sim ... ratio --corner tt`, on the same tree, with another characterisation on two other cores) the bench took 576 s at tt: 84 s, 51 s, 57 s, 171 s and 207 s. The cost is set by the 5 ps largest step and the run lengths: about 0.17 s of one core a cell and nanosecond. The fault cut_div2_feedback reruns the whole bench at three corners, and the faults check took 547 s in that run. The whole `signoff run` took 19.9 minutes on 8 cores, 80 minutes of CPU time. Inside `.ci/run` on a clean clone of commit 2e53e4b on 2 cores (`taskset -c 0,1`), with an empty HOME, signoff's spec check took 1526 s and the faults check 1083 s; the whole run took 3454 s (57.6 min), within the 60 minute budget but with little room. Running the five decks two at a time, each in a folder of its own, was tried so that a corner run alone, as the fault's third corner is, would use both cores: on 2 cores (`taskset -c 4,5 signoff sim ... ratio --corner ss`) it took 333 s against about 590 s one after another. Inside `.ci/run` on 2 cores (commit 1489a4d), though, the spec check then took 2153 s against 1526 s, with each deck 2 to 3 times slower beside the logic and arcs checks, and the run had passed 62 minutes in the faults check when it was stopped. The bench now runs its decks one at a time again, each in its own folder. Shortening the prescaler's runs to one sampled output period after each change was tried and dropped: with two samples in divide-by-2 mode, a cell that kept dividing by 3 after MC fell passed at two of its three phases (`test_cell_that_keeps_dividing_by_three_after_mc_falls_fails`), so the bench keeps two sampled periods, and 36 sampled input periods after power-up.

### Hardening checks and pair search

The hardening bench runs our deck on the eleven row cells, the abutted test rows and the routed block in one KLayout process, 5.3 s on one core. The spacing bench stops before its LVS while no cell lists a pair, and with pairs it costs about 8 s of the kit's LVS a cell. signoff runs both benches once for each corner although each has `no_corners`. The qcrit bench hands the dividers to `benches/qcrit_div.py`, which runs nothing while they list no pair; a listed pair adds one bisection of 16 transients, 2% of the flip-flop's strike deck, and 17 s (rhd_div2_1) or 65 s (rhd_presc23_1) at tt. The pair searches are design steps outside CI: 404 s on two ngspice processes for rhd_dfftg_1, 324 s on one core for rhd_div2_1, and 1570 s and 4984 s on one core each for the two modes of rhd_presc23_1, all at tt on the working tree at f464b22 plus this issue's changes.

The faults check gives each fault `cores / faults` cores, so with the narrowed guard ring added each of the two faults runs on one of the 2 cores. The cut feedback would then have rerun the whole ratio bench at three corners on one core, about 27 minutes. The bench now runs the prescaler's decks only after rhd_div2_1 has divided right, so the fault costs the divide-by-2 deck alone: 88 s at tt on one core, in a copy of the tree at 78bfcba with the patch applied (`signoff sim ... ratio --corner tt`). The narrowed guard ring took 78 s on 2 cores (`signoff run` with a configuration holding this fault alone).

Loading Q of each ratio-bench copy with a capacitor in place of two rhd_inv_1 instances cut a 10 ns stretch of the rising-MC deck from 34.1 s to 28.5 s on one core, run back to back on the same core (16%); in CI the decks still took 577 to 594 s a corner, with the other checks beside them.

In the CI run of commit ee3965f (`bash .ci/run` on a clean clone with an empty HOME, on 2 cores with `taskset -c 0,1`), before the ratio bench stopped on a broken divider, the build took about 16 minutes, 1077 unit tests 348 s, and signoff's logic, arcs and spec checks 1544 s, 1622 s and 1839 s, partly side by side.

At commit 4ce2c8a, with the hardening and spacing benches, the narrowed guard ring fault, the ratio bench that stops on a broken divider and the unit tests beside signoff, `bash .ci/run` on a clean clone with an empty HOME took 2629 s (43.8 min) on 2 cores (`taskset -c 2,3`), within the 60 minute budget. For its first 21 minutes the faults check of another CI run (commit ee3965f) shared the machine's other cores. Inside it, 1081 unit tests took 480 s beside signoff, and signoff's logic, arcs and spec checks took 1327 s, 1401 s and 1524 s, partly side by side, and its faults check 183 s after them, both faults caught (60 RH.GR.a markers, 32 wrong samples).

### Dividers from every state of the cycle

On the working tree that became commit 87c0e2d, `python -m char.run` of the eleven built cells with `--jobs 2` took 516 s, with the machine's other cores free: rhd_presc23_1 157 to 186 s a corner, rhd_div2_1 42 to 48 s and rhd_dfftg_1 77 to 81 s, one ngspice process each. The lead-in of a whole cycle doubles the length of each grid run of the dividers, and the pulse widths are bisected from 4 positions (rhd_div2_1) and 10 (rhd_presc23_1) where there were 2. In the `signoff run` on the same tree, on 8 cores, the states bench took 180 to 189 s a corner: at tt its pulse decks took 16 s for rhd_div2_1 and 120 s for rhd_presc23_1, and its delay decks 18 s and 31 s.

At commit 87c0e2d, with the states bench and the characterisation from every state, `bash .ci/run` on a clean clone with an empty HOME took 1599 s (26.6 min) on 2 cores (`taskset -c 2,3`), within the 60 minute budget. For about ten minutes of it, `signoff sim` runs of four benches shared the machine's other cores. The build took about 8.5 minutes, of which the characterisation 7.4 minutes. Inside the run, 1135 unit tests took 307 s beside signoff, and signoff's logic, arcs and spec checks took 606 s, 650 s and 1001 s, partly side by side, with the states bench 149 to 195 s a corner, and its faults check 92 s after them.
