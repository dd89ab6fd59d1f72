*======================================================================
* moudet_core.sp    detectors, replica loops, bias and lock
*======================================================================

.subckt moudet_core rf_in rf_ref vref_zero vref_full out lock bias_en hold
+ vg vp nbias out_zero out_full sense_zero sense_full vdd vss

* detectors
Xdet   rf_in rf_ref vg vp out out_zero out_full vdd vss det_array

* zero loop
Xotaz  vref_zero sense_zero ota_zero nbias vdd vss ota5t
Xdrvz  ota_zero vg nbias hold bias_en vdd vss vg_drive

* full-scale loop
Xotaf  vref_full sense_full ota_full nbias vdd vss ota5t
Xdrvf  ota_full vp nbias hold bias_en vdd vss vp_drive

* bias and lock
Xbias  bias_en nbias vdd vss bias_gen
Xlock  out_zero out_full nbias lock vdd vss lock_detect

* The replica outputs reach the loop amplifiers through the ports sense_zero and
* sense_full, which the level above ties to out_zero and out_full, so that a
* testbench can open each loop for injection.

* estimated wire loads
XCwz    out_zero vss cparasitic c=20f
XCwf    out_full vss cparasitic c=20f
XCwn    nbias    vss cparasitic c=50f
.ends moudet_core
