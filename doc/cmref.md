# Common-mode reference

cmref gives VCM = VDD/2 for the modulator's input common mode and for the VCMO pin of the four integrator OTAs. Full scale is VDD/2 at every corner (design review finding 15), so VCM is derived from the supply by a resistor ratio and not from a bandgap. The cell is a two-stage Miller amplifier whose feedback and reference both come from matched rppd dividers, so VCM is set by the unit ratio alone. It is sized by sizing/cmref.py into sizes/cmref.toml, written as a schematic by cells/cmref/schematic.py from cells/cmref/cmref.spice.in and drawn by cells/cmref/layout.py from ANCIL primitives inside one SubstrateRing.

## Circuit

Two dividers of three equal units (U1 to U6, each 8 rppd segments of 0.5 um x 36 um, 147 kOhm) set the loop:

- The reference divider runs from VDD to VSS and gives REF = 2/3 VDD.
- The feedback divider runs from VDD to VCM and gives FB = VCM + (VDD - VCM)/3.

The loop forces FB = REF, which holds only at VCM = VDD/2. The taps sit at 2/3 VDD rather than at VDD/2 to give the nmos pair room. At slow_cold its tail keeps 0.36 V and the pair 0.23 V from drain to source, where taps at VDD/2 would leave the tail under 0.2 V. The loop sees the output through the feedback divider with beta = 2/3.

The first stage is an nmos pair (XM1, XM2, 8 um / 1 um) on a tail of 2.2 uA at tt (XMB2, the 2.26 um IBIAS unit at 4 um length, which in moderate inversion passes more than the long-channel quarter) with a pmos mirror load (XM3, XM4). The second stage is a pmos common source (XM5, 16 units of 2 um / 0.5 um) against an nmos sink of two IBIAS units (XMB1, 11.2 uA at tt). The pmos output sources strongly, and the sink is limited to its own current less the 1.4 uA that the feedback divider feeds into VCM. The Miller capacitor (0.45 pF of cap_cmim) is drawn as two halves, each with its own nulling resistor of 10 segments (184 kOhm), which together act as 0.45 pF with 92 kOhm. Four nmos gates of 10 um x 10 um from VCM to VSS add 4.4 to 5.1 pF of decoupling over the corners, in about a quarter of the area that MIM plates of the same value would need.

PD high opens three pmos switches (XS1 to XS3) at the top of both dividers and in the source of the output stage, pulls IBIAS and VCM to VSS and holds the first stage's output A at VCM (XD1 to XD3). No branch then conducts. Because A is held at VCM, the Miller capacitor starts empty at release. The output stage then charges VCM within a few nanoseconds, and the loop only has to trim it. With A held at VDD instead, the tail current has to swing the Miller capacitor through most of the supply, and in the first sizing VCM then took 350 ns to 730 ns to settle on the schematic.

| Port | Direction | Function |
|---|---|---|
| VCM | output | VDD/2 for the input common mode and the OTAs' VCMO |
| IBIAS | input | 5 uA pushed into the cell's nmos diode (2.26 um / 1.0 um to VSS), the OTA's convention |
| PD | input | power-down, active high |
| VDD, VSS | supply | 1.2 V supply and ground |

## Load

Every integrator branch returns its bottom plate to VCM on P2, as the OTA step bench does, and so does the CMFB Cs of every OTA. sizing/cmref.py sums them from sizes/modulator2.toml and sizes/ota.toml:

| Part | Capacitance switched onto VCM each clock |
|---|---|
| Branches into x1 and x2, both paths (the branch list gives one side of each) | 2 x 4850.04 fF = 9700.08 fF |
| CMFB Cs, 4 OTAs x 2 sides x 45.47 fF | 363.76 fF |
| Total | 10063.84 fF |

At 32 MHz this is a resistor of 3.1 kOhm to the common mode of whatever the branches sampled on P1. The adder branches (y2 and b3, 432 fF in all) are left out because the adder's clocking is not drawn yet. The benches lump the load into one capacitor with a switch of 19.9 Ohm, the branches' 0.4 ns R C over two switches in series.

The charge that VCM has to supply each clock is set by the common mode of the sources, not by the signal, because the two sides of every branch cancel. The DAC branches sample the rails (common mode VDD/2), the input branches the input (VDD/2), and the state branches the OTA outputs (VCMO itself). The common-mode difference is therefore at most VCM's own error, and the ripple bench steps the load's source by the whole DC band, +10 mV for 3 us and then -10 mV. Charge injection of the bottom-plate switches is not in this figure, because those switches need a boosted gate and are not sized yet (doc/ota.md).

## Results

The figures below are from `signoff run build/scratch_cmref.toml -j 3` on the tree of commit c26e66e with this cell added, on Magic's extracted netlist (capacitance only). The configuration is the library section of signoff/cells.toml restricted to cmref, followed by cells/cmref/rows.toml. DRC, LVS, pex and LEF passed, and the guard-ring check (scripts/ring_check.py) passed on a ring list with the cmref entry. All rows were met.

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit |
|---|---|---|---|---|---|---|---|
| dc_error | -10 to 10 | 0.123 | 0.310 | -0.021 | 0.343 | -0.051 | mV |
| settling | max 500 | 259.9 | 322.4 | 166.1 | 353.6 | 228.6 | ns |
| ripple | max 10 | 4.06 | 3.93 | 4.43 | 3.93 | 4.22 | mV |
| supply_current | max 20 | 16.13 | 15.07 | 15.37 | 17.05 | 17.44 | uA |
| pd_current | max 1000 | 2.79 | 8.32 | 0.008 | 127.9 | 0.46 | nA |
| dc_mismatch, 20 samples at tt | -10 to 10 | -6.71 to 5.02 | | | | | mV |

- **dc_error** is VCM - VDD/2 at the operating point. The systematic part is below 0.4 mV.
- **settling** is the last time after PD release at which VCM is more than 10 mV from VDD/2, with the switched load running and its source at VDD/2. It is counted on the waveform itself, so the ripple right after a phase edge counts too, which is why the figures fall on clock edges.
- **ripple** is the largest |VCM - VDD/2| 12 ns after every P1 and P2 edge over the last 32 cycles of each half of the ripple bench. The CMFB's Cs and the bottom plates take VCM's value at the end of P2, so what they hold is indistinguishable from a DC error, and the DC band applies.
- **supply_current** is the current of the cell's VDD pin with PD low. The 5 uA of IBIAS comes from the bias cell and is not in it. The bias generator and this cell share 60 uA.
- **pd_current** is the current of the VDD pin with PD high. The bias current stays on in that bench, so the IBIAS pull-down is part of the test.

The same run holds the row dc_mismatch, the dc bench over 20 fixed-seed mismatch samples at tt. VCM - VDD/2 spreads from -6.71 mV to 5.02 mV (sigma 2.98 mV) on Magic's netlist, and from -4.81 mV to 3.97 mV (sigma 2.23 mV) on the schematic (`signoff sim` with `--schematic --samples 20`). The input pair, its mirror and the divider units set it. The first sizing, with a 4 um / 1 um pair and a 2 um / 0.5 um mirror, gave a sigma of 3.62 mV on the schematic.

The same configuration with `extracted` set to Magic's netlist merged by scripts/merge_fingers.py (16 MOS instances from 57, as the cells sign-off runs it) gave every corner figure to within 0.1 % of the table above. Its mismatch samples spread wider, from -8.05 mV to 8.60 mV, because the merged netlist draws one mismatch per merged device instead of one per finger (doc/postlayout.md).

`signoff run signoff/cells.toml` on the tree of commit 052d498 ran the same rows on the cell's merged post-layout netlist (doc/postlayout.md), which is what CI signs off. Every corner figure agreed with the table above to the printed digits, and the 20 mismatch samples spread from -8.05 mV to 8.60 mV, because the merged netlist draws the width and length mismatch of each merged device once (doc/postlayout.md). That is inside the 10 mV band with 1.4 mV to spare.

The layout is 82.62 um x 103.11 um (8519 um2), ring included.

## Hand calculations

tests/test_cmref_hand.py runs the schematic at tt and compares it with hand values, tightly enough to catch a factor of 2. The figures from a run of its decks on the tree above:

| Figure | Simulated | Hand | Ratio | Bound |
|---|---|---|---|---|
| VCM at PD low | 600.12 mV | VDD/2 = 600 mV | | within 2 mV |
| VCM shift for +20 mV at the REF input | 29.93 mV | 20 mV / beta = 30 mV | 0.998 | 0.97 to 1.01 |
| VCM shift for -30 mV at the REF input | -44.90 mV | -45 mV | 0.998 | 0.97 to 1.01 |
| DC output resistance (1 uA and -2 uA into VCM) | 412 Ohm | 374 Ohm | 1.10 | 0.67 to 1.5 |
| impedance at 100 MHz | 336 Ohm | 241 Ohm | 1.40 | 1.0 to 1.6 |
| phase margin with the 10.06 pF load, FB gate capacitance off the tap | 52.7 deg | | | at least 45 |
| loop unity gain with the 10.06 pF load | 3.29 MHz | | | 1 to 10 MHz |

- The hand value of the output resistance is 1 / (g_out (1 + T)), with T = beta gm1 gm5 / ((gds2 + gds4) g_out) = 335 from the operating point, and g_out the output devices' gds plus the feedback divider (three units to VDD) seen from VCM.
- The hand value of the impedance at 100 MHz is 1 / (2 pi f C), with C the gate oxide of the decoupling devices (toxo of the kit, 6.17 pF) plus the Miller capacitor (0.45 pF). Depletion under the gate and the incomplete inversion at VDD/2 leave the real gate capacitance about 30 % under the oxide value.

The loop gain is measured on the schematic with the loop broken at the FB input, where XM1's gate moves from FB onto the injection node. The divider tap FB then carries none of the input pair's gate capacitance, which it does carry in the closed loop. Every margin below and in the table above was measured without that load. In the sizing runs (schematic, all five corners) the phase margin was 47.7 to 56.8 deg with the 10 pF load and 4.5 pF of decoupling, 42.7 to 49.9 deg with 20 pF, and 40.8 deg (slow_cold) to 69.2 deg with the decoupling alone. Those runs were made with scratch decks; the test repeats only the tt case with the 10.06 pF load.

## Layout

One tier holds the eight resistors (the reference divider U1 to U3 and the feedback divider U6 to U4 mirrored about the centre, the nulling resistors at the ends). Below it are the pmos tier (switches, mirror load, output), two nmos tiers (tail, bias mirror and input pair, then the power-down pulls and the decoupling devices) and the Miller CapArray (two capacitors of 4 units of 6 um x 6 um). The tiers are placed and routed by the shared tier placer and trunk router of ancil/route.py, which the OTAs and the bias cell use as well. Resistor heads in two tiers would line up, and a trunk from the lower tier would then cross a head of the upper one, so all resistors share one tier. Where a trunk lands on two Metal1 wires of one net less than a landing apart, the router draws one Metal2 pad over both landings, because two pads would leave a 0.05 um gap (M2.b).

## Open items

- **Area.** 8519 um2 is more than one OTA (7471 um2). The resistor tier takes about 3000 um2 and the CapArray about 2200 um2, most of the latter dummy ring and channels. The plan has no area line for the bias cell and this reference.
- **Mismatch.** Three sigma on Magic's netlist is about 9 mV against the 10 mV band, and the merged netlist's samples reach 8.6 mV. A larger pair and mirror cost phase margin through the mirror pole.
- **Load model.** The bottom-plate switches' charge injection and the skew between the two sides of a branch are not in the ripple bench. The adder branches are not in the load.
- **Phase margin at light load.** With the switched load disconnected (P1) and the FB gate's capacitance kept on the divider tap, the extracted cell's margin at slow_cold is well below 40.8 deg, and no row covers it. The ripple row includes that phase.
