loops: replica loop gains by injection under the tone
*======================================================================
* loops.sp    gain of both replica loops under the tone
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full sense_zero sense_full vdd 0 moudet_core
Venv env 0 0

* tone levels of the two runs and the 0.25 MHz fundamental
.param inject_v=1 inject_i=0 fb=250k
.param av={inject_v*1m} ai={inject_i*100n}

*----------------------------------------------------------------------
* Zero-loop injection
*----------------------------------------------------------------------
* Each loop is opened at the amplifier's inverting input. Ammeters on
* both sides of the injection node carry the current-injection run, and
* the voltage tones sit in series between them.
Vret_zero  out_zero  jz    0
Vamp_zero  kz        sense_zero 0

Vz002  jz   z1   sin(0 {av} {2*fb}    0 0 90)
Vz004  z1   z2   sin(0 {av} {4*fb}    0 0 90)
Vz006  z2   z3   sin(0 {av} {6*fb}    0 0 255)
Vz009  z3   z4   sin(0 {av} {9*fb}    0 0 240)
Vz012  z4   z5   sin(0 {av} {12*fb}   0 0 0)
Vz017  z5   z6   sin(0 {av} {17*fb}   0 0 240)
Vz024  z6   z7   sin(0 {av} {24*fb}   0 0 165)
Vz034  z7   z8   sin(0 {av} {34*fb}   0 0 0)
Vz048  z8   z9   sin(0 {av} {48*fb}   0 0 135)
Vz068  z9   z10  sin(0 {av} {68*fb}   0 0 0)
Vz096  z10  z11  sin(0 {av} {96*fb}   0 0 270)
Vz128  z11  kz   sin(0 {av} {128*fb}  0 0 90)

Iz002  0    jz   sin(0 {ai} {2*fb}    0 0 90)
Iz004  0    jz   sin(0 {ai} {4*fb}    0 0 90)
Iz006  0    jz   sin(0 {ai} {6*fb}    0 0 255)
Iz009  0    jz   sin(0 {ai} {9*fb}    0 0 240)
Iz012  0    jz   sin(0 {ai} {12*fb}   0 0 0)
Iz017  0    jz   sin(0 {ai} {17*fb}   0 0 240)
Iz024  0    jz   sin(0 {ai} {24*fb}   0 0 165)
Iz034  0    jz   sin(0 {ai} {34*fb}   0 0 0)
Iz048  0    jz   sin(0 {ai} {48*fb}   0 0 135)
Iz068  0    jz   sin(0 {ai} {68*fb}   0 0 0)
Iz096  0    jz   sin(0 {ai} {96*fb}   0 0 270)
Iz128  0    jz   sin(0 {ai} {128*fb}  0 0 90)

*----------------------------------------------------------------------
* Full-scale-loop injection
*----------------------------------------------------------------------
Vret_full  out_full  jf    0
Vamp_full  kf        sense_full 0

Vf001  jf   f1   sin(0 {av} {1*fb}    0 0 330)
Vf003  f1   f2   sin(0 {av} {3*fb}    0 0 255)
Vf005  f2   f3   sin(0 {av} {5*fb}    0 0 255)
Vf007  f3   f4   sin(0 {av} {7*fb}    0 0 300)
Vf010  f4   f5   sin(0 {av} {10*fb}   0 0 45)
Vf014  f5   f6   sin(0 {av} {14*fb}   0 0 285)
Vf020  f6   f7   sin(0 {av} {20*fb}   0 0 240)
Vf028  f7   f8   sin(0 {av} {28*fb}   0 0 45)
Vf040  f8   f9   sin(0 {av} {40*fb}   0 0 165)
Vf056  f9   f10  sin(0 {av} {56*fb}   0 0 240)
Vf080  f10  f11  sin(0 {av} {80*fb}   0 0 15)
Vf112  f11  f12  sin(0 {av} {112*fb}  0 0 285)
Vf127  f12  kf   sin(0 {av} {127*fb}  0 0 150)

If001  0    jf   sin(0 {ai} {1*fb}    0 0 330)
If003  0    jf   sin(0 {ai} {3*fb}    0 0 255)
If005  0    jf   sin(0 {ai} {5*fb}    0 0 255)
If007  0    jf   sin(0 {ai} {7*fb}    0 0 300)
If010  0    jf   sin(0 {ai} {10*fb}   0 0 45)
If014  0    jf   sin(0 {ai} {14*fb}   0 0 285)
If020  0    jf   sin(0 {ai} {20*fb}   0 0 240)
If028  0    jf   sin(0 {ai} {28*fb}   0 0 45)
If040  0    jf   sin(0 {ai} {40*fb}   0 0 165)
If056  0    jf   sin(0 {ai} {56*fb}   0 0 240)
If080  0    jf   sin(0 {ai} {80*fb}   0 0 15)
If112  0    jf   sin(0 {ai} {112*fb}  0 0 285)
If127  0    jf   sin(0 {ai} {127*fb}  0 0 150)

.save v(sense_zero) v(out_zero) v(sense_full) v(out_full)
.save i(vamp_zero) i(vret_zero) i(vamp_full) i(vret_full)

.control
* The 30 ps step limit is needed because trapezoidal steps of 0.2 ns
* stall at rf_ref (timestep too small). The record grid stays at 0.2 ns.
*
* Each record is one fundamental period. It starts at 1.5 to 2 us where
* both loops have settled by then (tt and ff), and later where the
* coupled pair's slow mode is still moving (ss): the transient pauses
* just past each candidate record, from 1.5 us in strides of 0.25 us,
* and keeps the first that closes on itself and sits on its targets.
* The last candidate starts at 5.5 us; at ss_cold the voltage record
* from 4 us still opens by about 55 uV (loops notes, section 1.2).
* ngspice logs each pause as a failed analysis ("doAnalyses: pause
* requested", or at a run's first pause "Too many iterations without
* convergence", the code of the time step it was retrying); the run
* resumes from there (loops notes, section 1.2).
* settled is set to 0 first, so that a run that stopped with no data
* fails after the last candidate instead of looping on an undefined test
* until signoff's time-out (loops notes, section 6.9).
set kmax = 16
let early   = 1.5u
let stride  = 0.25u
let record  = 4u
let stop    = early + $kmax*stride + record
let samples = floor(record/0.2n + 0.5)
let step    = floor(stride/0.2n + 0.5)

* voltage injection
set k = 0
let pause = early + record + 1n
stop when time > $&pause
tran 0.2n $&stop $&early 30p
set whole = $curplot
linearize v(sense_zero) v(out_zero) v(sense_full) v(out_full)
set grid = $curplot
set searching = 1
while $searching
  let first = $k*step
  let last  = first + samples
  let run_end = {$whole}.time[length({$whole}.time)-1]
  let finished = run_end ge (early + first*0.2n + record - 1n)
  let closure_zero = 1e6*abs(out_zero[last] - out_zero[first])
  let closure_full = 1e6*abs(out_full[last] - out_full[first])
  let offset_zero  = 1e3*abs(mean(out_zero[first, last]) - 0.85)
  let offset_full  = 1e3*abs(mean(out_full[first, last]) - 0.65)
  let settled = 0
  let settled = finished and (closure_zero lt 50) and (closure_full lt 50) and (offset_zero lt 10) and (offset_full lt 10)
  if settled or ($k ge $kmax)
    let start_us = 1e6*(early + first*0.2n)
    echo "voltage_start_us = $&start_us"
    echo "zero_closure_uv = $&closure_zero"
    echo "full_closure_uv = $&closure_full"
    if settled
      set f = $&first
      set l = $&last
      setplot new
      let t          = {$grid}.time[$f, $l]
      let sense_zero = {$grid}.v(sense_zero)[$f, $l]
      let out_zero   = {$grid}.v(out_zero)[$f, $l]
      let sense_full = {$grid}.v(sense_full)[$f, $l]
      let out_full   = {$grid}.v(out_full)[$f, $l]
      setscale t
      wrdata loops.txt sense_zero out_zero sense_full out_full
      echo "zero 2 4 6 9 12 17 24 34 48 68 96 128" > loops_tones.txt
      echo "full 1 3 5 7 10 14 20 28 40 56 80 112 127" >> loops_tones.txt
      echo "fundamental_hz 250000" >> loops_tones.txt
    else
      echo "error: voltage-injection run ended early, or a loop was not settled and locked"
    end
    set searching = 0
  else
    let next = $k + 1
    set k = $&next
    setplot $whole
    delete all
    if $k lt $kmax
      let pause = early + $k*stride + record + 1n
      stop when time > $&pause
    end
    resume
    linearize v(sense_zero) v(out_zero) v(sense_full) v(out_full)
    set grid = $curplot
  end
end
delete all

* current injection on the same tones
alterparam inject_v=0
alterparam inject_i=1
reset
set k = 0
let pause = early + record + 1n
stop when time > $&pause
tran 0.2n $&stop $&early 30p
set whole = $curplot
linearize i(vamp_zero) i(vret_zero) i(vamp_full) i(vret_full) v(out_zero) v(out_full)
set grid = $curplot
set searching = 1
while $searching
  let first = $k*step
  let last  = first + samples
  let run_end = {$whole}.time[length({$whole}.time)-1]
  let finished = run_end ge (early + first*0.2n + record - 1n)
  let closure_zero = 1e6*abs(out_zero[last] - out_zero[first])
  let closure_full = 1e6*abs(out_full[last] - out_full[first])
  let offset_zero  = 1e3*abs(mean(out_zero[first, last]) - 0.85)
  let offset_full  = 1e3*abs(mean(out_full[first, last]) - 0.65)
  let settled = 0
  let settled = finished and (closure_zero lt 50) and (closure_full lt 50) and (offset_zero lt 10) and (offset_full lt 10)
  if settled or ($k ge $kmax)
    let start_us = 1e6*(early + first*0.2n)
    echo "current_start_us = $&start_us"
    echo "zero_current_closure_uv = $&closure_zero"
    echo "full_current_closure_uv = $&closure_full"
    if settled
      set f = $&first
      set l = $&last
      setplot new
      let t        = {$grid}.time[$f, $l]
      let amp_zero = {$grid}.i(vamp_zero)[$f, $l]
      let ret_zero = {$grid}.i(vret_zero)[$f, $l]
      let amp_full = {$grid}.i(vamp_full)[$f, $l]
      let ret_full = {$grid}.i(vret_full)[$f, $l]
      setscale t
      wrdata loops_current.txt amp_zero ret_zero amp_full ret_full
    else
      echo "error: current-injection run ended early, or a loop was not settled and locked"
    end
    set searching = 0
  else
    let next = $k + 1
    set k = $&next
    setplot $whole
    delete all
    if $k lt $kmax
      let pause = early + $k*stride + record + 1n
      stop when time > $&pause
    end
    resume
    linearize i(vamp_zero) i(vret_zero) i(vamp_full) i(vret_full) v(out_zero) v(out_full)
    set grid = $curplot
  end
end
delete all
.endc
.end
