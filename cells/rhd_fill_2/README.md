# rhd_fill_2

Two-site filler (0.96 um by 5.04 um, 4.84 um2) with the rails, rail ties, both guard stripes and the two edge straps of the template. It has no device and no logic, and keeps the rings of a row unbroken across a gap of two sites.

The cell is drawn by the template pass alone (`layout/template.py`), like rhd_fill_1. Each edge strap is Metal1 0.16 um wide over its stripe contact, 0.09 um to 0.25 um from its side edge, so the two straps stand 0.46 um apart and a neighbour's strap stands 0.18 um from each. Its own bench rows bound its supply current (`fill2_supply`) and the lift of its guard stripes at 1 mA (`ring_fill2_p`, `ring_fill2_n`).

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_fill_2 | 2 | 5.04 | 4.84 |
| sg13g2_fill_2 | 2 | 3.78 | 3.63 |

On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `signoff sim` on a renamed copy of `signoff/rhd.toml` (with the two filler lines added to `benches/supply.sp`) gave, at tt, ss and ff alike:

| row | figure | limit |
|---|---|---|
| fill2_supply | 0 pA | at most 1 pA |
| ring_fill2_p | 28.07 mV | at most 70 mV |
| ring_fill2_n | 28.37 mV | at most 70 mV |
