det_array: main detector against its replicas, drawn array alone
*======================================================================
* det_array.sp    output match of the three detectors
*======================================================================

.param vg_hold=0.6 vp_hold=0.37 t_tone=40n

*----------------------------------------------------------------------
* Supply and held lines
*----------------------------------------------------------------------
Vsupply   vdd_src   0         {vdd}
Rsupply   vdd_src   vdd       1
Vvg_src   vg_src    0         {vg_hold}
Rvg       vg_src    vg        10k
Vvp_src   vp_src    0         {vp_hold}
Rvp       vp_src    vp        10k

*----------------------------------------------------------------------
* Tones, 0.4 Vp open circuit behind 50 ohm once t_tone has passed
*----------------------------------------------------------------------
Bmain     main_src  0         v = (time > t_tone) * 0.4 * sin(6.283185307e9 * 2.4 * (time - t_tone))
Rmain     main_src  rf_main   50
Bfull     full_src  0         v = (time > t_tone) * 0.4 * sin(6.283185307e9 * 2.4 * (time - t_tone))
Rfull     full_src  rf_full   50

Xdut rf_main rf_full vg vp out out_zero out_full vdd 0 det_array
Cout      out       0         1p
Czero     out_zero  0         1p
Cfull     out_full  0         1p

.save v(out) v(out_zero) v(out_full)

.control
tran 20p 280n

* no input, main against the zero replica
meas tran out_idle    avg v(out)      from=20n  to=40n
meas tran zero_idle   avg v(out_zero) from=20n  to=40n
* 0.4 Vp on both inputs, main against the full-scale replica
meas tran out_tone    avg v(out)      from=240n to=280n
meas tran full_tone   avg v(out_full) from=240n to=280n
meas tran out_early   avg v(out)      from=180n to=220n
meas tran full_early  avg v(out_full) from=180n to=220n

let zero_match = 1000 * (out_idle - zero_idle)
let full_match = 1000 * (out_tone - full_tone)
let full_drift = 1000 * ((out_tone - full_tone) - (out_early - full_early))
let worst = abs(zero_match)
if abs(full_match) > worst
  let worst = abs(full_match)
end
echo "zero_match_mv = $&zero_match"
echo "full_match_mv = $&full_match"
echo "full_drift_mv = $&full_drift"
echo "match_mv = $&worst"
echo "out_idle_v = $&out_idle"
echo "out_tone_v = $&out_tone"
.endc
.end
