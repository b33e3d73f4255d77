# rhd

rhd is a small radiation-hardened divider cell library for IHP SG13G2, for the read-out ASICs of a beam-line detector. Every cell sits on our own 5.04 um template, which runs a guard band of a P+ and an N+ tie stripe between the NMOS and PMOS rows, so that each well is enclosed by a ring of ties in every row. Layouts are generated from each cell's schematic. The kit's low-voltage devices `sg13_lv_nmos` and `sg13_lv_pmos` are used at L = 0.13 um and 1.2 V.

## Commands

On a fresh machine, from the repository root:

```
make library    # sets up .venv, builds layouts, LEF, extracted netlists, Liberty, Verilog and the routed block
make test       # sets up and builds the same, then runs the unit tests beside signoff run signoff/rhd.toml
```

Both install what they need into `.venv` (lclayout 0.0.18 and klayout from PyPI, and pytest for the tests).

## Tools

The project needs these tools on the machine, besides Python 3.11 and GNU make:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and spec checks |
| ngspice 45 | benches and characterisation |
| Magic, Netgen, KLayout | run by `signoff`; KLayout also runs our hardening deck and the kit's LVS deck for the spacing script |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the routed block `rhd_block` (`make block`) |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rules, device models, reference cells |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the list of open items that CI prints.

## Cells

| cell | function | sites | area (um2) | generator |
|---|---|---|---|---|
| rhd_dfftg_1 | D flip-flop, rising edge, static transmission-gate latches | 23 | 55.64 | klayout.db (`layout/draw.py`) |
| rhd_inv_1 | Y = !A | 3 | 7.26 | klayout.db (`layout/draw.py`) |
| rhd_div2_1 | TSPC divide-by-2, Q toggles on every rising CLK | 15 | 36.29 | klayout.db (`layout/draw.py`) |
| rhd_presc23_1 | TSPC divide-by-2/3, MC high divides by 3 | 32 | 77.41 | klayout.db (`layout/draw.py`) |
| rhd_buf_1 | X = A, the block's clock and output buffer | 5 | 12.10 | klayout.db (`layout/draw.py`) |
| rhd_tiehi | HI = 1 | 3 | 7.26 | klayout.db (`layout/draw.py`) |
| rhd_tielo | LO = 0 | 4 | 9.68 | klayout.db (`layout/draw.py`) |
| rhd_tap | ring closure at each row end | 2 | 4.84 | klayout.db (`layout/template.py`) |
| rhd_fill_1, rhd_fill_2, rhd_fill_4 | rails, ties, stripes and straps | 1, 2, 4 | 2.42, 4.84, 9.68 | klayout.db (`layout/template.py`) |

The remaining cells of releases 1 and 2 are listed in `signoff/pending`. Each cell folder under `cells/` holds the schematic, the placement description and a README with the sizing and the choice of generator.

## Layout

| folder | contents |
|---|---|
| `tech/` | template table (`template.py`), lclayout technology file (`sg13g2_rhd.py`) with the kit rule values |
| `layout/` | lclayout driver, template pass, klayout.db generator, LEF writer |
| `cells/CELL/` | schematic, placement description, README |
| `benches/` | the study's D-Q and energy benches, the critical-charge bench, and benches of our own rows, each with its hand check |
| `hardening/` | our own hardening deck (rules RH.GR.a to RH.CS.b), its bench and test rows, and the spacing script of charge-sharing pairs |
| `block/` | the block's netlist, flow configuration and platform files, and the dense trial |
| `signoff/` | configuration, locked limits, open list |
| `char/` | characteriser, Liberty and Verilog writers, checks against the kit and second methods |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared on every run |
| `doc/` | results beside the kit, design review table, changes to the plan, characterisation, budget |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/`, `faults/` |

`signoff/rhd.limits.toml` is the locked specification. It is copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here.

The Liberty files are `lib/rhd_tt_1p20V_25C.lib`, `lib/rhd_ss_1p08V_125C.lib` and `lib/rhd_ff_1p32V_m40C.lib`, for the kit's three corners of its 1.2 V library. `doc/characterisation.md` gives the method, the grid and how the characteriser compares with the kit's own tables.

`doc/results.md` sets rhd_dfftg_1 beside the kit's sg13g2_dfrbpq_1 on the study's benches: area, D-Q delay, energy per cycle and critical charge.

`make templates` reruns the template pass alone on the cores kept in `build/core/` and `build/lclayout/`. `make lclayout-trial` runs lclayout on rhd_inv_1 and judges its result in the kit's deck (see the cell's README).
