*======================================================================
* moudet_model.sp    calibrated core as three detector models
*======================================================================

* OpenVAF compiles no module instances, so the three detectors and the
* loops are joined here. The cards detector and loops come with the
* fitted parameters.
.subckt moudet_model rf_in rf_ref out out_zero out_full vg vp vdd vss
Nmain  rf_in    vg vp out      vdd vss detector
Nzero  vss      vg vp out_zero vdd vss detector
Nfull  rf_ref   vg vp out_full vdd vss detector
Nloops out_zero out_full vg vp vss loops
.ends moudet_model
