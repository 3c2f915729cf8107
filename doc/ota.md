# Integrator OTAs

Each of the four integrators of modulator2 (x1 and x2, I and Q) uses a fully differential folded-cascode OTA with a PMOS input pair, a switched-capacitor common-mode feedback (CMFB) and a power-down input. ota1 serves the first integrator and ota2 the second. Both are the same circuit, written once as a template (cells/ota/ota.spice.in) and sized by sizing/ota.py into sizes/ota.toml. The sizing gives both the same devices at present, because both are capped by the same supply current (see Sizing). The layout (cells/ota/layout.py) is built from ANCIL primitives inside one SubstrateRing and reads the same sizes file, so a size changed in the sizing code changes both views, and LVS confirms them.

## Circuit

The input pair (XM1, XM2) works into the folding nodes FN and FP, which carry the NMOS sinks. Part of each sink (XM3, XM4) is biased from IBIAS and the rest (XM3C, XM4C, the trim devices) is driven by the CMFB node CMC. NMOS cascodes (XM5, XM6) and PMOS cascodes (XM7, XM8) on PMOS sources (XM9, XM10) form the outputs. The tail (XM0), the sources and the VBNC branch are one PMOS mirror on VBP. The cascode gates come from two long diodes (XMB5, XMB7) fed by one unit of current each, sized so that the sink and the source under each cascode keep 20 mV above their saturation voltage at tt.

The CMFB senses the outputs with two capacitors (Cc, OUTP and OUTN to CMC). Two switched capacitors (Cs) are charged to VCMO and IBIAS on P2 and placed across Cc on P1, so in steady state the output common mode sits at VCMO plus the difference of CMC and IBIAS. The trim devices keep the CMC node's gate capacitance small against Cs, so the common mode settles in a few clocks. PD high pulls VBP to VDD, and IBIAS and CMC to VSS, so no branch conducts.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | summing nodes, common mode 0.25 VDD |
| OUTP, OUTN | output | differential output, common mode VCMO |
| VCMO | input | output common-mode reference, VDD/2 |
| IBIAS | input | 5 uA into the NMOS reference diode; also the CMFB's bias reference |
| VBP | input | 5 uA drawn out of the PMOS reference diode |
| PD | input | power-down, active high |
| P1, P1B | input | CMFB phase: Cs across Cc (the integrator's sample phase) |
| P2, P2B | input | CMFB phase: Cs recharged (the integrator's integrate phase) |
| CMC | inout | CMFB node, for the benches; left open in the modulator |
| VDD, VSS | supply | 1.2 V supply and ground |

The summing-node common mode is 0.25 VDD (0.27 V at 1.08 V), because a PMOS pair at -40 C and 1.08 V needs about 0.6 V of source-gate voltage and its tail about 0.2 V of headroom. The NMOS switches on the summing nodes then see a large gate drive.

## Sizing

sizing/integrator.py reads the branch list of sizes/modulator2.toml and gives, for each integrator, the feedback factor and the load in both phases. In the integrate phase every branch of the stage dumps into the integrating capacitor, and the next branches sample the output in the sample phase. The requirements follow from that:

- The settling error after 12 ns must be at most 0.5 % in both phases, the coefficient budget of the notch. The step is the largest change of the state in one clock in the model with the wanted tone and the 0 dBFS interferer, at each corner's full scale.
- The DC gain must be such that one stage's static error alone keeps the locked 40 dB of rejection, and both stages at that gain keep the 52 dB design value. The model gives 47.8 dB.
- The gain at the state's peak differential output must still meet that figure.
- The OTA's output noise in the integrate phase must not exceed the switch kT/C of the stage at slow_hot, which is what the model's noise budget assumed.
- The phase margin must be at least 60 degrees, the slewing at most half the window, and the common mode must settle within 300 ns of PD release, which leaves 200 ns of the bias block's 500 ns.
- The supply current must stay within the plan's share (300 uA for ota1, 200 uA for ota2), and the input offset within 5 mV.

sizing/ota.py then sizes the devices from gm/ID tables that sizing/gmid.py extracts from the kit's models with ngspice. The input pair runs at gm/ID = 18 with L = 0.18 um, the mirrors and sinks at 14, and the cascodes at 16. The tail is the smallest that settles the step with a margin of 1.6 on the single-pole gm, a margin taken from the step deck at slow_hot (feedthrough dip, slewing and switch resistance). The supply cap then limits the tail to 160 uA for both OTAs.

ota2 is given ota1's current. At the plan's 200 uA its settling error in the step deck on the schematic was 3.4 % at slow_hot, and the model turns that into 37.6 dB of rejection (39.7 dB with ota1's 0.78 % at the same corner), below the locked 40 dB. Its supply row keeps the plan's share and stands open.

The integrator switches are sized by the same code at slow_cold for an R C of 0.4 ns per branch (two switches in series). The NMOS switch on a summing node is built from one unit finger of 0.36 um, repeated in proportion to the branch capacitor (1 to 30 fingers, 0.36 to 10.8 um). The unit is sized from the kit's table at its own width, because a narrow finger is more resistive per um than the 1 um device, and the input branches then keep nearly the same R C at every corner (3.49 ps of skew at worst in run delay of doc/switches.md). A transmission gate that passes a state or input near VDD/2 is about 122 kOhm um at slow_cold, so a plain gate would need 40 to 420 um of NMOS width. Those switches need a boosted gate drive, which belongs to the switch and block work.

## Benches

Every bench is generated from benches/ota/*.sp.in by cells/ota/benches.py with the loads of sizes/ota.toml, and runs on the extracted OTA at the five locked corners, with its parallel fingers merged (doc/postlayout.md). The step and cmfb benches limit the time step to 100 ps.

| Bench | Configuration | Figures |
|---|---|---|
| ac | open loop, outputs loaded by CI into the summing node, ideal CMFB on CMC | dc_gain_db, loop_bandwidth_mhz (where the gain equals 1/beta), phase_margin_deg |
| step | SC integrator with the stage's lumped branch capacitors, ideal switches of the sized R C, the next branches as load; one normal cycle, then a long integrate and a long sample phase | settling_error_pct, sample_error_pct, slew_time_ns, supply_ua |
| noise | integrate phase closed loop, .noise integrated from 100 kHz to 10 GHz | noise_uv |
| swing | DC sweep of the input, gain at the state's peak output | gain_swing_db |
| cmfb | PD released at 40 ns, integrator held in reset, real SC CMFB | cmfb_settle_ns, cm_error_mv |
| offset | differential unity feedback, 20 mismatch samples at tt | offset_mv |

The loop bandwidth is printed but is not a row. The sizing code's single-pole figure for it proved optimistic against the step deck, and the settling rows measure directly what it stands for.

The ideal CMFB and the 1 GOhm resistors in the benches only set DC levels that the SC CMFB cannot set in a static phase. They are bench elements and not part of the cell.

## Results

The figures below are from `signoff run signoff/cells.toml` on the tree of commit b1fe251, on the post-layout netlists with parallel fingers merged (build/merged, written by `make extracted` from Magic's capacitance-only extraction, see doc/postlayout.md). Every figure of that netlist was compared at tt with Magic's own netlist by `make compare` on the same tree (doc/merge_comparison.md): all agree within 0.2 %, and the offset samples differ as described below. The step and cmfb benches now run at a 100 ps step (doc/step_study.md), which moved the sample-phase errors (0.004 to 0.05 %) by up to 1.4 % of their value and every other figure by at most 0.13 % against the 20 ps run of commit 4e29f00. No verdict changed. DRC, LVS, pex and LEF passed for both cells. A row marked (miss) stands in signoff/pending.

**ota1**

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit |
|---|---|---|---|---|---|---|---|
| dc_gain | min 47.8 | 50.48 | 48.52 | 51.31 | 50.11 | 52.75 | dB |
| phase_margin | min 60 | 75.93 | 76.04 | 75.76 | 75.5 | 75.55 | deg |
| settling | max 0.5 | 0.4852 | 0.854 (miss) | 0.2337 | 0.7593 (miss) | 0.2265 | % |
| sample_settling | max 0.5 | 0.0234 | 0.05147 | 0.01169 | 0.04337 | 0.008084 | % |
| slew_time | max 6 | 2.951 | 2.968 | 2.724 | 3.203 | 3.088 | ns |
| noise | max 400.9 | 449.7 (miss) | 488.8 (miss) | 393.2 | 494.5 (miss) | 398 | uV |
| swing | min 47.8 | 49.67 | 43.1 (miss) | 50.59 | 49.11 | 51.99 | dB |
| cmfb_settling | max 300 | 256.5 | 281.7 | 194.6 | 287.8 | 248 | ns |
| supply_current | max 300 | 280.3 | 278.2 | 265.1 | 290.6 | 282.9 | uA |

Offset over 20 mismatch samples at tt: largest 2.66 mV, mean 1.06 mV.

**ota2**

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit |
|---|---|---|---|---|---|---|---|
| dc_gain | min 47.8 | 50.48 | 48.52 | 51.31 | 50.11 | 52.75 | dB |
| phase_margin | min 60 | 76.9 | 77.1 | 76.73 | 76.48 | 76.46 | deg |
| settling | max 0.5 | 0.777 (miss) | 1.307 (miss) | 0.3986 | 1.185 (miss) | 0.4063 | % |
| sample_settling | max 0.5 | 0.01048 | 0.02822 | 0.004448 | 0.01843 | 0.004025 | % |
| slew_time | max 6 | 3.623 | 3.525 | 3.426 | 3.882 | 3.84 | ns |
| noise | max 546.9 | 533.8 | 579.2 (miss) | 466.5 | 587.1 (miss) | 473.1 | uV |
| swing | min 47.8 | 48.66 | 37.02 (miss) | 50.09 | 47.13 (miss) | 51.62 | dB |
| cmfb_settling | max 300 | 244.6 | 255.4 | 186.3 | 256.6 | 183.9 | ns |
| supply_current | max 200 | 280.1 (miss) | 277.9 (miss) | 264.8 (miss) | 290.4 (miss) | 282.7 (miss) | uA |

Offset over 20 mismatch samples at tt: largest 2.66 mV, mean 1.06 mV.

The two cells hold the same devices, so their gain, offset and supply current agree, and their settling and noise differ through the load of their own integrator. The offset samples are the same fixed seeds for both. The merged netlist draws the kit's width and length mismatch once per merged device instead of once per finger, so its offset reads high: over the same 20 seeds Magic's netlist gives a largest offset of 2.25 mV and a mean of 0.96 mV (the figures of commit 4e29f00), the merged one 2.66 mV and 1.06 mV.

Both layouts are 64.92 x 115.08 um (7,471 um2), ring included. The four OTAs of the modulator take about 29,900 um2 against the plan's 15,000 um2 for OTAs. Wire resistance is not extracted (see state 3 under Attempts).

### Sizes

| Device | Schematic | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| input pair | XM1, XM2 | 71.73 | 0.18 | 18 |
| PMOS unit (5 uA): tail 32, sources 11, VBP diode 1, VBNC feed 1 | XM0, XM9, XM10, XMB3, XMB4 | 4.84 | 0.5 | 2 |
| NMOS unit (5 uA): sinks 18 + trim 9, IBIAS diode 1, VBPC feed 1 | XM3, XM4, XM3C, XM4C, XMB1, XMB6 | 2.26 | 1.0 | 1 |
| NMOS cascodes | XM5, XM6 | 53.83 | 1.5 | 14 |
| PMOS cascodes | XM7, XM8 | 77.6 | 0.5 | 20 |
| cascode-gate diodes | XMB5, XMB7 | 0.885, 3.59 | 2.0 | 1 |
| CMFB transmission gates | XS1 to XS8 | 2.79 / 5.58 | 0.13 | 2 |
| CMFB capacitors | Cc, Cs | 2 and 4 units of 2.7 um x 2.7 um | | |

The tail carries 160 uA and each cascode branch 55 uA. With the 20 uA of the four bias branches the design current is 290 uA.

## Hand calculations

tests/test_ota_hand.py runs the noise bench on the schematic at tt and compares two figures with hand values:

- The input pair's gm from the operating point against gm/ID x ID of the design (18 x 80 uA = 1.44 mS) must lie within 0.8 to 1.25 of it.
- The integrated output noise against 2 kT gamma (1 + (gm3 + gm3c)/gm1 + gm9/gm1) / (beta CL), with gamma = 2/3, the gms from the operating point and the sizing code's beta and load, must lie within 1.0 to 1.5 of it in rms. The hand value leaves out the CMFB and bias noise and the loop's peaking, which add, and the OTA's own output capacitance, which subtracts.

The figures of that comparison, from a run of the test's deck on the tree after commit 4e29f00, where the sink term was corrected to include the trim devices:

| Figure | Simulated | Hand | Ratio |
|---|---|---|---|
| gm of XM1 | 1.504 mS | 1.44 mS | 1.04 |
| integrated output noise | 475 uV | 379 uV | 1.25 |

The noise factor from the operating point is 1.78 (gamma = 2/3 times 1 + (gm3 + gm3c)/gm1 + gm9/gm1 = 2.67), against the 1.67 that the budget allows for x1 with the sizing code's beta and load (sizes/ota.toml). The simulated noise is higher than this hand value, and the bench figure is the one judged.

## Feedback to the model

sizing/feedback.py puts the measured figures back into the model. Each stage's integrate-phase settling error scales every branch into the stage, its sample-phase error every branch that samples its output, and its DC gain acts through the finite-gain charge balance. The OTA noise replaces the model's assumption that the OTA adds as much as the stage's switch kT/C. From the same signoff run (`python3 -m sizing.feedback build/signoff/cells/spec/values.csv`):

| Corner | Rejection in the model (dB) | In-band noise (dBFS) | OTA noise / switch kT/C, x1 | x2 |
|---|---|---|---|---|
| tt | 53.1 | -63.7 | 1.50 | 1.14 |
| slow_hot | 50.2 | -62.1 | 1.49 | 1.12 |
| slow_cold | 55.4 | -63.9 | 1.48 | 1.12 |
| fast_hot | 51.3 | -63.7 | 1.52 | 1.15 |
| fast_cold | 56.1 | -65.6 | 1.51 | 1.15 |

- The rejection stays above the locked 40 dB at every corner and is at or near the 52 dB design value. The two integrators' errors partly cancel, as the plan expected.
- The in-band noise is -62.1 dBFS at slow_hot, 0.9 dB over the -63 dBFS target. The SNDR margin of the design shrinks by the same amount.
- Restoring -63 dBFS would need an x1 unit about 1.25 times larger (CI1 near 500 fF), which in turn needs more OTA current than the 300 uA share. This is left to the modulator issue (see Open items).

## Open items

Every open row is listed in signoff/pending with its figure.

- **Settling.** With the current capped at 300 uA the integrate-phase error is 0.76 to 0.85 % (ota1) and 1.18 to 1.31 % (ota2) at the hot corners, against 0.5 %. About 1.6 times the gm would be needed.
- **Noise.** The folded cascode's sinks and sources add 1.5 times the input pair's noise (x1), so the OTA noise is 1.5 times the switch kT/C of x1 instead of 1.0.
- **Swing.** At 1.08 V the four stacked saturation voltages leave about 0.43 V, and the gain at the state's peak falls to 43.1 dB (ota1) and 37.0 dB (ota2) at slow_hot. A lower state peak (larger scaling) or a two-stage OTA would be needed, and the model's HD3 budget for the states is not written yet.
- **Current.** ota2 draws 265 to 290 uA against the plan's 200 uA share. The plan's total of 1.33 mA becomes about 1.5 mA with all four OTAs at 290 uA, the specification's limit, so the clock generator and bias budgets must shrink.
- **Area.** The four OTAs need about 29,900 um2 against the plan's 15,000 um2. The modulator's 120,000 um2 still has room.
- **Switches.** A plain transmission gate near VDD/2 at slow_cold needs 40 to 420 um of NMOS width for the bottom-plate switches of sizes/ota.toml, so they need a boosted gate.

### Attempts

The design went through six states, each signed off with the generated benches. All figures are ota1's, the worst over the five corners unless a corner is named. State 1 was run on the schematic (the layout did not exist yet), the others on the extracted layout, state 3 with wire resistance. None of the first five states was committed.

| State | Change | DC gain at slow_hot (dB) | Settling at slow_hot (%) | Sample settling (%) | Noise (uV) | Swing gain at slow_hot (dB) | CMFB (ns) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| 1 | L = 0.25 input pair at gm/ID 16, one bias current, sinks all on CMC | 50.07 | 0.30 | 0.37 | 574 | 36.8 | 509 | 338 |
| 2 | separate VBP bias current, L = 0.18 input pair at gm/ID 18, 1.6 gm margin | 47.56 | 1.13 | 1.01 | 480 | 42.7 | 381 | under 300 |
| 3 | NMOS cascodes at L = 1.5 um, sinks split into bias and CMFB parts | 48.36 | 0.84 | 0.83 | 496 | 42.8 | 249 | 290 |
| 4 | as 3, capacitance-only extraction and shorter benches | 48.52 | 0.83 | 0.83 | 495 | 43.1 | 249 | 289 |
| 5 | CMFB switches sized for 1 ns at slow_cold, Cs halved | 48.52 | 0.94 | 0.05 | 490 | 43.1 | 288 | 291 |
| 6 | CMFB switches sized for 2 ns (commit 4e29f00) | 48.52 | 0.85 | 0.05 | 495 | 43.1 | 288 | 291 |

- State 1 met the settling only because its mirrors ran 10 to 20 % over their design current through the NMOS reference's channel-length modulation, which put the supply at 338 uA. A separate VBP bias current brought the current back to the design value.
- The slow common-mode start of states 1 and 2 came from the large gate capacitance of the sinks on CMC. Splitting each sink into a part on the bias and a third on CMC cured it.
- The sample-phase error of states 2 to 4 came from the CMFB switches, which at slow_cold charge Cs through more than 100 kOhm. Sizing them for R Cs cured it, at some cost in integrate-phase settling from their junction capacitance.
- States 3 and 4 differ only in the extraction and the bench timing, and agree within 0.01 % of settling and 1 uV of noise. The run with wire resistance took 1650 s of bench time against 272 s, so CI extracts capacitance only.
