# rhd_fill_4

Four-site filler (1.92 um by 5.04 um, 9.68 um2) with the rails, rail ties, both guard stripes and the two edge straps of the template. It has no device and no logic, and keeps the rings of a row unbroken across a gap of four sites.

The cell is drawn by the template pass alone (`layout/template.py`), like rhd_fill_1. Each edge strap is Metal1 0.16 um wide over its stripe contact, 0.09 um to 0.25 um from its side edge. The stripe contacts stand 1.42 um apart, well inside RH.GR.d (11.04 um). Its own bench rows bound its supply current (`fill4_supply`) and the lift of its guard stripes at 1 mA (`ring_fill4_p`, `ring_fill4_n`).

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_fill_4 | 4 | 5.04 | 9.68 |
| sg13g2_fill_4 | 4 | 3.78 | 7.26 |

On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `signoff sim` on a renamed copy of `signoff/rhd.toml` (with the two filler lines added to `benches/supply.sp`) gave, at tt, ss and ff alike:

| row | figure | limit |
|---|---|---|
| fill4_supply | 0 pA | at most 1 pA |
| ring_fill4_p | 28.07 mV | at most 70 mV |
| ring_fill4_n | 28.37 mV | at most 70 mV |
