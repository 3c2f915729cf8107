# Second-order modulator: numpy model

The model fixes the loop of modulator2 before any circuit is drawn. It realises the shared architecture's cascade of two delaying complex integrators with integer capacitor ratios, and it sets the numbers that the circuit issues size against. Those numbers are written to sizes/modulator2.toml by `python3 -m model.generate`. A test in CI regenerates the file and fails if the committed copy differs.

Every table below was printed by `python3 -m model.studies all` or `python3 -m model.sweep` on the model code of commit cd77a28. `make model` runs both and redraws doc/modulator2_sweep.png.

## Loop

Each path has two fully differential SC integrators that retain their charge (x' = x + sum of branches) and a passive adder in front of the comparator. With complex states x1 and x2, input u (full-scale units) and output bits v:

- x1' = p x1 + b1 u - a1 v
- x2' = p x2 + k x1 + b2 u - a2 v
- y = s2 x2 + j u, and v = sign(Re y) + j sign(Im y)

Both integrators have the pole p = r(-1 + j) with r = 17/24, so the NTF is (1 - p z^-1)^2. Its double zero lies on the IF angle (3 pi/4) at radius 1.0017. The integer ratio also gives k = 2r = 17/12. The other coefficients follow from the pole and F = 17/12 (0.17 % above sqrt(2)): a2 = 2p, a1 = p^2/k = -jr, b2 = -(F + k)(1 + j), b1 = (F + k)^2/(2k) and b3 = j. The coupling from x1 to x2 is k instead of 1, so that a1 and b1 come out in whole units.

| Transfer | Realised (k = F = 17/12) | For k = F = sqrt(2) |
|---|---|---|
| NTF | 1 + k(1 - j)z^-1 - j(k^2/2)z^-2 | NTF1 |
| STF | j - F(1 + j)z^-1 + (F^2/2)z^-2 | STF1 |

The realised polynomials differ from NTF1 and STF1 only in the last coefficient, which is 0.35 % high. We kept the double zeros rather than the NTF1 form with k = 17/12. With a rational k the NTF1 form forces the product of the zeros to magnitude 1, which splits them radially to radii 0.943 and 1.061 and costs 26 dB of SQNR (the k = 17/12 row of the sweep below). The double STF zero at radius 0.9983 gives a nominal rejection at 7fN/4 of 122.5 dB. STF1(17/12) would give 61.2 dB. A pole slightly outside the unit circle also leaves room for the leakage of a finite-gain OTA, which pulls the pole inward.

The tests hold the code to this. The branch list with the ideal values r = 1/sqrt(2) and F = sqrt(2) gives NTF1 and STF1 to 1e-12. A time-domain run of it with one-bit quantizers obeys v = STF1 u + NTF1 (v - y) to 1e-9. The realised list obeys its own polynomials to the same precision.

### Branch list

The I path is listed; the Q path mirrors it. Values are relative to the integrating capacitor of the stage (24 units) or, at the adder, to the b3 branch. A negative sign is a crossed differential pair. Capacitances use the unit sizes of the noise budget.

| coefficient | source | destination | sign | units | value | C (fF) |
|---|---|---|---|---|---|---|
| own1 | x1_I | x1_I | - | 41 | -1.7083 | 683.2 |
| rot1 | x1_Q | x1_I | - | 17 | -0.7083 | 283.3 |
| bf1 | u_I | x1_I | + | 8 | +0.3333 | 133.3 |
| bk1 | u_I | x1_I | + | 8 | +0.3333 | 133.3 |
| a1 | v_Q | x1_I | - | 4 | -0.1667 | 66.7 |
| own2 | x2_I | x2_I | - | 41 | -1.7083 | 466.1 |
| rot2 | x2_Q | x2_I | - | 17 | -0.7083 | 193.2 |
| c12 | x1_I | x2_I | + | 17 | +0.7083 | 193.2 |
| bf2 | u_I | x2_I | - | 4 | -0.1667 | 45.5 |
| bf2x | u_Q | x2_I | + | 4 | +0.1667 | 45.5 |
| bk2 | u_I | x2_I | - | 4 | -0.1667 | 45.5 |
| bk2x | u_Q | x2_I | + | 4 | +0.1667 | 45.5 |
| a2 | v_I | x2_I | + | 4 | +0.1667 | 45.5 |
| a2x | v_Q | x2_I | + | 4 | +0.1667 | 45.5 |
| y2 | x2_I | adder_I | + | 17 | +8.5000 | 193.2 |
| b3 | u_Q | adder_I | - | 2 | -1.0000 | 22.7 |

The integrating capacitors are 24 units, 400 fF in x1 and 273 fF in x2. The F terms are the separate branches bf1, bf2 and bf2x, which become the CF capacitors of the block netlist. F itself is bf2 (4 units on 24) times the x2 scale s2 = 17/2, which the adder sets with its 17:2 ratio. The own and rot branches carry the pole. They sample the integrator's own output and the other path's output, and they are the largest capacitors of each stage.

## NTF and STF over k and F

k and F were swept over [1.3, 1.4] with NTF1 and STF1 themselves (`python3 -m model.sweep`). SQNR is from a realisation-free behavioural loop with a -15 dBFS tone, 8192 points. doc/modulator2_sweep.png plots the responses for four values of each, and the SQNR and the rejection against k and F (`python3 -m model.sweep --plot doc/modulator2_sweep.png`).

| k | zero 1 | zero 2 | \|NTF1(IF)\| (dB) | SQNR (dB) |
|---|---|---|---|---|
| 1.30 | 9.939 MHz, r = 1.0000 | 14.061 MHz, r = 1.0000 | -15.8 | 29.1 |
| 1.32 | 10.131 MHz, r = 1.0000 | 13.869 MHz, r = 1.0000 | -17.5 | 29.6 |
| 1.34 | 10.343 MHz, r = 1.0000 | 13.657 MHz, r = 1.0000 | -19.6 | 31.7 |
| 1.36 | 10.585 MHz, r = 1.0000 | 13.415 MHz, r = 1.0000 | -22.3 | 36.4 |
| 1.38 | 10.877 MHz, r = 1.0000 | 13.123 MHz, r = 1.0000 | -26.3 | 39.8 |
| 1.40 | 11.277 MHz, r = 1.0000 | 12.723 MHz, r = 1.0000 | -33.9 | 47.0 |
| sqrt(2) | 12.000 MHz, r = 1.0000 | 12.000 MHz, r = 1.0000 | zero | 86.5 |
| 17/12 | 12.000 MHz, r = 0.9428 | 12.000 MHz, r = 1.0607 | -49.2 | 60.7 |

| F | zero 1 | zero 2 | \|STF1(IF)\| (dB) | rejection at 7fN/4 (dB) | 40 dB width (MHz) |
|---|---|---|---|---|---|
| 1.30 | 25.939 MHz, r = 1.0000 | 30.061 MHz, r = 1.0000 | 11.68 | 27.5 | 0.000 |
| 1.32 | 26.131 MHz, r = 1.0000 | 29.869 MHz, r = 1.0000 | 11.75 | 29.3 | 0.000 |
| 1.34 | 26.343 MHz, r = 1.0000 | 29.657 MHz, r = 1.0000 | 11.81 | 31.4 | 0.000 |
| 1.36 | 26.585 MHz, r = 1.0000 | 29.415 MHz, r = 1.0000 | 11.87 | 34.2 | 0.000 |
| 1.38 | 26.877 MHz, r = 1.0000 | 29.123 MHz, r = 1.0000 | 11.94 | 38.2 | 0.000 |
| 1.40 | 27.277 MHz, r = 1.0000 | 28.723 MHz, r = 1.0000 | 12.00 | 45.9 | 2.499 |
| sqrt(2) | 28.000 MHz, r = 1.0000 | 28.000 MHz, r = 1.0000 | 12.04 | double zero | 2.041 |
| 17/12 | 28.000 MHz, r = 0.9428 | 28.000 MHz, r = 1.0607 | 12.05 | 61.2 | 1.951 |

Below sqrt(2) the zeros move apart along the unit circle, and above it they split radially. Neither end of the range is an operating point. The rejection of STF1 follows 20 log10(2/e) to first order, and (2 + e)/|e| exactly.

## MSA and state scaling

The SQNR of the realised loop was taken against the level of a tone at bin 3N/8 + 1 (8192 points, 256 dropped). The MSA is the highest level reached from the best SQNR upward while the SQNR stays within 6 dB of it.

| wanted tone (dBFS) | -20 | -18 | -17.5 | -16 | -15.5 | -14 | -13 | -12.5 | -12 | -11 | -10.5 | -10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SQNR (dB) | 85.9 | 86.9 | 88.9 | 87.4 | 88.1 | 87.2 | 83.0 | 83.7 | 78.5 | 70.2 | 59.8 | 7.2 |

MSA = -12.5 dBFS, so the wanted tone of the benches is at -15.5 dBFS and reads about -3.5 dBFS at the output. The quantization noise is about 88 dB below it, so thermal noise sets the SNDR.

The state peaks were taken with the wanted tone at -15.5 dBFS (bin 3N/8 + 3) and a 0 dBFS interferer at 7fN/4, over eight phase pairs of 8192 points. Without scaling the states peak at 3.2 and 7.7 times full scale. The STF notch is formed at the adder, so both states carry the interferer at full strength. x1 is divided by 17/4 and x2 by 17/2, which keeps both within 0.5 V differential peak at the lowest full scale (0.54 V at 1.08 V).

| node | peak before scaling (FS) | scale | peak after (FS) | volts at tt | volts at 0.54 V full scale |
|---|---|---|---|---|---|
| x1 | 3.23 | 17/4 | 0.760 | 0.456 | 0.410 |
| x2 | 7.73 | 17/2 | 0.909 | 0.545 | 0.491 |
| adder y | 7.20 | - | 7.201 | 0.371 | 0.334 |

The adder row is in units of y. Its volts use the adder's full scale Vq = 0.0860 times full scale, set by the 17:2 branches and the comparator's measured input of 48.5 fF (10 fF before the comparator was drawn, when Vq was 0.1006). The x2 peak leaves 2 % to the 0.5 V requirement at 1.08 V. The next larger integer scale (34/3) would need a coupling of 12.75 units. The OTA issue must hold the 0.5 V swing at slow_hot and slow_cold.

## Rejection against branch errors, delay and R C

Rejection here is the linear STF gain at the IF over the STF gain at 28 MHz, from the real I/Q state space. Each row puts a +0.1 % error on one coefficient, on both paths or on the I path alone.

| coefficient | branches | rejection, 0.1% on both paths (dB) | rejection, 0.1% on I only (dB) |
|---|---|---|---|
| own1 | 2 | 61.4 | 67.4 |
| rot1 | 2 | 69.0 | 75.1 |
| bf1 | 2 | 66.0 | 72.0 |
| bk1 | 2 | 66.0 | 72.0 |
| a1 | 2 | 122.5 | 122.5 |
| own2 | 2 | 61.4 | 67.4 |
| rot2 | 2 | 69.0 | 75.0 |
| c12 | 2 | 60.0 | 66.0 |
| bf2 | 2 | 63.0 | 69.0 |
| bf2x | 2 | 63.0 | 69.0 |
| bk2 | 2 | 63.0 | 69.0 |
| bk2x | 2 | 63.0 | 69.0 |
| a2 | 2 | 122.5 | 122.5 |
| a2x | 2 | 122.5 | 122.5 |
| y2 | 2 | 60.0 | 66.0 |
| b3 | 2 | 60.0 | 66.0 |

The DAC branches do not touch the notch. Every other branch does, including the own and rot branches of the poles and the adder's x2 branch, so all of them belong in the common-centroid arrays.

The three input groups are b1 (bf1, bk1 into x1), b2 (the four input branches into x2) and b3 (the adder). A sampling delay D multiplies a group by exp(-j 2 pi f D), and a settled first-order track phase multiplies it by 1/(1 + j 2 pi f R C).

| case | \|D1 - 2D2 + D3\| (ps) | rejection (dB) | 1/\|2 pi f skew\| (dB) |
|---|---|---|---|
| b2 sampled 0.2 ns late | 400 | 23.0 | 23.1 |
| b1 sampled 0.2 ns late | 200 | 29.1 | 29.1 |
| b3 sampled 0.2 ns late | 200 | 29.1 | 29.1 |
| D2 = 10 ps | 20 | 49.1 | 49.1 |
| D1 = 20 ps | 20 | 49.1 | 49.1 |
| all three 0.5 ns late | 0 | 122.5 | - |
| linear skew 0, 0.1, 0.2 ns | 0 | 70.2 | - |

| case (settled track phase, first-order RC) | rejection (dB) |
|---|---|
| equal RC 50 ps on every branch | 122.5 |
| b2 RC 10 % above b1 and b3 (50 ps) | 55.1 |
| b3 RC 20 % above b1 and b2 (50 ps) | 55.1 |
| b2 RC 100 ps, b1 and b3 50 ps | 35.1 |

The skew rule holds: the rejection is 1/|2 pi f (D1 - 2D2 + D3)| to first order, and 20 ps of that combination leaves 49 dB. A linear skew across the three groups cancels to first order and still leaves 70 dB. Unequal R C acts like a delay of the R C difference, so every input branch of a path needs the same R C.

## Rejection over unit mismatch

Each unit of each capacitor, on both sides of every differential branch, was drawn with the kit's sigma of 1 %/sqrt(area in um2), 200 samples, seed 20261220.

| unit areas (x1, x2, adder) | unit sigma | min (dB) | 1st percentile | median | below 40 dB | below 60 dB |
|---|---|---|---|---|---|---|
| 36, 36, 36 um2 (6 um units) | 0.17%, 0.17%, 0.17% | 53.3 | 54.4 | 63.0 | 0 | 55 |
| 10.8, 7.3, 7.3 um2 (design: 3.28 um and 2.7 um units) | 0.30%, 0.37%, 0.37% | 46.4 | 47.7 | 56.4 | 0 | 153 |

With the design units every sample holds 40 dB with 6.4 dB to spare. The 60 dB goal is a nominal row, and nominally the loop gives 122.5 dB. Under mismatch, 153 of 200 samples fall below 60 dB. Even 6 um units leave 55 below it.

## Thermal noise budget

The budget is taken at slow_hot (85 C, full scale 0.54 V). A branch of capacitance C into an integrating capacitor CI adds a differential state noise of 4kT C/CI^2 per clock (two phases, two sides). The OTA adds a multiple of that, 1.0 in the design (OTA noise as much as the switches of its stage). Each state noise reaches the output through its own transfer. Noise into x1 is unshaped, with gain k s1 = 6.0. Noise into x2 is shaped by 1 - p z^-1, and noise at the adder by the NTF. The x1 unit is the smallest that keeps the in-band total at -63 dBFS. x2 and the adder use a 2.7 um unit, which the Monte Carlo needs and the noise does not.

x1 unit needed 16.62 fF, drawn 3.28 um (16.66 fF). Total -63.0 dBFS.

| branch (I path) | stage | C (fF) | state noise per clock (uV rms) | in band at output, both paths (dBFS) |
|---|---|---|---|---|
| own1_I | x1 | 683.2 | 411 | -65.8 |
| rot1_I | x1 | 283.3 | 265 | -69.6 |
| bf1_I | x1 | 133.3 | 182 | -72.9 |
| bk1_I | x1 | 133.3 | 182 | -72.9 |
| a1_I | x1 | 66.6 | 128 | -75.9 |
| own2_I | x2 | 466.0 | 498 | -99.9 |
| rot2_I | x2 | 193.2 | 320 | -103.7 |
| c12_I | x2 | 193.2 | 320 | -103.7 |
| bf2_I .. a2x_I (each) | x2 | 45.5 | 155 | -110.0 |
| adder | adder | 264.5 | 2250 | -141.7 |

| OTA noise / switch kT/C | in-band thermal noise (dBFS) |
|---|---|
| 0 | -66.0 |
| 0.5 | -64.3 |
| 1 | -63.0 |
| 2 | -61.3 |

The first integrator sets the noise, and within it the own branch that carries the pole is the largest term. The input branch b1 is 267 fF and CI1 is 400 fF, so the switched capacitance on the x1 summing node is 1.30 pF on each side. That load goes to the OTA sizing, and so does the OTA noise, which must stay at or below the switches' kT/C of the first stage. With the signal at -3.5 dBFS at the output, -63 dBFS leaves about 59.5 dB of SNDR.

A test holds the first-stage gain to (k s1)^2 and one branch's noise to the 4kT C/CI^2 hand value.

## Swap fault

Each cross-coupled coefficient was taken in turn, with the I-to-Q and Q-to-I source wires exchanged. Each branch capacitor keeps its destination and sign. The wanted tone was at -15.5 dBFS, 8192 points. SNDR is the band sum alone, because the swapped loop is no longer a matched complex loop.

| cross-coupled coefficient with I-to-Q and Q-to-I wires exchanged | SNDR (dB, band sum) |
|---|---|
| none | 88.1 |
| rot1 | -17.7 |
| a1 | 6.7 |
| rot2 | 6.7 |
| bf2x | 88.6 |
| bk2x | 88.6 |
| a2x | 5.2 |
| b3 | 85.3 |

A swap on the a1 DAC branch drops the SNDR to 6.7 dB, so it carries the fault. A swap on an input cross branch (bf2x, bk2x, b3) leaves 85 to 89 dB, which no SNDR row would catch. A swap in a pole branch is at least as destructive as one in a1.

## Third-order product of the interferer

A cubic u + a3 u^3 on every sampled input (each path apart) turns the complex interferer at 7fN/4 into a product at -3 x 7fN/4, which is the IF. The run used the interferer bench's tones, and the product was read on y - NTF(y - v) at bin 3N/8 and referred to the input through |STF(IF)|.

| input switch HD3 at full scale (dBc) | product at the IF, input-referred (dBc) | hand a3 A^2/4 (dBc) |
|---|---|---|
| -40 | -40.0 | -40.0 |
| -50 | -50.0 | -50.0 |
| -60 | -60.0 | -60.0 |
| -70 | -70.0 | -70.0 |

The product equals the switch's full-scale HD3. Therefore each input switch must reach -60 dBc of HD3 at 28 MHz and full scale.

## Estimators

The spectrum routine (model/spectrum.py) is shared with every bench post script. For the SNDR estimator, white input noise was set for an in-band output noise of -63 dBFS, so the true SNDR is 59.6 dB. 40 seeded draws were taken at each length.

| points | estimate | true SNDR (dB) | mean error (dB) | spread (dB) | highest error (dB) | draws reading over 1 dB high (of 40) |
|---|---|---|---|---|---|---|
| 1024 | band sum alone | 59.6 | +0.78 | 2.36 | +6.60 | 19 |
| 1024 | larger of the two | 59.6 | -0.36 | 1.34 | +2.50 | 3 |
| 8192 | band sum alone | 59.6 | +0.37 | 0.81 | +2.48 | 9 |
| 8192 | larger of the two | 59.6 | -0.04 | 0.41 | +0.66 | 0 |

Taking the larger of the band sum and the floor estimate over IF +/- 1 MHz keeps the 1024-point figure within +2.5 dB in these draws. The 6 dB design margin covers that.

For irr_db, the loop had its three F branches 3 % high, which gives an exact linear rejection of 36.6 dB. The estimator was also given an NTF whose z^-1 and z^-2 coefficients were 3 % high, and a full scale Vq 10 % high.

| points | exact linear (dB) | irr_db | NTF 3% off | Vq 10% off | both | NTF off, Vq fitted | irr_raw_db |
|---|---|---|---|---|---|---|---|
| 128 | 36.6 | 36.6 | 35.9 | 34.5 | 33.7 | 35.9 | 28.8 |
| 256 | 36.6 | 36.6 | 36.7 | 47.5 | 47.9 | 37.0 | 28.0 |
| 1024 | 36.6 | 36.6 | 36.3 | 39.4 | 39.1 | 36.4 | 35.3 |

irr_db is exact with the right NTF and Vq, and it tolerates 3 % of NTF error. A 10 % Vq error leaves a tenth of the adder signal in the correction. That puts part of the shaped quantization noise back at 7fN/4, and at 256 points irr_db read 11 dB high. The bench must therefore not take Vq from a hand value. spectrum.fit_vq fits it from the record by least squares on the loop identity. With the fitted Vq the estimate stays within 0.7 dB of the exact value at every length, even with the NTF 3 % off. The plain FFT of the bits (irr_raw_db) reads 1 to 9 dB below the linear rejection in these runs.

## Open points and listed misses

- The test of a coherent tone in known white noise against the 0.5 dB bound fails for two of its seeded records (1.9 dB low at 1024 points and 1.65 dB low at 8192). A single record of the 200 kHz band scatters by 0.6 and 0.2 of its mean. The two cases stay in tests/test_spectrum.py as expected failures. The bias is tested on averages over many records instead, and the floor estimate alone on three records at 8192 points, where it holds 0.5 dB.
- The OTA noise factor of 1.0 is an assumption of the budget. The comparator input was assumed at 10 fF and is now the drawn comparator's 48.5 fF of gates and wiring (sizes/comparator.toml), which lowers Vq and moves the adder's own noise from -142.4 to -141.7 dBFS. The extracted integrator OTAs measured 1.5 (x1) and 1.1 (x2) in the signoff run of commit 4e29f00, which puts the in-band noise at -62.1 dBFS at slow_hot instead of -63 dBFS (doc/ota.md, Feedback to the model). The units were not enlarged, because the OTA current to drive them is not in the budget.
- The x2 peak is 0.491 V at 1.08 V, 2 % under the 0.5 V requirement.
