wake: both anchors from an enable after a long power-down
*======================================================================
* wake.sp    anchor settling of the whole macro enabled from power-down
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0
Venv env 0 0

* supply constant, the transient starting from the DC operating point
* with en low, which is the state of a macro left disabled for long;
* en rises 0.1 us in. The record runs 3.2 us past en, so that a start
* slower than the 2 us row still gives a figure.
.param t_en=100n

.save v(xtop.out_zero) v(xtop.out_full)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 3.3u
wrdata startup.txt v(xtop.out_zero) v(xtop.out_full)
echo "en_s 100.05e-9" > startup_times.txt
echo "end_s 3.3e-6" >> startup_times.txt
.endc
.end
