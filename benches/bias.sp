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

xdut    en nbias vddb 0 bias_gen

*----------------------------------------------------------------------
* nbias consumers: 16 units plus the measured one
*----------------------------------------------------------------------
vload   dl    0     0.5
xload   dl    nbias 0 0 sg13_lv_nmos w=64u l=1u ng=16
vunit   du    0     0.5
xunit   du    nbias 0 0 sg13_lv_nmos w=4u l=1u
xcwn    nbias 0     cparasitic c=50f

*----------------------------------------------------------------------
* Second copy: enabled from t = 0 with its nodes at the opposite rails
*----------------------------------------------------------------------
ven2    en2r  0     {vsupply}
ren2    en2r  en2   100
vmeas2  vddi  vddb2 0
xdut2   en2 nbias2 vddb2 0 bias_gen
xcn2    nbias2 0    cparasitic c=1p
.ic v(nbias2)={vsupply} v(xdut2.pgate)=0

.control
set num_threads=1
save v(nbias) v(vddb) v(nbias2) v(vddb2) i(vmeas) i(vmeas2) i(vunit)
tran 0.1n 1000n

*----------------------------------------------------------------------
* Final values and currents
*----------------------------------------------------------------------
let nb_final = -1
let vdd_final = -1
let unit_now = 1
let off_now = -1
let on_now = -1
let nb2_final = -1
let vdd2_final = -1
meas tran nb_final   find v(nbias)  at=950n
meas tran vdd_final  find v(vddb)   at=950n
meas tran unit_now   find i(vunit)  at=950n
meas tran off_now    avg  i(vmeas)  from=50n  to=95n
meas tran on_now     avg  i(vmeas)  from=900n to=950n
meas tran nb2_final  find v(nbias2) at=950n
meas tran vdd2_final find v(vddb2)  at=950n

*----------------------------------------------------------------------
* Settling to 2% of each gate-source voltage
*----------------------------------------------------------------------
let nb_band = abs(v(nbias) - nb_final) - 0.02 * nb_final
let nb2_band = abs(v(nbias2) - nb2_final) - 0.02 * nb2_final
let nb_settle = -1
let nb2_settle = -1
meas tran nb_settle  when nb_band=0  fall=last from=100n to=950n
meas tran nb2_settle when nb2_band=0 fall=last from=0 to=950n

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
* Each meas above starts from a value it cannot return (-1, or +1 for
* the sunk unit current), which a failed meas leaves in place, so a
* figure is printed only when every value it needs was measured.
if nb_final > 0 & vdd_final > 0 & nb_settle > 0
  let start = (nb_settle - 100n) * 1e9
  echo "start_ns = $&start"
else
  echo "error: start-up from enable was not measured"
end
if nb2_final > 0 & vdd2_final > 0 & nb2_settle > 0
  let start2 = nb2_settle * 1e9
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
.endc

.end
