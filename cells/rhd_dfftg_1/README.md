# rhd_dfftg_1

Rising-edge D flip-flop with static transmission-gate master and slave latches, after the traditional transmission-gate flip-flop of the comparison study (section 2, figure 2a), re-sized for 1.2 V. It is 27 sites wide (12.96 um by 5.04 um, 65.32 um2).

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock; CLKB is made inside |
| D | input | reaches the master through an inverter |
| Q | output | buffered from the slave |
| VDD, VSS | supply | |

## Circuit

CLK drives the clock inverter and the gates of the four transmission gates, and D drives the data inverter only, so every input pin connects to gates alone. The master is transparent while CLK is low: its input gate passes DB to M, and the forward inverter drives MB. While CLK is high, the master's feedback gate closes the loop from MB through the feedback inverter (MF) back to M, and the slave's input gate passes MB to S. The slave is built the same way on the other clock phase, with S, SB and SF, and the output inverter drives Q from SB, so Q equals D after the rising edge. Both latches have clocked feedback, so the cell is fully static.

## Sizing

| devices | function | NMOS W (um) | PMOS W (um) | fingers |
|---|---|---|---|---|
| XN0, XP0 | clock inverter, CLKB | 0.88 | 1.24 | 1 |
| XN1, XP1 | data inverter, DB | 0.88 | 1.24 | 1 |
| XN2, XP2 | master input gate | 0.88 | 1.24 | 1 |
| XN3, XP3 | master forward inverter, MB | 0.88 | 1.24 | 1 |
| XN4, XP4 | master feedback inverter, MF | 1.76 | 2.48 | 2 |
| XN5, XP5 | master feedback gate | 0.88 | 1.24 | 1 |
| XN6, XP6 | slave input gate | 0.88 | 1.24 | 1 |
| XN7, XP7 | slave forward inverter, SB | 0.88 | 1.24 | 1 |
| XN8, XP8 | slave feedback inverter, SF | 1.76 | 2.48 | 2 |
| XN9, XP9 | slave feedback gate | 0.88 | 1.24 | 1 |
| XN10, XP10 | output inverter, Q | 0.88 | 1.24 | 1 |

Every device has L = 0.13 um. The fingers fill the template's zones (0.88 um for NMOS, 1.24 um for PMOS), as in rhd_inv_1, so each stage has the inverter's near-symmetric rise and fall. One width for each row also lets every row run as one diffusion strip with shared contacts, without the jogs that mixed widths would need.

The storage loops are the hardened part. A strike that pulls a stored 1 low is fought by the PMOS of the feedback inverter through the feedback gate, and that path sets the least critical charge. A schematic-level bisection made while sizing, with the 5 ps to 50 ps pulse and a stored 1 struck towards 0 (a script not kept in the repository), gave the following at the slave node S, the weaker of the two latches:

| variant | S at tt (fC) | S at ss (fC) |
|---|---|---|
| one finger everywhere, smaller clock and input devices | 18.2 | 13.9 |
| the same with two-finger feedback inverters | | 18.5 |
| the same with two-finger feedback gates instead | | 19.0 |
| the same with two-finger forward inverters instead | | 15.3 |
| the sizes above (two-finger feedback inverters) | 24.8 | 18.9 |

The locked limits are 18 fC at tt and 14 fC at ss. One finger everywhere sits on the limits, and a wider forward inverter helps little, because the strike wins by outrunning the restoring path. Doubling the feedback inverters gives the margin without loading the clock, so it was chosen over doubling the feedback gates. With the final sizes the master node M gave 28.0 fC at tt and 21.4 fC at ss in the same run, and the 50 ps to 200 ps pulse needed about twice the charge of the short one at both nodes. The critical-charge bench will measure the extracted cell over every storage node, stored state and pulse shape.

## Storage nodes

`hardening.toml` lists M, MB and MF, which hold while CLK is high, and S, SB and SF, which hold while CLK is low.

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in three diffusion strips whose NMOS and PMOS columns line up: the data inverter and the master, the slave, and the clock and output inverters. Columns stand 0.40 um apart, so a vertical Metal1 wire or a Via1 pad fits on any column. Every net that joins the NMOS and PMOS rows crosses the guard band as a vertical Metal1 wire. Horizontal joins run on Metal2 tracks: the data nets in the guard band, and the two clock phases once below the NMOS row and once above the PMOS row, because the NMOS and PMOS gates of a transmission gate take opposite phases. Cell Metal2 lies between y = 0.55 um and y = 3.73 um, and D, CLK and Q each reach up to y = 4.60 um, so each pin can take a Via1 at y = 4.20 um above all cell Metal2. The pins stand 1.2 um or more apart. The cell is wider than 11.04 um, so one inner strap on the VSS and VDD column in the middle of the slave joins both guard stripes to their rails (RH.GR.d).

lclayout was not tried on this cell: at the 0.48 um site it cannot place a contact between two gates, so it fails on series and fingered devices (see rhd_inv_1's README and the design review).

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_dfftg_1 | 27 | 5.04 | 65.32 | 1.33 |
| sg13g2_dfrbpq_1 | 27 (of 0.48 um) | 3.78 | 48.99 | 1 |

The kit's flip-flop has an asynchronous reset and no hardening. The extra area pays for the guard band, the straps, the doubled feedback inverters and the wider column pitch that the cross-band wiring needs. The locked goal is 73.48 um2.
