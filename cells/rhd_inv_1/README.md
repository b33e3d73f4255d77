# rhd_inv_1

Inverter, Y = !A, three sites (1.44 um by 5.04 um, 7.26 um2).

| port | direction |
|---|---|
| A | input |
| Y | output |
| VDD, VSS | supply |

## Sizing

| device | type | W (um) | L (um) |
|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.74 | 0.13 |
| XP0 | sg13_lv_pmos | 1.24 | 0.13 |

The NMOS keeps the width of the kit's sg13g2_inv_1. The PMOS is widened to fill the template's PMOS zone (1.24 um), which brings rise and fall close together at a fanout of four. The deck `fo4.sp` drives the inverter under test from a shaping inverter and loads it with four copies, each loaded by four more, at tt and 1.2 V on schematic devices. `make sizing-inv` gave, on 2026-12-20 at commit 66d31c7:

| PMOS W (um) | fall (ps) | rise (ps) |
|---|---|---|
| 0.74 | 41.9 | 54.5 |
| 1.00 | 43.8 | 49.6 |
| 1.12 (the kit's) | 44.9 | 48.3 |
| 1.24 | 46.2 | 47.4 |

## Area

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_inv_1 | 3 | 5.04 | 7.26 |
| sg13g2_inv_1 | 3 | 3.78 | 5.44 |

Both cells are 1.44 um wide. The extra 1.26 um of height carries the guard band, so the hardened inverter costs 1.33 times the kit's area.

## Generator

The cell is drawn by our klayout.db generator (`layout/draw.py`) from `placement.py`, followed by the template pass.

lclayout was tried first. With our technology file it places the NMOS and PMOS inside the template zones and keeps GatPoly out of the guard band (its gate contacts are joined by Metal1 across the band). Where it joins a gate contact pad to its gate it leaves a notch, which failed Gat.b until the technology file listed GatPoly and Metal1 in `minimum_notch` (Gat.b and M1.b, 0.18 um) and in `connectable_layers`, so that lclayout fills it. Its result still fails M1.b after the template pass, because its routing grid does not keep wires clear of the edge straps, which lclayout does not see. Its Metal1 comes within 0.085 um to 0.15 um of the straps.

`make lclayout-trial` runs lclayout, the template pass on the kept result (`build/lclayout/rhd_inv_1/`), copies the library's other cells from `build/gds` beside it into `build/trial/gds`, and runs signoff's drc and lvs on that folder. The signoff run is made on a copy of `signoff/rhd.toml` renamed to rhd_trial, so it keeps its logs apart from the library's run. On 2026-12-20 at commit fe75790, and again at commit 5d373f7 after the edge straps were narrowed, `make lclayout-trial` gave:

| check | result |
|---|---|
| lvs | passed, 8 of 8 items |
| drc | failed on rhd_inv_1 with `M1.b` (12 markers) and no other rule; rhd_dfftg_1, rhd_tap and rhd_fill_1 passed |

lclayout draws one of two mirror-image layouts of the inverter from run to run on the same input. Both were judged and gave the same result.

## Layout and pin access

Each source contact column lies against its edge strap and reaches the rail through it. The joined Metal1 is 0.32 um wide over the contacts only (0.60 um of the NMOS and 0.94 um of the PMOS), which is under the 1.0 um parallel run that makes it wide metal for M1.e, so a neighbour's strap 0.18 um away is legal. The Activ starts 0.18 um from the side edge, because the tap's implant beside it needs pSD.c and pSD.d.

Both gate contact pads sit under one Metal1 wire for A (x = 0.43 to 0.59 um) that crosses the guard band, and Y (x = 0.85 to 1.01 um) runs from the NMOS drain past the PMOS drain up to y = 4.60 um. Each keeps M1.b (0.18 um) from the straps and 0.26 um from the other pin, so a Via1 pad (0.21 by 0.29 um) fits on either pin with M1.b on both sides:

| pin | Via1 pad, x (um) | y (um) |
|---|---|---|
| A | 0.43 to 0.64, against the pin's left edge | anywhere from 1.45 to 3.23 |
| A | 0.405 to 0.615, centred | 2.17 to 2.51, where the left strap is broken by the guard band |
| Y | 0.80 to 1.01, against the pin's right edge | anywhere from 1.15 to 4.60 |
| Y | 0.825 to 1.035, centred | 2.17 to 2.51, where the right strap is broken by the guard band |

Before the straps were narrowed (see "Changes to the plan", section Template), the straps of two abutted cells merged into wide metal, signal Metal1 kept 0.22 um from them, and the 0.50 um left between them held both pins 0.18 um apart with no room for a pad on A. OpenROAD's detailed router then found no access point for A.
