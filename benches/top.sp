top: whole macro from enable to readback, test pin on out
*======================================================================
* top.sp    main function of the whole macro
*======================================================================

.include benches/top_fixture.sp
.param sel0=1 sel1=0

* main input: idle while the loops settle, then 0.2 and 0.4 Vp
Venv env 0 pwl(0 0 2.4u 0 2.401u 0.2 2.6u 0.2 2.601u 0.4 2.8u 0.4)

.save v(out)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 2.8u
meas tran out_a000 avg v(out) from=2.35u to=2.4u
meas tran out_a200 avg v(out) from=2.55u to=2.6u
meas tran out_a400 avg v(out) from=2.75u to=2.8u

echo "# amp_vp out_v" > top_points.txt
echo "0.000 $&out_a000" >> top_points.txt
echo "0.200 $&out_a200" >> top_points.txt
echo "0.400 $&out_a400" >> top_points.txt
.endc
.end
