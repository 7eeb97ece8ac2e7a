# Slice model

`corsift_model` is a real-number SystemVerilog model of the analog slice, run in Verilator 5.046. It takes the logic's outputs and returns the calibration comparator's and the scan sampler's decisions, and it carries every bit to the far end, so the logic runs on it unchanged.

## How it works

Each driver side is a Thevenin source. A leg on the main stream pulls up on a 1 and down on a 0, a leg on the post tap does the same with the inverted bit before, and side N carries the complement of side P. With n_up legs pulling up and n_down pulling down, a side has

    G = n_up g_up(T, V) + n_down g_down(T, V),    V_open = VDD n_up g_up / G

The unit conductances follow temperature and supply as

    g(T, V) = g0 (1 + t1 dT + t2 dT^2)(1 + s1 dV + s2 dV^2),    dT = T - 25 C, dV = V - 1.8 V

with g0 and the coefficients measured at the corner (pull-up at 3/4 VDD, pull-down at 1/4 VDD, the pad levels of a 50 ohm side into a matched line). The two sides drive the 100 ohm far end through the channel's DC resistance, and for every bit the DC solution gives the far-end voltage and both pad voltages. The far end and the pads are these levels convolved with pulse responses sampled at 1/16 UI, taken from a transient of both transistor driver sides, pads, channel and far end with one isolated bit. Each response is scaled to unit DC gain, so a steady pattern lands exactly on its DC level. Because the levels come from the leg counts, de-emphasis, impedance steps and the pull-up and pull-down imbalance all reach the far end and the pads.

A far-end slicer at the pulse peak feeds its own PRBS31 check (x^31 + x^28 + 1, self-synchronising, locked after 64 clean bits). The far-end eye is kept against the bits sent at all sixteen phases, and every zero crossing of the differential pad voltage is written with its timing error for the jitter estimate.

The replica units are the leg's conductance divided by the measured replica ratio S(T, V), in the same form as g. Branch 0 puts pull-up replica A against the precision resistor, branch 1 the pull-down replica against pull-up replica B at the same up code. The comparator adds its offset, its trim (code x step, at most 3 mV a step) and seeded noise to the replica node against VDD/2:

    cal_above = (v_node - VDD/2 + offset + cal_trim x step + noise) > 0

The ladder tap stands (tap_index - 78) VDD/304 from the middle. The selected sampler (NMOS-input for `sampler_lower` = 0, PMOS-input for 1) decides

    scan_bit = (v_sensed - VDD/2 + offset + noise) > (v_tap - VDD/2)

where the sensed input is `pad_p`, `pad_n` or the ladder middle itself.

## Timing

Inputs are taken on the rising edge of `clk250` and used at its falling edge. There `clk_word` is high only after a word clock edge, which marks the first byte of a word. A byte plays at the pad from the rising edge that takes it, and the codes and tap selects that stand half a `clk250` cycle after a word clock edge apply to the 16 bits of that word.

| Decision | Taken on | Taken in by the logic |
|---|---|---|
| `cal_above` | the codes and calibration settings that stand during word w | at the word clock edge that starts word w + 2, two edges after the settings were set |
| `scan_bit` | the pad of word w at sample 16 b + 16 floor(c/16) + 2 phase_sel + 32 slip, b being the word's first bit and c the pad pulse peak in 1/16 UI samples | at the word clock edge that starts word w + 3, plus `scan_latency_words` words |

Both outputs change half a `clk250` cycle after a word clock edge, so they never race the logic's own edge. With the pad peak in sample c, phase code (c mod 16)/2 samples the middle of bit 16 w and eight codes later the middle of bit 16 w + 1.

The sampler fires every 2 UI and the decimator keeps every eighth decision. While `phase_gate` is 0 it misses four sampler edges a byte, so the kept decision slips by four sampler cycles for every gated byte until `decim_restart`. After a restart the next two words are discarded and `scan_bit` holds.

## Ports

| Port | Dir | Type | Meaning |
|---|---|---|---|
| clk250, clk_word | in | logic | clocks, `clk_word` rising with every other `clk250` rising edge |
| main, post | in | logic [7:0] | bytes to the serializers, bit 0 first |
| up, down, tap | in | logic [63:0] | leg enables and post-tap selects |
| cal_branch, cal_null, cal_trim | in | logic, logic, logic [5:0] | replica branch, comparator null, signed comparator trim |
| cal_above | out | logic | calibration comparator decision |
| sense_sel, tap_index, sampler_lower | in | logic [1:0], [7:0], logic | sense mux, ladder tap, PMOS-input sampler |
| phase_sel, phase_gate, decim_restart | in | logic [3:0], logic, logic | sampler phase, phase gate, decimator restart |
| scan_bit | out | logic | decimated sampler decision |
| temperature, supply | in | real | die temperature (C) and slice supply (V), read every byte |
| rzq_open | in | logic | 1 opens the precision resistor |
| measure | in | logic | 1 collects the far-end check, eye, impedance range and crossings |
| violations | out | int | assertions that failed |
| far_bits, far_errors | out | longint | PRBS31 bits checked and errors at the far end while `measure` is 1 |
| far_locked | out | logic | the far-end PRBS31 check has locked |
| words | out | longint | words taken |
| zout_lowest, zout_highest | out | real | lowest and highest pull-up or pull-down impedance while measuring and locked (ohm) |
| eye_height, eye_width | out | real | far-end eye while measuring (V, UI) |

The module parameter `PARAMS` or the plusarg `+model_params=FILE` names the parameter file, and the model stops if the file is missing or holds a line it does not know. Other plusargs are `+model_seed=N` (noise, default 1), `+model_trace=FILE` (codes, temperature, supply and impedance, one line every 64 words and at every code step), `+model_jitter=FILE` (pad crossings), `+model_samples=FILE` (DC levels and samples of every bit) and `+model_wave=FILE` (every far-end and pad sample at 1/16 UI while `measure` is 1, with the codes and the bit sent).

## Assertions

A failed assertion prints a line (the first 20) and counts in `violations`. The assertions are that codes and tap selects change only at a word boundary, `up`, `down` and `tap` are thermometer codes from leg 0, a tap never selects a leg that is not enabled both ways, the mean of the two codes less 2d is at least 18 and the smaller code less 2d at least 12 whenever a leg is on the post tap, temperature and supply lie in the measured range, the sense mux select is not 3, the ladder tap is at most 156, the phase changes one code at a time and only with the gate closed on both sides of the change, and each side's impedance stays inside the model's range (35 to 75 ohm) while the far end is checked.

## Parameters

The model bench writes its parameter file, `model_params.txt`, into its own run folder from block runs at its corner, and nothing is committed in its place. The logic bench makes the same block runs at typical for its second pass, and `tests/cases/model_params_typical.txt` is a copy of one such file, kept only as the input of the training tests. A line is `name value`, or `sample pulse_far|pulse_pad index value` for the pulse responses. The benches refuse a file that lacks any term of `PARAMETER_TERMS` in `benches/model.py` or gives one twice, so no run falls back on the reader's defaults.

| Term | Source |
|---|---|
| `leg_*`, `replica_*_scale_*` | nine DC operating points at the corner |
| `comparator_offset`, `sampler_upper_offset`, `sampler_lower_offset` | offset run at the corner, plus the sample furthest from it in the mismatch set |
| `comparator_trim_step` | the offset run's two operating points |
| `replica_pair_mismatch`, `divider_error` | replica run at the corner, plus the sample furthest from it in the mismatch set |
| `ladder_error` | the whole ladder cell at taps 6 and 150, the ends of the scan span |
| `channel_dc_ohm`, `pulse_samples`, `sample` lines | pulse run at the corner |
| `comparator_noise`, `sampler_noise` | assumed, 0.5 and 1 mV rms, since ngspice adds no device noise in a transient |
| `ladder_*`, `scan_latency_words`, `rzq_ohm`, `load_ohm`, `zout_*` | design values |

## Model bench

`benches/model.py` (bench `model`) measures the blocks at its corner through the corner's header and netlist, writes the parameter file into its run folder, trains the slice on the model, and runs the drift bench four times. The block runs are the nine DC operating points of one leg and one replica unit of each kind (-40, 25 and 125 C by 1.71, 1.8 and 1.89 V), the offset run, and one ngspice session of two transients at the codes that give 50 ohm at the corner. The first is 13 ns of both driver sides, pads, channel and far end with one isolated bit. The second is 6 ns of the same bit with the pads moved onto the far-end load alone, through 1 mohm links, so the kit and the driver sides are read once. The channel pulse is sampled over 24 UI and the reference-load pulse over 10 UI, each carried on by an exponential tail that holds the rest of its DC gain. Cutting the channel window from 12 ns after the bit to 11 moves the model's eye at tt by 2.1 mV, and to 10 by 3.2 mV, so it stays at 12.

Both transients start from an operating point reached by source stepping. At ff transistors, -40 C and high passives, gmin stepping ended on a false point, with the bench edge shapers at mid-rail and both pads at 0.94 V. The bench fails unless the far end and the pads hold their levels within 1 mV over the 1 ns lead-in before the bit.

The offset run bisects the decision points of the calibration comparator and both scan samplers together, in seven 2.2 ns transients from a DC-settled input, down to a 1 mV window. The comparator sees the replica node and the divider through 400 ohm. The samplers sit as the bring-up trim has them, with the sense mux on the ladder middle and the pads at their common mode through 25 ohm, and the tap is moved. Their clock runs two 1 GHz cycles and stops, and the second decision is read at 2.2 ns, as in the sampler bench, since the first one out of the operating point is weak. Two operating points at trim codes 0 and 16 give the trim step, as the reference pair's level difference a code.

The ladder's output side in the offset run is cut from the ladder cell in the bench's own netlist, line for line: the devices on the channel paths from `ref` and `mid` back to the held tap and `center` (the output switches, their dummies and any series devices), every device on the held tap (the hold capacitor and the last mux stage) and the capacitors on `center`. The string is replaced by its Thevenin source at the middle, a quarter of the cell's 304 units in series from a bench source, and the rest of the tap mux is left out, since it is static through a decision and the hold capacitor takes the kickback. Two whole cells, one a sampler, would add about 1,340 transistors to the comparator's and samplers' 620 at every time point of the nine runs. The cut fails the bench if the cell's unit count changes or its output side reaches a node that the deck does not connect. With it the samplers' nominal points come out at +-0.5 mV, the bisection's resolution, at tt and ss (signoff sim), against +19.5 and -24.5 mV at tt with the earlier hand copy of the switches.

A run without mismatch gives only the nominal decision points. So the offset run is repeated at eight fixed seeds with the kit's mismatch on, each a header that differs from the corner's only in `.param MC_MM_SWITCH=1` and its seed, and each offset in the parameter file is the nominal point plus the sample furthest from it. The replica run does the same for two pull-up replicas of the corner's code, each unit the replica's own, and for the replica's own VDD/2 divider cut from `spice/replica.spice`. The bench fails if the header has no `.param MC_MM_SWITCH=0` line to switch. Eight samples cost about 60 CPU s a corner (tt, signoff sim). Their worst is roughly the 89th percentile of each offset's magnitude, well short of a 3 sigma bound, so the model's margins on these terms are those of a typical bad die, not of the tail. The sampler bench's 24 samples remain the check on the trimmed offset itself.

| Figure | Meaning |
|---|---|
| `mismatch_samples` | samples in the mismatch set |
| `comparator_mismatch_mv`, `sampler_upper_mismatch_mv`, `sampler_lower_mismatch_mv` | the sample furthest from the nominal point, signed |
| `comparator_offset_mv`, `sampler_upper_offset_mv`, `sampler_lower_offset_mv` | the offsets in the parameter file, nominal plus that sample |
| `replica_pair_mismatch_pct`, `divider_error_pct` | the same for the replica pair and the divider |
| `ladder_error_pct` | the ladder's gain error at the scan span's ends |
| `comparator_noise_assumed_mv_rms`, `sampler_noise_assumed_mv_rms` | the assumed noise |

In the drift bench the logic brings the slice up at 25 C and 1.8 V with PRBS31, the background calibration on and de-emphasis k = 17/64. After 256 words the temperature ramps to 125 C and the supply to 1.71 V over 65,536 words, then holds for 512 words, with the far end checked throughout. All four runs use the corner's process:

| Run | Load on the pads | Post tap | Gives |
|---|---|---|---|
| `drift` | channel and far end | k = 17/64 | the drift rows, the training trace, channel-loaded jitter with the tap on |
| `plain` | channel and far end | off | channel-loaded jitter with the tap off |
| `reference_plain` | far-end load alone (100 ohm differential, 200 fF a side) | off | jitter generation |
| `reference` | far-end load alone | k = 17/64 | jitter with the post tap on |

Jitter generation is the transmitter's own jitter at its output into the reference load with the post tap off, so `jitter_gen_uipp` comes from the `reference_plain` run. This is the jitter that the budget in the architecture counts (clock random jitter, duty-cycle distortion, supply ripple and serializer data-dependent jitter), and every term but the clock's random jitter and the ripple's amplitude is measured at the bench's corner. With the post tap on, the pad has four levels, and an edge from the de-emphasized level crosses 0 V earlier than one from the full level. That is deterministic jitter of the tap itself, about a fifth of the edge time at k = 17/64, which the channel takes back out. It is printed as `jitter_gen_deemphasis_uipp`. With the tap on, we hold `jitter_gen_deemphasis_tap_removed_uipp` against the 0.15 UI budget. There the edges are sorted by the level they start from, the full level for an edge one bit after the last one and the de-emphasized level for any later edge, and each edge is taken against the mean of its own kind before the high-pass. The difference of the two means, the tap's own shift, is printed as `jitter_tap_shift_ps` (about -15 ps at tt, the de-emphasized edges being early). On the channel the pad crossings also carry jitter from the channel's reflections, since its input impedance is not flat with frequency, and those figures are kept under their own names.

| Figure | Meaning |
|---|---|
| `drift_zout_ohm` | printed twice: lowest and highest pull-up or pull-down impedance through the ramp |
| `drift_prbs31_errors`, `drift_prbs31_bits` | far-end PRBS31 errors and bits checked through the ramp |
| `drift_eye_height_mv`, `drift_eye_width_ui` | worst far-end eye over the ramp, at 1/16 UI |
| `jitter_gen_uipp` | jitter generation: total jitter at 1e-12 through the 1.2 MHz high-pass, pads into the reference load, post tap off |
| `jitter_gen_deemphasis_uipp` | the same with the post tap on at k = 17/64 |
| `jitter_gen_deemphasis_tap_removed_uipp`, `jitter_tap_shift_ps` | the same with each edge taken against the mean of the edges from its own starting level, and the shift between the two kinds |
| `jitter_gen_channel_uipp`, `jitter_gen_channel_deemphasis_uipp` | the same with the pads driving the channel, post tap off and on |
| `jitter_model_dj_ps` | peak to peak of the filtered pad crossings into the reference load, tap off, from the model (`_deemphasis`, `_channel` and `_channel_deemphasis` for the other runs) |
| `jitter_*_assumed_*` | clock random jitter 2 ps rms and supply ripple 20 mVpp, the two assumed terms |
| `jitter_dcd_ps`, `jitter_serializer_ddj_ps` | duty-cycle distortion and serializer data-dependent jitter on q - q_b, jitter run |
| `jitter_serializer_spread_ps`, `jitter_serializer_q_spread_ps` | peak to peak of the q - q_b crossings about the bit grid, and of q alone at VDD/2 as the serializer bench reads it |
| `jitter_supply_ps_per_mv`, `jitter_supply_serializer_ps_per_mv` | delay added per mV of supply drop, bench clock to pads and bench clock to q - q_b |
| `jitter_supply_ripple_ps` | the assumed ripple times the supply sensitivity |
| `jitter_run_cpu_s` | CPU time of the jitter run |
| `code_up_bringup`, `code_down_bringup`, `code_up_end`, `code_down_end` | codes after bring-up and at the end of the ramp |
| `train_*`, `model_eye_*`, `model_prbs7_*` | training at the corner's own temperature and supply, below |
| `unit_up_ohm`, `unit_down_ohm`, `replica_up_scale`, `replica_down_scale` | one leg and the replica ratio at the corner's own temperature and supply |
| `comparator_nominal_offset_mv`, `sampler_upper_nominal_offset_mv`, `sampler_lower_nominal_offset_mv`, `comparator_trim_step_mv` | the offset run's nominal decision points and trim step, before the mismatch terms |
| `train_trim_upper`, `train_trim_lower` | the samplers' trims found in training, in half steps |

The duty-cycle distortion, the serializer's data-dependent jitter and the supply sensitivity come from the jitter run (`benches/jitter_terms.py`), one transient of the clock buffers, both serializers and a cut of both driver sides at the bench's corner. As in the lane, the slice supply has its own source, and the bench clocks (squared sines) and bytes reach the cells through kit inverters on the bench supply. The bytes carry a 128-bit pattern, one PRBS7 period and a 0, which repeats every 16 bytes and keeps the longest runs at seven bits. After 8 bits of preamble, one period leaves at the corner's supply. Then the slice supply drops by 30 mV, and 24 more bits are compared once it has settled. Both serializers take the same bytes, the post one as the second load on the shared clocks.

A whole side is 1,352 transistors, so the run cuts each side to its root predriver and eight branch predrivers. One branch drives eight legs onto one strap, and the other seven are loaded by 136 fF, about the data inputs of their eight legs. So q and q_b see the side's own input load, and an edge passes the same predrivers and legs as in the side. The cut's pad carries a kit MIM capacitor for the pad cell and the other seven straps, and the far-end load is 50 s ohm and 200/s fF a side, with s = (code_up + code_down)/16, the side's enabled legs over the cut's eight, so the pads keep the whole side's time constant. We checked the cut once at ss against the same run with both whole sides (`benches/jitter_terms.py --full-sides`, codes 56 and 55, 40 compared bits, 534 CPU s against 144 for the cut on a loaded machine). The supply sensitivity was 0.7850 ps/mV with the whole sides and 0.7849 with the cut, the delay from q to the pads 528.6 and 528.7 ps, and the pads' data-dependent jitter 2.65 and 2.68 ps. The serializer's figures agreed within 0.01 ps.

Every crossing of q - q_b in the measured period is taken against the 500 ps bit grid, whose phase is the circular mean of all the crossings, and the edges are sorted by the parity of the bit they open, since the two halves of the 1 GHz clock send the even and the odd bits. The duty-cycle distortion is the distance between the two kinds' mean offsets. That is the peak-to-peak displacement it gives the edges, half the difference between the even and the odd bit widths. We take even against odd bits rather than rising against falling edges, because in a half-rate serializer the bit width follows the 1 GHz clock's duty cycle and the two legs of the last mux, while a rise and fall mismatch of q is met at the pads by the opposite one of q_b. The data-dependent jitter is the peak to peak of the offsets with each kind's mean taken out. Added up, the two are an upper bound on the spread of the crossings as they stand: at ss the last mux's history falls on the even bits alone (3.68 ps peak to peak, against 0.49 ps for the odd bits), so 1.68 and 3.68 ps are counted for a spread of 3.68 ps. Both are read on q - q_b, which the two sides turn into the pads' differential crossing. The serializer bench reads q alone at VDD/2, which holds its rise and fall mismatch too, and the same reading here is printed as `jitter_serializer_q_spread_ps` for comparison.

The supply sensitivity is the mean shift of the pads' differential crossings over the step, each against its twin one period earlier, which left from the same byte position with the same history, divided by the step. The bench clocks stay on the bench supply, so it holds the clock buffers, the serializer and the side. The run fails on a bit error, a missing or extra crossing, fewer than 8 edges of a kind or 8 compared edges, or a compared edge within 2 ns of the step.

The run at each corner, from `signoff sim` of the model bench on a loaded machine:

| Corner | DCD (ps) | DDJ (ps) | q alone (ps) | Supply, to pads and to q - q_b (ps/mV) | Run (CPU s) | `jitter_gen_uipp` |
|---|---|---|---|---|---|---|
| tt | 0.17 | 1.28 | 1.58 | 0.60, 0.22 | 119 | 0.0838 |
| ss | 1.68 | 3.68 | 6.87 | 0.79, 0.30 | 98 | 0.0992 |
| ff | 0.42 | 1.48 | 1.94 | 0.43, 0.15 | 128 | 0.0776 |

The serializer bench read 1.77, 6.61 and 3.38 ps on q alone at tt, ss and ff in the last clean-clone run. It drives the clocks from pulse sources and loads each output with a root predriver on a supply of its own and a lumped trunk. We have not traced the difference at ff.

The total jitter adds the deterministic parts and 2 Q sigma of the random jitter (Q = 7.03 at 1e-12):

TJ = DJ_model + R |S| + DCD + DDJ + 2 Q sigma_RJ

DJ_model is the peak to peak of the model's filtered pad crossings, S the supply sensitivity in ps/mV, DCD and DDJ the jitter run's terms, and R = 20 mVpp and sigma_RJ = 2 ps rms are assumed. The supply ripple is taken whole, as if its frequency lay above the high-pass corner, and the jitter run's terms pass the high-pass unchanged, since they repeat within a pattern period. The pad crossings are interpolated between samples 1/16 UI apart. Every edge of one kind falls at the same place between samples, so that error is common to the edges of a kind rather than spread. The training trace of the run is `training_trace.png` in the run folder, and `make trace` copies the typical one to `doc/training_trace.png`.

## Training for the lane

The transistor lane runs on the codes that the logic finds on the model at the same corner. `train(folder, header, netlist, corner, vdd, temp)` in `benches/model.py` makes the block runs, and then `build/model/train/Vtrain_bench` lets the logic bring the slice up at the corner's own temperature and supply, with PRBS7, the background loop off and k = 17/64. The bench reads the codes over the bus, switches the background loop on and waits for its first move, which it reads back as the step that the lane is to take. Last, the model carries the lane's own pattern on the found codes: the lane's data path (`rtl/lane_logic.sv`) sends alternating ones and zeros in reset and while its 16:8 stage fills, and then PRBS7 from the start of the sequence, and the step is taken at the start of word 4 with the post-tap legs of the stepped codes. The far-end samples go through the lane's own framing and `eye_opening`, on the 128 bits after the first 40, where the channel has settled from the start-up, so both eyes are measured by the same code on the same bits. The call took 116 CPU seconds at tt on a loaded machine before the mismatch set came in, nearly all of it in the block runs: about 75 in the pulse run and 25 in the offset run. The mismatch set and the ladder run added 59 CPU s to the model bench at tt (201.6 against 142.9 CPU s, signoff sim on the same machine), and the lane's call grows by the same amount at each corner.

| Key | Meaning |
|---|---|
| `code_up`, `code_down` | codes after bring-up |
| `post_legs` | legs on the post tap for k = 17/64 at those codes |
| `step_code`, `step_direction` | first move of the background loop: `"up"` or `"down"`, and +1 or -1 (`None` and 0 if none came in 2048 words) |
| `post_legs_stepped` | legs on the post tap after the step |
| `eye_height_mv`, `eye_width_ui` | the model's far-end eye of the lane pattern (mVppd, UI at 0 V) |
| `prbs7_errors`, `prbs7_bits` | far-end errors in those bits |

The model bench also reads the de-emphasis that the tap map gives at the codes that training found (`benches/trained_deemphasis.py`). Both drawn sides from the bench's netlist drive the far end's centre-tapped load, at the found codes and one unit either side of each, nine pairs in all. At each pair the run holds d = 0 and the two largest d that `rtl/tap_map.sv` sets over every k, read from the map itself in Icarus, and it prints the smallest largest de-emphasis (`deemphasis_trained_db`) and the largest last step (`deemphasis_trained_step_db`) from the settled levels, as the driver bench reads them.

The step must land at bit 0 of word 4 of the sequence, and `train` fails otherwise. `eye_height_model_error_pct(model_mv, lane_mv)` gives the disagreement in percent of the lane's eye height. In the lane bench the whole join is

    sys.path.insert(0, str(ROOT / "benches"))
    import model as slice_model
    trained = slice_model.train(folder / "model", header, netlist, corner, vdd, temp)
    error = slice_model.eye_height_model_error_pct(trained["eye_height_mv"], eye.height_mv)

## Margin scan

`make margin` (by hand, not in CI) runs the model bench at typical with `--margin doc/margin_scan.png`. After bring-up the logic scans `pad_p` once for each phase code, with the window's first and last phase set to that code, 64 decisions a point and PRBS7. Every scan finds its latency at threshold zero and walks the threshold up and down from there, so `SCAN_RESULT` gives the highest and lowest open code at that phase. The plot shows those ranges, converted at two ladder units a code, with every threshold point the scan visited. A point is marked with errors when any of its decisions differed from the bit sent. A phase whose decisions match no bit at threshold zero is closed and is drawn as a ring at 0 mV.

## Building

| Command | Result |
|---|---|
| `make model` (or `make -C model`) | the three images below |
| `make -C model check` | `build/model/check/Vmodel_check`, the model alone with fixed codes and a pattern or PRBS31 |
| `make -C model drift` | `build/model/drift/Vdrift_bench`, the logic on the model through bring-up and the drift ramp |
| `make -C model train` | `build/model/train/Vtrain_bench`, bring-up at one temperature and supply, the scan with `+scan`, the background step and the lane pattern |

Sources, in order: `slice_params.sv driver_side.sv calibration.sv eye_monitor.sv channel_response.sv prbs31_checker.sv corsift_model.sv`. Build with `--binary --timing --assert`, since without `--assert` Verilator drops the assertions.
