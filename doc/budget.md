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

Characterisation and the block are not built yet, so they have no time here. Their budgets (15 minutes on 2 cores and 5 minutes) stand until they are timed.
