Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan,
and who reported faults only with a failing case. A second reading of the plan and the
specification added two cases (S1 and S2). The first whole-converter cut was reviewed in turn (F1
to F8), and its mismatch runs added F9. The design with the corners closed and the core drawn was
reviewed again (G1 to G5; G6 came later from the stability bench), and the Newton iteration that
replaced the fixed-point map was given, before it was built, to a reviewer who saw only the
specification, the plan and the proposed iteration (I1 to I8). The table keeps each fault, how
severe it was, what the design does about it and which test or run covers it. A run that is not
built yet is marked pending, and the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With alpha taken as 4 * Dres_0, a loop offset of 125 uV moves beta by -0.2% (1 mV gives
       -1.6%), and a slip in the alpha update only shows in beta, so both alpha rows pass with a
       broken update.
     - A fault escapes its row
     - A third pass at -Vcal gives alpha = 2 * (Dres_0 - Dres_n), which takes the offset out of
       beta. The logic bench checks beta and the codes of known DC levels.
     - the converter bench's DC transfer, every corner in CI (0.357 to 0.396 LSB); logic bench (codes
       of eight levels in every sequence) and the planted alpha_update fault
   * - R2
     - Timing the wake from PD release to VALID reads 5.67 us even with a dead OTA, because the
       count of 17 cycles is fixed.
     - Row passes while the product fails
     - The wake figure runs to the first VALID whose code is within 1 LSB of the steady-state
       code of the same input, after calibration and 10 us of power-down.
     - the converter bench's wake, every corner in CI (5.634 us)
   * - R3
     - A phase-margin budget of 60 degrees in hold equals the limit, and corners move the margin
       by 2 to 3 degrees.
     - Likely row failure at one corner
     - The OTA is sized for 65 degrees in hold at the worst corner.
     - stability, met at every corner (66.1 degrees in hold at ss_cold, 2026-12-22)
   * - R4
     - Sampled kT/C noise alone is 210 uV at 125 C; with Cc of 0.5 pF the OTA adds 221 uV, which
       leaves 57.6 dB before calibration noise.
     - Stretch row lost, thin margin on SNDR
     - Cc is 1.3 pF or more, so the OTA term is about 136 uV. The model injects each sampled term
       and the OTA term from .noise, which is 204 uV at ss_hot (flicker and shot noise included).
     - sndr met (57.72 dB at ss_hot); sndr_stretch missed (pending)
   * - R5
     - A single calibration round at 125 C leaves alpha 0.14% and beta 0.3% rms, so a noisy model
       differs from the noiseless transistors by 2 LSB in a third of the seeds.
     - Blocks model agreement
     - CAL_AVG averages 2^n rounds by summing decisions. The agreement compares the noiseless
       model with one round against the transistors.
     - model_agreement, every corner in CI (1 LSB at tt in the converter bench of 2026-12-22)
   * - R6
     - With PD high at reset release every pass gives the same decisions, alpha = 0 and r = 1/0.
       CAL right after a wake samples before the bias settles. PD in a recalibration overwrites
       the kept set.
     - Blocks wake and alpha rows in those sequences
     - Calibration runs only with PD low after the warm-up, works in working registers, and
       commits after a convergence and range check. PD aborts it.
     - Logic unit tests (``make test-logic``); logic bench (``make logic-bench``)
   * - R7
     - A PD precharge of the CMFB capacitors had no supply to charge to, and floating charge leaks
       10 mV/us at ff_hot. Thresholds were not resampled after power-down or the gated iteration.
     - Blocks wake at ff_hot
     - No precharge. Three warm-up cycles hold the OTA in reset with both CMFB switch sets closed
       and resample the thresholds, which are resampled in every sample cycle too.
     - the converter bench at ff_hot (wake 5.634 us, every corner in CI)
   * - R8
     - Eleven +1 decisions give 1023.75, which rounds to 1024 and wraps to 0; a 3 mV loop offset
       gives codes up to 1030.
     - Wrong codes at full scale
     - CODE saturates at 0 and 1023. The DC levels stay within +-0.95 of full scale.
     - Logic unit tests at +-1.2 FS; logic bench at +-1.0 and +-1.2 FS
   * - R9
     - A fixed iteration count had no convergence or range check; alpha of 1.8 or comparator
       offsets above 110 mV diverge or overflow the words.
     - Silent wrong coefficients
     - Iterate to a change below a convergence step with a bounded number of rounds, commit only
       in range, otherwise keep the old set and raise CAL_ERR. The Newton iteration of G3 and G4
       stops at a step of r below 2^-17, after 8 rounds at most.
     - Logic unit tests (out-of-range cases); logic bench sweep and refused sets
   * - R10
     - A zero pass sampled at a common mode 62.5 mV below the Vcal passes needs 47 dB of
       common-mode rejection to hold alpha within 0.2%. VCMI at 0.40 V left 0.124 V for the tail
       at ss_cold.
     - Margin on alpha in mismatch
     - The third pass is -Vcal with the same common mode. VCMI is set near 0.28 * AVDD.
     - alpha_error, every corner in CI (at most 0.0206%); alpha_error_mismatch, ten samples in CI
       (at most 0.0292%), both from the signoff sim runs of 2026-12-21
   * - R11
     - The cost estimate left out the kit-cell drivers, the calibration inside the wake bench and
       the fault reruns: about 280 CPU minutes, over CI's limit on two cores.
     - CI limit at risk
     - Budget of 200 CPU minutes, 400 points in an active cycle and 30 in a gated one, devices
       counted on the first whole deck.
     - CPU table in the README; the fifteen whole-converter runs took 158 CPU minutes in the
       signoff sim runs of 2026-12-21 (575 before the 5 ns step and the Newton iteration), and CI
       runs all fifteen in full
   * - R12
     - A DC-gain budget of 66 dB minimum with less than 0.03% variation over the swing
       contradicts itself.
     - Cosmetic
     - The budget keeps 66 dB at +-0.25 V per side, and the model takes gain against swing.
     - the converter bench's DC transfer; model_agreement, every corner in CI
   * - S1
     - With a committed set, CAL followed by PD aborts the recalibration, and the restart after
       each wake takes about 257 us at 16 rounds. A host whose bursts are shorter never sees a
       code.
     - Product never converts in that use
     - Where a committed set exists, PD cancels the calibration and the converter converts with
       the kept set after the wake. Only with no committed set does the calibration restart by
       itself.
     - Logic unit tests (PD in a recalibration); logic bench (PD in each pass and in the
       iteration, with and without a committed set)
   * - S2
     - The edge that ends cycle 1 makes p2e fall and also clocks the mode change from sample to
       hold. If the mode changes first, Ch's bottom plate leaves VIN while its top plate is still
       on VCMI, and the sample is corrupted; a fixed-delay RTL in the benches can hide it.
     - Silicon fails while every row passes
     - The logic launches its mode bits and RUN on the falling CLK edge, and the phase generator
       retimes them in latches that open only after p2 has fallen. Only p2e and p2 end sampling.
     - phase_gen rows phase_early_first and phase_retime, every corner (see F4)
   * - F1
     - OTA DC gain 57.9 dB at ss_hot and 54.1 dB at ff_hot against the 66 dB budget.
       Calibration removes the linear gain error, not its change over the swing.
     - Margin on INL at the hot corners
     - No OTA change yet. The gain at 0, +-0.25 and +-0.5 V per side is recorded at every corner
       (ota_gain, doc/block_checks.rst), for the model to take.
     - ota_gain outside CI; converter inl_max_lsb in CI (0.357 LSB at ss_hot, 0.396 LSB at ff_hot)
   * - F2
     - The wake figure is 17 cycles or a whole conversion later, so a first code that misses by
       more than 1 LSB fails the row. ss_cold was untested.
     - Likely row failure at ss_cold
     - The VCMO buffer was rebuilt and the VCMI divider halved, so bias currents, VCMI, VCMO and
       the OTA output common mode settle within 1.2 us of PD release and the three warm-up
       cycles (doc/failures/vcmo_buffer_warmup.rst).
     - warmup rows warmup_current, warmup_vcmi, warmup_vcmo and warmup_common_mode, every corner;
       converter wake_us in CI, every corner (5.634 us, ss_cold included)
   * - F3
     - The bootstrapped switch puts 1.47 V across a device at ff_hot for about 120 ps.
     - Reliability
     - The SG13G2 Process Specification (section 2.1) allows 1.65 V at 125 C. The largest VGS and
       VDS of every device are held to it.
     - bootstrap_gate_stress and bootstrap_drain_stress, every corner (1.47 V at ff_hot)
   * - F4
     - No run checked by itself that the retimed mode bits change only after p2 has fallen.
     - A timing fault escapes
     - A phase generator bench on the whole analog core measures the early phases, the
       non-overlap at the switch controls and the retiming delays.
     - phase_early_first, phase_nonoverlap and phase_retime, every corner
   * - F5
     - The single-NMOS calibration switches barely conduct at VCALP at ss_cold, so passes 0, 1
       and n sampled different inputs and nothing committed.
     - Blocks the alpha rows at ss_cold and in mismatch
     - Transmission gates with complement controls (doc/failures/calibration_switch_sscold.rst),
       4u/4u and later 16u/16u for the sampling gain at ss_cold (G2).
     - calswitch_error, every corner (1.6 uV at ss_hot); converter alpha_error in CI, every corner;
       alpha_error_mismatch (see R10)
   * - F6
     - The D = 0 short and the Cs sample gates were 2u/4u (13 and 29 ns at ss_cold), and the
       settling bench drove Cs through larger gates.
     - Margin on settling
     - Both are 16u/16u. The settling bench carries the MDAC's own switches and D = 0 short,
       loaded by both comparators (doc/failures/mdac_midrail_switches.rst).
     - settling, every corner (57.2 ns at ss_cold, OTA and capacitor pair extracted)
   * - F7
     - The DAC switches opened with p2a, which also latched the comparators, so each p2 started
       on the previous decision.
     - Margin on settling
     - The comparators latch about 0.4 ns after p1 falls, and p2 rises after an RC delay, so the
       DAC closes on the new decision.
     - decision_window and decision_before_dac, every corner (1.73 ns and 1.32 ns at ff_hot)
   * - F8
     - The VCMO buffer is a feedback amplifier with no row.
     - A loop can oscillate unseen at a corner
     - The limits hold stability_buffer. The buffer was rebuilt when its warm-up loop failed at
       ff_hot.
     - stability_buffer, every corner (74.9 degrees at tt, the least)
   * - F9
     - In the sample cycle the OTA is open loop, its outputs held at VCMO, which is also the
       CMFB's reference, while the CMFB switched on p1 and p2 as in a conversion. In mismatch
       samples the output common mode ran away, to 0.11 V with VCMO, by an amount that depended
       on the cycles before, so passes 0 and 1 held inputs up to 12.6 mV apart.
     - alpha_error_mismatch missed in seven of nine samples (up to 4.93%)
     - Both CMFB switch sets are closed in every reset cycle, as in the warm-up
       (doc/failures/calibration_input_mismatch.rst).
     - alpha_error_mismatch, ten samples in CI (0.0010 to 0.0292%, signoff sim runs of 2026-12-21)
   * - G1
     - The calibrated slope is 1024 * g_in / g_cal codes/V, where g_in and g_cal are the gains of
       the VIN and VCAL paths to the first hold, since Cs/Cf, the OTA gain, the DAC reference and
       the loop offset cancel in alpha and beta but the sampling gains do not. The CI run of bc2d0cd measured 1032.05
       codes/V at tt and ss_hot, 1042.91 at ss_cold and 1025.57 at ff_hot, so a model with ideal
       sampling misses the transistors by up to 9 LSB.
     - model_agreement fails at three corners
     - The cause is removed (G2), and the sampling_gain bench prints g_in, g_cal and both offsets at
       every corner for the model.
     - sampling_gain and sampling_gain_mismatch, every corner; the calibrated slope within 0.07%
       of 1024 codes/V at every corner (see G2); model_agreement, every corner in CI
   * - G2
     - Ch's top-plate control was (retimed SAMPLE and p1e) or p2e. At the end of each sample cycle
       p1e of the next cycle rose while the retimed SAMPLE was still high, so the top plate closed
       onto VCMI again and opened only with the bottom-plate switch. The sample took that switch's
       signal-dependent charge at an instant set by the retiming latch, and no phase_gen row looked
       at the control.
     - Bottom-plate sampling lost while every row passed
     - The top-plate control takes the logic's own SAMPLE, which has fallen half a cycle before
       (doc/failures/sampling_race.rst). The same check found no such race on the capacitor pair's
       top plates or the comparators' threshold networks.
     - phase_sample_edge, every corner (0.447 ns at ff_hot to 0.990 ns at ss_cold, against 0.011 ns
       with the old control); sampling_gain_mismatch, every corner (at most 0.0243%, at ss_cold,
       once the calibration gates were widened, doc/failures/sampling_gain_sscold.rst); the
       converter's calibrated slope, 1023.47 codes/V at tt, ss_hot and ss_cold and 1024.69 at
       ff_hot (signoff sim runs of 2026-12-21)
   * - G3
     - The committed sets sit at alpha / (2 beta) = 0.977 to 0.989, where the fixed-point map needed
       8 to 10 of its 12 rounds. Its 2^-18 test lay inside the rounding of 22 fraction bits, so the
       iteration locked into a cycle of two sets and ended in CAL_ERR in a few percent of loops.
     - Calibration fails in a few percent of parts
     - Newton's method on Pb(r) = 1 with the exact slope (G4), a 2^-17 test on the step of r, and a
       multiplier that rounds (doc/failures/iteration_limit_cycle.rst).
     - donacyc_iteration_tb over alpha / (2 beta) 0.95 to 1.05, CAL_AVG 0 and 4, comparator offsets
       up to 100 mV and loop offsets up to 2 mV: 1,945 commits, no miss, 2.8 to 2.9 rounds on
       average, committed alpha within 3.1e-5 of the root (``make test-logic``, 2026-12-21)
   * - G4
     - A Newton step with the slope 2 - D leaves the commit range, because D = r * Pb'(r) runs from
       0.31 to 2.16 over the plan's ranges.
     - The product fails if built that way
     - The slope is D itself, computed in the same round from the prefix sums of B.
     - the same sweep and its directed cases
   * - G5
     - SNDR on the model at ss_hot with 250 uV of noise and the coefficient spread of 16 rounds is
       about 58.1 to 58.3 dB, so the stretch row needs the OTA noise from .noise at about 160 uV or
       less.
     - Margin on the stretch row
     - None. The model takes the OTA term from .noise, 204 uV at ss_hot (doc/model.rst).
     - sndr met (57.72 dB, model bench at ss_hot, 2026-12-22); sndr_stretch missed (pending)
   * - G6
     - The current ratio's sign was flipped and the loads were stand-ins; with the real loads, hold
       had 48.1 degrees at ss_cold.
     - Row failure hidden
     - Ratio corrected and tested; RZ 2.4 kohm, Ch output PMOS 20u.
     - stability row; test_loop_probe
   * - I1
     - Near alpha 2.1 with comparator offsets of -100 and +100 mV, D at r = 1/2 is 0.089, between
       two roots, and an abort below D = 0.2 ends in CAL_ERR although the root 2.096 is in range.
     - Calibration fails in such parts
     - The slope is held at 1/8 or more and a step of r at 2^-5, with no abort on D.
     - directed case in donacyc_iteration_tb (commits alpha 2.096059)
   * - I2
     - A beta window applied in every round, on A taken at r = 1/2, refuses loops that commit when
       it is applied at the converged r (alpha 1.900 and 2.100 at beta 1.000 with offsets of 100 mV).
     - Calibration fails in 2.5% of loops
     - The rounds check only what keeps the words from overflowing. The alpha and beta window is
       applied once, at the commit.
     - directed cases in donacyc_iteration_tb (both commit)
   * - I3
     - The window of alpha 1.9 to 2.1 and beta 0.9 to 1.1 has no margin over the loops the
       iteration must serve: alpha 2.095 at alpha / (2 beta) = 0.95 needs beta 1.1026.
     - Such loops end in CAL_ERR
     - None. The window is the plan's, and the iteration in real numbers refuses the same loops.
     - the sweep counts them as refused by both (10 of 1,960 loops)
   * - I4
     - The prefix sum and 13 B are near 12 and 13 in every loop, beyond a word that holds -2 to 2.
     - Every calibration fails if the words saturate
     - Both words are 30 bits wide, with 7 integer bits.
     - every commit of the logic tests
   * - I5
     - D reaches 2.195 with one decision flipped by noise, beyond a word that holds D below 2.
     - CAL_ERR in noisy parts
     - D is held below 4.
     - the CAL_AVG 4 sweep with 150 uV of residue noise
   * - I6
     - With CAL_AVG 1 to 4 a coefficient that is not 0, +-1 or +-2 costs a multiplier cycle, so a
       round takes up to 36 cycles.
     - Longer calibration with averaging
     - None. The sweep measures it: 84 to 89 gated cycles on average with CAL_AVG 4.
     - the CAL_AVG 4 sweep
   * - I7
     - The planted logic fault "alpha update loses its factor of 2" has no counterpart in the new
       engine, whose registers are r and w_1.
     - A planted fault no longer fits
     - The fault is planted on w_1: its Newton step loses the factor of 2 and heads for 1/A,
       twice the right weight, which the weight register cannot hold.
     - [[fault]] alpha_update, caught by the logic bench (499 failed checks)
   * - I8
     - The number of rounds was not given, and a slope carried from the round before can be 10%
       off, because D moves by up to a third between rounds.
     - Calibration could stop early
     - Eight rounds at most, and 1/D is seeded afresh every round from a table within 11% and
       refined once.
     - the sweep: at most 4 rounds, and 6 in the directed case of I1
