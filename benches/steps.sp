steps: replica outputs after 5 mV steps of each target
*======================================================================
* steps.sp    step response of both replica loops
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
Venv env 0 0

* step instants, each window 100 ns clear of the next step
.param t_zero_step=2.1u t_full_step=3.7u window=1.5u
.csparam zero_step = {t_zero_step}
.csparam full_step = {t_full_step}
.csparam window    = {window}

.save v(out_zero) v(out_full)

.control
let keep = zero_step - 200n
let stop = full_step + window + 10n
tran 30p $&stop $&keep 30p
let run_end = time[length(time)-1]

* levels before and at the end of each window
let zero_lead = zero_step - 100n
let zero_tail = zero_step + 0.8*window
let zero_end  = zero_step + window
let full_lead = full_step - 100n
let full_tail = full_step + 0.8*window
let full_end  = full_step + window
let zero_before = 0
let zero_after  = 0
let full_before = 0
let full_after  = 0
let other_full  = 0
meas tran zero_before avg v(out_zero) from=$&zero_lead to=$&zero_step
meas tran other_full  avg v(out_full) from=$&zero_lead to=$&zero_step
meas tran zero_after  avg v(out_zero) from=$&zero_tail to=$&zero_end
meas tran full_before avg v(out_full) from=$&full_lead to=$&full_step
meas tran full_after  avg v(out_full) from=$&full_tail to=$&full_end

* An output that has not covered 4 mV of its 5 mV step by the end of
* its window is still settling, and its overshoot would mean nothing.
let zero_moved = 1e3*(zero_after - zero_before)
let full_moved = 1e3*(full_after - full_before)
echo "zero_moved_mv = $&zero_moved"
echo "full_moved_mv = $&full_moved"
let locked  = (abs(zero_before - 0.85) lt 10m) and (abs(other_full - 0.65) lt 10m)
let settled = (zero_moved gt 4) and (full_moved gt 4)
if (run_end ge stop - 1p) and locked and settled
  wrdata steps.txt v(out_zero) v(out_full)
  echo "zero_step_s $&zero_step" > steps_times.txt
  echo "full_step_s $&full_step" >> steps_times.txt
  echo "window_s $&window" >> steps_times.txt
else
  echo "error: run ended early, a loop was not locked before its step, or an output did not follow its step"
end
.endc
.end
