# Corner crossings

This file is written by `make crossings` (benches/crossings.py), which runs each block's shortest
bench once with `signoff sim benches/crossings.toml BENCH --corner CORNER`, with the filter core
extracted from its layout and the other cells as schematics. The crossings are not CI corners, so
the figures are recorded here and judged by hand against the specification. A bench that failed to
run is listed with its message. `python3 benches/crossings.py --bench NAME` reruns one bench and
keeps the other sections as they were recorded.

| Corner | Process | VDD | VDDL | Temperature | R and C |
|---|---|---|---|---|---|
| ss_hot_high_c | ss | 3.135 V | 1.71 V | 85 C | high |
| ff_cold_low_c | ff | 3.465 V | 1.89 V | -40 C | low |
| ff_hot_low_vdd | ff | 3.135 V | 1.71 V | 85 C | low |
| tt_high_c | tt | 3.3 V | 1.8 V | 27 C | high |
| tt_low_c | tt | 3.3 V | 1.8 V | 27 C | low |


## ac

| Corner | Figures |
|---|---|
| ss_hot_high_c | f15=3.66e+06, f1=2.945e+05, top15=-0.585, g4=-30.678, f3db_mhz=3.66, f3db_code1_mhz=0.2945, f3db_ratio=12.428, atten_4x_db=30.057, peaking_db=0.035315, dc_gain_db=-0.62032 |
| ff_cold_low_c | f15=6.1928e+06, f1=5.3953e+05, top15=-0.59252, g4=-30.887, f3db_mhz=6.1928, f3db_code1_mhz=0.53953, f3db_ratio=11.478, atten_4x_db=30.273, peaking_db=0.020999, dc_gain_db=-0.61352 |
| ff_hot_low_vdd | f15=4.8241e+06, f1=3.8575e+05, top15=-0.6446, g4=-30.867, f3db_mhz=4.8241, f3db_code1_mhz=0.38575, f3db_ratio=12.506, atten_4x_db=30.205, peaking_db=0.017531, dc_gain_db=-0.66214 |
| tt_high_c | f15=4.1848e+06, f1=3.4755e+05, top15=-0.57405, g4=-30.668, f3db_mhz=4.1848, f3db_code1_mhz=0.34755, f3db_ratio=12.041, atten_4x_db=30.057, peaking_db=0.036673, dc_gain_db=-0.61072 |
| tt_low_c | f15=5.3042e+06, f1=4.4038e+05, top15=-0.59092, g4=-30.888, f3db_mhz=5.3042, f3db_code1_mhz=0.44038, f3db_ratio=12.044, atten_4x_db=30.277, peaking_db=0.019797, dc_gain_db=-0.61072 |

## level_shifter

| Corner | Figures |
|---|---|
| ss_hot_high_c | park_release=3.8571e-09, park_assert=1.7745e-10, bias_enable=7.9322e-11, bias_disable=1.0532e-09, park_release_ns=3.8571, park_assert_ns=0.17745, bias_enable_ns=0.079322, bias_disable_ns=1.0532, parkb_low=5.7764e-06, parkb_high=3.1282, parkb_low_mv=0.0057764, parkb_high_drop_mv=6.778, max_v18=1.7454 |
| ff_cold_low_c | park_release=2.098e-09, park_assert=1.0963e-10, bias_enable=4.7502e-11, bias_disable=5.5751e-10, park_release_ns=2.098, park_assert_ns=0.10963, bias_enable_ns=0.047502, bias_disable_ns=0.55751, parkb_low=1.622e-06, parkb_high=3.4611, parkb_low_mv=0.001622, parkb_high_drop_mv=3.945, max_v18=1.919 |
| ff_hot_low_vdd | park_release=2.9944e-09, park_assert=1.4144e-10, bias_enable=5.8478e-11, bias_disable=7.3089e-10, park_release_ns=2.9944, park_assert_ns=0.14144, bias_enable_ns=0.058478, bias_disable_ns=0.73089, parkb_low=6.2522e-06, parkb_high=3.1287, parkb_low_mv=0.0062522, parkb_high_drop_mv=6.256, max_v18=1.734 |
| tt_high_c | park_release=2.8989e-09, park_assert=1.365e-10, bias_enable=5.9668e-11, bias_disable=7.8045e-10, park_release_ns=2.8989, park_assert_ns=0.1365, bias_enable_ns=0.059668, bias_disable_ns=0.78045, parkb_low=3.2162e-06, parkb_high=3.2948, parkb_low_mv=0.0032162, parkb_high_drop_mv=5.247, max_v18=1.8302 |
| tt_low_c | park_release=2.8988e-09, park_assert=1.365e-10, bias_enable=5.9668e-11, bias_disable=7.8046e-10, park_release_ns=2.8988, park_assert_ns=0.1365, bias_enable_ns=0.059668, bias_disable_ns=0.78046, parkb_low=3.8113e-06, parkb_high=3.2948, parkb_low_mv=0.0038113, parkb_high_drop_mv=5.202, max_v18=1.8302 |

## park_switches

| Corner | Figures |
|---|---|
| ss_hot_high_c | sleep_high=3.135, parkb_sleep=3.272e-08, vcas_sleep=3.7214e-07, tail_sleep=4.1729e-10, bias_h_sleep=5.0851e-08, bias_sleep=1.3009e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=3.272e-05, vcas_sleep_mv=0.00037214, tail_sleep_na=0.41729, bias_h_sleep_mv=5.0851e-05, bias_sleep_na=0.13009, sleep_trip_v=0.98659, park_low=3.0695, tail_parked=2.8946e-05, park_drop_mv=65.532, tail_parked_ua=28.946, sense=2.1113e-07, sense_ua=0.21113, park_high=3.3492, m2_vds_max=0.5619, m3_vds_max=0.57476, park_overshoot_mv=214.21, parkb_loss=8.8053e-08, vcas_loss=2.3335e-06, loss_low=3.135, bias_loss=1.0491e-10, parkb_loss_mv=8.8053e-05, vcas_loss_mv=0.0023335, loss_drop_mv=0.004 and 1 more |
| ff_cold_low_c | sleep_high=3.465, parkb_sleep=3.5294e-08, vcas_sleep=6.9938e-09, tail_sleep=2.0602e-11, bias_h_sleep=2.6634e-08, bias_sleep=9.9561e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=3.5294e-05, vcas_sleep_mv=6.9938e-06, tail_sleep_na=0.020602, bias_h_sleep_mv=2.6634e-05, bias_sleep_na=0.099561, sleep_trip_v=1.0478, park_low=3.4257, tail_parked=2.9511e-05, park_drop_mv=39.294, tail_parked_ua=29.511, sense=4.8572e-07, sense_ua=0.48572, park_high=3.6826, m2_vds_max=0.596, m3_vds_max=0.61674, park_overshoot_mv=217.64, parkb_loss=4.0029e-08, vcas_loss=9.282e-07, loss_low=3.465, bias_loss=8.6648e-11, parkb_loss_mv=4.0029e-05, vcas_loss_mv=0.0009282, loss_drop_mv=0.001 and 1 more |
| ff_hot_low_vdd | sleep_high=3.135, parkb_sleep=3.1115e-08, vcas_sleep=1.5777e-06, tail_sleep=1.4353e-09, bias_h_sleep=4.0548e-08, bias_sleep=1.6326e-10, sleep_high_drop_mv=0.001, parkb_sleep_mv=3.1115e-05, vcas_sleep_mv=0.0015777, tail_sleep_na=1.4353, bias_h_sleep_mv=4.0548e-05, bias_sleep_na=0.16326, sleep_trip_v=0.90883, park_low=3.0749, tail_parked=3.0059e-05, park_drop_mv=60.106, tail_parked_ua=30.059, sense=3.3287e-07, sense_ua=0.33287, park_high=3.3294, m2_vds_max=0.51553, m3_vds_max=0.5363, park_overshoot_mv=194.43, parkb_loss=7.148e-08, vcas_loss=1.7451e-06, loss_low=3.135, bias_loss=1.4448e-10, parkb_loss_mv=7.148e-05, vcas_loss_mv=0.0017451, loss_drop_mv=0.004 and 1 more |
| tt_high_c | sleep_high=3.3, parkb_sleep=2.1884e-08, vcas_sleep=3.6778e-08, tail_sleep=4.8868e-11, bias_h_sleep=3.1364e-08, bias_sleep=1.109e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=2.1884e-05, vcas_sleep_mv=3.6778e-05, tail_sleep_na=0.048868, bias_h_sleep_mv=3.1364e-05, bias_sleep_na=0.1109, sleep_trip_v=1.0146, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.9479e-07, sense_ua=0.29479, park_high=3.5223, m2_vds_max=0.56903, m3_vds_max=0.58626, park_overshoot_mv=222.29, parkb_loss=5.4577e-08, vcas_loss=1.4716e-06, loss_low=3.3, bias_loss=9.0824e-11, parkb_loss_mv=5.4577e-05, vcas_loss_mv=0.0014716, loss_drop_mv=0.003 and 1 more |
| tt_low_c | sleep_high=3.3, parkb_sleep=2.2366e-08, vcas_sleep=3.6769e-08, tail_sleep=4.8397e-11, bias_h_sleep=3.1357e-08, bias_sleep=1.109e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=2.2366e-05, vcas_sleep_mv=3.6769e-05, tail_sleep_na=0.048397, bias_h_sleep_mv=3.1357e-05, bias_sleep_na=0.1109, sleep_trip_v=1.0146, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.9479e-07, sense_ua=0.29479, park_high=3.5088, m2_vds_max=0.57852, m3_vds_max=0.59454, park_overshoot_mv=208.75, parkb_loss=5.4823e-08, vcas_loss=1.4725e-06, loss_low=3.3, bias_loss=9.0824e-11, parkb_loss_mv=5.4823e-05, vcas_loss_mv=0.0014725, loss_drop_mv=0.003 and 1 more |

## tail_mirror

| Corner | Figures |
|---|---|
| ss_hot_high_c | core_p=2.8808e-05, core_n=2.8808e-05, output_cm=1.0766, bias_supply=3.9378e-06, tail_ua_core=28.808, output_cm_v=1.0766, bias_ua=8.9378, code_up_final=2.8809e-05, code_up_settle=3.1339e-06, vbn_dip=0.20961, code_up_settle_ns=133.91, vbn_dip_v=0.20961, sleep_p=1.633e-09, sleep_n=1.633e-09, sleep_copy=5.0207e-09, sleep_tail_na=1.633, sleep_unclamped_na=5.0207, sleep_gate=3.2585e-06, sleep_gate_mv=0.0032585, sleep_bias=3.1111e-10, lost_bias=9.8509e-11, sleep_bias_na=0.31111, lost_bias_na=0.098509, mirror_v18=0.81566, logic_v18=1.7309, max_v18=1.7309, tail_ua_code15=28.808, tail_ua_code1=1.9457, mismatch_pct_code15=0, mismatch_pct_code1=1.1412e-08 and 1 more |
| ff_cold_low_c | core_p=2.9351e-05, core_n=2.9351e-05, output_cm=1.3275, bias_supply=4.1374e-06, tail_ua_core=29.351, output_cm_v=1.3275, bias_ua=9.1374, code_up_final=2.9351e-05, code_up_settle=3.1206e-06, vbn_dip=0.19652, code_up_settle_ns=120.64, vbn_dip_v=0.19652, sleep_p=9.6948e-10, sleep_n=9.6948e-10, sleep_copy=5.2452e-09, sleep_tail_na=0.96948, sleep_unclamped_na=5.2452, sleep_gate=2.1817e-06, sleep_gate_mv=0.0021817, sleep_bias=2.4285e-10, lost_bias=7.7264e-11, sleep_bias_na=0.24285, lost_bias_na=0.077264, mirror_v18=1.0144, logic_v18=1.9077, max_v18=1.9077, tail_ua_code15=29.351, tail_ua_code1=1.9796, mismatch_pct_code15=0, mismatch_pct_code1=5.6082e-09 and 1 more |
| ff_hot_low_vdd | core_p=2.9923e-05, core_n=2.9923e-05, output_cm=1.2182, bias_supply=4.0804e-06, tail_ua_core=29.923, output_cm_v=1.2182, bias_ua=9.0804, code_up_final=2.9923e-05, code_up_settle=3.1213e-06, vbn_dip=0.19969, code_up_settle_ns=121.31, vbn_dip_v=0.19969, sleep_p=1.9572e-09, sleep_n=1.957e-09, sleep_copy=4.5897e-09, sleep_tail_na=1.9572, sleep_unclamped_na=4.5897, sleep_gate=4.4879e-06, sleep_gate_mv=0.0044879, sleep_bias=3.1923e-10, lost_bias=1.391e-10, sleep_bias_na=0.31923, lost_bias_na=0.1391, mirror_v18=0.80835, logic_v18=1.7251, max_v18=1.7251, tail_ua_code15=29.923, tail_ua_code1=2.0199, mismatch_pct_code15=0, mismatch_pct_code1=0 and 1 more |
| tt_high_c | core_p=2.9078e-05, core_n=2.9078e-05, output_cm=1.2161, bias_supply=4.0052e-06, tail_ua_core=29.078, output_cm_v=1.2161, bias_ua=9.0052, code_up_final=2.9078e-05, code_up_settle=3.1275e-06, vbn_dip=0.20758, code_up_settle_ns=127.46, vbn_dip_v=0.20758, sleep_p=1.4067e-09, sleep_n=1.4067e-09, sleep_copy=4.8838e-09, sleep_tail_na=1.4067, sleep_unclamped_na=4.8838, sleep_gate=2.6234e-06, sleep_gate_mv=0.0026233, sleep_bias=2.7625e-10, lost_bias=8.3816e-11, sleep_bias_na=0.27625, lost_bias_na=0.083816, mirror_v18=0.89859, logic_v18=1.8181, max_v18=1.8181, tail_ua_code15=29.078, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=0 and 1 more |
| tt_low_c | core_p=2.9078e-05, core_n=2.9078e-05, output_cm=1.2161, bias_supply=4.0052e-06, tail_ua_core=29.078, output_cm_v=1.2161, bias_ua=9.0052, code_up_final=2.9078e-05, code_up_settle=3.1286e-06, vbn_dip=0.20758, code_up_settle_ns=128.61, vbn_dip_v=0.20758, sleep_p=1.4118e-09, sleep_n=1.4118e-09, sleep_copy=4.8838e-09, sleep_tail_na=1.4118, sleep_unclamped_na=4.8838, sleep_gate=2.636e-06, sleep_gate_mv=0.002636, sleep_bias=2.7625e-10, lost_bias=8.3816e-11, sleep_bias_na=0.27625, lost_bias_na=0.083816, mirror_v18=0.89925, logic_v18=1.8181, max_v18=1.8181, tail_ua_code15=29.078, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=0 and 1 more |
