# ANCIL primitives

Each primitive is a frozen dataclass whose fields are in the kit's units (um, fingers, unit counts). It writes its own SPICE subcircuit (`spice()`), draws its own GDS (`draw(layout)`) and gives its LEF abstract (`lef(cell)`), with the ports in one fixed order (`ports`). Because the schematic and the layout come from the same fields, a unit count or a device size is stated once. LVS then confirms that the drawn devices are the ones the fields describe.

A field with an illegal value is refused when the instance is made, with a message that names the class and the field, for example `CapArray.capacitors: CR count must be positive, got 0` or `SubstrateRing.kit: unknown kit 'nokit'; ANCIL knows ihp-sg13g2`.

Layer numbers are read from the kit's KLayout layer file. Every rule value that the geometry is built against is in `ancil/tech.py` under its rule name from the SG13G2 layout rules. The kit's DRC deck, run by signoff, is the only judge of the rules.

## CapArray

Several cap_cmim capacitors in integer unit counts share one grid. Units are placed in mirrored pairs about the centre of the grid, so the centroid of every capacitor falls exactly on the centre. An odd count takes the centre cell of an odd-by-odd grid, which is why at most one odd count is accepted. A placement search spreads each capacitor over the grid, and in the example no two units of one capacitor are neighbours. Unused active cells become dummies, and a closed ring of dummy units surrounds the active grid. Both plates of every dummy are tied to VSS.

Every unit is routed in the same way. The top plate leaves through a TopMetal1 stub and a TopVia1 landing to Metal3 trunks in the column channel. The bottom plate leaves through a Metal5 tab to Metal3 trunks on the other side of the channel. Metal3 VSS lines separate the two groups of trunks, and a Metal4 VSS sheet covers them. The trunks end on Metal2 buses above the array (top plates) and below it (bottom plates), where the ports are labelled. No trunk runs under a plate.

| Port | Function |
|---|---|
| NAME_T | top plate (TopMetal1 side) of capacitor NAME |
| NAME_B | bottom plate (Metal5 side) of capacitor NAME |
| VSS | dummy units, Metal1 rails at the left and right edges |

The example holds the F branch (CF, 17 units) against its reference (CR, 12 units) and a third capacitor (C3, 6 units). The units are 6 um x 6 um, and the grid has 5 x 7 active cells inside a ring of dummies (63 units in all).

## SwitchPair

A matched pair of CMOS transmission gates, one for the I path and one for the Q path. The NMOS row holds a dummy, the I switch, the Q switch and another dummy. The PMOS row in its NWell above repeats this arrangement. The Q half is drawn as an exact mirror of the I half, so both paths see the same neighbours and the same wire lengths. The dummies sit on their own Activ islands with every terminal on their supply (NMOS on VSS, PMOS on VDD), and LVS drops them as shorted devices. Each finger must be at least 0.30 um wide so that a contact fits across it. The NWell tie is an n+ strip under the VDD rail, and a p+ substrate tie runs under the VSS rail the width of the NMOS row, so a row of switch pairs keeps every NMOS within the latch-up distance (LU.b) of a tie.

| Port | Function |
|---|---|
| A_I, B_I | the two sides of the I switch |
| A_Q, B_Q | the two sides of the Q switch |
| CK | gates of both NMOS switches |
| CKB | gates of both PMOS switches |
| VDD | NWell tie and PMOS dummies |
| VSS | NMOS dummies, Metal1 rail at the bottom edge |

The example uses the 2 um / 4 um transmission gate of the design review, with two fingers per device and one dummy at each end.

## DiffPair

A matched pair of MOS devices A and B in one row, in common-centroid A B B A order with a dummy gate at each end, so both devices have the same centroid and the same neighbours. In source mode (an input pair) adjacent A and B fingers share the common source diffusion, and the strips read DA S DB S ... DA, so DA has one more end column than DB. In gate mode (a cascode pair) A and B have separate sources, so the row is cut at every A/B boundary into drain-sharing groups (A | B B | A A | ... | A). GA is strapped below the row and GB above, and in gate mode the common G is strapped below. Every signal net leaves on a horizontal Metal2 bar across the row, labelled there. A pmos row sits in its own NWell with an n+ tie under the VDD rail, and carries a substrate-tap rail for VSS along the bottom, which Ringed straps to the ring.

| Port | Function |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B (source mode) |
| S | common source (source mode) |
| SA, SB | sources of A and B (gate mode) |
| G | common gate (gate mode) |
| VDD | NWell tie and pmos dummies (pmos only) |
| VSS | substrate tie and nmos dummies |

`fingers` counts the gates of each device and must be even. `w` is the total width of each device. The example is the pmos input pair of an integrator OTA at w = 16 um, l = 0.5 um and 8 fingers.

## CurrentMirror

Devices with a common gate G and a common source S in integer unit ratios, one row with a dummy gate at each end. Device 0 is the reference and, with `diode` set, its drain is joined to G inside the cell, so it has no D0 port. The units are interdigitated so that every centroid lies at the row centre: groups of four gates become drain-sharing pairs mirrored about the centre, a leftover pair is split one gate to each side, and a lone gate goes to the middle, taken by the device with the fewest gates. Where a drain cannot be shared the row is cut into strips in mirror pairs. The gate's Metal1 line runs under every drain column tied to the gate, so a diode reference in an outer column still reaches G. A one-device ratio such as (1,) gives a single transistor or a single diode.

| Port | Function |
|---|---|
| D0, D1, ... | drains in ratio order (D0 only without `diode`) |
| G | common gate |
| S | common source |
| VDD | NWell tie and pmos dummies (pmos only) |
| VSS | substrate tie and nmos dummies |

`w` is the width of one unit and `fingers` the gates per unit. The example is an nmos 1 : 2 : 2 mirror at w = 2 um and l = 1 um with the reference as a diode. Both DiffPair and CurrentMirror build their row with the same row code (`MosRow` in ancil/primitives/diff_pair.py).

## NpnPair

One npn13G2 device against N unit devices, all of the kit's Nx = 1 cell (emitter 0.07 um x 0.90 um), for the delta-VBE threshold of the brown-out monitor. The devices sit on a grid with an odd number of rows and columns, the single device in the centre. The grid is the one with the fewest sites whose columns are at most three times its rows, and the units fill the sites nearest the centre in point-symmetric pairs, so the centroid of the N side is the single device. Sites left over hold dummies with every terminal on VSS. N must be even for the pairs to work out. The example (N = 8) fills a 3 x 3 grid without dummies, and N = 4 takes the cross of a 3 x 3 grid with dummies in the corners.

Neighbouring devices share one side of the kit cell's substrate tie, and the tie lines carry Metal1 and a row of contacts, so every device sits in its own closed p+ tie joined to VSS. The collector and base strips leave through Metal2 stubs, and the emitter through its own Metal2, to Metal3 tracks, one per net and row. Metal4 buses over the centre column join the tracks of each net, and the ports are labelled there. Dummy tracks end on the tie at the right edge, and a Metal1 stub takes VSS to the left edge.

| Port | Function |
|---|---|
| C1, B1, E1 | collector, base and emitter of the single device |
| CN, BN, EN | collector, base and emitter of the N units in parallel |
| VSS | substrate ties, dummies and the npn13G2 substrate terminal |

The schematic writes each device as `XQ C B E VSS npn13G2 Nx=1`, so LVS compares the emitter count device by device and the extracted netlist keeps the nine devices apart for the mismatch samples. Besides the example, NpnPair with N = 2, 4, 6, 10 and 24, each in a Buried ring inside a substrate ring, was built in a scratch folder from commit 7e9bbbc and passed signoff's DRC, LVS and LEF checks and the guard-ring check. Those cells are not in the sign-off configuration.

## Resistor

`Resistor(name, w, l, segments, dummies)` draws `segments` rppd devices of equal w and l side by side with the kit's rppd PCell (b = 0, so no bends), joined in series by Metal1 across alternate heads, and `dummies` more segments at each end with both heads on a Metal1 VSS rail that runs under the whole row. Neighbouring segments sit 0.36 um apart, so their SalBlock and EXTBlock merge. Its ports are PLUS, MINUS and VSS, the order of the kit's subcircuit (`rppd 1 2 bn`), and each segment is written as its own `rppd` instance. The hand value of a segment is 260 Ohm/sq x l / (w + 0.012 um) plus 35 Ohm um / w at each head: the subcircuit adds 0.006 um to w and the r3_cmc model its xw of 0.006 um again. tests/test_resistor.py compares this with an ngspice operating point of the kit's model within 0.2 %.

| Port | Function |
|---|---|
| PLUS, MINUS | the two ends of the series string |
| VSS | the dummies' rail and the bodies' bulk node |

The example (`resistor`) holds four segments of 1.0 um x 7.4 um, the bias reference's segment, with one dummy at each end, inside a substrate ring.

## BuriedRing

A closed n+ tap ring in NWell over nBuLay, tied to VDD, around an npn13G2 or a circuit to be kept apart from substrate currents. The NWell and the nBuLay are one ring of the same outline, at least NBL.a = 1.00 um wide (1.5 um by default), and the n+ tap with its Metal1 and contacts runs in the middle of it, at least 0.30 um wide and with NW.e = 0.24 um of well on each side. The ring is a ring and not a sheet, so the collectors of the npn13G2 devices inside stay their own nets.

`Buried` places a primitive inside a BuriedRing with 1 um of clearance, which keeps NBL.e (nBuLay to unrelated N+ Activ, 1.00 um) for nmos content and npnG2.d (NWell, nBuLay and N+ Activ to TRANS, 1.21 um) for npn content. The content's Metal1 VSS rails at its left and right edges are carried over the ring on Metal2 to Metal1 rails outside it, where `Ringed` straps them to the substrate ring. A content that already has the ring's net as a port is refused, because the ring's VDD would then be joined to it only by name.

| Port | Function |
|---|---|
| VDD | the ring's tap (BuriedRing, and added by Buried) |

The NpnPair example lies in a Buried ring inside a substrate ring. The BuriedRing example holds an nmos 1 : 2 : 2 bias mirror (the CurrentMirror example's fields) in the same way, because signoff's LVS refuses a cell without a device.

## SubstrateRing

A closed p+ tap ring (Activ inside pSD) covered by Metal1 with one row of contacts, tied to VSS. Its width must be at least Cnt.a + 2 Cnt.c = 0.30 um, and the examples use 0.5 um. `Ringed` places a primitive inside its own ring with 1 um of clearance and runs the content's Metal1 VSS rails into the ring.

The guard-ring check (`scripts/ring_check.py`) reads the rings each cell needs from a ring list (`signoff/rings.toml` for the primitives, `cells/rings.toml` for the OTAs), which no layout code writes. Two device rules add to the list: every listed cell lies in a substrate ring to VSS, and every listed cell that holds an npn13G2 lies in a buried ring to VDD. A ring passes only when all of the following hold:

- The tap (p+ Activ in pSD outside NWell, or n+ Activ in NWell outside pSD) is a closed loop at least 0.30 um wide, covered by a closed Metal1 loop at least as wide.
- Each of the four sides holds its own contacts, and every point of a side lies within 6 um of one of them (LU.d1 for a substrate tie, LU.d for an NWell tie), so contacts on a side are at most 12 um apart.
- The ring's metal carries a label of its net and of no other net.
- A substrate ring encloses every device and every piece of metal of the cell, of any net, except the Metal1 over the ring itself.
- A buried ring lies entirely over nBuLay, its NWell reaches at least NW.e = 0.24 um beyond both edges of its tap, and its nBuLay is itself a closed loop at least NBL.a = 1.00 um wide.
- Both loops of a buried ring enclose the content of the cell by the substrate ring's rule, with one exception: metal joined to a ring around it is that ring's and not content. Buried carries its content's VSS over the ring on Metal2 to rails outside it, which Ringed straps to the substrate ring, so that metal belongs to the substrate ring's net. Metal that only carries the VSS label, without a connection to the outer ring, still counts as content.

The contacts-per-side and any-net rules close two holes that a random mutation score of the first check found (40 mutants of the cap_array and switch_pair rings, seed 20261220, 34 caught). A whole side of contacts removed used to pass, because one contact anywhere counted as a tie, and the cap_array ring moved 2 um to the left used to pass with its own VSS metal outside it. Both mutants are now test cases in `tests/test_ring_check.py` and fail.

The buried ring's content rule closes a hole of the check as it stood at commit ae496e0, which judged a buried ring only by the npn13G2 devices it enclosed. Run against that check, a copy of buried_ring with its BuriedRing drawn beside the mirror passed, and so did a copy with the nBuLay ring filled into a sheet with a 0.5 um hole at an inner corner. The same two mutants of npn_pair failed there only on their npn13G2. All four fail now, each naming the layer that lies outside, and so do the new drawn cases of a device, a signal wire or the ring's own VDD metal outside the ring, a VSS wire joined to nothing but its label, and an NWell 0.235 um or 0 um beyond the tap.

## Logic gates

Inverter, Nand2, Nor2 and Dff are static CMOS cells of our own, and no kit standard cell is used. Each is drawn as one pair of rows: the NMOS row above a VSS rail and the PMOS row in an NWell below a VDD rail, with vertical poly gates across both. Each rail is 0.50 um of Metal1 across the full cell width with a tie under it (p+ under VSS, n+ under VDD). The VSS rail lies on the bottom edge of every gate at every size, so gates and flip-flops side by side in one tier of ancil/route.py share the rail line that the ring straps cross. The height follows the largest finger widths. An inverter, a NAND2 and a NOR2 with equal finger widths have equal heights, and the router joins their VDD rails. The Dff is taller, because it holds ten Metal2 rows between its Activ rows instead of two.

The gates are wired in Metal1 and Metal2 only, so the router's Metal3 trunks may cross any of them.

- Every diffusion column has a Metal1 strip over its contacts, and every gate a poly contact between the rows with a short vertical Metal1 strip.
- Nets run on horizontal Metal2 rows: one over the NMOS row, one over the PMOS row and the rest between the rows.
- A column with the same net on its NMOS and PMOS side crosses the gap in Metal1 and joins the rows. The diffusion beside such a column is widened so that the neighbouring gate strips keep M1.b.
- A transmission gate has its poly cut between the rows, so its NMOS gate reaches the lower middle rows and its PMOS gate the upper ones.
- Each signal port is a Metal2 bar the full width of the cell on a row of its own, which `route.attachments` takes as a bar that needs no extension. VDD and VSS are labelled on their rails.

| Field | Meaning |
|---|---|
| w_n, w_p | width of each NMOS or PMOS device over all its fingers, um |
| l | channel length, at least Gat.a = 0.13 um |
| fingers | gates per device; in the Dff those of the QB and Q drivers, every other device has one |

A width per finger must lie on the 5 nm grid and be at least 0.30 um (Cnt.a + 2 Cnt.c). Zero fingers, a fractional finger count, a finger 0.295 um wide, l = 0.125 um and kit = "nokit" are each refused with a message that names the field.

| Cell | Ports | Function |
|---|---|---|
| Inverter | A Y VDD VSS | Y = not A |
| Nand2 | A B Y VDD VSS | Y = not (A and B), the NMOS of A nearer the output in the series pair |
| Nor2 | A B Y VDD VSS | Y = not (A or B), the PMOS of A nearer the output in the series pair |
| Dff | D CK R Q QB VDD VSS | Q takes D at the rising edge of CK, R high forces Q low and QB high |

The Dff is a transmission-gate master-slave flip-flop of 26 devices, with its own CKB and CKI, a NOR2 in each latch for the reset, and separate QB and Q drivers. The master is open while CK is low and the slave while CK is high. In the master an inverter drives M2 from M1, and the reset NOR2 of M2 and R drives the feedback node MF, which closes the loop onto M1 while CK is high. In the slave the NOR2 of S1 and R is the forward gate to S2, and QB closes the loop onto S1 while CK is low.

The reset sits on the master's feedback node so that the flip-flop comes out of reset low whatever the phase of CK. With R high and CK high, MF is held low, so the master stores M1 low and M2 high, and the open slave gives S2 low and Q low. Nothing changes when R falls. An earlier netlist had the NOR2 as the master's forward gate, which left M1 high during such a reset, and Q rose as soon as R was released with CK high.

Two ngspice runs at tt on the schematic cover the function. `tests/test_logic.py::test_function_at_tt` shows D taken at the rising edge and held while CK is high and after the falling edge, R high giving Q low and QB high, and the truth tables of Nand2 and Nor2. `tests/test_logic.py::test_reset_released_with_the_clock_high` releases R twice, each time 2 ns into a CK high phase, on one flip-flop with D low and one with D high. Q stays low and QB high until the next rising edge, where Q takes D. In scratch runs of the same deck, the earlier netlist failed it (Q high after each release) and the extracted netlist of the example passed it.

The examples and their sign-off come from `signoff run signoff/primitives.toml` (SIGNOFF PASS, working tree on commit 6b459f8 with the Dff reset moved to the master's feedback node, the Dff's views rebuilt by `klayout -zz -r ancil/build.py -rd out=build -rd cells=dff`). Moving the reset left the Dff's size and wiring capacitance unchanged.

| Example | w_n / w_p (um), fingers | Gate (um) | In its ring (um) | Area (um2) | LVS | Wiring capacitance |
|---|---|---|---|---|---|---|
| inverter | 1.0 / 2.0, 2 | 2.27 x 4.52 | 5.33 x 7.58 | 40.4 | 2 devices, 4 ports | 1.81 fF |
| nand2 | 1.0 / 1.0, 1 | 2.105 x 5.02 | 5.165 x 8.08 | 41.7 | 4 devices, 5 ports | 2.33 fF |
| nor2 | 0.5 / 2.0, 1 | 2.105 x 5.52 | 5.165 x 8.58 | 44.3 | 4 devices, 5 ports | 2.41 fF |
| dff | 0.5 / 1.0, 1 | 12.425 x 8.36 | 15.485 x 11.42 | 176.8 | 26 devices, 7 ports | 36.9 fF |

Beyond the examples, 32 gates of random fields (l from 0.13 um to 1 um, 1 to 4 fingers, finger widths from 0.30 um to 2.5 um, seed 7) passed DRC and LVS in their rings, and a routed cell of two tiers mixing all four gates passed DRC, LVS and the LEF check. Those runs drew the earlier Dff. With the reset moved, 10 Dffs of random fields (1 to 3 fingers, otherwise the same ranges, seed 11) passed DRC and LVS in their rings, and the wakeup cell, which routes six Dffs with its other gates, passed DRC, LVS and the LEF check (`signoff run build/scratch_dfffix_sweep.toml --only drc,lvs` and `signoff run build/scratch_dfffix_wakeup.toml --only drc,lvs,lef`). These were scratch runs and are not part of the sign-off.

### Timing at tt

`scripts/logic_timing.py` measures the delay of each example gate driving four copies of itself (input A, B at its non-controlling level, mean of the rising and falling output, 50 % to 50 %). The input is driven by one gate of its own kind that has no other load, from a 50 ps source edge, so these are delays with four loads under that drive and not FO4 delays in the usual sense, where the driving stage carries four loads as well. The script measures the Dff's clock-to-Q with CK shaped by two example inverters and Q and QB each loaded by an example inverter. The figures below come from `signoff extract signoff/primitives.toml dff` (the extracted netlists of the other three gates kept from the earlier run, whose figures this run reproduced) followed by `python3 scripts/logic_timing.py --out build/dfffix_timing` on the tree of the sign-off above, and from `--views schematic` on the netlists without layout.

The estimate adds 0.69 R C over the stages of each path. R is 0.75 VDD over the saturation current of the driving device (two in series on the stacked side), from a 1 um device at the gates' length. C is the gate capacitance of the load (the mean of C_gg off and on of 1 um devices), the driver's own drains taken equal to their gate capacitance, and the extracted wiring of the node. The clock-to-Q path counts six stages: CKB, CKI, the slave transmission gate into S1, S2, QB and Q.

| Figure | Extracted (ps) | Schematic (ps) | Estimate, extracted (ps) | Extracted over estimate |
|---|---|---|---|---|
| inverter, four loads | 46.3 | 42.1 | 40.7 | 1.14 |
| nand2, four loads | 69.6 | 64.6 | 64.5 | 1.08 |
| nor2, four loads | 85.1 | 81.9 | 72.5 | 1.17 |
| dff clock to Q, Q rising | 511.5 | 276.8 | 298.9 | 1.71 |
| dff clock to Q, Q falling | 412.8 | 229.6 | 270.2 | 1.53 |

Every figure lies between 0.9 and 2 times its estimate, on the extracted and on the schematic netlists, and `tests/test_logic.py` holds the schematic ratios to that band, so a halved or doubled delay fails. The estimate takes every stage from a step input, while each stage of the flip-flop is driven by the slow edge of the one before, and we take this to be why the Dff with its six stages lies furthest above it. The Q-falling estimate charges S1 through the single PMOS of the master's inverter (270.2 ps extracted, 144.4 ps on the schematic). Its figures come from a scratch run of the script's own functions with that stage, which is the script as it now stands; the measured delays are those of the runs above. We take the faster M2 pull-up to be why Q now falls 32 ps earlier than with the earlier netlist (445.2 ps extracted). After layout the clock-to-Q almost doubles. The extracted netlist adds the drain areas, which the schematic netlist lacks, and 36.9 fF of wiring, most of it on the 12 um Metal2 rows of Q, QB and the clocks. Only tt was run. Setup and hold times were not measured.

## Results

All figures below come from `make test` at commit 18c8942 on 2026-12-20 (`signoff run signoff/primitives.toml`, SIGNOFF PASS), with the extracted netlists of that run.

| Cell | Size (um) | Area (um2) | LVS | Wiring capacitance |
|---|---|---|---|---|
| cap_array | 86.1 x 75.18 | 6473 | 63 devices, 7 ports | 816.4 fF |
| switch_pair | 8.84 x 9.67 | 85.5 | 8 devices, 8 ports | 6.85 fF |
| diff_pair | 21.02 x 8.18 inside the ring | 171.9 | 4 devices, 7 ports | 21.5 fF |
| current_mirror | 16.04 x 6.45 inside the ring | 103.5 | 5 devices, 5 ports | 9.32 fF |

The diff_pair and current_mirror rows come from the CI run of `make test` on commit 4e29f00 (`signoff run signoff/primitives.toml`, SIGNOFF PASS). The switch_pair now carries a p+ substrate tie under its VSS rail, which leaves its area (85.48 um2) and wiring (6.85 fF) unchanged in that run.

The npn_pair and buried_ring rows, and the delta-VBE figures below, come from `signoff run signoff/primitives.toml` in the CI run of `make test` on commit 377d812 (SIGNOFF PASS). The next commit moved the wrapper code that Ringed and Buried share into ancil/core.py and left every committed view unchanged.

| Cell | Size (um) | Area (um2) | LVS | Wiring capacitance |
|---|---|---|---|---|
| npn_pair | 27.36 x 27.59 | 754.9 | 9 devices, 8 ports | 37.65 fF |
| buried_ring | 23.04 x 11.45 | 263.8 | 5 devices, 6 ports | 13.25 fF |

Delta-VBE of the extracted npn_pair (bench `benches/dvbe.sp`, each side diode-connected and fed 1 uA by an ideal source, emitters and substrate at 0 V):

| Corner | dvbe_mv (mV) | kT/q ln 8 (mV) | dvbe_error_pct (%) | VBE of the single device (mV) |
|---|---|---|---|---|
| tt | 55.06 | 53.78 | +2.38 | 665.3 |
| slow_hot | 66.35 | 64.18 | +3.38 | 591.4 |
| slow_cold | 42.31 | 41.78 | +1.27 | 763.0 |
| fast_hot | 66.33 | 64.18 | +3.35 | 574.5 |
| fast_cold | 42.29 | 41.78 | +1.22 | 752.2 |

Our row allows -2 % to +5 % against kT/q ln N. The VBIC model's forward emission coefficient of 1.018 alone puts dvbe 1.8 % above kT/q ln N. The rest grows with temperature and is left to the base current and the series resistances at 1 uA. `tests/test_npn_pair.py` runs the same bench on the schematic at 27 C and finds dvbe within 1 % of 1.018 kT/q ln 8 (55.06 mV against 54.75 mV). A copy with N = 4 reads 2/3 of it, and the step from N = 4 to N = 8 is 1.018 kT/q ln 2 within 3 %, so a halved ratio (33 % low) cannot pass the row.

Over 40 mismatch samples at tt, dvbe_mv has a mean of 55.20 mV and a sigma of 2.55 mV (49.996 mV to 59.583 mV), so mean plus and minus three sigma spans 47.54 mV to 62.85 mV against our row of 45 mV to 65 mV. The kit's mismatch model gives every npn13G2 instance a 10 % sigma of emitter area, whatever its Nx, so by hand sigma(dvbe) = kT/q x 0.1 x sqrt(1 + 1/8) = 2.74 mV, which the 40 samples match to 7 %. The single device dominates this spread, so the monitor can only narrow it with several devices on the single side, not with a larger Nx. The VBE of the single device spreads by 2.38 mV (sigma).

The charge ratio of CF to CR against 17/12 (bench `benches/cap_ratio.sp`, top plates held at 0 V, each bottom plate stepped by VDD in turn):

| Corner | ratio_error_pct (%) | Limit (%) |
|---|---|---|
| tt | -0.0012 | +-0.1 |
| slow_hot | -0.0012 | +-0.1 |
| slow_cold | -0.0012 | +-0.1 |
| fast_hot | -0.0012 | +-0.1 |
| fast_cold | -0.0012 | +-0.1 |
| 40 mismatch samples at tt, mean +- 3 sigma | -0.125 to +0.160 | +-0.3 |

The bench itself is tested on ideal capacitors in `tests/test_cap_ratio_bench.py`. There an exact 17:12 ratio reads -0.0016 %, and CF or CR set 0.11 % high reads +0.108 % or -0.111 %, so the -0.0012 % at the corners is the integration error of the bench and not a drawn ratio error.

Over the 40 samples the ratio has a sigma of 0.047 %. The kit's 1 %/sqrt(area) per unit predicts 0.063 % for 17 against 12 units of 36 um2. A separate 200-instance run of the model gave 0.160 % per unit, as documented, so we take the lower figure to be the spread of 40 samples. With 0.063 % the ratio would still lie within +-0.21 %.

The extracted capacitance of each capacitor against the hand value of units x (w l x 1.5 fF/um2 + 2 (w + l) x 40 aF/um) = units x 54.96 fF, from `scripts/cap_extract.py` on the netlist of `signoff extract signoff/primitives.toml cap_array`:

| Capacitor | Units | Devices (fF) | Wiring between its plates (fF) | Total (fF) | Against hand value |
|---|---|---|---|---|---|
| CF | 17 | 934.32 | 10.485 | 944.81 | +1.12 % |
| CR | 12 | 659.52 | 7.400 | 666.92 | +1.12 % |
| C3 | 6 | 329.76 | 3.703 | 333.46 | +1.12 % |

The whole difference is the wiring capacitance between the two plates of each unit (0.617 fF per unit), which scales with the unit count, so the CF/CR ratio is 1.416670 against 1.416667 (+0.0002 %, limit 0.2 %). A single 6 um unit extracted alone gave 0.30 fF of plate-to-plate wiring, 0.55 % above the hand value. In the array the stubs and trunks double that.

## Parasitics for the sizing code

The ratio bench holds every net but the stepped one, so only wiring between a capacitor's own plates enters it. The modulator also sees the capacitance of each plate to VSS and between capacitors. From the same extraction, the top plates carry about 5.8 fF per unit to VSS (CF_T to VSS 99 fF), the Metal4 VSS sheet gives the bottom plates 167 fF to VSS for CF, and neighbouring top trunks couple CF_T to CR_T with 65.9 fF. The sizing code must take these values from the extracted netlist rather than from the unit count.
