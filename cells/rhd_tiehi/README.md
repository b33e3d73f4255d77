# rhd_tiehi

Tie-high cell, HI = 1, three sites (1.44 um by 5.04 um, 7.26 um2). It gives a gate input a constant high level through a transistor channel, so no gate of the design is wired to the supply rail.

| port | direction |
|---|---|
| HI | output |
| VDD, VSS | supply |

## Circuit and sizing

| device | type | drain, gate, source | W (um) | L (um) |
|---|---|---|---|---|
| XN0 | sg13_lv_nmos | N, N, VSS | 0.30 | 0.13 |
| XP0 | sg13_lv_pmos | HI, N, VDD | 1.24 | 0.13 |

XN0 has its gate and drain tied, so it conducts whenever N rises above its threshold and holds N at VSS. N drives the gate of XP0, which pulls HI to VDD. HI is the drain of XP0 alone, never a gate. XN0 carries no current once N has settled, so it takes the smallest contacted finger (0.30 um). XP0 fills the template's PMOS zone (1.24 um), the lowest resistance from VDD to the tied net at no cost in area.

Neither node can be flipped by a particle strike on the cell. The only diffusion on HI is the P+ drain of XP0 in the NWell, which collects holes and can only pull HI up, and the only diffusion on N is the N+ drain of XN0 in the substrate, which collects electrons and can only pull N down.

## Liberty and Verilog

Liberty gives the output its constant function, a leakage figure and no timing arc, and the Verilog model assigns the constant. The characteriser runs a cell with no input as one operating point. On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `make layouts lef extract liberty verilog JOBS=2` gave a leakage of 15.9 pW at tt, 5.6 pW at ss and 45.0 pW at ff. signoff's arcs check has no arc of this cell to simulate and does not compare its leakage.

## Area

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_tiehi | 3 | 5.04 | 7.26 |
| sg13g2_tiehi | 4 | 3.78 | 7.26 |

The kit's cell takes four of its shorter sites, so both cells have the same area.

## Generator and layout

The cell is drawn by our klayout.db generator (`layout/draw.py`) from `placement.py`, followed by the template pass. It has the stack shape of rhd_inv_1, on which lclayout fails M1.b against the straps at three sites (see rhd_inv_1's README), so lclayout was not tried.

Both sources lie against the left strap (x = 0.25 to 0.41 um) and reach their rails through it, so the joined Metal1 is wider than 0.30 um over the contacts only. Device Activ starts 0.18 um from the side edge (pSD.c and pSD.d against the tap). N runs in one Metal1 column (x = 0.76 to 0.92 um) from the drain of XN0 through both gate contact pads across the guard band, and HI continues the column above it, from the drain of XP0 up to y = 4.60 um. All signal Metal1 keeps 0.47 um from the side edges.

A Via1 pad (0.21 by 0.29 um) fits on HI with M1.b to all other Metal1 for any via centre from y = 3.555 um to 4.495 um. At y = 4.20 um its centre can lie anywhere from x = 0.765 um to 0.865 um.
