# Crossed-corner runs

Each folder CROSSING/BENCH holds one `signoff sim` run of a block bench at a crossing of
process, supply, temperature and passives outside the three locked corners, made by
`make crossed` (benches/crossed.py). `command.txt` is the command, `console.log` its
output, `header.spice` the deck header that ran and `status.txt` the exit, the wall
time and whether every setting reached the header. Every figure comes from the
schematic. The crossings are set as follows.

| Crossing | Process | Temp (C) | vdd, vddq (V) | rfac, cfac |
|---|---|---|---|---|
| slow_cold | ss | 0 | 0.665 | 1.15 |
| fast_hot_low | ff | 100 | 0.665 | 0.85 |
| slow_passives_low | ss | 100 | 0.665 | 0.85 |
| fast_passives_high | ff | 0 | 0.735 | 1.15 |

The runs slow_cold/slicer, slow_cold/zq, slow_cold/preamp, slow_cold/dfe, fast_hot_low/slicer, fast_hot_low/zq, fast_hot_low/preamp, fast_hot_low/dfe, slow_passives_low/slicer, slow_passives_low/zq, slow_passives_low/preamp, slow_passives_low/dfe, fast_passives_high/slicer, fast_passives_high/zq, fast_passives_high/preamp, fast_passives_high/dfe used the tree of commit 1c22b0e.
The runs slow_cold/mixer, slow_cold/model, fast_hot_low/mixer, fast_hot_low/model, slow_passives_low/mixer, slow_passives_low/model, fast_passives_high/mixer, fast_passives_high/model used the tree of commit 9e594f6.

The runs ended as listed below, each with one ngspice process (DQ_JOBS=1). Exit 1
is signoff's exit when a row is missed.

| Crossing | Bench | Outcome | Wall (s) |
|---|---|---|---|
| slow_cold | slicer | exit 0 | 185 |
| slow_cold | zq | exit 0 | 42 |
| slow_cold | preamp | exit 0 | 90 |
| slow_cold | dfe | exit 0 | 251 |
| slow_cold | mixer | exit 0 | 1271 |
| slow_cold | model | exit 0 | 281 |
| fast_hot_low | slicer | exit 0 | 174 |
| fast_hot_low | zq | exit 0 | 41 |
| fast_hot_low | preamp | exit 0 | 83 |
| fast_hot_low | dfe | exit 0 | 248 |
| fast_hot_low | mixer | exit 0 | 1270 |
| fast_hot_low | model | exit 0 | 233 |
| slow_passives_low | slicer | exit 0 | 158 |
| slow_passives_low | zq | exit 0 | 39 |
| slow_passives_low | preamp | exit 1 | 83 |
| slow_passives_low | dfe | exit 0 | 276 |
| slow_passives_low | mixer | exit 0 | 1232 |
| slow_passives_low | model | exit 0 | 287 |
| fast_passives_high | slicer | exit 0 | 154 |
| fast_passives_high | zq | exit 0 | 40 |
| fast_passives_high | preamp | exit 1 | 83 |
| fast_passives_high | dfe | exit 0 | 313 |
| fast_passives_high | mixer | exit 0 | 1237 |
| fast_passives_high | model | exit 1 | 333 |

The table below lists every row that signoff judged in each run. A row stated at one
corner (preamp_power at tt) is judged at every crossing as well, because `--corner`
takes the place of each row's corners.

| Crossing | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| slow_cold | slicer | slicer_resolve | 37.19 ps | at most 50 | met |
| slow_cold | zq | zq_driver | 40.15 ohm | at least 36, at most 44 | met |
| slow_cold | zq | zq_offset_pos | 40.15 ohm | at least 36, at most 44 | met |
| slow_cold | zq | zq_offset_neg | 40.15 ohm | at least 36, at most 44 | met |
| slow_cold | zq | zq_offset_flags | 0 | at most 0 | met |
| slow_cold | zq | zq_offset_flags_neg | 0 | at most 0 | met |
| slow_cold | preamp | preamp_gain_flat | 1.18 % | at most 10 | met |
| slow_cold | preamp | preamp_gain | 1.732 | at least 1.5, at most 2 | met |
| slow_cold | preamp | preamp_peak_gain | 1.867 | at most 2 | met |
| slow_cold | preamp | preamp_bandwidth | 17.82 GHz | at least 8 | met |
| slow_cold | preamp | vref_tau | 0.784 ns | at most 1 | met |
| slow_cold | preamp | vref_current | 59.61 uA | at most 100 | met |
| slow_cold | preamp | preamp_power | 0.4157 mW | at most 1.7 | met |
| slow_cold | dfe | dfe_hold_patterns | 0 bits | at most 0 | met |
| slow_cold | dfe | dfe_zero_input | 0 transitions | at most 0 | met |
| slow_cold | dfe | dfe_modes | 0 bits | at most 0 | met |
| slow_cold | mixer | rx_mixer_monotonic | 1 | at least 1 | met |
| slow_cold | mixer | rx_mixer_step | 0.9327 ps | at most 1.5 | met |
| slow_cold | mixer | tx_mixer_monotonic | 1 | at least 1 | met |
| slow_cold | mixer | tx_mixer_step | 0.9256 ps | at most 1.5 | met |
| slow_cold | mixer | rx_mixer_inl | 3.738 deg | at most 8 | met |
| slow_cold | mixer | tx_mixer_inl | 3.724 deg | at most 8 | met |
| slow_cold | model | trained_margin | 0.5686 UI | at least 0.2 | met |
| fast_hot_low | slicer | slicer_resolve | 28.17 ps | at most 50 | met |
| fast_hot_low | zq | zq_driver | 39.85 ohm | at least 36, at most 44 | met |
| fast_hot_low | zq | zq_offset_pos | 39.85 ohm | at least 36, at most 44 | met |
| fast_hot_low | zq | zq_offset_neg | 39.85 ohm | at least 36, at most 44 | met |
| fast_hot_low | zq | zq_offset_flags | 0 | at most 0 | met |
| fast_hot_low | zq | zq_offset_flags_neg | 0 | at most 0 | met |
| fast_hot_low | preamp | preamp_gain_flat | 4.97 % | at most 10 | met |
| fast_hot_low | preamp | preamp_gain | 1.652 | at least 1.5, at most 2 | met |
| fast_hot_low | preamp | preamp_peak_gain | 1.68 | at most 2 | met |
| fast_hot_low | preamp | preamp_bandwidth | 22.2 GHz | at least 8 | met |
| fast_hot_low | preamp | vref_tau | 0.509 ns | at most 1 | met |
| fast_hot_low | preamp | vref_current | 80.93 uA | at most 100 | met |
| fast_hot_low | preamp | preamp_power | 0.6257 mW | at most 1.7 | met |
| fast_hot_low | dfe | dfe_hold_patterns | 0 bits | at most 0 | met |
| fast_hot_low | dfe | dfe_zero_input | 0 transitions | at most 0 | met |
| fast_hot_low | dfe | dfe_modes | 0 bits | at most 0 | met |
| fast_hot_low | mixer | rx_mixer_monotonic | 1 | at least 1 | met |
| fast_hot_low | mixer | rx_mixer_step | 0.9906 ps | at most 1.5 | met |
| fast_hot_low | mixer | tx_mixer_monotonic | 1 | at least 1 | met |
| fast_hot_low | mixer | tx_mixer_step | 0.9998 ps | at most 1.5 | met |
| fast_hot_low | mixer | rx_mixer_inl | 3.51 deg | at most 8 | met |
| fast_hot_low | mixer | tx_mixer_inl | 3.505 deg | at most 8 | met |
| fast_hot_low | model | trained_margin | 0.686 UI | at least 0.2 | met |
| slow_passives_low | slicer | slicer_resolve | 39.64 ps | at most 50 | met |
| slow_passives_low | zq | zq_driver | 39.79 ohm | at least 36, at most 44 | met |
| slow_passives_low | zq | zq_offset_pos | 39.79 ohm | at least 36, at most 44 | met |
| slow_passives_low | zq | zq_offset_neg | 39.79 ohm | at least 36, at most 44 | met |
| slow_passives_low | zq | zq_offset_flags | 0 | at most 0 | met |
| slow_passives_low | zq | zq_offset_flags_neg | 0 | at most 0 | met |
| slow_passives_low | preamp | preamp_gain_flat | 5.54 % | at most 10 | met |
| slow_passives_low | preamp | preamp_gain | 1.486 | at least 1.5, at most 2 | missed |
| slow_passives_low | preamp | preamp_peak_gain | 1.491 | at most 2 | met |
| slow_passives_low | preamp | preamp_bandwidth | 19.1 GHz | at least 8 | met |
| slow_passives_low | preamp | vref_tau | 0.584 ns | at most 1 | met |
| slow_passives_low | preamp | vref_current | 80.45 uA | at most 100 | met |
| slow_passives_low | preamp | preamp_power | 0.5838 mW | at most 1.7 | met |
| slow_passives_low | dfe | dfe_hold_patterns | 0 bits | at most 0 | met |
| slow_passives_low | dfe | dfe_zero_input | 0 transitions | at most 0 | met |
| slow_passives_low | dfe | dfe_modes | 0 bits | at most 0 | met |
| slow_passives_low | mixer | rx_mixer_monotonic | 1 | at least 1 | met |
| slow_passives_low | mixer | rx_mixer_step | 1.151 ps | at most 1.5 | met |
| slow_passives_low | mixer | tx_mixer_monotonic | 1 | at least 1 | met |
| slow_passives_low | mixer | tx_mixer_step | 1.148 ps | at most 1.5 | met |
| slow_passives_low | mixer | rx_mixer_inl | 7.572 deg | at most 8 | met |
| slow_passives_low | mixer | tx_mixer_inl | 7.567 deg | at most 8 | met |
| slow_passives_low | model | trained_margin | 0.5167 UI | at least 0.2 | met |
| fast_passives_high | slicer | slicer_resolve | 23.55 ps | at most 50 | met |
| fast_passives_high | zq | zq_driver | 40.82 ohm | at least 36, at most 44 | met |
| fast_passives_high | zq | zq_offset_pos | 39.62 ohm | at least 36, at most 44 | met |
| fast_passives_high | zq | zq_offset_neg | 39.62 ohm | at least 36, at most 44 | met |
| fast_passives_high | zq | zq_offset_flags | 0 | at most 0 | met |
| fast_passives_high | zq | zq_offset_flags_neg | 0 | at most 0 | met |
| fast_passives_high | preamp | preamp_gain_flat | 1.21 % | at most 10 | met |
| fast_passives_high | preamp | preamp_gain | 2.026 | at least 1.5, at most 2 | missed |
| fast_passives_high | preamp | preamp_peak_gain | 2.253 | at most 2 | missed |
| fast_passives_high | preamp | preamp_bandwidth | 20.66 GHz | at least 8 | met |
| fast_passives_high | preamp | vref_tau | 0.659 ns | at most 1 | met |
| fast_passives_high | preamp | vref_current | 66.08 uA | at most 100 | met |
| fast_passives_high | preamp | preamp_power | 0.5359 mW | at most 1.7 | met |
| fast_passives_high | dfe | dfe_hold_patterns | 0 bits | at most 0 | met |
| fast_passives_high | dfe | dfe_zero_input | 0 transitions | at most 0 | met |
| fast_passives_high | dfe | dfe_modes | 0 bits | at most 0 | met |
| fast_passives_high | mixer | rx_mixer_monotonic | 1 | at least 1 | met |
| fast_passives_high | mixer | rx_mixer_step | 1.467 ps | at most 1.5 | met |
| fast_passives_high | mixer | tx_mixer_monotonic | 1 | at least 1 | met |
| fast_passives_high | mixer | tx_mixer_step | 1.47 ps | at most 1.5 | met |
| fast_passives_high | mixer | rx_mixer_inl | 3.882 deg | at most 8 | met |
| fast_passives_high | mixer | tx_mixer_inl | 3.85 deg | at most 8 | met |
| fast_passives_high | model | trained_margin |  |  | not measured (1 of 1 runs gave no value: at ff cfac=1.15 rfac=1.15 temp=0.0 vdd=0.735 vddq=0.735, the command of bench model exited with 1: bench failed: slice_check: ngspice exited with 1; slice_check_retry1: ngspice exited with 1; slice_check_retry2: ngspice exited with 1; see build/crossed/fast_passives_high/model/spec/model/ff_cfac_1.15_rfac_1.15_temp_0.0_vdd_0.735_vddq_0.735/command.log) |
