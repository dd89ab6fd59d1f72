startup: both anchors from the enable edge
*======================================================================
* startup.sp    anchor settling of the whole macro
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0
Venv env 0 0

.save v(xtop.out_zero) v(xtop.out_full)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 3.0u
wrdata startup.txt v(xtop.out_zero) v(xtop.out_full)
echo "en_s 200.05e-9" > startup_times.txt
echo "end_s 3.0e-6" >> startup_times.txt
.endc
.end
