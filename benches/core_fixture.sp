*======================================================================
* core_fixture.sp    supply, references, tone and controls of the core
*======================================================================

.include circuit/moudet_core.sp

.param vref_zero=0.85 vref_full=0.65 t_hold=400n
.param t_zero_step=1 t_full_step=1 step_mv=5

* supply
Vsup   vsup 0 {vdd}
Rsup   vsup vdd 1

* anchor targets through 10 kohm, with optional 5 mV steps
Vzero  zero_s 0 pwl(0 {vref_zero} {t_zero_step} {vref_zero} {t_zero_step+100p} {vref_zero+step_mv*1m})
Rzero  zero_s vref_zero 10k
Vfull  full_s 0 pwl(0 {vref_full} {t_full_step} {vref_full} {t_full_step+100p} {vref_full+step_mv*1m})
Rfull  full_s vref_full 10k

* reference tone, 0.4 Vp open circuit behind 50 ohm
Vtone  tone_s 0 dc 0 sin(0 0.4 2.4g)
Rtone  tone_s rf_ref 50

* main input, amplitude from the envelope source env of the deck
Bmain  main_s 0 v = v(env)*sin(6.283185307e9*2.4*time)
Rmain  main_s rf_in 50

* enable and hold through 100 ohm, 100 ps edges
Ven    en_s 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren    en_s bias_en 100
Vhold  hold_s 0 pulse(0 {vdd} 10n 100p 100p {t_hold} 2)
Rhold  hold_s hold 100

* output load, and the test mux idle on the three nodes
Cout   out 0 1p
Xmux   out vg vp 0 0 0 mux_idle vdd 0 test_mux
