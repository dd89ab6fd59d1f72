sweep: main input after replica calibration
*======================================================================
* sweep.sp    readback error and anchors of the core
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core

* main input: idle while the loops settle, then 0.2, 0.25, 0.3, 0.4 Vp
Venv env 0 pwl(0 0 2.0u 0 2.001u 0.2 2.2u 0.2 2.201u 0.25 2.4u 0.25 2.401u 0.3 2.6u 0.3 2.601u 0.4 2.8u 0.4)

.save v(out)

.control
tran 30p 2.8u

* Each window is the last 120 tone periods of a step. The main output
* settles with a time constant near 50 ns at ff_hot, so an earlier window
* reads the last step's tail as well.
meas tran out_a000 avg v(out) from=1.95u to=2.0u
meas tran out_a200 avg v(out) from=2.15u to=2.2u
meas tran out_a250 avg v(out) from=2.35u to=2.4u
meas tran out_a300 avg v(out) from=2.55u to=2.6u
meas tran out_a400 avg v(out) from=2.75u to=2.8u

echo "# amp_vp out_v" > sweep_points.txt
echo "0.000 $&out_a000" >> sweep_points.txt
echo "0.200 $&out_a200" >> sweep_points.txt
echo "0.250 $&out_a250" >> sweep_points.txt
echo "0.300 $&out_a300" >> sweep_points.txt
echo "0.400 $&out_a400" >> sweep_points.txt
.endc
.end
