# Budget

Each stage was timed in a fresh clone with an empty HOME, once on all 8 cores of the session's machine and once on 2 of them (`taskset -c 0,1`). The runs were made on 2026-12-20 at commit 05c49cb, three cells built (rhd_inv_1, rhd_tap, rhd_fill_1). The setup stage is mostly the download and install of the Python packages, so it depends on the registry more than on the cores.

| stage | command | 8 cores (s) | 2 cores (s) | budget |
|---|---|---|---|---|
| setup | `make setup` | 52.6 | 54.2 | |
| layouts | `make layouts` | 0.5 | 0.8 | 5 min, all cells |
| LEF | `make lef` | 1.1 | 1.3 | |
| extraction | `make extract` | 2.1 | 3.5 | |
| unit tests | `pytest -q tests` | 1.1 | 1.6 | |
| signoff run, whole | `signoff run signoff/rhd.toml` | 14.2 | 30.0 | 25 min |
| CI, whole | `bash .ci/run` | 72 | 94 | 60 min on 2 cores |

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
