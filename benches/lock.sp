* lock_detect threshold bench
*======================================================================
* lock.sp    lock_detect trip points swept both ways
*======================================================================

.param vsupply = {vdd}

*----------------------------------------------------------------------
* Supply, enable and bias
*----------------------------------------------------------------------
vsup    vdd   0     {vsupply}
rsup    vdd   vddi  1
vmeas   vddi  vddl  0
ven     enr   0     pwl(0 0 100n 0 100.1n {vsupply})
ren     enr   en    100
xbias   en nbias vddi 0 bias_gen
xcn     nbias 0     cparasitic c=1p

*----------------------------------------------------------------------
* Replica outputs: difference 0 to 300 mV and back, 10 mV/us
*----------------------------------------------------------------------
vp75    p75r  0     pwl(0 0.75 2u 0.75 32u 0.90 62u 0.75)
vn75    n75r  0     pwl(0 0.75 2u 0.75 32u 0.60 62u 0.75)
rp75    p75r  p75   10k
rn75    n75r  n75   10k
vp50    p50r  0     pwl(0 0.50 2u 0.50 32u 0.65 62u 0.50)
vn50    n50r  0     pwl(0 0.50 2u 0.50 32u 0.35 62u 0.50)
rp50    p50r  p50   10k
rn50    n50r  n50   10k
vp100   p100r 0     pwl(0 1.00 2u 1.00 32u 1.15 62u 1.00)
vn100   n100r 0     pwl(0 1.00 2u 1.00 32u 0.85 62u 1.00)
rp100   p100r p100  10k
rn100   n100r n100  10k

*----------------------------------------------------------------------
* Detectors at common modes 0.75, 0.5 and 1.0 V
*----------------------------------------------------------------------
xdut    p75 n75 nbias lock vddl 0 lock_detect
xlow    p50 n50 nbias lock50 vddi 0 lock_detect
xhigh   p100 n100 nbias lock100 vddi 0 lock_detect
xcl1    lock    0   cparasitic c=5f
xcl2    lock50  0   cparasitic c=5f
xcl3    lock100 0   cparasitic c=5f

*----------------------------------------------------------------------
* Detector with its bias off and the loops locked
*----------------------------------------------------------------------
vpoff   poffr 0     0.85
vnoff   noffr 0     0.65
rpoff   poffr poff  10k
rnoff   noffr noff  10k
xoff    poff noff 0 lockoff vddi 0 lock_detect
xcl4    lockoff 0   cparasitic c=5f

.control
set num_threads=1
save v(lock) v(lock50) v(lock100) v(lockoff) v(p75) v(n75) v(p50) v(n50) v(p100) v(n100) v(vddl) i(vmeas)
tran 10n 62u

*----------------------------------------------------------------------
* Trip points
*----------------------------------------------------------------------
* A failed meas keeps its old value, so every result starts at -1 and
* only a value that was measured can pass the checks below.
let vhalf = v(vddl) / 2
let l75 = v(lock) - vhalf
let l50 = v(lock50) - vhalf
let l100 = v(lock100) - vhalf
let d75 = v(p75) - v(n75)
let d50 = v(p50) - v(n50)
let d100 = v(p100) - v(n100)
let t75u = -1
let t75d = -1
let t50u = -1
let t50d = -1
let t100u = -1
let t100d = -1
meas tran t75u  when l75=0  rise=1 from=1u
meas tran t75d  when l75=0  fall=1 from=32u
meas tran t50u  when l50=0  rise=1 from=1u
meas tran t50d  when l50=0  fall=1 from=32u
meas tran t100u when l100=0 rise=1 from=1u
meas tran t100d when l100=0 fall=1 from=32u
let v75u = -1
let v75d = -1
let v50u = -1
let v50d = -1
let v100u = -1
let v100d = -1
if t75u > 0 & t75d > 0 & t50u > 0 & t50d > 0 & t100u > 0 & t100d > 0
  meas tran v75u  find d75  at=t75u
  meas tran v75d  find d75  at=t75d
  meas tran v50u  find d50  at=t50u
  meas tran v50d  find d50  at=t50d
  meas tran v100u find d100 at=t100u
  meas tran v100d find d100 at=t100d
end

*----------------------------------------------------------------------
* Levels and currents
*----------------------------------------------------------------------
let top75 = -1
let top50 = -1
let top100 = -1
let end75 = -1
let end50 = -1
let end100 = -1
let offmax = -1
let iunlocked = -1
let ilocked = -1
meas tran top75   find v(lock)    at=32u
meas tran top50   find v(lock50)  at=32u
meas tran top100  find v(lock100) at=32u
meas tran end75   find v(lock)    at=61.9u
meas tran end50   find v(lock50)  at=61.9u
meas tran end100  find v(lock100) at=61.9u
meas tran offmax  max  v(lockoff) from=1u to=62u
meas tran iunlocked avg i(vmeas)  from=1.5u to=2u
meas tran ilocked   avg i(vmeas)  from=31.5u to=32u

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
let vnow = -1
meas tran vnow find v(vddl) at=61.9u
let high = 0.9 * vnow
let low = 0.1 * vnow
let levels = (top75 gt high) and (top50 gt high) and (top100 gt high)
let levels = levels and (end75 gt -1) and (end75 lt low) and (end50 gt -1) and (end50 lt low)
let levels = levels and (end100 gt -1) and (end100 lt low) and (vnow gt 0)
if levels & v75u > 0 & v75d > 0 & v50u > 0 & v50d > 0 & v100u > 0 & v100d > 0
  let up = v75u * 1e3
  let down = v75d * 1e3
  let up50 = v50u * 1e3
  let down50 = v50d * 1e3
  let up100 = v100u * 1e3
  let down100 = v100d * 1e3
  echo "threshold_up_mv = $&up"
  echo "threshold_down_mv = $&down"
  echo "threshold_up_cm050_mv = $&up50"
  echo "threshold_down_cm050_mv = $&down50"
  echo "threshold_up_cm100_mv = $&up100"
  echo "threshold_down_cm100_mv = $&down100"
else
  echo "error: a detector did not switch cleanly both ways"
end
if offmax > -1
  let offmv = offmax * 1e3
  echo "lock_bias_off_mv = $&offmv"
else
  echo "error: lock with the bias off was not measured"
end
if iunlocked > 0 & ilocked > 0
  let supply = max(iunlocked, ilocked) * 1e6
  echo "supply_ua = $&supply"
else
  echo "error: supply current was not measured"
end
.endc

.end
