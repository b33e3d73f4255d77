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

A flip-flop costs more. The kit's sg13g2_dfrbpq_1, extracted by `signoff extract` (32 transistors), in a deck made for this estimate alone and not kept in the repository (clock and data sources, 10 fF on Q), ran 30 transients of 3 ns with a 10 ps maximum step in 11.9 s on one core, about 0.38 s each (0.74 s each for 6 ns with a 5 ps step). A flip-flop at one corner needs about 25 clock-to-Q points, 12 points of pulse width and pin capacitance, and setup and hold for two data edges on a 3 by 3 grid. With bisections of 6 steps started from the neighbouring point, that is about 250 transients, or about 95 s a corner.

| part | runs | estimate on 2 cores |
|---|---|---|
| six combinational cells, three corners | 18 processes of about 3 s | 0.5 min |
| five sequential cells, three corners | 15 processes of about 95 s | 12 min |
| total | | 12.5 min, within the 15 min budget |

The estimate rests on two assumptions that the sequential characteriser must confirm when it is timed: that 6 bisection steps from the neighbouring point suffice, and that our flip-flops cost about as much a transient as the kit's. With 10 steps from a fixed bracket the sequential part alone grows to about 19 minutes, over the budget.

The block is not built yet, so it has no time here. Its budget of 5 minutes stands until it is timed.
