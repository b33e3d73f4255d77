# rhd_dfftg_1

Rising-edge D flip-flop with static transmission-gate master and slave latches, after the traditional transmission-gate flip-flop of the comparison study (section 2, figure 2a), re-sized for 1.2 V. It is 23 sites wide (11.04 um by 5.04 um, 55.64 um2).

| port | direction | note |
|---|---|---|
| CLK | input | single-phase clock; CLKB is made inside |
| D | input | reaches the master through an inverter |
| Q | output | buffered from the slave |
| VDD, VSS | supply | |

## Circuit

CLK drives the clock inverter and the gates of the four transmission gates, and D drives the data inverter only, so every input pin connects to gates alone. The master is transparent while CLK is low: its input gate passes DB to M, and the forward inverter drives MB. While CLK is high, the master's feedback gate closes the loop from MB through the feedback inverter (MF) back to M, and the slave's input gate passes MB to S. The slave is built the same way on the other clock phase, with S, SB and SF, and the output inverter drives Q from SB, so Q equals D after the rising edge. Both latches have clocked feedback, so the cell is fully static.

## Sizing

| devices | function | NMOS W (um) | PMOS W (um) |
|---|---|---|---|
| XN0, XP0 | clock inverter, CLKB | 0.88 | 1.24 |
| XN1, XP1 | data inverter, DB | 0.88 | 1.24 |
| XN2, XP2 | master input gate | 0.88 | 1.24 |
| XN3, XP3 | master forward inverter, MB | 0.88 | 1.24 |
| XN4, XP4 | master feedback inverter, MF | 0.88 | 1.24 |
| XN5, XP5 | master feedback gate | 0.88 | 1.24 |
| XN6, XP6 | slave input gate | 0.88 | 1.24 |
| XN7, XP7 | slave forward inverter, SB | 0.88 | 1.24 |
| XN8, XP8 | slave feedback inverter, SF | 0.88 | 1.24 |
| XN9, XP9 | slave feedback gate | 0.88 | 1.24 |
| XN10, XP10 | output inverter, Q | 0.88 | 1.24 |

Every device is one finger with L = 0.13 um. The fingers fill the template's zones (0.88 um for NMOS, 1.24 um for PMOS), as in rhd_inv_1, so each stage has the inverter's near-symmetric rise and fall. One width for each row also lets every row run as one diffusion strip with shared contacts, without the jogs that mixed widths would need.

The storage loops set the critical charge. A strike that pulls a stored 1 low is fought by the PMOS of the feedback inverter through the feedback gate, and the slave node S holding 1 is the weakest case. A schematic-level bisection made while sizing (with smaller clock and input devices, the 5 ps to 50 ps pulse and a stored 1, from a script not kept in the repository) put S at 18.2 fC at tt and 13.9 fC at ss with one-finger feedback inverters, on the locked limits of 18 fC and 14 fC, and at 18.5 fC at ss with two-finger ones. The first layout therefore took two fingers for both feedback inverters, in 27 sites. The extracted cell then showed the margin to be larger than the schematic had suggested, and the D-Q delay to suffer from it:

| layout | sites | least Qcrit tt / ss (fC) | D-Q tt / ss (ps) | energy, prbs, tt (fJ) |
|---|---|---|---|---|
| two-finger feedback inverters, signoff run at commit c7f411b | 27 | 28.66 / 22.48 | 382.2 / 618.6 | 89.9 |
| one-finger feedback inverters, signoff run on the tree committed as 9aa2680 | 23 | 20.91 / 16.57 | 335.1 / 544.5 | 70.8 |
| locked limit | 30 at most | 18 / 14 at least | 350 / 560 at most | 55 at most |

With one finger the latch nodes MB and SB drive one feedback gate pair less, the slave's input meets a weaker feedback at the clock edge, and the cell loses four columns, so both D-Q rows are met and both critical-charge rows still hold with a margin of about 16% and 18%. The same change moved the CLK and CLKB tracks apart (see Layout), which cut their coupling from 4.4 fF to 1.5 fF. The energy row is still missed: the CLK pin alone takes 26 fJ a cycle against 9.7 fJ for the kit's flip-flop, from the full-width clock inverter and transmission gates and the long clock tracks. Narrower clocked devices in strips of their own are the next step, at a cost in columns and in clock-to-Q.

## Storage nodes

`hardening.toml` lists M, MB and MF, which hold while CLK is high, and S, SB and SF, which hold while CLK is low.

## Layout

The cell is drawn by our klayout.db generator from `placement.py`, in three diffusion strips whose NMOS and PMOS columns line up: the data inverter and the master, the slave, and the clock and output inverters. Columns stand 0.40 um apart, so a vertical Metal1 wire or a Via1 pad fits on any column. Every net that joins the NMOS and PMOS rows crosses the guard band as a vertical Metal1 wire. Horizontal joins run on Metal2 tracks: the data nets in the guard band, and the two clock phases once below the NMOS row and once near the PMOS row, because the NMOS and PMOS gates of a transmission gate take opposite phases. The two clock tracks of a pair never run on neighbouring tracks: below the NMOS row they leave 0.41 um between them, and above the band the SB track runs between them. Cell Metal2 lies between y = 0.45 um and y = 3.73 um, and D, CLK and Q each reach up to y = 4.60 um, so each pin can take a Via1 at y = 4.20 um above all cell Metal2. The pins stand 1.2 um or more apart. The cell is 11.04 um wide, so its two edge straps hold RH.GR.d without an inner strap.

lclayout was not tried on this cell: at the 0.48 um site it cannot place a contact between two gates, so it fails on series and fingered devices (see rhd_inv_1's README and the design review).

## Area

| cell | sites | height (um) | area (um2) | ratio |
|---|---|---|---|---|
| rhd_dfftg_1 | 23 | 5.04 | 55.64 | 1.14 |
| sg13g2_dfrbpq_1 | 27 (of 0.48 um) | 3.78 | 48.99 | 1 |

The kit's flip-flop has an asynchronous reset and no hardening. The extra area pays for the guard band, the straps and the wider column pitch that the cross-band wiring needs. The locked goal is 73.48 um2.
