*======================================================================
* moudet_top.sp    macro with controller and test port
*======================================================================

.subckt moudet_top rf_in rf_ref vref_zero vref_full out test_pin clk rst_n en
+ test_sel0 test_sel1 ready vdd vss

* core, loops closed
Xcore  rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+      out_zero out_full out_zero out_full vdd vss moudet_core

* controller
Xctrl  clk rst_n en test_sel0 test_sel1 lock bias_en hold sel_out sel_vg sel_vp
+      buf_en ready vdd vss moudet_ctrl

* test port
Xmux   out vg vp sel_out sel_vg sel_vp mux vdd vss test_mux
Xbuf   mux test_pin test_pin nbias buf_en vdd vss test_buffer

* estimated wire loads
XCwm   mux      vss cparasitic c=50f
XCwh   hold     vss cparasitic c=30f
XCwb   bias_en  vss cparasitic c=20f
XCwl   lock     vss cparasitic c=10f
.ends moudet_top
