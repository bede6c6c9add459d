# Corner crossings

This file is written by `make crossings` (benches/crossings.py), which runs each block's shortest
bench once with `signoff sim benches/crossings.toml BENCH --corner CORNER` on the schematic. The
crossings are not CI corners, so the figures are recorded here and judged by hand against the
specification. A bench that failed to run is listed with its message.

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
| ss_hot_high_c | f15=3.6017e+06, f1=2.8984e+05, top15=-0.61899, g4=-30.203, f3db_mhz=3.6017, f3db_code1_mhz=0.28984, f3db_ratio=12.426, atten_4x_db=29.582, peaking_db=0.0015255, dc_gain_db=-0.62051 |
| ff_cold_low_c | f15=6.069e+06, f1=5.2874e+05, top15=-0.61238, g4=-30.421, f3db_mhz=6.069, f3db_code1_mhz=0.52874, f3db_ratio=11.478, atten_4x_db=29.808, peaking_db=0.0010005, dc_gain_db=-0.61338 |
| ff_hot_low_vdd | f15=4.7248e+06, f1=3.7788e+05, top15=-0.66146, g4=-30.404, f3db_mhz=4.7248, f3db_code1_mhz=0.37788, f3db_ratio=12.503, atten_4x_db=29.742, peaking_db=0.00042221, dc_gain_db=-0.66188 |
| tt_high_c | f15=4.1174e+06, f1=3.4185e+05, top15=-0.60872, g4=-30.197, f3db_mhz=4.1174, f3db_code1_mhz=0.34185, f3db_ratio=12.044, atten_4x_db=29.586, peaking_db=0.0019952, dc_gain_db=-0.61072 |
| tt_low_c | f15=5.1957e+06, f1=4.3127e+05, top15=-0.61009, g4=-30.423, f3db_mhz=5.1957, f3db_code1_mhz=0.43127, f3db_ratio=12.048, atten_4x_db=29.813, peaking_db=0.00062669, dc_gain_db=-0.61072 |

## level_shifter

| Corner | Figures |
|---|---|
| ss_hot_high_c | park_release=3.8577e-09, park_assert=1.7748e-10, bias_enable=7.9323e-11, bias_disable=1.0301e-09, park_release_ns=3.8577, park_assert_ns=0.17748, bias_enable_ns=0.079323, bias_disable_ns=1.0301, parkb_low=7.0342e-06, parkb_high=3.1289, parkb_low_mv=0.0070342, parkb_high_drop_mv=6.128, max_v18=1.7454 |
| ff_cold_low_c | park_release=2.0981e-09, park_assert=1.0963e-10, bias_enable=4.7502e-11, bias_disable=5.4399e-10, park_release_ns=2.0981, park_assert_ns=0.10963, bias_enable_ns=0.047502, bias_disable_ns=0.54399, parkb_low=2.0347e-06, parkb_high=3.4614, parkb_low_mv=0.0020347, parkb_high_drop_mv=3.592, max_v18=1.919 |
| ff_hot_low_vdd | park_release=2.9956e-09, park_assert=1.4145e-10, bias_enable=5.8477e-11, bias_disable=7.1291e-10, park_release_ns=2.9956, park_assert_ns=0.14145, bias_enable_ns=0.058477, bias_disable_ns=0.71291, parkb_low=7.3184e-06, parkb_high=3.1293, parkb_low_mv=0.0073184, parkb_high_drop_mv=5.69, max_v18=1.734 |
| tt_high_c | park_release=2.8991e-09, park_assert=1.3651e-10, bias_enable=5.9668e-11, bias_disable=7.6274e-10, park_release_ns=2.8991, park_assert_ns=0.13651, bias_enable_ns=0.059668, bias_disable_ns=0.76274, parkb_low=3.8954e-06, parkb_high=3.2952, parkb_low_mv=0.0038954, parkb_high_drop_mv=4.762, max_v18=1.8302 |
| tt_low_c | park_release=2.899e-09, park_assert=1.3651e-10, bias_enable=5.9668e-11, bias_disable=7.6274e-10, park_release_ns=2.899, park_assert_ns=0.13651, bias_enable_ns=0.059668, bias_disable_ns=0.76274, parkb_low=4.7146e-06, parkb_high=3.2953, parkb_low_mv=0.0047146, parkb_high_drop_mv=4.715, max_v18=1.8302 |

## park_switches

| Corner | Figures |
|---|---|
| ss_hot_high_c | sleep_high=3.135, parkb_sleep=3.7443e-08, vcas_sleep=0.014427, tail_sleep=4.9876e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=3.7443e-05, vcas_sleep_mv=14.427, tail_sleep_na=0.49876, sleep_trip_v=0.98658, park_low=3.0695, tail_parked=2.8946e-05, park_drop_mv=65.532, tail_parked_ua=28.946, sense=2.1113e-07, sense_ua=0.21113, park_high=3.3452, m2_vds_max=0.56376, m3_vds_max=0.56348, park_overshoot_mv=210.2, parkb_loss=8.6965e-08, vcas_loss=0.014474, loss_low=3.135, parkb_loss_mv=8.6965e-05, vcas_loss_mv=14.474, loss_drop_mv=0.005 |
| ff_cold_low_c | sleep_high=3.465, parkb_sleep=4.9747e-08, vcas_sleep=0.0086813, tail_sleep=3.6259e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=4.9747e-05, vcas_sleep_mv=8.6813, tail_sleep_na=0.036259, sleep_trip_v=1.0477, park_low=3.4257, tail_parked=2.9511e-05, park_drop_mv=39.294, tail_parked_ua=29.511, sense=4.8572e-07, sense_ua=0.48572, park_high=3.6793, m2_vds_max=0.59779, m3_vds_max=0.60627, park_overshoot_mv=214.3, parkb_loss=3.937e-08, vcas_loss=0.0089405, loss_low=3.465, parkb_loss_mv=3.937e-05, vcas_loss_mv=8.9405, loss_drop_mv=0.002 |
| ff_hot_low_vdd | sleep_high=3.135, parkb_sleep=4.1361e-08, vcas_sleep=0.013084, tail_sleep=1.5712e-09, sleep_high_drop_mv=0.001, parkb_sleep_mv=4.1361e-05, vcas_sleep_mv=13.084, tail_sleep_na=1.5712, sleep_trip_v=0.90882, park_low=3.0749, tail_parked=3.0059e-05, park_drop_mv=60.107, tail_parked_ua=30.059, sense=3.3287e-07, sense_ua=0.33287, park_high=3.3252, m2_vds_max=0.51755, m3_vds_max=0.52538, park_overshoot_mv=190.23, parkb_loss=7.2178e-08, vcas_loss=0.013108, loss_low=3.135, parkb_loss_mv=7.2178e-05, vcas_loss_mv=13.108, loss_drop_mv=0.004 |
| tt_high_c | sleep_high=3.3, parkb_sleep=4.4909e-08, vcas_sleep=0.010398, tail_sleep=5.4473e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=4.4909e-05, vcas_sleep_mv=10.398, tail_sleep_na=0.054473, sleep_trip_v=1.0146, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.9479e-07, sense_ua=0.29479, park_high=3.5189, m2_vds_max=0.5717, m3_vds_max=0.57541, park_overshoot_mv=218.9, parkb_loss=6.1267e-08, vcas_loss=0.010534, loss_low=3.3, parkb_loss_mv=6.1267e-05, vcas_loss_mv=10.534, loss_drop_mv=0.003 |
| tt_low_c | sleep_high=3.3, parkb_sleep=4.3025e-08, vcas_sleep=0.010398, tail_sleep=5.3841e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=4.3025e-05, vcas_sleep_mv=10.398, tail_sleep_na=0.053841, sleep_trip_v=1.0146, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.9479e-07, sense_ua=0.29479, park_high=3.5054, m2_vds_max=0.57944, m3_vds_max=0.58329, park_overshoot_mv=205.35, parkb_loss=6.129e-08, vcas_loss=0.010534, loss_low=3.3, parkb_loss_mv=6.129e-05, vcas_loss_mv=10.534, loss_drop_mv=0.003 |

## tail_mirror

| Corner | Figures |
|---|---|
| ss_hot_high_c | core_p=2.8809e-05, core_n=2.8809e-05, output_cm=1.078, bias_supply=3.9402e-06, tail_ua_core=28.809, output_cm_v=1.078, bias_ua=8.9402, code_up_final=2.8809e-05, code_up_settle=3.1338e-06, vbn_dip=0.20928, code_up_settle_ns=133.79, vbn_dip_v=0.20928, sleep_p=1.702e-09, sleep_n=1.702e-09, sleep_copy=5.0551e-09, sleep_tail_na=1.702, sleep_unclamped_na=5.0551, sleep_gate=3.2538e-06, sleep_gate_mv=0.0032538, mirror_v18=0.8279, logic_v18=1.7309, max_v18=1.7309, tail_ua_code15=28.809, tail_ua_code1=1.9457, mismatch_pct_code15=0, mismatch_pct_code1=5.706e-09, compliance_v=0.35461 |
| ff_cold_low_c | core_p=2.9351e-05, core_n=2.9351e-05, output_cm=1.3262, bias_supply=4.1389e-06, tail_ua_core=29.351, output_cm_v=1.3262, bias_ua=9.1389, code_up_final=2.9351e-05, code_up_settle=3.1207e-06, vbn_dip=0.19596, code_up_settle_ns=120.7, vbn_dip_v=0.19596, sleep_p=1.026e-09, sleep_n=1.026e-09, sleep_copy=5.1097e-09, sleep_tail_na=1.026, sleep_unclamped_na=5.1097, sleep_gate=2.2135e-06, sleep_gate_mv=0.0022135, mirror_v18=1.0223, logic_v18=1.9077, max_v18=1.9077, tail_ua_code15=29.351, tail_ua_code1=1.9797, mismatch_pct_code15=0, mismatch_pct_code1=5.6082e-09, compliance_v=0.30051 |
| ff_hot_low_vdd | core_p=2.9923e-05, core_n=2.9923e-05, output_cm=1.2169, bias_supply=4.0826e-06, tail_ua_core=29.923, output_cm_v=1.2169, bias_ua=9.0826, code_up_final=2.9923e-05, code_up_settle=3.1212e-06, vbn_dip=0.19947, code_up_settle_ns=121.24, vbn_dip_v=0.19947, sleep_p=1.8034e-09, sleep_n=1.8034e-09, sleep_copy=4.5807e-09, sleep_tail_na=1.8034, sleep_unclamped_na=4.5807, sleep_gate=3.6271e-06, sleep_gate_mv=0.0036271, mirror_v18=0.81619, logic_v18=1.7251, max_v18=1.7251, tail_ua_code15=29.923, tail_ua_code1=2.0199, mismatch_pct_code15=0, mismatch_pct_code1=1.0993e-08, compliance_v=0.37985 |
| tt_high_c | core_p=2.9079e-05, core_n=2.9079e-05, output_cm=1.2161, bias_supply=4.0071e-06, tail_ua_core=29.079, output_cm_v=1.2161, bias_ua=9.0071, code_up_final=2.9079e-05, code_up_settle=3.1274e-06, vbn_dip=0.20711, code_up_settle_ns=127.44, vbn_dip_v=0.20711, sleep_p=1.4854e-09, sleep_n=1.4854e-09, sleep_copy=4.8995e-09, sleep_tail_na=1.4854, sleep_unclamped_na=4.8995, sleep_gate=2.7091e-06, sleep_gate_mv=0.0027091, mirror_v18=0.91162, logic_v18=1.8181, max_v18=1.8181, tail_ua_code15=29.079, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=0, compliance_v=0.32855 |
| tt_low_c | core_p=2.9079e-05, core_n=2.9079e-05, output_cm=1.2161, bias_supply=4.0071e-06, tail_ua_core=29.079, output_cm_v=1.2161, bias_ua=9.0071, code_up_final=2.9079e-05, code_up_settle=3.1286e-06, vbn_dip=0.20711, code_up_settle_ns=128.61, vbn_dip_v=0.20711, sleep_p=1.4885e-09, sleep_n=1.4885e-09, sleep_copy=4.8995e-09, sleep_tail_na=1.4885, sleep_unclamped_na=4.8995, sleep_gate=2.7166e-06, sleep_gate_mv=0.0027166, mirror_v18=0.91215, logic_v18=1.8181, max_v18=1.8181, tail_ua_code15=29.079, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=0, compliance_v=0.32855 |
