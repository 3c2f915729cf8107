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

ota2 is given ota1's current. At the plan's 200 uA its settling error in the step deck was 3.4 % at slow_hot, and the model turns that into 37 dB of rejection, below the locked 40 dB. Its supply row keeps the plan's share and stands open.

The integrator switches are sized by the same code at slow_cold for an R C of 0.4 ns per branch (two switches in series). The NMOS switch on a summing node needs 0.9 to 9 um. A transmission gate that passes a state or input near VDD/2 is about 122 kOhm um at slow_cold, so a plain gate would need 40 to 420 um of NMOS width. Those switches need a boosted gate drive, which belongs to the switch and block work.

## Benches

Every bench is generated from benches/ota/*.sp.in by cells/ota/benches.py with the loads of sizes/ota.toml, and runs on the extracted OTA at the five locked corners.

| Bench | Configuration | Figures |
|---|---|---|
| ac | open loop, outputs loaded by CI into the summing node, ideal CMFB on CMC | dc_gain_db, loop_bandwidth_mhz (where the gain equals 1/beta), phase_margin_deg |
| step | SC integrator with the stage's lumped branch capacitors, ideal switches of the sized R C, the next branches as load; one normal cycle, then a long integrate and a long sample phase | settling_error_pct, sample_error_pct, slew_time_ns, supply_ua |
| noise | integrate phase closed loop, .noise integrated from 100 kHz to 10 GHz | noise_uv |
| swing | DC sweep of the input, gain at the state's peak output | gain_swing_db |
| cmfb | PD released at 40 ns, integrator held in reset, real SC CMFB | cmfb_settle_ns, cm_error_mv |
| offset | differential unity feedback, 20 mismatch samples at tt | offset_mv |

The ideal CMFB and the 1 GOhm resistors in the benches only set DC levels that the SC CMFB cannot set in a static phase. They are bench elements and not part of the cell.

## Results

RESULTS

## Hand calculations

tests/test_ota_hand.py runs the noise bench on the schematic at tt and compares two figures with hand values:

- The input pair's gm from the operating point against gm/ID x ID of the design (18 x 80 uA = 1.44 mS) must lie within 0.8 to 1.25 of it.
- The integrated output noise against 2 kT gamma (1 + gm3/gm1 + gm9/gm1) / (beta CL), with gamma = 2/3, the gms from the operating point and the sizing code's beta and load, must lie within 1.0 to 1.5 of it in rms. The hand value leaves out the CMFB and bias noise and the loop's peaking, which add, and the OTA's own output capacitance, which subtracts.

HAND

## Feedback to the model

FEEDBACK

## Open items

OPEN
