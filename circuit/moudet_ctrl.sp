*======================================================================
* moudet_ctrl.sp    controller RTL through d_cosim and bridges
*======================================================================

.subckt moudet_ctrl clk rst_n en test_sel0 test_sel1 lock
+ bias_en hold sel_out sel_vg sel_vp buf_en ready vdd vss

*----------------------------------------------------------------------
* Input bridges
*----------------------------------------------------------------------

ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(test_sel0 vss)
+    %vd(test_sel1 vss) %vd(lock vss)]
+   [dclk drst_n den dtest_sel0 dtest_sel1 dlock] moudet_ctrl_in

.model moudet_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

*----------------------------------------------------------------------
* Logic
*----------------------------------------------------------------------

alogic [dclk drst_n den dtest_sel0 dtest_sel1 dlock]
+      [dbias_en dhold dsel_out dsel_vg dsel_vp dbuf_en dready] moudet_ctrl_logic

.model moudet_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/moudet_ctrl.vvp"] delay=100p

*----------------------------------------------------------------------
* Output bridges
*----------------------------------------------------------------------

aout [dbias_en dhold dsel_out dsel_vg dsel_vp dbuf_en dready]
+    [%vd(bias_en vss) %vd(hold vss) %vd(sel_out vss) %vd(sel_vg vss)
+     %vd(sel_vp vss) %vd(buf_en vss) %vd(ready vss)] moudet_ctrl_out

.model moudet_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends moudet_ctrl
