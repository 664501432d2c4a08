# Crossing runs

These are the figures of each block's shortest bench at the crossings of the specification's supply, temperature, transistor and passive ranges that the locked corners leave out, on nominal devices. They come from `signoff sim design/crossings.toml BENCH --samples 0 --corner CROSSINGS`, one run a bench over the six crossings, written by design/crossings.py (`make crossings`), started 2026-12-25 07:11 UTC. The drawn blocks are extracted, and tank_match, current_replica and the inductors stay schematics, which is why signoff's Netlist column reads schematic. A row that runs at fewer corners has no value at the others, and a row that sweeps a parameter (Lg, or the zap and its return) shows the range over its settings. Mismatch is not run here; the rows that hold seeds at a crossing run in CI. A figure outside its limit is marked missed.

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
| ss_cold_high_supply | s21_min_db=12.479, s11_max_db=-9.6542, k_min=2.7314, delta_max=0.99222, s22_max=0.99937, s22_band_max_db=-6.6226, s21_peak_ghz=2.5475; lg=5.795n: s21_min_db=12.444, s11_max_db=-9.2981, k_min=2.7271, delta_max=0.99222, s22_max=0.99937, s22_band_max_db=-6.6229, s21_peak_ghz=2.552; lg=6.405n: s21_min_db=12.481, s11_max_db=-9.74, k_min=2.7356, delta_max=0.99221, s22_max=0.99937, s22_band_max_db=-6.6149, s21_peak_ghz=2.543 |
| ff_hot_low_supply | s21_min_db=11.79, s11_max_db=-13.127, k_min=3.793, delta_max=0.99322, s22_max=0.99933, s22_band_max_db=-8.9062, s21_peak_ghz=2.3445; lg=5.795n: s21_min_db=11.822, s11_max_db=-13.243, k_min=3.7871, delta_max=0.99322, s22_max=0.99933, s22_band_max_db=-8.835, s21_peak_ghz=2.348; lg=6.405n: s21_min_db=11.731, s11_max_db=-12.232, k_min=3.7989, delta_max=0.99321, s22_max=0.99933, s22_band_max_db=-8.9834, s21_peak_ghz=2.3405 |
| ff_cold_passive_high | s21_min_db=12.797, s11_max_db=-13.059, k_min=2.7805, delta_max=0.99347, s22_max=0.99936, s22_band_max_db=-9.0473, s21_peak_ghz=2.3545; lg=5.795n: s21_min_db=12.798, s11_max_db=-12.511, k_min=2.7764, delta_max=0.99347, s22_max=0.99936, s22_band_max_db=-8.9645, s21_peak_ghz=2.358; lg=6.405n: s21_min_db=12.766, s11_max_db=-12.884, k_min=2.7847, delta_max=0.99346, s22_max=0.99936, s22_band_max_db=-9.1381, s21_peak_ghz=2.3505 |
| ss_hot_passive_low | s21_min_db=11.461, s11_max_db=-9.5322, k_min=3.4437, delta_max=0.99274, s22_max=0.99937, s22_band_max_db=-6.8408, s21_peak_ghz=2.537; lg=5.795n: s21_min_db=11.464, s11_max_db=-9.4834, k_min=3.4377, delta_max=0.99274, s22_max=0.99937, s22_band_max_db=-6.8435, s21_peak_ghz=2.5415; lg=6.405n: s21_min_db=11.427, s11_max_db=-9.0288, k_min=3.4498, delta_max=0.99273, s22_max=0.99937, s22_band_max_db=-6.8315, s21_peak_ghz=2.5325 |
| ff_hot_passive_low | s21_min_db=11.874, s11_max_db=-10.216, k_min=3.3667, delta_max=0.99239, s22_max=0.9994, s22_band_max_db=-6.2478, s21_peak_ghz=2.559; lg=5.795n: s21_min_db=11.845, s11_max_db=-9.8564, k_min=3.3616, delta_max=0.99239, s22_max=0.9994, s22_band_max_db=-6.2407, s21_peak_ghz=2.5635; lg=6.405n: s21_min_db=11.872, s11_max_db=-10.286, k_min=3.3717, delta_max=0.99238, s22_max=0.9994, s22_band_max_db=-6.2468, s21_peak_ghz=2.5545 |
| tt_passive_high | s21_min_db=11.821, s11_max_db=-12.236, k_min=3.3174, delta_max=0.99356, s22_max=0.99933, s22_band_max_db=-8.249, s21_peak_ghz=2.3385; lg=5.795n: s21_min_db=11.855, s11_max_db=-12.526, k_min=3.3119, delta_max=0.99357, s22_max=0.99933, s22_band_max_db=-8.1841, s21_peak_ghz=2.342; lg=6.405n: s21_min_db=11.758, s11_max_db=-11.461, k_min=3.3229, delta_max=0.99356, s22_max=0.99933, s22_band_max_db=-8.3178, s21_peak_ghz=2.335 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| s11_lg_tolerance | at most -8 dB | -9.74 to -9.298 | -13.24 to -12.23 | -12.88 to -12.51 | -9.483 to -9.029 | -10.29 to -9.856 | -12.53 to -11.46 | schematic |
| s21 | at least 8 dB | 12.48 | 11.79 | 12.8 | 11.46 | 11.87 | 11.82 | schematic |
| s11 | at most -8 dB | -9.654 | -13.13 | -13.06 | -9.532 | -10.22 | -12.24 | schematic |
| rollett_k | at least 1  | 2.731 | 3.793 | 2.781 | 3.444 | 3.367 | 3.317 | schematic |
| rollett_delta | at most 1  | 0.9922 | 0.9932 | 0.9935 | 0.9927 | 0.9924 | 0.9936 | schematic |
| s11_stretch | at most -10 dB | -9.654 missed | -13.13 | -13.06 | -9.532 missed | -10.22 | -12.24 | schematic |

## noise bench (core noise figure)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | nf_db=1.7107, nf_sp_db=1.85, nfmin_db=1.4616, nf_minus_nfmin_db=0.3884 |
| ff_hot_low_supply | nf_db=2.7038, nf_sp_db=2.1601, nfmin_db=1.6186, nf_minus_nfmin_db=0.54145 |
| ff_cold_passive_high | nf_db=1.5839, nf_sp_db=1.6116, nfmin_db=1.2837, nf_minus_nfmin_db=0.32792 |
| ss_hot_passive_low | nf_db=2.9605, nf_sp_db=2.4132, nfmin_db=1.8138, nf_minus_nfmin_db=0.5994 |
| ff_hot_passive_low | nf_db=2.3965, nf_sp_db=1.9064, nfmin_db=1.5203, nf_minus_nfmin_db=0.38611 |
| tt_passive_high | nf_db=2.4174, nf_sp_db=2.1743, nfmin_db=1.6097, nf_minus_nfmin_db=0.56464 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| nf_match_stretch | at most 0.25 dB | 0.3884 missed | 0.5414 missed | 0.3279 missed | 0.5994 missed | 0.3861 missed | 0.5646 missed | schematic |
| nf | at most 5 dB | 1.711 | 2.704 | 1.584 | 2.961 | 2.396 | 2.417 | schematic |
| nf_stretch | at most 3 dB | 1.711 | 2.704 | 1.584 | 2.961 | 2.396 | 2.417 | schematic |

## bias bench (bias mirror operating point)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | core_ma=3.7128, gate_v=0.98402, cascode_v=1.4731, middle_v=0.48019 |
| ff_hot_low_supply | core_ma=3.9192, gate_v=0.85972, cascode_v=1.3361, middle_v=0.48382 |
| ff_cold_passive_high | core_ma=3.945, gate_v=0.88931, cascode_v=1.475, middle_v=0.57937 |
| ss_hot_passive_low | core_ma=3.7225, gate_v=0.94403, cascode_v=1.3345, middle_v=0.39409 |
| ff_hot_passive_low | core_ma=3.78, gate_v=0.85456, cascode_v=1.3351, middle_v=0.48638 |
| tt_passive_high | core_ma=3.8784, gate_v=0.91911, cascode_v=1.4052, middle_v=0.48547 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|

## detector bench (detector and replica)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | replica_ua=38.006, core_ma=3.7127, replica_error_pct=2.3658, det_step_mv=1.7751, gain_read_db=13.309, gain_error_db=0.34852, tester_pass=1, tester_gain_db=12.578 |
| ff_hot_low_supply | replica_ua=38.633, core_ma=3.9192, replica_error_pct=-1.4247, det_step_mv=1.1867, gain_read_db=11.56, gain_error_db=0.58081, tester_pass=1, tester_gain_db=12.232 |
| ff_cold_passive_high | replica_ua=38.473, core_ma=3.945, replica_error_pct=-2.4754, det_step_mv=2.2054, gain_read_db=14.252, gain_error_db=1.1315, tester_pass=1, tester_gain_db=13.52 |
| ss_hot_passive_low | replica_ua=38.172, core_ma=3.7225, replica_error_pct=2.5424, det_step_mv=1.0597, gain_read_db=11.069, gain_error_db=0.84322, tester_pass=1, tester_gain_db=11.74 |
| ff_hot_passive_low | replica_ua=38.637, core_ma=3.7799, replica_error_pct=2.2153, det_step_mv=1.1742, gain_read_db=11.514, gain_error_db=0.84546, tester_pass=1, tester_gain_db=12.186 |
| tt_passive_high | replica_ua=38.389, core_ma=3.8784, replica_error_pct=-1.0189, det_step_mv=1.4333, gain_read_db=12.38, gain_error_db=0.18166, tester_pass=1, tester_gain_db=12.401 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| detector_gain_corners | at most 2.5 dB | 0.3485 | 0.5808 | 1.131 | 0.8432 | 0.8455 | 0.1817 | schematic |
| detector_gain_crossings | at most 2.5 dB | 0.3485 | 0.5808 | 1.131 | 0.8432 | 0.8455 | 0.1817 | schematic |

## hbm bench (ESD network, a 2 kV zap at rfin against vss with vdd open)

| Crossing | Figures printed |
|---|---|
| ss_cold_high_supply | reference=0 zap=2000: gate_source_v=3.2238, gate_drain_v=3.2193, pad_v=5.69, vdd_v=2.0463, pad_current_a=1.2439, reference_current_a=1.2439, clamp_gate_v=1.8281; reference=0 zap=-2000: gate_source_v=1.311, gate_drain_v=0.82075, pad_v=2.5568, vdd_v=0.011919, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.0004867; reference=1 zap=2000: gate_source_v=1.3025, gate_drain_v=1.306, pad_v=3.8645, vdd_v=0.1059, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=-5.3213e-05; reference=1 zap=-2000: gate_source_v=1.3089, gate_drain_v=0.97546, pad_v=4.3852, vdd_v=2.0468, pad_current_a=1.2448, reference_current_a=1.2448, clamp_gate_v=1.8299 |
| ff_hot_low_supply | reference=0 zap=2000: gate_source_v=2.808, gate_drain_v=2.804, pad_v=5.5756, vdd_v=1.953, pad_current_a=1.2441, reference_current_a=1.2441, clamp_gate_v=1.8009; reference=0 zap=-2000: gate_source_v=1.2295, gate_drain_v=0.72391, pad_v=2.4821, vdd_v=0.035319, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.0044432; reference=1 zap=2000: gate_source_v=1.2168, gate_drain_v=1.219, pad_v=3.7772, vdd_v=0.074644, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=0.0074514; reference=1 zap=-2000: gate_source_v=1.2289, gate_drain_v=0.94261, pad_v=4.2815, vdd_v=1.9512, pad_current_a=1.2448, reference_current_a=1.2448, clamp_gate_v=1.8014 |
| ff_cold_passive_high | reference=0 zap=2000: gate_source_v=3.0987, gate_drain_v=3.0955, pad_v=5.4039, vdd_v=1.7938, pad_current_a=1.2441, reference_current_a=1.2441, clamp_gate_v=1.5585; reference=0 zap=-2000: gate_source_v=1.334, gate_drain_v=0.80167, pad_v=2.5237, vdd_v=0.0093295, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.0015673; reference=1 zap=2000: gate_source_v=1.3825, gate_drain_v=1.3825, pad_v=3.8475, vdd_v=0.085765, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=-5.8753e-05; reference=1 zap=-2000: gate_source_v=1.3317, gate_drain_v=0.92471, pad_v=4.0816, vdd_v=1.7974, pad_current_a=1.2449, reference_current_a=1.2449, clamp_gate_v=1.559 |
| ss_hot_passive_low | reference=0 zap=2000: gate_source_v=2.9576, gate_drain_v=2.9497, pad_v=5.7673, vdd_v=4.0555, pad_current_a=1.244, reference_current_a=1.244, clamp_gate_v=1.9745; reference=0 zap=-2000: gate_source_v=1.1742, gate_drain_v=0.73488, pad_v=2.4926, vdd_v=0.012347, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.00417; reference=1 zap=2000: gate_source_v=1.1472, gate_drain_v=1.1495, pad_v=3.7954, vdd_v=0.092913, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=-5.2625e-05; reference=1 zap=-2000: gate_source_v=1.173, gate_drain_v=1.934, pad_v=4.6741, vdd_v=4.052, pad_current_a=1.2447, reference_current_a=1.2447, clamp_gate_v=1.9781 |
| ff_hot_passive_low | reference=0 zap=2000: gate_source_v=2.7903, gate_drain_v=2.7861, pad_v=5.5733, vdd_v=3.452, pad_current_a=1.244, reference_current_a=1.244, clamp_gate_v=1.7986; reference=0 zap=-2000: gate_source_v=1.1879, gate_drain_v=0.70696, pad_v=2.4822, vdd_v=0.039565, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.0034607; reference=1 zap=2000: gate_source_v=1.1643, gate_drain_v=1.1657, pad_v=3.7772, vdd_v=0.087652, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=0.00061287; reference=1 zap=-2000: gate_source_v=1.185, gate_drain_v=1.516, pad_v=4.2815, vdd_v=3.3931, pad_current_a=1.2448, reference_current_a=1.2448, clamp_gate_v=1.8014 |
| tt_passive_high | reference=0 zap=2000: gate_source_v=3.0456, gate_drain_v=3.0415, pad_v=5.6425, vdd_v=1.8217, pad_current_a=1.244, reference_current_a=1.244, clamp_gate_v=1.8217; reference=0 zap=-2000: gate_source_v=1.2979, gate_drain_v=0.78123, pad_v=2.5173, vdd_v=0.010549, pad_current_a=1.2459, reference_current_a=1.2459, clamp_gate_v=0.0033904; reference=1 zap=2000: gate_source_v=1.2896, gate_drain_v=1.2926, pad_v=3.8232, vdd_v=0.082563, pad_current_a=1.2451, reference_current_a=1.2451, clamp_gate_v=0.00034923; reference=1 zap=-2000: gate_source_v=1.2991, gate_drain_v=0.90634, pad_v=4.3384, vdd_v=1.8225, pad_current_a=1.2448, reference_current_a=1.2448, clamp_gate_v=1.8225 |

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_cold_passive_high | ss_hot_passive_low | ff_hot_passive_low | tt_passive_high | Netlist |
|---|---|---|---|---|---|---|---|---|
| hbm_gate_source | at most 5 V | 1.303 to 3.224 | 1.217 to 2.808 | 1.332 to 3.099 | 1.147 to 2.958 | 1.164 to 2.79 | 1.29 to 3.046 | schematic |
| hbm_gate_drain | at most 5 V | 0.8207 to 3.219 | 0.7239 to 2.804 | 0.8017 to 3.095 | 0.7349 to 2.95 | 0.707 to 2.786 | 0.7812 to 3.041 | schematic |
