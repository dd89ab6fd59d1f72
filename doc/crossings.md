# Crossing corners

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The runs below take each block's benches to the other combinations that the specification's ranges allow, and to the passives at the opposite extreme to the transistors. They are made outside CI by `make crossings`, which writes this page.

Every figure below comes from `make crossings CROSSING_BENCHES="op sweep bias lock testpin buffer"` on 2026-12-23 at commit f6b0620. The run was stopped during its sweep runs to leave the machine to the CI run, so a sweep column that reads "no table" was not run, and the testpin and buffer testbenches were not reached, on the schematic, with no mismatch. The run of bench B at corner C is `signoff sim benches/crossings.toml B --corner C --samples 0 --schematic`, kept in `build/crossings/B/C`.

## 1 Corners

The table gives each crossing corner.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs/wcs |
| ss_hot_low | ss | 1.08 | 125 | wcs/wcs |
| ff_hot_low | ff | 1.08 | 125 | bcs/bcs |
| ff_cold_high | ff | 1.32 | -40 | bcs/bcs |
| sf | sf | 1.2 | 27 | typical/typical |
| fs | fs | 1.2 | 27 | typical/typical |
| ss_cold_passives_best | ss | 1.08 | -40 | bcs/bcs |
| ff_hot_passives_worst | ff | 1.32 | 125 | wcs/wcs |

## 2 op

The table gives the rows of the `op` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| full-scale NMOS, VDS less VDS,sat at the tone's crest | at least 0.05 V | -0.092946 (missed on the schematic) | 0.13713 (met) | 0.14922 (met) | -0.073817 (missed on the schematic) | 0.034921 (missed on the schematic) | 0.032537 (missed on the schematic) | 0.1418 (met) | -0.06141 (missed on the schematic) |
| full-scale load PMOS, Vov less 3 VSD | at least 0 V | -0.31299 (missed on the schematic) | -0.15169 (missed on the schematic) | -0.1632 (missed on the schematic) | -0.34983 (missed on the schematic) | -0.2311 (missed on the schematic) | -0.22657 (missed on the schematic) | -0.10412 (missed on the schematic) | -0.407 (missed on the schematic) |
| Cs over 9 times the full-scale NMOS gate capacitance | at least 1 | 4.6008 (met) | 4.4295 (met) | 4.1792 (met) | 4.4895 (met) | 4.6771 (met) | 4.5754 (met) | 4.7177 (met) | 4.3218 (met) |
| zero-loop amplifier output above its saturation limit | at least 0 V | 0.14386 (met) | 0.10785 (met) | 0.17091 (met) | 0.19908 (met) | 0.17364 (met) | 0.098957 (met) | 0.033221 (met) | 0.2813 (met) |
| full-scale amplifier output above its saturation limit | at least 0 V | 0.40861 (met) | 0.18778 (met) | 0.20862 (met) | 0.43681 (met) | 0.33902 (met) | 0.27774 (met) | 0.20561 (met) | 0.41839 (met) |
| zero-loop amplifier output below its mirror's saturation limit | at least 0 V | 0.52038 (met) | 0.16392 (met) | 0.055254 (met) | 0.41254 (met) | 0.29812 (met) | 0.34565 (met) | 0.39452 (met) | 0.17737 (met) |
| full-scale amplifier output below its mirror's saturation limit | at least 0 V | 0.43679 (met) | 0.2578 (met) | 0.18868 (met) | 0.35716 (met) | 0.31162 (met) | 0.34675 (met) | 0.40181 (met) | 0.21736 (met) |

The bench also printed these figures.

- ss_cold_high: vg_v=0.85881, vp_v=0.44028, crest_margin_v=-0.092946, load_margin_v=-0.31299, cgg_full=5.7961e-14, cs_over_9cgs=4.6008, ota_zero_low_v=0.14386, ota_zero_high_v=0.52038, ota_full_low_v=0.40861, ota_full_high_v=0.43679
- ss_hot_low: vg_v=0.41892, vp_v=0.27612, crest_margin_v=0.13713, load_margin_v=-0.15169, cgg_full=6.0203e-14, cs_over_9cgs=4.4295, ota_zero_low_v=0.10785, ota_zero_high_v=0.16392, ota_full_low_v=0.18778, ota_full_high_v=0.2578
- ff_hot_low: vg_v=0.33318, vp_v=0.34894, crest_margin_v=0.14922, load_margin_v=-0.1632, cgg_full=6.3808e-14, cs_over_9cgs=4.1792, ota_zero_low_v=0.17091, ota_zero_high_v=0.055254, ota_full_low_v=0.20862, ota_full_high_v=0.18868
- ff_cold_high: vg_v=0.75364, vp_v=0.49895, crest_margin_v=-0.073817, load_margin_v=-0.34983, cgg_full=5.9398e-14, cs_over_9cgs=4.4895, ota_zero_low_v=0.19908, ota_zero_high_v=0.41254, ota_full_low_v=0.43681, ota_full_high_v=0.35716
- sf: vg_v=0.63046, vp_v=0.39351, crest_margin_v=0.034921, load_margin_v=-0.2311, cgg_full=5.7015e-14, cs_over_9cgs=4.6771, ota_zero_low_v=0.17364, ota_zero_high_v=0.29812, ota_full_low_v=0.33902, ota_full_high_v=0.31162
- fs: vg_v=0.58638, vp_v=0.34137, crest_margin_v=0.032537, load_margin_v=-0.22657, cgg_full=5.8282e-14, cs_over_9cgs=4.5754, ota_zero_low_v=0.098957, ota_zero_high_v=0.34565, ota_full_low_v=0.27774, ota_full_high_v=0.34675
- ss_cold_passives_best: vg_v=0.5691, vp_v=0.22367, crest_margin_v=0.1418, load_margin_v=-0.10412, cgg_full=5.6525e-14, cs_over_9cgs=4.7177, ota_zero_low_v=0.033221, ota_zero_high_v=0.39452, ota_full_low_v=0.20561, ota_full_high_v=0.40181
- ff_hot_passives_worst: vg_v=0.60812, vp_v=0.54842, crest_margin_v=-0.06141, load_margin_v=-0.407, cgg_full=6.1703e-14, cs_over_9cgs=4.3218, ota_zero_low_v=0.2813, ota_zero_high_v=0.17737, ota_full_low_v=0.41839, ota_full_high_v=0.21736

## 3 sweep

The table gives the rows of the `sweep` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| worst readback error, 0.2 to 0.4 Vp at 2.4 GHz | at most 15 % | 1.3739 (met) | 2.574 (met) | 1.8773 (met) | 3.6837 (met) | 0.64089 (met) | no table | no table | no table |
| worst readback error, 0.25 to 0.4 Vp | at most 8 % | 1.3739 (met) | 1.9835 (met) | 0.83826 (met) | 2.0159 (met) | 0.2195 (met) | no table | no table | no table |
| output with no input, less 0.85 V | at least -8, at most 8 mV | 3.634 (met) | -4.223 (met) | -7.098 (met) | 2.99 (met) | 0.712 (met) | no table | no table | no table |
| output at 0.4 Vp, less 0.65 V | at least -8, at most 8 mV | 1.757 (met) | 0.616 (met) | 2.072 (met) | 1.724 (met) | 1.679 (met) | no table | no table | no table |
| output with no input, less 0.85 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 mV | -4.223 (missed on the schematic) | -4.223 (missed on the schematic) | -7.098 (missed on the schematic) | -7.098 (missed on the schematic) | -5.461 (missed on the schematic) | no table | no table | no table |
| output at 0.4 Vp, less 0.65 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 mV | 0.616 (met) | 0.616 (met) | 2.072 (met) | 2.072 (met) | 2.847 (missed on the schematic) | no table | no table | no table |

The bench also printed these figures.

- ss_cold_high: out_a000=0.85363, out_a200=0.78443, out_a250=0.75329, out_a300=0.71981, out_a400=0.65176, error_pct=1.3739, error_stretch_pct=1.3739, zero_offset_mv=3.634, full_offset_mv=1.757
- ss_hot_low: out_a000=0.84578, out_a200=0.78126, out_a250=0.75153, out_a300=0.72003, out_a400=0.65062, error_pct=2.574, error_stretch_pct=1.9835, zero_offset_mv=-4.223, full_offset_mv=0.616
- ff_hot_low: out_a000=0.8429, out_a200=0.78206, out_a250=0.75333, out_a300=0.72214, out_a400=0.65207, error_pct=1.8773, error_stretch_pct=0.83826, zero_offset_mv=-7.098, full_offset_mv=2.072
- ff_cold_high: out_a000=0.85299, out_a200=0.78827, out_a250=0.7577, out_a300=0.72449, out_a400=0.65172, error_pct=3.6837, error_stretch_pct=2.0159, zero_offset_mv=2.99, full_offset_mv=1.724
- sf: out_a000=0.85071, out_a200=0.78494, out_a250=0.75498, out_a300=0.72277, out_a400=0.65168, error_pct=0.64089, error_stretch_pct=0.2195, zero_offset_mv=0.712, full_offset_mv=1.679

These runs wrote no table: fs (build/crossings/sweep/fs/spec/table.md: missing); ss_cold_passives_best (build/crossings/sweep/ss_cold_passives_best/spec/table.md: missing); ff_hot_passives_worst (build/crossings/sweep/ff_hot_passives_worst/spec/table.md: missing).

## 4 bias

The table gives the rows of the `bias` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| bias generator from enable to nbias within 2% | at most 200 ns | 38.594 (met) | 67.169 (met) | 55.968 (met) | 36.62 (met) | 31.72 (met) | 41.918 (met) | 38.129 (met) | 38.922 (met) |
| bias generator enabled from the opposite rails | at most 200 ns | 63.29 (met) | 100.43 (met) | 80.025 (met) | 51.196 (met) | 67.693 (met) | 70.849 (met) | 53.397 (met) | 98.564 (met) |
| current of one nbias unit, which sets every amplifier tail | at least 2.5, at most 10 uA | 3.3742 (met) | 5.498 (met) | 7.5008 (met) | 4.7419 (met) | 4.8661 (met) | 4.9772 (met) | 3.8711 (met) | 6.397 (met) |

The bench also printed these figures.

- ss_cold_high: nb_final=0.36244, vdd_final=1.32, unit_now=-3.3742e-06, off_now=3.587e-11, on_now=4.1943e-06, nb2_final=0.36244, vdd2_final=1.32, nb_settle=1.3859e-07, nb2_settle=6.329e-08, start_ns=38.594, start_rails_ns=63.29, unit_ua=3.3742, off_na=0.03587, supply_ua=4.1943
- ss_hot_low: nb_final=0.29555, vdd_final=1.08, unit_now=-5.498e-06, off_now=7.3437e-08, on_now=6.2642e-06, nb2_final=0.29555, vdd2_final=1.08, nb_settle=1.6717e-07, nb2_settle=1.0043e-07, start_ns=67.169, start_rails_ns=100.43, unit_ua=5.498, off_na=73.437, supply_ua=6.2642
- ff_hot_low: nb_final=0.23117, vdd_final=1.08, unit_now=-7.5008e-06, off_now=3.5761e-07, on_now=8.3703e-06, nb2_final=0.23117, vdd2_final=1.08, nb_settle=1.5597e-07, nb2_settle=8.0025e-08, start_ns=55.968, start_rails_ns=80.025, unit_ua=7.5008, off_na=357.61, supply_ua=8.3703
- ff_cold_high: nb_final=0.28905, vdd_final=1.32, unit_now=-4.7419e-06, off_now=1.001e-09, on_now=5.5916e-06, nb2_final=0.28905, vdd2_final=1.32, nb_settle=1.3662e-07, nb2_settle=5.1196e-08, start_ns=36.62, start_rails_ns=51.196, unit_ua=4.7419, off_na=1.001, supply_ua=5.5916
- sf: nb_final=0.3213, vdd_final=1.2, unit_now=-4.8661e-06, off_now=3.3724e-09, on_now=5.7177e-06, nb2_final=0.3213, vdd2_final=1.2, nb_settle=1.3172e-07, nb2_settle=6.7693e-08, start_ns=31.72, start_rails_ns=67.693, unit_ua=4.8661, off_na=3.3724, supply_ua=5.7177
- fs: nb_final=0.2779, vdd_final=1.2, unit_now=-4.9772e-06, off_now=1.3327e-08, on_now=5.6339e-06, nb2_final=0.2779, vdd2_final=1.2, nb_settle=1.4192e-07, nb2_settle=7.0849e-08, start_ns=41.918, start_rails_ns=70.849, unit_ua=4.9772, off_na=13.327, supply_ua=5.6338
- ss_cold_passives_best: nb_final=0.36835, vdd_final=1.08, unit_now=-3.8711e-06, off_now=2.4428e-11, on_now=4.6011e-06, nb2_final=0.36835, vdd2_final=1.08, nb_settle=1.3813e-07, nb2_settle=5.3397e-08, start_ns=38.129, start_rails_ns=53.397, unit_ua=3.8711, off_na=0.024428, supply_ua=4.6011
- ff_hot_passives_worst: nb_final=0.21743, vdd_final=1.32, unit_now=-6.397e-06, off_now=3.484e-07, on_now=7.1654e-06, nb2_final=0.21743, vdd2_final=1.32, nb_settle=1.3892e-07, nb2_settle=9.8564e-08, start_ns=38.922, start_rails_ns=98.564, unit_ua=6.397, off_na=348.39, supply_ua=7.1654

## 5 lock

The table gives the rows of the `lock` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| lock asserts between the idle and the locked replica difference | at least 40, at most 180 mV | 77.929 (met) | 145.61 (met) | 157.1 (met) | 85.062 (met) | 107.18 (met) | 107.85 (met) | 79.766 (met) | 152.7 (met) |
| lock releases above a replica difference of 20 mV | at least 20 mV | 62.443 (met) | 126.29 (met) | 138.42 (met) | 69.558 (met) | 89.551 (met) | 90.666 (met) | 65.76 (met) | 132 (met) |

The bench also printed these figures.

- ss_cold_high: t75u=9.8126e-06, t75d=5.5762e-05, t50u=9.5701e-06, t50d=5.6124e-05, t100u=9.9849e-06, t100d=5.542e-05, v75u=0.077929, v75d=0.062443, v50u=0.075493, v50d=0.0588, v100u=0.079684, v100d=0.065872, top75=1.32, top50=1.32, top100=1.32, end75=-0.00018467, end50=0.00021462, end100=0.00016086, offmax=4.4774e-07, iunlocked=1.5872e-06, ilocked=2.2956e-06, vnow=1.32, threshold_up_mv=77.929, threshold_down_mv=62.443, threshold_up_cm050_mv=75.493, threshold_down_cm050_mv=58.8, threshold_up_cm100_mv=79.684, threshold_down_cm100_mv=65.872, lock_bias_off_mv=0.00044774, supply_ua=2.2957
- ss_hot_low: t75u=1.6574e-05, t75d=4.938e-05, t50u=1.647e-05, t50d=4.9823e-05, t100u=1.562e-05, t100d=4.8494e-05, v75u=0.14561, v75d=0.12629, v50u=0.14455, v50d=0.12185, v100u=0.13619, v100d=0.13507, top75=1.08, top50=1.08, top100=1.08, end75=4.7425e-08, end50=2.0044e-06, end100=9.0074e-07, offmax=9.9408e-07, iunlocked=2.4677e-06, ilocked=3.3665e-06, vnow=1.08, threshold_up_mv=145.61, threshold_down_mv=126.29, threshold_up_cm050_mv=144.55, threshold_down_cm050_mv=121.85, threshold_up_cm100_mv=136.19, threshold_down_cm100_mv=135.07, lock_bias_off_mv=0.00099408, supply_ua=3.3665
- ff_hot_low: t75u=1.7725e-05, t75d=4.817e-05, t50u=1.758e-05, t50d=4.8595e-05, t100u=1.702e-05, t100d=4.7069e-05, v75u=0.1571, v75d=0.13842, v50u=0.15563, v50d=0.13417, v100u=0.15019, v100d=0.14932, top75=1.08, top50=1.08, top100=1.08, end75=2.5334e-05, end50=2.5137e-05, end100=2.5298e-05, offmax=2.5392e-05, iunlocked=3.6855e-06, ilocked=4.9036e-06, vnow=1.08, threshold_up_mv=157.1, threshold_down_mv=138.42, threshold_up_cm050_mv=155.63, threshold_down_cm050_mv=134.17, threshold_up_cm100_mv=150.19, threshold_down_cm100_mv=149.32, lock_bias_off_mv=0.025392, supply_ua=4.9036
- ff_cold_high: t75u=1.0523e-05, t75d=5.5053e-05, t50u=1.023e-05, t50d=5.5457e-05, t100u=1.0727e-05, t100d=5.47e-05, v75u=0.085062, v75d=0.069558, v50u=0.082045, v50d=0.065506, v100u=0.087113, v100d=0.073106, top75=1.32, top50=1.32, top100=1.32, end75=-2.5744e-06, end50=2.5045e-06, end100=-2.2701e-06, offmax=3.7391e-07, iunlocked=2.4749e-06, ilocked=3.4788e-06, vnow=1.32, threshold_up_mv=85.062, threshold_down_mv=69.558, threshold_up_cm050_mv=82.045, threshold_down_cm050_mv=65.506, threshold_up_cm100_mv=87.113, threshold_down_cm100_mv=73.106, lock_bias_off_mv=0.00037391, supply_ua=3.4788
- sf: t75u=1.2733e-05, t75d=5.3053e-05, t50u=1.247e-05, t50d=5.3507e-05, t100u=1.2857e-05, t100d=5.27e-05, v75u=0.10718, v75d=0.089551, v50u=0.10451, v50d=0.085014, v100u=0.10844, v100d=0.09309, top75=1.2, top50=1.2, top100=1.2, end75=4.2303e-07, end50=5.5889e-07, end100=4.0269e-07, offmax=5.8044e-07, iunlocked=2.2582e-06, ilocked=3.1586e-06, vnow=1.2, threshold_up_mv=107.18, threshold_down_mv=89.551, threshold_up_cm050_mv=104.51, threshold_down_cm050_mv=85.014, threshold_up_cm100_mv=108.44, threshold_down_cm100_mv=93.09, lock_bias_off_mv=0.00058044, supply_ua=3.1585
- fs: t75u=1.2803e-05, t75d=5.2943e-05, t50u=1.258e-05, t50d=5.3367e-05, t100u=1.258e-05, t100d=5.234e-05, v75u=0.10785, v75d=0.090666, v50u=0.10561, v50d=0.086417, v100u=0.10573, v100d=0.096684, top75=1.2, top50=1.2, top100=1.2, end75=-5.7605e-07, end50=7.7549e-07, end100=5.2942e-07, offmax=3.5393e-07, iunlocked=2.3688e-06, ilocked=3.3029e-06, vnow=1.2, threshold_up_mv=107.85, threshold_down_mv=90.666, threshold_up_cm050_mv=105.61, threshold_down_cm050_mv=86.417, threshold_up_cm100_mv=105.72, threshold_down_cm100_mv=96.684, lock_bias_off_mv=0.00035393, supply_ua=3.3029
- ss_cold_passives_best: t75u=9.9948e-06, t75d=5.543e-05, t50u=9.77e-06, t50d=5.5825e-05, t100u=9.973e-06, t100d=5.4156e-05, v75u=0.079766, v75d=0.06576, v50u=0.077485, v50d=0.0618, v100u=0.079724, v100d=0.078452, top75=1.08, top50=1.08, top100=1.08, end75=4.496e-06, end50=5.9213e-06, end100=-2.3419e-07, offmax=5.0819e-08, iunlocked=1.5742e-06, ilocked=2.3248e-06, vnow=1.08, threshold_up_mv=79.766, threshold_down_mv=65.76, threshold_up_cm050_mv=77.485, threshold_down_cm050_mv=61.8, threshold_up_cm100_mv=79.724, threshold_down_cm100_mv=78.452, lock_bias_off_mv=5.0819e-05, supply_ua=2.3248
- ff_hot_passives_worst: t75u=1.7282e-05, t75d=4.8812e-05, t50u=1.704e-05, t50d=4.9254e-05, t100u=1.7335e-05, t100d=4.847e-05, v75u=0.1527, v75d=0.132, v50u=0.1502, v50d=0.12757, v100u=0.15324, v100d=0.13541, top75=1.32, top50=1.32, top100=1.32, end75=2.7699e-05, end50=1.8848e-05, end100=2.109e-05, offmax=2.411e-05, iunlocked=3.3202e-06, ilocked=4.4166e-06, vnow=1.32, threshold_up_mv=152.7, threshold_down_mv=132, threshold_up_cm050_mv=150.2, threshold_down_cm050_mv=127.57, threshold_up_cm100_mv=153.25, threshold_down_cm100_mv=135.41, lock_bias_off_mv=0.02411, supply_ua=4.4166
