# Planted faults

Each patch here is a deliberate test bug that signoff plants in a copy of the project, through a `[[fault]]` entry of `signoff/rhd.toml`. The fault must turn a passing check into a failing one, and a crash counts as no catch.

| patch | what it breaks | build | must fail |
|---|---|---|---|
| `cut_div2_feedback.patch` | renames the net on the gates of XP0 and XN0 of rhd_div2_1 from QB to QBCUT, in the schematic and in the placement, so the first stage no longer sees the state | redraws rhd_div2_1 from its placement | spec row div2_ratio |
| `narrow_guard_ring.patch` | narrows the template's N+ stripe to 0.20 um (2.58 to 2.78) between its contacts, with a 0.30 um pad under each contact | the template pass alone on the kept cores of every cell | spec row hardening_rules |

The cut-feedback patch changes the schematic and the layout alike, so LVS still matches and only the function breaks. The floating QBCUT leaves Q stuck at one level from most start states, so the ratio bench finds half of the 64 samples of its worst start state wrong. The patch follows the lines of the schematic and the placement that it edits, and must be made again when those lines change.

The narrowed guard ring keeps the full stripe height under each contact, because a contacted tie under 0.30 um breaks the kit's Cnt.c (0.16 um contact and 0.07 um enclosure on each side), and a pad nearer than Act.b to a side edge runs to that edge. So the kit's deck accepts the narrowed cells and only our RH.GR.a rejects them: `signoff run` with `--only drc,abutment` passed all 11 cells and the abutment check on a copy with the patch applied and the template pass rerun, and the hardening bench found 60 RH.GR.a markers there (12 on the cells, 48 on the abutted test rows). A first form of the patch, which narrowed the whole stripe, was rejected by the kit's deck on Cnt.c at every cell. The fault runs spec row hardening_rules alone; `signoff run` with a configuration holding only this fault caught it with 60 markers in 78 s on 2 cores, on the working tree at f464b22 plus this issue's changes.
