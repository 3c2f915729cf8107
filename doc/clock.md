# Clock generator

The cell `clockgen` makes every clock of modulator2 from the external 50 % CLK and PD: the two non-overlapping phases P1 (sample, CLK high) and P2 (integrate, CLK low), an early phase of each for every path (P1E_I, P1E_Q, P2E_I, P2E_Q), the complements P1B and P2B, and the comparator clock CKC. It is built from the logic primitives Inverter, Nand2 and Nor2 only. sizing/clock.py derives the loads, the drivers, the delay elements and the limits into sizes/clock.toml, which the schematic (cells/clock/schematic.py) and the layout (cells/clock/layout.py) both read, so LVS compares two views of one set of sizes.

## Circuit

The start gate REQ2 = NOR(CLK, PD) asks for phase 2, and its inverse REQ1 for phase 1. Each phase then has the same chain:

- GO, a NOR of the request for the other phase and ON of the other phase, goes high only once the other phase's late output and its complement are both off. ON is a NAND of the inverted late output and the complement, so it stays high while either one is still on. This cross-coupled pair is what sets the non-overlap, and it is taken from the driven outputs themselves.
- Two unit inverters buffer GO into the early tap E. Four delay elements (long inverters) follow and give the late tap L.
- The early phase is NAND(E, L) through an inverting driver, so it rises with L, together with the late phase, and falls with E, a lead ahead of it. The late phase and its complement are driven from L.
- CKC is NOR(E1, PD) through a driver. It rises when P1E falls (the adder's charge is then held), and it falls when E1 rises, a lead before P1 and its early phases open, so the StrongARM is in reset through P1.

The early phases are split by path. Every top-plate switch of a path's integrators and adder hangs on that path's own early net, so the input branches of a path (b1, b2 and b3) open on one net, as the plan asks.

PD high holds REQ2 low and REQ1 high, so phase 2 stops and phase 1 stays on whatever CLK does: P1, P1E_I, P1E_Q and P2B are high, and P1B, P2, P2E_I, P2E_Q and CKC are low. Every branch then sits in its sample phase with its top plate on the summing-node common mode, the OTAs' CMFB capacitors sit across their sense capacitors, and the comparators are held in reset. After PD falls, the first falling CLK edge starts normal operation.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | external 50 % clock, 32 MHz |
| PD | input | power-down, active high |
| P1, P1B | output | sample phase and its complement (bootstrap drivers CK and CKB, CMFB) |
| P1E_I, P1E_Q | output | early sample phase of each path: top plates to the common mode |
| P2, P2B | output | integrate phase and its complement (CMFB, bottom-plate reset, DAC decoder) |
| P2E_I, P2E_Q | output | early integrate phase of each path: top plates to the summing nodes |
| CKC | output | comparator clock, high from the fall of P1E until P1 is about to open |
| VDD, VSS | supply | 1.2 V supply and ground, substrate ring |

## Phases and loads

Every gate on an output is listed in sizes/clock.toml with its source. The gate charge of each device for a full swing, with its source and drain at their bias, comes from an ngspice run of the kit's models at each corner, and every output carries 45.1 fF of block wiring besides: half the perimeter of the block at its 120,000 um2 area limit, 693 um of 0.2 um Metal3 at the area and fringe capacitance of Magic's extraction table of the kit.

| Output | Active | Drives | Load at tt (fF) | Driver stages, NMOS width (um) |
|---|---|---|---|---|
| P1 | high | 4 boot CK, 16 CMFB NMOS, 8 state-sampling drivers (allowance) | 115.1 | 1, 2, 3, 4 |
| P1B | low | 4 boot CKB, 16 CMFB PMOS, 8 state-sampling drivers (allowance) | 174.3 | 1, 3, 6 |
| P1E_I, P1E_Q | high | top-plate switches to the common mode of the path's 16 branches, both sides | 142.9 | 1, 3, 5 |
| P2 | high | 16 CMFB NMOS, 12 bottom-plate reset drivers and 24 DAC decoder inputs (allowances) | 214.7 | 1, 2, 4, 8 |
| P2B | low | 16 CMFB PMOS, 12 bottom-plate reset drivers (allowance) | 174.3 | 1, 3, 6 |
| P2E_I, P2E_Q | high | top-plate switches to the summing node of the path's 14 integrator branches, both sides | 134.7 | 1, 3, 5 |
| CKC | high | tail and four resets of each StrongARM (sizes/comparator.toml) | 62.5 | 1, 3 |

The loads lie between 0.94 and 1.07 times the tt figure over the corners. Three groups of switches are not sized by any sizing code yet, and they enter as allowances:

- the bottom-plate switches that sample the states in P1 and those that reset the bottom plates in P2 are taken to be bootstrapped like the input switches, one driver per source and side (8 and 12), each loading the phase with one boot cell's clock devices;
- the DAC decoder, which gates the bits with P2, is taken as two unit-gate inputs per DAC plate (24).

The sizing code's own transmission gates for the bottom plates (sizes/ota.toml `bottom_tg_nmos_w`, up to 418 um) are not counted, because the input switch notes reject plain transmission gates at mid-rail. The state branches' gates alone would be 14,800 um wide, about 16 pF.

## Sizing

- **Drivers.** The final stage of each output is sized from a unit inverter's 10 to 90 % edge into 200 fF at every corner, scaled to the output's load, for an edge of 0.15 ns, half the limit, which leaves room for the stage's own drains and the block's wire resistance. Every stage is whole fingers of 1.0 um NMOS and 2.0 um PMOS, tapered by at most 4 from one finger, and a late phase has one stage more than its early phases, which match the early NAND. The logic ahead of the drivers uses unit gates of two fingers of 0.5 um and 1.0 um.
- **Delay elements.** The lead comes from a chain of long inverters of one driver finger. The sizing code measures the element delay for channel lengths from 0.3 to 0.6 um at every corner, with 4 fF of wiring on each node (2.7 to 4.0 fF in the first layout's extraction), and takes the even count and length that reach 1.25 times the 0.3 ns lead at the fastest corner with the least lead at the slowest: four elements of 0.4 um, 93.9 ps each at fast_cold. The gap needs no elements of its own, because the lead chain lies in it as well.

| Limit | Value | Source |
|---|---|---|
| non-overlap | at least 0.4 ns | the plan's OTA and noise budget, fast_cold the worst case |
| early lead | at least 0.3 ns | timing contract |
| window | at least 12 ns | the OTA settling window WINDOW_S of sizing/integrator.py |
| edges | at most 0.3 ns | derived, below |
| supply current | at most 150 uA | the plan's OTA and noise budget |
| CKC reset | at least 0 | timing contract: CKC low during P1 |
| PD state | 0 outputs wrong | timing contract: every phase defined with PD high |

The window is counted from the moment the last output of a phase is fully on (90 % of the supply) to the fall of its early phase through half the supply. The OTA step deck that sized the OTAs for 12 ns already holds the switches' R C, so what the switches need beyond that window is their full gate drive, and the window starts only once they have it.

The edge limit comes from the lead. With linear edges and a lead of 0.3 ns at half the supply, the early phase is below 10 % before the late phase leaves 90 % only if an edge from 90 % to 10 % takes at most the lead. Two such edges then take 0.6 ns of the 3.6 ns that the half period leaves beyond the window.

## Early-phase branches for the block layout

The skew of the input branches, |D1 - 2D2 + D3| below 20 ps after extraction, is a block figure (finding 3 of the design review). The delay common to the whole early net cancels in it (1 - 2 + 1 = 0), so only the wiring from the net to each group of branches counts. The block layout must keep each path's early net as one driver output with the following drive and loads.

Drive of P1E_I and of P1E_Q: a final inverter of five fingers, 5 um NMOS and 10 um PMOS. Its output resistance follows from the unit inverter's edge into 200 fF.

| Corner | Falling (Ohm) | Rising (Ohm) | b1: bf1, bk1 (fF) | b2: bf2, bk2, bf2x, bk2x (fF) | b3 (fF) | whole net with wiring (fF) |
|---|---|---|---|---|---|---|
| tt | 281.3 | 309.5 | 9.94 | 7.55 | 1.08 | 142.9 |
| slow_hot | 444.1 | 474.6 | 9.14 | 7.01 | 1.02 | 134.9 |
| slow_cold | 418.9 | 438.9 | 9.14 | 7.01 | 1.02 | 135.0 |
| fast_hot | 231.4 | 223.0 | 10.74 | 8.11 | 1.15 | 150.9 |
| fast_cold | 196.1 | 199.1 | 10.82 | 8.16 | 1.16 | 151.7 |

The group loads are the top-plate switches of sizes/ota.toml on both sides of each branch, drawn as their counts of 0.36 um unit fingers. The input switch notes measure 3.69 ps of skew from the switches themselves at slow_cold (run boot), so the block's wiring may add at most 16.3 ps. If each group is fed by its own branch of resistance R from one point of the net, the wiring adds R (C1 - 2 C2 + C3), -3.86 fF times R at slow_cold, so a group branch must stay below 4.2 kOhm. The figure after the block's extraction is what counts.

## Layout

cells/clock/layout.py places the gates in seven tiers, which ancil/route.py routes inside one SubstrateRing: phase 1's early drivers, then its late, complement and CKC drivers, its control gates, the eight delay elements of both phases, phase 2's control gates, its late and complement drivers, and its early drivers. The first stage of every driver is one finger of the driver size, so each driver tier has one height and its VDD rails join into one run. Gates of one size share one drawn cell, and the script puts back the labels that the router clears once it has read them. The cell is 35.54 um x 47.00 um (1670 um2).

| Check | Result | Run |
|---|---|---|
| DRC, LVS, extraction, LEF | pass | `signoff run build/scratch_clock.toml -j 2 --out build/clock/signoff` |
| substrate ring | pass, 96, 96, 127 and 127 contacts (bottom, top, left, right) | `python3 scripts/ring_check.py` on a scratch ring list with the clockgen entry, the same entry as cells/rings.toml now holds |
| merged netlist | 278 MOS instances into 118, 217.5 fF of wiring kept | `python3 scripts/merge_fingers.py --config build/scratch_clock.toml` on `signoff extract` |

## Bench

benches/clock_timing.sp comes from benches/clock/timing.sp.in through cells/clock/benches.py, which also writes the rows fragment cells/clock/rows.toml. Every output drives its consumers of sizes/clock.toml as real devices of the kit (one instance per consumer with its multiplier, source and drain on their bias) and the 45.1 fF wiring allowance. CLK is an ideal 32 MHz clock with 0.1 ns edges. PD is high for the first 40 ns, with CLK running, and is released while CLK is high. The deck runs 200 ns at a 10 ps step limit and writes every output, CLK, PD and the supply current to clock_record.txt. benches/clock/post.py reads that record from the run folder and prints the figures, or fails and prints none on a missing, short or garbled record or a missing crossing.

- non_overlap_ns: at each CLK edge of the last three clocks, the first output of the starting phase (late, early or complement) to leave its off rail by 10 % of the supply, less the last output of the ending phase to come within 10 % of its off rail; the least over both transitions.
- early_lead_ns: the fall of each late phase at half the supply, less that of each of its early phases; the least of the four.
- window_ns: see Sizing; the least over both phases and both paths.
- edge_max_ns: the slowest 10 to 90 % edge of any output.
- supply_ua: the mean supply current over three whole clocks, the switch gates charged from VDD.
- ckc_clear_ns: P1 or an early P1 leaving its off rail, less CKC falling through 10 %.
- pd_state_errors: outputs not at their PD state 30 ns into the PD-high segment.
- ckc_delay_ns: the rise of CKC less the fall of P1E_I, at half the supply; printed, no row.

The deck sets `.options minbreak=1e-13`, because ngspice stops with a time step of 1e-23 s at a CLK edge that falls just off its time grid, and a `.nodeset` of the PD state, without which the operating point of the extracted cell at slow_cold does not converge.

## Results

Run signoff is `signoff run build/scratch_clock.toml -j 2 --out build/clock/signoff`, on the merged extracted netlist (capacitance only) at the five locked corners, with the verdict SIGNOFF PASS. Run schematic is `signoff sim build/scratch_clock.toml clock_timing --schematic --corner tt,slow_hot,slow_cold,fast_hot,fast_cold -j 2 --out build/clock/schematic`. Both ran on the working tree at commit d119bfc, with this cell's files and the comparator's sizes/comparator.toml uncommitted, and the configuration is signoff/cells.limits.toml with the rows of cells/clock/rows.toml.

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit | Run |
|---|---|---|---|---|---|---|---|---|
| non-overlap | min 0.4 | 0.9562 | 1.498 | 1.349 | 0.7512 | 0.6281 | ns | signoff |
| early lead | min 0.3 | 0.4933 | 0.7368 | 0.5684 | 0.4470 | 0.3345 | ns | signoff |
| window | min 12 | 13.86 | 12.89 | 13.22 | 14.20 | 14.46 | ns | signoff |
| edges | max 0.3 | 0.1190 | 0.1763 | 0.1632 | 0.09466 | 0.08022 | ns | signoff |
| supply current | max 150 | 98.24 | 85.64 | 85.81 | 114.1 | 112.2 | uA | signoff |
| CKC reset | min 0 | 0.4837 | 0.7233 | 0.5596 | 0.4318 | 0.3250 | ns | signoff |
| PD state | max 0 | 0 | 0 | 0 | 0 | 0 | | signoff |
| CKC delay | | -0.023 | -0.031 | -0.028 | -0.024 | -0.020 | ns | signoff |

Every row is met at every corner. The tightest are the early lead at fast_cold (0.3345 ns, 11 % above 0.3 ns) and the window at slow_hot (12.89 ns, 0.89 ns to spare). CKC rises within 31 ps of the fall of P1E_I.

| Row | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit | Run |
|---|---|---|---|---|---|---|---|
| non-overlap | 0.7567 | 1.149 | 1.017 | 0.6178 | 0.5112 | ns | schematic |
| early lead | 0.4387 | 0.6447 | 0.4985 | 0.4029 | 0.3019 | ns | schematic |
| window | 14.17 | 13.43 | 13.72 | 14.41 | 14.64 | ns | schematic |
| edges | 0.1122 | 0.1664 | 0.1543 | 0.09015 | 0.07784 | ns | schematic |
| supply current | 88.75 | 76.24 | 76.44 | 104.2 | 102.8 | uA | schematic |
| CKC reset | 0.4137 | 0.6054 | 0.4683 | 0.3775 | 0.2842 | ns | schematic |

The extracted cell carries 217.5 fF of wiring that the schematic lacks, which slows every gate. The schematic meets the lead at fast_cold by only 1.9 ps, and the signoff figure, with the wiring, by 34 ps. The delay elements were sized with 4 fF of wiring on each node for that reason.

![Timing diagram of clockgen at tt](clock_phases.png)

The timing diagram is the tt run of run signoff, drawn by `python3 cells/clock/plot_phases.py build/clock/signoff/spec/clock_timing/tt`. The right panel shows a falling CLK edge: P1E_I falls, CKC rises with it, P1 falls a lead later, and P2 and P2E_I open after the gap.

## Second simulation

The non-overlap of the schematic and of the extracted netlist are compared corner by corner by `python3 cells/clock/compare.py build/clock/schematic/spec/values.csv build/clock/extracted/spec/values.csv`, where build/clock/extracted is the same `signoff sim` as run schematic without `--schematic` (it gives the figures of run signoff to the last digit). The extracted figure must lie between 0.9 and 1.5 times the schematic's. The wiring makes it 1.22 to 1.33 times, a factor of 2 either way falls outside, and so does a gap taken from an early phase's edge in place of its late phase's, which adds the lead (1.8 to 1.95 times). tests/test_clock_compare.py holds those cases on the recorded figures (tests/cases/clock).

| Corner | Schematic (ns) | Extracted (ns) | Ratio |
|---|---|---|---|
| tt | 0.7567 | 0.9562 | 1.264 |
| slow_hot | 1.149 | 1.498 | 1.304 |
| slow_cold | 1.017 | 1.349 | 1.327 |
| fast_hot | 0.6178 | 0.7512 | 1.216 |
| fast_cold | 0.5112 | 0.6281 | 1.229 |

The gate loads of sizes/clock.toml are checked against a second method in tests/test_clock_sizing.py: the gate charge of three load devices at tt (2.1 um and 10.8 um top-plate NMOS, 5.58 um CMFB PMOS) lies within 0.85 to 1.15 of the integral of the kit's small-signal gate capacitance, overlaps included, over the same swing (2.48 against 2.54 fF, 12.2 against 12.5 fF and 5.55 against 5.94 fF).

## Tests

- tests/test_clock_sizing.py: the consumers read from the sizes files, the wiring allowance by hand, the drivers' polarity, taper and edge target, the loads as gates plus wiring, the choice of delay elements (margin met, least slow lead, two candidates in both orders, a lead just short, none that reaches), the limits and their sources, the bench generator and its rows, the measurement log missing or garbled, and the gate charge against the table.
- tests/test_clock_post.py: the post step on synthetic records of known timing, every row's figure just inside and just past its limit, worst-of picks in both orders (transitions, paths, phases, outputs), and missing, empty, garbled, short and crossing-less records, each of which must print no figure.
- tests/test_clock_compare.py: the comparison above.

## Open points

- The state-sampling and bottom-plate reset switches and the DAC decoder are allowances (Phases and loads). When they are sized, their gates replace the allowances in sizing/clock.py, and the drivers, the bench and the rows follow.
- CKC's load is read from sizes/comparator.toml, so the clock sizing must run after the comparator's.
- The 45.1 fF of block wiring on every output is an estimate until the block is extracted.
- The early lead at fast_cold has 11 % of margin on the extracted netlist and 0.6 % on the schematic.
- The extraction is capacitance only, so the wire resistance of the early nets is not in these figures. The early-net skew is the block's.
- CLK is ideal in the bench, with 0.1 ns edges. Copies of run signoff's decks at fast_cold and slow_hot with 2 ns CLK edges, run by plain ngspice in a scratch folder (not committed), give the same non-overlap and lead to 0.3 ps and a window 0.04 ns longer, because the gaps and leads are made inside the cell.
- Mismatch was not simulated.

## Wake-up sequencer

The wakeup cell holds the integrators in reset and the DAC idle while PD is high, and releases both on one rising CLK edge a fixed count of clock cycles after PD falls. The bias has no ready output, so the count stands in for it. The cell is built only from the logic primitives (Inverter, Nand2, Nor2, Dff), written by cells/wakeup/schematic.py from sizes/wakeup.toml (sizing/wakeup.py) and drawn by cells/wakeup/layout.py with the tier placer and trunk router of ancil/route.py inside one SubstrateRing.

A four-bit ripple counter counts the CLK edges after PD release. Its first stage toggles on CLK, and each further stage toggles when the one before it rises, so the counter runs down from zero and wraps to all ones on the first edge. That wrap sets a flag flip-flop (WRAP). On the 16th edge the counter is back at zero with WRAP set, which raises DONE (a NOR and NAND zero detect) and stops the first stage, so the counter stays quiet in operation. The release flip-flop (GO) samples DONE on CLK and changes state on the 17th rising edge. RST, RSTB and DACEN are driven from GO and its complement through three inverters, so all three change on the same edge and from the same flip-flop.

Every flip-flop is cleared by an internal reset RI rather than by PD. RI is a latch of two NAND gates and an inverter. It rises with PD at once, but falls only while CLK is low. The ripple stages are clocked by Q outputs, which the reset holds low. No flip-flop therefore leaves reset with its clock high. This matters for two reasons:

- The Dff primitive first drawn for this issue came out of reset with Q high when R fell while CK was high (a single Dff with D low and R released at mid-clock gave Q = 1.2 V at tt). It was corrected (Logic gates in the primitives notes, tests/test_logic.py::test_reset_released_with_the_clock_high), and the latch keeps the counter independent of it either way.
- The first rising edge after PD release is always the first one counted, so the count does not depend on where PD falls in the clock period.

A PD pulse during operation raises RI, clears every flip-flop and asserts RST and idles the DAC within 0.6 to 1.6 ns, without waiting for a clock. The next PD release starts a new count.

| Port | Direction | Function |
|---|---|---|
| CLK | input | the external 32 MHz clock; the release is on a rising edge |
| PD | input | power-down, active high |
| RST | output | integrator reset, high while held |
| RSTB | output | complement of RST for the reset switches |
| DACEN | output | DAC enable, low (idle) while held |
| VDD, VSS | supply | 1.2 V supply and ground |

| Gate | Instances | NMOS / PMOS width (um) | L (um) |
|---|---|---|---|
| Dff | XDFF0 to XDFF3 (counter), XWRAP, XGO | 0.5 / 1.0 | 0.13 |
| Inverter, Nand2, Nor2 | XPDB, XKEEP, XRI (reset latch), XSTOP, XLOW, XHIGH, XZERO, XDONE | 0.5 / 1.0 | 0.13 |
| Inverter, 2 fingers | XRST, XRSTB, XDACEN (output drivers) | 1.0 / 2.0 | 0.13 |

### Count

The count is written by sizing/wakeup.py into sizes/wakeup.toml. The bias cell's ready row allows 500 ns from PD release, which is 16 cycles of 31.25 ns. The plan puts the OTA's common-mode settling (300 ns from PD release in the OTA sizing) inside those 500 ns, and the sizing code refuses a common-mode time longer than the bias ready time. Sixteen is also the wrap of a four-bit counter, so no rounding is lost.

The release falls on the edge after the 16th, so it lies between 16 and 17 periods after PD (500 to 531.25 ns) plus the delay of GO and its driver. The wake_time row of the modulator allows 1000 ns, which leaves the loop 468.75 ns (15 cycles) after the latest release. The residual behind t_valid_ns is judged over 8-cycle windows, and the sizing code requires at least one window of room. In the numpy model, a loop started from zero states (the state the reset leaves) with the wanted tone has a residual that is settled from its first sample (t_valid = 0, the zero-overload case of the model's residual test run by hand), so we expect t_valid_ns close to the release time.

The count gives up the 400 ns stretch row of the wake time. The earliest release is 500 ns, 100 ns past the goal before the loop has run a single cycle. A count that met the goal would be 11 cycles or fewer (release 344 to 375 ns). That is below the bias ready limit, and its earliest release comes before the common mode has settled with the real bias at slow_hot (370 ns, below). Meeting the goal needs a bias-ready signal from a faster bias and common-mode start, not a shorter count.

The OTA's common-mode row is signed off with an ideal 5 uA. To check that the count also covers the common mode with the real bias, the wakeup_joint testbench runs ota1's cmfb testbench with the bias cell's IB1 and IBP1 outputs in place of the ideal sources. The other bias outputs drive the loads of the bias_wake testbench, and both cells leave PD together at 40 ns. ota1 is the slower of the two OTAs in their own cmfb testbenches. Its row (wakeup_cm_ready) requires the common mode within 10 mV of its final value before the earliest release, 500 ns after PD. On the merged netlists of ota1 and the bias it settled within 273 to 370 ns (Results), so the count leaves at least 130 ns of margin. With the real bias the common mode takes longer than the OTA's own 300 ns row at every corner but fast_cold. The count covers it, but that row alone does not describe the wake-up. The testbench also prints cm_error_mv, the final common mode against VDD/2, which has no row here. With the real bias it reads 20 to 64 mV.

### Layout

The cell is 42.34 um x 31.22 um (1,322 um2), ring included, with 292.8 fF of wiring capacitance. It has four tiers: the reset latch and the zero detect, two tiers of three flip-flops, and the three output drivers. Every port is labelled on its Metal3 trunk. The guard-ring check (scripts/ring_check.py with the cell listed as a substrate ring to VSS) passed.

### Testbenches

The release testbenches are generated from benches/wakeup/sequence.sp.in by cells/wakeup/benches.py, which also writes wakeup_joint from the generated ota1_cmfb and bias_wake testbenches, and the rows fragment cells/wakeup/rows.toml. CLK runs from 5 ns with 0.1 ns edges, PD is high for four clock cycles with CLK running, and each output is loaded with 50 fF in place of the reset switch gates and the DAC logic, which are not drawn yet. The deck writes CLK, PD, the outputs and VDD to a record, and the post step benches/wakeup/post.py prints the figures. It fails, and prints no figure, on a missing or garbled record, on a missing CLK edge, a PD record of the wrong shape, or an output that is never released or never asserted again.

| Testbench | PD | Figures |
|---|---|---|
| wakeup_release | falls 0.37 T after a rising edge (CLK high) | release_ns, edges, skew_ns, clock_to_release_ns, glitches |
| wakeup_rearm | as above, then high from 3.55 to 5.85 cycles after the release and low again 0.85 T after an edge (CLK low) | the same for the second release, first_* for the first, first_assert_ns |
| wakeup_joint | ota1 and the bias cell leave PD together at 40 ns, integrator held in reset | cmfb_settle_ns, cm_error_mv |

- release_ns is the time from PD crossing VDD/2 to the first of RST, RSTB and DACEN crossing it.
- edges is the count of rising CLK edges after PD release and before the releasing edge, which is the last rising edge before the release.
- skew_ns is the last output crossing less the first, and clock_to_release_ns is the last output crossing less the releasing edge.
- glitches is the count of output crossings besides the expected ones (the release, and the re-assertion after a PD pulse). A crossing while PD is high, or before the count, shows here.
- first_assert_ns is the time from PD rising to the last output back at its held level.

Every row takes its limit from the count: the release between 16 and 17 periods after PD, exactly 16 edges, and no extra crossing. The skew and clock-to-release rows allow half a period, because the falling CLK edge after the release starts the integrate phase P2, and all three outputs must have changed before it. The testbenches run at a 200 ps step limit. At 50 ps the tt schematic figures moved by less than 0.01 ns (release), 1.5 ps (skew) and 0.07 ns (first_assert_ns).

### Results

Every figure below is from `signoff run signoff/cells.toml -j 3` on commit d119bfc, after `make extracted`, so the rows ran on the merged post-layout netlists at the five locked corners. DRC, LVS, pex and LEF passed for the cell. The wakeup_cm_ready row ran on the merged netlists of ota1 and the bias in the same run. Every row of the cell is met.

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit |
|---|---|---|---|---|---|---|---|
| release time after PD, wakeup_release | 500 to 531.25 | 520.36 | 520.80 | 520.81 | 520.16 | 520.13 | ns |
| edges before the release | 16 | 16 | 16 | 16 | 16 | 16 |  |
| skew of RST, RSTB, DACEN | max 15.625 | 0.154 | 0.247 | 0.249 | 0.108 | 0.101 | ns |
| releasing edge to the last output | max 15.625 | 0.827 | 1.361 | 1.368 | 0.584 | 0.548 | ns |
| extra output crossings (glitches) | max 0 | 0 | 0 | 0 | 0 | 0 |  |
| release time after the PD pulse, wakeup_rearm | 500 to 531.25 | 505.36 | 505.80 | 505.81 | 505.16 | 505.13 | ns |
| edges before that release | 16 | 16 | 16 | 16 | 16 | 16 |  |
| skew of that release | max 15.625 | 0.154 | 0.247 | 0.249 | 0.108 | 0.101 | ns |
| releasing edge to the last output | max 15.625 | 0.827 | 1.361 | 1.368 | 0.584 | 0.548 | ns |
| extra output crossings, wakeup_rearm | max 0 | 0 | 0 | 0 | 0 | 0 |  |
| ota1 common mode settled with the real bias, wakeup_joint | max 500 | 311.2 | 370.2 | 336.9 | 306.5 | 273.5 | ns |

The first release of wakeup_rearm repeats wakeup_release to the printed digits at every corner. The two releases differ by exactly the 0.48 T between the two PD phases (15.0 ns).

The hand value of the release time is the time from PD to the 17th rising edge, (16 + 1 - 0.37) T = 519.69 ns, plus the delay of GO and its driver. The post-layout figures put that delay at 0.45 to 1.12 ns. tests/test_wakeup.py runs the wakeup_release deck on the schematic at tt and requires the release between 0.1 and 1.5 ns after the hand edge time (0.39 ns measured), which fails for one edge more or less (31.25 ns) or a release on the falling edge (15.6 ns).

### Open items

- The output loads are 50 fF stand-ins until the integrator reset switches and the DAC logic are drawn.
- The release time of the block (t_valid_ns of the sndr testbench) is not measured yet, because the modulator is not built.
- A PD release within the recovery time of the reset latch before a rising CLK edge can move the release by one clock. The testbenches release PD at 0.37 T and 0.85 T only.
