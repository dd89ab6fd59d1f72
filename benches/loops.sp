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
set t_start = 4u
set t_stop  = 8u

* voltage injection
tran 0.2n $t_stop $t_start 30p
set finished = 0
if time[length(time)-1] ge $t_stop - 1n
  set finished = 1
end
linearize v(sense_zero) v(out_zero) v(sense_full) v(out_full)

* The record must close on itself, because every tone and the 2.4 GHz
* carrier repeat exactly over the 4 us fundamental. A loop still
* settling leaves its first and last samples apart.
let last = length(time) - 1
let closure_zero = 1e6*abs(v(out_zero)[last] - v(out_zero)[0])
let closure_full = 1e6*abs(v(out_full)[last] - v(out_full)[0])
let offset_zero  = 1e3*abs(mean(v(out_zero)) - 0.85)
let offset_full  = 1e3*abs(mean(v(out_full)) - 0.65)
echo "zero_closure_uv = $&closure_zero"
echo "full_closure_uv = $&closure_full"
let settled = (closure_zero lt 50) and (closure_full lt 50) and (offset_zero lt 10) and (offset_full lt 10)
if $finished and settled
  wrdata loops.txt v(sense_zero) v(out_zero) v(sense_full) v(out_full)
  echo "zero 2 4 6 9 12 17 24 34 48 68 96 128" > loops_tones.txt
  echo "full 1 3 5 7 10 14 20 28 40 56 80 112 127" >> loops_tones.txt
  echo "fundamental_hz 250000" >> loops_tones.txt
else
  echo "error: voltage-injection run ended early, or a loop was not settled and locked"
end

* current injection on the same tones
alterparam inject_v=0
alterparam inject_i=1
reset
tran 0.2n $t_stop $t_start 30p
set finished = 0
if time[length(time)-1] ge $t_stop - 1n
  set finished = 1
end
linearize i(vamp_zero) i(vret_zero) i(vamp_full) i(vret_full) v(out_zero) v(out_full)
let last = length(time) - 1
let closure_zero = 1e6*abs(v(out_zero)[last] - v(out_zero)[0])
let closure_full = 1e6*abs(v(out_full)[last] - v(out_full)[0])
let offset_zero  = 1e3*abs(mean(v(out_zero)) - 0.85)
let offset_full  = 1e3*abs(mean(v(out_full)) - 0.65)
let settled = (closure_zero lt 50) and (closure_full lt 50) and (offset_zero lt 10) and (offset_full lt 10)
if $finished and settled
  wrdata loops_current.txt i(vamp_zero) i(vret_zero) i(vamp_full) i(vret_full)
else
  echo "error: current-injection run ended early, or a loop was not settled and locked"
end
.endc
.end
