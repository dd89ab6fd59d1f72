power: supply power of the whole macro, buffer on
*======================================================================
* power.sp    average supply power with the loops settled
*======================================================================

.include benches/top_fixture.sp
.param sel0=1 sel1=0

* main input at full scale once the loops have settled
Venv env 0 pwl(0 0 1.8u 0 1.801u 0.4)

.save i(Vsup) v(vsup)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 2.2u
let power = -1e6*v(vsup)*i(Vsup)
meas tran supply_uw avg power from=2.0u to=2.2u
.endc
.end
