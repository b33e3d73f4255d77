# rhd_tap

Row-end cell, placed at both ends of every row, where it closes the P+ ring around the NMOS zone and the N+ ring around the PMOS zone. It has no device and no logic. It is two sites wide (0.96 um by 5.04 um).

The tap is a filler whose Metal1 covers the full width from each rail to its guard stripe. Under that metal, a vertical P+ strip joins the VSS rail tie to the P+ guard stripe, and a vertical N+ strip joins the N+ guard stripe to the VDD rail tie. Each strip is 0.30 um wide (RH.GR.a), centred in the cell, and contacted along its length between the rail tie contacts. Its NWell reaches 0.24 um (NW.e) and its pSD 0.03 um (pSD.c1) past both side edges, because at a row end its stripes and ties end at an edge with no neighbour. The cell is the same seen from either side, so either flip closes the rings at either row end.

A one-site tap cannot hold a 0.30 um strip with 0.105 um (half of Act.b) to each side edge, which is why the tap takes two sites.

The cell is drawn by `layout/template.py` (`draw_tap`). Its own bench rows bound its supply current (`supply`) and the lift of its guard stripes at 1 mA (`ring_tap`), in place of logic and timing.
