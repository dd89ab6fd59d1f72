*======================================================================
* model_fixture.sp    supply, tones and load of the core model
*======================================================================

* supply
Vsup   vsup 0 {vdd}
Rsup   vsup vdd 1

* reference tone, 0.4 Vp open circuit behind 50 ohm
Vtone  tone_s 0 dc 0 sin(0 0.4 2.4g)
Rtone  tone_s rf_ref 50

* main input, amplitude from the envelope source env of the deck
Bmain  main_s 0 v = v(env)*sin(6.283185307e9*2.4*time)
Rmain  main_s rf_in 50

Xmodel rf_in rf_ref out out_zero out_full vg vp vdd 0 moudet_model

* output load
Cout   out 0 1p
