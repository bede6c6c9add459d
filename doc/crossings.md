# Corner crossings

This file is written by `make crossings` (benches/crossings.py), which runs each block's shortest
bench once with `signoff sim benches/crossings.toml BENCH --corner CORNER`, the ac bench once in each
range (`--at range=0` and `--at range=1`), with ladder_core,
tail_mirror, park_switches and level_shifter extracted from their layouts. The crossings are not CI corners, so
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
| ss_hot_high_c, range 0 | f15=3.7068e+06, f1=2.9881e+05, top15=-0.58348, g4=-30.674, f3db_mhz=3.7068, f3db_khz=3706.8, f3db_code1_mhz=0.29881, f3db_ratio=12.405, atten_4x_db=30.054, peaking_db=0.036088, dc_gain_db=-0.61957 |
| ss_hot_high_c, range 1 | f15=46059, f1=3266, top15=-0.80046, g4=-30.55, f3db_mhz=0.046059, f3db_khz=46.059, f3db_code1_mhz=0.003266, f3db_ratio=14.103, atten_4x_db=29.727, peaking_db=0.022159, dc_gain_db=-0.82262 |
| ff_cold_low_c, range 0 | f15=6.0902e+06, f1=5.2983e+05, top15=-0.59302, g4=-30.882, f3db_mhz=6.0902, f3db_khz=6090.2, f3db_code1_mhz=0.52983, f3db_ratio=11.495, atten_4x_db=30.268, peaking_db=0.021369, dc_gain_db=-0.61439 |
| ff_cold_low_c, range 1 | f15=82600, f1=6009.7, top15=-0.65992, g4=-30.726, f3db_mhz=0.0826, f3db_khz=82.6, f3db_code1_mhz=0.0060097, f3db_ratio=13.744, atten_4x_db=30.053, peaking_db=0.013596, dc_gain_db=-0.67352 |
| ff_hot_low_vdd, range 0 | f15=4.7569e+06, f1=3.8002e+05, top15=-0.64509, g4=-30.857, f3db_mhz=4.7569, f3db_khz=4756.9, f3db_code1_mhz=0.38002, f3db_ratio=12.517, atten_4x_db=30.194, peaking_db=0.01789, dc_gain_db=-0.66298 |
| ff_hot_low_vdd, range 1 | f15=58547, f1=4123.6, top15=-0.90863, g4=-30.74, f3db_mhz=0.058547, f3db_khz=58.547, f3db_code1_mhz=0.0041236, f3db_ratio=14.198, atten_4x_db=29.825, peaking_db=0.0062432, dc_gain_db=-0.91487 |
| tt_high_c, range 0 | f15=4.1841e+06, f1=3.475e+05, top15=-0.57351, g4=-30.662, f3db_mhz=4.1841, f3db_khz=4184.1, f3db_code1_mhz=0.3475, f3db_ratio=12.041, atten_4x_db=30.052, peaking_db=0.037218, dc_gain_db=-0.61073 |
| tt_high_c, range 1 | f15=53497, f1=3822.7, top15=-0.72242, g4=-30.547, f3db_mhz=0.053497, f3db_khz=53.497, f3db_code1_mhz=0.0038227, f3db_ratio=13.995, atten_4x_db=29.799, peaking_db=0.025644, dc_gain_db=-0.74806 |
| tt_low_c, range 0 | f15=5.3032e+06, f1=4.4031e+05, top15=-0.59033, g4=-30.881, f3db_mhz=5.3032, f3db_khz=5303.2, f3db_code1_mhz=0.44031, f3db_ratio=12.044, atten_4x_db=30.27, peaking_db=0.020397, dc_gain_db=-0.61073 |
| tt_low_c, range 1 | f15=67804, f1=4844, top15=-0.73711, g4=-30.762, f3db_mhz=0.067804, f3db_khz=67.804, f3db_code1_mhz=0.004844, f3db_ratio=13.998, atten_4x_db=30.014, peaking_db=0.01095, dc_gain_db=-0.74806 |

## level_shifter

| Corner | Figures |
|---|---|
| ss_hot_high_c | park_release=6.06e-09, park_assert=2.9697e-10, bias_enable=1.3627e-10, bias_disable=2.2518e-09, park_release_ns=6.06, park_assert_ns=0.29697, bias_enable_ns=0.13627, bias_disable_ns=2.2518, parkb_low=2.8765e-05, parkb_high=3.1164, parkb_low_mv=0.028765, parkb_high_drop_mv=18.581, max_v18=1.7718 |
| ff_cold_low_c | park_release=3.3159e-09, park_assert=1.772e-10, bias_enable=8.2503e-11, bias_disable=1.2421e-09, park_release_ns=3.3159, park_assert_ns=0.1772, bias_enable_ns=0.082503, bias_disable_ns=1.2421, parkb_low=3.9437e-06, parkb_high=3.4606, parkb_low_mv=0.0039437, parkb_high_drop_mv=4.36, max_v18=1.9371 |
| ff_hot_low_vdd | park_release=4.7431e-09, park_assert=2.3265e-10, bias_enable=1.027e-10, bias_disable=1.6829e-09, park_release_ns=4.7431, park_assert_ns=0.23265, bias_enable_ns=0.1027, bias_disable_ns=1.6829, parkb_low=2.0947e-05, parkb_high=3.128, parkb_low_mv=0.020947, parkb_high_drop_mv=7, max_v18=1.7475 |
| tt_high_c | park_release=4.5685e-09, park_assert=2.2505e-10, bias_enable=1.032e-10, bias_disable=1.7053e-09, park_release_ns=4.5685, park_assert_ns=0.22505, bias_enable_ns=0.1032, bias_disable_ns=1.7053, parkb_low=1.3994e-05, parkb_high=3.294, parkb_low_mv=0.013994, parkb_high_drop_mv=5.974, max_v18=1.8551 |
| tt_low_c | park_release=4.5685e-09, park_assert=2.2503e-10, bias_enable=1.032e-10, bias_disable=1.7053e-09, park_release_ns=4.5685, park_assert_ns=0.22503, bias_enable_ns=0.1032, bias_disable_ns=1.7053, parkb_low=1.4594e-05, parkb_high=3.2941, parkb_low_mv=0.014594, parkb_high_drop_mv=5.922, max_v18=1.8551 |

## park_switches

| Corner | Figures |
|---|---|
| ss_hot_high_c | sleep_high=3.135, parkb_sleep=1.6884e-05, vcas_sleep=6.8352e-07, tail_sleep=5.4018e-11, bias_h_sleep=3.3135e-07, bias_sleep=1.5807e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.016884, vcas_sleep_mv=0.00068352, tail_sleep_na=0.054018, bias_h_sleep_mv=0.00033135, bias_sleep_na=0.15807, sleep_trip_v=1.1293, park_low=3.0684, tail_parked=2.9391e-05, park_drop_mv=66.559, tail_parked_ua=29.391, sense=1.8907e-08, sense_ua=0.018907, park_high=3.35, m2_vds_max=0.56184, m3_vds_max=0.57526, park_overshoot_mv=215, parkb_loss=3.9696e-06, vcas_loss=2.8989e-06, loss_low=3.135, bias_loss=1.9044e-10, parkb_loss_mv=0.0039696, vcas_loss_mv=0.0028989, loss_drop_mv=0.003 and 1 more |
| ff_cold_low_c | sleep_high=3.465, parkb_sleep=1.2077e-06, vcas_sleep=5.2432e-08, tail_sleep=1.8736e-11, bias_h_sleep=3.7119e-08, bias_sleep=8.7419e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0012077, vcas_sleep_mv=5.2432e-05, tail_sleep_na=0.018736, bias_h_sleep_mv=3.7119e-05, bias_sleep_na=0.087419, sleep_trip_v=1.1923, park_low=3.4265, tail_parked=2.8938e-05, park_drop_mv=38.523, tail_parked_ua=28.938, sense=4.0941e-08, sense_ua=0.040941, park_high=3.686, m2_vds_max=0.5941, m3_vds_max=0.61567, park_overshoot_mv=220.95, parkb_loss=6.9978e-09, vcas_loss=1.968e-07, loss_low=3.465, bias_loss=1.2398e-10, parkb_loss_mv=6.9978e-06, vcas_loss_mv=0.0001968, loss_drop_mv=4.4409e-13 and 1 more |
| ff_hot_low_vdd | sleep_high=3.135, parkb_sleep=9.846e-06, vcas_sleep=4.191e-07, tail_sleep=1.3426e-10, bias_h_sleep=1.9884e-07, bias_sleep=1.8838e-10, sleep_high_drop_mv=0.001, parkb_sleep_mv=0.009846, vcas_sleep_mv=0.0004191, tail_sleep_na=0.13426, bias_h_sleep_mv=0.00019884, bias_sleep_na=0.18838, sleep_trip_v=1.0585, park_low=3.0758, tail_parked=2.9589e-05, park_drop_mv=59.151, tail_parked_ua=29.589, sense=2.8969e-08, sense_ua=0.028969, park_high=3.328, m2_vds_max=0.51537, m3_vds_max=0.5364, park_overshoot_mv=193, parkb_loss=3.2649e-07, vcas_loss=1.5641e-06, loss_low=3.135, bias_loss=2.1633e-10, parkb_loss_mv=0.00032649, vcas_loss_mv=0.0015641, loss_drop_mv=0.004 and 1 more |
| tt_high_c | sleep_high=3.3, parkb_sleep=6.6875e-06, vcas_sleep=2.7154e-07, tail_sleep=3.4726e-11, bias_h_sleep=1.3813e-07, bias_sleep=1.2086e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0066875, vcas_sleep_mv=0.00027154, tail_sleep_na=0.034726, bias_h_sleep_mv=0.00013813, bias_sleep_na=0.12086, sleep_trip_v=1.1597, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.6609e-08, sense_ua=0.026609, park_high=3.5228, m2_vds_max=0.56838, m3_vds_max=0.5862, park_overshoot_mv=222.8, parkb_loss=1.6144e-07, vcas_loss=5.9855e-07, loss_low=3.3, bias_loss=1.5181e-10, parkb_loss_mv=0.00016144, vcas_loss_mv=0.00059855, loss_drop_mv=0.001 and 1 more |
| tt_low_c | sleep_high=3.3, parkb_sleep=6.6871e-06, vcas_sleep=2.7153e-07, tail_sleep=3.5102e-11, bias_h_sleep=1.381e-07, bias_sleep=1.2081e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0066871, vcas_sleep_mv=0.00027153, tail_sleep_na=0.035102, bias_h_sleep_mv=0.0001381, bias_sleep_na=0.12081, sleep_trip_v=1.1597, park_low=3.248, tail_parked=2.9224e-05, park_drop_mv=51.995, tail_parked_ua=29.224, sense=2.6609e-08, sense_ua=0.026609, park_high=3.5099, m2_vds_max=0.57777, m3_vds_max=0.59441, park_overshoot_mv=209.89, parkb_loss=1.614e-07, vcas_loss=5.9654e-07, loss_low=3.3, bias_loss=1.5181e-10, parkb_loss_mv=0.0001614, vcas_loss_mv=0.00059654, loss_drop_mv=0.001 and 1 more |

## tail_mirror

| Corner | Figures |
|---|---|
| ss_hot_high_c | core_p=2.9252e-05, core_n=2.9252e-05, output_cm=1.0741, bias_supply=3.9978e-06, tail_ua_core=29.252, output_cm_v=1.0741, bias_ua=8.9978, code_up_final=2.9252e-05, code_up_settle=3.1881e-06, vbn_dip=0.2147, code_up_settle_ns=188.11, vbn_dip_v=0.2147, sleep_p=3.2988e-10, sleep_n=3.032e-10, sleep_copy=1.7169e-08, sleep_tail_na=0.32988, sleep_unclamped_na=17.169, sleep_gate=-7.1454e-08, sleep_gate_mv=-7.1454e-05, sleep_bias=4.5126e-10, lost_bias=1.4062e-10, sleep_bias_na=0.45126, lost_bias_na=0.14062, mirror_v18=0.74772, logic_v18=1.7307, max_v18=1.7307, tail_ua_code15=29.252, tail_ua_code1=1.9755, mismatch_pct_code15=0, mismatch_pct_code1=2.81e-09 and 1 more |
| ff_cold_low_c | core_p=2.878e-05, core_n=2.878e-05, output_cm=1.33, bias_supply=4.0591e-06, tail_ua_core=28.78, output_cm_v=1.33, bias_ua=9.0591, code_up_final=2.878e-05, code_up_settle=3.1594e-06, vbn_dip=0.20724, code_up_settle_ns=159.37, vbn_dip_v=0.20724, sleep_p=9.8615e-10, sleep_n=9.8954e-10, sleep_copy=1.6077e-08, sleep_tail_na=0.98954, sleep_unclamped_na=16.077, sleep_gate=-6.7437e-08, sleep_gate_mv=-6.7437e-05, sleep_bias=3.3895e-10, lost_bias=1.0789e-10, sleep_bias_na=0.33895, lost_bias_na=0.10789, mirror_v18=0.73878, logic_v18=1.9083, max_v18=1.9083, tail_ua_code15=28.78, tail_ua_code1=1.9413, mismatch_pct_code15=0, mismatch_pct_code1=2.8595e-09 and 1 more |
| ff_hot_low_vdd | core_p=2.9454e-05, core_n=2.9454e-05, output_cm=1.2208, bias_supply=4.0176e-06, tail_ua_core=29.454, output_cm_v=1.2208, bias_ua=9.0176, code_up_final=2.9455e-05, code_up_settle=3.1754e-06, vbn_dip=0.20077, code_up_settle_ns=175.36, vbn_dip_v=0.20077, sleep_p=3.5673e-10, sleep_n=2.7556e-10, sleep_copy=1.1401e-08, sleep_tail_na=0.35673, sleep_unclamped_na=11.401, sleep_gate=2.107e-07, sleep_gate_mv=0.0002107, sleep_bias=4.7129e-10, lost_bias=1.7874e-10, sleep_bias_na=0.47129, lost_bias_na=0.17874, mirror_v18=0.78173, logic_v18=1.7241, max_v18=1.7241, tail_ua_code15=29.454, tail_ua_code1=1.9884, mismatch_pct_code15=0, mismatch_pct_code1=1.6751e-08 and 1 more |
| tt_high_c | core_p=2.9078e-05, core_n=2.9078e-05, output_cm=1.2161, bias_supply=4.0052e-06, tail_ua_core=29.078, output_cm_v=1.2161, bias_ua=9.0052, code_up_final=2.9079e-05, code_up_settle=3.173e-06, vbn_dip=0.20906, code_up_settle_ns=172.96, vbn_dip_v=0.20906, sleep_p=1.0494e-10, sleep_n=9.9281e-11, sleep_copy=1.0495e-08, sleep_tail_na=0.10494, sleep_unclamped_na=10.495, sleep_gate=-8.8396e-08, sleep_gate_mv=-8.8396e-05, sleep_bias=3.9792e-10, lost_bias=1.2179e-10, sleep_bias_na=0.39792, lost_bias_na=0.12179, mirror_v18=0.7032, logic_v18=1.8196, max_v18=1.8196, tail_ua_code15=29.078, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=8.4844e-09 and 1 more |
| tt_low_c | core_p=2.9078e-05, core_n=2.9078e-05, output_cm=1.2161, bias_supply=4.0052e-06, tail_ua_core=29.078, output_cm_v=1.2161, bias_ua=9.0052, code_up_final=2.9079e-05, code_up_settle=3.1734e-06, vbn_dip=0.20906, code_up_settle_ns=173.4, vbn_dip_v=0.20906, sleep_p=1.0528e-10, sleep_n=9.9513e-11, sleep_copy=1.0495e-08, sleep_tail_na=0.10528, sleep_unclamped_na=10.495, sleep_gate=-8.8024e-08, sleep_gate_mv=-8.8024e-05, sleep_bias=3.9792e-10, lost_bias=1.2179e-10, sleep_bias_na=0.39792, lost_bias_na=0.12179, mirror_v18=0.70324, logic_v18=1.8196, max_v18=1.8196, tail_ua_code15=29.078, tail_ua_code1=1.9628, mismatch_pct_code15=0, mismatch_pct_code1=8.4844e-09 and 1 more |
