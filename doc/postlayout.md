# Post-layout netlists

Every cell's benches run on Magic's capacitance-only extraction with its parallel fingers merged into one instance each. Magic writes every finger as its own device, so the extracted ota1 holds 361 MOS instances against 44 in its schematic, and a transient's CPU grows with the instance count. Merged, ota1 holds 40 MOS instances, every wiring capacitor and every cap_cmim unit of Magic's netlist, and its figures agree with Magic's within 0.2 %, the mismatch samples apart.

## Flow

`make extracted` writes both netlists of every cell of signoff/cells.toml:

1. `signoff extract` on a copy of signoff/cells.toml without its `extracted` key (build/merged/cells_magic.toml) writes Magic's netlist to build/extracted/CELL.spice. With the key in place, signoff extract would return the merged netlist instead.
2. `scripts/merge_fingers.py --config signoff/cells.toml` writes build/merged/CELL.spice. It refuses an input whose first line is not Magic's title, so it never merges its own output.

signoff/cells.toml names build/merged/{cell}.spice as each cell's `extracted` netlist. `signoff run` matches it against the schematic (its LVS reports "44 devices and 15 ports match" for both OTAs) and requires at least half of Magic's wiring capacitance (it holds all 818.6 fF). `make test` runs `make extracted` before the unit tests and before `signoff run`.

A future [[fault]] that patches a cell's layout must use `build = "make extracted"`. Otherwise its rows would run on the netlist of the unpatched layout. signoff/cells.toml has no fault yet.

## Merge rule

| Instances | Treatment |
|---|---|
| MOS with the same model, gate, bulk, pair of drain and source nets (either order), width per finger, length and other parameters | one instance, m = the sum of their m |
| the merged instance's ad, as, pd, ps | the group's total divided by m, so every total is kept; a finger written with drain and source exchanged has its ad and as, and its pd and ps, exchanged first |
| MOS with as = 0 | The kit then computes all four diffusion sizes itself and ignores the given ad and pd. Such fingers merge only with fingers of the same orientation that also have as = 0. |
| MOS with all four terminals on one net | dropped; signoff's LVS drops shorted dummies as well and accepts the result |
| cap_cmim, capacitors, resistors | written unchanged; each cap_cmim unit keeps its own mismatch draw |
| any other card, an unknown model, a missing node or an unreadable value | the script fails with the file and line |

Fingers are merged with `m` and never into `ng`. The kit's PSP parameter sets divide the fringe capacitance parameter (cfrw) by ng, so a device of ng fingers gets one finger's fringe. With `m`, every finger keeps its own.

The kit's threshold and mobility mismatch scale with 1/sqrt(m l w), so a merged device carries the aggregate of its fingers. Its width and length deltas (4 nm and 2 nm sigma) are one draw per instance, so a merged device of N fingers draws them once instead of N times, about sqrt(N) too large. The merged netlist therefore reads MOS mismatch pessimistically. The offset row of both OTAs depends on it (see Comparison).

## Comparison with Magic's netlist

`make compare` runs every bench of signoff/cells.toml at tt on Magic's netlist and on the merged one with `signoff sim` and writes doc/merge_comparison.md. The table there is from the run on the tree of commit b1fe251:

- Every figure of the ac, step, noise, swing and cmfb benches of both OTAs agrees within 0.2 % (the tolerance is 0.5 %). The largest difference is 0.19 % on ota2's sample-phase error of 0.0105 %. In a run of the same script on the working tree just before commit b1fe251, with the benches still at 20 ps, every figure agreed to every printed digit.
- The offset samples miss the 0.1 mV tolerance. Each sample is a different set of random draws on the two netlists (361 MOS instances against 40), so the 20 pairs differ by 0.17 to 2.52 mV. Over the 20 seeds the merged netlist reads a largest offset of 2.66 mV against 2.25 mV, a mean of 1.06 against 0.96 mV and an rms of 1.28 against 1.21 mV, all within the 5 mV row. This miss stands in signoff/pending.

## Time step

`make step-study` reruns the step and cmfb benches of both OTAs on the merged netlists at every corner with the print step and the step limit both set to 20, 50, 100, 200 and 500 ps, and writes doc/step_study.md (run on the tree of commit b1fe251):

| Bench | Largest step with every figure within 2 % of its 20 ps value | Limited by |
|---|---|---|
| ota1_step | 200 ps at every corner | sample_error_pct (5 to 8 % off at 500 ps) |
| ota2_step | 200 ps, 100 ps at fast_cold | sample_error_pct (3.6 % off at 200 ps, fast_cold) |
| ota1_cmfb, ota2_cmfb | 500 ps at every corner | cm_error_mv (1.9 % off at fast_hot) |

The OTA step and cmfb benches therefore run at 100 ps (TRAN_STEP_PS in cells/ota/benches.py). For the block benches, 100 ps is the largest step at which every OTA figure held within 2 % at every corner. The modulator benches must still show that sndr_db and irr_db lie within 1 dB of a run at reltol = 1e-4 with the step limit halved.

## Cost

CPU of ngspice alone (one thread, user and system time) on the ota1 decks at tt that `make compare` left in build/compare/cost, each run three times with Magic's and the merged netlist alternating (`bash scripts/cost.sh`, committed with this document, on the build of commit b1fe251, with no other job of ours running). The table gives the smallest of three, because the same run varied by up to 1.5 times on this shared machine. Time points are the accepted points of a transient, the frequencies of the ac deck and the sweep points of the swing deck.

| Deck | Time points | MOS instances, Magic | merged | CPU, Magic | merged | ratio | us per instance and point, Magic | merged |
|---|---|---|---|---|---|---|---|---|
| ota1_step (100 ps) | 3926 | 361 | 40 | 14.6 s | 1.67 s | 8.7 | 10.3 | 10.6 |
| ota1_cmfb (100 ps) | 6470 | 361 | 40 | 22.6 s | 2.61 s | 8.7 | 9.7 | 10.1 |
| ota1_swing | 2001 | 361 | 40 | 6.95 s | 0.92 s | 7.6 | 9.6 | 11.5 |
| ota1_ac | 281 | 361 | 40 | 1.23 s | 0.26 s | 4.7 | 12.1 | 23 |

A MOS instance costs about 10 us of CPU per time point in either netlist, so the merge saves what the instance count saves. The wiring capacitors and cap_cmim units, kept in both, add little. In the short ac deck the fixed cost of loading the kit's models dominates the merged run.

The cell sign-off became much cheaper. `signoff run signoff/cells.toml` on the tree of commit b1fe251, on 8 cores, ran its spec group in 13 s (95 s of CPU for the whole run), where the same group took 285 s at commit ae496e0 on Magic's netlists with 20 ps steps.

The block row waits for modulator2 (the transistor-level block is the next issue). A projection from the figures above, not a measurement: the merged block holds about 230 MOS instances (the plan's count), a 100 ps step gives about 340 accepted time points per 31.25 ns clock (3926 points over the 357 ns step deck), and each instance costs about 10.5 us per time point. That is about 0.82 CPU s per clock, against the 0.65 s per clock of the design review's follow-up to finding 9, or about 15 CPU minutes for a 1024-sample record with 100 cycles of start-up against the 5 minutes of the plan. The block's many switching edges will add time points, so the figure is more likely low than high. The first transistor-level run of modulator2 will measure it.
