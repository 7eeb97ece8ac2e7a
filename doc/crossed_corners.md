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

Each cell gives signoff's verdict on the row at that crossing and its worst figure there, in the row's unit. "not measured" marks a run that gave no figure, which counts as a miss. Every bench ran on the cells of this tree, with the leg's static tap select, and the driver's edge rows come from their own bench, `driver_edges`.

| Bench | Row | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| channel | channel_loss | at least 14, at most 14.5 dB | met, 14.25 | met, 14.25 | met, 14.25 | met, 14.25 |
| channel | channel_pulse | at most 5 % | met, 0.163 | met, 0.163 | met, 0.163 | met, 0.163 |
| legs | legs_50_up | at least 40, at most 60 legs | met, 58.76 | met, 42.37 | met, 43.02 | met, 57.98 |
| legs | legs_50_down | at least 40, at most 60 legs | met, 59.2 | met, 40.77 | met, 40.97 | met, 58.39 |
| strongarm | comparator_errors_125m | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g | at most 0 decisions | **missed**, 5 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g_pmos | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| ladder | ladder_step | at most 12.5 mV | **not measured** | met, 11.25 | met, 11.25 | met, 12.43 |
| ladder | ladder_settling_jump | at most 0.1 half steps | **not measured** | met, 0.003093 | met, 0.001013 | met, 0.004825 |
| ladder | ladder_settling_code | at most 0.1 half steps | **not measured** | met, 0.001564 | met, 0.01397 | met, 0.008814 |
| ladder | ladder_span | at least 400 mV | **not measured** | met, 405 | met, 405 | met, 447.6 |
| sense_mux | sense_mux_bandwidth | at least 2 GHz | met, 3.788 | met, 3.375 | met, 2.456 | met, 5.988 |
| threshold | scan_threshold | at most 0.5 half steps | **not measured** | **missed**, 0.8148 | met, 0.4392 | met, 0.3317 |
| phase_mux | phase_runts | at most 0 pulses | met, 0 | met, 0 | met, 0 | met, 0 |
| phase_mux | phase_codes | at least 16 codes | met, 16 | met, 16 | met, 16 | met, 16 |
| decimator | decimator_errors | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| driver | deemphasis_range | at least 6 dB | met, 6.664 | met, 6.665 | met, 6.653 | met, 6.678 |
| driver | deemphasis_step | at most 1.1 dB | met, 0.9194 | met, 0.9213 | met, 0.9225 | met, 0.9247 |
| driver | return_loss | at least 16 dB | met, 18.81 | met, 20.18 | met, 19.36 | met, 19.32 |
| driver_edges | tap_delay | at most 3 ps | met, 0.2298 | met, 0.1864 | met, 0.1994 | met, 0.1745 |
| driver_edges | tap_delay_map | at most 3 ps | **missed**, 4.485 | met, 2.585 | **missed**, 4.543 | met, 1.38 |
| driver_edges | edge_balance | at most 10 ps | met, 9.657 | **missed**, 11.57 | met, 6.197 | met, 2.565 |
| calibration | zout_calibrated | at least 45, at most 55 ohm | met, 52.1 | met, 52.74 | met, 53.37 | met, 52.6 |
| model | drift_zout | at least 45, at most 55 ohm | **not measured** | met, 52.07 | met, 47.23 | met, 48.34 |
| model | drift_prbs31_errors | at most 0 bits | **not measured** | met, 0 | met, 0 | met, 0 |
| model | drift_prbs31_bits | at least 1e+06 bits | **not measured** | met, 1.057e+06 | met, 1.057e+06 | met, 1.057e+06 |
| model | jitter_generation | at most 0.15 UI | **not measured** | met, 0.0817 | met, 0.1016 | met, 0.0794 |
| model | jitter_generation_deemphasis | at most 0.15 UI | **not measured** | met, 0.0848 | met, 0.1047 | met, 0.082 |
| serializer | serializer_errors | at most 0 bits | met, 0 | met, 0 | met, 0 | met, 0 |
| serializer | clock_duty | at least 49.5, at most 50.5 % | met, 50 | met, 50.01 | met, 50.01 | met, 50.02 |
| serializer | serializer_skew | at most 3 ps | met, 1.863 | met, 2.056 | met, 2.035 | met, 1.716 |
| serializer | serializer_jitter | at most 10 ps | met, 9.15 | met, 4.58 | met, 6.61 | met, 3.38 |

## Misses and their causes

Every run below was read from its own log and folder under `build/crossed/`. In short, at the crossings on the cells of this tree the NMOS StrongARM at ss_cold, the ladder, the threshold and the model at ss_cold, the threshold at ff_hot, the leg's tap delay at both slow crossings and its edge balance at ff_hot fail; every other row is met. Each miss is listed in `signoff/pending`.

**NMOS StrongARM at ss_cold (`comparator_errors_1g`, 5 of 24).** A small decision right after a large one of the other sign is not resolved before the clock returns, and the SR latch keeps the old decision. At ss, -40 C and 1.71 V the input pair at VDD/2 has little overdrive and the regeneration time constant is about 60 ps, so a faster output latch or a preamplifier is needed (listed with its three attempts).

**Ladder and model at ss_cold (no figure).** After ngspice's true gmin stepping one code's DC threshold reads about 39 steps off, and in the settling transient the held tap is still 25 half steps from its settled level at the end of the jump wait. The model bench's walked settling run of the ladder ends with the tap 38% of its move away after 3.6 us, so the model bench stops there before its drift and jitter runs. 1 Tohm from every node to ground made the operating points converge but read a span of -148 mV, since at -40 C the hold nodes are held by less leakage than that. The earlier run, before the ladder bench had its walked settling transient, met the static rows there. The cause is not found yet.

**Scan threshold at ss_cold (not measured).** Every operating point falls back to ngspice's transient operating point, and the run had not finished after its 30 minutes (1,561 CPU s).

**Scan threshold at ff_hot (`scan_threshold`, 0.81 half steps).** With its gate at VSS the native middle path of the sense mux leaks about 0.35 uA from the ladder's middle whenever the scanned pad sits at VDD/4, and the held taps then move against the ladder's ratio by up to 2.56 mV at the span end. A standard-threshold device in series with each path and the same devices in the ladder's ref switch brought it to 0.37 half steps, but cut the sense mux bandwidth at ss_cold to 1.42 GHz, so the cells stay native (the list of design failures has the runs).

**Tap delay at ss_cold and ss_rc_low (`tap_delay_map`, 4.49 and 4.54 ps).** With slow transistors at 1.71 V the post steps reach the pad 4.5 ps off 1 UI at some map states, against 2.15 ps at the locked ss, at both temperatures. No change has been tried yet.

**Edge balance at ff_hot (`edge_balance`, 11.57 ps).** The restore inverter between the tap select and the NAND and NOR balances the stacked NMOS of those gates against its own PMOS at the three locked corners (2.04 to 4.63 ps). Fast transistors at 125 C and 1.71 V upset that balance by 11.6 ps, and ss_cold by 9.7 ps. No change has been tried yet.

## The run

The set was run by `scripts/crossed_corners.py` on the working tree that became the commit of this page (e6474a8), on the schematic side before it was drawn, with the leg's static tap select, two simulations at a time in each of several invocations, beside hand runs of the lane and the driver benches:

```
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --crossing ss_cold --crossing ff_hot --bench ... (every bench but driver and driver_edges)
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --crossing ss_rc_low --crossing ff_rc_high --bench ... (the same)
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --bench driver --bench driver_edges --crossing ss_cold --crossing ff_hot
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --bench driver --bench driver_edges --crossing ss_rc_low --crossing ff_rc_high
build/venv/bin/python scripts/crossed_corners.py --table-only
```

The runs started between 11:22 and 11:49 UTC on 2026-12-21 and ended at 12:30 UTC, but for the last ladder run at ss_cold. The ladder at ss_cold ran once more through the script with 1 Tohm to ground on every node, and then again without it, which is the bench of this tree and the run in the table. Up to twelve simulations ran at once, so the CPU times below are inflated against a quiet machine.

CPU time of the runs in the table, by bench and crossing (12513 CPU s in all):

| Bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| channel | 108 CPU s | 108 CPU s | 107 CPU s | 110 CPU s |
| legs | 61 CPU s | 72 CPU s | 62 CPU s | 78 CPU s |
| strongarm | 117 CPU s | 113 CPU s | 113 CPU s | 120 CPU s |
| ladder | 257 CPU s | 137 CPU s | 127 CPU s | 246 CPU s |
| sense_mux | 84 CPU s | 72 CPU s | 72 CPU s | 86 CPU s |
| threshold | 1561 CPU s | 317 CPU s | 350 CPU s | 602 CPU s |
| phase_mux | 138 CPU s | 126 CPU s | 125 CPU s | 135 CPU s |
| decimator | 47 CPU s | 44 CPU s | 48 CPU s | 48 CPU s |
| driver | 185 CPU s | 175 CPU s | 185 CPU s | 309 CPU s |
| driver_edges | 402 CPU s | 410 CPU s | 467 CPU s | 386 CPU s |
| calibration | 91 CPU s | 104 CPU s | 96 CPU s | 92 CPU s |
| model | 520 CPU s | 952 CPU s | 801 CPU s | 917 CPU s |
| serializer | 158 CPU s | 154 CPU s | 154 CPU s | 166 CPU s |
