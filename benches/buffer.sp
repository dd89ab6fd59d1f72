* buffer: test buffer loop gain as a follower into 50 pF
*======================================================================
* buffer.sp    follower loop gain and phase margin
*======================================================================

*----------------------------------------------------------------------
* Supply, bias and enable
*----------------------------------------------------------------------
Vsupply   vdd_src   0         {vdd}
Rsupply   vdd_src   vdd       1
Ibias     vdd       nbias     5u
XMbias    nbias     nbias     0      0    sg13_lv_nmos w=4u l=1u
Ven       en_src    0         {vdd}
Ren       en_src    en        100

*----------------------------------------------------------------------
* Follower with the loop broken for AC
*----------------------------------------------------------------------
* Lbreak closes the loop at DC and opens it above 1 Hz. Cbreak then
* drives inn from the test source alone.
Vin       in_src    0         0.6
Rin       in_src    in        10k
Xbuffer   in inn test_pin nbias en vdd 0  test_buffer
Cpin      test_pin  0         50p
Xwire_pin test_pin  0         cparasitic c=50f
Lbreak    test_pin  inn       1e6
Cbreak    inn       probe     1
Vprobe    probe     0         dc 0 ac 1

*----------------------------------------------------------------------
* Loop gain at 0.6 V and over the test pin range
*----------------------------------------------------------------------
.control
op
let top = v(vdd_src) - 0.15
set top = "$&top"

* vectors live in one analysis, so the results are kept as variables
alter vin dc = 0.6
ac dec 40 10 1g
let loop = -v(test_pin) / v(inn)
let gain = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac crossover when gain=1 fall=1
meas ac phase_at find phase at=crossover
let margin = 180 + phase_at
let mhz = crossover / 1e6
set ugf = "$&mhz"
set worst = "$&margin"

foreach level 0.05 0.2 0.35 0.5 0.7 0.8 0.9 $top
  alter vin dc = $level
  ac dec 40 10 1g
  let loop = -v(test_pin) / v(inn)
  let gain = abs(loop)
  let phase = cph(loop) * 180 / pi
  meas ac crossover when gain=1 fall=1
  meas ac phase_at find phase at=crossover
  let margin = 180 + phase_at
  if margin < $worst
    set worst = "$&margin"
  end
end

let ugf_mhz = $ugf
let pm_deg = $worst
print ugf_mhz
print pm_deg
.endc
