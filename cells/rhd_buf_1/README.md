# rhd_buf_1

Buffer, X = A, five sites (2.40 um by 5.04 um, 12.10 um2). It is the clock and output buffer of the block.

| port | direction |
|---|---|
| A | input |
| X | output |
| VDD, VSS | supply |

## Sizing

| device | stage | type | drain, gate, source | W (um) | L (um) |
|---|---|---|---|---|---|
| XN0 | input | sg13_lv_nmos | Y1, A, VSS | 0.60 | 0.13 |
| XP0 | input | sg13_lv_pmos | Y1, A, VDD | 0.74 | 0.13 |
| XN1 | output | sg13_lv_nmos | X, Y1, VSS | 0.88 | 0.13 |
| XP1 | output | sg13_lv_pmos | X, Y1, VDD | 1.24 | 0.13 |

The output stage fills both template zones (0.88 um and 1.24 um), so it drives a little more than rhd_inv_1 (0.74 um and 1.24 um). The input stage has 1.34 um of gate width against the inverter's 1.98 um. Its extracted input capacitance is 3.55 fF at tt, against 3.91 fF for rhd_inv_1's A, because the wiring of A adds to the gates.

A fanout estimate by gate width sets the split. The output stage is 1.58 times the input stage. Driving four rhd_inv_1 inputs (7.92 um of gate width), the output stage sees a fanout of 3.7, so the path effort is 5.9, whose best split is 2.4 per stage. The uneven split costs the buffer little, because the output stage sets most of the delay, and the smaller input stage keeps the load on the driving gate below an inverter's. A rhd_dfftg_1 clock pin (15.2 fF) is a fanout of about 3.6 for the output stage, whose gates take about 4.2 fF.

The PMOS of the input stage is held to 0.74 um by the layout (see Layout), so the NMOS width sets the balance of rise and fall. The deck `sizing.sp` drives the buffer from a rhd_inv_1 at tt and 1.2 V on schematic devices, with the output stage as drawn. On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `ngspice sizing.sp` (run beside the kit's `.spiceinit`, with PDK=ihp-sg13g2) gave, from A to X:

| XN0 W (um) | rise at 16.6 fF (ps) | fall at 16.6 fF (ps) | rise at 60 fF (ps) | fall at 60 fF (ps) | driving inverter's fall (ps) |
|---|---|---|---|---|---|
| 0.44 | 97.2 | 87.1 | 206.2 | 167.1 | 17.0 |
| 0.50 | 93.8 | 88.0 | 202.8 | 168.0 | 17.3 |
| 0.60 | 89.7 | 89.3 | 198.6 | 169.4 | 17.7 |
| 0.74 | 85.9 | 91.2 | 194.7 | 171.3 | 18.3 |

With 0.60 um the rise and fall agree within 0.5 ps at four inverter loads.

## Figures

On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `make layouts lef extract liberty verilog JOBS=2` gave, from the extracted cell:

| corner | A capacitance (fF) | leakage, mean of both states (pW) | A to X at 25 ps and 20 fF, rise / fall (ps) |
|---|---|---|---|
| tt | 3.55 | 108.4 | 103.1 / 104.3 |
| ss | 3.46 | 551.9 | 159.5 / 162.8 |
| ff | 3.64 | 207.2 | 69.9 / 70.6 |

## Area

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_buf_1 | 5 | 5.04 | 12.10 |
| sg13g2_buf_1 | 4 | 3.78 | 7.26 |

The buffer costs 1.67 times the kit's. Besides the taller rows, it needs a fifth site because the two stages cannot share a source (see Layout).

## Generator

The cell is drawn by our klayout.db generator (`layout/draw.py`) from `placement.py`, followed by the template pass. lclayout cannot contact a shared diffusion at the 0.48 um gate pitch (a probe saw it drop the source contacts of a two-stage buffer and still report its own LVS as passing), so it was not used.

## Layout

The stages lie in two diffusion strips, the input stage on the left and the output stage on the right, each with its source against a side strap. Each source contact column (x = 0.25 to 0.41 um and 1.99 to 2.15 um) reaches its rail through the strap, so the joined Metal1 is wider than 0.30 um over the contacts only, for less than 1.0 um. Device Activ starts 0.18 um from each side edge (pSD.c and pSD.d against the tap). All signal Metal1 keeps 0.47 um from the side edges.

- A crosses the guard band in one column (x = 0.59 to 0.75 um) over both gate contact pads of the input stage and runs up to y = 4.60 um, 0.18 um from the VDD source contacts.
- Y1 joins both drains of the input stage in one column (x = 0.97 to 1.13 um). The gate contact pads of the output stage lie against it on its right, and their GatPoly reaches right under X to the output stage's gates, so Y1 never crosses X on Metal1.
- X joins both drains of the output stage in one column (x = 1.48 to 1.64 um), up to y = 4.60 um. The pins stand 0.89 um apart.

Sharing one source diffusion between the stages would put Y1 and X at the side edges and A between Y1 and the output stage's gates, so Y1 would have to cross A on Metal2. Two strips fit in the same five sites and leave the cell without Metal2.

A Via1 pad (0.21 by 0.29 um) fits on each pin with M1.b to all other Metal1:

| pin | via centre y (um) | via centre x at y = 4.20 um |
|---|---|---|
| A | 1.455 to 3.185, and 4.18 to 4.495 | 0.685 to 0.695 |
| X | 0.625 to 4.495 | 1.485 to 1.635 |

At y = 4.20 um the pad on A is held between the VDD source contacts and Y1. The 0.74 um PMOS of the input stage ends its contact Metal1 at y = 3.99 um, low enough that the pad keeps M1.b to both corners. A wider PMOS would raise the contacts and close that room.
