# Comparator

Each path of modulator2 ends in a one-bit quantizer, the cell `comparator`. It is a StrongARM latch followed by an SR latch of two NAND gates. The adder's held charge sits on its inputs while the comparator clock CKC is high, the StrongARM resolves the sign, and the SR latch holds the bit for the rest of the clock period, so DOUT is valid at the next rising CLK edge. CKC is low during P1, which resets the StrongARM.

The model, the sizing code and the benches are model/comparator.py, sizing/comparator.py (sizes/comparator.toml), cells/comparator/ and benches/comparator/. The cell is drawn from ANCIL primitives and routed by ancil/route.py inside its own SubstrateRing.

## Circuit

- The input pair (NMOS, gates INP and INN) discharges its drains DP and DN through the clocked tail once CK rises.
- The cross-coupled NMOS pair sits on DP and DN, the cross-coupled PMOS pair on VDD, and their common drains are the outputs OUTN (the INP side, which falls when INP wins) and OUTP.
- Four PMOS reset devices pull OUTN, OUTP, DP and DN to VDD while CK is low, so no node keeps the last decision.
- Each output drives two inverters in series. The first has a strong PMOS (2.0 um over 0.3 um), so it switches as soon as the output has fallen by a PMOS threshold. The second drives the SR latch, whose NAND gates are set by SETB and cleared by RSTB. Q is high when INP is above INN.

We first drove the NAND gates from the StrongARM outputs directly. On the NAND's upper input the load followed the stored bit, and the comparator kept its last decision against a 1 mV input. On the lower input that memory went away, but at slow_cold the NAND latch only flipped once the output had fallen far below half the supply, 1.4 ns after it crossed it. The inverters remove both effects.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | analog input | adder top plates of the path; input common mode VDD/2 |
| CK | input | comparator clock CKC: low resets the StrongARM, high evaluates |
| Q, QB | output | the bit, Q high when INP > INN, held while CK is low |
| VDD, VSS | supply | supply, substrate ring on VSS |

## Sizes

sizing/comparator.py writes sizes/comparator.toml. Every width is the total of one device.

| Device | Type | W (um) | L (um) | Fingers | Drawn as |
|---|---|---|---|---|---|
| input pair, each | nmos | 17.96 | 0.2 | 8 | two DiffPair halves |
| tail | nmos | 2 | 0.13 | 2 | two CurrentMirror halves, gate CK |
| cross-coupled NMOS, each | nmos | 3 | 0.25 | 4 | two CrossPair halves, sources on DP and DN |
| cross-coupled PMOS, each | pmos | 2 | 0.13 | 4 | two CrossPair halves, sources on VDD |
| reset, each of four | pmos | 1 | 0.13 | 1 | two CurrentMirror halves, gate CK |
| first inverter | Inverter | 0.3 / 2.0 | 0.13 | 1 | one on each output |
| second inverter | Inverter | 1.0 / 1.0 | 0.13 | 1 | one on each side |
| SR latch gate | Nand2 | 2.0 / 2.0 | 0.13 | 2 | two |

The kit draws a length deviation of 2 nm (sigma) for every device as well as its threshold term of 3.9 mV um. At 0.13 um the offset's sigma was 8 mV on the schematic (`signoff sim ... comparator_trip --schematic`, 40 samples), so the input pair is 0.2 um long. A shorter pair would also be slower. At slow_cold the kit's NMOS threshold is 0.49 V at 0.13 um and 0.43 V at 0.2 um (gm/ID tables, VDS = VDD/2), and the VDD/2 common mode (0.54 V) leaves the pair only about 0.1 V of drive, so the pair carries 4.2 uA/um at 0.13 um against 11.5 uA/um at 0.2 um. The same effect sets the length of the cross-coupled NMOS, whose sources sit on the falling input drains: at 0.25 um its threshold is 0.40 V against 0.49 V at 0.13 um, so the outputs start to fall earlier. The widths come from the decision time at slow_cold (Decision time at slow_cold). The input pair's width follows from the capacitance at each input, 48.5 fF with 8.5 fF of wiring.

### CrossPair

The cross-coupled pairs use a new primitive, CrossPair (ancil/primitives/cross_pair.py). It is an ABBA row between end dummies, like DiffPair, in which each device's gate is the other's drain. Every drain column runs on in Metal1 to the gate line of its own net, so the cross-coupling is drawn inside the row and the primitive has no gate ports. Its sources are either common (S) or separate (SA, SB). Its fields are validated like those of the other MOS primitives, and tests/test_comparator.py covers its netlist, its labels and its illegal fields. It is drawn and checked only inside the comparator. It has no instance of its own in signoff/primitives.toml yet.

## Limits

| Row | Limit | Source |
|---|---|---|
| comparator_decision | at most 2000 ps | the plan's 2 ns. The clock leaves 2.925 ns: half a period plus the 0.3 ns by which CKC leads P1, less the OTA's 12 ns window and 1 ns for the DAC logic (the non-overlap drops out) |
| comparator_supply_current | at most 20 uA | the plan's share |
| comparator_memory | at most 10.82 mV | 0.233 Vq, the memory that costs 1 dB of SNDR in the model |
| comparator_offset | within +/-23.30 mV, mean +/- 3 sigma of 40 samples at tt | 0.502 Vq, the offset that costs 1 dB of SNDR in the model |

The model's limits are in adder units (Vq). The rows convert them with the adder's full scale at the lowest full scale (0.54 V) and with this comparator's 48.5 fF on the adder node (39.9 fF of gates and 8.5 fF of wiring, against 8.4 to 8.5 fF on INP and INN in the merged netlist), which gives Vq = 0.08596 of full scale (46.42 mV). The model now carries the same 48.5 fF (it assumed 10 fF and 0.1006 before the comparator was drawn). The same conversion puts the comparator noise limit at 15.88 mV rms.

### The model's limits

model/comparator.py runs the loop of model/loop.py with a comparator that decides on y + offset + memory x (last bit) + noise, each in adder units, one value or an I and Q pair. A positive memory holds the last bit, a negative one pushes away from it. White input noise puts the in-band output noise at the -63 dBFS budget, and the wanted tone is at -15.5 dBFS, so the SNDR without impairment is 59.6 dB. Two scenarios are run. The sndr scenario is the wanted tone alone. The interferer scenario adds the 0 dBFS interferer at 7fN/4 and clips every state at the plan's 0.5 V limit, because an offset or memory shifts the states and the x2 state has only 2 % of swing left. Each impairment is scanned over a rising grid (0.05 to 16 Vq) on two seeds at 8192 points, with the same seeds for the reference, and the limit is the last grid value before the first mean loss over 1 dB. The SNDR of a one-bit loop is not monotonic in a small impairment, which is why the grid is scanned rather than bisected.

| Impairment | Limit (Vq) | Set by | Limit with the model's Vq at 0.54 V (mV) |
|---|---|---|---|
| offset | 0.502 | interferer scenario, opposite signs on I and Q | 27.27 |
| memory | 0.233 | interferer scenario, memory that pushes away from the last bit | 12.66 |
| comparator noise (rms) | 0.342 | interferer scenario | 18.58 |

In the sndr scenario alone no offset up to 16 Vq cost 1 dB, and the memory limits were 2.34 Vq (pushing away) and 10.9 Vq (holding). The interferer scenario sets every limit, because there the states carry the interferer at full strength. The noise limit has no row. It is given for the noise budget of the block. The tables come from `python3 -m model.comparator` on the present code.

## Layout

cells/comparator/layout.py stacks eight tiers, from the top: the NAND gates, the second and the first inverters, the PMOS and the NMOS cross-coupled pairs, the reset row, the input pair and the tail. The logic sits above the StrongARM to keep the trunks of OUTN and OUTP short, and the reset row sits between the NMOS cross-coupled pair and the input pair to keep those of DP and DN short and to keep the Metal4 link of CK clear of the pairs' links (below). Each tier holds the two halves of its group on either side of x = 0. The right half is the left one mirrored, with every P and N net exchanged, so each net of a pair sees the same strap, bar and rail neighbours in its primitives.

The router gives a net on both halves of a tier one trunk in each half, joined by a Metal4 link. The first trunk it meets becomes the net's main trunk and also carries the link window of the other, so it is longer. The layout script therefore makes the main trunks of a pair mirror each other:

- Where both nets of a pair first meet in the left half (INP and INN in the input pair, Q and QB in the NAND row), the second net's wire in the right half is handed to the router without its part's reach, which makes it that net's main trunk. Neither of the two wires may be extended, so both stay inside their parts.
- Every pair is passed as (P, N) and (P#1, N#1), and CK and TAIL as (main, #1).
- The router places the trunk with the narrowest range first and tries the mirror of its partner before anything else, so the wires of each pair narrow their outer side by a step of their own (multiples of 2.5e-5 um, all together below half a database unit, so every edge drawn from them rounds back onto the grid). Each pair is then placed in turn and its second trunk lands on the mirror of the first.

Every trunk of a pair now sits at the mirrored x with the same span (`route.choose` on the present layout). The Metal4 links are not mirrored. The two links of a pair cross the centre over the same x range, so the router stacks them 0.45 to 0.75 um apart, and each has a different neighbour. Where the links land follows from the tier order, and CK matters most, because its edge couples into whichever pair link lies next to its own link. On the first layout with mirrored trunks (reset row above the PMOS pair, sizes of commit 196d294), averaging every mirrored pair of wiring capacitors in the merged netlist took the offset of the nominal cell at tt from -7.03 mV to 0 mV, and averaging only those on CK took it to +1.94 mV. With the sizes of attempt 2 below, the offset of the nominal cell at tt was:

| Reset row | CK link | Offset at tt (mV) |
|---|---|---|
| above the PMOS pair | among the links of DP, DN, OUTN and OUTP | +1.53 |
| between the PMOS and the NMOS pair | 0.25 um from the INN link, 0.55 um from the INP link | +5.50 |
| between the NMOS pair and the input pair (kept) | 1.75 um from the nearest pair link | -0.46 |

The first row is a single run (`signoff sim` of comparator_trip and comparator_decision at tt and slow_cold on its own merged netlist, slow_cold 1912.6 ps), the second the sign-off run of that layout, the third the sign-off run of Results. On the kept layout the largest differences left between mirrored wiring capacitors on the StrongARM's nets are 0.14 fF (0.10 fF from CK to INN against 0.25 fF to INP) and 0.12 fF (INN to DP against INP to DN). The larger ones, from SET, SETB, RST and RSTB to VDD, only act after the decision. A link placement that mirrors the links of a pair about a common centre would remove the rest, and needs a change in ancil/route.py.

The cell is 19.90 um x 41.17 um (819 um2). DRC, LVS and extraction are clean (Results), and the substrate ring passes the ring check, closed and tied to VSS with 52/52/110/110 contacts on its bottom, top, left and right sides (`python3 scripts/ring_check.py build/comparator2/rings.toml`, a scratch ring list with the one entry for `comparator`).

## Benches

Both benches come from benches/comparator/*.in through cells/comparator/benches.py and share one circuit. Each input is the I path's adder, 17 units of y2 and 2 units of b3 of the 2.7 um cap_cmim, 215.9 fF, with its bottom plates on VDD/2 (low-impedance nodes). An ideal switch sets each top plate to VDD/2 plus or minus half the differential input while CK is low and opens 0.1 ns before CK rises. The charge is then held through the decision, so the kickback acts on the real capacitance. CK is a 32 MHz clock, high for half the period with 50 ps edges, and Q and QB each carry 10 fF for the DAC logic. The input of cycle k is a DC source that the control block alters. Both decks integrate with Gear's method, because with the trapezoidal rule the CK source's current rang at a falling edge and the time step collapsed on the extracted cell.

- **comparator_trip** searches the trip point after a full-scale decision of each sign (the corner's full_scale, differential), by bisection over +/-80 mV in 14 steps of two clock cycles each. Both ends of the range must decide their own way and the decision on the prior input must be right, or the deck prints no figure. `offset_mv` is the mean of the two trip points and `memory_mv` half their difference, in magnitude. A negative memory (the trip point moves away from the last bit) is the model's worse case, so the magnitude is compared with the smaller of the two signs' limits.
- **comparator_decision** runs the same search in 12 steps, then twelve cycles: a decision 1 mV past the trip point after a full-scale decision of the other sign, four times (two rising and two falling Q), then four full-scale decisions that toggle Q. Its post step (benches/comparator/post.py) reads the record, checks that Q and QB settle to every input's sign, and prints the time from CK to the last crossing of Q through half the supply for each edge, the slower one as `decision_ps`, and the mean supply current over the eleven periods after the first as `supply_ua`. A missing, short or garbled record or an undecided cycle prints no figure.

The decision is timed 1 mV past the measured trip point, not at 1 mV about zero. The issue asks for the decision time with a 1 mV differential input, and what sets that time is the input's distance from the cell's own trip point. With the systematic offset gone the nominal cell trips at -0.36 to -0.62 mV (Results), so 1 mV about zero would time one edge with about 0.5 mV of overdrive and the other with about 1.5 mV, and a cell whose offset passed 1 mV would decide one of them the wrong way, which the post step rejects. Timing past the trip point gives both edges exactly 1 mV on any netlist, so we kept it. After a decision on a small input the trip point moved by more than 1 mV on the first extracted cell, so each timed decision follows a full-scale one, as in the search.

## Decision time at slow_cold

The first sign-off (commit 196d294) missed the decision time at slow_cold with 2400 ps against 2000 ps. We probed the extracted cell with the decision deck at slow_cold, its inputs fixed at a full-scale decision and then a few millivolts, writing the internal nodes. The input drains reach half the supply 0.42 ns after CK, but both outputs then fall together at about 0.6 V/ns and part only once they are a PMOS threshold (0.52 V at slow_cold) below VDD, at 1.43 ns. The first inverter follows at 1.87 ns, Q rises at 2.14 ns and QB falls at 2.35 ns. The wiring is what makes the extracted cell slow. The schematic takes 1.37 ns at slow_cold. On the merged netlist with its mirrored wiring capacitors averaged, Q fell 0.80 ns earlier once every wiring capacitor on OUTN and OUTP was taken out, and 0.44 ns earlier without those on DP and DN.

We made two attempts, each drawn, extracted and merged, then run with `signoff sim build/scratch_comparator2.toml comparator_decision comparator_trip --samples 0 -j 4` on the working tree of commit 196d294, d60b1e4 or 336c3d4 (the later two touch none of the comparator's files) with this issue's files as they stood at that attempt. The kept design's row comes from the sign-off run of Results. The table gives decision_ps at every corner, the range of supply_ua over the corners and the offset of the nominal cell at tt.

| Layout and sizes | tt (ps) | slow_hot (ps) | slow_cold (ps) | fast_hot (ps) | fast_cold (ps) | supply (uA) | offset at tt (mV) |
|---|---|---|---|---|---|---|---|
| commit 196d294 (its own sign-off) | 758.0 | 1436.4 | 2400.4 | 467.6 | 464.1 | 3.14 to 4.58 | -9.13 |
| mirrored trunks, sizes of 196d294 | not run | not run | 2529.6 | not run | not run | 3.22 at slow_cold | -7.03 |
| attempt 1 | 746.0 | 1338.9 | 2078.7 | 485.9 | 471.3 | 3.81 to 5.75 | +1.90 |
| attempt 2 | 627.6 | 1129.9 | 1825.9 | 456.9 | 395.9 | 4.15 to 6.60 | +5.42 |
| attempt 2 with 1 um reset devices | 634.0 | 1141.0 | 1844.6 | 456.2 | 399.8 | 4.20 to 6.62 | +5.50 |
| the same with the reset row below the NMOS pair, kept | 623.7 | 1120.4 | 1812.8 | 431.3 | 393.9 | 4.11 to 6.50 | -0.46 |

- **Attempt 1**: the cross-coupled NMOS went from 0.13 um to 0.2 um long and the input pair from 8.96 um to 17.96 um (25 fF to 48.5 fF at each input with the wiring). The NMOS latch passes the input pair's current into the outputs with its sources on the falling drains, and its threshold of 0.49 V at 0.13 um held the outputs up until the drains had fallen far. At 0.2 um it is 0.43 V. The wider pair doubles the current into the drains and outputs, whose wiring stays as it was. The mirrored trunks alone had made slow_cold 130 ps slower, and attempt 1 took 451 ps off that. fast_hot became 18 ps slower, probably because the wider pair adds drain capacitance and kickback where the input pair is not what limits the speed. Attempt 1 still missed by 79 ps.
- **Attempt 2**: the reset row moved between the two cross-coupled pairs, which shortens the trunks of DP and DN by one tier. The cross-coupled NMOS became 3 um at 0.25 um (threshold 0.40 V at slow_cold). The reset devices went from 1 um to 0.5 um, which takes junction and overlap off all four StrongARM nodes. The first inverter's PMOS went from 1 um to 2 um, so it switches sooner once the output is a PMOS threshold below VDD, and the NAND pull-downs went from 1 um to 2 um, with the second inverter's NMOS from 0.5 um to 1 um to drive them. Each change took 20 to 50 ps off in the study below, and together they took 253 ps off attempt 1. Every corner got faster, and slow_cold met the limit with 174 ps to spare.
- **Reset devices back at 1 um**: the 0.5 um reset devices took 5.8 fF off CKC, and `python3 -m sizing.clock` then chose a last CKC driver stage of 2 um and 4 um instead of 3 um and 6 um, with which cells/clock/layout.py stops with `no room for the trunk of E1`. We put the reset devices back to 1 um. sizes/clock.toml and benches/clock_timing.sp are then exactly as committed, so the clock generator and its rows are untouched. That layout passed a whole sign-off run (`signoff run build/scratch_comparator2.toml -j 4`, 40 offset samples with a mean of +5.66 mV).
- **Reset row below the NMOS pair**: for the offset (Layout) the reset row then moved once more, between the NMOS cross-coupled pair and the input pair. DP and DN keep their short trunks, and the outputs carry 10.7 fF of wiring instead of 12.3 fF, so every corner became a little faster. The kept design is this one, signed off in Results.

Before each attempt we ranked candidate changes at slow_cold on a study netlist, the schematic with the averaged wiring capacitors of a merged netlist added (that of the mirrored trunks, later that of attempt 1's sizes with the reset row moved). Q fell 45 to 110 ps later on it than on the merged netlists themselves. The input pair at 0.13 um was not tried, because its threshold at slow_cold is 60 mV higher (Sizes). These did not help, so they were left out:

- the cross-coupled PMOS at 0.2 um as well as the NMOS, 8 ps slower
- no reset on DP and DN, which on the schematic decided 1 mV the wrong way, because the drains then carry the last decision into the next one
- a three times wider input pair, no faster than twice as wide
- the first inverter at 0.2 um, 44 ps slower
- the cross-coupled NMOS at 0.3 um, 13 ps faster, but both outputs then fell through half the supply before they parted, which leaves the first inverters with less margin

A third attempt was not needed.

## Results

Every figure below comes from one sign-off run on the merged post-layout netlist, `signoff run build/scratch_comparator2.toml -j 4` (build/scratch_comparator2.toml holds the library block of signoff/cells.toml for `comparator` alone with `extracted = "build/comparator2/merged/{cell}.spice"`, the include of signoff/cells.limits.toml and the rows of cells/comparator/rows.toml), on the working tree of commit 336c3d4 with this issue's files, none of them committed yet. The netlist came from `signoff extract` on a copy of that configuration without the extracted key, then `python3 scripts/merge_fingers.py --config build/scratch_comparator2.toml` (82 MOS instances into 27, 20 shorted dummies dropped, 79.5 fF of wiring kept). Its tables are in build/signoff/scratch_comparator2/spec.

| Check | Result |
|---|---|
| DRC, LVS, extraction, LEF, lock | pass |
| area | 819.28 um2 |
| spec | 5 of 5 rows met |
| verdict | SIGNOFF PASS |

### Decision time and supply current (comparator_decision)

| Corner | rising Q (ps) | falling Q (ps) | decision_ps | supply_ua |
|---|---|---|---|---|
| tt | 554.0 | 623.7 | 623.7 | 5.22 |
| slow_hot | 1009.1 | 1120.4 | 1120.4 | 4.55 |
| slow_cold | 1698.9 | 1812.8 | **1812.8** | 4.11 |
| fast_hot | 343.4 | 431.3 | 431.3 | 6.50 |
| fast_cold | 345.4 | 393.9 | 393.9 | 5.85 |

The limit is 2000 ps and 20 uA. Falling Q is the slower edge at every corner, because Q then falls through the second NAND's two series NMOS after QB has risen.

### Trip points, offset and memory (comparator_trip)

| Corner | after a low decision (mV) | after a high decision (mV) | offset_mv | memory_mv |
|---|---|---|---|---|
| tt | -0.464 | -0.464 | -0.464 | 0 |
| slow_hot | -0.356 | -0.356 | -0.356 | 0 |
| slow_cold | -0.522 | -0.522 | -0.522 | 0 |
| fast_hot | -0.464 | -0.464 | -0.464 | 0 |
| fast_cold | -0.620 | -0.620 | -0.620 | 0 |

The memory limit is 10.82 mV. The two trip points agree to within the search's last step (160 mV / 2^14, 0.01 mV) at every corner, so the memory reads 0.

The offset over 40 mismatch samples at tt has a mean of -0.62 mV and a sigma of 3.34 mV, so mean minus and plus three sigma are -10.64 and +9.39 mV against +/-23.30 mV. The samples themselves lie between -7.88 and +6.84 mV, and their memory stays below 0.005 mV. On the layout of commit 196d294 the mean was -9.32 mV. The nominal cell's offset of -0.36 to -0.62 mV over the corners is what the Metal4 links leave (Layout).

## Hand calculation

sizing/comparator.py estimates the decision time at tt with 1 mV from the kit's gm/ID tables (sizes/comparator.toml [hand]), in the phases of the usual StrongARM analysis.

| Phase | Estimate | tt |
|---|---|---|
| tail node | the tail's on-resistance against twice the input current | 0.152 V |
| input pair, each side | current and gm at VGS = VCM less the tail node | 200 uA, 2.45 mS |
| drains fall by VTHN | C(DP) VTHN / I, with C(DP) = 30.5 fF | 52.6 ps |
| outputs fall by \|VTHP\| | C(OUT) \|VTHP\| / I, with C(OUT) = 20.9 fF | 43.2 ps |
| regeneration to VDD/2 | (C/gm) ln((VDD/2) / (gm/ID \|VTHP\| x 1 mV)), C/gm = 17.7 ps, gain 5.05 | 84.8 ps |
| inverters and SR latch | C (VDD/2) / I of each stage at full drive, plus half the StrongARM output's ramp (C(OUT) VDD / I = 126 ps) at the first inverter | 202.6 ps |
| CK to Q | | 383.1 ps |

Junctions are not in the gm/ID tables, so the estimate takes 0.6 fF per um of width for each drain and source. The cross-coupled NMOS is taken from the 0.25 um table. tests/test_comparator.py runs the decision deck on the schematic at tt with the trip points taken as zero (the schematic's two sides are equal) and probes the StrongARM outputs. The hand values must lie between 0.7 and 1.4 times the bench's, which fails a factor of 2 either way. The bench column below was printed with the test's own functions on the same deck (`pytest tests/test_comparator.py -k hand` passes and prints nothing).

| Quantity | Hand (ps) | Schematic bench (ps) | Hand / bench |
|---|---|---|---|
| CK to the first StrongARM output at VDD/2 | 180.6 | 226.4 | 0.80 |
| CK to Q, slower edge | 383.1 | 461.2 (rising 394.7) | 0.83 |

The estimate reads low by a fifth. It keeps square-law phase boundaries and leaves out the dip of both outputs before they part. The extracted cell takes 624 ps at tt, 1.35 times the schematic, because each StrongARM output carries about 11 fF of wiring against about 21 fF of devices.

## Misses

- **Systematic offset**: -0.36 to -0.62 mV on the nominal cell over the corners and a mean of -0.62 mV over the 40 samples (Results), from the Metal4 links that the router places itself (Layout). It depends on where the router puts the CK link, so any change of the tier order or of the routing must be followed by the offset run.
- **CrossPair** is drawn and checked only inside the comparator. It has no instance of its own in the primitives sign-off.

## Feedback to the model

- The comparator input on each adder node is 48.5 fF (39.9 fF of gates and 8.5 fF of wiring), not the 10 fF that the model first assumed. The input pair is twice as wide as before to meet the decision time at slow_cold. model/design.py now carries 48.5 fF, so sizes/modulator2.toml gives Vq = 0.08596 of full scale instead of 0.1006, and tests/test_comparator.py::test_input_capacitance_within_the_model passes. The lower Vq tightens the offset and memory limits by 14 %. The adder's kT/C noise moves from -142.4 to -141.7 dBFS in the model, far below the budget.
- The comparator draws 4.1 to 6.5 uA at 32 MHz against its 20 uA share, so the two comparators return about 27 uA to the block's budget.
- The decision takes at most 1.81 ns (slow_cold) against the plan's 2 ns.
- The model's comparator noise limit is 0.342 Vq, 15.9 mV rms with this comparator's Vq at 0.54 V, for the noise budget.
