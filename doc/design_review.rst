Design review
=============

The plan was reviewed before design work by readers who had only the specification, the locked limits and the plan. They worked concrete cases through it and reported faults that they could show. A second reading of the plan and the specification later added cases C1 and C2, which were found on paper and then checked by simulation here where a block exists. Rows R37 and R38 are faults found while drawing the driver side and checking its extraction. Every fix below is in the design or in the plan that the design follows, and no limit was eased.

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

Third round
-----------

The trained slice was read again as a design review after the clean-clone run of commit 34ac26e. The findings below were met rows that stood on a condition the chip never meets, figures taken from constants or an earlier run, a bench that printed a pass from a failed search, and a leg that had to change before it is drawn. The covering runs are ``signoff sim`` runs of one bench at one corner, made while the fix was built, unless the row names the clean-clone run. A row that says *open* is listed in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R20
     - The ladder settles with a time constant of 150 to 390 ns behind its 2 pF holds, while the scan controller discarded 8 words (64 ns) and then counted, so trims and scan points were decided on a moving tap.
     - blocks ``sampler_offset`` as the chip runs it
     - Every trim step and scan point waits for the ladder. SCAN_SETTLE (register 13, reset 0x5a28) holds 1.28 us after a move of one code or less and 2.88 us after a larger one, counted from the tap's arrival, which is the slowest settling to a tenth of a half step at ss plus about a fifth. TIMEOUT's reset went to 0x4000 to cover the slowest trim. The model's held tap follows the selected tap with the ladder's time constant, taken from a walked transient of the ladder cell at the model bench's corner (288 ns at tt).
     - Ladder bench row ``ladder_settling_code``: 0.056, 0.020 and 0.001 half steps at ss, tt and ff after one code (limit 0.1). Logic bench cases ``scan_serpentine_and_wait`` and ``trim_before_settling``. With the wait set to 0 the trims landed 2 half steps past the settled ones on the bench's conditions.
   * - R21
     - The calibration bench printed an impedance from a search that ran to its range end, and at ss and 125 C code 63 gives about 47 ohm, inside the limits.
     - blocks the honesty of ``zout_calibrated``
     - A null or search that ends on its range, a decision whose output latch is unresolved when read, or a decision where the output latch and the StrongARM disagree fails the run, which then prints no impedance and exits with what failed. The StrongARM's own lean is not the test of resolution, because at the null's flip it was still 0.15 V at the read at ss and 125 C while the output latch had set.
     - ``tests/test_calibration.py``: searches pinned at either end, a stuck comparator, single unresolved and disagreeing decisions, through the sequence and the bench's main on a stand-in for ngspice. Calibration bench at tt, ss and ff with the 12 mismatch samples: no failed run, ``zout_calibrated`` 49.75 to 53.63 ohm and ``zout_calibrated_mismatch`` 48.78 to 53.67 ohm.
   * - R22
     - Of the jitter estimate only 0.29 ps came from the model. Duty-cycle distortion, serializer data-dependent jitter and the supply sensitivity were constants.
     - degrades ``jitter_generation``
     - One transient at the model bench's corner runs the clock buffers, both serializers and a cut of both driver sides (root and eight branch pre-drivers, eight legs, pad and a far-end load scaled to the side's time constant) on a 128-bit pattern with a 30 mV drop of the slice supply. It gives the distortion (even against odd bits), the data-dependent jitter and the delay's sensitivity to the supply. Only the clock's 2 ps rms and the 20 mVpp ripple stay assumed and are printed beside the figure. The cut matched both whole sides at ss within 0.01% on the sensitivity and 0.1 ps on the delay.
     - Model bench at tt, ss and ff in the clean-clone run of commit 3e34877: 0.17, 1.68 and 0.42 ps of distortion, 1.28, 3.68 and 1.48 ps of data-dependent jitter, 0.60, 0.79 and 0.43 ps/mV. ``jitter_generation`` 0.084, 0.099 and 0.078 UI, ``jitter_generation_deemphasis`` 0.087, 0.105 and 0.081 UI. ``tests/test_jitter_terms.py``. The sensitivity is over the plan's 0.5 ps/mV at tt and ss (listed).
   * - R23
     - The logic bench read a committed parameter file made before the last sampler change, the offsets' mismatch terms were constants from earlier cells, and the replica pair, divider and ladder errors were fixed at zero. The offset run's copy of the ladder's output switches predated the native switches and put the samplers' nominal points at +19.5 and -24.5 mV.
     - degrades every model row and the codes the lane uses
     - The offset run cuts the ladder's output side from the cell's own netlist. The offsets' mismatch terms, the replica pair mismatch and the divider error are the worst of 8 seeded mismatch samples run in the bench's own run, and the ladder error comes from the whole ladder at the span's ends. The noise stays assumed and is printed as such. The logic bench makes its own block runs at typical, ``model/params/`` is gone, and the benches refuse a parameter file with a missing, repeated or garbled term.
     - Model bench at tt, ss and ff: nominal sampler points within 0.5 mV, mismatch terms +23.0, +10.0 and +32.0 mV at tt. Logic bench: 0 failures in 42 cases on both parameter sets once the pad scans took 128 decisions a point (signoff sim; the clean-clone run of commit 3e34877 missed one check at 64). Tests of the parameter check and of the ladder cut against a changed cell.
   * - R24
     - The leg's gate drive is lopsided, so a pad rises 53 ps later than it falls at tt and 85 ps at ss.
     - degrades the scan's phase reading and the output common mode
     - The leg's NAND (p 5, n 3.5 + 3.5 um) and NOR (p 5.5 + 5.5, n 1.8 um) are sized for matched pull-up and pull-down turn-on, with a 1.5/1.22 um restore inverter between the tap select and them, whose PMOS rising path balances the select's stacked NMOS across the corners. The pad's common mode at a transition is printed. At ff the new leg's operating point first came out false in ngspice; 1 Tohm from every node to ground mends it (``doc/failures.md``). The select and restore inverter toggle in all 64 legs of a side whatever their enables, which took the slice's energy from 20.37 to 25.80 pJ/bit at tt (lane by signoff sim), inside the 30 pJ/bit of the row; gating them with the leg's enables is not tried yet.
     - Project row ``edge_balance`` (``driver_edges`` bench, side P into the far end's Thevenin load, eight tap-map states): 2.04, 4.63 and 3.95 ps at tt, ss and ff by signoff sim (limit 10, goal 5), against 53 and 85 ps for the old leg at tt and ss. Common-mode swing at a transition 139, 62 and 150 mV. The two-side version of the run gave 2.04, 4.71 and 4.09 ps.
   * - R25
     - The tap delay was measured with every leg on one tap, a state the tap map never makes, while a pass-gate tap select hangs each leg's load on the branch it selects.
     - degrades ``eye_width``
     - A static tap select, one tristate inverter a stream driven from two equal inverters, keeps each pre-driver branch's load at eight legs' gates whatever the split. The tap delay is measured at eight states that the map makes, (40, 1), (40, 8), (44, 9), (48, 13), (52, 16), (56, 17), (60, 20) and (60, 21), where d crosses a branch, each post step against the data edges, in one transient with the all-main and all-post run of the old row.
     - Project row ``tap_delay_map``: 2.09, 2.15 and 1.65 ps at tt, ss and ff (limit 3), and ``tap_delay`` 0.17, 0.19 and 0.16 ps (``driver_edges`` bench by signoff sim). ``tests/test_driver_edges.py`` and ``tests/test_driver_sweep.py``.
   * - R26
     - The sense mux bench held the pad at VDD/2 and VDD/2 +- 0.3 V, while a transition bit reaches 3VDD/4, where the native switch keeps the least overdrive.
     - minor
     - The bench takes the worst of five pad levels from 45/190 to 145/190 of VDD and the middle path. The native switch alone holds 2 GHz, so no PMOS was added.
     - Sense mux bench row ``sense_mux_bandwidth``: 3.83, 2.46 and 5.99 GHz at tt, ss and ff, always worst at 145/190 of VDD, and 2.46 to 5.99 GHz at the four crossings.
   * - R27
     - An idle native switch leaks while its pad is at VDD/4, which every transition bit reaches, and the threshold bench held idle pads at VDD/2.
     - degrades the threshold
     - The threshold bench toggles the pads at VDD/4 and 3VDD/4 during the trim and keeps the idle pad toggling in the scan, reads the held taps with the scanned pad low, and takes the worse of the errors against the held taps and against the ladder's ratio.
     - Threshold bench row ``scan_threshold``: 0.42, 0.42 and 0.30 half steps at tt, ss and ff. At ff, 125 C and 1.71 V it reads 0.81 (open).
   * - R28
     - A retrain kept the background loop's run length, direction and votes, and a loop that drifted 11 codes before the retrain froze 5 units from its new code.
     - blocks drift tracking after a retrain
     - The loop's state clears where the pull-down step converges and the bring-up codes are taken.
     - Logic bench case ``retrain_with_drift`` on both parameter sets, and a unit test in which the review's case reaches 61 unfrozen where it froze at 59 before.
   * - R29
     - The scan's first-match search over 128 latencies rippled from ``scan_bit`` through about 70 gate levels.
     - blocks ``flow_setup_slack``
     - A seven-level tree of pairs, which keeps the timing of every decision. Yosys with ``read_slang`` finds 33 gate levels from ``scan_bit`` against 130, and no latch.
     - Logic bench figures unchanged. Setup slack is the flow's row (open): an unplaced, unbuffered estimate with OpenSTA on the kit's ss 1.60 V 100 C library gives -18.7 ns, 13.5 ns of it one unbuffered fan-out of 179.
   * - R30
     - The PRBS checker stopped counting once it lost lock, so a dead link read a small error count.
     - degrades the self-test
     - The checker counts on after a loss of lock while it searches, and STATUS bit 14 holds a sticky lost-lock bit until PRBS_ERRORS is written. A register of zeros counts as a wrong prediction, since the old checker locked on a stuck-low input.
     - Logic bench cases ``pulldown_failure``, ``trim_fails_at_its_ends``, ``trim_timeout`` and ``checker_dead_link`` (953 of 1,002 words counted on a stuck line, 505 on random decisions, bit set).
   * - R31
     - ``.ci/run`` stopped with HOME unset or empty under ``set -u``.
     - minor
     - A temporary home when none is given.
     - The clean-clone run of commit 3e34877 with HOME unset, and the install and build steps and the unit tests on a clean clone with HOME empty.
   * - R32
     - The lane read its far-end eye while the channel still settled from a zero preamble, 45 ps late rising and 39 ps early falling in the first third of the compared bits.
     - degrades the eye rows
     - The lane logic sends alternating ones and zeros from reset until its first generated byte, and the lane and the model compare the 128 bits after the first 40 of the sequence. Each far-end edge is timed against the same edge of a settled reference (the same bits from an ideal 50 ohm driver through the channel after two PRBS7 periods), since on a settled PRBS7 window the thirds' mean crossings differ by 7 to 39 ps from the pattern alone.
     - Lane row ``far_end_settled`` on the leg with the static tap select: 2.84, 1.87 and 4.90 ps at tt, ss and ff (lane by signoff sim at each corner), where the old leg read 2.9, 1.3 and 5.05 ps in the clean-clone run of commit 3e34877. The old window on the tt waveforms gave 8.7 ps. Eye 325.98, 334.75 and 343.82 mVppd and 0.741, 0.793 and 0.748 UI.
   * - R33
     - The new checks would break the CPU budget if every one ran in full at every corner.
     - blocks every landing on a 2-core machine
     - Settling checked once a corner on the worst moves, the tap delay at eight map states, the mismatch terms from 8 samples in the model bench, and the replica and calibration comparator out of the lane's transient (their energy from an operating point and a comparator transient in the lane bench's own run). The driver bench's de-emphasis sweep holds the 63 states that bind in 84 slots in place of 352 (``make deemphasis-map`` shows on the whole map at tt that they bind), and the edge run is its own bench with side P alone into the far end's Thevenin load.
     - Run time of each bench in the README. The static tap select made every run that holds a leg dearer: the lane's ngspice run took 2,002 CPU s at tt in the clean-clone run of commit e6474a8 against 1,222 for the old leg, so CI stays over the plan's 200 CPU minutes (listed as ``ci_time`` with the run's figures). The driver benches took 601 and 1,152 s of run time over the three corners there, against 1,302 s for the old leg's single driver bench.
   * - R34
     - The settling wait covered one code but the scan jumped the span, and a column that returned from +400 to -400 mV still had 38 mV left.
     - degrades the scan and the checker
     - The tap walks one code a word and never jumps, so even the scan's turn and stop move through the ladder one code at a time. The walk goes up a column and back down through zero, and the long wait covers the turn, the scan's start and stop, the trim's start and the change of sampler.
     - Ladder bench row ``ladder_settling_jump``: 0.031, 0.002 and 0.003 half steps at ss, tt and ff for the turn from 156 to 76 and the stop from 0 to 78 (limit 0.1). The same moves as direct jumps missed at tt (0.197).
   * - R35
     - The checker's lock detector ran through a scan, so with R30's sticky bit every scan in traffic would read as a dead link.
     - blocks the scan-in-traffic case
     - While the scan holds the sampler, the checker's lock, search and count hold and its reference steps on. Only a live checker sets the lost bit, and a scan that ends on a different centre restarts the checker without setting it.
     - Logic bench case ``scan_in_traffic``: 0 errors, 0 unlocked words and no lost bit on both parameter sets.
   * - R36
     - A T-switch parked at VDD/2 still leaks from the park, and the locked ff corner is cold, so the hot leak is seen at no locked corner.
     - degrades the threshold
     - A standard-threshold NMOS in series on each idle path, with the ladder's ref path matched, stops the leak (0.37 half steps at ff and 125 C) but gave 1.42 GHz on the middle path at ss and -40 C and 84 fF on the selected pad, so it was not taken (open).
     - Crossed-corner threshold run at ff, 125 C and 1.71 V: 0.81 half steps against the ladder's ratio and 0.36 against the held taps.
   * - R37
     - The drawn leg put 5.7 and 3.1 fF of wire on the nodes between its output transistors and their resistors, where the schematic had none, and the pad 313 fF beside its 200 fF. On the first extraction the tap delay missed 1 UI by 4.8 ps at ss and the edge balance read 10.1 ps there. Removing the output nodes' capacitors alone from that extraction gave 2.8 ps, and halving the pad's wiring and removing its coupling to those nodes gave 3.7 ps (copies of the bench by hand).
     - blocks ``tap_delay_map`` and ``edge_balance`` after extraction
     - The leg's pull-up is one three-finger device and both drains stay on local interconnect with one contact and a short run to their resistors, with no supply or pad metal over them: 2.65 and 2.10 fF.
     - Rows ``tap_delay_map`` and ``edge_balance`` on the extracted side at every corner (driver_edges bench). At ss by signoff sim: 2.94 and 8.00 ps with the redrawn leg, 4.81 and 10.13 ps with the first.
   * - R38
     - Each root pre-driver took VDD and VSS from two metal4 stubs at the middle of the cell, one over the other, which joined the supply rails.
     - blocks the drawn side
     - A root takes a supply from a column bus that crosses it, else from its own stub, VDD at its left and VSS at its right. The script saves no ``.mag`` cell, so a later run never draws over an earlier one.
     - LVS of the drawn side in ``signoff/driver_side.toml``, and its planted faults ``leg_pad_stack`` (a leg's pull-down resistor left open at the pad) and ``leg_pull_down_resistor`` (the schematic's resistor of the wrong width), both caught by LVS.
   * - R39
     - At ff the logic finds codes 42 and 38. One unit away, at 42 and 39, the cap on the smaller code gave 5.91 dB.
     - blocks de-emphasis
     - Cap from the mean of both codes.
     - Row ``deemphasis_trained``, model bench.
