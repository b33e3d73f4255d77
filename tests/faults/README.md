# Planted faults

Each patch here is a deliberate test bug that signoff plants in a copy of the project, through a `[[fault]]` entry of `signoff/rhd.toml`. The fault must turn a passing check into a failing one, and a crash counts as no catch.

| patch | what it breaks | build | must fail |
|---|---|---|---|
| `cut_div2_feedback.patch` | renames the net on the gates of XP0 and XN0 of rhd_div2_1 from QB to QBCUT, in the schematic and in the placement, so the first stage no longer sees the state | redraws rhd_div2_1 from its placement | spec row div2_ratio |

The cut-feedback patch changes the schematic and the layout alike, so LVS still matches and only the function breaks. The floating QBCUT leaves Q stuck at one level from most start states, so the ratio bench finds half of the 64 samples of its worst start state wrong. The patch follows the lines of the schematic and the placement that it edits, and must be made again when those lines change.

The guard-ring fault of the plan (`narrow_guard_ring.patch`) is not built yet and is listed in `signoff/pending`.
