# Abuse record notes

Failures met while building the abuse records (`make abuse`, `benches/abuse/`). Each entry gives the symptom, the cause and the fix.

## 1 Overdrive stalled the solver

Symptom: the overdrive record on the core stopped with "timestep too small" 0.4 to 4.6 ns after the 1 Vp envelope began, at tt and at ss_cold, with a 100 ps envelope edge under trapezoidal steps (trouble at `vdd`), with a 5 ns edge under Gear (trouble at `rf_ref`), and in scratch runs with a 50 ns edge and with 0.7 Vp under Gear (`signoff sim benches/abuse.toml overdrive --corner tt,ss_cold`, 2026-12-24).

Cause: not separated. The main detector's gate swings about 0.7 V either way at that level, far outside the region the bias points of the other records visit.

Fix: two scratch runs passed the overdrive onset, Gear at reltol 1e-4 and trapezoidal steps of at most 5 ps. Both doubled the time points, so the record runs Gear at reltol 1e-4 and starts the overdrive after 1.6 us of settling instead of 2 us.

## 2 Ripple filter across an event edge

Symptom: the replica outputs read as still settling at the end of the enable window of the tone-lost record, although they lay within 2 mV of their targets.

Cause: the sliding mean over 16 RF periods reaches 3.3 ns past the window's end, where the tone is already lost and the outputs move fast.

Fix: each window's final value and band are taken up to 5 ns before its end.

## 3 Test-pin figure of the select record

The test select record holds each code for 1.5 us to keep the whole-macro run short. The test pin starts from the buffer's off state, so after 1.5 us it still lies 0.75 V below `out` on the first selection and about 11 mV from `vg` and `vp` on the next two. That is the settling the specification allows 10 us for, and the testpin testbench gives the settled error. The record keeps its 1.5 us windows and says so.
