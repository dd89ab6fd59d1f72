*======================================================================
* top_fixture.sp    supply, inputs and loads of the whole macro
*======================================================================

.include circuit/moudet_core.sp
.include circuit/moudet_ctrl.sp
.include circuit/moudet_top.sp

.param t_en=200n
.param vdd_start={vdd} t_ramp=1n

* supply, constant unless a testbench ramps it from vdd_start
Vsup   vsup 0 pwl(0 {vdd_start} {t_ramp} {vdd})
Rsup   vsup vdd 1

* anchor targets through 10 kohm
Vzero  zero_s 0 0.85
Rzero  zero_s vref_zero 10k
Vfull  full_s 0 0.65
Rfull  full_s vref_full 10k

* reference tone and main input behind 50 ohm
Vtone  tone_s 0 dc 0 sin(0 0.4 2.4g)
Rtone  tone_s rf_ref 50
Bmain  main_s 0 v = v(env)*sin(6.283185307e9*2.4*time)
Rmain  main_s rf_in 50

* 20 MHz clock, reset, enable and test select through 100 ohm, 100 ps edges
.param t_rst=60n
Vclk   clk_s 0 pulse(0 {vdd} 12.5n 100p 100p 24.9n 50n)
Rclk   clk_s clk 100
Vrst   rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Rrst   rst_s rst_n 100
Ven    en_s 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren    en_s en 100
Vsel0  sel0_s 0 {sel0*vdd}
Rsel0  sel0_s test_sel0 100
Vsel1  sel1_s 0 {sel1*vdd}
Rsel1  sel1_s test_sel1 100

* macro and its loads
Xtop   rf_in rf_ref vref_zero vref_full out test_pin clk rst_n en test_sel0 test_sel1
+      ready vdd 0 moudet_top
Cout   out 0 1p
Cpin   test_pin 0 50p
Cready ready 0 10f
