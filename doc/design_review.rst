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
     - Driver bench over the whole code range, and a logic bench case where N moves under a fixed k. Both come with the driver corners and the logic.
   * - R3
     - The sampler trim could not reach 12 mV. A noiseless transient flips between adjacent 12.5 mV codes, so up to 12.5 mV is left, and the idle driver is not a zero input either.
     - blocks ``sampler_offset``
     - Trim with the sense mux on the ladder middle, which is an exact zero, one tap at a time in half steps, keeping the code at the flip.
     - Sampler bench with 24 mismatch samples, and a logic bench trim case. Both come with the sampler trim.
   * - R4
     - The ladder span was smaller than the pad eye. The inner differential pad eye is ±450 mV at 6 dB against ±400 mV, and 6-bit codes reach 64 of 65 taps.
     - blocks the voltage scan
     - Scan one pad at a time against the ladder middle (inner eye about ±225 mV), 7-bit tap codes, and a clipped flag.
     - Ladder bench step and span at every corner (rows ``ladder_step`` and ``ladder_span``). The scan case on the model comes with the logic.
   * - R5
     - Phase steps made runt clocks and moved the decimated bit, so the checker lost lock.
     - blocks the phase scan
     - Glitch-free phase mux that changes while gated low, one step at a time. The divide-by-8 restarts from the word clock after each step and the next two words are discarded.
     - Phase mux bench through all 16 codes (no runt) and decimator bench. The scan during traffic comes with the logic.
   * - R6
     - A 1:16 replica cannot be built from the leg's device, and a stacked one mistracks by 4 to 8%.
     - blocks ``zout_calibrated``, ``drift_zout``
     - The poly resistor carries at least 80% of each leg. The replica is stacked or lengthened with S of 8 to 16, and the error stack is budgeted at ±6.7%. Our replica has S = 16, each unit one narrow transistor and the leg's resistor lengthened to sixteen times its resistance, because a stack of sixteen made the lane too slow to simulate.
     - Replica code search against the driver bench at typical, both in the clean-clone sign-off run: the replica finds 50 pull-up and 48 pull-down units, where the driver bench needs 48.8 and 48.0 legs for 50 ohm. The array-to-replica ratio at every corner and temperature comes with the calibration bench.
   * - R7
     - Background calibration had no guard against a failure in traffic. An open precision resistor walks the pull-up to nothing in 12 µs while STATUS still says done.
     - degrades to a dead link
     - Background moves stay within 16 units of the bring-up code, and reaching that window, code 0 or 64, or 16 steps one way freezes the codes and flags STATUS.
     - Logic bench cases for calibration that cannot succeed, at bring-up and in traffic. They come with the logic.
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
     - Not built yet. The rule stands in the calibration's description, and the case is on the pending list until the calibration bench exists.
   * - C2
     - The threshold step and span followed the absolute resistance of the ladder, since a bench current flowed through res_high_po segments. With 15% low resistance a step is 10.6 mV, and a 225 mV level reads as 265 mV.
     - degrades the voltage scan
     - The string is fed from VDD to VSS through end segments of the same unit, so every tap is a fixed ratio of VDD and the middle sits at VDD/2 by symmetry. It is sized for 12.43 mV steps at 1.89 V, with 73 taps for ±405 mV at 1.71 V. The bench reference current is no longer needed by the ladder.
     - Ladder bench rows ``ladder_step`` and ``ladder_span`` at every corner, with the resistor corners.
