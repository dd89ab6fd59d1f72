sweep: main input after replica calibration
*======================================================================
* sweep.sp    readback error and anchors of the core
*======================================================================

.include benches/core_fixture.sp

* main input: idle while the loops settle, then 0.2, 0.25, 0.3, 0.4 Vp
Venv env 0 pwl(0 0 2.2u 0 2.201u 0.2 2.5u 0.2 2.501u 0.25 2.8u 0.25 2.801u 0.3 3.1u 0.3 3.101u 0.4 3.4u 0.4)

.save v(out) v(xcore.out_zero) v(xcore.out_full)

.control
tran 20p 3.4u

* each window is 240 tone periods at the end of a step
meas tran out_a000 avg v(out) from=2.1u to=2.2u
meas tran out_a200 avg v(out) from=2.4u to=2.5u
meas tran out_a250 avg v(out) from=2.7u to=2.8u
meas tran out_a300 avg v(out) from=3.0u to=3.1u
meas tran out_a400 avg v(out) from=3.3u to=3.4u
meas tran zero_replica avg v(xcore.out_zero) from=2.1u to=2.2u
meas tran full_replica avg v(xcore.out_full) from=2.1u to=2.2u

echo "# amp_vp out_v" > sweep_points.txt
echo "0.000 $&out_a000" >> sweep_points.txt
echo "0.200 $&out_a200" >> sweep_points.txt
echo "0.250 $&out_a250" >> sweep_points.txt
echo "0.300 $&out_a300" >> sweep_points.txt
echo "0.400 $&out_a400" >> sweep_points.txt
.endc
.end
