# Comparator

Each path of modulator2 ends in a one-bit quantizer, the cell `comparator`. It is a StrongARM latch followed by an SR latch of two NAND gates. The adder's held charge sits on its inputs while the comparator clock CKC is high, the StrongARM resolves the sign, and the SR latch holds the bit for the rest of the clock period, so DOUT is valid at the next rising CLK edge. CKC is low during P1, which resets the StrongARM.

The model, the sizing code and the benches are model/comparator.py, sizing/comparator.py (sizes/comparator.toml), cells/comparator/ and benches/comparator/. The cell is drawn from ANCIL primitives and routed by ancil/route.py inside its own SubstrateRing.

## Circuit

- The input pair (NMOS, gates INP and INN) discharges its drains DP and DN through the clocked tail once CK rises.
- The cross-coupled NMOS pair sits on DP and DN, the cross-coupled PMOS pair on VDD, and their common drains are the outputs OUTN (the INP side, which falls when INP wins) and OUTP.
- Four PMOS reset devices pull OUTN, OUTP, DP and DN to VDD while CK is low, so no node keeps the last decision.
- Each output drives two inverters in series. The first has a strong PMOS (1.0 um over 0.3 um), so it switches while the output is still well above half the supply. The second drives the SR latch, whose NAND gates are set by SETB and cleared by RSTB. Q is high when INP is above INN.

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
| input pair, each | nmos | 8.96 | 0.2 | 8 | two DiffPair halves |
| tail | nmos | 2 | 0.13 | 2 | two CurrentMirror halves, gate CK |
| cross-coupled NMOS, each | nmos | 2 | 0.13 | 4 | two CrossPair halves, sources on DP and DN |
| cross-coupled PMOS, each | pmos | 2 | 0.13 | 4 | two CrossPair halves, sources on VDD |
| reset, each of four | pmos | 1 | 0.13 | 1 | two CurrentMirror halves, gate CK |
| first inverter | Inverter | 0.3 / 1.0 | 0.13 | 1 | one on each output |
| second inverter | Inverter | 0.5 / 1.0 | 0.13 | 1 | one on each side |
| SR latch gate | Nand2 | 1.0 / 2.0 | 0.13 | 2 | two |

The kit draws a length deviation of 2 nm (sigma) for every device as well as its threshold term of 3.9 mV um. At 0.13 um the offset's sigma was 8 mV on the schematic (`signoff sim ... comparator_trip --schematic`, 40 samples), which with the layout's systematic offset would have missed the model's limit, so the input pair is 0.2 um long. Its width comes from the capacitance at each input. With 15 fF (gates and 5 fF of wiring) the decision took 2.77 ns at slow_cold, and with 25 fF it took 2.40 ns (Misses). At slow_cold the VDD/2 common mode leaves the pair about 0.1 V above its threshold, so its current sets the speed. We kept 25 fF (27.5 fF with the wiring as drawn) against the model's 10 fF (see Feedback to the model).

### CrossPair

The cross-coupled pairs use a new primitive, CrossPair (ancil/primitives/cross_pair.py). It is an ABBA row between end dummies, like DiffPair, in which each device's gate is the other's drain. Every drain column runs on in Metal1 to the gate line of its own net, so the cross-coupling is drawn inside the row and the primitive has no gate ports. Its sources are either common (S) or separate (SA, SB). Its fields are validated like those of the other MOS primitives, and tests/test_comparator.py covers its netlist, its labels and its illegal fields. It is drawn and checked only inside the comparator. It has no instance of its own in signoff/primitives.toml yet.

## Limits

| Row | Limit | Source |
|---|---|---|
| comparator_decision | at most 2000 ps | the plan's 2 ns. The clock leaves 2.925 ns: half a period plus the 0.3 ns by which CKC leads P1, less the OTA's 12 ns window and 1 ns for the DAC logic (the non-overlap drops out) |
| comparator_supply_current | at most 20 uA | the plan's share |
| comparator_memory | at most 11.75 mV | 0.233 Vq, the memory that costs 1 dB of SNDR in the model |
| comparator_offset | within +/-25.31 mV, mean +/- 3 sigma of 40 samples at tt | 0.502 Vq, the offset that costs 1 dB of SNDR in the model |

The model's limits are in adder units (Vq). The rows convert them with the adder's full scale at the lowest full scale (0.54 V) and with this comparator's 27.5 fF on the adder node (19.9 fF of gates and 7.5 fF of wiring, against 7.1 to 7.4 fF on INP and INN in the merged netlist), which gives Vq = 0.09337 of full scale (50.42 mV) against the model's 0.1006.

### The model's limits

model/comparator.py runs the loop of model/loop.py with a comparator that decides on y + offset + memory x (last bit) + noise, each in adder units, one value or an I and Q pair. A positive memory holds the last bit, a negative one pushes away from it. White input noise puts the in-band output noise at the -63 dBFS budget, and the wanted tone is at -15.5 dBFS, so the SNDR without impairment is 59.6 dB. Two scenarios are run. The sndr scenario is the wanted tone alone. The interferer scenario adds the 0 dBFS interferer at 7fN/4 and clips every state at the plan's 0.5 V limit, because an offset or memory shifts the states and the x2 state has only 2 % of swing left. Each impairment is scanned over a rising grid (0.05 to 16 Vq) on two seeds at 8192 points, with the same seeds for the reference, and the limit is the last grid value before the first mean loss over 1 dB. The SNDR of a one-bit loop is not monotonic in a small impairment, which is why the grid is scanned rather than bisected.

| Impairment | Limit (Vq) | Set by | Limit with the model's Vq at 0.54 V (mV) |
|---|---|---|---|
| offset | 0.502 | interferer scenario, opposite signs on I and Q | 27.27 |
| memory | 0.233 | interferer scenario, memory that pushes away from the last bit | 12.66 |
| comparator noise (rms) | 0.342 | interferer scenario | 18.58 |

In the sndr scenario alone no offset up to 16 Vq cost 1 dB, and the memory limits were 2.34 Vq (pushing away) and 10.9 Vq (holding). The interferer scenario sets every limit, because there the states carry the interferer at full strength. The noise limit has no row. It is given for the noise budget of the block. The tables come from `python3 -m model.comparator` on the present code.

## Layout

cells/comparator/layout.py stacks eight tiers, from the top: the NAND gates, the second and the first inverters, the reset row, the PMOS and the NMOS cross-coupled pairs, the input pair and the tail. The logic sits above the reset row to keep the trunks of OUTN and OUTP short. Each tier holds the two halves of its group on either side of x = 0. The right half is the left one mirrored, with every P and N net exchanged, so each net of a pair sees the same strap, bar and rail neighbours in its primitives. The layout script passes the router every net pair, and the two trunks of each shared net (VDD, VSS, CK, TAIL), as mirrored trunks.

The cell is 19.90 um x 38.41 um (764 um2). DRC, LVS and extraction are clean (Results), and the substrate ring passes the ring check, closed and tied to VSS with 52/52/103/103 contacts on its bottom, top, left and right sides (`python3 scripts/ring_check.py build/comparator/rings.toml`, a scratch ring list with the one entry for `comparator`).

The router still leaves the two sides unequal. A net on both halves of a tier gets one trunk in each half, the first (left) one reaching every other tier and carrying the Metal4 link windows of the second. The mirror pair of a P net's first trunk is its N net's second trunk, which is shorter. The merged netlist of the present layout has, for example, 1.52 fF from CK to OUTN against 1.86 fF to OUTP, and 1.20 fF from INN to TAIL against 0.42 fF from INP. These give the cell a systematic offset of about 9 mV at tt (Results). The first layout, with each group as one primitive, had 19 mV.

## Benches

Both benches come from benches/comparator/*.in through cells/comparator/benches.py and share one circuit. Each input is the I path's adder, 17 units of y2 and 2 units of b3 of the 2.7 um cap_cmim, 215.9 fF, with its bottom plates on VDD/2 (low-impedance nodes). An ideal switch sets each top plate to VDD/2 plus or minus half the differential input while CK is low and opens 0.1 ns before CK rises. The charge is then held through the decision, so the kickback acts on the real capacitance. CK is a 32 MHz clock, high for half the period with 50 ps edges, and Q and QB each carry 10 fF for the DAC logic. The input of cycle k is a DC source that the control block alters. Both decks integrate with Gear's method, because with the trapezoidal rule the CK source's current rang at a falling edge and the time step collapsed on the extracted cell.

- **comparator_trip** searches the trip point after a full-scale decision of each sign (the corner's full_scale, differential), by bisection over +/-80 mV in 14 steps of two clock cycles each. Both ends of the range must decide their own way and the decision on the prior input must be right, or the deck prints no figure. `offset_mv` is the mean of the two trip points and `memory_mv` half their difference, in magnitude. A negative memory (the trip point moves away from the last bit) is the model's worse case, so the magnitude is compared with the smaller of the two signs' limits.
- **comparator_decision** runs the same search in 12 steps, then twelve cycles: a decision 1 mV past the trip point after a full-scale decision of the other sign, four times (two rising and two falling Q), then four full-scale decisions that toggle Q. Its post step (benches/comparator/post.py) reads the record, checks that Q and QB settle to every input's sign, and prints the time from CK to the last crossing of Q through half the supply for each edge, the slower one as `decision_ps`, and the mean supply current over the eleven periods after the first as `supply_ua`. A missing, short or garbled record or an undecided cycle prints no figure.

The decision is timed 1 mV past the measured trip point, not at 1 mV about zero, because the extracted cell's systematic offset is larger than 1 mV. After a decision on a small input the trip point moved by more than 1 mV on the extracted cell, so each timed decision follows a full-scale one, as in the search.

## Results

Every figure below comes from one sign-off run on the merged post-layout netlist, `signoff run build/scratch_comparator.toml -j 2` (build/scratch_comparator.toml holds the library block of signoff/cells.toml for `comparator` alone with `extracted = "build/comparator/merged/{cell}.spice"`, the include of signoff/cells.limits.toml and the rows of cells/comparator/rows.toml), on the working tree of commit d119bfc with this issue's files, none of them committed yet. The netlist came from `signoff extract` on a copy of that configuration without the extracted key, then `python3 scripts/merge_fingers.py --config build/scratch_comparator.toml` (82 MOS instances into 27, 20 shorted dummies dropped, 77.3 fF of wiring kept). Its tables are in build/signoff/scratch_comparator/spec.

| Check | Result |
|---|---|
| DRC, LVS, extraction, LEF, lock | pass |
| area | 764.46 um2 |
| spec | 4 of 5 rows met, comparator_decision missed at slow_cold |

### Decision time and supply current (comparator_decision)

| Corner | rising Q (ps) | falling Q (ps) | decision_ps | supply_ua |
|---|---|---|---|---|
| tt | 652.3 | 758.0 | 758.0 | 3.84 |
| slow_hot | 1261.9 | 1436.4 | 1436.4 | 3.37 |
| slow_cold | 2226.5 | 2400.4 | **2400.4** | 3.14 |
| fast_hot | 389.3 | 467.6 | 467.6 | 4.58 |
| fast_cold | 393.3 | 464.1 | 464.1 | 4.30 |

The limit is 2000 ps and 20 uA. Falling Q is the slower edge at every corner, because Q then falls through the second NAND's two series NMOS after QB has risen.

### Trip points, offset and memory (comparator_trip)

| Corner | after a low decision (mV) | after a high decision (mV) | offset_mv | memory_mv |
|---|---|---|---|---|
| tt | -9.087 | -9.165 | -9.126 | 0.039 |
| slow_hot | -7.661 | -7.729 | -7.695 | 0.034 |
| slow_cold | -4.517 | -4.575 | -4.546 | 0.029 |
| fast_hot | -13.521 | -13.647 | -13.584 | 0.063 |
| fast_cold | -10.064 | -10.171 | -10.117 | 0.054 |

The memory limit is 11.75 mV. At every corner the trip point after a low decision lies above the one after a high decision, so the comparator holds its last bit (hysteresis). The row still takes the model's smaller limit, that of a memory which pushes away from the last bit.

The offset over 40 mismatch samples at tt has a mean of -9.32 mV and a sigma of 4.88 mV, so mean minus and plus three sigma are -23.96 and +5.33 mV against +/-25.31 mV. The samples themselves lie between -18.32 and +0.44 mV, and their memory stays below 0.06 mV. The mean is the systematic offset of the layout (see Layout). Without it the three-sigma spread would be 14.6 mV.

## Hand calculation

sizing/comparator.py estimates the decision time at tt with 1 mV from the kit's gm/ID tables (sizes/comparator.toml [hand]), in the phases of the usual StrongARM analysis.

| Phase | Estimate | tt |
|---|---|---|
| tail node | the tail's on-resistance against twice the input current | 0.115 V |
| input pair, each side | current and gm at VGS = VCM less the tail node | 151 uA, 1.61 mS |
| drains fall by VTHN | C(DP) VTHN / I, with C(DP) = 15.1 fF | 34.3 ps |
| outputs fall by \|VTHP\| | C(OUT) \|VTHP\| / I, with C(OUT) = 13.6 fF | 36.9 ps |
| regeneration to VDD/2 | (C/gm) ln((VDD/2) / (gm/ID \|VTHP\| x 1 mV)), C/gm = 17.0 ps, gain 4.37 | 83.5 ps |
| inverters and SR latch | C (VDD/2) / I of each stage at full drive, plus half the StrongARM output's ramp (C(OUT) VDD / I = 108 ps) at the first inverter | 216.3 ps |
| CK to Q | | 371.1 ps |

Junctions are not in the gm/ID tables, so the estimate takes 0.6 fF per um of width for each drain and source. tests/test_comparator.py runs the decision deck on the schematic at tt with the trip points taken as zero (the schematic's two sides are equal) and probes the StrongARM outputs. The hand values must lie between 0.7 and 1.4 times the bench's, which fails a factor of 2 either way. The bench column below was printed with the test's own functions on the same deck (`pytest tests/test_comparator.py -k hand` passes and prints nothing).

| Quantity | Hand (ps) | Schematic bench (ps) | Hand / bench |
|---|---|---|---|
| CK to the first StrongARM output at VDD/2 | 154.7 | 212.8 | 0.73 |
| CK to Q, slower edge | 371.1 | 487.1 (rising 393.7) | 0.76 |

The estimate reads low by a quarter. It keeps square-law phase boundaries and leaves out the dip of both outputs before they part. The extracted cell takes 758 ps at tt, 1.56 times the schematic, because each StrongARM output carries about 12 fF of wiring against about 14 fF of devices.

## Misses

- **comparator_decision at slow_cold**: 2400 ps against 2000 ps, in the run above. slow_hot holds with 1436 ps. At 1.08 V, -40 C and ss the VDD/2 common mode leaves the input pair about 0.1 V above its threshold, so the input pair's current sets how fast the outputs fall. On earlier layouts, whose views were not kept, the inverters took the figure from 3.07 ns (a whole sign-off run) to 2.77 ns, and doubling the input pair (15 to 25 fF at each input) to 2.40 ns (single runs of `signoff sim build/scratch_comparator.toml comparator_decision --corner slow_cold --samples 0`). The clock itself leaves 2.925 ns, so 2.4 ns still leaves the OTA its 12 ns window and the DAC logic 1 ns. The row stays open with this figure. Two fixes remain: the plan's allotment could move to 2.5 ns, or the adder's top plates could sit at about 0.6 VDD, which would give the input pair four times the current at slow_cold (kit gm/ID table, 0.2 um, 0.64 V against 0.52 V of gate drive).
- **Systematic offset**: -9.1 mV at tt and -4.5 to -13.6 mV over the corners, from the router's unequal trunks (Layout). The offset row holds with 1.35 mV to spare, so any change to the routing must be followed by the offset run.
- **Input capacitance**: 27.5 fF at each input against the model's 10 fF (a strict xfail in tests/test_comparator.py, test_input_capacitance_within_the_model).
- **CrossPair** is drawn and checked only inside the comparator. It has no instance of its own in the primitives sign-off.

## Feedback to the model

- The comparator input on each adder node is 27.5 fF (19.9 fF of gates and 7.5 fF of wiring), not 10 fF. The adder's full scale becomes Vq = 0.09337 of full scale instead of 0.1006. The comparator rows already use the lower value, which tightens the offset and memory limits by 7 %. The adder's kT/C noise stays far below the budget (-142 dBFS in the model).
- The comparator draws 3.1 to 4.6 uA at 32 MHz against its 20 uA share, so the two comparators return about 31 uA to the block's budget.
- The decision takes 2.4 ns at slow_cold against the plan's 2 ns (see Misses).
- The model's comparator noise limit is 0.342 Vq, 17.2 mV rms with this comparator's Vq at 0.54 V, for the noise budget.
