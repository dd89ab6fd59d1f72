top: whole macro from power-up to readback, en high, test pin on out
*======================================================================
* top.sp    main function of the whole macro
*======================================================================

.include benches/top_fixture.sp
.param sel0=1 sel1=0

* supply from 0 V in 100 ns with no initial condition and en already
* high, reset released 30 ns into the ramp. The anchors' settling counts
* from the end of the ramp.
.param vdd_start=0 t_ramp=100n t_rst=30n t_en=1p

* main input: idle while the loops settle, then 0.2 and 0.4 Vp
Venv env 0 pwl(0 0 2.7u 0 2.701u 0.2 2.9u 0.2 2.901u 0.4 3.1u 0.4)

.save v(out) v(xtop.out_zero) v(xtop.out_full)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 3.1u
meas tran out_a000 avg v(out) from=2.65u to=2.7u
meas tran out_a200 avg v(out) from=2.85u to=2.9u
meas tran out_a400 avg v(out) from=3.05u to=3.1u

echo "# amp_vp out_v" > top_points.txt
echo "0.000 $&out_a000" >> top_points.txt
echo "0.200 $&out_a200" >> top_points.txt
echo "0.400 $&out_a400" >> top_points.txt

wrdata startup.txt v(xtop.out_zero) v(xtop.out_full)
echo "en_s 100e-9" > startup_times.txt
echo "end_s 2.7e-6" >> startup_times.txt
.endc
.end
