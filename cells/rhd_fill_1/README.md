# rhd_fill_1

One-site filler (0.48 um by 5.04 um) with the rails, rail ties, both guard stripes and one strap from each stripe to its rail. It has no device and no logic, and keeps the rings of a row unbroken across a gap.

In one site the two edge straps merge into one Metal1 column over the full width, with a single contact on each stripe at the centre. The cell is drawn by the template pass alone (`layout/template.py`). Its own bench rows bound its supply current (`supply`) and the lift of its guard stripes at 1 mA (`ring_fill`).
