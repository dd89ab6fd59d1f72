standby: supply current of the core once disabled after operation
*======================================================================
* standby.sp    supply current of the core in power-down
*======================================================================

.include circuit/moudet_core.sp

* The tones are off, so the steps stay long. The loops are driven to
* their limits instead, which leaves the driver gates wherever a
* disabled line driver would keep them.

* supply, with an ammeter
Vsup   vsup 0 {vdd}
Rsup   vsup vddm 1
Vmeas  vddm vdd 0

* anchor targets through 10 kohm
Vzero  vref_zero 0 0.85
Vfull  vref_full 0 0.65

* idle inputs behind 50 ohm
Rtone  rf_ref 0 50
Rmain  rf_in  0 50

* enabled for 1 us with the usual hold, then disabled
Ven    en_s 0 pulse(0 {vdd} 10n 100p 100p 1u 2)
Ren    en_s bias_en 100
Vhold  hold_s 0 pulse(0 {vdd} 10n 100p 100p 400n 2)
Rhold  hold_s hold 100

Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
Cout   out 0 1p

.save i(Vmeas)

.control
tran 1n 1.5u 0 2n
let supply = 1e6*i(Vmeas)
meas tran enabled_ua avg supply from=0.9u to=1.0u
meas tran disabled_ua avg supply from=1.4u to=1.5u
.endc
.end
