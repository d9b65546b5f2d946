# Corner crossings

The sign-off corners pair slow transistors with slow passives and fast with fast. We also run each block's shortest bench once at the crossings that the specified ranges (1.08 to 1.32 V, -20 to 85 C) allow. This is outside CI. The run is made by `python3 benches/crossings.py --jobs 2` (`make crossings` runs one bench at a time), which writes `build/crossings/ricta_crossings.toml` (the modulator's configuration plus the new crossings as corners) and runs `signoff sim build/crossings/ricta_crossings.toml BENCH --corner NAME` for each bench and crossing. slow_cold is already a sign-off corner and is run as it stands. HBT corners follow the passives, and no HBT is in the design. Every figure below is from the schematic.

The figures are from the circuits of commit 40b5a76 (int2 scaled to 7/9, degenerated comparator, larger P2D driver, int1_sc with its wire estimate). ota1_ac, switches, dacdrv_check, clkgen_check and quantizer_check ran with the benches of commit 77aa570, and int1_settle and ota2_loop were rerun with those of commit c0e2e84, whose held operating point is set by servos. The two passive crossings are taken at 1.2 V and 27 C. No worse supply or temperature was searched for them.

## Findings

- Every row measured at a crossing is met. The smallest margins are ota1_gain at fast_hot_low (64.4 dB against 60 dB), the mid-rail gates at slow_cold (3.92 kOhm against 5 kOhm) and the trip error over the x2 common-mode range at slow_fast_rc (13 mV against 20 mV).
- With the benches of commit 77aa570, int1_settle at slow_cold settled in 722 ns with x1 43 mV above VCM. Its held operating point had landed on a second solution of the open-loop holds, as the note on the extracted first integrator explains, and the transient started there. The servo holds removed it, and the rerun gave 166.6 ns and 1.9 mV, the same as the sign-off corner.
- ota1_ac prints offsets near 1e-8 mV because these runs carry no mismatch.

## Figures

This section is the output of `python3 benches/crossings.py --report-only` (generated, build/crossings/crossings.md) over the kept logs of the runs above.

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
| input_offset_mv | 4.552e-08 | 4.967e-09 | -1.656e-08 | 5.694e-08 |
| input_offset_abs_mv | 4.552e-08 | 4.967e-09 | 1.656e-08 | 5.694e-08 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| ota1_gain | slow_cold | met on the schematic | 67.1762 dB (at least 60) at slow_cold |
| ota1_gain | fast_hot_low | met on the schematic | 64.4347 dB (at least 60) at fast_hot_low |
| ota1_gain | slow_fast_rc | met on the schematic | 67.4249 dB (at least 60) at slow_fast_rc |
| ota1_gain | fast_slow_rc | met on the schematic | 68.57 dB (at least 60) at fast_slow_rc |

### ota2_loop

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| sum1p_v | 0.6999 | 0.6979 | 0.6999 | 0.6983 |
| sum1n_v | 0.6999 | 0.6979 | 0.6999 | 0.6983 |
| cmfb1_v | 0.4781 | 0.3616 | 0.4689 | 0.3763 |
| sum2p_v | 0.6976 | 0.6959 | 0.6956 | 0.6947 |
| sum2n_v | 0.6976 | 0.6959 | 0.6956 | 0.6947 |
| cmfb2_v | 0.4679 | 0.3549 | 0.4579 | 0.3706 |
| x1p_v | 0.6019 | 0.6029 | 0.6031 | 0.6033 |
| x1n_v | 0.6015 | 0.6025 | 0.6026 | 0.6029 |
| x2p_v | 0.5914 | 0.596 | 0.5913 | 0.5965 |
| x2n_v | 0.5915 | 0.597 | 0.5915 | 0.5971 |
| tail1_v | 0.3784 | 0.5106 | 0.4098 | 0.4782 |
| tail2_v | 0.3468 | 0.4698 | 0.3724 | 0.441 |
| ota2_peak_gain_dm | 317.8 | 238.2 | 296.3 | 338 |
| ota2_fc_dm | 6.935e+06 | 6.532e+06 | 7.189e+06 | 6.602e+06 |
| pm_dm_deg | 76.66 | 72.1 | 72.33 | 75.04 |
| ota2_peak_gain_cm | 11.61 | 9.225 | 9.948 | 11.47 |
| ota2_fc_cm | 4.477e+06 | 3.538e+06 | 4.006e+06 | 4.103e+06 |
| pm_cm_deg | 124.7 | 117.7 | 120.2 | 123.4 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| ota2_pm_dm | slow_cold | met on the schematic | 76.6614 deg (at least 55) at slow_cold |
| ota2_pm_cm | slow_cold | met on the schematic | 124.704 deg (at least 55) at slow_cold |
| ota2_pm_dm | fast_hot_low | met on the schematic | 72.0983 deg (at least 55) at fast_hot_low |
| ota2_pm_cm | fast_hot_low | met on the schematic | 117.656 deg (at least 55) at fast_hot_low |
| ota2_pm_dm | slow_fast_rc | met on the schematic | 72.3285 deg (at least 55) at slow_fast_rc |
| ota2_pm_cm | slow_fast_rc | met on the schematic | 120.211 deg (at least 55) at slow_fast_rc |
| ota2_pm_dm | fast_slow_rc | met on the schematic | 75.0355 deg (at least 55) at fast_slow_rc |
| ota2_pm_cm | fast_slow_rc | met on the schematic | 123.359 deg (at least 55) at fast_slow_rc |

### int1_settle

| Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| step_v | 0.1593 | 0.1584 | 0.1585 | 0.1577 |
| x1_final_v | 0.322 | 0.3219 | 0.322 | 0.3221 |
| settle_ns | 166.6 | 100.3 | 107.3 | 79.6 |
| x1_cm_error_mv | 1.914 | 3.133 | 3.035 | 2.741 |
| x1_cm_error_abs_mv | 1.914 | 3.133 | 3.035 | 2.741 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| int1_settling | slow_cold | met on the schematic | 166.639 ns (at most 300) at slow_cold |
| int1_cm_mismatch | slow_cold | met on the schematic | 4.47934 mV (at most 51.8) at slow_cold sample 3; 3 values from 0.03165 to 4.4793 |
| int1_settling | fast_hot_low | met on the schematic | 100.311 ns (at most 300) at fast_hot_low |
| int1_cm_mismatch | fast_hot_low | met on the schematic | 5.27763 mV (at most 51.8) at fast_hot_low sample 3; 3 values from 1.3869 to 5.2776 |
| int1_settling | slow_fast_rc | met on the schematic | 107.286 ns (at most 300) at slow_fast_rc |
| int1_cm_mismatch | slow_fast_rc | met on the schematic | 5.37074 mV (at most 51.8) at slow_fast_rc sample 3; 3 values from 1.2727 to 5.3707 |
| int1_settling | fast_slow_rc | met on the schematic | 79.599 ns (at most 300) at fast_slow_rc |
| int1_cm_mismatch | fast_slow_rc | met on the schematic | 5.00358 mV (at most 51.8) at fast_slow_rc sample 3; 3 values from 1.1039 to 5.0036 |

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
| overlap_peak_v | 0.0001062 | 0.0001467 | 0.0001417 | 0.000107 |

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
| thermometer_errors | 0 | 0 | 0 | 0 |
| threshold_error_mv | 0.5001 | 2 | 0.5001 | 0.5001 |
| overdrive_mv | 0.5 | 1 | 0.5 | 0.5 |
| threshold_cm_error_mv | 9.5 | 2 | 13 | 4 |
| resolve_ns | 3.61 | 1.95 | 1.85 | 3.61 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| quantizer_threshold | slow_cold | met on the schematic | 0.500129 mV (at most 20) at slow_cold |
| quantizer_threshold_cm | slow_cold | met on the schematic | 9.5001 mV (at most 20) at slow_cold |
| quantizer_thermometer | slow_cold | met on the schematic | 0 count (at most 0) at slow_cold |
| quantizer_threshold | fast_hot_low | met on the schematic | 2.00024 mV (at most 20) at fast_hot_low |
| quantizer_threshold_cm | fast_hot_low | met on the schematic | 2.00025 mV (at most 20) at fast_hot_low |
| quantizer_thermometer | fast_hot_low | met on the schematic | 0 count (at most 0) at fast_hot_low |
| quantizer_threshold | slow_fast_rc | met on the schematic | 0.500147 mV (at most 20) at slow_fast_rc |
| quantizer_threshold_cm | slow_fast_rc | met on the schematic | 13.0001 mV (at most 20) at slow_fast_rc |
| quantizer_thermometer | slow_fast_rc | met on the schematic | 0 count (at most 0) at slow_fast_rc |
| quantizer_threshold | fast_slow_rc | met on the schematic | 0.500071 mV (at most 20) at fast_slow_rc |
| quantizer_threshold_cm | fast_slow_rc | met on the schematic | 3.99998 mV (at most 20) at fast_slow_rc |
| quantizer_thermometer | fast_slow_rc | met on the schematic | 0 count (at most 0) at fast_slow_rc |

Problems reported by the script: none.

## The comparator with its preamplifier

The comparator with the static dual-pair preamplifier (commit 5d02188) was run again at the three crossings that are not sign-off corners, with `python3 benches/crossings.py --bench quantizer_check --crossing fast_hot_low --crossing slow_fast_rc --crossing fast_slow_rc` on the tree of that commit before it was committed. At slow_cold, a sign-off corner, quantizer_check gave threshold_error_mv 0.5 and threshold_cm_error_mv 6.5 in the clean-clone CI run at commit 0b77e73. The other benches were not rerun, because only the comparator changed. The widest common-mode window is now 9.5 mV at fast_hot_low. The old comparator's widest was 13 mV at slow_fast_rc, where the new one gives 6.5 mV.

### quantizer_check with the preamplifier comparator

| Figure | fast_hot_low | slow_fast_rc | fast_slow_rc |
|---|---|---|---|
| thermometer_errors | 0 | 0 | 0 |
| threshold_error_mv | 2.039 | 0.5006 | 2.028 |
| overdrive_mv | 0.9999 | 0.5 | 0.9998 |
| threshold_cm_error_mv | 9.519 | 6.5 | 4.012 |
| resolve_ns | 1.39 | 1.33 | 1.19 |

| Row | Crossing | Status | Figure |
|---|---|---|---|
| quantizer_threshold | fast_hot_low | met on the schematic | 2.03858 mV (at most 20) at fast_hot_low |
| quantizer_threshold_cm | fast_hot_low | met on the schematic | 9.51851 mV (at most 20) at fast_hot_low |
| quantizer_thermometer | fast_hot_low | met on the schematic | 0 count (at most 0) at fast_hot_low |
| quantizer_threshold | slow_fast_rc | met on the schematic | 0.500587 mV (at most 20) at slow_fast_rc |
| quantizer_threshold_cm | slow_fast_rc | met on the schematic | 6.50039 mV (at most 20) at slow_fast_rc |
| quantizer_thermometer | slow_fast_rc | met on the schematic | 0 count (at most 0) at slow_fast_rc |
| quantizer_threshold | fast_slow_rc | met on the schematic | 2.02781 mV (at most 20) at fast_slow_rc |
| quantizer_threshold_cm | fast_slow_rc | met on the schematic | 4.01181 mV (at most 20) at fast_slow_rc |
| quantizer_thermometer | fast_slow_rc | met on the schematic | 0 count (at most 0) at fast_slow_rc |

Problems reported by the script: none.
