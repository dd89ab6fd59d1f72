* bias_gen start-up bench
*======================================================================
* bias.sp    bias_gen start-up from enable and from the opposite rails
*======================================================================

.param vsupply = {vdd}

*----------------------------------------------------------------------
* Supply and enable
*----------------------------------------------------------------------
vsup    vdd   0     {vsupply}
rsup    vdd   vddi  1
vmeas   vddi  vddb  0
ven     enr   0     pwl(0 0 100n 0 100.1n {vsupply})
ren     enr   en    100

xdut    en nbias pref vddb 0 bias_gen

*----------------------------------------------------------------------
* nbias consumers: 16 units plus the measured one
*----------------------------------------------------------------------
vload   dl    0     0.5
xload   dl    nbias 0 0 sg13_lv_nmos w=64u l=1u ng=16
vunit   du    0     0.5
xunit   du    nbias 0 0 sg13_lv_nmos w=4u l=1u

*----------------------------------------------------------------------
* pref consumer unit at VSD = 0.5 V
*----------------------------------------------------------------------
vpu     pu    0     {vsupply-0.5}
xpunit  pu    pref  vdd vdd sg13_lv_pmos w=2u l=1u

*----------------------------------------------------------------------
* Line-driver gates, tied to pref through their switches during the hold
*----------------------------------------------------------------------
* The gates sit at vdd while disabled and are connected with bias_en.
vhold   hold  0     pwl(0 0 100n 0 100.1n {vsupply} 500n {vsupply} 500.1n 0)
vholdb  holdb 0     pwl(0 {vsupply} 100n {vsupply} 100.1n 0 500n 0 500.1n {vsupply})
xswn    pref  hold  gates 0   sg13_lv_nmos w=4u l=0.13u
xswp    pref  holdb gates vdd sg13_lv_pmos w=8u l=0.13u
xcgates gates vdd   cparasitic c=2p
rgates  gates vdd   100meg
.ic v(gates)={vsupply}

*----------------------------------------------------------------------
* Second copy: enabled from t = 0 with its nodes at the opposite rails
*----------------------------------------------------------------------
ven2    en2r  0     {vsupply}
ren2    en2r  en2   100
vmeas2  vddi  vddb2 0
xdut2   en2 nbias2 pref2 vddb2 0 bias_gen
xcn2    nbias2 0    cparasitic c=1p
xcp2    pref2 vdd   cparasitic c=2p
.ic v(nbias2)={vsupply} v(pref2)=0 v(xdut2.pgate)=0 v(xdut2.tm)=0

.control
set num_threads=1
save v(nbias) v(pref) v(vddb) v(gates) v(nbias2) v(pref2) v(vddb2) i(vmeas) i(vmeas2) i(vunit) i(vpu)
tran 0.1n 1000n

*----------------------------------------------------------------------
* Final values and currents
*----------------------------------------------------------------------
let nb_final = -1
let pr_final = -1
let vdd_final = -1
let unit_now = -1
let pref_now = -1
let off_now = -1
let on_now = -1
let nb2_final = -1
let pr2_final = -1
let vdd2_final = -1
let hold_before = -1
let hold_high = -1
let hold_low = -1
let gates_end = -1
meas tran nb_final   find v(nbias)  at=950n
meas tran pr_final   find v(pref)   at=950n
meas tran vdd_final  find v(vddb)   at=950n
meas tran unit_now   find i(vunit)  at=950n
meas tran pref_now   find i(vpu)    at=950n
meas tran off_now    avg  i(vmeas)  from=50n  to=95n
meas tran on_now     avg  i(vmeas)  from=900n to=950n
meas tran nb2_final  find v(nbias2) at=950n
meas tran pr2_final  find v(pref2)  at=950n
meas tran vdd2_final find v(vddb2)  at=950n
meas tran hold_before find v(pref)  at=499n
meas tran hold_high   max  v(pref)  from=500n to=600n
meas tran hold_low    min  v(pref)  from=500n to=600n
meas tran gates_end   find v(gates) at=499n

*----------------------------------------------------------------------
* Settling to 2% of each gate-source voltage
*----------------------------------------------------------------------
let nb_band = abs(v(nbias) - nb_final) - 0.02 * nb_final
let pr_band = abs(v(pref) - pr_final) - 0.02 * (vdd_final - pr_final)
let nb2_band = abs(v(nbias2) - nb2_final) - 0.02 * nb2_final
let pr2_band = abs(v(pref2) - pr2_final) - 0.02 * (vdd2_final - pr2_final)
let nb_settle = -1
let pr_settle = -1
let nb2_settle = -1
let pr2_settle = -1
meas tran nb_settle  when nb_band=0  fall=last from=100n to=950n
meas tran pr_settle  when pr_band=0  fall=last from=100n to=950n
meas tran nb2_settle when nb2_band=0 fall=last from=0 to=950n
meas tran pr2_settle when pr2_band=0 fall=last from=0 to=950n

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
* Each meas above starts from -1, which a failed meas leaves in place,
* so a figure is printed only when every value it needs was measured.
if nb_final > 0 & pr_final > 0 & nb_settle > 0 & pr_settle > 0
  let start = (max(nb_settle, pr_settle) - 100n) * 1e9
  echo "start_ns = $&start"
else
  echo "error: start-up from enable was not measured"
end
if nb2_final > 0 & pr2_final > 0 & nb2_settle > 0 & pr2_settle > 0
  let start2 = max(nb2_settle, pr2_settle) * 1e9
  echo "start_rails_ns = $&start2"
else
  echo "error: start-up from the opposite rails was not measured"
end
if unit_now < 0
  let unit = -unit_now * 1e6
  echo "unit_ua = $&unit"
else
  echo "error: unit current was not measured"
end
if pref_now > 0
  let prefu = pref_now * 1e6
  echo "pref_ua = $&prefu"
else
  echo "error: pref unit current was not measured"
end
if off_now > -1
  let offn = off_now * 1e9
  echo "off_na = $&offn"
else
  echo "error: off current was not measured"
end
if on_now > 0
  let onu = on_now * 1e6
  echo "supply_ua = $&onu"
else
  echo "error: supply current was not measured"
end
if hold_before > 0 & hold_high > 0 & hold_low > 0 & gates_end > 0
  let step = max(hold_high - hold_before, hold_before - hold_low) * 1e3
  let gerr = abs(gates_end - pr_final) * 1e3
  echo "hold_error_mv = $&gerr"
  echo "hold_step_mv = $&step"
else
  echo "error: hold figures were not measured"
end
.endc

.end
