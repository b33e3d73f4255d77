# rhd_tielo

Tie-low cell, LO = 0, four sites (1.92 um by 5.04 um, 9.68 um2). It gives a gate input a constant low level through a transistor channel, so no gate of the design is wired to the ground rail.

| port | direction |
|---|---|
| LO | output |
| VDD, VSS | supply |

## Circuit and sizing

| device | type | drain, gate, source | W (um) | L (um) |
|---|---|---|---|---|
| XP0 | sg13_lv_pmos | P, P, VDD | 0.30 | 0.13 |
| XN0 | sg13_lv_nmos | LO, P, VSS | 0.88 | 0.13 |

The cell mirrors rhd_tiehi. XP0 has its gate and drain tied, so it conducts whenever P falls below VDD by its threshold and holds P at VDD. P drives the gate of XN0, which pulls LO to VSS. LO is the drain of XN0 alone, never a gate. XP0 carries no current once P has settled, so it takes the smallest contacted finger (0.30 um), and XN0 fills the template's NMOS zone (0.88 um).

Neither node can be flipped by a particle strike on the cell. The only diffusion on LO is the N+ drain of XN0 in the substrate, which collects electrons and can only pull LO down, and the only diffusion on P is the P+ drain of XP0 in the NWell, which collects holes and can only pull P up.

## Liberty and Verilog

Liberty gives the output its constant function, a leakage figure and no timing arc, and the Verilog model assigns the constant. The characteriser runs a cell with no input as one operating point. On 2026-12-20, on the working tree at 3f6b9c7 plus the uncommitted changes of issue 10, `make layouts lef extract liberty verilog JOBS=2` gave a leakage of 21.1 pW at tt, 4.8 pW at ss and 85.9 pW at ff. signoff's arcs check has no arc of this cell to simulate and does not compare its leakage.

## Area

| cell | sites | height (um) | area (um2) |
|---|---|---|---|
| rhd_tielo | 4 | 5.04 | 9.68 |
| sg13g2_tielo | 4 | 3.78 | 7.26 |

The cell costs one site more than rhd_tiehi. LO must climb from the NMOS drain to y = 4.60 um, past the PMOS diode in the PMOS row, where the diode's source contact and drain column take x = 0.25 um to 0.92 um. Three sites leave signal Metal1 no room beyond x = 0.97 um, which is less than LO (0.16 um) and its M1.b (0.18 um) from the drain column of P.

## Generator and layout

The cell is drawn by our klayout.db generator (`layout/draw.py`) from `placement.py`, followed by the template pass. lclayout was not tried, for the reason given in rhd_tiehi's README.

Both sources lie against the left strap (x = 0.25 to 0.41 um) and reach their rails through it, so the joined Metal1 is wider than 0.30 um over the contacts only. Device Activ starts 0.18 um from the side edge (pSD.c and pSD.d against the tap). P runs in one Metal1 column (x = 0.76 to 0.92 um) from the gate contact pad of XN0 across the guard band to the gate pad and drain of XP0. LO runs in its own column (x = 1.10 to 1.26 um) from the drain of XN0 up to y = 4.60 um. All signal Metal1 keeps 0.47 um from the side edges.

A Via1 pad (0.21 by 0.29 um) fits on LO with M1.b to all other Metal1 for any via centre from y = 0.625 um to 4.495 um. At y = 4.20 um its centre can lie anywhere from x = 1.105 um to 1.255 um.
