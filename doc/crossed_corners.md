# Crossed corners

The locked corners pair each process corner with one temperature, one supply and one set of passives: tt at 1.8 V and 25 C, ss at 1.71 V and 125 C with resistors and capacitors high, ff at 1.89 V and -40 C with resistors and capacitors low. The specification's range (1.8 V ±5 %, -40 to 125 C) also allows the crossings between them, so each block's shortest bench was run once more, outside CI, at four crossed corners:

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 125 | low |
| ss_rc_low | ss | 1.71 | 125 | low |
| ff_rc_high | ff | 1.89 | -40 | high |

The locked corners stay as they are. These runs gate nothing, and a miss here is listed with the open items.

## How the runs are made

`scripts/crossed_corners.py` writes `build/crossed/crossed.toml`, which includes `signoff/lane.toml` and adds the four crossings as corners of their own. signoff then builds each run's header exactly as for a locked corner (the kit's continuous models, the `ss` or `ff` corner files and the `rescap` file of the chosen resistors and capacitors), so no header of our own is needed. Every bench runs as

```
signoff sim build/crossed/crossed.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossed/CROSSING/BENCH/signoff
```

two at a time, each in its own folder. The script keeps signoff's verdict on each row (met, missed or not measured) and the CPU time of the run, and writes the table below to `build/crossed/table.md`. `--skip-done` keeps the runs that finished and runs the rest, and `--table-only` rewrites the table.

A few rows fix their own conditions, so a crossing changes less there:
- The `legs` and `calibration` rows sweep -40 and 125 C at every corner, so at those benches a crossing differs from the locked corner in supply and passives only.
- The model's drift ramp runs from 25 C and 1.8 V to 125 C and 1.71 V at every corner, so it sees the crossing's transistors and passives but not its temperature.
- The channel is a board model that no corner moves, and it gives the same figures everywhere.

Left out: the whole lane (about half an hour of CPU a run), the logic benches `reset` and `logic` (RTL, no corner), and the rows that take mismatch samples (`sampler_offset`, `zout_calibrated_mismatch`), which run at tt.

## Results

Each cell gives signoff's verdict on the row at that crossing and its worst figure there, in the row's unit. "not measured" marks a run that gave no figure, which counts as a miss.

The sense mux row and the threshold row at ff_hot come from later runs of the same script on the same cells, after the two benches moved to the pads' real levels: the sense mux bench now takes the worst of five pad levels from 45/190 to 145/190 of VDD and the middle path, and the threshold bench drives the idle pad with the driver's levels and also reads the held taps with the scanned pad low. The other threshold cells are from the earlier benches.

| Bench | Row | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| channel | channel_loss | at least 14, at most 14.5 dB | met, 14.25 | met, 14.25 | met, 14.25 | met, 14.25 |
| channel | channel_pulse | at most 5 % | met, 0.163 | met, 0.163 | met, 0.163 | met, 0.163 |
| legs | legs_50_up | at least 40, at most 60 legs | met, 58.76 | met, 42.37 | met, 43.03 | met, 57.98 |
| legs | legs_50_down | at least 40, at most 60 legs | met, 59.2 | met, 40.77 | met, 40.98 | met, 58.39 |
| strongarm | comparator_errors_125m | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g | at most 0 decisions | **missed**, 5 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g_pmos | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| ladder | ladder_step | at most 12.5 mV | met, 11.25 | met, 11.25 | met, 11.25 | met, 12.43 |
| ladder | ladder_span | at least 400 mV | met, 405 | met, 405 | met, 405 | met, 447.6 |
| sense_mux | sense_mux_bandwidth | at least 2 GHz | met, 3.788 | met, 3.375 | met, 2.456 | met, 5.988 |
| threshold | scan_threshold | at most 0.5 half steps | **not measured** | **missed**, 0.8148 | met, 0.4378 | met, 0.3134 |
| phase_mux | phase_runts | at most 0 pulses | met, 0 | met, 0 | met, 0 | met, 0 |
| phase_mux | phase_codes | at least 16 codes | met, 16 | met, 16 | met, 16 | met, 16 |
| decimator | decimator_errors | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| driver | deemphasis_range | at least 6 dB | met, 6.665 | met, 6.657 | met, 6.655 | met, 6.681 |
| driver | deemphasis_step | at most 1.1 dB | met, 0.92 | met, 0.9155 | met, 0.9274 | met, 0.9228 |
| driver | return_loss | at least 16 dB | met, 18.81 | met, 20.17 | met, 19.36 | met, 19.32 |
| driver | tap_delay | at most 3 ps | met, 0.3359 | met, 0.1659 | met, 0.2947 | met, 0.1772 |
| calibration | zout_calibrated | at least 45, at most 55 ohm | met, 52.1 | met, 52.74 | met, 53.37 | met, 52.6 |
| model | drift_zout | at least 45, at most 55 ohm | met, 47.75 | met, 52.37 | met, 47.35 | met, 48.38 |
| model | drift_prbs31_errors | at most 0 bits | met, 0 | met, 0 | met, 0 | met, 0 |
| model | drift_prbs31_bits | at least 1e+06 bits | met, 1.057e+06 | met, 1.057e+06 | met, 1.057e+06 | met, 1.057e+06 |
| model | jitter_generation | at most 0.15 UI | met, 0.097 | met, 0.0969 | met, 0.0973 | met, 0.0967 |
| model | jitter_generation_deemphasis | at most 0.15 UI | met, 0.1006 | met, 0.1025 | met, 0.1046 | met, 0.0995 |
| serializer | serializer_errors | at most 0 bits | met, 0 | met, 0 | met, 0 | met, 0 |
| serializer | clock_duty | at least 49.5, at most 50.5 % | met, 50 | met, 50.01 | met, 50.01 | met, 50.02 |
| serializer | serializer_skew | at most 3 ps | met, 1.863 | met, 2.056 | met, 2.035 | met, 1.716 |
| serializer | serializer_jitter | at most 10 ps | met, 9.15 | met, 4.58 | met, 6.61 | met, 3.38 |

## Misses and their causes

Every run below was read from its own log and folder under `build/crossed/final/`.

**NMOS StrongARM at ss_cold (`comparator_errors_1g`, 5 of 24).** A small decision right after a large one of the other sign is not resolved before the clock returns, and the SR latch keeps the old decision. At ss, -40 C and 1.71 V the input pair at VDD/2 has little overdrive and the regeneration time constant is about 60 ps, so a 2 mV decision ends about 280 ps after a 200 mV one (dead band of about 1.45 mV at 1 GHz on a slow ramp, cut-down bench by hand). Input devices of 6/0.15 um with a 12 um tail met the row here and at every locked corner, but the larger pair kicked back harder into the ladder and the sense mux, whose source impedances differ, and the scan threshold's span-end error rose to 0.56 half steps at ss. Inputs of 5/0.15 and 4/0.15 um with the same tail gave 4 and 5 of 24. The cell is as before, and the row needs a faster output latch or a preamplifier. Note that the decimator takes each decision at the next rising edge of `clk_s`, 1 ns after the sampling edge, so the bench's read point is earlier than the block's own consumer.

**Scan threshold at ss_cold (`scan_threshold`, not measured).** With the scan sampler and the decimator together, neither Newton nor source stepping finds the operating point at -40 C, and every run falls back to ngspice's transient operating point, which takes minutes a run and leaves the ladder's held tap about 2.2 mV below VDD/2. The bench did not finish within signoff's 30 minutes (1,804 CPU s). The sense mux's dead zone, one of the two causes found in the first set, is gone.

**Scan threshold at ff_hot (`scan_threshold`, 0.81 half steps).** With its gate at VSS the native middle path of the sense mux leaks about 0.35 uA from the ladder's middle whenever the scanned pad sits at VDD/4, and the held taps then move against the ladder's ratio by up to 2.56 mV at the span end. Against the held taps alone the bench gives 0.36 half steps. A standard-threshold device in series with each path and the same devices in the ladder's ref switch brought it to 0.37 half steps, but cut the sense mux bandwidth at ss_cold to 1.42 GHz, so the cells stay native (the list of design failures has the runs).

The PMOS StrongARM (6 of 24 in the first set) now meets its row here with a low-threshold regeneration pair of 2/0.35 um, the sense mux (0.82 GHz) meets with native NMOS switches, the serializer's skew hot at ff (4.53 ps) meets with the cross pair's PMOS at 2.2 um, and the model bench at ff with high passives gives its figures since its pulse run starts from a settled state. `doc/failures.md` has each case.

## The run

The set was run by `scripts/crossed_corners.py` on the tree of commit 49d9d4a, two simulations at a time, with

```
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --crossing ss_cold --crossing ff_hot --out build/crossed/final
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --crossing ss_rc_low --crossing ff_rc_high --out build/crossed/final
build/venv/bin/python scripts/crossed_corners.py --table-only --out build/crossed/final
```

The ss_cold and ff_hot runs started at about 23:10 UTC on 2026-12-20, before that commit was made, on a working tree whose cells and benches were already the commit's (each run's `run.json` lists the files that differed from the commit before it), and the other two crossings ran from 00:24 UTC, partly beside the clean-clone CI run and two small runs by hand.

CPU time of the runs in the table, by bench and crossing (8,611 CPU s in all):

| Bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| channel | 64 CPU s | 63 CPU s | 111 CPU s | 105 CPU s |
| legs | 46 CPU s | 37 CPU s | 50 CPU s | 40 CPU s |
| strongarm | 59 CPU s | 65 CPU s | 92 CPU s | 110 CPU s |
| ladder | 132 CPU s | 49 CPU s | 54 CPU s | 130 CPU s |
| sense_mux | 40 CPU s | 31 CPU s | 33 CPU s | 34 CPU s |
| threshold | 1804 CPU s | 171 CPU s | 166 CPU s | 404 CPU s |
| phase_mux | 70 CPU s | 75 CPU s | 94 CPU s | 93 CPU s |
| decimator | 27 CPU s | 26 CPU s | 28 CPU s | 39 CPU s |
| driver | 451 CPU s | 424 CPU s | 601 CPU s | 1199 CPU s |
| calibration | 73 CPU s | 70 CPU s | 88 CPU s | 80 CPU s |
| model | 196 CPU s | 228 CPU s | 202 CPU s | 203 CPU s |
| serializer | 138 CPU s | 138 CPU s | 84 CPU s | 93 CPU s |
