# Measurement code notes

Failures met while writing the `moudet` measurement package and its unit tests. Each entry gives the symptom, the cause and the fix.

## 1 Readback above the zero anchor

With the provisional table (rows every 0.01 Vp), an output of 0.86 V reads back as -0.8 Vp and 0.87 V as -1.6 Vp, where a small negative amplitude was expected. The curve is square law near zero, so its first segment is almost flat (-12.5 mV/Vp), and a reading above the zero point scales with the inverse of the first row step. The code was kept, because the readback extrapolates on the end segment's slope by rule, and only the sign of such a reading carries meaning. Any output above the zero point at 0.2 Vp or more reads below zero, so `error_pct` exceeds 100% and the row fails. The tests check the sign and the extrapolated value, not the size.

## 2 Inverted loop gain passed the sign check

A synthetic two-pole loop gain with its sign inverted was accepted by a first check that allowed ±90° at the lowest tone, and would have read a phase margin about 180° above the true one. The dominant pole at 10 kHz already puts the phase near -91° at the 0.25 MHz tone, so the inverted gain sits at +89° there. The phase at the lowest tone must now lie between -180° and +30°, and a crossing that shows a phase lead is an error.

## 3 A record with a lost column gave figures

A start-up record cut to three columns gave a settling time of 0 µs for the full-scale output instead of an error. The reader also took the `wr_singlescale` layout (one time column), so three columns read as time and two outputs, with the time itself taken as the full-scale output. Only the paired layout of `wrdata` (time before every column) is now read.

## 4 Residual ripple read as overshoot

A first-order step with no overshoot read 0.58% when the record had uneven time steps of 10 to 60 ps, against 0.5 point allowed by the test. A sliding mean over 8 RF periods left about 30 µV of ripple, from the trapezoidal integral over steps that coarse, and the overshoot takes the largest excursion. The mean now spans 16 periods (6.7 ns). The same step reads 0.37% at those steps and 0.04% at steps near the 17 ps that a run with the tone takes.
