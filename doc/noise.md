# Noise sources of the modulator benches

A transient run of modulator2 carries no device noise, yet thermal noise sets its SNDR. The benches therefore add it as seeded Gaussian voltage sources, each an ngspice `trrandom` of type 2 that holds one value for a clock period (31.25 ns). We do not use `trnoise` in a gating bench, because ngspice-45 draws a new `trnoise` sequence on every run even with a fixed seed, while a `trrandom` sequence repeats. There are two kinds of source:

- the kT/C that each input branch samples in its track phase, one source per side of each branch;
- the input-referred noise of the comparator, one source per comparator with a generator on each side, so that every decision sees one draw.

`python3 -m sizing.noise` runs the .noise decks below at the five locked corners and writes sizes/noise.toml, which gives each source's sigma per side (`sigma_side_uv`) and differential (`sigma_differential_uv`) at every corner. The generator stops without writing when a figure misses its hand value (below), and `python3 -m sizing.noise --check` fails when the committed file differs from a fresh run. It reads sizes/modulator2.toml, sizes/switches.toml, sizes/ota.toml and sizes/comparator.toml, so the sizes target must run it after the comparator's sizing.

## kT/C of the input branches

benches/noise/ktc.sp.in holds the seven input branches of one input side in their track phase, as sized: the bootstrapped NMOS input switch with its held-off PMOS (sizes/switches.toml), the branch capacitor as the kit's cap_cmim (`units` cells of the stage's unit side, `m=units`) and the integrator's top-plate NMOS (sizes/ota.toml). The input sits at VDD/2, the input switch gate a boost of 0.891 VDD above it as a DC bias, and the top-plate switch gate at VDD with its far end on the summing-node common mode (0.25 VDD). One .noise run per branch reads the voltage across the capacitor's core from 1 kHz to 1 THz at 50 points a decade. The track pole lies between 0.46 GHz (slow_cold) and 1.1 GHz (fast_cold), so less than 0.1 % of the kT/C falls above the band. The core is used because the model's 55 mOhm series resistor would otherwise add its own white noise up to the end of the band. The kT/C does not depend on the switch resistance, so the lower boost of the extracted driver (Input sampling switches, Circuit) does not move it.

The hand value is kT/C at the corner's temperature, with C from the corner's `cap_carea` in the kit's cornerCAP.lib (1.1 times the area term at the slow corners, 0.9 at the fast ones) and the perimeter term. The branches within a group are identical, so one row stands for each group.

| group (branches) | corner | C (fF) | .noise (uV rms) | hand sqrt(kT/C) (uV) | power ratio | sigma, differential (uV) |
|---|---|---|---|---|---|---|
| b1 (bf1, bk1) | tt | 133.30 | 178.20 | 176.32 | 1.0215 | 252.02 |
| b1 (bf1, bk1) | slow_hot | 146.21 | 186.51 | 183.90 | 1.0285 | 263.76 |
| b1 (bf1, bk1) | slow_cold | 146.21 | 149.74 | 148.38 | 1.0184 | 211.76 |
| b1 (bf1, bk1) | fast_hot | 120.39 | 204.85 | 202.67 | 1.0217 | 289.70 |
| b1 (bf1, bk1) | fast_cold | 120.39 | 164.58 | 163.52 | 1.0131 | 232.76 |
| b2 (bf2, bk2, bf2x, bk2x) | tt | 45.47 | 305.06 | 301.90 | 1.0211 | 431.42 |
| b2 (bf2, bk2, bf2x, bk2x) | slow_hot | 49.84 | 319.37 | 314.98 | 1.0281 | 451.66 |
| b2 (bf2, bk2, bf2x, bk2x) | slow_cold | 49.84 | 256.41 | 254.13 | 1.0180 | 362.62 |
| b2 (bf2, bk2, bf2x, bk2x) | fast_hot | 41.09 | 350.55 | 346.88 | 1.0212 | 495.75 |
| b2 (bf2, bk2, bf2x, bk2x) | fast_cold | 41.09 | 281.64 | 279.88 | 1.0127 | 398.30 |
| b3 (b3) | tt | 22.73 | 430.91 | 426.95 | 1.0187 | 609.40 |
| b3 (b3) | slow_hot | 24.92 | 451.12 | 445.44 | 1.0257 | 637.98 |
| b3 (b3) | slow_cold | 24.92 | 362.21 | 359.40 | 1.0157 | 512.24 |
| b3 (b3) | fast_hot | 20.55 | 495.13 | 490.57 | 1.0187 | 700.22 |
| b3 (b3) | fast_cold | 20.55 | 397.83 | 395.81 | 1.0102 | 562.62 |

The figures are those of sizes/noise.toml from `python3 -m sizing.noise` on the working tree at commit d119bfc with this issue's files and the comparator's uncommitted sizes. The .noise kT/C lies 1.0 to 2.9 % above the hand value in power, within the 5 % that the generator and tests/test_noise.py ask. The same deck with both switches replaced by resistors (2 kOhm and 4 kOhm, PMOS removed) reads the hand value to within 0.1 % at tt and slow_hot (`test_ktc_deck_with_resistors_reads_the_hand_value`). The excess is therefore the kit's PSP channel noise at zero drain voltage, which sits a little above 4kT times the channel conductance, net of the junction capacitance on both plates that would lower the figure.

The sigma per side is the .noise figure, and the differential sigma is sqrt(2) times it, because the two sides sample independently. These are the track phase only. The model's budget (Second-order modulator: numpy model, Thermal noise budget) counts a second kT/C in the integrate phase and the OTA noise on top (4kT C/CI^2 per clock times 1 + the OTA excess), and neither is in sizes/noise.toml.

## Comparator

benches/noise/comparator.sp.in takes the input pair and the tail of sizes/comparator.toml at the evaluation operating point that the comparator's sizing states: CK high (tail on), both inputs at VDD/2, and both input drains at their VDD precharge, held there through ammeters. Two transresistances turn the drain currents into the .noise output, and the input source sits on one gate, so `inoise_spectrum` is the differential input-referred density.

The noise is integrated over the latch's regeneration bandwidth. The latch regenerates with the time constant C/gm of its cross-coupled pair, and a one-pole response with that time constant has the noise bandwidth gm/(4 C). The deck takes gm and C at the start of regeneration from one inverter of the latch devices (`latch_n`, `latch_p`) with its input on its output, where both halves of the latch balance. gm is the sum of the NMOS and PMOS transconductance there. C is the comparator's load on each output (`load_ff`, 10 fF), plus the gates of the other inverter (intrinsic and overlaps) and the drain junctions and overlaps of its own. The NMOS source is taken at VSS, while in the cell it sits on the input drain. The .noise run then integrates the input-referred density from 1 kHz to gm/(4 C).

Two hand checks guard the figure. The white density at the end of the band must lie within 20 % of two input devices at 4kT/gm each (gamma = 1 for the short devices), which a factor of 2 in noise power either way misses. The integrated noise must lie within 10 % of that white density times the square root of the bandwidth, since flicker noise adds little to the integral over these bandwidths.

| corner | input gm (uS) | tail (uA) | latch gm (uS) | latch C (fF) | gm/(4 C) (GHz) | white density (nV/rtHz) | hand (nV/rtHz) | noise, differential (uV rms) | sigma per side (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2064 | 333 | 820 | 22.2 | 9.23 | 3.73 | 4.01 | 367 | 259 |
| slow_hot | 1246 | 178 | 398 | 21.1 | 4.71 | 5.18 | 5.63 | 357 | 252 |
| slow_cold | 1216 | 116 | 255 | 20.7 | 3.08 | 4.22 | 4.60 | 235 | 166 |
| fast_hot | 2581 | 550 | 1341 | 23.0 | 14.58 | 3.55 | 3.92 | 449 | 317 |
| fast_cold | 3224 | 544 | 1492 | 23.2 | 16.10 | 2.55 | 2.83 | 335 | 237 |

These figures come from a later run of `python3 -m sizing.noise` on the working tree of commit 336c3d4 with the comparator's follow-up sizes (input devices 17.96 um / 0.2 um, NMOS latch devices 3 um / 0.25 um, PMOS latch devices 2 um / 0.13 um, each in 4 fingers), which left the kT/C rows as they were. The comparator's noise is at most 0.45 mV rms against the 15.88 mV that its sizing allows (`noise_mv`).

## Using the sources

`sizing.noise.source_lines(source, sides, seed=..., first_draw_s=..., corner=None)` writes the lines of one source for a bench. `source` is `ktc.BRANCH` or `comparator`, and `sides` holds the (from, to) nets of the P and the N side. Each side gets its own `trrandom` generator in series, so the two sides are independent.

- With `corner`, the sigma is written as a number. Without it, each generator is a unit Gaussian that a behavioural source scales by the sigma of the corner named by the deck's `vdd` parameter and its temperature (`temper`). A deck that signoff runs at every corner therefore needs no corner name, and a deck run at a corner that sizes/noise.toml lacks stops with an ngspice error.
- `seed` as a whole number writes `.option seed`. `None` leaves the seed to the run's header, as signoff writes it (`.option seed=1` for a nominal run). Every draw of a deck comes from one generator, so a sequence repeats for one deck and one seed only, and adding a source changes the others' draws.
- The values change at `first_draw_s` and every clock after. The draws must fall where the sampled nets do not track (phase 2 for the inputs), so each track phase and each decision sees one settled value.

For example, the bf1 source in front of a pair of input nets at slow_hot:

```
* ktc.bf1: seeded held gaussian noise, one generator a side
.option seed=7
VNZ_KTC_BF1_P A IN dc 0 trrandom(2 3.125e-08 7.8125e-09 0.00018651 0)
VNZ_KTC_BF1_N B INB dc 0 trrandom(2 3.125e-08 7.8125e-09 0.00018651 0)
```

## Sample sigma in a seeded transient run

`python3 -m sizing.noise held --corner CORNER` builds benches/noise/held.sp.in: every branch of the kT/C deck twice (P and N side), each behind its own source from `source_lines`, and the comparator's source on a pair of nets. The networks are in their track phase as above, the values change a quarter clock after each sampling instant, and ngspice writes one row per clock (`.options interp`). The script reads the capacitor voltages of 10000 clocks, so a sample sigma scatters by 1/sqrt(2N), 0.71 %, and 5 % is seven times that. It prints the sample sigma of every side and of each difference of sides beside the sizes file's sigma, and the largest correlation between two generators and between neighbouring samples of one generator (bound 5/sqrt(N), 0.05). A short, garbled or missing record fails.

| corner | lowest ratio | highest ratio | largest correlation | largest neighbour correlation | run |
|---|---|---|---|---|---|
| tt | 0.98878 | 1.02609 | 0.02479 | 0.02419 | `python3 -m sizing.noise held --corner tt` |
| slow_hot | 0.98902 | 1.02632 | 0.02477 | 0.02419 | `python3 -m sizing.noise held --corner slow_hot` |
| slow_cold | 0.99008 | 1.02734 | 0.02476 | 0.02419 | `python3 -m sizing.noise held --corner slow_cold` |
| fast_hot | 0.98874 | 1.02603 | 0.02477 | 0.02419 | `python3 -m sizing.noise held --corner fast_hot` |
| fast_cold | 0.98881 | 1.02610 | 0.02478 | 0.02419 | `python3 -m sizing.noise held --corner fast_cold` |

Every run used seed 20261221 and 10000 samples on the tree named above, and each of the 24 ratios (16 sides, 8 differences) lies within 5 % at every corner. One seed gives the same unit draws at every corner, so the five rows are one draw scaled five ways and not five independent checks. The highest ratio at every corner is bk1's N side, 3.7 times the expected scatter above its sigma. Its record has a kurtosis of 2.99 and no outlying sample, so we take it as the draw and not as a fault. Two runs of slow_hot with one seed printed the same 50 lines byte for byte, and seed 7 printed a different figure on every line (ratios 0.98411 to 1.01045).

The first version of the deck used ngspice's default trapezoidal integration. Its steps grow far beyond the branch R C between draws, and the capacitors then ring for many clocks. We checked this on a 1000-clock copy of the tt deck that also records the source of bk1's N side (one-off runs, not committed). The capacitor voltage at the sampling instants differed from the source by the following rms error.

| integration | error (uV rms) | error / sigma |
|---|---|---|
| trapezoidal, default options | 3.82 | 2.1 % |
| trapezoidal, reltol = 1e-4 | 7.05 | 3.9 % |
| Gear | 0.388 | 0.21 % |
| Gear, reltol = 1e-4 (the deck as committed) | 0.115 | 0.06 % |
| trapezoidal, 0.2 ns step limit | 0.001 | 0.001 % |

The deck therefore runs Gear at reltol = 1e-4, at nearly the CPU time of the trapezoidal version (19.7 s against 18.8 s for 10000 clocks at tt). The sampled voltages of one draw sequence at two corners now scale with the two sigmas to within 0.12 % (slow_cold against tt). The modulator benches put these sources 60 dB below their signals, so their step and tolerance choice must hold the noise floor as well as the signal.

## Tests

tests/test_noise.py holds the 5 % check to cases just inside and just past it in both directions, reruns the tt and slow_hot kT/C decks against the hand value, runs the resistor deck, and reads the cap_carea of a garbled corner file (tests/cases/noise). It runs a 200-sample held deck twice with one seed (equal figures) and once with another (every figure different), and a 4000-sample deck at slow_hot whose every ratio must lie within 5 %. A missing or garbled sizes/noise.toml, ngspice log or held record fails, as do a failed ngspice run, a wrong kit name and a deck run at a corner the sizes file lacks. The whole file takes about 14 s.

## Open points

- The sources cover the track-phase kT/C and the comparator only. The integrate-phase kT/C and the OTA noise that the budget counts are not in sizes/noise.toml.
- No source may sit inside the block, so a bench that places sources at the inputs makes every branch on one input side see the same value, while their kT/C is independent. The two b1 branches into x1, which set the in-band noise, sample the same input, so their independent charges together refer to sigma/sqrt(2) at that input. The comparator's source sits at the adder output, which is inside the block. How the benches refer both to the inputs is left to them.
- The latch bandwidth uses a trip-point inverter with its NMOS source at VSS and an estimated output capacitance. It sets the comparator's sigma through its square root.
- No bench of modulator2 uses these sources yet, and signoff has not run any of them.
