# Characterisation

Our characteriser (`char/`) writes ngspice decks around the netlist that `signoff extract` writes for each cell, with the kit's PSP models at the three locked corners, and writes one Liberty file a corner. Each cell and corner runs in one ngspice process with one thread, which loops over every arc, side state and grid point in its `.control` section with `alterparam` and `reset`. `make liberty` builds `build/lib/CORNER/rhd_CORNER.lib`, and `make verilog` writes the Verilog models from the typical file. The committed copies in `lib/` and `verilog/` are compared with the rebuilt ones on every signoff run.

The figures of rhd_inv_1 and sg13g2_inv_1 below were first made on 2026-12-20 at commit 0b88d60, and the same commands (`python -m char.midpoints rhd_inv_1 --corner C` for each corner, `python -m char.reference`, `python -m char.handcheck` and `python -m char.beside rhd_inv_1 sg13g2_inv_1`) gave them again on 2026-12-20 at commit 3e1074f, after rhd_inv_1 was redrawn for the narrow edge straps, on the Liberty that `make liberty` built at that commit. The tables below give the figures of that run. The flip-flop figures name their own run.

## Method

| item | how it is measured |
|---|---|
| input waveform | straight ramp from an ideal source; the Liberty slew is 20% to 80%, so the ramp lasts slew / 0.6 |
| delay | 50% of the input to 50% of the output |
| slew | 20% to 80% of the output |
| pin capacitance | charge delivered by the input source over the edge, over the swing, at 0.025 ns and 0.008 pF |
| internal energy | signed integral of the VDD current over the edge, less leakage over the window, and less C V2 of the load where the edge charges it |
| leakage | power delivered by every source (VDD and the inputs) in each input state, so gate leakage counts |
| side states | every state of the other inputs that sensitises an arc is run; each table entry takes the slowest |

The energy of an output fall is what VDD delivers during that edge. For rhd_inv_1 it is close to zero and, at some grid points, slightly negative, because the input edge couples charge back into VDD through the gate-drain capacitance of the PMOS. The sum of the rise and fall energies is the cell's energy per cycle, which is what signoff's arcs check compares.

## Grid

| index | values |
|---|---|
| input slew (ns) | 0.005, 0.025, 0.07, 0.18, 0.45 |
| load (pF) | 0.0005, 0.0025, 0.008, 0.02, 0.045 |

The grid was chosen so that a point between grid points is also within 5% or 2 ps of ngspice. `python -m char.midpoints rhd_inv_1` characterises rhd_inv_1 at the centre of every grid cell and compares ngspice with the bilinear interpolation of the tables, as static timing reads them. Every one of the 64 centres a corner (four tables, 16 centres) was within the bound:

| corner | centres within 5% or 2 ps | nearest the bound |
|---|---|---|
| tt | 64 of 64 | delay_rise at 0.315 ns, 0.014 pF: table 149.3 ps, ngspice 156.9 ps |
| ss | 64 of 64 | delay_rise at 0.315 ns, 0.00525 pF: table 141.2 ps, ngspice 148.1 ps |
| ff | 64 of 64 | delay_rise at 0.315 ns, 0.014 pF: table 105.8 ps, ngspice 111.2 ps |

The margin is small: the delay at the slow end of the slew range bends, and the worst centre sits at 97% of the bound. A coarser grid (0.005 to 0.9 ns, 0.0005 to 0.07 pF) missed at 17 of 64 centres at tt by up to 6.6%. The test `tests/test_reference.py` repeats the midpoint check at all three corners on every run.

## Against the kit

The same code characterised the kit's sg13g2_inv_1 from the netlist that `signoff extract` writes for it, on the kit's own 7 by 7 grid, and `python -m char.reference` compared every delay and slew entry with the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`.

| table | median error | largest error |
|---|---|---|
| cell_rise | 4.0% | 9.4% |
| cell_fall | 6.1% | 12.6% |
| rise_transition | 5.2% | 13.4% |
| fall_transition | 7.1% | 18.7% |
| all 196 entries | 5.4% | 18.7% |

Our values are lower than the kit's at 170 of the 196 entries. The largest errors are in the fall transition at the largest loads, where our slews are about 18% shorter than the kit's. The stated bound of this check is a median error within 10%, and `tests/test_reference.py` holds it on every run. A swap of rise and fall would also show here, because the kit cell's rise and fall slews differ by 21% at the median entry (its delays by 8%), which is more than the bound.

## Second methods

`python -m char.handcheck` compares one delay and the pin capacitance of rhd_inv_1 at tt with independent estimates.

- **Delay.** C dV / I with C the 0.02 pF load plus the wiring capacitance on Y from the extracted netlist, dV half the swing, and I the mean of the drain currents of the pull-down (or pull-up) at full and half output voltage, taken from DC operating points of the extracted cell. The drain junction capacitance is left out, so the estimate is expected to be low.
- **Rise over fall.** The ratio of the two estimates cancels most of what C dV / I leaves out, so it is held tighter, and it tells the rise from the fall.
- **Pin capacitance.** A constant current of 2 uA into (or out of) pin A, with the output loaded by 0.02 pF; C = I dt / dV between 20% and 80% of the swing.

| figure | second method | Liberty | Liberty / second method | bound in the test |
|---|---|---|---|---|
| fall delay at 0.005 ns, 0.02 pF | 47.2 ps | 57.4 ps | 1.22 | 0.8 to 1.5 |
| rise delay at 0.005 ns, 0.02 pF | 54.0 ps | 64.2 ps | 1.19 | 0.8 to 1.5 |
| rise over fall | 1.143 | 1.120 | 0.98 | within 8% |
| rise capacitance of A | 4.64 fF | 3.91 fF | 0.84 | 0.7 to 1.3 |
| fall capacitance of A | 4.64 fF | 3.91 fF | 0.84 | 0.7 to 1.3 |

Each bound catches a factor of 2. Swapped rise and fall delays would move the rise-over-fall ratio by 22%, beyond its 8%. The slow ramp of the second capacitance method gives the output more time to swing while the input is still moving, which raises the Miller charge, so it reads higher than charge over swing at a 0.025 ns edge.

## Flip-flops

`char/sequential.py` characterises a rising-edge D flip-flop in one ngspice process a corner, which loops over every grid point and every bisection step in its `.control` section and rewrites the input waveforms with `alter` between trials.

| item | how it is measured |
|---|---|
| clock-to-Q delay and slew | 5 clock slews by 5 loads, for Q rising and falling, with D set well before the edge |
| setup and hold | for D rising and falling, on a 3 by 3 grid of data and clock slews (0.005, 0.07 and 0.45 ns) at 0.0025 pF, by bisection of the data edge on where clock-to-Q grows by 10% over its value with an early data edge; 10 steps at the first point and 6 from the neighbouring point's result after it |
| minimum pulse width | high and low, by bisection of the pulse that still captures, the larger of the two Q edges |
| pin capacitance, energy, leakage | as for combinational cells; energy for CLK edges with Q steady and for Q edges, leakage in every state of CLK, D and Q |

A bisection whose pass end fails or whose fail end passes has no edge in its bracket, and the characterisation stops with an error rather than report the bracket end. In the typical Liberty that `make liberty` built at commit ab9dd44, the hold times of rhd_dfftg_1 are negative for sharp clock edges (−0.046 ns for D rising at 0.07 ns data and 0.005 ns clock slew) and reach +0.032 ns for D rising under the slowest clock edge (0.45 ns).

### Second methods for rhd_dfftg_1

`python -m char.handcheck_ff` gave, on 2026-12-20 at commit 3e1074f, at tt:

| figure | second method | Liberty | bound in the test |
|---|---|---|---|
| setup of D rising at 0.07 ns data and 0.005 ns clock slew | 129.6 ps | 131.6 ps | within 10% or 5 ps |
| clock-to-Q, Q rising, 0.005 ns clock slew, 0.0025 pF | 138.3 ps | 163.5 ps | Liberty over estimate 0.9 to 1.6 |

- **Setup.** A second deck sweeps the data edge in 5 ps steps from 300 ps before the clock edge to the clock edge, measures clock-to-Q at each point, and interpolates where it grows by 10% over its value with the data edge 1 ns early. It shares no code with the bisection. The falling-data setup at the same point is 156.6 ps, 19% more, so a swapped data edge would miss the bound.
- **Clock-to-Q.** The stage sum runs through CLKB falling, S charging from MB through the slave's input gate, SB falling and Q rising. Each stage is taken as an rhd_inv_1 stage, with the intrinsic delay and drive resistance read from the inverter's typical tables, and a load of the node's extracted wiring capacitance plus its gates, from the device widths in the extracted netlist at rhd_inv_1's gate capacitance an um (its pin capacitance less its own input wiring, over its gate width). It leaves out junction capacitance and the fight with the slave's feedback until CLKB has fallen, so it is expected to read low. A Q falling delay swapped in for the rising one would give 123.9 ps against the estimate, a ratio of 0.896, only just under the bound of 0.9, and a table at half its value would fall well under it. The margin against a swapped edge has shrunk from 0.87 since the inverter was redrawn, because the stage sum reads the inverter's tables.
- A first version of the estimate, run on the earlier two-finger layout, read no wiring capacitance, because the extracted netlist spells internal nets in lower case, and it left out the CLKB stage; it came to 92.8 ps against 194.4 ps. The netlist is now read without case, and CLKB is on the path because the slave's input gate conducts fully only once CLKB has fallen. On that layout the corrected estimate, still counting each node's gates as inverter inputs, gave 163.5 ps against 194.4 ps (a ratio of 1.19); the gates are now read from the netlist, because the one-finger layout changed how many the latch nodes drive.

## Dividers

`char/divider.py` characterises a divide-by-2 without reset from the start state that its `[[cell]]` entry in `signoff/rhd.toml` declares to signoff, which Liberty takes as state 0, set with `.ic` in every transient.

- **Tables in continuous operation.** Each grid run first clocks the cell through one whole cycle of the divider (two clock cycles at the run's slew and phase). The next rising edge moves Q to state 1 and the one after moves it back, so one run gives the Q rise and the Q fall at each grid point. On each falling CLK edge XP2 starts to precharge B while XN3 still conducts, so the third stage pulls a high QB part way down, and the keeper (XP5, XP6) lifts it back to VDD in the low phase. The first Q rise after `.ic` and every later one then agree (215.4 and 214.9 ps at ff, 0.45 ns and 0.045 pF, in the states bench's run of the tree that became commit 28fd9f2), and the lead-in guards the state only. Q is read before each measured edge and at the end, and a Q that misses a toggle stops the run.
- **Pulse widths from every state of the cycle.** A high pulse is bisected in the low phase before the first full edge and after one full edge, so that it acts on each state. A low pulse is bisected in the high phase after one full edge and after two, so that its rising edge acts on each state. The two states need different widths: from the start state a high pulse only has to discharge QB through XN3 and XN4 with B already high. From the other state it must first discharge B and then lift QB through XP3, which is the CLK to B to QB path. Liberty states the greatest width over the states.
- **When a pulse trial passes.** Q must sit within 10% of its rail before the pulse (the lead-in reached its state), at the end of each phase after the pulse, and after the next full rising edge, because a marginal pulse can leave Q mid-rail. From the pulse to the end of the trial Q may also spend no more than 0.5 ns in all between 20% and 80% of VDD, the states bench's bound on a single stretch, so that a pulse that leaves Q lingering before it settles is not stated. A low pulse that leaves B part way precharged lets XP3 lift the floating QB once CLK falls, so Q sags in the low phase after the pulse, and Q is read at the end of that phase too.
- **Widths below zero.** A width below zero (a clock dip that never reaches 50% and still toggles the cell) is stated as zero.
- **Time step.** The divider runs at a largest time step of 2 ps, because at 10 ps signoff's arcs check found the ff slew of Q rising 11% slow.
- **Leakage and energy.** Leakage is the DC operating point with the clock stopped at each level. With CLK stopped high, node B of the TSPC stage floats to about 0.63 V at tt and the third stage then draws 16.7 uW, which Liberty states. The charge that holds a state through one clock phase costs far less (0.3 to 40 nW on the schematic at tt, a run on the cell before the keeper). The CLK pin carries only its falling-edge energy, since every rising edge moves Q.

The bench `states` (`benches/states.py`) judges both claims of the Liberty under signoff, at every corner. It tries each min_pulse_width 5% or 2 ps above it, whichever is more, from each state of the cycle, with the pulse in the middle of a phase of an 8 ns clock. A trial fails where Q, read before each later CLK rise, is not within 10% of its rail, or where Q stays between 20% and 80% of VDD for more than 0.5 ns after the pulse. The bench also reads Q's edges at the greatest slew, at each load, on every edge after one full cycle and sets them beside the tables. Last, it clocks each cell with unequal edges, the greatest slew of the tables rising and the least falling and the other way round, at the least and the greatest load, and counts the delays more than 5% or 2 ps from the table at the rising edge's slew. Without the keepers both dividers missed there at ff, by up to 16.8%. With them no delay misses at any corner, and the worst lies 0.4% from the table for rhd_div2_1 and 1.3% for rhd_presc23_1 (tt), in `signoff sim signoff/rhd.toml states` at tt, ss and ff on the tree that became commit 28fd9f2.

The unequal-edge delays were set once beside a second simulation, a deck written apart from the bench, with an ideal clock of 5 ns period, Q on 0.5 fF and its own reading of the crossings, on the same extracted netlists at ff. It gave 129.4 ps for the Q rise of rhd_div2_1 with a 0.45 ns rise and a 0.005 ns fall and 49.9 ps the other way round, against the bench's 129.5 and 49.9 ps, and 182.9 and 69.2 ps for rhd_presc23_1 with MC low, against 186.2 and 69.7 ps.

The Verilog writer gives a divider a behavioural state register with a parameter START, whose default is the declared start state, and Q toggles on every rising CLK edge. `tests/test_div2_char.py` simulates the shipped model with iverilog from both values of START and checks the ratio and phase.

| corner | CLK-to-Q rise / fall at 0.025 ns, 0.008 pF (ps) | pulse high at 0.005 / 0.07 / 0.45 ns slew, greatest over the states (ps) | pulse low (ps) | leakage, CLK high / low |
|---|---|---|---|---|
| tt | 104.2 / 163.7 | 72.5 / 107.0 / 232.0 | 27.8 / 75.6 / 125.6 | 16.7 uW / 225 pW |
| ss | 161.4 / 260.0 | 125.0 / 151.6 / 326.6 | 42.9 / 98.6 / 223.6 | 6.93 uW / 1.43 nW |
| ff | 73.1 / 111.0 | 48.7 / 77.9 / 165.4 | 18.5 / 50.4 / 12.9 | 41.1 uW / 455 pW |

These figures are from `python -m char.run` on the working tree that became commit 28fd9f2, whose Liberty that commit holds. The cell without the keeper gave 94.8 / 142.2 ps at tt. The keeper slows Q through its load on CLK, QB and Q, and slows the Q rise on slow clock edges most, where XN3 and XN4 fight XP5 while CLK crosses. With CLK stopped low the keeper holds a high QB, so the cell no longer draws the 17.0 uW of a part-way QB at ff.

## Prescaler

`char/prescaler.py` characterises rhd_presc23_1 from its declared start, state 00 with S1 and S2 low, set with `.ic` in every transient. The clock-to-Q tables and the clock energy come from divide-by-2 mode (MC low), where the cell runs 00, 11, 00 and every rising edge moves Q, so the divider's grid runs apply unchanged, with the same lead-in of a whole cycle. The stage that drives Q is the same in both modes. The minimum pulse widths are bisected as for the divider from each state of both cycles: 00 and 11 with MC low, and 00, 01 and 11 with MC high. Liberty states the greatest. Liberty describes the cell with a `statetable` over CLK and MC with the internal nodes IS1 and IS2 (S1 and S2), written from the next-state functions in `cells/rhd_presc23_1/cell.toml`, and Q reads `!IS1`.

MC acts only in state 00, where it chooses between 11 (MC low) and 01 (MC high), so its setup and hold are bisected from the start state at the first rising edge, with Q high if the cell took MC high and low if it took MC low. A trial passes when Q is past half the supply toward the level of the MC value that the constraint asks for, 1.1 times the clock-to-Q delay after the edge, and sits within 10% of that rail at the end of the high phase and of the next low phase. Two things were learnt from signoff's arcs check, which first failed the hold of MC falling by about 6 ps at each corner:

- A mode edge inside the hold window leaves A1 part way up, and the second stage then discharges B1 slowly for as long as CLK stays high. A hold run therefore keeps CLK high 2.5 ns longer.
- MC may move the other way and back before the edge that the hold is measured against. That swings A1 and the stack nodes P1 and P2 of the merged stage, and their coupling leaves the floating S1 about 0.2 V below ground, so XP2 conducts harder and A1 rises sooner. A hold run therefore starts with MC at its new level, moves it to the old one 0.5 ns before the window, and then back.

The MC pin capacitance and energy come from MC edges with CLK held low in state 00, where each MC edge moves A1. Leakage is the DC operating point at each level of CLK and MC, as for the divider. With CLK stopped high, the dynamic nodes B1 and B2 float part way and the third stages draw current: 24.8 uW with MC low and 40.4 uW with MC high at tt on the extracted cell, and 1.04 nW with CLK stopped low at ff, where the keepers hold a high S1 and S2. The operating point with CLK high needs source stepping at ff, so `run_deck` accepts the two gmin stepping warnings of a prescaler run where ngspice reports that source stepping completed.

The Verilog writer reads the statetable into a `case` over MC, IS1 and IS2 on each rising CLK edge, with a parameter START for the power-up state. signoff is told one start state, so START defaults to it (2'b00). signoff's logic check simulates the model from its default and needs a known start there. `tests/test_presc23_char.py` simulates the shipped model with iverilog from all four states in both modes and sets the samples beside the sequence worked by hand from the state table.

| corner | CLK-to-Q rise / fall at 0.025 ns, 0.008 pF (ps) | MC setup, rise / fall, 0.07 ns both slews (ps) | MC hold, rise / fall (ps) | pulse high / low at 0.005 ns, greatest over the states (ps) | leakage, CLK high, MC low / high |
|---|---|---|---|---|---|
| tt | 137.9 / 187.7 | 13.1 / 172.5 | 32.7 / -92.2 | 91.0 / 52.1 | 24.8 / 40.4 uW |
| ss | 215.5 / 298.5 | 18.1 / 257.0 | 39.1 / -128.4 | 154.2 / 90.0 | 18.0 / 13.7 uW |
| ff | 97.1 / 125.6 | 12.3 / 121.4 | 29.8 / -63.1 | 58.9 / 29.7 | 59.8 / 107.9 uW |

A falling MC must come 172.5 ps before the edge at tt, because A1 then rises through three PMOS in series, and a rising MC 13.1 ps before it. The window of each edge (setup plus hold) is 45.8 ps for MC rising and 80.3 ps for MC falling at tt, well under a tenth of a 500 MHz period. These figures are from `python -m char.run` on the working tree that became commit 28fd9f2, whose Liberty that commit holds. The keepers on S1 and S2 (XP12 to XP15) hold a high state bit while CLK is low.

## Beside the kit

`python -m char.beside rhd_inv_1 sg13g2_inv_1` reads both typical Liberty files at a point of the kit's grid (0.0966 ns, 0.0234 pF):

| figure | rhd_inv_1 | sg13g2_inv_1 |
|---|---|---|
| area (um2) | 7.26 | 5.44 |
| leakage, mean of states (pW) | 61.4 | 63.0 |
| input capacitance (fF) | 3.91 | 2.87 |
| cell rise (ps) | 111.6 | 127.4 |
| cell fall (ps) | 105.7 | 117.8 |
| rise transition (ps) | 98.9 | 110.2 |
| fall transition (ps) | 81.9 | 88.9 |
| rise plus fall energy (fJ) | 5.19 | 3.46 |

The kit's figures come from its own characterisation, which runs about 5% slower than ours on its own cell (see above). Our inverter has a wider PMOS (1.24 um against 1.12 um), so it drives a little harder and loads its driver with 36% more input capacitance. Its energy per cycle is higher. This goes with its larger gates and its longer wires across the guard band, but the energy has not been split further.
