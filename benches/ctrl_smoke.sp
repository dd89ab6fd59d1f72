moudet_ctrl smoke test through d_cosim

*======================================================================
* ctrl_smoke.sp    controller cosimulation smoke test
*======================================================================

.param vdd=1.2
.include ../circuit/moudet_ctrl.sp

*----------------------------------------------------------------------
* Inverter pair load
*----------------------------------------------------------------------

.subckt ctrl_load in vdd vss
XMn1 mid in  vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp1 mid in  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn2 out mid vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp2 out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends ctrl_load

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------

Vdd     vdd_src   0       {vdd}
Rdd     vdd_src   vdd     1

*----------------------------------------------------------------------
* Digital inputs
*----------------------------------------------------------------------

Vclk    clk_src   0       PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst    rst_src   0       PWL(0 0 200n 0 200.1n {vdd})
Ven     en_src    0       PWL(0 0 512n 0 512.1n {vdd} 6.212u {vdd} 6.2121u 0)
Vsel0   sel0_src  0       PWL(0 0 2.312u 0 2.3121u {vdd} 2.712u {vdd} 2.7121u 0
+                             3.112u 0 3.1121u {vdd})
Vsel1   sel1_src  0       PWL(0 0 2.712u 0 2.7121u {vdd})
Vlock   lock_src  0       PWL(0 0 1.217u 0 1.2171u {vdd} 6.017u {vdd} 6.0171u 0)

Rclk    clk_src   clk       100
Rrst    rst_src   rst_n     100
Ren     en_src    en        100
Rsel0   sel0_src  test_sel0 100
Rsel1   sel1_src  test_sel1 100
Rlock   lock_src  lock      100

*----------------------------------------------------------------------
* Controller and loads
*----------------------------------------------------------------------

Xctrl clk rst_n en test_sel0 test_sel1 lock
+     bias_en hold sel_out sel_vg sel_vp buf_en ready vdd 0 moudet_ctrl

Xload_bias_en   bias_en   vdd 0 ctrl_load
Xload_hold      hold      vdd 0 ctrl_load
Xload_sel_out   sel_out   vdd 0 ctrl_load
Xload_sel_vg    sel_vg    vdd 0 ctrl_load
Xload_sel_vp    sel_vp    vdd 0 ctrl_load
Xload_buf_en    buf_en    vdd 0 ctrl_load
Xload_ready     ready     vdd 0 ctrl_load

.save v(vdd) v(en) v(test_sel0) v(lock) v(bias_en) v(hold) v(sel_out)
+     v(sel_vg) v(sel_vp) v(buf_en) v(ready)

.control
tran 0.5n 6.5u

*----------------------------------------------------------------------
* Edges at half supply
*----------------------------------------------------------------------

let half = 0.5 * vecmax(v(vdd))
meas tran t_en_rise     when v(en)=half        rise=1
meas tran t_bias_rise   when v(bias_en)=half   rise=1
meas tran t_hold_rise   when v(hold)=half      rise=1
meas tran t_hold_fall   when v(hold)=half      fall=1
meas tran t_lock_rise   when v(lock)=half      rise=1
meas tran t_lock_fall   when v(lock)=half      fall=1
meas tran t_sel_first   when v(test_sel0)=half rise=1
meas tran t_sel_last    when v(test_sel0)=half rise=2
meas tran t_ready_rise  when v(ready)=half     rise=1
meas tran t_ready_drop  when v(ready)=half     fall=1
meas tran t_ready_back  when v(ready)=half     rise=2
meas tran t_ready_lost  when v(ready)=half     fall=2
meas tran t_out_fall    when v(sel_out)=half   fall=1
meas tran t_vg_rise     when v(sel_vg)=half    rise=1
meas tran t_vg_fall     when v(sel_vg)=half    fall=1
meas tran t_vp_rise     when v(sel_vp)=half    rise=1

*----------------------------------------------------------------------
* Toggles and levels
*----------------------------------------------------------------------

let missing = 0
let points = length(v(bias_en))
foreach node bias_en hold sel_out sel_vg sel_vp buf_en ready
  let level = v($node) gt half
  let step = level[1,points-1] - level[0,points-2]
  if vecmax(step) < 1 or vecmin(step) > -1
    echo "no toggle on $node"
    let missing = missing + 1
  end
end

let outputs = v(bias_en) + v(hold) + v(sel_out) + v(sel_vg) + v(sel_vp) + v(buf_en) + v(ready)
meas tran reset_peak  max outputs from=10n   to=190n
meas tran off_peak    max outputs from=6.4u  to=6.5u
meas tran high_level  max v(bias_en)
meas tran supply      max v(vdd)

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------

let bias_rise_ns     = (t_bias_rise - t_en_rise) * 1e9
let hold_fall_ns     = (t_hold_fall - t_en_rise) * 1e9
let hold_ns          = (t_hold_fall - t_hold_rise) * 1e9
let ready_rise_ns    = (t_ready_rise - t_lock_rise) * 1e9
let ready_drop_ns    = (t_ready_drop - t_sel_first) * 1e9
let ready_quiet_ns   = (t_ready_back - t_sel_last) * 1e9
let ready_lost_ns    = (t_ready_lost - t_lock_fall) * 1e9
let dead_out_vg_ns   = (t_vg_rise - t_out_fall) * 1e9
let dead_vg_vp_ns    = (t_vp_rise - t_vg_fall) * 1e9
let dead_ns          = dead_out_vg_ns
if dead_vg_vp_ns < dead_out_vg_ns
  let dead_ns = dead_vg_vp_ns
end
let reset_high_mv    = reset_peak * 1e3
let off_high_mv      = off_peak * 1e3
let high_error_mv    = (high_level - supply) * 1e3
let toggles_missing  = missing

print bias_rise_ns hold_fall_ns hold_ns ready_rise_ns ready_drop_ns
print ready_quiet_ns ready_lost_ns dead_out_vg_ns dead_vg_vp_ns dead_ns
print reset_high_mv off_high_mv high_error_mv toggles_missing
.endc

.end
