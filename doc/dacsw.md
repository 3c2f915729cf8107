# DAC rail switches

Every DAC branch of modulator2 switches the bottom plate of its capacitor between the supply rails by the output bit, so the supply is the DAC reference. The cell `dacsw` holds these rail switches for the three DAC branches of one path: a1 into the first integrator, a2 and a2x into the second. Each side of each branch has an NMOS to VSS and a PMOS to VDD, and only one of the two conducts at a time. The decoding of the bit into gate signals belongs to the comparator and clock logic, so the cell takes the decoded gates as ports.

We group the switches by destination path, because the three branches of a path end on that path's integrators and their bottom-plate wires then stay short. The cross-coupling (a1 and a2x of the I path are driven by v_Q) lives in the decoded gate wiring from the other path's logic. That is also where the block's a1 swap fault is planted, and LVS sees it because every gate is its own port. The sizes of the I and Q paths are equal, so modulator2 needs two instances of the one cell.

## Circuit

The gate `<plate>_DN` is active high and pulls the plate to VSS. The gate `<plate>_UPB` is active low and pulls the plate to VDD. The decoder must never turn both devices of a plate on together, because that shorts the supply through them, and it must leave a gap between one turning off and the other turning on. The bench uses 0.2 ns. In that gap the plate floats on its capacitor.

The plate only moves from rail to rail, so each device conducts with its full gate drive and with its source on its own rail. Its on-resistance is therefore the resistance at the rail, with no signal dependence.

## Ports

| Port | Direction | Function |
|---|---|---|
| A1P, A1N | analog output | bottom plates of a1, the two sides |
| A2P, A2N | analog output | bottom plates of a2 |
| A2XP, A2XN | analog output | bottom plates of a2x |
| A1P_DN, A1N_DN, A2P_DN, A2N_DN, A2XP_DN, A2XN_DN | input | NMOS gate of each plate, high connects it to VSS |
| A1P_UPB, A1N_UPB, A2P_UPB, A2N_UPB, A2XP_UPB, A2XN_UPB | input | PMOS gate of each plate, low connects it to VDD |
| VDD, VSS | supply | rails and DAC reference, substrate ring |

## Sizes

sizing/switches.py sizes every DAC device for the same 0.1 ns as the input switches, but at slow_hot and at its rail. A rail switch conducts with its full gate drive and its source on the rail, so the threshold hardly matters and the mobility sets its resistance. Mobility is lowest at slow_hot, and slow_hot also runs the kit's cap_wcs, so that is the worst corner for these switches. slow_cold, the design corner of the input switches, is the worst one for a switch at mid-rail only. tests/test_dacsw.py checks that slow_hot gives the largest R C of every sized device over the five corners.

Each device is the smallest on the 5 nm grid, and at least the 0.3 um finger of the SwitchPair, whose own resistance from the kit's table (sizing/gmid.py `switch_ron`, at its width and finger count) meets 100 ps with everything on the plate:

- the branch capacitor times 1.1 (cap_wcs),
- 1.07 fF per um of device width on the plate for the junctions and overlaps of the four drains (both rail devices and both held-off ones),
- 3.6 fF for the wiring.

Both drains load the plate, so the NMOS and the PMOS of a branch are sized in turn until neither moves. cells/dacsw/schematic.py reads the sizes from sizes/switches.toml.

| branch | C (fF) | capacitor | NMOS width (um) | PMOS width (um) | fingers | plate (fF) | R at the rail, VSS / VDD (Ohm) | R C by the sizing code, VSS / VDD (ps) |
|---|---|---|---|---|---|---|---|---|
| a1 | 66.65 | 4 units of 3.28 um | 0.825 | 2.27 | 1 | 80.87 | 1230.0 / 1235.3 | 99.47 / 99.90 |
| a2 | 45.47 | 4 units of 2.7 um | 0.6 | 1.57 | 1 | 56.58 | 1753.4 / 1766.0 | 99.21 / 99.92 |
| a2x | 45.47 | 4 units of 2.7 um | 0.6 | 1.57 | 1 | 56.58 | 1753.4 / 1766.0 | 99.21 / 99.92 |

Every channel is 0.13 um long. The first sizes (0.57 um and 1.605 um for a1, 0.39 um and 1.095 um for a2 and a2x) scaled a 1 um device at slow_cold with the nominal capacitor, and the extracted cell missed the row by up to 53 % (see Earlier sizes).

### Plate allowance

The two plate terms come from the first layout, at slow_hot, in runs rc and rc_sch of build/dacsw/runs (Earlier sizes). The hand value is the kit's resistance of each device at its own width times the capacitor with cap_wcs.

- The schematic's R C over the hand value gives the drains: 0.93 to 0.94 fF per um of drain width on the plate at VSS and 1.05 to 1.07 fF per um at VDD, where the wide PMOS drain sits at zero bias. We take 1.07 fF per um for both rails.
- The extracted cell's R C over the schematic's gives the wiring: 2.73 to 3.56 fF a plate, the most on A2XP to VDD. We take 3.6 fF. Magic's netlist puts 2.97 to 3.14 fF of wiring capacitance on each plate, and the rest is the drain geometry of the layout.

The same split on the present layout (runs rc and rc_sch of build/dacfix/runs, slow_hot) gives 0.92 fF per um at VSS and 1.05 to 1.07 fF per um at VDD for the drains and 2.77 to 3.36 fF for the wiring, so every plate carries 55.3 to 80.6 fF against the 56.58 and 80.87 fF of the sizing code.

## Layout

Each rail device is the I half of its own SwitchPair. The other device type of that half is held off (gate on its own rail) at 0.3 um, the smallest finger the primitive allows. The Q half is a spare whose two ends sit on the rail, because both halves of a SwitchPair share their gates and no two devices of the cell share a gate. cells/dacsw/layout.py places one tier per branch side, the pull-down beside the pull-up, and routes it with the shared tier placer and trunk router (ancil/route.py). Through the router's attach hook, the A_I bar of each pair may run across to the spare half, so that one rail trunk over the spare half serves all three rail bars.

The cell is 13.580 um x 41.615 um (565.1 um2) inside one SubstrateRing. The layout script needed no change for the present sizes. Each plate carries 3.10 to 3.68 fF of wiring in Magic's netlist, and the cell 53.0 fF in total.

| check | result | run |
|---|---|---|
| DRC, LVS, extraction, LEF | pass | `signoff run build/scratch_dacsw.toml --only drc,lvs,pex,lef` |
| substrate ring | pass, closed, tied to VSS, 35/35/112/112 contacts (bottom, top, left, right) | `python3 scripts/ring_check.py build/dacsw/rings.toml` |

## Bench

benches/dacsw_rc.sp comes from benches/dacsw/rc.sp.in through cells/dacsw/benches.py. It loads every plate with its branch capacitor, built from the kit's cap_cmim units of its stage with the top plates on the summing-node common mode (0.25 VDD), so the capacitor follows the corner (wcs at the slow corners, bcs at the fast ones). The P sides are switched to VDD while the N sides go to VSS, and 5 ns later the reverse, each time with 0.1 ns edges and a 0.2 ns gap between one device off and the other on.

- `tau_<plate>_<rail>_ps` is the time constant of the tail of each step, the time between 1 % and 0.1 % of the supply from the rail divided by ln 10. Within 1 % of the supply from the rail the device is linear, so this is the R C of the conducting switch with everything on the plate.
- `tau_max_ps` is the largest of the twelve, and `tau_vdd_max_ps` and `tau_vss_max_ps` are the largest for each rail.
- `settle_max_ns` is the longest time from the gate edge that turns a device on until its plate stays within 0.1 % of the supply from the rail.
- `rail_mismatch_pct` is the largest difference between the R C to VDD and to VSS of one plate, relative to the one to VSS.

The deck tightens reltol to 1e-5, because the 0.1 % point lies about 1 mV from a 1 V rail. The row `dacsw_rc` in cells/dacsw/rows.toml holds `tau_max_ps` to the sizing code's 100 ps.

## Results

Every run named here is `signoff sim build/scratch_dacsw.toml dacsw_rc` at the five corners, in build/dacfix/runs/RUN, and none is committed. Run rc uses Magic's extracted netlist of `dacsw` (capacitance only) and run rc_sch the schematic (`--schematic`).

### R C to VSS (ps)

| corner | A1P | A1N | A2P | A2N | A2XP | A2XN | run |
|---|---|---|---|---|---|---|---|
| tt | 62.9 | 63.2 | 62.1 | 61.8 | 61.8 | 61.8 | rc |
| slow_hot | 98.0 | 98.3 | 97.4 | 97.0 | 97.0 | 97.0 | rc |
| slow_cold | 84.2 | 84.5 | 84.1 | 83.7 | 83.7 | 83.7 | rc |
| fast_hot | 56.6 | 56.8 | 55.5 | 55.3 | 55.3 | 55.3 | rc |
| fast_cold | 44.7 | 44.9 | 43.8 | 43.6 | 43.6 | 43.6 | rc |

### R C to VDD (ps)

| corner | A1P | A1N | A2P | A2N | A2XP | A2XN | run |
|---|---|---|---|---|---|---|---|
| tt | 63.9 | 64.3 | 63.9 | 63.6 | 63.7 | 63.5 | rc |
| slow_hot | 99.0 | 99.6 | 98.9 | 98.5 | 98.8 | 98.4 | rc |
| slow_cold | 87.1 | 87.7 | 87.2 | 86.8 | 87.1 | 86.7 | rc |
| fast_hot | 44.7 | 45.1 | 44.9 | 44.7 | 44.9 | 44.6 | rc |
| fast_cold | 38.8 | 39.1 | 38.9 | 38.7 | 38.9 | 38.7 | rc |

### Summary

| corner | tau_max_ps | tau_vdd_max_ps | tau_vss_max_ps | settle_max_ns | rail_mismatch_pct | tau_max_ps, schematic | run |
|---|---|---|---|---|---|---|---|
| tt | 64.26 | 64.26 | 63.17 | 0.634 | 3.09 | 61.44 | rc, rc_sch |
| slow_hot | 99.59 | 99.59 | 98.34 | 1.029 | 1.81 | 95.43 | rc, rc_sch |
| slow_cold | 87.70 | 87.70 | 84.53 | 0.942 | 4.06 | 83.95 | rc, rc_sch |
| fast_hot | 56.82 | 45.11 | 56.82 | 0.517 | 20.93 | 54.08 | rc, rc_sch |
| fast_cold | 44.88 | 39.11 | 44.88 | 0.431 | 13.14 | 42.71 | rc, rc_sch |

The row asks for 100 ps at every corner and is met at every corner, at worst 99.59 ps (A1N to VDD at slow_hot). The sizing code put that device at 99.90 ps, so the plate allowance holds with 0.3 ps to spare there and up to 2.2 ps on the pull-downs. The extracted wiring adds 4 to 5 % to the schematic's figures.

The checks of the merged netlist (run rc_merged) and of the step and tolerance (run converge) in build/dacsw/runs were made on the earlier sizes only and have not been repeated.

### Second method

tests/test_dacsw.py runs the same deck on the schematic at tt and slow_cold and compares every R C with a hand value: the kit's switch resistance at the rail (sizing/gmid.py `switch_ron`, at each device's own width) times the branch capacitance, scaled by the corner's MIM factor. The test accepts 0.95 to 1.15 of the hand value, which a factor of 2 cannot pass. The schematic lies 5 to 8 % above the hand value at every corner, and the extracted netlist 9 to 15 %. The extra is the plate allowance of the sizing code, which the hand value leaves out.

| corner | a1 to VSS, hand / rc (ps) | a1 to VDD | a2 to VSS | a2 to VDD |
|---|---|---|---|---|
| tt | 57.5 / 62.9 | 58.0 / 63.9 | 55.3 / 62.1 | 56.5 / 63.9 |
| slow_hot | 90.2 / 98.0 | 90.6 / 99.0 | 87.7 / 97.4 | 88.3 / 98.9 |
| slow_cold | 77.5 / 84.2 | 79.7 / 87.1 | 75.7 / 84.1 | 77.8 / 87.2 |
| fast_hot | 51.1 / 56.6 | 40.0 / 44.7 | 48.8 / 55.5 | 38.9 / 44.9 |
| fast_cold | 40.4 / 44.7 | 34.8 / 38.8 | 38.6 / 43.8 | 33.8 / 38.9 |

The bench figures are those of the P side (run rc). The hand values at the fast corners take 0.9 of the nominal capacitor (cap_bcs).

### VDD against VSS

The pull-up is up to 4 % slower than the pull-down at tt and the slow corners, and the pull-down up to 21 % slower at the fast corners, where the PMOS gains more than the NMOS. We do not gate this with a row. Both devices settle the plate fully within the phase, so the charge of every DAC step is the same whichever rail it goes to, and a settled DAC has no error from the mismatch. What remains is the shape of the current pulse. The two sides of a branch move in opposite directions at the same time, so unequal time constants give a short common-mode pulse at the summing nodes, which the OTA's common-mode feedback takes. The DAC coefficients also do not enter the STF notch: the model leaves 122.5 dB of rejection with a 0.1 % error on a1, a2 or a2x (doc/modulator2_model.md).

### Earlier sizes

The first sizes scaled the rail resistance of a 1 um device at slow_cold (850.9 Ohm um for the NMOS at VSS, 2406.5 Ohm um for the PMOS at VDD) with the nominal capacitor. On that layout (13.580 um x 38.385 um) the row was missed at slow_hot (153.07 ps) and slow_cold (132.43 ps) and met at tt (95.78 ps), fast_hot (84.90 ps) and fast_cold (66.50 ps), in runs rc and rc_sch of build/dacsw/runs. For the A2P pull-down at slow_hot the 99.2 ps of that sizing grew in four steps:

| step | factor | R C (ps) |
|---|---|---|
| sizing code, 1 um device at slow_cold, nominal capacitor | | 99.2 |
| the 0.39 um device at its own width (kit table) | 1.106 | 109.7 |
| slow_hot in place of slow_cold | 1.156 | 126.9 |
| cap_wcs MIM capacitance (1.1 times nominal) | 1.100 | 139.6 |
| junctions and wiring on the plate (bench, run rc) | 1.097 | 153.1 |

The present sizing takes each of these steps into the sizing code.

## Open points

- The row is met with 0.4 ps to spare at slow_hot, on A1N to VDD, whose plate is 0.25 fF below the sizing code's. Any layout change that adds capacitance to a plate needs the row run again.
- The gate drivers and the decoder are not part of the cell. The bench drives the gates from ideal sources with 0.1 ns edges, and it checks neither the gap between the two devices of a plate nor the charge they inject.
