# Crossing runs

These are the figures of each block's shortest bench at the crossings of the specification's supply, temperature, transistor and passive ranges that the locked corners leave out, on nominal devices. They come from `signoff sim design/crossings.toml BENCH --samples 0`, one run a bench over every corner, written by design/crossings.py (`make crossings`), started 2026-12-24 23:20 UTC. The four drawn blocks are extracted, and tank_match, current_replica and the inductors stay schematics, which is why signoff's Netlist column reads schematic. A row that runs at fewer corners has no value at the others. Mismatch is not run here; the rows that hold seeds at a crossing run in CI. A figure outside its limit is marked missed.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_cold_high_supply | ss, 1.89 V, -40 C, res and cap low |
| ff_hot_low_supply | ff, 1.71 V, 85 C, res and cap high |
| ff_cold_passive_high | ff, 1.89 V, -40 C, res and cap high |
| ss_hot_passive_low | ss, 1.71 V, 85 C, res and cap low |
| ff_hot_passive_low | ff, 1.71 V, 85 C, res and cap low |
| tt_passive_high | tt, 1.80 V, 27 C, res and cap high |

## sparam bench (clamp, core, tank and stability)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | s21_min_db=12.618, s11_max_db=-9.7411, k_min=2.808, delta_max=0.99113, s22_max=0.99937, s22_band_max_db=-6.6487, s21_peak_ghz=2.5495 |
| ff_hot_low_supply | s21_min_db=11.966, s11_max_db=-13.744, k_min=3.9438, delta_max=0.99217, s22_max=0.99933, s22_band_max_db=-8.8592, s21_peak_ghz=2.3465 |
| ff_cold_passive_high | s21_min_db=12.956, s11_max_db=-13.168, k_min=2.8822, delta_max=0.99242, s22_max=0.99936, s22_band_max_db=-8.9915, s21_peak_ghz=2.356 |
| ss_hot_passive_low | s21_min_db=11.626, s11_max_db=-9.7996, k_min=3.5579, delta_max=0.99164, s22_max=0.99937, s22_band_max_db=-6.8654, s21_peak_ghz=2.5385 |
| ff_hot_passive_low | s21_min_db=12.014, s11_max_db=-10.314, k_min=3.4772, delta_max=0.99131, s22_max=0.9994, s22_band_max_db=-6.2724, s21_peak_ghz=2.561 |
| tt_passive_high | s21_min_db=12.005, s11_max_db=-12.901, k_min=3.4461, delta_max=0.99251, s22_max=0.99933, s22_band_max_db=-8.2142, s21_peak_ghz=2.3405 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| s11_lg_tolerance | at most -8 dB | no value | no value | no value | no value | no value | no value |  |
| s21 | at least 8 dB | 12.62 | 11.97 | 12.96 | 11.63 | 12.01 | 12.01 | schematic |
| s11 | at most -8 dB | -9.741 | -13.74 | -13.17 | -9.8 | -10.31 | -12.9 | schematic |
| rollett_k | at least 1  | 2.808 | 3.944 | 2.882 | 3.558 | 3.477 | 3.446 | schematic |
| rollett_delta | at most 1  | 0.9911 | 0.9922 | 0.9924 | 0.9916 | 0.9913 | 0.9925 | schematic |
| s11_stretch | at most -10 dB | no value | no value | no value | no value | no value | no value |  |

## noise bench (core noise figure)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | nf_db=1.6223, nf_sp_db=1.7585, nfmin_db=1.4334, nf_minus_nfmin_db=0.32507 |
| ff_hot_low_supply | nf_db=2.5521, nf_sp_db=2.0341, nfmin_db=1.5798, nf_minus_nfmin_db=0.45439 |
| ff_cold_passive_high | nf_db=1.4885, nf_sp_db=1.5199, nfmin_db=1.2522, nf_minus_nfmin_db=0.2678 |
| ss_hot_passive_low | nf_db=2.8168, nf_sp_db=2.2906, nfmin_db=1.7776, nf_minus_nfmin_db=0.51302 |
| ff_hot_passive_low | nf_db=2.2828, nf_sp_db=1.8133, nfmin_db=1.4922, nf_minus_nfmin_db=0.3211 |
| tt_passive_high | nf_db=2.2755, nf_sp_db=2.0457, nfmin_db=1.569, nf_minus_nfmin_db=0.47674 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| nf_match_stretch | at most 0.25 dB | no value | no value | no value | no value | no value | no value |  |
| nf | at most 5 dB | 1.622 | 2.552 | 1.488 | 2.817 | 2.283 | 2.276 | schematic |
| nf_stretch | at most 3 dB | no value | no value | no value | no value | no value | no value |  |

## bias bench (bias mirror operating point)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | core_ma=3.7128, gate_v=0.98402, cascode_v=1.4731, middle_v=0.48019 |
| ff_hot_low_supply | core_ma=3.9064, gate_v=0.85924, cascode_v=1.3361, middle_v=0.48414 |
| ff_cold_passive_high | core_ma=3.945, gate_v=0.88931, cascode_v=1.475, middle_v=0.57937 |
| ss_hot_passive_low | core_ma=3.7224, gate_v=0.94403, cascode_v=1.3345, middle_v=0.39409 |
| ff_hot_passive_low | core_ma=3.7704, gate_v=0.8542, cascode_v=1.3351, middle_v=0.48662 |
| tt_passive_high | core_ma=3.8784, gate_v=0.91911, cascode_v=1.4052, middle_v=0.48548 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|

## detector bench (detector and replica)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | replica_ua=38.006, core_ma=3.7127, replica_error_pct=2.3658, det_step_mv=1.8364, gain_read_db=13.456, gain_error_db=0.34531, tester_pass=1, tester_gain_db=12.727 |
| ff_hot_low_supply | replica_ua=38.633, core_ma=3.9063, replica_error_pct=-1.1017, det_step_mv=1.2345, gain_read_db=11.731, gain_error_db=0.5791, tester_pass=1, tester_gain_db=12.404 |
| ff_cold_passive_high | replica_ua=38.473, core_ma=3.945, replica_error_pct=-2.4753, det_step_mv=2.2867, gain_read_db=14.409, gain_error_db=1.1353, tester_pass=1, tester_gain_db=13.68 |
| ss_hot_passive_low | replica_ua=38.172, core_ma=3.7224, replica_error_pct=2.5458, det_step_mv=1.1039, gain_read_db=11.245, gain_error_db=0.84188, tester_pass=1, tester_gain_db=11.918 |
| ff_hot_passive_low | replica_ua=38.636, core_ma=3.7703, replica_error_pct=2.4745, det_step_mv=1.2166, gain_read_db=11.668, gain_error_db=0.84281, tester_pass=1, tester_gain_db=12.34 |
| tt_passive_high | replica_ua=38.389, core_ma=3.8783, replica_error_pct=-1.018, det_step_mv=1.4878, gain_read_db=12.542, gain_error_db=0.16661, tester_pass=1, tester_gain_db=12.564 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| detector_gain_corners | at most 2.5 dB | 0.3453 | 0.5791 | 1.135 | 0.8419 | 0.8428 | 0.1666 | schematic |
| detector_gain_crossings | at most 2.5 dB | no value | no value | 1.135 | no value | 0.8428 | no value | schematic |
