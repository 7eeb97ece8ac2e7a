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

Left out: the whole lane (about an hour of CPU a run), the logic benches `reset` and `logic` (RTL, no corner), and the rows that take mismatch samples (`sampler_offset`, `zout_calibrated_mismatch`), which run at tt.

## Results

Each cell gives signoff's verdict on the row at that crossing and its worst figure there, in the row's unit. "not measured" marks a run that gave no figure, which counts as a miss.

| Bench | Row | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| channel | channel_loss | at least 14, at most 14.5 dB | met, 14.25 | met, 14.25 | met, 14.25 | met, 14.25 |
| channel | channel_pulse | at most 5 % | met, 0.163 | met, 0.163 | met, 0.163 | met, 0.163 |
| legs | legs_50_up | at least 40, at most 60 legs | met, 58.76 | met, 42.37 | met, 43.03 | met, 57.98 |
| legs | legs_50_down | at least 40, at most 60 legs | met, 59.2 | met, 40.77 | met, 40.98 | met, 58.39 |
| strongarm | comparator_errors_125m | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g | at most 0 decisions | **missed**, 5 | met, 0 | met, 0 | met, 0 |
| strongarm | comparator_errors_1g_pmos | at most 0 decisions | **missed**, 6 | met, 0 | met, 0 | met, 0 |
| ladder | ladder_step | at most 12.5 mV | met, 11.25 | met, 11.25 | met, 11.25 | met, 12.43 |
| ladder | ladder_span | at least 400 mV | met, 405 | met, 405 | met, 405 | met, 447.6 |
| sense_mux | sense_mux_bandwidth | at least 2 GHz | **missed**, 0.8202 | met, 3.242 | met, 2.16 | met, 2.636 |
| threshold | scan_threshold | at most 0.5 half steps | **not measured** | met, 0.2654 | met, 0.1892 | met, 0.1855 |
| phase_mux | phase_runts | at most 0 pulses | met, 0 | met, 0 | met, 0 | met, 0 |
| phase_mux | phase_codes | at least 16 codes | met, 16 | met, 16 | met, 16 | met, 16 |
| decimator | decimator_errors | at most 0 decisions | met, 0 | met, 0 | met, 0 | met, 0 |
| driver | deemphasis_range | at least 6 dB | met, 6.667 | met, 6.657 | met, 6.656 | met, 6.68 |
| driver | deemphasis_step | at most 1.1 dB | met, 0.9209 | met, 0.9157 | met, 0.9274 | met, 0.9227 |
| driver | return_loss | at least 16 dB | met, 18.81 | met, 20.17 | met, 19.36 | met, 19.32 |
| driver | tap_delay | at most 3 ps | met, 0.3143 | met, 0.1743 | met, 0.2734 | met, 0.1503 |
| calibration | zout_calibrated | at least 45, at most 55 ohm | met, 48.86 | met, 52.74 | met, 52.04 | met, 51.57 |
| model | drift_zout | at least 45, at most 55 ohm | met, 47.6 | met, 52.81 | met, 47.16 | **not measured** |
| model | drift_prbs31_errors | at most 0 bits | met, 0 | met, 0 | met, 0 | **not measured** |
| model | drift_prbs31_bits | at least 1e+06 bits | met, 1.057e+06 | met, 1.057e+06 | met, 1.057e+06 | **not measured** |
| model | jitter_generation | at most 0.15 UI | met, 0.0969 | met, 0.0969 | met, 0.0971 | **not measured** |
| serializer | serializer_errors | at most 0 bits | met, 0 | met, 0 | met, 0 | met, 0 |
| serializer | clock_duty | at least 49.5, at most 50.5 % | met, 50 | met, 50 | met, 50 | met, 50.01 |
| serializer | serializer_skew | at most 3 ps | met, 2.1 | **missed**, 4.531 | met, 2.431 | met, 1.575 |
| serializer | serializer_jitter | at most 10 ps | met, 8.78 | met, 7.29 | met, 6.13 | met, 2.68 |

## Misses and their causes

Every run below was read from its own log and folder under `build/crossed/`. The trials named in each cause were made on copies of the run's netlist under `build/crossed/diag/`, and no cell, SPICE level or bench of the project was changed.

**NMOS StrongARM at ss_cold (`comparator_errors_1g`, 5 of 24).** At ss, -40 C and 1.71 V a decision that changes sign reaches half swing 660 to 780 ps after the buffered clock edge, and the bench reads it 680 ps after that edge (0.9 T after the bench's source edge). At the locked ss corner the same decisions take about 540 ps. Two parts are slow at the cold end: the regeneration, which splits `oa` and `ob` 300 to 480 ps after the edge because the input pair at its gate level of VDD/2 has little overdrive, and the SR latch, whose rising output comes through two series high-threshold PMOS of the library NOR (about 250 ps). On copies, low-threshold regeneration NMOS gained 20 to 40 ps, standard-threshold PMOS in the NOR latch 40 to 60 ps, and input devices of 0.3 um instead of 0.5 um a further 60 to 140 ps, which still left a 2 mV decision after a 200 mV one at 760 to 820 ps. Low-threshold input devices were 200 ps faster but read a -2 mV input wrong three times after a +200 mV one. The fix needs a faster regeneration (or a preamplifier), as the PMOS row at ss already asks. The first run, with input devices of 0.5 um, read 4 of 24, and the run with the committed cell (0.25 um) reads 5 of 24. Note that the decimator takes each decision at the next rising edge of `clk_s`, 1 ns after the sampling edge, so the bench's read point is earlier than the block's own consumer.

**PMOS StrongARM at ss_cold (`comparator_errors_1g_pmos`, 6 of 24).** During evaluation `oa` and `ob` rise only to about 0.7 V and split by less than 0.2 V before the clock returns, so the ±2 and ±5 mV decisions after a sign change never resolve. We read this as too little gate drive on the PMOS regeneration pair (standard threshold, 0.15 um) at ss and -40 C, because with the pair as low-threshold PMOS at the kit's least length for that device (0.35 um, 2 um wide) the copy made 0 of 24 errors, the latest decision at half swing just at the bench's read point. The cell before its latch pair went to low-threshold NMOS of 1 um made 12 of 24, and the committed cell makes 6 of 24.

**Sense mux at ss_cold (`sense_mux_bandwidth`, 0.82 GHz).** The transmission gates have a dead zone near mid-rail at ss, -40 C and 1.71 V. At the bench's pad level of 1.155 V the NMOS is off (threshold 0.98 V with body effect against 0.555 V of drive) and the PMOS passes 159 uS (threshold 1.07 V against 1.155 V). At the ladder middle (0.855 V) the switch is about 40 kohm. On copies, a low-threshold NMOS changed nothing (0.82 GHz), a PMOS of 8 um gave 1.21 GHz, and low-threshold PMOS at 0.35 um gave 1.94 GHz at 4 um and 2.84 GHz at 8 um. At 8 um the pad sees 59 fF through the selected switch (19 fF today) and 7.3 fF through an idle one (5.6 fF). We would take low-threshold PMOS of 6 to 8 um in all three switches, kept equal for the trim, and count the larger pad load in the driver's return loss.

**Scan threshold at ss_cold (`scan_threshold`, not measured).** With the NMOS StrongARM's input devices at 0.5 um the bench read 177.8 half steps: the NMOS-input sampler's trim ran to -31 codes without its decision changing, and its thresholds then sat up to 98 mV off the ladder. The PMOS-input sampler below the middle trimmed to code 0 and followed the ladder within 2.8 mV. Both blocks above act here: the sense mux leaves the sampler input on about 40 kohm at mid-rail, where the StrongARM's kickback moves it, and the NMOS StrongARM does not finish small decisions within the half cycle. With the committed cells (input devices at 0.25 um) the run had not finished after signoff's 30 minutes and gave no figure. The bench was not run again with a mended mux.

**Serializer at ff_hot (`serializer_skew`, 4.53 ps).** The mean skew is -4.07 ps on rising q edges and +4.53 ps on falling ones, so the rising edges of q and q_b lead the falling ones by about 4.3 ps at ff, 1.71 V and 125 C. The cross pair's PMOS to NMOS ratio (2.8 to 1.0 um) was set to help the rising edge, which the legs leave late at ff with 1.89 V and -40 C, and at the low supply and high temperature it helps it too much. The ratio (or the q driver's) needs setting for equal rising and falling delays over both ff conditions and ss. No trial was run.

**Model bench at ff_rc_high (no figure).** The pulse run's operating point needed gmin stepping, as DC points of the driver do at -40 C, and it came out drawing 0.99 A from the supply with both pads at 0.94 V, which we take for a crowbar in the fan-out (not traced further). The transient puts the pads right within 0.6 ns, but the far end has not left the operating point's level when the bit starts at 1 ns, so the bench computed a channel resistance of 91 Mohm and stopped, as it should. The pulse run should start from a settled state (supplies ramping from zero as in the lane, or a settling time before the bit that covers the channel's delay).

## The run

The set was run by `scripts/crossed_corners.py` on 2026-12-20, two simulations at a time on a machine shared with other runs. Most benches ran between 15:31 and 18:00 UTC on commit 931fbe0 with other blocks' working changes in the tree, and each run's `run.json` lists the files that differed from the commit when it started. The driver bench at all four crossings and the `strongarm` and `threshold` benches at ss_cold ran again between 17:58 and 18:32 UTC on commit 87db4b1, which holds the cells, the driver deck and the threshold deck as they are now, with

```
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --bench driver
build/venv/bin/python scripts/crossed_corners.py --jobs 2 --bench strongarm --bench threshold --crossing ss_cold
build/venv/bin/python scripts/crossed_corners.py --table-only
```

The other benches' runs were made with cells and decks that were then edited in the tree:
- The `sense_mux` run used the NMOS StrongARM with input devices of 0.5 um (0.25 um now).
- The `threshold` runs at ff_hot, ss_rc_low and ff_rc_high had the NMOS StrongARM at 0.25 um, as committed.
- `strongarm` at the three crossings other than ss_cold had the NMOS StrongARM at 0.5 um and the PMOS one as edited at 15:40 (low-threshold latch pair) or later.
- The `calibration` runs used the bench while its search was being changed to the logic's, so they are to be run again.

CPU time of the runs in the table, by bench and crossing (12,555 CPU s in all):

| Bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| channel | 120 CPU s | 122 CPU s | 102 CPU s | 106 CPU s |
| legs | 71 CPU s | 48 CPU s | 74 CPU s | 56 CPU s |
| strongarm | 204 CPU s | 153 CPU s | 196 CPU s | 219 CPU s |
| ladder | 133 CPU s | 138 CPU s | 76 CPU s | 347 CPU s |
| sense_mux | 54 CPU s | 132 CPU s | 64 CPU s | 80 CPU s |
| threshold | 1748 CPU s | 516 CPU s | 188 CPU s | 394 CPU s |
| phase_mux | 404 CPU s | 376 CPU s | 359 CPU s | 405 CPU s |
| decimator | 117 CPU s | 116 CPU s | 108 CPU s | 117 CPU s |
| driver | 575 CPU s | 554 CPU s | 579 CPU s | 1270 CPU s |
| calibration | 177 CPU s | 106 CPU s | 96 CPU s | 105 CPU s |
| model | 179 CPU s | 273 CPU s | 203 CPU s | 120 CPU s |
| serializer | 248 CPU s | 241 CPU s | 236 CPU s | 246 CPU s |
