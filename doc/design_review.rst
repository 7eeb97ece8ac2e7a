Design review
=============

The plan was reviewed before design work by readers who had only the specification, the locked limits and the plan. They worked concrete cases through it and reported faults that they could show. A second reading of the plan and the specification later added cases C1 and C2, which were found on paper and then checked by simulation here where a block exists. Every fix below is in the design or in the plan that the design follows, and no limit was eased.

Severity says what the fault would have done if left in: *blocks* means a row of the specification could not be met, *degrades* means the slice works but with less margin or a failure that nobody sees, *minor* means a budget error.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The far-end eye budget had no margin at the slow corner. At 1.71 V the worst-case estimate is 266 mV less 130 mV of circuit losses, which is 136 mV against 150 mVppd, and extraction had no share.
     - blocks eye rows
     - Budget redone at 1.71 V. The circuits get 65 mV and 13 ps, extraction included, duty cycle is held to 50 ± 0.5%, and de-emphasis is chosen at the slow corner.
     - The numpy budget (``scripts/budget.py``) on our own channel. Lane rows ``eye_height`` and ``eye_width`` at every corner.
   * - R2
     - De-emphasis held as a leg count drifts when calibration moves N. Twelve post legs give 6.02 dB at N = 48 but 4.86 dB at N = 56, and at N = 40 a step of 13 legs is 1.16 dB.
     - blocks de-emphasis and eye rows
     - DEEMPHASIS holds a fraction k/64, the tap map recomputes d = round(kN/64) at every code step on the word boundary, and d is capped so that N − 2d ≥ 18.
     - Driver bench over every (N, d) that the tap map allows for N from 40 to 60, rows ``deemphasis_range`` and ``deemphasis_step`` at every corner. Logic bench case ``code_moves_fixed_fraction``, and the model's assertion that N − 2d ≥ 18 in every drift run.
   * - R3
     - The sampler trim could not reach 12 mV. A noiseless transient flips between adjacent 12.5 mV codes, so up to 12.5 mV is left, and the idle driver is not a zero input either.
     - blocks ``sampler_offset``
     - Trim with the sense mux on the ladder middle, which is an exact zero, one tap at a time in half steps, keeping the code at the flip.
     - Sampler bench with 24 mismatch samples (row ``sampler_offset``, listed until it runs in CI), and logic bench case ``sampler_trim``.
   * - R4
     - The ladder span was smaller than the pad eye. The inner differential pad eye is ±450 mV at 6 dB against ±400 mV, and 6-bit codes reach 64 of 65 taps.
     - blocks the voltage scan
     - Scan one pad at a time against the ladder middle (inner eye about ±225 mV), 7-bit tap codes, and a clipped flag.
     - Ladder bench step and span at every corner (rows ``ladder_step`` and ``ladder_span``). Logic bench cases ``scan_pad_p`` and ``scan_clipped``.
   * - R5
     - Phase steps made runt clocks and moved the decimated bit, so the checker lost lock.
     - blocks the phase scan
     - Glitch-free phase mux that changes while gated low, one step at a time. The divide-by-8 restarts from the word clock after each step and the next two words are discarded.
     - Phase mux bench through all 16 codes with the gate protocol (select 3 ns after the gate falls, gate 1 ns after the select), counting every missed or extra edge after each restart as a runt: rows ``phase_runts`` and ``phase_codes`` at every corner, and a copy of the bench with the lane's earlier timing (select 1 ns after the gate) in ``tests/cases`` reads 57 restart faults at tt. Decimator bench. Logic bench case ``scan_in_traffic``, with the checker at zero errors.
   * - R6
     - A 1:16 replica cannot be built from the leg's device, and a stacked one mistracks by 4 to 8%.
     - blocks ``zout_calibrated``, ``drift_zout``
     - The poly resistor carries at least 80% of each leg. The replica is stacked or lengthened with S of 8 to 16, and the error stack is budgeted at ±6.7%. Our replica has S = 16, each unit one narrow transistor and the leg's resistor lengthened to sixteen times its resistance, because a stack of sixteen made the lane too slow to simulate.
     - Calibration bench at every corner at -40 and 125 C: the array-to-replica ratio is 16.12 to 16.43 for the pull-up and 15.56 to 16.18 for the pull-down, and rows ``zout_calibrated`` and ``zout_calibrated_mismatch`` hold. Model bench rows ``drift_zout``.
   * - R7
     - Background calibration had no guard against a failure in traffic. An open precision resistor walks the pull-up to nothing in 12 µs while STATUS still says done.
     - degrades to a dead link
     - Background moves stay within 16 units of the bring-up code, and reaching that window, code 0 or 64, or 16 steps one way freezes the codes and flags STATUS.
     - Logic bench cases ``open_resistor_at_bringup``, ``resistor_lost_in_traffic`` and ``register_override``.
   * - R8
     - Replica energy doubles if both branches conduct.
     - minor
     - Only the branch being compared conducts.
     - Lane row ``energy``.
   * - R9
     - CI time is tight with four planted faults and the drawn block.
     - degrades
     - Faults aim at short benches, never the lane, with one thread a run over 8 cores.
     - CI run time recorded in each landing's notes.
   * - C1
     - The calibration comparator's offset is untrimmed and no row includes it. A 20 mV offset at 1.71 V moves the pull-up by 4.7%, and with a full unit of dither (2.5% at N = 40) the stack reaches 11.5%, outside 45 to 55 ohm. The ``zout_calibrated`` row has no mismatch samples, so it would pass anyway.
     - blocks ``zout_calibrated``
     - The calibration comparator is nulled at bring-up with both inputs on VDD/2, as the sampler is trimmed, and the calibration bench also runs with fixed-seed mismatch, holding its worst impedance to 45 to 55 ohm.
     - Calibration bench rows ``zout_calibrated`` and ``zout_calibrated_mismatch``, and logic bench case ``comparator_null``. The null left up to 5.3 mV at ss and -40 C at first, a time-step error, and leaves 1.6 to 2.2 mV at trtol 3 (see R16).
   * - C2
     - The threshold step and span followed the absolute resistance of the ladder, since a bench current flowed through res_high_po segments. With 15% low resistance a step is 10.6 mV, and a 225 mV level reads as 265 mV.
     - degrades the voltage scan
     - The string is fed from VDD to VSS through end segments of the same unit, so every tap is a fixed ratio of VDD and the middle sits at VDD/2 by symmetry. It is sized for 12.43 mV steps at 1.89 V, with 73 taps for ±405 mV at 1.71 V. The bench reference current is no longer needed by the ladder.
     - Ladder bench rows ``ladder_step`` and ``ladder_span`` at every corner, with the resistor corners.

Second round
------------

The first transistor lane was then read as a design review, with its far-end bits, eye and energy measured again by code written apart from ours and the de-emphasis budget recomputed from the channel's AC response. Its findings changed the plan as below. The runs named here are ``signoff sim`` runs of one bench at one corner, made while the blocks were built, unless the row names the clean-clone sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R10
     - The scan sampler answered 1 throughout the lane, 32 of 69 decisions wrong at tt. The lane starts from zero and the ladder's hold capacitors settle in hundreds of nanoseconds through the string, so the ladder sat at 0.1 to 0.3 V during the 98 ns run.
     - blocks ``scan_sampler_errors``
     - The lane starts every node of the ladder's string at its own level, solved from the ladder's netlist as a fraction of VDD, and the hold nodes, references and middle at VDD/2, as they are long before bring-up reaches the scan.
     - Lane row ``scan_sampler_errors`` at every corner. On the first lane's blocks, by hand at tt: 0 of 69 wrong, ladder middle at 0.934 V during the scan. With the new sampler level the ladder starts settled at every corner (0.86 to 0.98 V during the scan), and the lane runs the scan at the phase code whose sampling instant on the sampler's own clock falls nearest a pad bit's middle and compares each decision with that bit: 0 of 63 wrong at tt, ss and ff (clean-clone run of commit 3893e20), and 0 of 62, 63 and 63 with the phase change of R5 (clean-clone run of commit 49d9d4a).
   * - R11
     - The scan threshold was compressed away from code 0. With the reference split about the middle, the two pairs balanced at common modes half a threshold apart, and the flip came at 0.81 of the ladder threshold at 100 mV and 0.70 at 200 mV.
     - degrades the voltage scan
     - One-sided reference. The signal pair sees the pad against the ladder middle and the reference pair one tap against the same middle, in both samplers.
     - StrongARM bench: thresholds within 1.1 mV of 100 and 200 mV (either sign) at every corner. Project row ``scan_threshold`` in its own threshold bench: 0.19, 0.19 and 0.38 half steps at tt, ss and ff (clean-clone run of commit 3893e20), and 0.44, 0.44 and 0.31 with the native-switch sense mux (clean-clone run of commit 49d9d4a). With mismatch the span ends are still off, by up to 0.81 half steps with the native-switch sense mux (threshold deck by hand at tt, seeds 1 and 2; listed).
   * - R12
     - The circuits took 0.16 UI of the far-end eye width at ss against 0.026 UI. The post tap was 18 to 26 ps late through a per-leg inverter, P and N were skewed 10 to 12 ps, and the serializer's crossings spread 30 ps at ss.
     - blocks ``eye_width`` after extraction
     - The post inversion comes from the post serializer's complement, with the leg's two tap gates driven by matched in-leg select inverters. The 4:2 stage's clock pair comes from a one-stage splitter, so its outputs settle well before the last stage shows them.
     - Driver bench row ``tap_delay``: 0.16, 0.26 and 0.17 ps at tt, ss and ff. Serializer bench row ``serializer_jitter``: 1.77, 6.61 and 3.38 ps (clean-clone run of commit 49d9d4a), over the budget's 5 ps at ss (listed). The lane's eye width at ss against the 0.70 UI goal is in the README.
   * - R13
     - The lane cost 72 to 79 CPU minutes a corner for 128 bits, and the block benches 165 CPU minutes more, so CI would not fit a 2-core machine.
     - blocks every landing
     - The lane is a plain deck with idle phases held and a 10 ps step cap, the largest that keeps the channel's 20 ps sections (a 40 ps cap moved the eye by 21 mV and 0.04 UI). The phase mux and decimator benches let the solver choose its step and time edges with ``meas`` instead of loops over time points.
     - Lane CPU time at tt and CI time in the README. Decimator bench 20.3 to 2.3 and then 0.7 CPU minutes at tt, phase mux 24 to 5.5 to 6.9 and then 1.4 to 1.6 a corner, serializer 3.3 to 4.1 down to 1.6 to 2.3, StrongARM 3.3 to 4.4 down to 1.3 to 1.5, channel 2.4 to 1.5, driver 17 to 24 down to 9 to 12 a corner, calibration set 55 to 24 and then 19 (each bench by hand at each corner, on a loaded machine). The lane's bench clocks are squared sine sources with no breakpoints, and its ngspice run went from 3,329 to 1,900 CPU s at tt. The lane's 30-minute target, the driver bench's few minutes and CI's 200 CPU minutes are not met (listed, with the attempts).
   * - R14
     - The pull-down needed 39.9 legs for 50 ohm at ff, under the window of 40 to 60.
     - minor
     - The leg's poly resistor went from 8.0 to 8.15 um (unit up about 1.4%), and the replica's units from 146.1 to 148.5 um, so the replica still tracks.
     - Legs bench rows ``legs_50_up`` and ``legs_50_down`` at -40 and 125 C at every corner: 40.50 to 59.20 legs.
   * - R15
     - With the post inversion taken from the serializer's complement, each side's tap delay is 1 UI plus or minus the q to q_b skew, 5 to 12 ps then.
     - blocks ``eye_width`` if left
     - Two matched last-stage muxes, one fed the true and one the inverted 500 MHz data, with a weak cross-coupled pair between q and q_b.
     - Serializer bench row ``serializer_skew``: 0.19, 2.03 and 1.72 ps at tt, ss and ff, and 1.86 to 2.06 ps at the four crossed corners (serializer bench with signoff sim at each corner and the crossed-corner script), after the cross pair's PMOS went from 2.8 to 2.2 um for 4.53 ps at ff, 125 C and 1.71 V.
   * - R16
     - The pull-down calibration carries the pull-up's dither, so 0.8% of mismatch between the two pull-up replicas reaches 55.05 ohm, and a 6.25 mV comparator null alone costs 1.3%.
     - degrades ``zout_calibrated``
     - The comparator's reference pair takes a tap of a small ratio string about VDD/2 through a 6-bit trim of about VDD/1000 a step (1.62 to 1.89 mV), and ``cal_null`` puts both signal inputs on VDD/2 at bring-up.
     - Calibration bench rows ``zout_calibrated`` (49.7 to 53.6 ohm at every corner at -40 and 125 C) and ``zout_calibrated_mismatch`` (49.1 to 52.5 ohm over 12 samples at both temperatures), with the search the logic makes. The null leaves 1.6 to 2.2 mV at every corner and both temperatures. No pull-down came within 1% of a limit, so it is still balanced against the pull-up replica.
   * - R17
     - An NMOS-input sampler is blind below the middle. At ss the lower inner pad level leaves the compared devices a seventh of the middle devices' transconductance.
     - degrades the voltage scan
     - A PMOS-input sampler (lvt inputs) takes the thresholds below the middle, each sampler trimmed at its own zero, and only the selected one is clocked.
     - StrongARM bench row ``comparator_errors_1g_pmos``: 0 of 24 wrong at every corner, with a low-threshold latch pair on the outputs (8 of 24 at ss before) and low-threshold regeneration PMOS, which also give 0 of 24 at ss, -40 C and 1.71 V (6 of 24 before, crossed-corner script). Sampler bench row ``sampler_offset``: 6.29 mV at most after the trim over 24 samples, both samplers.
   * - R18
     - The tap range did not cover the span plus the trim. 65 taps reached only +-181 mV, and a +34 mV trim made a 381 mV level read as clipped.
     - degrades the voltage scan
     - One 8-bit tap mux over 157 taps in half steps, saturating at tap 156. The logic raises the clipped flag on the tap index and never wraps it.
     - Ladder bench rows ``ladder_step`` and ``ladder_span`` at every corner (405 mV at ss, 439 mV with the trim range). Logic bench case ``scan_clipped``.
   * - R19
     - A scan of ``pad_n`` inverts every bit for the checker, so every PRBS check and the latency search fail.
     - degrades, blocks the ``pad_n`` scan
     - The logic inverts ``pad_n`` decisions on entry and freezes the checker unless the sampler is on ``pad_p`` at the eye centre.
     - Logic bench case ``scan_pad_n``.
