# Crossing corners

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The runs below take each block's benches to the other combinations that the specification's ranges allow, and to the passives at the opposite extreme to the transistors. They are made outside CI by `make crossings`, which writes this page.

Every figure below comes from `make crossings` on 2026-12-24 at commit 843452b-dirty, on the schematic, with no mismatch. The run of bench B at corner C is `signoff sim benches/crossings.toml B --corner C --samples 0 --schematic`, kept in `build/crossings/B/C`.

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
| full-scale NMOS, VDS less VDS,sat at the tone's crest | at least 0.05 V | -0.096926 (missed on the schematic) | 0.14359 (met) | 0.15729 (met) | -0.07749 (missed on the schematic) | 0.034306 (missed on the schematic) | 0.031816 (missed on the schematic) | 0.14179 (met) | -0.061106 (missed on the schematic) |
| full-scale load PMOS, Vov less 3 VSD | at least 0 V | -0.30225 (missed on the schematic) | -0.17696 (missed on the schematic) | -0.2022 (missed on the schematic) | -0.33941 (missed on the schematic) | -0.22877 (missed on the schematic) | -0.22367 (missed on the schematic) | -0.10022 (missed on the schematic) | -0.40841 (missed on the schematic) |
| Cs over 9 times the full-scale NMOS gate capacitance | at least 1 | 4.5813 (met) | 4.4207 (met) | 4.1666 (met) | 4.4764 (met) | 4.6775 (met) | 4.5759 (met) | 4.7181 (met) | 4.3221 (met) |
| zero-loop amplifier output above its saturation limit | at least 0 V | 0.26655 (met) | 0.00011645 (met) | 0.038876 (met) | 0.30215 (met) | 0.18565 (met) | 0.11222 (met) | 0.033425 (met) | 0.27251 (met) |
| full-scale amplifier output above its saturation limit | at least 0 V | 0.40913 (met) | 0.18437 (met) | 0.20452 (met) | 0.43743 (met) | 0.33916 (met) | 0.27794 (met) | 0.20454 (met) | 0.41839 (met) |
| zero-loop amplifier output below its mirror's saturation limit | at least 0 V | 0.39988 (met) | 0.26803 (met) | 0.18212 (met) | 0.31139 (met) | 0.28642 (met) | 0.33276 (met) | 0.39444 (met) | 0.18596 (met) |
| full-scale amplifier output below its mirror's saturation limit | at least 0 V | 0.43629 (met) | 0.26126 (met) | 0.19353 (met) | 0.3566 (met) | 0.31144 (met) | 0.34652 (met) | 0.40255 (met) | 0.21744 (met) |

The bench also printed these figures.

- ss_cold_high: vg_v=0.86424, vp_v=0.43713, crest_margin_v=-0.096926, load_margin_v=-0.30225, cgg_full=5.8208e-14, cs_over_9cgs=4.5813, ota_zero_low_v=0.26655, ota_zero_high_v=0.39988, ota_full_low_v=0.40913, ota_full_high_v=0.43629
- ss_hot_low: vg_v=0.40937, vp_v=0.28749, crest_margin_v=0.14359, load_margin_v=-0.17696, cgg_full=6.0323e-14, cs_over_9cgs=4.4207, ota_zero_low_v=0.00011645, ota_zero_high_v=0.26803, ota_full_low_v=0.18437, ota_full_high_v=0.26126
- ff_hot_low: vg_v=0.31985, vp_v=0.36695, crest_margin_v=0.15729, load_margin_v=-0.2022, cgg_full=6.4001e-14, cs_over_9cgs=4.1666, ota_zero_low_v=0.038876, ota_zero_high_v=0.18212, ota_full_low_v=0.20452, ota_full_high_v=0.19353
- ff_cold_high: vg_v=0.75831, vp_v=0.49558, crest_margin_v=-0.07749, load_margin_v=-0.33941, cgg_full=5.9572e-14, cs_over_9cgs=4.4764, ota_zero_low_v=0.30215, ota_zero_high_v=0.31139, ota_full_low_v=0.43743, ota_full_high_v=0.3566
- sf: vg_v=0.63132, vp_v=0.39259, crest_margin_v=0.034306, load_margin_v=-0.22877, cgg_full=5.701e-14, cs_over_9cgs=4.6775, ota_zero_low_v=0.18565, ota_zero_high_v=0.28642, ota_full_low_v=0.33916, ota_full_high_v=0.31144
- fs: vg_v=0.58741, vp_v=0.34028, crest_margin_v=0.031816, load_margin_v=-0.22367, cgg_full=5.8276e-14, cs_over_9cgs=4.5759, ota_zero_low_v=0.11222, ota_zero_high_v=0.33276, ota_full_low_v=0.27794, ota_full_high_v=0.34652
- ss_cold_passives_best: vg_v=0.56971, vp_v=0.22226, crest_margin_v=0.14179, load_margin_v=-0.10022, cgg_full=5.652e-14, cs_over_9cgs=4.7181, ota_zero_low_v=0.033425, ota_zero_high_v=0.39444, ota_full_low_v=0.20454, ota_full_high_v=0.40255
- ff_hot_passives_worst: vg_v=0.60757, vp_v=0.54886, crest_margin_v=-0.061106, load_margin_v=-0.40841, cgg_full=6.1698e-14, cs_over_9cgs=4.3221, ota_zero_low_v=0.27251, ota_zero_high_v=0.18596, ota_full_low_v=0.41839, ota_full_high_v=0.21744

## 3 sweep

The table gives the rows of the `sweep` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| worst readback error, 0.2 to 0.4 Vp at 2.4 GHz | at most 15 % | 2.1885 (met) | 0.9538 (met) | 2.8834 (met) | 2.0567 (met) | 0.61727 (met) | 0.28623 (met) | 5.3287 (met) | 7.8151 (met) |
| worst readback error, 0.25 to 0.4 Vp | at most 8 % | 2.1885 (met) | 0.34858 (met) | 2.0888 (met) | 1.0166 (met) | 0.19483 (met) | 0.16113 (met) | 3.7984 (met) | 5.2008 (met) |
| output with no input, less 0.85 V | at least -8, at most 8 mV | 0.335 (met) | 1.049 (met) | 0.357 (met) | 0.254 (met) | 0.251 (met) | 0.247 (met) | 0.22 (met) | 0.565 (met) |
| output at 0.4 Vp, less 0.65 V | at least -8, at most 8 mV | 1.724 (met) | 1.113 (met) | 2.022 (met) | 1.783 (met) | 1.652 (met) | 1.299 (met) | 0.896 (met) | 3.545 (met) |
| output with no input, less 0.85 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 mV | 1.049 (met) | 1.049 (met) | 0.357 (met) | 0.357 (met) | 0.389 (met) | 0.553 (met) | 1.118 (met) | -0.059 (met) |
| output at 0.4 Vp, less 0.65 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 mV | 1.113 (met) | 1.113 (met) | 2.022 (met) | 2.022 (met) | 2.303 (met) | 1.201 (met) | 1.214 (met) | 2.589 (missed on the schematic) |

The bench also printed these figures.

- ss_cold_high: out_a000=0.85033, out_a200=0.78187, out_a250=0.75107, out_a300=0.71794, out_a400=0.65172, error_pct=2.1885, error_stretch_pct=2.1885, zero_offset_mv=0.335, full_offset_mv=1.724
- ss_hot_low: out_a000=0.85105, out_a200=0.78498, out_a250=0.75493, out_a300=0.72275, out_a400=0.65111, error_pct=0.9538, error_stretch_pct=0.34858, zero_offset_mv=1.049, full_offset_mv=1.113
- ff_hot_low: out_a000=0.85036, out_a200=0.78709, out_a250=0.75756, out_a300=0.72526, out_a400=0.65202, error_pct=2.8834, error_stretch_pct=2.0888, zero_offset_mv=0.357, full_offset_mv=2.022
- ff_cold_high: out_a000=0.85025, out_a200=0.78619, out_a250=0.75594, out_a300=0.72301, out_a400=0.65178, error_pct=2.0567, error_stretch_pct=1.0166, zero_offset_mv=0.254, full_offset_mv=1.783
- sf: out_a000=0.85025, out_a200=0.78461, out_a250=0.7547, out_a300=0.72248, out_a400=0.65165, error_pct=0.61727, error_stretch_pct=0.19483, zero_offset_mv=0.251, full_offset_mv=1.652
- fs: out_a000=0.85025, out_a200=0.78425, out_a250=0.75429, out_a300=0.72207, out_a400=0.6513, error_pct=0.28623, error_stretch_pct=0.16113, zero_offset_mv=0.247, full_offset_mv=1.299
- ss_cold_passives_best: out_a000=0.85022, out_a200=0.77778, out_a250=0.74842, out_a300=0.71757, out_a400=0.6509, error_pct=5.3287, error_stretch_pct=3.7984, zero_offset_mv=0.22, full_offset_mv=0.896
- ff_hot_passives_worst: out_a000=0.85057, out_a200=0.79248, out_a250=0.76225, out_a300=0.72848, out_a400=0.65355, error_pct=7.8151, error_stretch_pct=5.2008, zero_offset_mv=0.565, full_offset_mv=3.545

## 4 bias

The table gives the rows of the `bias` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| bias generator from enable to nbias within 2% | at most 200 ns | 38.45 (met) | 67.423 (met) | 56.05 (met) | 36.515 (met) | 31.19 (met) | 41.738 (met) | 38.379 (met) | 38.528 (met) |
| bias generator enabled from the opposite rails | at most 200 ns | 63.089 (met) | 100.25 (met) | 79.899 (met) | 51.053 (met) | 67.537 (met) | 70.693 (met) | 53.3 (met) | 98.307 (met) |
| current of one nbias unit, which sets every amplifier tail | at least 2.5, at most 10 uA | 3.3869 (met) | 5.5076 (met) | 7.5128 (met) | 4.7575 (met) | 4.8784 (met) | 4.9891 (met) | 3.879 (met) | 6.4141 (met) |

The bench also printed these figures.

- ss_cold_high: nb_final=0.36259, vdd_final=1.32, unit_now=-3.3869e-06, off_now=1.0596e-08, on_now=4.2129e-06, nb2_final=0.36261, vdd2_final=1.32, nb_settle=1.3845e-07, nb2_settle=6.3088e-08, start_ns=38.45, start_rails_ns=63.089, unit_ua=3.3869, off_na=10.596, supply_ua=4.2129
- ss_hot_low: nb_final=0.29569, vdd_final=1.08, unit_now=-5.5076e-06, off_now=8.2078e-08, on_now=6.2785e-06, nb2_final=0.2957, vdd2_final=1.08, nb_settle=1.6742e-07, nb2_settle=1.0025e-07, start_ns=67.423, start_rails_ns=100.25, unit_ua=5.5076, off_na=82.078, supply_ua=6.2785
- ff_hot_low: nb_final=0.23131, vdd_final=1.08, unit_now=-7.5128e-06, off_now=3.6627e-07, on_now=8.3868e-06, nb2_final=0.23132, vdd2_final=1.08, nb_settle=1.5605e-07, nb2_settle=7.9899e-08, start_ns=56.05, start_rails_ns=79.899, unit_ua=7.5128, off_na=366.27, supply_ua=8.3868
- ff_cold_high: nb_final=0.28919, vdd_final=1.32, unit_now=-4.7575e-06, off_now=1.1561e-08, on_now=5.6124e-06, nb2_final=0.2892, vdd2_final=1.32, nb_settle=1.3651e-07, nb2_settle=5.1053e-08, start_ns=36.515, start_rails_ns=51.053, unit_ua=4.7575, off_na=11.561, supply_ua=5.6124
- sf: nb_final=0.32144, vdd_final=1.2, unit_now=-4.8784e-06, off_now=1.2972e-08, on_now=5.7355e-06, nb2_final=0.32146, vdd2_final=1.2, nb_settle=1.3119e-07, nb2_settle=6.7537e-08, start_ns=31.19, start_rails_ns=67.537, unit_ua=4.8784, off_na=12.972, supply_ua=5.7355
- fs: nb_final=0.27803, vdd_final=1.2, unit_now=-4.9891e-06, off_now=2.2927e-08, on_now=5.6505e-06, nb2_final=0.27804, vdd2_final=1.2, nb_settle=1.4174e-07, nb2_settle=7.0693e-08, start_ns=41.738, start_rails_ns=70.693, unit_ua=4.9891, off_na=22.927, supply_ua=5.6505
- ss_cold_passives_best: nb_final=0.36844, vdd_final=1.08, unit_now=-3.879e-06, off_now=8.6643e-09, on_now=4.6139e-06, nb2_final=0.36845, vdd2_final=1.08, nb_settle=1.3838e-07, nb2_settle=5.33e-08, start_ns=38.379, start_rails_ns=53.3, unit_ua=3.879, off_na=8.6643, supply_ua=4.6139
- ff_hot_passives_worst: nb_final=0.21764, vdd_final=1.32, unit_now=-6.4141e-06, off_now=3.5899e-07, on_now=7.188e-06, nb2_final=0.21765, vdd2_final=1.32, nb_settle=1.3853e-07, nb2_settle=9.8307e-08, start_ns=38.528, start_rails_ns=98.307, unit_ua=6.4141, off_na=358.99, supply_ua=7.188

## 5 lock

The table gives the rows of the `lock` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| lock asserts between the idle and the locked replica difference | at least 40, at most 180 mV | 78.109 (met) | 145.72 (met) | 157.21 (met) | 85.197 (met) | 107.32 (met) | 107.96 (met) | 79.861 (met) | 152.9 (met) |
| lock releases above a replica difference of 20 mV | at least 20 mV | 62.543 (met) | 126.39 (met) | 138.52 (met) | 69.657 (met) | 89.65 (met) | 90.764 (met) | 65.765 (met) | 132.1 (met) |

The bench also printed these figures.

- ss_cold_high: t75u=9.8322e-06, t75d=5.5752e-05, t50u=9.59e-06, t50d=5.6114e-05, t100u=9.9945e-06, t100d=5.541e-05, v75u=0.07811, v75d=0.062543, v50u=0.075684, v50d=0.058899, v100u=0.079807, v100d=0.065971, top75=1.32, top50=1.32, top100=1.32, end75=0.00019035, end50=-0.00021676, end100=-0.00016514, offmax=4.6591e-07, iunlocked=1.6062e-06, ilocked=2.3172e-06, vnow=1.32, threshold_up_mv=78.109, threshold_down_mv=62.543, threshold_up_cm050_mv=75.684, threshold_down_cm050_mv=58.9, threshold_up_cm100_mv=79.807, threshold_down_cm100_mv=65.971, lock_bias_off_mv=0.00046591, supply_ua=2.3172
- ss_hot_low: t75u=1.6585e-05, t75d=4.937e-05, t50u=1.648e-05, t50d=4.9813e-05, t100u=1.5628e-05, t100d=4.8484e-05, v75u=0.14572, v75d=0.12639, v50u=0.14466, v50d=0.12195, v100u=0.13627, v100d=0.13516, top75=1.08, top50=1.08, top100=1.08, end75=1.7713e-06, end50=-1.5556e-07, end100=9.4208e-07, offmax=9.9835e-07, iunlocked=2.4829e-06, ilocked=3.3836e-06, vnow=1.08, threshold_up_mv=145.72, threshold_down_mv=126.39, threshold_up_cm050_mv=144.66, threshold_down_cm050_mv=121.95, threshold_up_cm100_mv=136.27, threshold_down_cm100_mv=135.16, lock_bias_off_mv=0.00099835, supply_ua=3.3836
- ff_hot_low: t75u=1.7735e-05, t75d=4.816e-05, t50u=1.759e-05, t50d=4.8585e-05, t100u=1.703e-05, t100d=4.7059e-05, v75u=0.15721, v75d=0.13852, v50u=0.15574, v50d=0.13427, v100u=0.15029, v100d=0.14942, top75=1.08, top50=1.08, top100=1.08, end75=2.5158e-05, end50=2.5358e-05, end100=2.5198e-05, offmax=2.5339e-05, iunlocked=3.7025e-06, ilocked=4.9231e-06, vnow=1.08, threshold_up_mv=157.21, threshold_down_mv=138.52, threshold_up_cm050_mv=155.74, threshold_down_cm050_mv=134.27, threshold_up_cm100_mv=150.28, threshold_down_cm100_mv=149.42, lock_bias_off_mv=0.025339, supply_ua=4.9231
- ff_cold_high: t75u=1.0543e-05, t75d=5.5043e-05, t50u=1.025e-05, t50d=5.5447e-05, t100u=1.0737e-05, t100d=5.469e-05, v75u=0.085197, v75d=0.069657, v50u=0.082197, v50d=0.065605, v100u=0.087233, v100d=0.073205, top75=1.32, top50=1.32, top100=1.32, end75=2.2259e-06, end50=-2.9269e-06, end100=2.0458e-06, offmax=3.1286e-07, iunlocked=2.4961e-06, ilocked=3.5032e-06, vnow=1.32, threshold_up_mv=85.197, threshold_down_mv=69.657, threshold_up_cm050_mv=82.197, threshold_down_cm050_mv=65.605, threshold_up_cm100_mv=87.233, threshold_down_cm100_mv=73.204, lock_bias_off_mv=0.00031286, supply_ua=3.5032
- sf: t75u=1.275e-05, t75d=5.3043e-05, t50u=1.249e-05, t50d=5.3488e-05, t100u=1.2867e-05, t100d=5.269e-05, v75u=0.10732, v75d=0.08965, v50u=0.10467, v50d=0.085189, v100u=0.10855, v100d=0.093188, top75=1.2, top50=1.2, top100=1.2, end75=3.3573e-05, end50=-2.9566e-05, end100=3.001e-05, offmax=5.5461e-07, iunlocked=2.2762e-06, ilocked=3.1789e-06, vnow=1.2, threshold_up_mv=107.32, threshold_down_mv=89.65, threshold_up_cm050_mv=104.67, threshold_down_cm050_mv=85.189, threshold_up_cm100_mv=108.55, threshold_down_cm100_mv=93.188, lock_bias_off_mv=0.00055461, supply_ua=3.1789
- fs: t75u=1.2815e-05, t75d=5.2933e-05, t50u=1.2599e-05, t50d=5.3357e-05, t100u=1.259e-05, t100d=5.233e-05, v75u=0.10796, v75d=0.090764, v50u=0.10575, v50d=0.086516, v100u=0.10582, v100d=0.096783, top75=1.2, top50=1.2, top100=1.2, end75=7.0809e-07, end50=-8.1303e-07, end100=-5.6786e-07, offmax=3.452e-07, iunlocked=2.3867e-06, ilocked=3.3233e-06, vnow=1.2, threshold_up_mv=107.96, threshold_down_mv=90.764, threshold_up_cm050_mv=105.75, threshold_down_cm050_mv=86.516, threshold_up_cm100_mv=105.82, threshold_down_cm100_mv=96.783, lock_bias_off_mv=0.0003452, supply_ua=3.3233
- ss_cold_passives_best: t75u=1.0005e-05, t75d=5.543e-05, t50u=9.78e-06, t50d=5.5815e-05, t100u=9.981e-06, t100d=5.4147e-05, v75u=0.079861, v75d=0.065765, v50u=0.077584, v50d=0.061898, v100u=0.079802, v100d=0.078532, top75=1.08, top50=1.08, top100=1.08, end75=5.7983e-06, end50=-6.1896e-06, end100=1.1268e-06, offmax=6.2346e-08, iunlocked=1.5881e-06, ilocked=2.3402e-06, vnow=1.08, threshold_up_mv=79.861, threshold_down_mv=65.765, threshold_up_cm050_mv=77.584, threshold_down_cm050_mv=61.898, threshold_up_cm100_mv=79.802, threshold_down_cm100_mv=78.532, lock_bias_off_mv=6.2346e-05, supply_ua=2.3402
- ff_hot_passives_worst: t75u=1.7303e-05, t75d=4.8802e-05, t50u=1.7059e-05, t50d=4.9244e-05, t100u=1.7355e-05, t100d=4.845e-05, v75u=0.1529, v75d=0.1321, v50u=0.15039, v50d=0.12768, v100u=0.15344, v100d=0.13561, top75=1.32, top50=1.32, top100=1.32, end75=1.8387e-05, end50=3.1603e-05, end100=1.8583e-05, offmax=2.4128e-05, iunlocked=3.343e-06, ilocked=4.4429e-06, vnow=1.32, threshold_up_mv=152.9, threshold_down_mv=132.1, threshold_up_cm050_mv=150.4, threshold_down_cm050_mv=127.68, threshold_up_cm100_mv=153.44, threshold_down_cm100_mv=135.61, lock_bias_off_mv=0.024128, supply_ua=4.4429

## 6 testpin

The table gives the rows of the `testpin` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| test pin against the selected node into 50 pF, 10 us after selection | at most 10 mV | 0.30559 (met) | 1.9125 (met) | 1.5911 (met) | 0.18057 (met) | 0.44355 (met) | 0.49522 (met) | 0.75543 (met) | 0.69296 (met) |

The bench also printed these figures.

- ss_cold_high: window1=-0.00029953, window2=-0.00018509, window3=-0.00030559, window4=-0.00017533, window5=-0.00018771, window6=-0.00019125, error_mv=0.30559
- ss_hot_low: window1=-0.00074396, window2=-0.00043947, window3=-0.0019125, window4=-0.00051182, window5=-0.00058423, window6=-0.00058472, error_mv=1.9125
- ff_hot_low: window1=-0.00069588, window2=-0.00043047, window3=-0.0015911, window4=-0.00057644, window5=-0.00062831, window6=-0.00062815, error_mv=1.5911
- ff_cold_high: window1=-0.0001032, window2=-0.00013971, window3=-0.00018057, window4=-0.00013127, window5=-0.00014874, window6=-0.00014082, error_mv=0.18057
- sf: window1=-0.00028565, window2=-0.00022968, window3=-0.00044355, window4=-0.0002309, window5=-0.00025125, window6=-0.00025417, error_mv=0.44355
- fs: window1=-0.00030784, window2=-0.00022637, window3=-0.00049522, window4=-0.00022103, window5=-0.00024066, window6=-0.00024549, error_mv=0.49522
- ss_cold_passives_best: window1=-0.00054004, window2=-0.00030209, window3=-0.00075543, window4=-0.00026339, window5=-0.00034773, window6=-0.00034725, error_mv=0.75543
- ff_hot_passives_worst: window1=-0.00069296, window2=-0.00043435, window3=-0.00066417, window4=-0.00051921, window5=-0.0005733, window6=-0.00056637, error_mv=0.69296

## 7 buffer

The table gives the rows of the `buffer` testbench at each corner.

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | ss_cold_passives_best | ff_hot_passives_worst |
|---|---|---|---|---|---|---|---|---|---|
| test buffer as a follower into 50 pF | at least 55 deg | 86.752 (met) | 85.724 (met) | 73.564 (met) | 80.583 (met) | 84.225 (met) | 83.414 (met) | 82.513 (met) | 84.798 (met) |

The bench also printed these figures.

- ss_cold_high: crossover=3.2741e+05..1.6321e+06, phase_at=-93.248..-71.258, ugf_mhz=1.5795, pm_deg=86.752
- ss_hot_low: crossover=1.5345e+05..7.0513e+05, phase_at=-94.276..-83.113, ugf_mhz=0.69974, pm_deg=85.724
- ff_hot_low: crossover=2.5229e+05..7.4485e+05, phase_at=-106.44..-90.958, ugf_mhz=0.74485, pm_deg=73.564
- ff_cold_high: crossover=4.3015e+05..1.5753e+06, phase_at=-99.417..-82.69, ugf_mhz=1.4918, pm_deg=80.583
- sf: crossover=2.5498e+05..1.0918e+06, phase_at=-95.775..-81.522, ugf_mhz=1.0712, pm_deg=84.225
- fs: crossover=2.6632e+05..1.0852e+06, phase_at=-96.586..-81.85, ugf_mhz=1.0852, pm_deg=83.414
- ss_cold_passives_best: crossover=3.1652e+05..1.1532e+06, phase_at=-97.487..-82.806, ugf_mhz=1.0548, pm_deg=82.513
- ff_hot_passives_worst: crossover=2.2565e+05..9.2711e+05, phase_at=-95.202..-81.317, ugf_mhz=0.89098, pm_deg=84.798
