curve: fine typical-corner sweep for the readback table
*======================================================================
* curve.sp    transfer curve from 0 to 0.5 Vp
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core

* main input in steps of 0.025 Vp, 0.2 us each, once the loops have settled
Venv env 0 pwl(0 0 2.2u 0 2.201u 0.025 2.400u 0.025 2.401u 0.05 2.600u 0.05 2.601u 0.075 2.800u 0.075 2.801u 0.1 3.000u 0.1 3.001u 0.125 3.200u 0.125 3.201u 0.15 3.400u 0.15 3.401u 0.175 3.600u 0.175 3.601u 0.2 3.800u 0.2 3.801u 0.225 4.000u 0.225 4.001u 0.25 4.200u 0.25 4.201u 0.275 4.400u 0.275 4.401u 0.3 4.600u 0.3 4.601u 0.325 4.800u 0.325 4.801u 0.35 5.000u 0.35 5.001u 0.375 5.200u 0.375 5.201u 0.4 5.400u 0.4 5.401u 0.425 5.600u 0.425 5.601u 0.45 5.800u 0.45 5.801u 0.475 6.000u 0.475 6.001u 0.5 6.200u 0.5)

.save v(out)

.control
tran 30p 6.2u
meas tran out_000 avg v(out) from=2.150u to=2.2u
meas tran out_001 avg v(out) from=2.350u to=2.400u
meas tran out_002 avg v(out) from=2.550u to=2.600u
meas tran out_003 avg v(out) from=2.750u to=2.800u
meas tran out_004 avg v(out) from=2.950u to=3.000u
meas tran out_005 avg v(out) from=3.150u to=3.200u
meas tran out_006 avg v(out) from=3.350u to=3.400u
meas tran out_007 avg v(out) from=3.550u to=3.600u
meas tran out_008 avg v(out) from=3.750u to=3.800u
meas tran out_009 avg v(out) from=3.950u to=4.000u
meas tran out_010 avg v(out) from=4.150u to=4.200u
meas tran out_011 avg v(out) from=4.350u to=4.400u
meas tran out_012 avg v(out) from=4.550u to=4.600u
meas tran out_013 avg v(out) from=4.750u to=4.800u
meas tran out_014 avg v(out) from=4.950u to=5.000u
meas tran out_015 avg v(out) from=5.150u to=5.200u
meas tran out_016 avg v(out) from=5.350u to=5.400u
meas tran out_017 avg v(out) from=5.550u to=5.600u
meas tran out_018 avg v(out) from=5.750u to=5.800u
meas tran out_019 avg v(out) from=5.950u to=6.000u
meas tran out_020 avg v(out) from=6.150u to=6.200u

echo "# amp_vp out_v" > sweep_points.txt
echo "0.000 $&out_000" >> sweep_points.txt
echo "0.025 $&out_001" >> sweep_points.txt
echo "0.050 $&out_002" >> sweep_points.txt
echo "0.075 $&out_003" >> sweep_points.txt
echo "0.100 $&out_004" >> sweep_points.txt
echo "0.125 $&out_005" >> sweep_points.txt
echo "0.150 $&out_006" >> sweep_points.txt
echo "0.175 $&out_007" >> sweep_points.txt
echo "0.200 $&out_008" >> sweep_points.txt
echo "0.225 $&out_009" >> sweep_points.txt
echo "0.250 $&out_010" >> sweep_points.txt
echo "0.275 $&out_011" >> sweep_points.txt
echo "0.300 $&out_012" >> sweep_points.txt
echo "0.325 $&out_013" >> sweep_points.txt
echo "0.350 $&out_014" >> sweep_points.txt
echo "0.375 $&out_015" >> sweep_points.txt
echo "0.400 $&out_016" >> sweep_points.txt
echo "0.425 $&out_017" >> sweep_points.txt
echo "0.450 $&out_018" >> sweep_points.txt
echo "0.475 $&out_019" >> sweep_points.txt
echo "0.500 $&out_020" >> sweep_points.txt
.endc
.end
