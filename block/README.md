# Block

The block `rhd_block` shows that every row cell abuts, is reached by the router and passes DRC and LVS in a routed layout. Its netlist `rhd_block.v` is structural, so no synthesis runs. A shift register of four rhd_dfftg_1 drives `q` through rhd_buf_1 and `qn` through rhd_inv_1. rhd_tiehi and rhd_tielo each drive the D input of a flip-flop whose output reaches a port through rhd_buf_1, and the MC input of an rhd_presc23_1, so both ties have a real load and the flow keeps them. The prescaler held at divide-by-3 by rhd_tiehi clocks rhd_div2_1, which drives the port `sixth`. The one held at divide-by-2 by rhd_tielo drives the port `half` through rhd_buf_1. The flow adds the rest: rhd_tap at both ends of every row, the clock buffers (rhd_buf_1) and the fillers.

| port | direction | function |
|---|---|---|
| clk | input | clock of every flip-flop |
| d | input | data into the shift register |
| q | output | fourth stage, buffered |
| qn | output | fourth stage, inverted |
| high | output | flip-flop loaded from rhd_tiehi, buffered |
| low | output | flip-flop loaded from rhd_tielo, buffered |
| sixth | output | clk divided by 3 in rhd_presc23_1 with MC high, then by 2 in rhd_div2_1 |
| half | output | clk divided by 2 in rhd_presc23_1 with MC low, buffered |

The plan's chain of flip-flops clocked from the divider is not built: the shift register stays on `clk`.

## Flow

OpenROAD-flow-scripts runs the netlist through `SYNTH_NETLIST_FILES`, which copies it in place of synthesis. `make -f block/block.mk block` (or `make block` at the top) first assembles `build/platform/` from the kit's ihp-sg13g2 platform in `$FLOW_HOME`, which is copied and never edited, and from our files in `block/platform/`:

- the kit's tech LEF, our site LEF `rhd_site.lef` (site rhdSite, 0.48 by 5.04 um) and the cell LEFs, GDS and Liberty of every cell whose three views are built;
- `config.mk`, the kit's with our part appended, so that our values win. The kit sets the tie cells and the buffer with `=` after the design's file is read, so naming them in the design's `config.mk` leaves the flow asking for sg13g2_tiehi and stopping at the floorplan;
- `make_tracks.tcl` with horizontal pitches that divide the 5.04 um row and vertical pitches of 0.48 um;
- `pdn.tcl` with Metal1 follow-pins on the 0.44 um rails (10.08 um between like rails) and the kit's ring and stripes;
- `tapcell.tcl`, which puts rhd_tap at both ends of every row and no tap inside a row, because the row cells tie their own wells.

The flow's work folders stay in `build/block/rhd_block/flow`, and `6_final.odb` and `6_final.gds` are copied to `build/block/`, where signoff's routed check reads them. The design's `config.mk` keeps the netlist as written apart from the clock tree and the ties: no port buffers, no timing-driven placement (which removes buffers first) and no repair after global routing.

The core is 209 sites by 20 rows (100.32 by 100.8 um), as the kit's ring and stripes need. Its origin is at (17.28, 20.16), a multiple of the site width, the row height and both track pitches, because the floorplan snaps the core to the rows and the tracks are counted from the die's origin.

Metal1 takes a 0.36 um pitch in y (offset 0.18), not the tech LEF's 0.42. The detailed router places a pin's access via on the Metal1 tracks only, and rhd_inv_1's A takes a centred Via1 pad only at 2.34 um from the cell's bottom edge (2.70 um when flipped), between its strap ends. A 0.42 um pitch that gives the same tracks in both row flips has tracks at 2.31 or 2.52, and the router then finds no access point for A (DRT-0073). Metal2 to Metal5 keep 0.42 um in y with a 0.21 offset.

## Dense trial

`rhd_dense.v` routes the same cells at a realistic utilisation (`make -f block/block.mk dense`, to the detailed route). Eight chains of 14 flip-flops cross to the chain half the block away and to their neighbour at alternate stages, and each chain from the second on starts from the middle of the one before, so the nets run both ways. Its configuration `config_dense.mk` keeps the block's core and raises the placement density.

## Results

With the two prescalers added, on the working tree that became commit 16f1ca7, `make library JOBS=2` routed the block with no violation after detailed routing, and signoff's routed check passed all 13 items: every row cell is used as now drawn, the KLayout deck found no violation and LVS matched 235 devices. The block itself was timed at 87 s to 97 s on 2 cores on the tree that became commit 3e1074f, before the dividers, against its budget of 5 minutes.

| cell | placed |
|---|---|
| rhd_dfftg_1 | 6 |
| rhd_presc23_1 | 2 |
| rhd_div2_1 | 1 |
| rhd_buf_1 | 7 (4 in the netlist, 3 from the clock tree) |
| rhd_inv_1 | 2 (1 in the netlist, 1 from the clock tree) |
| rhd_tiehi, rhd_tielo | 2 each, one a load, from the flow's tie repair |
| rhd_tap | 40 |
| rhd_fill_1, rhd_fill_2, rhd_fill_4 | 26, 12, 946 |

| figure | block | dense trial |
|---|---|---|
| utilisation, taps included, fillers not | 8% (837 um2) | 70% (7088 um2), 66% before the clock tree |
| Metal2 (um) | 184 | 728 |
| Metal3 (um) | 139 | 1883 |
| Metal4 (um) | 161 | 505 |
| Metal5 and above (um) | 0 | 0 |
| violations after detailed routing | 0 | 0 (93, 8 and 4 after the first three iterations) |

The dense trial was run on the tree that became commit 3e1074f, before the dividers were added.
