* testpin: test pin against the selected node into 50 pF
*======================================================================
* testpin.sp    test mux and buffer, six selections
*======================================================================

*----------------------------------------------------------------------
* Supply, bias and enable
*----------------------------------------------------------------------
Vsupply   vdd_src   0         {vdd}
Rsupply   vdd_src   vdd       1
Ibias     vdd       nbias     5u
XMbias    nbias     nbias     0      0    sg13_lv_nmos w=4u l=1u
Ven       en_src    0         pwl(0 0 100n 0 100.1n {vdd})
Ren       en_src    en        100

*----------------------------------------------------------------------
* Nodes under test, through their own source impedance
*----------------------------------------------------------------------
* Each level moves only while its node is idle.
Vout_src  out_src   0         pwl(0 0.90  35u 0.90  36u 0.60)
Rout      out_src   out       10k
Cout      out       0         1p
Vvg_src   vg_src    0         pwl(0 0.70  14u 0.70  15u 0.35)
Rvg       vg_src    vg        3.3k
Vvp_src   vp_src    0         pwl(0 0.05  24u 0.05  25u 0.60)
Rvp       vp_src    vp        9k
Cvp       vp        0         1p

*----------------------------------------------------------------------
* Selects
*----------------------------------------------------------------------
* One node at a time for 10 us, then 0.5 us with none: vg 0.70 V,
* vp 0.05 V, out 0.90 V, vg 0.35 V, out 0.60 V, vp 0.60 V.
Vsel_vg   sel_vg_src  0  pwl(0 0  1u 0  1.0001u {vdd}  11u {vdd}  11.0001u 0
+                            32.5u 0  32.5001u {vdd}  42.5u {vdd}  42.5001u 0)
Vsel_vp   sel_vp_src  0  pwl(0 0  11.5u 0  11.5001u {vdd}  21.5u {vdd}  21.5001u 0
+                            53.5u 0  53.5001u {vdd}  63.5u {vdd}  63.5001u 0)
Vsel_out  sel_out_src 0  pwl(0 0  22u 0  22.0001u {vdd}  32u {vdd}  32.0001u 0
+                            43u 0  43.0001u {vdd}  53u {vdd}  53.0001u 0)
Rsel_vg   sel_vg_src  sel_vg   100
Rsel_vp   sel_vp_src  sel_vp   100
Rsel_out  sel_out_src sel_out  100

*----------------------------------------------------------------------
* Circuit
*----------------------------------------------------------------------
Xmux      out vg vp sel_out sel_vg sel_vp mux vdd 0  test_mux
Xbuffer   mux test_pin test_pin nbias en vdd 0       test_buffer
Cpin      test_pin  0         50p

* wire loads
Xwire_out out       0  cparasitic c=30f
Xwire_vg  vg        0  cparasitic c=30f
Xwire_vp  vp        0  cparasitic c=30f
Xwire_mux mux       0  cparasitic c=10f
Xwire_pin test_pin  0  cparasitic c=50f

*----------------------------------------------------------------------
* Run and measure
*----------------------------------------------------------------------
.control
save v(test_pin) v(out) v(vg) v(vp) v(mux)
tran 10n 64u 0 20n
wrdata testpin.txt v(test_pin) v(out) v(vg) v(vp)

* pin against node at the end of each window
let miss_vg = v(test_pin) - v(vg)
let miss_vp = v(test_pin) - v(vp)
let miss_out = v(test_pin) - v(out)
meas tran window1 find miss_vg  at=11u
meas tran window2 find miss_vp  at=21.5u
meas tran window3 find miss_out at=32u
meas tran window4 find miss_vg  at=42.5u
meas tran window5 find miss_out at=53u
meas tran window6 find miss_vp  at=63.5u

let worst = abs(window1)
if abs(window2) > worst
  let worst = abs(window2)
end
if abs(window3) > worst
  let worst = abs(window3)
end
if abs(window4) > worst
  let worst = abs(window4)
end
if abs(window5) > worst
  let worst = abs(window5)
end
if abs(window6) > worst
  let worst = abs(window6)
end
let error_mv = 1000 * worst
print error_mv
.endc
