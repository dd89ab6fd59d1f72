op: settled operating point of the core under the tone
*======================================================================
* op.sp    device margins of the calibrated core
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
Venv env 0 0


.save v(vg) v(vp) v(out) v(vdd)
.save v(xcore.xdet.xfull.drain) v(xcore.xdet.xfull.src)
.save @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[vdss] @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[cgg]
.save @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vth] @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vgs]
.save @n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vds]
.save v(xcore.ota_zero) v(xcore.xotaz.tail) @n.xcore.xotaz.xm2.nsg13_lv_nmos[vdss] @n.xcore.xotaz.xm4.nsg13_lv_pmos[vdss]
.save v(xcore.ota_full) v(xcore.xotaf.tail) @n.xcore.xotaf.xm2.nsg13_lv_nmos[vdss] @n.xcore.xotaf.xm4.nsg13_lv_pmos[vdss]

.control
tran 20p 2.2u


* line levels
meas tran vg_v avg v(vg) from=2.1u to=2.2u
meas tran vp_v avg v(vp) from=2.1u to=2.2u

* full-scale NMOS at the RF crest, VDS - VDS,sat (DR-1)
let crest = v(xcore.xdet.xfull.drain) - v(xcore.xdet.xfull.src) - @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[vdss]
meas tran crest_margin_v min crest from=2.1u to=2.2u

* full-scale load PMOS, Vov - 3 VSD (DR-1)
let vov = abs(@n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vgs]) - abs(@n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vth])
let load = vov - 3*abs(@n.xcore.xdet.xfull.xmp.nsg13_lv_pmos[vds])
meas tran load_margin_v min load from=2.1u to=2.2u

* source bypass against 9 Cgs, taken as the whole gate capacitance (DR-4)
meas tran cgg_full avg @n.xcore.xdet.xfull.xmn.nsg13_lv_nmos[cgg] from=2.1u to=2.2u
let cs_ratio = 2.4e-12/(9*abs(cgg_full))
echo "cs_over_9cgs = $&cs_ratio"

* amplifier output windows
let zlow = v(xcore.ota_zero) - v(xcore.xotaz.tail) - @n.xcore.xotaz.xm2.nsg13_lv_nmos[vdss]
let zhigh = v(vdd) - v(xcore.ota_zero) - abs(@n.xcore.xotaz.xm4.nsg13_lv_pmos[vdss])
let flow = v(xcore.ota_full) - v(xcore.xotaf.tail) - @n.xcore.xotaf.xm2.nsg13_lv_nmos[vdss]
let fhigh = v(vdd) - v(xcore.ota_full) - abs(@n.xcore.xotaf.xm4.nsg13_lv_pmos[vdss])
meas tran ota_zero_low_v avg zlow from=2.1u to=2.2u
meas tran ota_zero_high_v avg zhigh from=2.1u to=2.2u
meas tran ota_full_low_v avg flow from=2.1u to=2.2u
meas tran ota_full_high_v avg fhigh from=2.1u to=2.2u
.endc
.end
