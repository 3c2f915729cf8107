# Bias generator

The bias cell of modulator2 supplies the four integrator OTAs and the common-mode reference from one constant-gm (beta-multiplier) reference on an rppd resistor. It pushes 5 uA into each OTA's IBIAS diode, draws 5 uA out of each OTA's VBP diode, and pushes one more 5 uA into the NMOS diode of the common-mode reference's buffer. PD high turns every branch off, the start-up included. The schematic is written from cells/bias/bias.spice.in and sizes/bias.toml (sizing/bias.py), and the layout (cells/bias/layout.py) is built from ANCIL primitives inside one SubstrateRing from the same sizes file.

## Circuit

MN1 is a diode-connected NMOS unit, and MN2 is four units of the same device with an rppd resistor R from its source to VSS. MP1 and MP2 are one PMOS mirror. MP2 is its diode and takes MN2's current, and MP1 feeds MN1. In strong inversion the loop settles where gm1 R = 2 (1 - 1/sqrt(m)), so

    I = 2 (1 - 1/sqrt(m))^2 / (R^2 K),  K = mu Cox W/L of MN1, m = 4

The NMOS gate NG is mirrored by four more NMOS units to IBP1 to IBP4. The PMOS gate PG is mirrored by five more PMOS units to IB1 to IB4 and IBCM. MN1 and the NMOS outputs share one CurrentMirror row, and MP1, MP2 and the PMOS outputs another, each in the primitive's common-centroid order. MN2 has a row of its own.

The start-up is a weak PMOS pull-up MS1 (gate on PD) onto node ST, an NMOS sense device MS2 from ST to VSS on NG, and an injector MS3 from PG to VSS with its gate on ST. While no current flows, NG is at VSS and MS2 is off, so ST rises and MS3 pulls PG down until the mirror conducts. Once NG has risen, MS2 holds ST at 13 mV and MS3 is off (75 pA at tt). The pull-up then draws 1.35 uA at tt, which with the two reference branches (4.88 uA and 4.86 uA) makes the cell's own 11.09 uA. The injector is kept weak (0.3 um / 4 um). On the schematic at 1 um / 2 um the outputs overshot to 3.8 times their final value at slow_cold after PD release, and at 0.3 um / 4 um to 1.4 times, for about 40 ns more of wake time.

PD high pulls NG to VSS (MD2) and PG to VDD (MD1, driven by the inverter MI1/MI2), turns MS1 off and clears ST (MS4). This is the reference's zero-current state, so the wake-up testbench also tests the start-up.

The sizing code sets the reference slightly below 5 uA (4.88 uA in MN2). Channel-length modulation leaves the IBP outputs, whose drains sit about 0.6 V up against MN1's 0.56 V, about 2 % above the IB outputs, and the reference is chosen so that the two kinds of output straddle 5 uA at tt. At gm/ID = 8 the NMOS gate sat at 0.47 V and that gap was 5 %, which is why the NMOS runs at gm/ID = 6.

| Port | Direction | Function |
|---|---|---|
| IB1 to IB4 | output | 5 uA pushed into each OTA's IBIAS (NMOS diode to VSS) |
| IBP1 to IBP4 | output | 5 uA drawn out of each OTA's VBP (PMOS diode to VDD) |
| IBCM | output | 5 uA pushed into the NMOS diode of the common-mode reference's buffer |
| PD | input | power-down, active high |
| VDD, VSS | supply | 1.2 V supply and ground |

| Device | Schematic | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| NMOS unit: MN1, 4 IBP outputs; MN2 is 4 units | XMN1, XMO1 to XMO4, XMN2 | 0.545 | 2.0 | 1 |
| PMOS unit: MP1, MP2, 5 IB outputs | XMP1, XMP2, XMO5 to XMO9 | 4.5 | 2.0 | 2 |
| rppd, 16 segments in series, one dummy segment at each end | XR1 to XR16 | 1.0 | 7.4 each | |
| start-up pull-up, sense, injector, clear | XMS1 to XMS4 | 0.3, 1.0, 0.3, 0.5 | 8, 1, 4, 0.13 | 1 |
| PD inverter and clamps | XMI1, XMI2, XMD1, XMD2 | 0.5 (n), 1.0 (p) | 0.13 | 1 |

R is 31.54 kOhm at 260 Ohm/sq (heads included), 16 x 1.97 kOhm. The sizing code takes VGS of MN1 and MN2 from gm/ID tables of their own widths, since the 10 um table read VGS about 40 mV low for the 1 um finger of a first sizing, and MN2's at VSB = VR. It gives VR = 0.154 V.

## Layout

The cell is 84.42 um x 22.64 um (1,912 um2), ring included. It has three rows: the PMOS mirror with the start-up pull-up, the PD inverter PMOS and the PG clamp; the NMOS mirror with MN2, the sense and injector devices and the three PD pull-downs; and the resistor. Each row is a set of CurrentMirror primitives or the Resistor, routed with the shared tier placer and trunk router of ancil/route.py (Metal2 bars, Metal3 trunks, Metal4 links), and every port is labelled on its Metal3 trunk. The resistor's MINUS head is joined to its own VSS rail, which is strapped into the ring with the other rows' rails.

`signoff run build/scratch_bias.toml --only drc,lvs,pex,lef,spec,faults` on the working tree over commit d7bc22a (these files not yet committed) passed DRC, LVS, pex and LEF, with 214.2 fF of wiring capacitance. Eight segments of 15 um made the cell 30.32 um high (2,560 um2), so the resistor was split into sixteen. The guard-ring check passed with the cell listed as a substrate ring to VSS.

## Testbenches

Every testbench is generated from benches/bias/*.sp.in by cells/bias/benches.py, which also writes the rows fragment cells/bias/rows.toml. Each output drives the device the OTA has there, through a 0 V sense source: the OTA's NMOS unit diode (2.26 um / 1.0 um) at IB1 to IB4 and IBCM, and its PMOS unit diode (4.84 um / 0.5 um, 2 fingers) at IBP1 to IBP4, fed from a load supply of its own. The transients use Gear integration, because with trapezoidal steps the sense-source currents alternated by 8 % from one time point to the next.

| Testbench | Configuration | Figures |
|---|---|---|
| bias_dc | operating point with PD low, then with PD high | ib1_ua to ibcm_ua, ibp1_ua to ibp4_ua, own_ua, pd_current_ua |
| bias_wake | PD high for 100 ns (the zero-current state), released in 1 ns, 3 us record | ready_ns, start_low, start_high |
| bias_ramp_fast | supply and loads ramped from 0 V in 1 us with PD low, 3 us hold | start_low, start_high |
| bias_ramp_slow | the same with a 100 us ramp | start_low, start_high |

- own_ua is the cell's own supply current: its VDD current less the currents pushed into IB1 to IB4 and IBCM. The IBP outputs draw from the load supply and do not appear in it. The output currents themselves are counted in the OTA rows.
- pd_current_ua is the current of both supplies with PD high.
- ready_ns is the latest time after PD release at which any output lies more than 2 % from its final value (its mean over the last 100 ns).
- start_low and start_high are the lowest and highest final output current against 5 uA.

## Results

Every figure below is from `signoff run signoff/cells.toml` on the tree of commit c26e66e, on the cell's merged post-layout netlist (doc/postlayout.md), where DRC, LVS, pex, LEF and the start-up fault passed. An earlier run of the same rows on Magic's own netlist (a scratch configuration holding only this cell, on the working tree before that commit) gave the same figures to the printed digits. Rows marked (miss) are open.

| Row | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | Unit |
|---|---|---|---|---|---|---|---|
| IB1 to IB4, IBCM (each) | 4.85 to 5.15 | 4.912 | 5.125 | 3.012 (miss) | 7.689 (miss) | 4.544 (miss) | uA |
| IBP1 to IBP4 (each) | 4.85 to 5.15 | 5.012 | 5.045 | 3.013 (miss) | 7.880 (miss) | 4.830 (miss) | uA |
| ready time | max 500 | 61.3 | 244.1 | 194.0 | 170.6 | 152.9 | ns |
| start from the zero-current state, lowest / highest output | 0.5 to 2 | 0.982 / 1.002 | 1.009 / 1.025 | 0.602 / 0.603 | 1.538 / 1.576 | 0.909 / 0.966 | of 5 uA |
| start after a 1 us supply ramp | 0.5 to 2 | 0.982 / 1.002 | 1.009 / 1.025 | 0.602 / 0.603 | 1.538 / 1.576 | 0.909 / 0.966 | of 5 uA |
| start after a 100 us supply ramp | 0.5 to 2 | 0.982 / 1.002 | 1.009 / 1.025 | 0.602 / 0.603 | 1.538 / 1.576 | 0.909 / 0.966 | of 5 uA |
| current with PD high | max 1 | 0.0012 | 0.0031 | 0.0000065 | 0.0515 | 0.00027 | uA |
| own supply current, PD low | max 20 | 11.09 | 10.95 | 7.04 | 16.90 | 11.25 | uA |

The output-current band is 3 %. The OTA rows were signed off with an ideal 5 uA at every corner, ota1's supply row has 3.2 % left at fast_hot (290.6 uA against 300 uA), and its settling row is already open at slow_hot and fast_hot, so neither direction has room. The outputs meet it at tt and slow_hot only. Over the corners they run from 0.60 to 1.58 times 5 uA, the expected behaviour of a constant-gm reference: I scales as 1/(mu R^2), so it rises with temperature as the mobility falls (about 1.25 times from 27 C to 85 C), and the rppd corners move R by +10 % (wcs) and -10 % (bcs), which moves I by 0.83 and 1.23 times. At fast_hot the OTAs would draw about 1.58 times their design current, because IBP sets their tail and sources. By arithmetic from the figures above, not from a run, the four OTAs would then take about 4 x 290.6 uA x 1.576 = 1.83 mA, over the modulator's locked 1.5 mA supply row on their own. A constant-gm bias holds the NMOS gm, not the current, so the OTA's supply row cannot hold with it. Meeting 3 % over the corners needs a trimmed reference or a current budget in the OTA with room for the spread.

The own-current row's 20 uA is a third of the plan's 60 uA for bias and common-mode reference together, which leaves 40 uA for the common-mode reference and its buffer. The IBCM output (up to 7.7 uA at fast_hot) is part of those 40 uA.

The ready time is measured from PD release. About 50 ns pass while the weak pull-up raises ST, and the loop then settles with the heavily loaded PG node (seven 9 um x 2 um PMOS gates). The start-up at the slowest corner (slow_hot, 244 ns) is shown below. The plot was written by `python3 cells/bias/plot_startup.py` from the wake.txt of that run.

![bias_wake at slow_hot](bias_startup.png)

## Hand calculation

tests/test_bias_hand.py runs the tt operating point of the schematic with the bias_dc loads and compares MN2's current (4.863 uA) with 2 (1 - 1/sqrt(m))^2 / (R^2 K). R is the drawn resistor's hand value (31.54 kOhm) and K = gm1^2 / (2 I1) from MN1's operating point (85.4 uA/V2). The hand value is 5.887 uA, and the ratio of 0.826 must lie within 0.75 to 1.05. The circuit reads low because MN2's source sits at VR = 0.15 V above its bulk, and the reference at gm/ID = 6 is not quite square-law. The sizing code itself does not use the square law but the tabulated VGS of both devices, which placed the tt reference within 1 % of its aim.

## Start-up fault

tests/faults/bias_startup_removed.patch removes MS1 to MS4 from the schematic template and the layout together, so LVS still matches. We applied it to a copy of the repository in /tmp, built the cell there and ran `signoff run --only drc,lvs` (both passed) and `signoff sim` of the three start-up testbenches at every corner on the extracted netlist:

| Figure | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| bias_wake start_low (zero-current state) | 4.3e-7 | 1.0e-5 | 4.7e-8 | 1.54 | 1.2e-6 |
| bias_wake ready_ns | 2900 | 2680 | 12 | 2030 | 1980 |
| bias_ramp_fast start_low | 0.982 | 1.01 | 0.00040 | 1.54 | 0.909 |
| bias_ramp_slow start_low | 0.982 | 1.01 | 0.602 | 1.54 | 0.909 |

Without the start-up the reference stays in its zero-current state after PD release at four corners. At fast_hot the leakage starts it anyway, 2 us late, so the ready row fails there too. A supply ramp starts it at every corner but slow_cold with the 1 us ramp. The ready figure of a reference that never starts means nothing (12 ns at slow_cold, against a final current of about 0), which is why the start rows, not the ready row, guard the start-up. The fault entry therefore names the zero-current row (spec:bias_start_zero_low), which the scratch configuration's [[fault]] run caught.

## Open items

- The output-current rows are open at slow_cold, fast_hot and fast_cold, as described above.
- The output currents were not simulated with mismatch. The mirrors are single rows with one reference unit per output, so the output-to-output spread is the kit's mismatch of a 0.545 um x 2 um NMOS and a 9 um x 2 um PMOS pair.
- MN2 is its own CurrentMirror row next to MN1's, not interdigitated with it, because the primitive has one common source.
