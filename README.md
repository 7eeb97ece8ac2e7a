# Corsift

Corsift is a 2 Gb/s NRZ transmitter slice for SKY130 at 1.8 V, designed at transistor level on the open kit. It takes a 16-bit word at 125 MHz, serialises it with half-rate CMOS muxes and drives a host board trace through a segmented source-series-terminated (SST) driver with one post-cursor tap. Its pull-up and pull-down impedance is calibrated against a scaled replica and a precision resistor, and a StrongARM sampler on its own pad, with a threshold ladder and a phase mux, lets the logic scan the pad's voltage and phase margins.

```
 word[15:0] 125 MHz -> logic (RTL): PRBS, 16:8 at 250 MHz -+- main[7:0] -> serializer 8:1 -> q, q_b --+
                                                           +- post[7:0] -> serializer 8:1 -> q, q_b --+
 bench clocks -> clocking (clock_buffer) -> both serializers                                         |
   side P: main q, post q_b    side N: main q_b, post q                                               |
             up[63:0] down[63:0] tap[63:0] (logic) -> driver_side P, driver_side N <-----------------+
                                                      | pad_p, pad_n (esd_pad, 200 fF each)
                           channel: coupled RLGC ladder, trace and connector, 14.25 dB at 1 GHz
                           far end: 200 fF each side, 100 ohm differential, centre-tapped
 pad_p, pad_n -> sense_mux -> scan_sampler (NMOS- and PMOS-input StrongARMs) <- ladder (157 taps, one 8-bit mux)
                                 ^ phase_mux <- sixteen bench phases
                                 +-> decimator -> scan_bit (word clock) -> logic: scan, PRBS checker
 replica (1:16) vs bench precision resistor -> cal_comparator (trim, null, StrongARM) -> cal_above -> logic
```

## Results

The driver side is drawn and every bench that holds it simulates its capacitance-only extraction: the lane, the driver, edge, legs and calibration benches and the model's block runs. Every other block is a schematic simulation with junction areas and estimated wire loads, in ngspice with the kit's models, and the model's figures are marked as such. The sign-off is `signoff run signoff/driver_side.toml` and `signoff run signoff/lane.toml`, and only the verdict SIGNOFF PASS is signed off. Today the rows that are not met stand in `signoff/pending`, with their reasons and best figures.

The figures come from a whole sign-off run of this tree by hand (`signoff run -j 6 signoff/lane.toml --only spec,goals`, started 2026-12-21 at 18:22 UTC) at the three locked corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, high resistance and capacitance) and ff (1.89 V, -40 C, low resistance and capacitance). Its ss and ff lanes were killed when a test run beside them took the machine out of memory, so those two lanes come from `signoff sim signoff/lane.toml lane` at each corner on the same tree, started at 18:49 UTC, and the tt lane's settled reference was run again on its waveforms with the reference of this tree (the whole run's lanes still had the ideal driver's reference, see `doc/failures.md`). The drawn side's own configuration passed DRC, LVS and extraction and met its de-emphasis row at every corner (`signoff run -j 1 signoff/driver_side.toml`, started at 18:23 UTC), and its two planted faults were caught by LVS. The benches are deterministic. The lane runs on the codes that the logic found on the model at the same corner, and compares 128 PRBS7 bits at each corner. A short transient proves no low error rate, and ngspice adds no device noise in a transient.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Far-end PRBS7 errors, lane | 0 in at least 127 bits | 0 in 128 | 0 in 128 | 0 in 128 | met |
| Far-end eye height, lane (mVppd) | at least 150 | 296.7 | 298.3 | 320.9 | met |
| Far-end eye width at 0 V, lane (UI) | at least 0.6 | 0.695 | 0.733 | 0.710 | met |
| Energy of the slice supply, lane with the replica and comparator runs (pJ/bit) | at most 30 at tt | 28.27 | 27.39 | 29.85 | met |
| Model eye height against the lane (%) | at most 20 | 6.24 | 7.91 | 4.21 | met |
| Far-end crossing drift, first to last third of the compared bits, project row (ps) | at most 5 | 4.02 | 3.64 | 3.90 | met |
| Codes the logic found on the model, up and down | | 50, 47 | 60, 59 | 42, 38 | |
| Scan sampler errors on pad_p, code 0, eye centre, lane | 0 | 0 of 79 | 0 of 79 | 0 of 79 | met |
| De-emphasis reached over the tap map, N 40 to 60 (dB) | at least 6 | 6.67 | 6.67 | 6.66 | met |
| Largest de-emphasis step (dB) | at most 1.1 | 0.926 | 0.926 | 0.920 | met |
| De-emphasis over the tap map at the codes the logic found and one unit either side, worst of nine pairs (dB) | at least 6 | 7.722 | 9.654 | 6.141 | met |
| Largest de-emphasis step at the same codes (dB) | at most 1.1 | 0.919 | 0.919 | 0.930 | met |
| Return loss at the pad to 1 GHz, at the corner's 50 ohm legs (dB), stretch | at least 16 | 15.70 (48 legs) | 15.70 (59) | 15.93 (40) | printed, missed |
| Impedance after calibration, pull-up and pull-down, -40 and 125 C (ohm) | 45 to 55 | 48.9 to 50.8 | 48.4 to 50.8 | 49.9 to 52.7 | met |
| Same, 12 mismatch samples at tt, both temperatures (ohm) | 45 to 55 | 48.3 to 51.6 | | | met |
| Scan sampler offset after the trim, 24 mismatch samples (mV) | at most 12 | 6.29 | | | met |
| Drift ramp impedance, model (ohm) | 45 to 55 | 47.8 to 51.4 | 47.7 to 51.3 | 48.0 to 52.8 | met |
| Drift ramp PRBS31 errors, model | 0 in at least 10^6 bits | 0 in 1,056,784 | 0 in 1,056,784 | 0 in 1,056,784 | met |
| Jitter generation, model estimate (UIpp) | at most 0.15 | 0.086 | 0.102 | 0.079 | met |
| Same with the post tap on at k = 17/64, tap's own shift removed, project row (UIpp) | at most 0.15 | 0.089 | 0.104 | 0.082 | met |
| Same with the shift left in, printed (UIpp) | | 0.135 | 0.151 | 0.122 | |
| Measured jitter terms: duty-cycle distortion, serializer jitter (ps), supply sensitivity (ps/mV) | | 0.17, 1.28, 0.65 | 1.68, 3.68, 0.85 | 0.42, 1.48, 0.46 | |
| Logic bench failures and cases | 0, at least 6 | 0, 42 | | | met |
| Logic outputs unknown after reset | 0 | 0 | | | met |
| Channel loss at 1 GHz (dB) | 14 to 14.5 | 14.25 | | | met |
| Channel pulse against inverse FFT of S21 (%) | at most 5 | 0.16 | | | met |

The de-emphasis at the codes the logic found comes from the model bench by `signoff sim signoff/lane.toml model` at each corner on this tree, started 2026-12-22 at 07:31 UTC (ff), 08:17 (tt) and 08:25 (ss), with the drawn sides extracted; its worst pairs are 49 and 46 at tt, 60 and 59 at ss and 41 and 38 at ff. The jitter figure is the pads' jitter into the far-end load alone, with the post tap off, through the 1.2 MHz high-pass at 1e-12, assuming 2 ps rms of clock random jitter and 20 mVpp of supply ripple (see Model). The duty-cycle distortion, the serializer's data-dependent jitter and the supply sensitivity are measured at each corner. The scan in the lane runs at the phase code whose sampling instant falls nearest a pad bit's middle (codes 1, 2 and 0 at tt, ss and ff). The sampler offset deck trims each of the two samplers as the scan controller does, against a cut of the ladder near its middle built from the same kit parts, since the whole 157-tap ladder costs about 17 s a sample to read (sampler bench by hand); the threshold bench keeps the whole ladder.

The project's own block rows, from the same run:

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Serializer bit errors (129 bits) | 0 | 0 | 0 | 0 | met |
| Last-stage clock duty cycle (%) | 49.5 to 50.5 | 50.01 | 50.01 | 50.02 | met |
| q to q_b skew (ps) | at most 3 | 0.19 | 2.03 | 1.72 | met |
| Serializer data-dependent jitter (ps) | at most 10 | 1.77 | 6.61 | 3.38 | met |
| Post path against main path through a side, every leg on one tap (ps) | at most 3 | 0.58 | 0.68 | 0.49 | met |
| Tap delay against 1 UI at eight tap-map states (ps) | at most 3 | 2.69 | 2.94 | 2.86 | met |
| Mean rising against mean falling pad crossing at the same states (ps) | at most 10, goal 5 | 7.38 | 8.00 | 5.61 | met, goal missed |
| Pad common-mode swing at a transition, printed (mV) | | 135 | 87 | 81 | |
| Legs for 50 ohm, up and down, -40 and 125 C | 40 to 60 | 45.5 to 51.6 | 51.1 to 60.7 | 39.6 to 44.7 | missed at ss (up, 125 C) and ff (down, -40 C) |
| StrongARM errors at 125 MHz and 1 GHz (24 decisions each) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| PMOS-input StrongARM errors at 1 GHz | 0 | 0 | 0 | 0 | met |
| Ladder step of one scan code (mV) | at most 12.5 | 11.84 | 11.25 | 12.43 | met |
| Ladder span with zero trim (mV) | at least 400 | 426 | 405 | 448 | met |
| Ladder tap error after the wait, one code and largest moves (half steps) | at most 0.1 | 0.015, 0.002 | 0.051, 0.018 | 0.001, 0.003 | met |
| Scan threshold against the ladder, pads at the driver's levels (half steps) | at most 0.5 | 0.42 | 0.42 | 0.30 | met |
| Sense mux bandwidth, worst of five pad levels from 45/190 to 145/190 of VDD and the middle path (GHz) | at least 2 | 3.83 | 2.46 | 5.99 | met |
| Phase mux runt pulses over 16 codes | 0 | 0 | 0 | 0 | met |
| Decimator errors (24 words) | 0 | 0 | 0 | 0 | met |

The channel's loss is in `doc/channel_loss.png`, the model's training trace in `doc/training_trace.png` and its margin scan in `doc/margin_scan.png`, both made at typical by `make trace` and `make margin` on the tree of commit 53ae06c (427 and 478 CPU s), before the leg's static tap select, and the lane's eye at typical in `doc/eye_typical.png` from the schematic lane of commit e6474a8; none of the four is remade on the drawn side yet. The eye width at ss, 0.733 UI on the settled bits, meets the 0.65 UI goal for the drawn side. The drawn side took 23 to 37 mV and 0.04 to 0.06 UI off the eye at each corner against the schematic with its estimated wire loads (clean-clone run of commit e6474a8), and its wiring added 2.5 pJ/bit at tt. The planted faults (a replica drawn at fifteen times the leg resistor and leg enables clocked off the word boundary in the lane's configuration, and in the drawn side's a leg resistor of the wrong width in the schematic and a leg whose pull-down resistor is left open at the pad in the layout) are each caught: the first two by their rows, the last two by LVS.

The drawn side's lane took 2,611 CPU s of ngspice at tt in the whole run by hand (11,444 time points and 45,555 iterations), against 2,002 s for the schematic lane, since the extraction adds 9,138 capacitors a side. The times below are still those of the schematic side.

In the clean-clone run of commit e6474a8, on the schematic side, the lane's ngspice run took 2,002 CPU s at tt (1,936 at ss, 2,050 at ff), with 11,541 time points and 45,426 iterations at tt in a 110 ns run, against 1,222 CPU s and 44,837 iterations with the old leg in the clean-clone run of commit 3e34877: the static tap select adds 768 transistors to the lane and about 60% to the time of an iteration. That `.ci/run` took 1 h 22 min 48 s on 8 cores and 354 CPU minutes (20,822 s user and 421 s system), against 48 min 10 s and 214 CPU minutes for commit 3e34877: its sign-off's spec checks took 3,151 s alone on the machine, and its planted faults 1,690 s, most of it beside the first half hour of the next commit's clean-clone run. A clean-clone run of the next commit, 5f5632e, which names the goal's row and adds one README paragraph, started at 13:58 UTC with HOME unset, beside the first run's planted faults for its first 22 minutes: its pytest passed (2,362), its lock check passed, its spec checks ended OPEN with 46 of 49 items passed in 3,184 s (only the three flow rows failed) and its goals check passed; its three planted faults were caught in 1,384 s, and it ended SIGNOFF OPEN with exit 0 in 1 h 18 min 18 s, 20,540 s user and 378 s system (349 CPU minutes). The plan's 200 CPU minutes is not met (listed). The runs of each bench took, in seconds of wall time from the first to the last file of each run folder, with six runs at once, in the run of commit e6474a8:

| Bench | Runs | Time (s) |
|---|---|---|
| lane | 3 | 8,379 |
| model | 3 | 2,478 |
| calibration | 30 | 1,247 |
| driver_edges | 3 | 1,152 |
| threshold | 3 | 971 |
| sampler | 24 | 844 |
| driver | 3 | 601 |
| logic | 1 | 555 |
| ladder | 3 | 428 |
| serializer | 3 | 336 |
| strongarm | 3 | 305 |
| phase mux | 3 | 239 |
| sense mux | 3 | 183 |
| legs | 6 | 162 |
| channel | 1 | 95 |
| decimator | 3 | 91 |
| reset | 1 | 8 |
| planted faults | 3 | 1,690 |

Benches that hold no leg took longer too than in the run of commit 3e34877 (the sampler 844 s against 363, the logic 555 against 326, the StrongARM 305 against 140), so part of the rise is the machine's, not the leg's.

Each run is one single-threaded ngspice or Verilator process, so these times are close to its CPU time on a loaded machine.

The crossed corners (ss transistors cold, ff transistors hot at low supply, and passives against transistors) are run outside CI by `make crossed`, and `doc/crossed_corners.md` has the results, all of them on the schematic side before it was drawn. Since the last whole crossed run, the sense mux and threshold benches were run again at the crossings with their new pad levels, and the other benches were not. In the cold at ss the NMOS-input StrongARM still misses its 1 GHz row and the threshold bench gives no figure, and at ff, 125 C and 1.71 V the idle sense mux switches move the threshold by 0.81 half steps; each stands in `signoff/pending` with its cause and the attempts made.

## Drawn driver side

One side of the driver is drawn in Magic by `layout/driver_side.tcl`, a single script that draws the leg, the pre-driver and the pad cell from the kit's own device generators and places every wire itself. `make layout` writes `build/layout/driver_side.gds` and the picture in `doc/driver_side_layout.png`. Both sides of the lane, and every bench that holds a side, simulate its capacitance-only extraction, and `signoff/driver_side.toml` (kind analog) holds the drawn side to DRC in Magic's full rules and the kit's KLayout deck, to LVS against its schematic and to the de-emphasis row on the extraction.

![driver side](doc/driver_side_layout.png)

The 64 legs stand in eight columns of eight, each leg 20.12 by 14.82 um and the whole side 183 by 199 um (36,397 um2). A leg carries its column's buses through it from bottom to top, so eight legs abut into a column with no wiring of their own: `d_main` and `d_post` on metal3, the pad strap on a 3 um metal4 bus, and VDD and VSS on metal4. Under each column sit its two branch pre-drivers, main and post, and below them the two fan-out trees run from their roots in three levels of halving spans, so every branch input lies at the same wire length from its root. Above the columns the pad straps meet in the same kind of tree on metal5, whose root drops onto the pad cell with its two ESD diodes and the MIM plate that stands for the pad. Metal5 rails along the bottom feed the column supplies, and each pre-driver's metal3 rails take a via from the column buses that cross them.

Every leg sees the same wire to the pad and the same fan-out delay. In the extraction the eight main branch nets carry 36.4 to 36.5 fF each and the eight post branch nets 35.8 to 35.9 fF, and each inner net of the 64 legs agrees within 0.02 fF (`signoff extract signoff/driver_side.toml` of this tree). The extraction has no wire resistance, so the spread along a column is estimated by hand: about 9 ohm of metal3 bus (198 squares at the kit's 0.047 ohm per square) against about 120 fF of wire and gates gives an Elmore delay of about 0.5 ps to the farthest leg, inside the 2 ps the legs may differ by.

The drawn wires are heavier than the schematic's estimates. Per leg the extraction gives 4.8 fF on `data_b` (1 fF estimated), 4.9 fF on `gate_up` (2 fF), 3.7 fF on `gate_down` (1 fF) and 3.0 fF on `data` (2 fF), and the pad carries 313 fF of wiring beside the pad cell's 200 fF, where the schematic had 96 fF of strap estimates. The first drawn leg had 5.7 and 3.1 fF on the two nodes between its output transistors and their resistors, which put the tap delay 4.8 ps off 1 UI at ss (driver_edges bench by signoff sim). Removing those two nodes' capacitors from that extraction brought it to 2.8 ps, so the leg was redrawn with the pull-up as one three-finger device and both drains on local interconnect with a short run to their resistors: 2.65 and 2.10 fF, and 2.94 ps at ss (driver_edges bench by signoff sim).

## Blocks

Leaf cells are xschem schematics in `cells/`, drawn with wires and with the reason for each size beside the device, junction areas and estimated wire loads. The levels above them are hand-written SPICE in `spice/`. The driver side's SPICE level has no wire loads, since it is drawn, and its schematic for LVS (`build/cells/driver_side.spice`) is that level over its leaves with their estimated wire loads left out.

| Block | Form | Ports | Function |
|---|---|---|---|
| `mux2_latch` | xschem | d0 d1 clk clk_b q vdd vss | 2:1 mux whose late input is held by a latch |
| `clock_buffer` | xschem | in out out_b vdd vss | complementary clock driver with balanced edges |
| `splitter` | xschem | in out out_b vdd vss | true and complement one stage from the input, for the 500 MHz pair and the last-stage data |
| `cross_pair` | xschem | a b vdd vss | weak cross-coupled inverters that hold q and q_b together |
| `clocking` | SPICE | clk250_in clk500_in clk1g_in clk1g_b_in clk250 clk500 clk1g clk1g_b vdd vss | clock buffers shared by both serializers |
| `serializer` | SPICE | d[7:0] clk250 clk500 clk1g clk1g_b q q_b vdd vss | 8:4 at 250 MHz, 4:2 at 500 MHz, two matched 2:1 muxes at 1 GHz for q and q_b |
| `driver_leg` | xschem | d_main d_post tap up down pad vdd vss | one SST unit with its own pull-up and pull-down enables and a static tap select; d_post arrives inverted |
| `predriver` | xschem | in out vdd vss | one node of the fan-out tree to the legs |
| `driver_side` | SPICE, drawn | d_main d_post tap[63:0] up[63:0] down[63:0] pad vdd vss | 64 legs, fan-out, pad wiring, pad and ESD; drawn in `layout/driver_side.tcl` and simulated from its extraction |
| `esd_pad` | xschem | pad vdd vss | kit diodes and pad plate, 200 fF; drawn inside the side |
| `replica` | SPICE | up[63:0] down[63:0] rzq sel x half vdd vss | 1:16 pull-up and pull-down units, VDD/2 divider |
| `cal_trim` | xschem | x half cal_null cal_trim[5:0] inp inn refp refn vdd vss | null switch and reference trim of the calibration comparator, about VDD/1000 a step |
| `cal_comparator` | SPICE | x half cal_null cal_trim[5:0] clk outp outn vdd vss | trim, null switch and StrongARM on the replica's node |
| `strongarm` | xschem | inp inn refp refn clk outp outn vdd vss | four-input NMOS-input StrongARM with SR latch |
| `strongarm_pmos` | xschem | inp inn refp refn clk_b outp outn vdd vss | four-input PMOS-input StrongARM (lvt inputs) with NAND latch |
| `scan_sampler` | SPICE | sig mid ref clk lower out vdd vss | both samplers on one-sided references, only the selected one clocked |
| `sense_mux` | xschem | pad_p pad_n mid sel[1:0] out vdd vss | one pad, or the ladder's `center` for the trim, onto the sampler through native NMOS switches |
| `ladder` | xschem | tap[7:0] ref mid center vdd vss | ratio string of 304 res_high_po units, 157 taps in half steps, one 8-bit mux, held tap on `ref` and middle on `mid` for the scan sampler alone, and the string's middle on `center` for the sense mux |
| `phase_mux` | xschem | ph[15:0] sel[3:0] gate clk_s vdd vss | glitch-free choice of one of sixteen phases |
| `decimator` | xschem | d clk_s clk_word restart q vdd vss | keeps every eighth decision for the word clock |
| `channel` | SPICE | in_p in_n out_p out_n | host trace and connector, our own RLGC model |

Each leg picks its tap with one tristate inverter a stream, so a pre-driver branch carries the same eight legs' gates whatever the tap map sets, and the tap delay is measured at eight states that the map makes, where d crosses a branch. The leg's NAND and NOR are sized so that the pad's mean rising and falling crossings lie within 5 ps at every corner, where the first leg rose 53 to 85 ps later than it fell and left both pads low for that long at every transition. Its stacks leave nodes that only off devices hold, on which ngspice's gmin stepping at ff ended in a false operating point, so the driver, edge and legs benches tie every node to ground through 1 Tohm (see `doc/failures.md`).

Two benches measure the driver sides. `benches/driver.sp` holds both sides and the far end's centre-tapped load in the de-emphasized state and reads the de-emphasis from one transient through the states that bind, d = 0 and the two largest d at each N from 40 to 60 (`make deemphasis-map` reads the whole map of 352 states at typical and shows that the largest step and the largest de-emphasis of every N sit at its largest d, `doc/deemphasis_map.md`), then the return loss at the legs nearest 50 ohm. The model bench reads the same de-emphasis at the codes that the logic found on the model at its corner and one unit either side of each, nine pairs with their own pull-up and pull-down codes and the d that the logic's tap map sets there (rows `deemphasis_trained` and `deemphasis_trained_step`), since the calibration finds unequal codes and moves each by a unit in the background. `benches/driver_edges.sp` runs side P alone into the far end's Thevenin load, whose side N would repeat it 2 UI later on its pattern, through every leg on the main tap, every leg on the post tap and eight states of the tap map, and `benches/driver_edges.py` times each data edge and post step at the pad.

The post tap's inversion comes from the post serializer's complementary output, so main and post reach the pad through the same gates. Side P takes the main serializer's `q` and the post serializer's `q_b`, side N the main `q_b` and the post `q`. Each side's tap delay then carries the skew between `q` and `q_b`, which the matched last-stage pair and the cross-coupled tie hold under 3 ps.

The scan sampler compares the sensed pad with the ladder middle on its signal pair and one ladder tap with the same middle on its reference pair, so at the flip both pairs carry the same two voltages and the threshold is the tap's offset from the middle. The sense mux's `mid` input takes the ladder's `center`, never its `mid` port, because on `mid` the sampler's own kickback moves the trim. Thresholds below the middle are taken by the PMOS-input sampler, which keeps its gain there. The sense mux and the ladder's output switches are single native NMOS devices, whose threshold near 0 V lets them conduct over the whole pad range at every corner and temperature. With its gate low a native switch is off only while both terminals stay above about 0.5 V. An idle pad reaches VDD/4 on every transition bit, where its switch leaks, so the threshold bench drives the pads at the driver's levels. At ff, 125 C and 1.71 V the idle middle path moves the held taps by up to 2.56 mV (crossed corners, listed). The ladder is a string from VDD to VSS, so every tap is a fixed fraction of the supply at every process corner (see `doc/design_review.rst`, cases C2 and R18).

## Logic

The logic in `rtl/` is synthesisable SystemVerilog, one module a file, under the top `corsift_logic`. It holds the PRBS7 and PRBS31 generators, the 16:8 stage, the bring-up sequencer (reset, comparator null, pull-up and pull-down calibration, sampler trim, traffic, each step with its own time-out and a failed state with a status code), the impedance calibration with its background loop and guards, the tap map, the scan controller and the self-synchronising PRBS checker on the decimated scan stream. Registers sit on a 16-bit bus in the word-clock domain; the map is the table at the head of `rtl/lane_pkg.sv`.

| Register | Address | Contents |
|---|---|---|
| CONTROL | 0 | enable, data source (PRBS7, PRBS31, word), background calibration, scan start, scan pad |
| STATUS | 1 | step, failed step, time-out, calibration done and frozen, loop stopped by a code write, checker lost lock (sticky), checker locked, scan busy and done |
| DEEMPHASIS | 2 | post-tap fraction k in 64ths |
| CODE_UP, CODE_DOWN | 3, 4 | calibration codes; a write stops the background loop |
| TRIM | 5 | trims of the two samplers, signed half steps |
| SCAN_WINDOW, SCAN_DWELL | 6, 7 | phase and threshold limits, decisions per point |
| SCAN_RESULT | 8 | eye height in codes, width in phase codes, centre offset, clipped flag |
| PRBS_ERRORS | 9 | saturating error count, counted on after a loss of lock; a write clears it and the lost-lock bit |
| TIMEOUT | 10 | time-out of each bring-up step in words (0x4000 at reset) |
| COMPARATOR_TRIM | 11 | calibration comparator trim, signed |
| SCAN_CENTRE | 12 | centre phase and the bit compared there |
| SCAN_SETTLE | 13 | ladder settling before decisions count, in units of 4 words: after a move of one code or less, and after a larger one |

In the background the calibration alternates the two replica branches every word and moves a code by one unit only when at least 12 of 16 decisions agree, and only at a word boundary. Moves stay within 16 units of the bring-up code, and reaching that window, code 0 or 64, or 16 steps one way freezes the codes and raises a STATUS flag. The tap map sets d = round(kN/64) legs on the post tap, with N the smaller code, again at every code step on the same word boundary. The differential de-emphasis follows the mean of the two codes, so d is capped where the mean less 2d would fall under 18, which keeps every step under 1 dB. The smaller code less 2d also stays at least 12, for codes written far apart. With equal codes the cap is N - 2d of at least 18. A second bring-up clears the background loop's run, direction and votes where it takes its new codes.

The scan controller walks the ladder tap one code a word, up one phase column and back down through zero, and counts no decision until the tap has arrived and settled for SCAN_SETTLE's wait. The reset waits (1.28 us after one code, 2.88 us after a larger move) are the slowest settling to a tenth of a half step at ss plus about a fifth, and the sampler trim at bring-up waits in the same way. The PRBS checker counts on after it loses lock and holds a sticky lost-lock bit in STATUS until PRBS_ERRORS is written. While the scan holds the sampler away from the centre of `pad_p`, the checker's lock, search and count hold while its reference keeps stepping, and a scan that ends on another centre restarts it without setting the bit. The scan's latency search over 128 candidates is a tree of pairs, 33 gate levels deep from `scan_bit`.

The transistor lane co-simulates the generator and 16:8 stage (`rtl/lane_logic.sv`) in Icarus through ngspice's `d_cosim`, and its bytes reach the serializers through kit inverters with real edges. The whole logic runs on the real-number model in Verilator for the logic bench and the drift ramp.

## Model

The real-number model in `model/` is SystemVerilog with assertions, built with Verilator. Each side is a Thevenin source whose pull-up and pull-down conductances follow the codes, temperature and supply, the replica carries its measured ratio to the array, the comparator and samplers their offsets and noise, and the channel is a pulse response at 1/16 UI from a transient of the transistor driver sides, pads and channel. The `model` bench (`benches/model.py`) measures those parameters at its corner through the corner's header and netlist, brings the logic up on the model, runs the drift ramp from 25 C and 1.8 V to 125 C and 1.71 V over 2^20 PRBS31 bits with the background loop on, and estimates jitter generation through the 1.2 MHz high-pass. The offsets of the calibration comparator and the two samplers come from a short decision run of each at the bench's corner, against the ladder cell's own output side cut from the netlist, plus the sample furthest from it among eight seeded mismatch samples run there. The replica pair mismatch and the divider error come from the same samples, the ladder's gain error from the whole ladder at the corner, and the ladder's time constant from a walked settling run of the ladder cell. The noise is assumed (ngspice adds no device noise in a transient) and printed as such. The logic bench makes its own block runs at typical for its second pass, and no committed parameter file feeds a row. `model/README.md` gives the equations and what each figure means. The training trace is in `doc/training_trace.png` (`make trace`) and a margin scan of `pad_p` on the model in `doc/margin_scan.png` (`make margin`).

Jitter generation is taken at the pads into the far-end load alone, with the post tap off, and assumes 2 ps rms of clock random jitter and 20 mVpp of supply ripple. The duty-cycle distortion, the serializer's data-dependent jitter and the supply sensitivity of the delay from the bench clock to the pads come from one transient at the bench's corner, of the clock buffers, both serializers and a cut of both driver sides on a 128-bit pattern with a 30 mV supply step (`benches/jitter_terms.py`). With the post tap on, an edge that starts from the de-emphasized level crosses 0 V 12 to 25 ps earlier than one from the full level. That shift is the tap's own deterministic pre-distortion, which the channel takes back out, so as in the usual practice of measuring transmitter jitter with de-emphasis de-embedded, the project row `jitter_generation_deemphasis` times each edge against the mean of the edges from its own starting level. The raw figure, with the shift left in, is printed as well.

## Calibration

The pull-up replica is balanced against the 800 ohm bench precision resistor (50 ohm times the scale of 16) at VDD/2, then the pull-down replica against a second pull-up replica carrying the found code, as in the DDR ZQ scheme. Only the branch being compared conducts. The calibration comparator (`cal_comparator`) compares the selected replica node with VDD/2 from a kit divider at 125 MHz.

The comparator's own offset is nulled at bring-up. `cal_null` puts both signal inputs on VDD/2, and the logic steps the 6-bit trim, which moves the reference pair by a tap of a small ratio string about VDD/2 (1.62 to 1.89 mV a step), until the decision flips. The calibration bench (`benches/calibration.py`) runs the null and both searches on transistors, one short transient a decision, at -40 and 125 C at every corner and with 12 fixed-seed mismatch samples, and then measures one driver side's impedance at the found codes. An operating point at code 32 predicts the flip, a few decisions around it find it, and the bench maps it to the code that the logic's search (from code 32 to its fourth reversal) ends on. The decision transients run at a truncation tolerance of 3, since at the default the trip moved by 1.7 mV in opposite directions in the null and search configurations (calibration bench by hand at ss and -40 C). A null or search that ends on its range, an output latch still unresolved at the read, or a decision where the output latch and the StrongARM disagree fails the bench, which then prints no impedance.

## Lane bench

`benches/lane.sp` is the lane deck. `benches/lane.py` trains the logic on the model at the corner's own temperature and supply (`benches/model.py`), writes the corner, the codes that the logic found and the ladder's starting levels into the run folder, runs the deck and measures it. PRBS7 goes through serializers, drivers, pads and channel to the far end. The logic sends alternating ones and zeros from reset and PRBS7 from the start of its third word, so the line carries balanced data from its first byte. The channel's skin and dielectric branches still carry the start-up for some tens of nanoseconds, so the bench compares the 128 far-end bits after the first 40 of the sequence in a 110 ns run, and the model takes its eye on the same bits. Each far-end edge is also timed against the same edge of a settled reference, and the project row `far_end_settled` holds the change of the mean rising and falling offsets from the first to the last third of the compared bits within 5 ps. The reference is the lane's own differential pad waveform over one PRBS7 period from the first compared bit, played from an XSPICE file source into the channel for a whole period before the compared bits, so it carries the driver's own edges, levels and code step and none of the line's start-up. The bench steps the code that the logic's background loop would move next by one unit at a word boundary part-way through. The replica and the calibration comparator are not in the lane deck, because they drive nothing the lane measures and cost a quarter of its time. Their energy comes from an operating point of each replica branch at the found codes and a 26 ns comparator transient at 125 MHz on the replica's node, each in the bench's own run, and is added to the lane's. It prints the far-end eye, the energy per bit of the slice supply, the decisions of the scan sampler on `pad_p` at threshold code 0, and the model's eye error against the transistors. Bench clocks and data are shaped by kit inverters on a supply of their own, so the slice supply carries only the slice's current. The bench clocks are sine sources squared by a tanh before the shapers, which gives the same 30 ps edges with no simulator breakpoints.

The run stops once, 26 ns in, to place the scan and the code step from its own waveforms. The scan runs at the phase code whose sampling instant, taken on the sampler's own clock behind its gating, falls nearest the middle of a pad bit, and each decision is compared with the pad bit that holds that instant. The code step is placed on the boundary of word 4 at the pad from the pad's first crossing, and the script checks that it landed there.

The lane starts from zero with its supplies ramping, since it finds no operating point, and the ladder's string and hold nodes start at their settled levels. Its step is capped at 10 ps, the largest that keeps the channel's 20 ps sections. Under sign-off the bench reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; run by hand it builds its own typical header.

## Building and testing

Required tools, all on the machine image: ngspice 45 with the Icarus shim, xschem, Magic, Netgen, KLayout with its Python module, Icarus Verilog 13, Verilator 5, Python 3 with venv, and `signoff`, the project's sign-off command. The kit is read from `$PDK_ROOT/sky130A`.

| Command | What it does |
|---|---|
| `make setup` | Python venv in `build/venv` with numpy, matplotlib and pytest |
| `make cells` | xschem netlists of the leaf cells into `build/cells`, and the drawn side's schematic |
| `make layout` | the drawn driver side into `build/layout/driver_side.gds`, and its picture in `doc/driver_side_layout.png` |
| `make all` | cells, the side's layout and its extraction for runs by hand (`build/extracted`), logic and model |
| `make rtl` | the logic, compiled for co-simulation and for the reset test |
| `make model` | the real-number model in Verilator, on its own and with the logic |
| `make lane` | the typical lane, and its far-end eye plot in `doc/eye_typical.png` |
| `make trace` | the model's training trace at typical, `doc/training_trace.png` |
| `make margin` | the model's margin scan of `pad_p` at typical, `doc/margin_scan.png` |
| `make budget` | the numpy de-emphasis and eye budget on the project channel |
| `make crossed` | each block's bench at the crossed corners, outside CI, table in `build/crossed/table.md` |
| `make deemphasis-map` | de-emphasis over the whole tap map at typical, outside CI, table in `doc/deemphasis_map.md` |
| `make test` | the unit tests, then `signoff run -j 3 signoff/driver_side.toml` and `signoff run -j 4 signoff/lane.toml` |

`make test` is the test command, and `.ci/run` installs what it needs and runs it on a clean clone. The lane's sign-off runs four simulations at once, because with the drawn side a lane holds 5.1 GB and the model's pulse run 3.5 GB: the clean-clone run of commit bad36f0 ran six at once and lost its ss lane when the machine ran out of memory. `scripts/ngsim DECK` runs a block bench by hand at typical.

## Documents

- `doc/design_review.rst`: findings of the plan's reviews and of drawing the driver side, with the case, fix and covering test of each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossed_corners.md`: each block's bench at the crossings of process, temperature, supply and passives that the locked corners leave out.
- `doc/budget.md`: the de-emphasis choice and the eye budget on our channel.
- `doc/deemphasis_map.md`: de-emphasis over the whole tap map on transistors at typical, which shows the states that the driver bench keeps are the ones that bind.
- `doc/driver_side_layout.png`: the drawn driver side, made from its GDS by `make layout` (`scripts/layout_png.py`).
- `model/README.md`: the model's equations, ports and figures.
