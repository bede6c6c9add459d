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
| ss_hot_high_c | park_release=6.4034e-09, park_assert=3.2385e-10, bias_enable=1.5726e-10, bias_disable=2.6516e-09, park_release_ns=6.4034, park_assert_ns=0.32385, bias_enable_ns=0.15726, bias_disable_ns=2.6516, parkb_low=3.0455e-05, parkb_high=3.1163, parkb_low_mv=0.030455, parkb_high_drop_mv=18.692, park_v18=1.7518, bias_v18=1.7518, max_v18=1.7518 |
| ff_cold_low_c | park_release=3.518e-09, park_assert=1.9248e-10, bias_enable=9.3062e-11, bias_disable=1.4791e-09, park_release_ns=3.518, park_assert_ns=0.19248, bias_enable_ns=0.093062, bias_disable_ns=1.4791, parkb_low=4.2029e-06, parkb_high=3.4609, parkb_low_mv=0.0042029, parkb_high_drop_mv=4.088, park_v18=1.9261, bias_v18=1.9261, max_v18=1.9261 |
| ff_hot_low_vdd | park_release=4.9568e-09, park_assert=2.5129e-10, bias_enable=1.1711e-10, bias_disable=1.9345e-09, park_release_ns=4.9568, park_assert_ns=0.25129, bias_enable_ns=0.11711, bias_disable_ns=1.9345, parkb_low=2.2022e-05, parkb_high=3.1281, parkb_low_mv=0.022022, parkb_high_drop_mv=6.9, park_v18=1.7434, bias_v18=1.7435, max_v18=1.7435 |
| tt_high_c | park_release=4.8314e-09, park_assert=2.4441e-10, bias_enable=1.1763e-10, bias_disable=2.0117e-09, park_release_ns=4.8314, park_assert_ns=0.24441, bias_enable_ns=0.11763, bias_disable_ns=2.0117, parkb_low=1.4626e-05, parkb_high=3.2943, parkb_low_mv=0.014626, parkb_high_drop_mv=5.726, park_v18=1.8398, bias_v18=1.8398, max_v18=1.8398 |
| tt_low_c | park_release=4.8314e-09, park_assert=2.444e-10, bias_enable=1.1763e-10, bias_disable=2.0117e-09, park_release_ns=4.8314, park_assert_ns=0.2444, bias_enable_ns=0.11763, bias_disable_ns=2.0117, parkb_low=1.5405e-05, parkb_high=3.2943, parkb_low_mv=0.015405, parkb_high_drop_mv=5.677, park_v18=1.8398, bias_v18=1.8398, max_v18=1.8398 |

## park_switches

| Corner | Figures |
|---|---|
| ss_hot_high_c | sleep_high=3.135, parkb_sleep=1.6898e-05, vcas_sleep=6.8397e-07, tail_sleep=5.2591e-11, bias_h_sleep=3.7649e-07, bias_sleep=1.6004e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.016898, vcas_sleep_mv=0.00068397, tail_sleep_na=0.052591, bias_h_sleep_mv=0.00037649, bias_sleep_na=0.16004, sleep_trip_v=1.1293, park_low=3.0685, tail_parked=2.9385e-05, park_drop_mv=66.545, tail_parked_ua=29.385, sense=1.8907e-08, sense_ua=0.018907, park_high=3.3504, m2_vds_max=0.56146, m3_vds_max=0.57584, park_overshoot_mv=215.35, parkb_loss=3.2826e-06, vcas_loss=2.094e-06, loss_low=3.135, bias_loss=1.9308e-10, parkb_loss_mv=0.0032826, vcas_loss_mv=0.002094, loss_drop_mv=0.003 and 1 more |
| ff_cold_low_c | sleep_high=3.465, parkb_sleep=1.2081e-06, vcas_sleep=5.2488e-08, tail_sleep=2.1489e-11, bias_h_sleep=4.4699e-08, bias_sleep=8.993e-11, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0012081, vcas_sleep_mv=5.2488e-05, tail_sleep_na=0.021489, bias_h_sleep_mv=4.4699e-05, bias_sleep_na=0.08993, sleep_trip_v=1.1923, park_low=3.4265, tail_parked=2.8935e-05, park_drop_mv=38.519, tail_parked_ua=28.935, sense=4.0941e-08, sense_ua=0.040941, park_high=3.6844, m2_vds_max=0.59483, m3_vds_max=0.61557, park_overshoot_mv=219.43, parkb_loss=5.2872e-08, vcas_loss=1.6413e-07, loss_low=3.465, bias_loss=1.282e-10, parkb_loss_mv=5.2872e-05, vcas_loss_mv=0.00016413, loss_drop_mv=4.4409e-13 and 1 more |
| ff_hot_low_vdd | sleep_high=3.135, parkb_sleep=9.8531e-06, vcas_sleep=4.1755e-07, tail_sleep=1.3476e-10, bias_h_sleep=2.4618e-07, bias_sleep=1.438e-10, sleep_high_drop_mv=0.001, parkb_sleep_mv=0.0098531, vcas_sleep_mv=0.00041755, tail_sleep_na=0.13476, bias_h_sleep_mv=0.00024618, bias_sleep_na=0.1438, sleep_trip_v=1.0585, park_low=3.0759, tail_parked=2.9579e-05, park_drop_mv=59.131, tail_parked_ua=29.579, sense=2.8969e-08, sense_ua=0.028969, park_high=3.327, m2_vds_max=0.51544, m3_vds_max=0.53624, park_overshoot_mv=191.98, parkb_loss=3.2716e-07, vcas_loss=1.5203e-06, loss_low=3.135, bias_loss=1.7475e-10, parkb_loss_mv=0.00032716, vcas_loss_mv=0.0015203, loss_drop_mv=0.004 and 1 more |
| tt_high_c | sleep_high=3.3, parkb_sleep=6.6972e-06, vcas_sleep=2.7211e-07, tail_sleep=3.1956e-11, bias_h_sleep=1.5954e-07, bias_sleep=1.2756e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0066972, vcas_sleep_mv=0.00027211, tail_sleep_na=0.031956, bias_h_sleep_mv=0.00015954, bias_sleep_na=0.12756, sleep_trip_v=1.1597, park_low=3.248, tail_parked=2.922e-05, park_drop_mv=51.988, tail_parked_ua=29.22, sense=2.6609e-08, sense_ua=0.026609, park_high=3.5241, m2_vds_max=0.56767, m3_vds_max=0.58678, park_overshoot_mv=224.14, parkb_loss=1.6188e-07, vcas_loss=5.1954e-07, loss_low=3.3, bias_loss=1.5867e-10, parkb_loss_mv=0.00016188, vcas_loss_mv=0.00051954, loss_drop_mv=0.001 and 1 more |
| tt_low_c | sleep_high=3.3, parkb_sleep=6.6979e-06, vcas_sleep=2.7213e-07, tail_sleep=3.1999e-11, bias_h_sleep=1.595e-07, bias_sleep=1.2754e-10, sleep_high_drop_mv=4.4409e-13, parkb_sleep_mv=0.0066979, vcas_sleep_mv=0.00027213, tail_sleep_na=0.031999, bias_h_sleep_mv=0.0001595, bias_sleep_na=0.12754, sleep_trip_v=1.1597, park_low=3.248, tail_parked=2.922e-05, park_drop_mv=51.988, tail_parked_ua=29.22, sense=2.6609e-08, sense_ua=0.026609, park_high=3.5107, m2_vds_max=0.57727, m3_vds_max=0.59403, park_overshoot_mv=210.74, parkb_loss=1.6181e-07, vcas_loss=5.1763e-07, loss_low=3.3, bias_loss=1.5867e-10, parkb_loss_mv=0.00016181, vcas_loss_mv=0.00051763, loss_drop_mv=0.001 and 1 more |

## tail_mirror

| Corner | Figures |
|---|---|
| ss_hot_high_c | core_p=2.9246e-05, core_n=2.9246e-05, output_cm=1.0741, bias_supply=3.9888e-06, tail_ua_core=29.246, output_cm_v=1.0741, bias_ua=8.9888, code_up_final=2.9246e-05, code_up_settle=3.1595e-06, vbn_dip=0.47213, code_up_settle_ns=159.55, vbn_dip_v=0.47213, sleep_p=7.282e-10, sleep_n=7.0544e-10, sleep_copy=2.446e-08, sleep_tail_na=0.7282, sleep_unclamped_na=24.46, sleep_gate=-1.095e-07, sleep_gate_mv=-0.0001095, sleep_bias=4.6733e-10, lost_bias=1.4002e-10, sleep_bias_na=0.46733, lost_bias_na=0.14002, mirror_v18=0.77595, logic_v18=1.7348, max_v18=1.7348, tail_ua_code15=29.246, tail_ua_code1=1.9751, mismatch_pct_code15=0, mismatch_pct_code1=1.4053e-09 and 8 more |
| ff_cold_low_c | core_p=2.8777e-05, core_n=2.8777e-05, output_cm=1.33, bias_supply=4.0544e-06, tail_ua_core=28.777, output_cm_v=1.33, bias_ua=9.0544, code_up_final=2.8777e-05, code_up_settle=3.1254e-06, vbn_dip=0.48357, code_up_settle_ns=125.39, vbn_dip_v=0.48357, sleep_p=5.442e-10, sleep_n=5.4091e-10, sleep_copy=3.1795e-07, sleep_tail_na=0.5442, sleep_unclamped_na=317.95, sleep_gate=-5.486e-08, sleep_gate_mv=-5.486e-05, sleep_bias=3.538e-10, lost_bias=1.1238e-10, sleep_bias_na=0.3538, lost_bias_na=0.11238, mirror_v18=0.71132, logic_v18=1.9088, max_v18=1.9088, tail_ua_code15=28.777, tail_ua_code1=1.9411, mismatch_pct_code15=0, mismatch_pct_code1=1.4299e-09 and 8 more |
| ff_hot_low_vdd | core_p=2.9445e-05, core_n=2.9445e-05, output_cm=1.2209, bias_supply=4.0094e-06, tail_ua_core=29.445, output_cm_v=1.2209, bias_ua=9.0094, code_up_final=2.9445e-05, code_up_settle=3.1484e-06, vbn_dip=0.42829, code_up_settle_ns=148.45, vbn_dip_v=0.42829, sleep_p=8.008e-10, sleep_n=7.1253e-10, sleep_copy=1.5944e-08, sleep_tail_na=0.8008, sleep_unclamped_na=15.944, sleep_gate=1.3709e-07, sleep_gate_mv=0.00013709, sleep_bias=4.4712e-10, lost_bias=1.3557e-10, sleep_bias_na=0.44712, lost_bias_na=0.13557, mirror_v18=0.82578, logic_v18=1.7249, max_v18=1.7249, tail_ua_code15=29.445, tail_ua_code1=1.9877, mismatch_pct_code15=0, mismatch_pct_code1=1.1171e-08 and 8 more |
| tt_high_c | core_p=2.9075e-05, core_n=2.9075e-05, output_cm=1.2162, bias_supply=3.9986e-06, tail_ua_core=29.075, output_cm_v=1.2162, bias_ua=8.9986, code_up_final=2.9075e-05, code_up_settle=3.1432e-06, vbn_dip=0.47365, code_up_settle_ns=143.19, vbn_dip_v=0.47365, sleep_p=1.5823e-09, sleep_n=1.578e-09, sleep_copy=1.7191e-08, sleep_tail_na=1.5823, sleep_unclamped_na=17.191, sleep_gate=-8.2933e-08, sleep_gate_mv=-8.2933e-05, sleep_bias=4.1624e-10, lost_bias=1.2666e-10, sleep_bias_na=0.41624, lost_bias_na=0.12666, mirror_v18=0.72082, logic_v18=1.8198, max_v18=1.8198, tail_ua_code15=29.075, tail_ua_code1=1.9626, mismatch_pct_code15=0, mismatch_pct_code1=2.8285e-09 and 8 more |
| tt_low_c | core_p=2.9075e-05, core_n=2.9075e-05, output_cm=1.2162, bias_supply=3.9986e-06, tail_ua_core=29.075, output_cm_v=1.2162, bias_ua=8.9986, code_up_final=2.9075e-05, code_up_settle=3.1426e-06, vbn_dip=0.47365, code_up_settle_ns=142.62, vbn_dip_v=0.47365, sleep_p=1.5827e-09, sleep_n=1.5782e-09, sleep_copy=1.7191e-08, sleep_tail_na=1.5827, sleep_unclamped_na=17.191, sleep_gate=-8.2885e-08, sleep_gate_mv=-8.2885e-05, sleep_bias=4.1623e-10, lost_bias=1.2666e-10, sleep_bias_na=0.41623, lost_bias_na=0.12666, mirror_v18=0.72082, logic_v18=1.8198, max_v18=1.8198, tail_ua_code15=29.075, tail_ua_code1=1.9626, mismatch_pct_code15=0, mismatch_pct_code1=2.8285e-09 and 8 more |
