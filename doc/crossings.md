# Corner crossings

The sign-off corners pair slow transistors with slow passives and fast with fast. We also run each block's shortest bench once at the crossings that the specified ranges (1.08 to 1.32 V, -20 to 85 C) allow. This is outside CI. The run is made by `python3 benches/crossings.py --jobs 1`, which writes `build/crossings/ricta_crossings.toml` (the modulator's configuration plus the new crossings as corners) and runs `signoff sim build/crossings/ricta_crossings.toml BENCH --corner NAME` for each bench and crossing. slow_cold is already a sign-off corner and is run as it stands. HBT corners follow the passives, and no HBT is in the design. Every figure below is from the schematic, with int1_sc carrying no wire-load estimate.

The two passive crossings are taken at 1.2 V and 27 C. No worse supply or temperature was searched for them.

## Findings

- Every row that was measured at a crossing is met. The smallest margins are ota1_gain at fast_hot_low (64.4 dB against 60 dB) and the mid-rail gates at slow_cold (3.92 kOhm against 5 kOhm).
- quantizer_check at slow_cold stopped with "comparator 0 has no trip inside its window in sweep 0" and nine more such errors, so quantizer_threshold and quantizer_thermometer were not measured there. The quantizer_check deck and the comparator were being changed while this ran, so the quantizer and clkgen figures are provisional.
- int1_settle at slow_cold started x1 at the wrong level (x1_final_v = -0.279 V against 0.32 V at the other crossings), so its 161.1 ns and 1.03 mV are not trusted. The sign-off corner run of the same bench (`signoff sim signoff/ricta.toml int1_settle --corner slow_cold`) gave 161 ns and 1.96 mV with x1_final_v = 0.322 V.
- ota1_ac prints offsets near 1e-8 mV because these runs carry no mismatch.

## Figures

| Crossing | Process | VDDA, VDDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 | -20 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| slow_fast_rc | ss | 1.2 | 27 | bcs |
| fast_slow_rc | ff | 1.2 | 27 | wcs |

### ota1_ac

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| vbn_v | 0.4764 | 0.3595 | 0.4662 | 0.3732 |
| tail_v | 0.3776 | 0.5113 | 0.409 | 0.4787 |
| x1_v | 0.5785 | 0.7186 | 0.7152 | 0.8088 |
| sense_v | 0.5785 | 0.7187 | 0.7152 | 0.8089 |
| outp_v | 0.6024 | 0.6084 | 0.6036 | 0.6081 |
| outn_v | 0.6024 | 0.6084 | 0.6036 | 0.6081 |
| cmfb_v | 0.478 | 0.3615 | 0.4689 | 0.3762 |
| inp_v | 0.699 | 0.6987 | 0.699 | 0.6988 |
| ota1_supply_ua | 138.5 | 151.8 | 143.3 | 149.9 |
| vdda_ua | 148.3 | 162.4 | 153.5 | 160.8 |
| gain_db | 67.18 | 64.43 | 67.42 | 68.57 |
| ota1_offset_mv | -4.331e-08 | -4.726e-09 | 1.575e-08 | -5.418e-08 |
| input_offset_mv | 4.544e-08 | 4.959e-09 | -1.653e-08 | 5.685e-08 |
| input_offset_abs_mv | 4.544e-08 | 4.959e-09 | 1.653e-08 | 5.685e-08 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| ota1_gain | slow_cold | met on the schematic | 67.1762 dB (at least 60) at slow_cold |
| ota1_gain | fast_hot_low | met on the schematic | 64.4347 dB (at least 60) at fast_hot_low |
| ota1_gain | slow_fast_rc | met on the schematic | 67.4249 dB (at least 60) at slow_fast_rc |
| ota1_gain | fast_slow_rc | met on the schematic | 68.57 dB (at least 60) at fast_slow_rc |

### ota2_loop

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| sum1p_v | 0.6999 | 0.6978 | 0.6999 | 0.6982 |
| sum1n_v | 0.6999 | 0.6978 | 0.6999 | 0.6982 |
| cmfb1_v | 0.478 | 0.3616 | 0.4689 | 0.3762 |
| sum2p_v | 0.6974 | 0.6957 | 0.6953 | 0.6945 |
| sum2n_v | 0.6974 | 0.6957 | 0.6953 | 0.6945 |
| cmfb2_v | 0.4679 | 0.3549 | 0.4579 | 0.3706 |
| x1p_v | 0.604 | 0.6042 | 0.6051 | 0.6083 |
| x1n_v | 0.6039 | 0.6031 | 0.6039 | 0.6071 |
| x2p_v | 0.5925 | 0.596 | 0.5912 | 0.5977 |
| x2n_v | 0.5922 | 0.5966 | 0.5904 | 0.5976 |
| tail1_v | 0.3784 | 0.5105 | 0.4097 | 0.4781 |
| tail2_v | 0.3467 | 0.4697 | 0.3722 | 0.4408 |
| ota2_peak_gain_dm | 256.7 | 192.7 | 238.8 | 272.2 |
| ota2_fc_dm | 5.865e+06 | 5.526e+06 | 6.09e+06 | 5.581e+06 |
| pm_dm_deg | 79.8 | 75.77 | 76.01 | 78.32 |
| ota2_peak_gain_cm | 11.66 | 9.265 | 9.991 | 11.52 |
| ota2_fc_cm | 4.599e+06 | 3.614e+06 | 4.101e+06 | 4.2e+06 |
| pm_cm_deg | 125.6 | 118.4 | 121 | 124.2 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| ota2_pm_dm | slow_cold | met on the schematic | 79.8034 deg (at least 55) at slow_cold |
| ota2_pm_cm | slow_cold | met on the schematic | 125.612 deg (at least 55) at slow_cold |
| ota2_pm_dm | fast_hot_low | met on the schematic | 75.7729 deg (at least 55) at fast_hot_low |
| ota2_pm_cm | fast_hot_low | met on the schematic | 118.358 deg (at least 55) at fast_hot_low |
| ota2_pm_dm | slow_fast_rc | met on the schematic | 76.0075 deg (at least 55) at slow_fast_rc |
| ota2_pm_cm | slow_fast_rc | met on the schematic | 120.982 deg (at least 55) at slow_fast_rc |
| ota2_pm_dm | fast_slow_rc | met on the schematic | 78.3187 deg (at least 55) at fast_slow_rc |
| ota2_pm_cm | fast_slow_rc | met on the schematic | 124.196 deg (at least 55) at fast_slow_rc |

### int1_settle

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| step_v | 0.1678 | 0.1584 | 0.1585 | 0.1576 |
| x1_final_v | -0.2788 | 0.3222 | 0.3217 | 0.3221 |
| settle_ns | 161.1 | 97.25 | 105.5 | 73.98 |
| x1_cm_error_mv | 1.031 | 3.151 | 3.058 | 2.729 |
| x1_cm_error_abs_mv | 1.031 | 3.151 | 3.058 | 2.729 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| int1_settling | slow_cold | met on the schematic | 161.107 ns (at most 300) at slow_cold |
| int1_settling | fast_hot_low | met on the schematic | 97.245 ns (at most 300) at fast_hot_low |
| int1_settling | slow_fast_rc | met on the schematic | 105.474 ns (at most 300) at slow_fast_rc |
| int1_settling | fast_slow_rc | met on the schematic | 73.979 ns (at most 300) at fast_slow_rc |

### switches

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| input_kohm | 3.92 | 1.989 | 2.564 | 1.662 |
| test_kohm | 3.92 | 1.511 | 1.677 | 0.8903 |
| x1_kohm | 3.92 | 1.99 | 2.564 | 1.662 |
| x2_kohm | 3.92 | 1.99 | 2.564 | 1.662 |
| cmfb_out_kohm | 3.92 | 1.99 | 2.564 | 1.662 |
| vcm_kohm | 3.921 | 1.556 | 1.773 | 0.9232 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| switch_input | slow_cold | met on the schematic | 3.92 kOhm (at most 5) at slow_cold |
| switch_test | slow_cold | met on the schematic | 3.92008 kOhm (at most 5) at slow_cold |
| switch_x1 | slow_cold | met on the schematic | 3.9204 kOhm (at most 5) at slow_cold |
| switch_x2 | slow_cold | met on the schematic | 3.9204 kOhm (at most 5) at slow_cold |
| switch_cmfb_out | slow_cold | met on the schematic | 3.9204 kOhm (at most 5) at slow_cold |
| switch_vcm | slow_cold | met on the schematic | 3.92091 kOhm (at most 5) at slow_cold |
| switch_input | fast_hot_low | met on the schematic | 1.98925 kOhm (at most 5) at fast_hot_low |
| switch_test | fast_hot_low | met on the schematic | 1.51134 kOhm (at most 5) at fast_hot_low |
| switch_x1 | fast_hot_low | met on the schematic | 1.98965 kOhm (at most 5) at fast_hot_low |
| switch_x2 | fast_hot_low | met on the schematic | 1.98965 kOhm (at most 5) at fast_hot_low |
| switch_cmfb_out | fast_hot_low | met on the schematic | 1.98965 kOhm (at most 5) at fast_hot_low |
| switch_vcm | fast_hot_low | met on the schematic | 1.55585 kOhm (at most 5) at fast_hot_low |
| switch_input | slow_fast_rc | met on the schematic | 2.5645 kOhm (at most 5) at slow_fast_rc |
| switch_test | slow_fast_rc | met on the schematic | 1.67693 kOhm (at most 5) at slow_fast_rc |
| switch_x1 | slow_fast_rc | met on the schematic | 2.56416 kOhm (at most 5) at slow_fast_rc |
| switch_x2 | slow_fast_rc | met on the schematic | 2.56416 kOhm (at most 5) at slow_fast_rc |
| switch_cmfb_out | slow_fast_rc | met on the schematic | 2.56416 kOhm (at most 5) at slow_fast_rc |
| switch_vcm | slow_fast_rc | met on the schematic | 1.77294 kOhm (at most 5) at slow_fast_rc |
| switch_input | fast_slow_rc | met on the schematic | 1.66201 kOhm (at most 5) at fast_slow_rc |
| switch_test | fast_slow_rc | met on the schematic | 0.890296 kOhm (at most 5) at fast_slow_rc |
| switch_x1 | fast_slow_rc | met on the schematic | 1.66222 kOhm (at most 5) at fast_slow_rc |
| switch_x2 | fast_slow_rc | met on the schematic | 1.66222 kOhm (at most 5) at fast_slow_rc |
| switch_cmfb_out | fast_slow_rc | met on the schematic | 1.66222 kOhm (at most 5) at fast_slow_rc |
| switch_vcm | fast_slow_rc | met on the schematic | 0.923232 kOhm (at most 5) at fast_slow_rc |

### dacdrv_check

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| overlap_errors | 0 | 0 | 0 | 0 |
| function_errors | 0 | 0 | 0 | 0 |
| overlap_peak_v | 6.454e-05 | 9.717e-05 | 9.094e-05 | 6.631e-05 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| dacdrv_overlap | slow_cold | met on the schematic | 0 count (at most 0) at slow_cold |
| dacdrv_overlap | fast_hot_low | met on the schematic | 0 count (at most 0) at fast_hot_low |
| dacdrv_overlap | slow_fast_rc | met on the schematic | 0 count (at most 0) at slow_fast_rc |
| dacdrv_overlap | fast_slow_rc | met on the schematic | 0 count (at most 0) at fast_slow_rc |

### clkgen_check

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| nonoverlap_ns | 7.461 | 4.106 | 4.753 | 4.979 |
| late_gap_ns | 0.495 | 0.292 | 0.357 | 0.26 |
| p1d_delay_ns | 6.966 | 3.814 | 4.396 | 4.719 |
| p2d_delay_ns | 7.013 | 3.852 | 4.416 | 4.789 |
| pc_delay_ns | 6.871 | 3.794 | 4.352 | 4.726 |
| edge_ns | 0.7779 | 0.6741 | 0.6634 | 0.8513 |
| edge_min_ns | 0.1713 | 0.1346 | 0.1316 | 0.1568 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| clock_gap | slow_cold | met on the schematic | 7.461 ns (at least 3, at most 10) at slow_cold |
| clock_p1d_delay | slow_cold | met on the schematic | 6.966 ns (at least 2) at slow_cold |
| clock_p2d_delay | slow_cold | met on the schematic | 7.013 ns (at least 2) at slow_cold |
| clock_gap | fast_hot_low | met on the schematic | 4.106 ns (at least 3, at most 10) at fast_hot_low |
| clock_p1d_delay | fast_hot_low | met on the schematic | 3.814 ns (at least 2) at fast_hot_low |
| clock_p2d_delay | fast_hot_low | met on the schematic | 3.852 ns (at least 2) at fast_hot_low |
| clock_gap | slow_fast_rc | met on the schematic | 4.753 ns (at least 3, at most 10) at slow_fast_rc |
| clock_p1d_delay | slow_fast_rc | met on the schematic | 4.396 ns (at least 2) at slow_fast_rc |
| clock_p2d_delay | slow_fast_rc | met on the schematic | 4.416 ns (at least 2) at slow_fast_rc |
| clock_gap | fast_slow_rc | met on the schematic | 4.979 ns (at least 3, at most 10) at fast_slow_rc |
| clock_p1d_delay | fast_slow_rc | met on the schematic | 4.719 ns (at least 2) at fast_slow_rc |
| clock_p2d_delay | fast_slow_rc | met on the schematic | 4.789 ns (at least 2) at fast_slow_rc |

### quantizer_check

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| threshold_error_mv | none | 6.5 | 9.5 | 6.5 |
| thermometer_errors | none | 0 | 0 | 0 |
| resolve_ns | none | 1.04 | 1.53 | 0.67 |
| overdrive_mv | none | 1.5 | 1.5 | 1.5 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| quantizer_threshold | fast_hot_low | met on the schematic | 6.50003 mV (at most 20) at fast_hot_low |
| quantizer_thermometer | fast_hot_low | met on the schematic | 0 count (at most 0) at fast_hot_low |
| quantizer_threshold | slow_fast_rc | met on the schematic | 9.50001 mV (at most 20) at slow_fast_rc |
| quantizer_thermometer | slow_fast_rc | met on the schematic | 0 count (at most 0) at slow_fast_rc |
| quantizer_threshold | fast_slow_rc | met on the schematic | 6.50002 mV (at most 20) at fast_slow_rc |
| quantizer_thermometer | fast_slow_rc | met on the schematic | 0 count (at most 0) at fast_slow_rc |
