sweep: main input after replica calibration
*======================================================================
* sweep.sp    readback error and anchors of the core
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core

* main input: idle while the loops settle, then 0.2, 0.25, 0.3, 0.4 Vp,
* each held 0.2 us. The schedule starts at 1.4 us plus v(delay) in us,
* which the control block moves on while the loops are still settling.
Vdelay delay 0 dc 0
Benv env 0 v = pwl(time - 1u*v(delay), 0, 0, 1.4u, 0, 1.401u, 0.2, 1.6u, 0.2, 1.601u, 0.25,
+ 1.8u, 0.25, 1.801u, 0.3, 2.0u, 0.3, 2.001u, 0.4, 2.2u, 0.4)

.save v(out) v(out_zero) v(out_full)

.control
* Settle
* The schedule is tried from 1.4 us. Both replicas settle within about
* 25 uV by 1.6 us at tt and by 1.8 us at ff, while the coupled pair's
* slow mode leaves them some 2 mV off at 2 us at ss (loops notes,
* section 1.2). The run pauses just before the schedule would start and
* looks at the last 150 ns of the settle, in three 50 ns windows, so
* that the bottom of a ring does not pass for a settled output. If the
* zero replica moved by 15 uV or more, or the full-scale replica by
* 40 uV or more, between two neighbouring windows, the schedule is moved
* on by 0.1 us and the run goes on, up to the 2 us settle that every run
* took before. With the loops' 0.15 to 0.2 us time constant at tt and ff
* those bounds leave at most about 50 uV on the main output in the 0 Vp
* window (the main detector at 0 Vp is the zero replica's twin) and in
* the 0.2 Vp window, the first to lean on vp. The replicas cannot be
* judged against a later window, because the main detector's load on
* the shared lines moves them by about 0.2 mV from 0 to 0.4 Vp.
* ngspice logs each pause as a failed analysis ("doAnalyses: pause
* requested", or at a run's first pause "Too many iterations without
* convergence", the code of the time step it was retrying); the run
* resumes from there (loops notes, section 1.2).
let first_settle = 1.4u
let last_settle  = 2.0u
let settle = first_settle
let check  = settle - 0.1n
stop when time > $&check
let tstop = last_settle + 0.8u
tran 30p $&tstop

let moving = 1
dowhile moving
  let h0 = settle - 150n
  let h1 = settle - 100n
  let h2 = settle - 50n
  meas tran zero_h0 avg v(out_zero) from=$&h0 to=$&h1
  meas tran zero_h1 avg v(out_zero) from=$&h1 to=$&h2
  meas tran zero_h2 avg v(out_zero) from=$&h2 to=$&check
  meas tran full_h0 avg v(out_full) from=$&h0 to=$&h1
  meas tran full_h1 avg v(out_full) from=$&h1 to=$&h2
  meas tran full_h2 avg v(out_full) from=$&h2 to=$&check
  let zero_drift_uv = 1e6*max(abs(zero_h2 - zero_h1), abs(zero_h1 - zero_h0))
  let full_drift_uv = 1e6*max(abs(full_h2 - full_h1), abs(full_h1 - full_h0))
  let moving = ((zero_drift_uv ge 15) or (full_drift_uv ge 40)) and (settle lt last_settle - 1n)
  delete all
  if moving
    let settle = settle + 0.1u
    let check  = settle - 0.1n
    let shift_us = 1e6*(settle - first_settle)
    alter vdelay dc = $&shift_us
    stop when time > $&check
  else
    let finish = settle + 0.8u
    if finish lt tstop - 1n
      stop when time > $&finish
    end
  end
  resume
end

let settle_us = 1e6*settle
echo "settle_us = $&settle_us"
echo "zero_drift_uv = $&zero_drift_uv"
echo "full_drift_uv = $&full_drift_uv"

* Each window is the last 120 tone periods of a step. The main output
* settles with a time constant near 50 ns at ff_hot, so an earlier
* window reads the last step's tail as well.
let w000 = settle - 50n
let w200 = settle + 0.15u
let e200 = settle + 0.2u
let w250 = settle + 0.35u
let e250 = settle + 0.4u
let w300 = settle + 0.55u
let e300 = settle + 0.6u
let w400 = settle + 0.75u
let e400 = settle + 0.8u
meas tran out_a000 avg v(out) from=$&w000 to=$&settle
meas tran out_a200 avg v(out) from=$&w200 to=$&e200
meas tran out_a250 avg v(out) from=$&w250 to=$&e250
meas tran out_a300 avg v(out) from=$&w300 to=$&e300
meas tran out_a400 avg v(out) from=$&w400 to=$&e400

echo "# amp_vp out_v" > sweep_points.txt
echo "0.000 $&out_a000" >> sweep_points.txt
echo "0.200 $&out_a200" >> sweep_points.txt
echo "0.250 $&out_a250" >> sweep_points.txt
echo "0.300 $&out_a300" >> sweep_points.txt
echo "0.400 $&out_a400" >> sweep_points.txt
.endc
.end
