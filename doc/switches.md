# Input sampling switches

Every input branch of modulator2 samples its input on the bottom plate of its capacitor. The top plate goes to the summing-node common mode through the integrator's top-plate switch on the early phase, and the bottom plate goes to the input through the input switch described here, which opens on the normal phase. The sample is the charge held when the top plate opens. After that the branch floats, so the charge that the input switch injects when it opens never reaches the sample. What the input switch does set is the lag of the bottom plate behind the input while it tracks, that is its R C, and how much that R C moves with the signal. The two rules it must meet follow from the STF notch at 28 MHz: every branch of a path has the same R C, and the interferer's third-order product, which lands exactly on the IF, stays 60 dB below the interferer.

We use a bootstrapped NMOS for every input switch. One bootstrap driver (cell `boot`) per input side holds a capacitor charged to VDD across the gate and source of every switch on that side while it tracks, so the gate drive is constant and the on-resistance varies only through the body effect. The switches themselves are SwitchPair primitives in the cell `insw`, whose PMOS is held off.

## Why not a transmission gate

At slow_cold (ss, -40 C, 1.08 V) a transmission gate with a 1:2 NMOS:PMOS ratio is 122 kOhm um at mid-rail and 2.6 kOhm um at the ends of the 0.54 V swing, a factor of 47. With the kit's switch table in the numerical sampler of sizing/switches.py (b1, 133 fF, with its top-plate switch):

| transmission gate for b1, NMOS width (PMOS twice) | product at the IF (dBc, model) |
|---|---|
| 81.6 um (the bottom-plate gate of sizes/ota.toml) | 56.5 |
| 163 um (R C of 0.1 ns at mid-rail) | 62.9 |
| 363 um (60 dB plus a 10 dB margin) | 70.0 |

These widths are per branch, seven branches hang on each input side, and the model leaves out the junction capacitance of such wide devices. We therefore consider a plain transmission gate unusable here. A constant boosted clock was not taken either, because the gate-source voltage of a 1.2 V device would then exceed the supply at the low end of the swing.

The linearity bench confirms this on transistors: with sizes/ota.toml's gates in place of the bootstrapped switches it reads 36.7 dB at slow_cold (see Results).

## Circuit

The bootstrap driver (`boot`, schematic in cells/switches/schematic.py) works in two phases.

- Hold (CK low). XMX grounds the bottom of the boost capacitor XCB, and XMY charges its top (node Y) to VDD. XMG1 and XMG2 pull the switch gate G to VSS. XMG2 has its gate on VDD, so neither pull-down device sees more than the supply across it when G is boosted.
- Track (CK high). XMZA pulls the gate of XMYG to the capacitor's bottom plate, XMYG connects Y to G, and XMXV, whose gate is G, connects the bottom plate to the input. G then sits a boost above the input. XMZB takes over from XMZA once G is high, so the gate-source voltage of XMYG is the capacitor's voltage and not the input plus the supply.

The PMOS devices (XMY, XMZ, XMYG) have their n-well on Y, which is the highest node in both phases. The bottom plate of the MIM capacitor is on the driven node, so the parasitic of that plate does not take part in the charge sharing. The keeper XMZ is long and narrow, so the XMZA pull-down always wins at the start of track.

The boost is VDD times Cb/(Cb + gate load), 0.891 by the sizing code. In the bench the gate sits 1.098 V above the input at tt with the schematic of `insw` and 1.054 V with the extracted one (0.915 and 0.878 of VDD), and moves by 2 and 7 mV over a track phase. With the extracted `boot` as well it sits 1.019 V above the input at tt (0.849 of VDD), 0.929 V at slow_cold and 1.100 V at fast_cold, and moves by up to 13, 11 and 15 mV over a track phase. These last figures are the mean of G - VIN over the second half of every track phase of the u_I P-side driver in the 0 dBFS deck, read by build/boot/probe/read.py from plain ngspice runs on copies of the decks of run boot (build/boot/probe, not committed). The same reading of the schematic deck of run im3 gives 1.052 V at tt, so it agrees with the earlier figure.

The well moves with Y. It sits at VDD while the capacitor charges and rises to VIN plus the boost (0.85 VDD at tt) while the switches track, which with a full-scale input is 1.91 V at tt and 2.08 V at fast_cold and fast_hot (the probe runs above). This has the following consequences:

- The well is an island of its own. Every other n-well on another net (VDD in any neighbour) must stay 1.8 um (NW.b1) away from it.
- Its junction to the substrate is always reverse biased, by up to the figure above. The junction capacitance loads Y and so takes its share of the boost, together with the wiring on Y.
- The p+ diffusions in the well (VDD at XMY, Z and G) stay below Y, with one exception. At the start of hold X is pulled to VSS and Y falls to about the boost before XMY recharges it, so XMY's drain at VDD is forward biased for a moment by up to 0.31 V at tt, 0.35 V at slow_cold and 0.32 V at the fast corners. That is well short of diode conduction.
- XMY is off during track with Y - VDD across its channel, at most 0.71 V at tt and 0.76 V at the fast corners. XMZ and XMYG see the capacitor's voltage, and the NMOS devices with their gate on G (XMXV, XMZB and every switch in `insw`) see the boost from gate to channel while the gate is up to 2.08 V above their bulk. The sign-off does not check device voltages, and we have measured only Y and G - VIN.

## Sizing

sizing/switches.py writes sizes/switches.toml at slow_cold. The input switch of b3 (22.73 fF) is one finger, sized on its own resistance at mid-swing for an R C of 0.1 ns. b2 (45.47 fF) has two fingers of that width and b1 (133.3 fF) six fingers scaled by the capacitance ratio 5.864/6. Sizing each finger on itself matters, because a 0.4 um finger is more resistive per um than the 1 um device of the tables, and a width simply scaled from 1 um would leave the narrow branches slow.

| branch | group | C (fF) | NMOS width (um) | fingers | R at mid-swing (Ohm) | R spread over the swing | R C (ps) | model product (dBc) |
|---|---|---|---|---|---|---|---|---|
| bf1, bk1 | b1 | 133.30 | 2.37 | 6 | 744.3 | 31.5 % | 99.21 | 93.2 |
| bf2, bk2, bf2x, bk2x | b2 | 45.47 | 0.81 | 2 | 2172.6 | 31.4 % | 98.79 | 93.3 |
| b3 | b3 | 22.73 | 0.405 | 1 | 4345.3 | 31.4 % | 98.77 | 93.3 |

The figures are at slow_cold with the design boost. The held-off PMOS of each SwitchPair is 0.3 um a finger, the smallest the primitive allows. The boost capacitor is a 14 um x 14 um cap_cmim (294 fF) for a gate load of 36 fF, and the driver's own devices are 1 um / 0.13 um (XMZ 0.3 um / 0.5 um).

The top-plate switch of every branch belongs to the integrator, and sizing/ota.py writes it into sizes/ota.toml for half the branch's 0.4 ns at slow_cold, at the summing-node common mode. It is built from one unit finger, repeated in proportion to the branch capacitor, and the unit is sized on the smallest capacitor (b3) from the kit's table at its own width. The input branches then have nearly the same finger and the same R C, so their delays track over the corners. The figures below are from the kit's table at each device's own width and finger count.

| group | C (fF) | top-plate NMOS width (um) | fingers | R (Ohm) | R C (ps) |
|---|---|---|---|---|---|
| b1 | 133.30 | 2.1 | 6 | 1511 | 201.4 |
| b2 | 45.47 | 0.72 | 2 | 4398 | 200.0 |
| b3 | 22.73 | 0.36 | 1 | 8795 | 199.9 |

These switches were first scaled from the resistance of a 1 um device (1.75, 0.6 and 0.3 um, one finger each). A narrow device is more resistive per um, so b2 and b3 came out at 221 and 241 ps against 179 ps for b1, which alone gave 22.5 ps of skew at slow_cold.

The DAC branches switch their bottom plates to the rails, where only one device of a gate conducts. They are sized for the same 0.1 ns, but at slow_hot, where a switch at the rail is slowest, each device at its own width with the cap_wcs capacitor and an allowance for the drains and wiring on its plate: a1 0.825 um NMOS and 2.27 um PMOS, a2 and a2x 0.6 um and 1.57 um. The cell `dacsw` draws them (doc/dacsw.md).

## Cells and ports

One `insw` holds every input switch of one differential input, the seven branches that sample each of its sides: b1 and b2 (bf1, bk1, bf2, bk2) of its own path, and the crossed b2 (bf2x, bk2x) and the b3 of the other path. Grouping the switches by input lets one driver per side boost them all. modulator2 needs two `insw` (u_I and u_Q) and four `boot`.

| insw port | Direction | Function |
|---|---|---|
| INP, INN | analog input | the two sides of u_I or u_Q |
| GP, GN | input | boosted gates, from the `boot` of each side |
| BF1P, BF1N, BK1P, BK1N | analog output | bottom plates of bf1 and bk1 of the own path |
| BF2P, BF2N, BK2P, BK2N | analog output | bottom plates of bf2 and bk2 of the own path |
| BF2XP, BF2XN, BK2XP, BK2XN | analog output | bottom plates of bf2x and bk2x of the other path |
| B3P, B3N | analog output | bottom plates of b3 of the other path |
| VDD, VSS | supply | PMOS gates and wells, substrate ring |

| boot port | Direction | Function |
|---|---|---|
| VIN | analog input | the input side whose switches it drives |
| G | output | boosted gate |
| CK, CKB | input | track phase (the normal phase 1) and its complement |
| VDD, VSS | supply | |

A negative branch (bf2, bk2, and b3 of the I path) takes its P bottom plate from the N output, which is the usual crossing of the differential wires, done in the block.

## Layout

cells/switches/layout.py stacks eight SwitchPair rows, the P side over the N side, each row a pair of branches that share an input side and so a gate (b1, b2, b2x, b3; the second half of b3 is a spare with both ends on the input). The innermost gates of every row line up whatever the finger count, so the input trunks run on Metal3 straight over them and drop onto the A bars with Via2, and the gate trunk runs at the centre line. Outputs stay on the rows' Metal2 bars, where the top cell labels them. The cell is 12.92 um x 48.32 um (624 um2) inside one SubstrateRing.

| check | result | run |
|---|---|---|
| DRC, LVS, extraction, LEF | pass | `signoff run build/scratch_switches.toml --only drc,lvs,pex,lef` |
| substrate ring | pass, contacts on every side | `python3 scripts/ring_check.py` on a ring list with the insw entry |
| merged netlist | 120 MOS instances into 32 (32 shorted dummies dropped), 58.0 fF of wiring kept | `scripts/merge_fingers.py` on `signoff extract` |

cells/switches/boot_layout.py draws `boot` in three tiers, which ancil/route.py places and routes as it does the OTA, bias and cmref cells. Every MOS is a CurrentMirror row of one device with its end dummies.

- The three PMOS (XMYG, XMZ, XMY from left to right) are rows whose supply port is wired to Y, so their sources, dummies, n-well ties and rails are all on Y. The script fills the n-well across the gaps between them, which makes one well of 14.06 um x 3.15 um (41.0 um2) on Y and no other well in the cell. It keeps 3.81 um from the sides of the cell and 1.74 um from its top edge.
- The five NMOS form four rows beneath (XMZA, XMZB with XMXV, XMX with XMG1, XMG2). Each pair shares its source, X for the first and VSS for the second, where XMXV is taken with X as its source.
- The boost capacitor is the kit's cmim PCell, placed on its own at the bottom, because CapArray needs at least two capacitors and draws a dummy ring. Its top plate leaves through a TopMetal1 stub and one TopVia1, its bottom plate through a Metal5 tab, and each comes down through a stacked Via4, Via3 and Via2 to a Metal2 bar above the plate. The top plate's bar may only be extended to the left and the bottom plate's only to the right, so neither trunk can reach the other plate's via stack.

Of all the orders of the parts within the tiers that route, the one drawn needs within 2 % of the least trunk and link metal. The NMOS tier sets the width, and the cell is 21.68 um x 28.90 um (626.6 um2) inside one SubstrateRing.

| check | result | run |
|---|---|---|
| DRC, LVS, extraction, LEF | pass, 27.6 fF of wiring | `signoff run build/scratch_boot.toml --only drc,lvs,pex,lef` |
| substrate ring | pass, 57, 57, 76 and 76 contacts (bottom, top, left, right) | `python3 scripts/ring_check.py build/boot/rings.toml`, a ring list with the boot entry |
| merged netlist | 23 MOS instances into 9 (14 shorted dummies dropped), the capacitor and 27.6 fF of wiring kept | `scripts/merge_fingers.py` on `signoff extract` |

Neither `boot` nor its script is in the committed sign-off yet (see Open points).

## Benches

Both benches come from benches/switches/sampling.sp.in through cells/switches/benches.py. They drive `insw` for u_I and for u_Q with a complex tone at 28 MHz (I a cosine and Q a sine, differential about VDD/2), feed the four `boot` drivers from their schematic (signoff drops that copy and uses the extracted netlist once `boot` is listed as a cell), and build every input branch of both paths with its capacitor and its top-plate switch (a real NMOS of sizes/ota.toml's width and finger count on the early phase, 0.5 ns ahead of the input switches). The charge transfer and the integrator's virtual ground are ideal stand-ins in the bench, and each branch's differential charge is integrated once per clock. The record is 32 clocks at 32 MHz after 2 dropped, with a 20 ps step limit. benches/switches/post.py reads the record from the run folder and fails, printing no figure, on a missing, short or garbled file.

- switches_im3 (0 dBFS). For each group (b1, b2, b3) the charges of both paths form one complex record, and im3 is the FFT bin at 3N/8 (12 MHz) below the bin at 7N/8 (28 MHz). Because of the STF at the IF, the input-referred product is a weighted mean of the groups' products (weights 1, 2 and 1), so the worst group is printed as im3_at_if_dbc.
- switches_delay (-20 dBFS). The delay of each branch is the phase lag of its 28 MHz bin behind the input at the instant the early phase crosses half the supply. Three reference branches with an ideal input connection and the same capacitors and top-plate switches give the top-plate part, so rc is a branch's delay minus its reference, the R C of the input switch with its capacitor. skew is |D1 - 2D2 + D3| of each path, with each group's delay the mean of its branches.

## Results

Every run named here is `signoff sim`, and none is committed. The runs delay, delay_365 and im3 are in build/topplate/runs/RUN and use signoff/cells.toml, where the extracted `insw` is the merged netlist of `make extracted` (doc/postlayout.md). The other runs are in build/switches/runs/RUN and use the scratch configuration above, where extracted means Magic's netlist of `insw`. Those earlier runs have the top-plate switches scaled from a 1 um device (see Sizing), except proposal_delay_a and proposal_delay_b. Both netlists are capacitance only, and `boot` is a schematic in every run except run boot (below).

### Product at the IF

| corner | b1 | b2 | b3 | im3_at_if_dbc | run |
|---|---|---|---|---|---|
| tt | 99.52 | 99.58 | 99.42 | 99.42 | im3 |
| slow_hot | 92.81 | 92.91 | 92.79 | 92.79 | im3 |
| slow_cold | 89.74 | 89.85 | 89.70 | 89.70 | im3 |
| fast_hot | 102.5 | 102.8 | 103.5 | 102.5 | im3 |
| fast_cold | 102.8 | 102.9 | 102.7 | 102.7 | im3 |

The row asks for 60 dB, met at every corner with 29 dB to spare. With the earlier top-plate switches the extracted cell read 99.40 (tt), 92.32 (slow_hot), 87.98 (slow_cold), 102.9 (fast_hot) and 102.8 (fast_cold) dB (runs im3_pex_a and im3_pex_b), and the schematic of `insw` read 104.4, 95.79, 89.41, 87.0 and 101 dB (runs im3_sch2_a and im3_sch2_b). The schematic has not been run with the new top-plate switches.

The step limit and tolerance were checked on the earlier top-plate switches with reltol=1e-4 and a 10 ps step: the figure moves from 99.40 to 99.16 dB at tt and from 87.98 to 88.00 dB at slow_cold on the extracted cell (run converge_pex), and from 87.0 to 86.86 dB at fast_hot on the schematic (run converge_sch). The schematic's low b3 figure at fast_hot (86.86 dB against 103.3 dB extracted) is therefore not a numerical effect; we have not found its cause.

A transmission gate in place of the bootstrapped switches (sizes/ota.toml's widths, 81.6, 27.84 and 13.92 um NMOS, PMOS twice, gates on CK and CKB) reads 38.42, 37.29 and 36.69 dB for b1, b2 and b3 at slow_cold on the schematic. That run is plain ngspice on the slow_cold deck of an earlier schematic run (im3_sch, the same circuit) with the cell replaced (build/switches/tg_slow_cold). It is 18 dB below the resistance-only model of the same gate (56.5 dB); we have not separated the causes, and the junction capacitance that the model leaves out is the likely one.

### Delay and R C

| corner | rc b1 / b2 / b3 (ps) | reference b1 / b2 / b3 (ps) | delay b1 / b2 / b3 (ps) | skew I, Q (ps) | run |
|---|---|---|---|---|---|
| tt | 63.76 / 63.58 / 64.19 | 135.0 / 134.5 / 134.9 | 198.8 / 198.1 / 199.1 | 1.61, 1.60 | delay |
| slow_hot | 100.5 / 100.0 / 101.0 | 217.8 / 216.6 / 217.3 | 318.3 / 316.7 / 318.3 | 3.28, 3.28 | delay |
| slow_cold | 100.0 / 99.58 / 100.5 | 243.5 / 242.2 / 243.0 | 343.6 / 341.8 / 343.5 | 3.49, 3.49 | delay |
| fast_hot | 52.76 / 52.67 / 53.19 | 101.8 / 101.5 / 101.8 | 154.6 / 154.2 / 154.9 | 1.14, 1.13 | delay |
| fast_cold | 45.30 / 45.25 / 45.69 | 96.86 / 96.62 / 96.80 | 142.2 / 141.9 / 142.5 | 0.91, 0.91 | delay |

The columns are the I path, and the Q path agrees to 0.01 ps. The skew row (20 ps) is met at every corner, at worst 3.49 ps at slow_cold. There the top-plate switches contribute 2.1 ps (the references' |D1 - 2D2 + D3|) and the input switches 1.3 ps. The input switches' share is at most 1.5 ps (slow_hot). At slow_cold the measured rc of 100.0, 99.58 and 100.5 ps agrees with the sizing code's 99.21, 98.79 and 98.77 ps, which is the second method for that figure.

With the top-plate switches scaled from a 1 um device the skew was 11.80 (tt), 16.65 (slow_hot), 21.75 (slow_cold), 7.99 (fast_hot) and 8.78 (fast_cold) ps (runs delay_pex_tt, delay_pex_d and delay_pex_c), so the row failed at slow_cold. A unit finger of 0.365 um (2.13, 0.73 and 0.365 um, 197 to 198 ps) read 1.58, 3.22, 3.43, 1.12 and 0.90 ps, the same to the last digit on Magic's netlist (runs proposal_delay_a and proposal_delay_b) and on the merged one (run delay_365). The merge therefore does not move this figure.

### With the extracted boot

Run boot is `signoff sim build/scratch_boot_cells.toml switches_im3 switches_delay --corner tt,slow_hot,slow_cold,fast_hot,fast_cold --out build/boot/runs/sim -j 3`. The configuration is signoff/cells.toml with `boot` added to the cells list, so the extracted netlist of every cell is the merged one in build/merged. That of `boot` is Magic's netlist from `signoff extract` merged by scripts/merge_fingers.py, and that of `insw` is the one of `make extracted` above, from a layout that is unchanged (XOR against a fresh build).

| corner | b1 | b2 | b3 | im3_at_if_dbc | against run im3 (dB) |
|---|---|---|---|---|---|
| tt | 95.69 | 95.74 | 95.54 | 95.54 | -3.88 |
| slow_hot | 89.83 | 89.90 | 89.71 | 89.71 | -3.08 |
| slow_cold | 86.79 | 86.85 | 86.68 | 86.68 | -3.02 |
| fast_hot | 103.1 | 103.2 | 102.9 | 102.9 | +0.4 |
| fast_cold | 100.7 | 100.7 | 100.5 | 100.5 | -2.2 |

| corner | rc b1 / b2 / b3 (ps) | reference b1 / b2 / b3 (ps) | delay b1 / b2 / b3 (ps) | skew I, Q (ps) |
|---|---|---|---|---|
| tt | 69.24 / 69.04 / 69.70 | 135.0 / 134.5 / 134.9 | 204.3 / 203.6 / 204.6 | 1.684, 1.683 |
| slow_hot | 110.5 / 110.0 / 111.0 | 217.8 / 216.6 / 217.3 | 328.3 / 326.6 / 328.4 | 3.436, 3.435 |
| slow_cold | 113.3 / 112.8 / 113.8 | 243.5 / 242.2 / 243.0 | 356.9 / 355.0 / 356.8 | 3.690, 3.690 |
| fast_hot | 55.92 / 55.82 / 56.37 | 101.8 / 101.5 / 101.8 | 157.8 / 157.4 / 158.1 | 1.179, 1.175 |
| fast_cold | 48.76 / 48.69 / 49.17 | 96.86 / 96.62 / 96.80 | 145.6 / 145.3 / 146.0 | 0.962, 0.958 |

The delay columns are bf1, bf2 and b3 of the I path, and the Q path agrees to 0.01 ps. Every row still holds. The product at the IF is at worst 86.68 dB (row 60 dB) and the skew at worst 3.69 ps (row 20 ps), both at slow_cold.

The extracted driver lowers the boost from 1.052 V to 1.019 V at tt (see Circuit), so every input switch is more resistive. rc grows by 5.5 ps at tt and by 13.3 ps at slow_cold, where it is now 13 % above the 100 ps that the switches were sized for, and the product falls by 3 to 4 dB at tt and at the slow corners and by 2.2 dB at fast_cold (fast_hot gains 0.4 dB). The references do not move, and the skew moves by 0.2 ps at most, because all branches lose the same boost. The likely cause is what the schematic lacks on Y and G. The extracted cell adds 4.1 fF from Y to VSS, 2.7 fF between Y and G and 1.4 fF from G to VSS, besides the junctions of the drawn devices.

## Second method

tests/test_switches.py feeds the kit's resistance table of each sized switch, with the design boost, into the numerical track-and-hold of sizing/switches.py and compares the product of each group with the bench's record at tt and slow_cold (copied to tests/cases/switches). The sampler itself is held to a hand calculation: for R = R0(1 + b x^2) the product is b R0 C A^2 omega / 16, and the test reads it to 0.3 dB with either sign of b, and a linear R gives a lag of atan(omega R C)/omega.

| corner | netlist | b1 | b2 | b3 | model | run |
|---|---|---|---|---|---|---|
| tt | schematic | 105.3 | 105.2 | 104.4 | 107.2 | im3_sch2_a |
| slow_cold | schematic | 95.97 | 92.35 | 89.41 | 93.3 | im3_sch2_a |
| tt | extracted | 99.43 | 99.45 | 99.40 | 107.2 | im3_pex_a |
| slow_cold | extracted | 89.96 | 89.36 | 87.98 | 93.3 | im3_pex_a |

On the schematic every group lies within 4 dB of the model, so a factor of 2 (6 dB) or a product read on the wrong bin (the +3f image, which a synthetic case of the test plants) would be caught. On the extracted cell the bench reads 3 to 8 dB below the model. The model leaves out the junction capacitance on the bottom plates and the boost that the extracted wiring takes, which are the likely causes. That comparison stays in the test as an expected failure.

The records were taken with the earlier top-plate switches and have not been retaken. With the new top-plate resistances in place of the earlier ones, the model's product moves by 0.01 dB or less for every group at both corners (a one-off script, build/topplate/model_check.py, not committed).

The same test file holds the top-plate sizing of sizing/ota.py to a stand-in resistance with a narrow-channel loss. Every switch must reach 200 ps within 2 % at its own width and finger count, the fingers must follow the capacitor ratio (6, 2 and 1 for b1, b2 and b3), and the unit finger must keep the 0.3 um minimum. Another test reads sizes/ota.toml and asks the same 2 % of b1, b2 and b3, and at most 2 ps for their |D1 - 2D2 + D3|.

## Open points

- The extracted `boot` costs 3 % of the boost at tt on top of the 4 % that the extracted `insw` costs, and leaves rc 13 % above its sizing target at slow_cold. The rows hold with a wide margin, but sizing/switches.py still assumes the design boost of 0.891 VDD. A larger capacitor, or less wiring on Y and G, would win some of it back.
- The well on Y is 1.74 um from the top edge of `boot`. The 1.8 um to a VDD well of a neighbour (NW.b1) is left to the block. The substrate ring and its clearance in every other cell so far cover it.
- The top-plate switches exist only in sizes/ota.toml and in these benches. The skew holds only if the integrator's layout keeps each of them as its number of 0.36 um unit fingers (`top_finger_um` and `top_nmos_fingers`).
- SwitchPair has no NMOS-only form, so every input switch carries a held-off PMOS (0.3 um a finger) and its junctions.
- The DAC switches are drawn in their own cell, dacsw (doc/dacsw.md).
- The early-phase net and its routing belong to the clock generator and the block; these benches open every top plate at exactly the same instant.
