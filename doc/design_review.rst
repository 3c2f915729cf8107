Design review of the first plan
===============================

The plan of the modulator and the monitor was reviewed before any circuit was drawn. Each finding below has its fix in the plan and a test or run that will cover it. Most parts are not built yet. Where that is so, the last column says so plainly and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A plain FFT of the bits cannot show 40 dB of rejection at 7fN/4, because the NTF peaks there and quantization noise fills the bin.
     - critical
     - irr_db is taken on y - NTF(y - v/Vq), with the raw FFT printed beside it.
     - Model part covered: tests/test_transfer.py (F = 1.4 gives 45.9 dB, 17/12 gives 61.2 dB), irr_db in model/spectrum.py with its tests, and the irr_db estimator table of doc/modulator2_model.md. Not built yet: the interferer bench on the extracted modulator2.
   * - 2
     - trnoise draws a new sequence on every run even with a fixed seed.
     - major
     - Seeded trrandom sources held one clock period in gating benches; trnoise only in ``make characterise``.
     - Source part covered: the benches' noise sources are seeded trrandom type 2 sources held one clock period (sizing/noise.py, sizes/noise.toml, doc/noise.md), with the kT/C of every input branch from .noise against the hand kT/C and each source's sample sigma in a seeded transient run against its .noise value, both within 5 %; tests/test_noise.py::test_one_seed_repeats_and_another_differs runs one deck twice with one seed and requires equal figures, and a different seed different ones. Not built yet: the same test on the interferer bench of modulator2.
   * - 3
     - Sampling skew between input branches fills the notch (0.2 ns on b2 leaves 23 dB).
     - critical
     - One early-phase net per path, \|D1 - 2D2 + D3\| below 20 ps after extraction, equal R C per branch.
     - Model part covered: the delay and R C tables of doc/modulator2_model.md (0.2 ns on b2 leaves 23.0 dB, 20 ps of skew 49.1 dB) and tests/test_studies.py. Cell part covered: every input switch and every integrator top-plate switch is sized at its own width for one R C (sizing/switches.py, sizing/ota.py), and the switches_delay bench on the extracted insw reads \|D1 - 2D2 + D3\| of 0.96 to 3.69 ps over the corners with the extracted bootstrap driver (doc/switches.md). Clock part covered: clockgen drives one early-phase net per path (P1E_I, P1E_Q, P2E_I, P2E_Q), and sizes/clock.toml and doc/clock.md (Early-phase branches for the block layout) give the driver's output resistance at every corner and the load of each input group, with the 16.3 ps of skew that the block's routing may add. Not built yet: the interferer bench and the skew of the block's early-phase routing.
   * - 4
     - The OTA requirements did not close with the planned capacitors and current.
     - critical
     - Sizing code derives feedback factor, load, gm, slew and swing from the branch list at every corner.
     - OTA part covered: sizing/integrator.py and sizing/ota.py derive every requirement from the branch list, and the OTA benches run on the extracted ota1 and ota2 at the five corners in signoff/cells.toml (doc/ota.md). Settling, noise and swing at the slow and hot corners are open in signoff/pending with their figures. Not built yet: the sndr bench.
   * - 5
     - The kT/C estimate was 15 to 20 dB optimistic.
     - critical
     - Written noise budget of at most -63 dBFS in band, input branch near 200 fF, CI1 near 230 fF.
     - Model part covered: the noise budget of doc/modulator2_model.md (x1 unit 16.7 fF, CI1 400 fF, input branch 267 fF at slow_hot) with tests against 4kT C/CI^2. OTA part covered: the OTA noise bench (.noise of the integrate phase) at every corner, its comparison with a hand calculation in tests/test_ota_hand.py, and the model's in-band noise with the measured OTA noise (sizing/feedback.py, doc/ota.md). Not built yet: the static .noise case of the sampling network and the sndr bench.
   * - 6
     - Four noise bins read 2.8 dB high on average.
     - major
     - Noise over the whole band with tone bins filled, second floor estimate over IF +/- 1 MHz, the larger used.
     - Covered in the model: tests/test_spectrum.py on known noise, and the SNDR estimator table of doc/modulator2_model.md (40 draws at 1024 and 8192 points). The single-record 0.5 dB case is a listed miss. Not built yet: 1024 against 8192 points in ``make characterise``.
   * - 7
     - irr_db differs from the rejection left in the bits.
     - major
     - irr_db is named the linear STF rejection and cross-checked with the model on extracted ratios.
     - Model part covered: the irr_db estimator table (128, 256 and 1024 points against the exact linear value). Not built yet: the cross-check on extracted ratios and the ``make characterise`` record at tt.
   * - 8
     - A separate mismatch bench fed no row.
     - major
     - The interferer bench itself runs 128 samples and carries the mismatch row.
     - Not built yet: CI run time of the modulator2 sign-off.
   * - 9
     - One CI sign-off did not fit the time budget.
     - critical
     - 5 CPU minutes per 1024-sample run at about 230 devices, tolerances fixed against reltol=1e-4. Post-layout netlists with parallel fingers merged into one instance with ``m``.
     - Cell part covered: the OTA rows run on merged netlists (scripts/merge_fingers.py with tests/test_merge_fingers.py), whose figures agree with Magic's netlist within 0.2 % at tt, and the 100 ps step of the OTA transients (doc/postlayout.md, doc/merge_comparison.md, doc/step_study.md). The offset samples of the two netlists differ, a listed miss. Not built yet: timing of the first transistor-level modulator run.
   * - 10
     - Wake-up was neither sequenced nor measured.
     - major
     - Reset and DAC released on a CLK edge after the bias is ready; t_valid_ns from the loop residual.
     - Model part covered: t_valid and the loop residual in model/spectrum.py, and a test of an overload at the start in tests/test_studies.py. Cell part covered: the bias is ready 61 to 244 ns after PD release and starts from the zero-current state and from supply ramps of 1 us and 100 us, with a start-up fault that must fail (doc/bias.md); the common-mode reference settles in 166 to 354 ns (doc/cmref.md). The wake-up sequencer (cell wakeup, doc/clock.md) holds the integrator reset and the DAC idle while PD is high and releases both on the 17th rising CLK edge after PD release, 520.1 to 520.8 ns after it at the five corners on its merged post-layout netlist, with no output change before the count (rows wakeup_release, wakeup_count, wakeup_held and the re-arm rows of signoff/cells.toml); its wakeup_joint bench shows ota1's common mode settled 273 to 370 ns after PD with the real bias. Not built yet: t_valid_ns of the sndr bench on the block.
   * - 11
     - The slowest switch corner (ss, -40 C, 1.08 V) was not signed off.
     - major
     - slow_cold and fast_hot are locked corners; switches are sized at slow_cold.
     - Every row of signoff/primitives.toml and signoff/cells.toml runs at the five corners. sizing/ota.py and sizing/switches.py size the integrator and input switches at slow_cold. A plain transmission gate near VDD/2 would need 163 to 362 um of NMOS width for b1 there, so the input switches are bootstrapped NMOS devices (insw and its driver boot, doc/switches.md). The DAC rail switches (dacsw) are sized at their own width at slow_hot, their worst corner, and hold 100 ps of R C at every corner (doc/dacsw.md). The comparator, the clock generator and the wake-up sequencer have their rows at all five corners as well (doc/comparator.md, doc/clock.md); the clock's non-overlap is worst at fast_cold and its window at slow_hot, and the comparator's decision time misses its row at slow_cold (signoff/pending).
   * - 12
     - The interferer's third-order product lands on the IF bin.
     - major
     - Wanted tone at 3N/8 + 3 in the interferer bench, im3_at_if_dbc printed, input switches sized for 60 dB.
     - Model part covered: the third-order product table of doc/modulator2_model.md (the product equals the switch's full-scale HD3). Cell part covered: the switches_im3 bench drives both paths' input branches with the 0 dBFS complex interferer at 28 MHz and reads the product at the IF 86.7 to 102.9 dB below it over the corners on the extracted insw and boot, with a second method in tests/test_switches.py (doc/switches.md). Not built yet: the interferer bench of the block.
   * - 13
     - An I/Q swap in the input paths does not fail SNDR.
     - major
     - The swap fault is planted in the a1 = -j DAC branch.
     - Model part covered: the swap table of doc/modulator2_model.md (a1 swapped gives 6.7 dB, input cross branches 85 to 89 dB) and tests/test_studies.py. Not built yet: the two [[fault]] entries on lvs and spec:sndr stand in signoff/pending.
   * - 14
     - Deleting a ring could delete its declaration.
     - major
     - Required rings come from a ring list that the layout code does not write.
     - Covered now: tests/test_ring_check.py (ring and any mark removed together, ring list untouched; a side without contacts; a ring shifted off its content; a buried ring with a gap, one grid step narrow, missing or without nBuLay; npn_pair with its buried ring deleted fails the npn13G2 device rule; buried_ring and npn_pair with the buried ring drawn beside their content, or with an nBuLay sheet whose hole is not around the content, fail in test_buried_ring_or_nbulay_loop_beside_the_content_fails; a device, a signal wire, the ring's own metal or a VSS wire joined only by its label outside a buried ring, and an NWell short of NW.e, fail in test_bad_buried_ring_fails) and the [[fault]] guard_ring_deleted in signoff/primitives.toml.
   * - 15
     - The input full scale did not follow the DAC reference.
     - minor
     - Full scale is VDD/2 at every corner, the locked full_scale parameter.
     - Model part covered: the model reads full_scale of every corner from the locked limits (the noise budget uses 0.54 V at slow_hot). Cell part covered: the common-mode reference is a resistor ratio of the supply, within 0.35 mV of VDD/2 at every corner (doc/cmref.md). Not built yet: every modulator2 bench.
