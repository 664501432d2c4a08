# Crossing runs

These are the figures of each block's shortest bench at the crossings of the specification's supply, temperature, transistor and passive ranges that the locked corners leave out, on nominal devices. They come from `signoff sim design/crossings.toml BENCH --samples 0`, one run a bench over every corner, written by design/crossings.py (`make crossings`), started 2026-12-24 02:18 UTC. The four drawn blocks are extracted, and tank_match, current_replica and the inductors stay schematics, which is why signoff's Netlist column reads schematic. A row that runs at fewer corners has no value at the others. Mismatch is not run here; the rows that hold seeds at a crossing run in CI. A figure outside its limit is marked missed.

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
| ss_cold_high_supply | s21_min_db=12.239, s11_max_db=-10.318, k_min=2.6808, delta_max=0.9912, s22_max=0.99937, s22_band_max_db=-6.3366, s21_peak_ghz=2.555 |
| ff_hot_low_supply | s21_min_db=11.64, s11_max_db=-13.646, k_min=3.7726, delta_max=0.99218, s22_max=0.99933, s22_band_max_db=-9.3381, s21_peak_ghz=2.35 |
| ff_cold_passive_high | s21_min_db=12.669, s11_max_db=-14.021, k_min=2.772, delta_max=0.99241, s22_max=0.99936, s22_band_max_db=-9.496, s21_peak_ghz=2.36 |
| ss_hot_passive_low | s21_min_db=11.209, s11_max_db=-9.9923, k_min=3.3793, delta_max=0.99172, s22_max=0.99937, s22_band_max_db=-6.5387, s21_peak_ghz=2.544 |
| ff_hot_passive_low | s21_min_db=11.615, s11_max_db=-10.891, k_min=3.3031, delta_max=0.99137, s22_max=0.9994, s22_band_max_db=-5.9923, s21_peak_ghz=2.566 |
| tt_passive_high | s21_min_db=11.692, s11_max_db=-12.815, k_min=3.3054, delta_max=0.99252, s22_max=0.99933, s22_band_max_db=-8.6469, s21_peak_ghz=2.3445 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| s11_lg_tolerance | at most -8 dB | no value | no value | no value | no value | no value | no value |  |
| s21 | at least 8 dB | 12.24 | 11.64 | 12.67 | 11.21 | 11.61 | 11.69 | schematic |
| s11 | at most -8 dB | -10.32 | -13.65 | -14.02 | -9.992 | -10.89 | -12.82 | schematic |
| rollett_k | at least 1  | 2.681 | 3.773 | 2.772 | 3.379 | 3.303 | 3.305 | schematic |
| rollett_delta | at most 1  | 0.9912 | 0.9922 | 0.9924 | 0.9917 | 0.9914 | 0.9925 | schematic |
| s11_stretch | at most -10 dB | no value | no value | no value | no value | no value | no value |  |

## noise bench (core noise figure)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | nf_db=1.7843 |
| ff_hot_low_supply | nf_db=2.8581 |
| ff_cold_passive_high | nf_db=1.6825 |
| ss_hot_passive_low | nf_db=3.0719 |
| ff_hot_passive_low | nf_db=2.4984 |
| tt_passive_high | nf_db=2.5537 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| nf | at most 5 dB | 1.784 | 2.858 | 1.682 | 3.072 | 2.498 | 2.554 | schematic |
| nf_stretch | at most 3 dB | no value | no value | no value | no value | no value | no value |  |

## bias bench (bias mirror operating point)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | core_ma=3.7128, gate_v=0.98402, cascode_v=1.4731, middle_v=0.4802 |
| ff_hot_low_supply | core_ma=3.9064, gate_v=0.85924, cascode_v=1.3361, middle_v=0.48415 |
| ff_cold_passive_high | core_ma=3.945, gate_v=0.88931, cascode_v=1.475, middle_v=0.57938 |
| ss_hot_passive_low | core_ma=3.7224, gate_v=0.94403, cascode_v=1.3345, middle_v=0.3941 |
| ff_hot_passive_low | core_ma=3.7704, gate_v=0.8542, cascode_v=1.3351, middle_v=0.48663 |
| tt_passive_high | core_ma=3.8784, gate_v=0.91911, cascode_v=1.4052, middle_v=0.48549 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|

## detector bench (detector and replica)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | replica_ua=37.894, core_ma=3.7128, replica_error_pct=2.0625, det_step_mv=1.6873, gain_read_db=13.091, gain_error_db=0.35077 |
| ff_hot_low_supply | replica_ua=37.794, core_ma=3.9064, replica_error_pct=-3.2523, det_step_mv=1.1331, gain_read_db=11.362, gain_error_db=0.61688 |
| ff_cold_passive_high | replica_ua=38.056, core_ma=3.945, replica_error_pct=-3.5348, det_step_mv=2.1183, gain_read_db=14.079, gain_error_db=1.1001 |
| ss_hot_passive_low | replica_ua=37.785, core_ma=3.7224, replica_error_pct=1.5066, det_step_mv=1.0032, gain_read_db=10.833, gain_error_db=0.84709 |
| ff_hot_passive_low | replica_ua=37.967, core_ma=3.7704, replica_error_pct=0.69834, det_step_mv=1.1067, gain_read_db=11.26, gain_error_db=0.85712 |
| tt_passive_high | replica_ua=37.774, core_ma=3.8784, replica_error_pct=-2.6043, det_step_mv=1.364, gain_read_db=12.167, gain_error_db=0.11151 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| detector_gain_corners | at most 2.5 dB | 0.3508 | 0.6169 | 1.1 | 0.8471 | 0.8571 | 0.1115 | schematic |
| detector_gain_crossings | at most 2.5 dB | no value | no value | 1.1 | no value | 0.8571 | no value | schematic |
