# Corsift

Corsift is a 2 Gb/s NRZ transmitter slice for SKY130 at 1.8 V, designed at transistor level on the open kit. It takes a 16-bit word at 125 MHz, serialises it with half-rate CMOS muxes and drives a host board trace through a segmented source-series-terminated (SST) driver with one post-cursor tap. Its pull-up and pull-down impedance is calibrated against a scaled replica and a precision resistor, and a StrongARM sampler on its own pad, with a threshold ladder and a phase mux, lets the logic scan the pad's voltage and phase margins.

```
 word[15:0] 125 MHz -> 16:8 and PRBS (RTL, 250 MHz) -+- main[7:0] -> serializer 8:1 -> d_main, d_main_b -+
                                                      +- post[7:0] -> serializer 8:1 -> d_post, d_post_b -+
 bench clocks -> clocking (clock_buffer) -> both serializers                                            |
                        up[63:0] down[63:0] tap[63:0] -> driver_side P, driver_side N <----------------+
                                                           | pad_p, pad_n (esd_pad, 200 fF each)
                                 channel: coupled RLGC ladder, trace and connector, 14.25 dB at 1 GHz
                                 far end: 200 fF each side, 100 ohm differential, centre-tapped
 pad_p -> sense_mux -> strongarm (scan sampler) <- ladder (ratio string, 73 taps)
                          ^ phase_mux <- sixteen bench phases
                          +-> decimator -> word clock
 replica (pull-up and pull-down, 1:16) vs bench precision resistor -> strongarm at 125 MHz
```

## Results

Every figure below is from a schematic simulation (no block is drawn yet) in ngspice with the kit's models. The run that made each figure is named beside it. The sign-off is `signoff run signoff/lane.toml`, and only its verdict SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN, with the rows that are not met yet listed in `signoff/pending`.

The figures come from one run of `signoff run signoff/lane.toml` on a clean clone of this tree (the CI script, 2026-12-20), at the three locked corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, high resistance and capacitance) and ff (1.89 V, -40 C, low resistance and capacitance). The lane compares 128 PRBS7 bits at each corner. A short transient proves no low error rate, and ngspice adds no device noise in a transient.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Far-end PRBS7 errors, lane | 0 in at least 127 bits | 0 in 128 | 0 in 128 | 0 in 128 | met |
| Far-end eye height, lane (mVppd) | at least 150 | 323.3 | 295.1 | 315.5 | met |
| Far-end eye width at 0 V, lane (UI) | at least 0.6 | 0.691 | 0.624 | 0.655 | met |
| Energy of the slice supply, lane (pJ/bit) | at most 30 at tt | 22.6 | 21.8 | 23.9 | met |
| Scan sampler errors on pad_p, code 0, lane | 0 | 32 of 69 | 31 of 68 | 32 of 69 | open |
| Calibration codes from the replica, up and down | | 50, 48 | 60, 60 | 42, 39 | |
| Channel loss at 1 GHz (dB) | 14 to 14.5 | 14.25 | | | met |
| Channel pulse against inverse FFT of S21 (%) | at most 5 | 0.14 | | | met |
| Serializer bit errors (160 bits) | 0 | 0 | 0 | 0 | met |
| Last-stage clock duty cycle (%) | 49.5 to 50.5 | 49.996 | 50.001 | 49.997 | met |
| StrongARM errors at 125 MHz and 1 GHz (24 decisions each) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Ladder threshold step (mV) | at most 12.5 | 11.84 | 11.25 | 12.43 | met |
| Ladder span (mV) | at least 400 | 426 | 405 | 448 | met |
| Sense mux bandwidth (GHz) | at least 2 | 2.54 | 2.38 | 3.00 | met |
| Phase mux runt pulses over 16 codes | 0 | 0 | 0 | 0 | met |
| Decimator errors (24 words) | 0 | 0 | 0 | 0 | met |
| Legs for 50 ohm, up and down, driver bench | 40 to 60 | 48.8, 48.0 | 57.9, 58.4 | 41.2, 39.9 | open at ff |

The lane's eye at typical, from the same run, is in `doc/eye_typical.png`, and the channel's loss in `doc/channel_loss.png`. The rows of the specification that have no bench yet (de-emphasis range and step, calibrated impedance, sampler offset, the model's rows, the logic's bench, reset test and flow) stand in `signoff/pending` with their reasons, as do the figures of the plan that are not met yet.

The scan sampler works in its own benches, but in the lane its reference ladder has not settled from the zero start within the 98 ns run, so it answers 1 throughout (see `doc/failures.md`). The lane's start is to be fixed next.

## Blocks

Leaf cells are xschem schematics in `cells/`, with the reason for each size beside the device, junction areas and estimated wire loads. The levels above them are hand-written SPICE in `spice/`.

| Block | Form | Ports | Function |
|---|---|---|---|
| `mux2_latch` | xschem | d0 d1 clk clk_b q vdd vss | 2:1 mux whose late input is held by a latch |
| `clock_buffer` | xschem | in out out_b vdd vss | complementary clock driver with balanced edges |
| `clocking` | SPICE | clk250_in clk500_in clk1g_in clk1g_b_in clk250 clk500 clk1g clk1g_b vdd vss | clock buffers shared by both serializers |
| `serializer` | SPICE | d[7:0] clk250 clk500 clk1g clk1g_b q q_b vdd vss | 8:4 at 250 MHz, 4:2 at 500 MHz, 2:1 at 1 GHz |
| `driver_leg` | xschem | d_main d_post tap up down pad vdd vss | one SST unit with its own pull-up and pull-down enables |
| `predriver` | xschem | in out vdd vss | one node of the fan-out tree to the legs |
| `driver_side` | SPICE | d_main d_post tap[63:0] up[63:0] down[63:0] pad vdd vss | 64 legs, fan-out, pad wiring, pad and ESD |
| `esd_pad` | xschem | pad vdd vss | kit diodes and pad plate, 200 fF |
| `replica` | SPICE | up[63:0] down[63:0] rzq sel x half vdd vss | 1:16 pull-up and pull-down units, VDD/2 divider |
| `strongarm` | xschem | inp inn refp refn clk outp outn vdd vss | four-input StrongARM with SR latch |
| `sense_mux` | xschem | pad_p pad_n mid sel[1:0] out vdd vss | one pad, or the ladder middle for the trim, onto the sampler |
| `ladder` | xschem | tap_p[6:0] tap_n[6:0] ref_p ref_n mid vdd vss | ratio string of 304 res_high_po units, 73 taps, two tap muxes |
| `phase_mux` | xschem | ph[15:0] sel[3:0] gate clk_s vdd vss | glitch-free choice of one of sixteen phases |
| `decimator` | xschem | d clk_s clk_word restart q vdd vss | keeps every eighth decision for the word clock |
| `channel` | SPICE | in_p in_n out_p out_n | host trace and connector, our own RLGC model |

The serializer has a complementary output `q_b`, so that side N of the driver gets its data with balanced edges. The ladder no longer carries a bench reference current. It is a string from VDD to VSS, so its threshold step is a fixed ratio of the supply at every process corner (see `doc/design_review.rst`, case C2).

The logic in `rtl/` is synthesisable SystemVerilog: the PRBS7 and PRBS31 generators and the 16:8 stage. In the lane it runs in Icarus through ngspice's `d_cosim`, and its bytes reach the serializers through kit inverters with real edges.

## Calibration

The pull-up replica is balanced against the 800 ohm bench precision resistor (50 ohm times the scale of 16) at VDD/2, then the pull-down replica against a second pull-up replica carrying the found code, as in the DDR ZQ scheme. Only the branch being compared conducts. One StrongARM at 125 MHz compares the selected replica node with VDD/2 from a kit divider.

The calibration comparator's own offset is not small enough to leave untrimmed: 20 mV at 1.71 V moves the pull-up by 4.7%. So the comparator is nulled at bring-up with both inputs on VDD/2, in the same way as the scan sampler is trimmed, and the calibration bench runs with fixed-seed mismatch and holds its worst impedance to 45 to 55 ohm. Neither the null nor that bench is built yet, and both stand on the pending list. Until the logic lands, the lane takes its codes from a search on the transistor replica at its corner (`benches/replica_codes.py`).

## Lane bench

`benches/lane.py` builds the whole transistor lane deck at a corner, finds the calibration codes on the transistor replica, and runs PRBS7 through serializers, drivers, pads and channel to the far end. After a three-word preamble it compares 128 far-end bits with the PRBS7 sequence, steps the pull-up and pull-down codes by one unit at a word boundary part-way through, and prints the far-end eye, the energy per bit of the slice supply, and the decisions of the scan sampler on `pad_p` at threshold code 0. Bench clocks and data are shaped by kit inverters on a supply of their own, so the slice supply carries only the slice's current.

Under sign-off the bench reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Run by hand it builds its own typical header.

## Building and testing

Required tools, all on the machine image: ngspice 45 with the Icarus shim, xschem, Icarus Verilog 13, Python 3 with venv, and `signoff`, the project's sign-off command. The kit is read from `$PDK_ROOT/sky130A`.

| Command | What it does |
|---|---|
| `make setup` | Python venv in `build/venv` with numpy, matplotlib and pytest |
| `make cells` | xschem netlists of the leaf cells into `build/cells` |
| `make rtl` | the logic, compiled for co-simulation |
| `make lane` | the typical lane, and its far-end eye plot in `doc/eye_typical.png` |
| `make budget` | the numpy de-emphasis and eye budget on the project channel |
| `make test` | the unit tests, then `signoff run signoff/lane.toml` |

`make test` is the test command, and `.ci/run` installs what it needs and runs it on a clean clone. `scripts/ngsim DECK` runs a block bench by hand at typical.

## Documents

- `doc/design_review.rst`: findings of the plan's review, with the case, fix and covering test of each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/budget.md`: the de-emphasis choice and the eye budget on our channel.
