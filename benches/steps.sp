steps: replica outputs after 5 mV steps of each target
*======================================================================
* steps.sp    step response of both replica loops
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
Venv env 0 0

* step instants, each window 100 ns clear of the next step
.param t_zero_step=2.1u t_full_step=3.3u window=1u
.csparam zero_step = {t_zero_step}
.csparam full_step = {t_full_step}
.csparam window    = {window}

.save v(out_zero) v(out_full)

.control
let lead = zero_step - 100n
let keep = zero_step - 200n
let stop = full_step + window + 10n
tran 20p $&stop $&keep 20p
let run_end = time[length(time)-1]

* both loops locked before the first step
let level_zero = -1
let level_full = -1
meas tran level_zero avg v(out_zero) from=$&lead to=$&zero_step
meas tran level_full avg v(out_full) from=$&lead to=$&zero_step
let locked = (abs(level_zero - 0.85) lt 10m) and (abs(level_full - 0.65) lt 10m)
if (run_end ge stop - 1p) and locked
  wrdata steps.txt v(out_zero) v(out_full)
  echo "zero_step_s $&zero_step" > steps_times.txt
  echo "full_step_s $&full_step" >> steps_times.txt
  echo "window_s $&window" >> steps_times.txt
else
  echo "error: run ended early or a loop was not locked before the steps"
end
.endc
.end
