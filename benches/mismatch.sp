mismatch: anchors of the core under one device perturbation
*======================================================================
* mismatch.sp    anchor shift from one perturbed device
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core

* main input idle while the loops settle, then 0.4 Vp
Venv env 0 pwl(0 0 2.0u 0 2.001u 0.4 2.3u 0.4)

* Perturbations, all zero by default. Threshold shifts are in mV, mobility
* factors and resistor or capacitor values in percent. A resistor is
* perturbed by its body length, which scales its sheet resistance part alone.
.param mn_main=0 mn_zero=0 mn_full=0 un_main=0 un_zero=0 un_full=0
.param mp_main=0 mp_zero=0 mp_full=0 up_main=0 up_zero=0 up_full=0
.param rl_main=0 rl_zero=0 rl_full=0 rs_main=0 rs_zero=0 rs_full=0
.param cc_main=0 cc_full=0 cs_main=0 cs_full=0
.param pair_zero=0 pair_full=0 mirror_zero=0 mirror_full=0
.param upair_zero=0 upair_full=0 umirror_zero=0 umirror_full=0

.csparam mn_main={mn_main} mn_zero={mn_zero} mn_full={mn_full}
.csparam un_main={un_main} un_zero={un_zero} un_full={un_full}
.csparam mp_main={mp_main} mp_zero={mp_zero} mp_full={mp_full}
.csparam up_main={up_main} up_zero={up_zero} up_full={up_full}
.csparam rl_main={rl_main} rl_zero={rl_zero} rl_full={rl_full}
.csparam rs_main={rs_main} rs_zero={rs_zero} rs_full={rs_full}
.csparam cc_main={cc_main} cc_full={cc_full} cs_main={cs_main} cs_full={cs_full}
.csparam pair_zero={pair_zero} pair_full={pair_full}
.csparam mirror_zero={mirror_zero} mirror_full={mirror_full}
.csparam upair_zero={upair_zero} upair_full={upair_full}
.csparam umirror_zero={umirror_zero} umirror_full={umirror_full}

.save v(out) v(vg) v(vp)

.control

*----------------------------------------------------------------------
* Perturbations
*----------------------------------------------------------------------

* detector NMOS threshold and mobility
let x = @n.xcore.xdet.xmain.xmn.nsg13_lv_nmos[delvto] + mn_main*1e-3
alter @n.xcore.xdet.xmain.xmn.nsg13_lv_nmos[delvto] = $&x
let x = @n.xcore.xdet.xzero.xmn.nsg13_lv_nmos[delvto] + mn_zero*1e-3
alter @n.xcore.xdet.xzero.xmn.nsg13_lv_nmos[delvto] = $&x
let x = @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[delvto] + mn_full*1e-3
alter @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[delvto] = $&x
let x = @n.xcore.xdet.xmain.xmn.nsg13_lv_nmos[factuo]*(1 + un_main/100)
alter @n.xcore.xdet.xmain.xmn.nsg13_lv_nmos[factuo] = $&x
let x = @n.xcore.xdet.xzero.xmn.nsg13_lv_nmos[factuo]*(1 + un_zero/100)
alter @n.xcore.xdet.xzero.xmn.nsg13_lv_nmos[factuo] = $&x
let x = @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[factuo]*(1 + un_full/100)
alter @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[factuo] = $&x

* load PMOS threshold and mobility
let x = @n.xcore.xdet.xmain.xmp.nsg13_lv_pmos[delvto] + mp_main*1e-3
alter @n.xcore.xdet.xmain.xmp.nsg13_lv_pmos[delvto] = $&x
let x = @n.xcore.xdet.xzero.xmp.nsg13_lv_pmos[delvto] + mp_zero*1e-3
alter @n.xcore.xdet.xzero.xmp.nsg13_lv_pmos[delvto] = $&x
let x = @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[delvto] + mp_full*1e-3
alter @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[delvto] = $&x
let x = @n.xcore.xdet.xmain.xmp.nsg13_lv_pmos[factuo]*(1 + up_main/100)
alter @n.xcore.xdet.xmain.xmp.nsg13_lv_pmos[factuo] = $&x
let x = @n.xcore.xdet.xzero.xmp.nsg13_lv_pmos[factuo]*(1 + up_zero/100)
alter @n.xcore.xdet.xzero.xmp.nsg13_lv_pmos[factuo] = $&x
let x = @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[factuo]*(1 + up_full/100)
alter @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[factuo] = $&x

* load and degeneration resistors
let x = @n.xcore.xdet.xmain.xrl.nr1[l]*(1 + rl_main/100)
alter @n.xcore.xdet.xmain.xrl.nr1[l] = $&x
let x = @n.xcore.xdet.xzero.xrl.nr1[l]*(1 + rl_zero/100)
alter @n.xcore.xdet.xzero.xrl.nr1[l] = $&x
let x = @n.xcore.xdet.xfull.xrl.nr1[l]*(1 + rl_full/100)
alter @n.xcore.xdet.xfull.xrl.nr1[l] = $&x
let x = @n.xcore.xdet.xmain.xrs.nr1[l]*(1 + rs_main/100)
alter @n.xcore.xdet.xmain.xrs.nr1[l] = $&x
let x = @n.xcore.xdet.xzero.xrs.nr1[l]*(1 + rs_zero/100)
alter @n.xcore.xdet.xzero.xrs.nr1[l] = $&x
let x = @n.xcore.xdet.xfull.xrs.nr1[l]*(1 + rs_full/100)
alter @n.xcore.xdet.xfull.xrs.nr1[l] = $&x

* RF coupling and source bypass
let x = @c.xcore.xdet.xmain.xcc.c1[scale]*(1 + cc_main/100)
alter @c.xcore.xdet.xmain.xcc.c1[scale] = $&x
let x = @c.xcore.xdet.xfull.xcc.c1[scale]*(1 + cc_full/100)
alter @c.xcore.xdet.xfull.xcc.c1[scale] = $&x
let x = @c.xcore.xdet.xmain.xcs.c1[scale]*(1 + cs_main/100)
alter @c.xcore.xdet.xmain.xcs.c1[scale] = $&x
let x = @c.xcore.xdet.xfull.xcs.c1[scale]*(1 + cs_full/100)
alter @c.xcore.xdet.xfull.xcs.c1[scale] = $&x

* Loop amplifiers. Only the inverting input device and the output side of
* the mirror are shifted; their partners give the same shift with the
* opposite sign.
let x = @n.xcore.xotaz.xm2.nsg13_lv_nmos[delvto] + pair_zero*1e-3
alter @n.xcore.xotaz.xm2.nsg13_lv_nmos[delvto] = $&x
let x = @n.xcore.xotaf.xm2.nsg13_lv_nmos[delvto] + pair_full*1e-3
alter @n.xcore.xotaf.xm2.nsg13_lv_nmos[delvto] = $&x
let x = @n.xcore.xotaz.xm4.nsg13_lv_pmos[delvto] + mirror_zero*1e-3
alter @n.xcore.xotaz.xm4.nsg13_lv_pmos[delvto] = $&x
let x = @n.xcore.xotaf.xm4.nsg13_lv_pmos[delvto] + mirror_full*1e-3
alter @n.xcore.xotaf.xm4.nsg13_lv_pmos[delvto] = $&x
let x = @n.xcore.xotaz.xm2.nsg13_lv_nmos[factuo]*(1 + upair_zero/100)
alter @n.xcore.xotaz.xm2.nsg13_lv_nmos[factuo] = $&x
let x = @n.xcore.xotaf.xm2.nsg13_lv_nmos[factuo]*(1 + upair_full/100)
alter @n.xcore.xotaf.xm2.nsg13_lv_nmos[factuo] = $&x
let x = @n.xcore.xotaz.xm4.nsg13_lv_pmos[factuo]*(1 + umirror_zero/100)
alter @n.xcore.xotaz.xm4.nsg13_lv_pmos[factuo] = $&x
let x = @n.xcore.xotaf.xm4.nsg13_lv_pmos[factuo]*(1 + umirror_full/100)
alter @n.xcore.xotaf.xm4.nsg13_lv_pmos[factuo] = $&x

*----------------------------------------------------------------------
* Anchors
*----------------------------------------------------------------------

tran 20p 2.3u

* zero input as in the sweep, full scale 0.2 us after the step
meas tran out_zero_v avg v(out) from=1.9u to=2.0u
meas tran out_full_v avg v(out) from=2.2u to=2.3u
meas tran vg_v avg v(vg) from=1.9u to=2.0u
meas tran vp_v avg v(vp) from=1.9u to=2.0u
let zero_mv = 1e3*(out_zero_v - 0.85)
let full_mv = 1e3*(out_full_v - 0.65)
echo "zero_mv = $&zero_mv"
echo "full_mv = $&full_mv"
.endc
.end
