# Replica loop testbenches

Both replica loops are measured on the core with the reference tone on, the main input idle and the other loop closed. The lines are pre-charged during the hold and released at 410 ns, as at enable. The `loops` testbench injects small tones at each loop amplifier's inverting input and takes the loop gain over whole periods of a 0.25 MHz fundamental. The `steps` testbench raises each target by 5 mV in turn and records both replica outputs.

## 1 Loop gain

### 1.1 Injection

Each loop is opened between its replica output (`out_zero`, `out_full`) and the amplifier's inverting input (`sense_zero`, `sense_full`), which the core brings out as ports. A 0 V ammeter sits on each side of the injection point. The voltage tones are placed in series between the two ammeters, and the current tones are driven into the node on the replica side. The testbench makes two transients on the same tones, first with voltage injection (1 mV a tone) and then with current injection (100 nA a tone).

The tones are placed on integer bins of the fundamental (f = k × 0.25 MHz). No bin is shared, and the phases keep the peak of each sum near 6 mV. The table gives the bins.

| Loop | Bins k |
|---|---|
| zero | 2 4 6 9 12 17 24 34 48 68 96 128 |
| full-scale | 1 3 5 7 10 14 20 28 40 56 80 112 127 |

The full-scale loop takes bin 1, because at ss_cold it is the slower loop (it crossed near 0.48 MHz at tt with the earlier 9 kohm Rl and 6.9 pF of compensation, and near 0.54 MHz at ss_cold now).

### 1.2 Record

The record is one fundamental period, resampled at 0.2 ns. Every tone and the 2.4 GHz carrier repeat exactly over the period, so a settled record closes on itself. A record is written only when the run reached its end, both replica outputs close within 50 µV and both sit within 10 mV of their targets. The closure is printed as `zero_closure_uv` and `full_closure_uv` (voltage record) and `zero_current_closure_uv` and `full_current_closure_uv` (current record). The maximum time step is 30 ps, because trapezoidal steps of 0.2 ns stall at `rf_ref`.

The record starts as early as the loops allow. Each transient pauses just past the record that starts at 1.5 µs and keeps it if it passes those tests; otherwise it resumes to the next candidate, 0.25 µs later, up to the record from 5.5 µs to 9.5 µs. The start is printed as `voltage_start_us` and `current_start_us`. Where the loops settle fast (tt and ff, both loops within about 25 µV of their final level by 1.6 to 1.8 µs after enable) a run simulates 5.5 to 6 µs, and where the coupled pair's slow mode lingers (ss, still 0.2 to 1 mV off at 2 µs) it simulates up to 8.25 µs. The voltage record does not depend on its start once it closes: at ff, 1.32 V, -40 C the voltage ratios Tv from 2 µs and from 4 µs agree within 0.1 dB at every bin, and at ss, 1.32 V, -40 C both records from 2 µs read 85.73° and 76.01°, as the records from 4 µs had (README, section 1.2). At ss_cold the records start at 4.25 µs (voltage) and 4 µs (current) and read 72.07° and 90.12° (`signoff sim signoff/moudet.toml loops --corner ss_cold`, 2026-12-25). There the voltage record from 4 µs opens by 55 µV with the vp driver of the core notes' entry 18, and by 52 µV in a scratch run of the same deck with no pause, so the pauses do not cause it: the full-scale output still moves by that much over the record. The candidates therefore go on to 5.5 µs.

The current record does depend on its window, by more than the settling explains. At ff, 1.32 V, -40 C the same run's current record from 2 µs and from 4 µs gave 70.6° at 3.07 MHz and 72.0° at 2.16 MHz, against 72.1° at 2.12 MHz and 76.4° at 2.17 MHz (zero and full-scale loop, with the voltage record from 2 µs in both; scratch run of the testbench, 2026-12-24). The amplifier-side current at the low bins is a few nA, while bins that carry no tone read a median of 0.8 to 1.0 nA and up to 4.5 nA in both records, so near the crossover the current ratio Ti is read against a floor of about its own size. The floor is most likely the 2.4 GHz gate current of the amplifier (some µA) resampled on the 0.2 ns grid, about 2.4 samples a carrier period, whose error moves with the simulator's time steps. The zero loop's gain also lies within 0.6 dB of unity from 2.25 to 3 MHz there, so a small change of Ti moves the crossover far. The records from 4 µs carry the same floor, so neither window is the better one. The uncertainty is larger than a few degrees: the vg driver's power-down pair (core notes, entry 19), which leaves the loops as they were, moved the readings at that crossing from 77.0° and 78.8° to 68.7° and 66.3° with the records from 1.5 µs, and from 79.5° and 80.6° to 69.1° and 74.6° with both records from 3 µs, while the voltage ratio Tv of the two runs agreed within 0.03 dB and 0.05° at every tone and Ti differed by up to 22 dB at the lowest tones (scratch copies of the testbench, 2026-12-26). The closest row, the zero loop at ff_hot, read 63.4° against the 55° limit with both records from 2 µs (62.5° with both from 4 µs in the CI run of da65f77). The finding is open in the design review (R4-7).

ngspice logs each pause as a failed analysis: "doAnalyses: pause requested", or at the first pause of a transistor run "doAnalyses: Too many iterations without convergence", which is the code of the time step it was retrying when the condition was met. The run resumes from that point. The sweep, which pauses the same way, read the same figures as before within 0.02 mV and 0.01 point at tt, ss_cold, ff_hot, both 1.08 V, 125 C crossings and the 20 mismatch samples (`signoff sim signoff/moudet.toml sweep --corner tt` and `--corner ss_cold,ff_hot --samples 0`, 2026-12-24, against the CI run of da65f77 in the README).

The two injections do not share one transient. A scratch version of the testbench that switched from voltage to current tones at the end of the first record left the replica outputs at ss_cold moving by 0.7 mV over a record starting 1 µs after the switch (scratch `signoff sim` run at ss_cold, 2026-12-24, its folder not kept), because the switch excites the slow mode as the enable does, so the second record would need its own settle after the switch all the same.

The table lists the files of a run.

| File | Contents |
|---|---|
| `loops.txt` | v(sense_zero), v(out_zero), v(sense_full), v(out_full) |
| `loops_current.txt` | i(vamp_zero), i(vret_zero), i(vamp_full), i(vret_full) |
| `loops_tones.txt` | bins of each loop and `fundamental_hz` |

In both records the first column of a loop (X) is taken on the amplifier side and the second (Y) on the replica side, and the gain at each bin is T = −Y/X. The currents of both ammeters flow in the direction of the loop, so −Y/X of the current record is Middlebrook's current-injection ratio Ti, while the voltage record gives Tv. The loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), and the ratio of the load's impedance to the source's is |1 + Ti|/|1 + Tv|. The post script reads both records, takes T from both ratios at each bin, and prints each loop's crossover, phase margin and smallest impedance ratio (`zero_impedance_ratio`, `full_impedance_ratio`). A missing or garbled current record fails the run.

### 1.3 Impedance at the injection point

The source is the replica's Rf Cf output and the load is the amplifier's input gate. Their ratio falls from about 88 at 0.25 MHz to 2.2 at 32 MHz, because above the Rf Cf corner both sides are capacitive (Cf and the wiring against about 0.23 pF of amplifier input). The table gives the ratio at tt.

| f (MHz) | 0.25 | 0.5 | 1.0 | 2.5 | 5.0 | 10 | 32 |
|---|---|---|---|---|---|---|---|
| zero loop | | 44 | 22 | | | | 2.2 |
| full-scale loop | 86 | | | 8.7 | 4.7 | 3.0 | 2.3 |

The ratio never reaches 30 over the band, so voltage injection alone cannot be trusted there. Above about 5 MHz Tv shows a floor near −7 dB with a phase near 0°, which is the capacitive divider of the two impedances and not loop gain. Near a crossover the error is a phase lead. With the earlier 1.7 pF compensation the full-scale loop read 79.2° by voltage injection and 70.6° by both injections at tt.

## 2 Step response

The 5 mV steps are applied through the 10 kΩ reference resistors at 2.1 µs (`vref_zero`) and 3.7 µs (`vref_full`), each with a window of 1.5 µs. The record starts at 1.9 µs and keeps the simulator's own time points, with at most 30 ps between them. Each step also kicks the other replica by about 2 mV, which decays with the slow mode of the coupled pair.

A record is written only when both loops were within 10 mV of their targets before the first step and each output moved by more than 4 mV of its 5 mV step between the 100 ns before its step and the last fifth of its window. An output that has not covered that much is still settling, and its overshoot figure would mean nothing. The moves are printed as `zero_moved_mv` and `full_moved_mv`.

## 3 Results

The table gives the figures of both testbenches with 7 kohm of Rl in det_array and 12 pF at the gate of the `vp` driver (8 pF at the `vg` driver), on the schematic, with trapezoidal integration at reltol 1e-3. The loop figures come from `signoff sim` runs of the loops testbench at each corner on 2026-12-23, with T taken from both injections.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| zero loop crossover (MHz) | 0.71 | 0.55 | 0.83 |
| zero loop phase margin (°) | 95.0 | 95.5 | 89.9 |
| full-scale loop crossover (MHz) | 1.19 | 0.54 | 2.15 |
| full-scale loop phase margin (°) | 85.3 | 91.5 | 61.8 |
| record closure, zero and full-scale (µV) | 0.1, 11.5 | 2.6, 34.0 | 0.4, 24.3 |
| smallest impedance ratio, zero and full-scale | 2.2, 2.3 | 2.5, 2.6 | 2.0, 1.7 |

Every loop figure meets the specification's 55°. The full-scale loop at ff_hot is the closest, at 61.8°.

## 4 Loop dynamics across corners

This section records the design as it stood with 9 kohm of Rl; the change that followed is in the design notes of the core, entry 9.

The zero loop holds 92° at 0.85 to 0.91 MHz at tt and ff_hot, and its gain near 4 to 6 MHz stays 12 dB or more below unity, so the Rs Cs doublet leaves no second crossing. The full-scale loop's gain spreads far more across corners than any one compensation capacitor can absorb. The table gives its crossover at each capacitor that was run.

| vp driver compensation | ss_cold | tt | ff_hot |
|---|---|---|---|
| 1.7 pF | | 1.92 MHz, 70.6° | rings near 4.3 MHz, 45% step overshoot |
| 3.4 pF with 15.6 kΩ in series (zero near 3 MHz) | step covers 3.3 mV in 1.5 µs | | 11.4% step overshoot |
| 6.9 pF | step covers 2.7 mV in 1.5 µs, about 0.1 MHz | 0.48 MHz, 99.9° | 1.81 MHz, 78.2° |

At 6.9 pF the crossover moves by a factor of about 4 from tt to ff_hot and by about 4 again from tt to ss_cold. The spread follows the operating point of `vp`, which settles near 0.08 V at ss_cold, 0.30 V at tt and 0.50 V at ff_hot. At ss_cold the load PMOS is far into triode (Vov less 3 VSD of 0.28 V in the op testbench), so it holds a small share of the load and `vp` moves `out_full` weakly, and the vp driver carries only about 8 µA. At ff_hot the PMOS drops about 0.3 V near saturation, and the same change of `vp` moves the output several times more. At 6.9 pF the full-scale loop also crosses below the zero loop at tt, the reverse of the planned order, and at ss_cold it settles with a time constant of 1.5 to 2 µs, longer than any record of the two testbenches allows.

Above its crossover the full-scale loop's phase falls by 25 to 30° an octave from 1.5 MHz. The `vp` line (10 kΩ into about 1.5 pF of load gates and decoupling) and the replica output (Rf and the drain against Cf and about 0.23 pF of amplifier input) are both estimated near 10 MHz. A zero in the compensation halves the ringing at ff_hot (11.4% against 22% at 3.4 pF alone) but barely speeds ss_cold (3.3 mV covered, against 2.7 mV at 6.9 pF), and the driver's own gate capacitance (about 1 pF, estimated) with the series resistor puts a pole back near 10 MHz. The spread must therefore be cut at the load. A load that tracks the poly resistor, which the load margin at ff_hot already needs, would hold `vp` near one level at every corner, and the compensation could then be sized for ff_hot alone.

## 5 Simulation cost

The table gives the CPU time of each testbench at tt. The trapezoidal rule at reltol 1e-3 takes steps of 20 ps under the tone, the limit first set in both testbenches.

| Testbench | Simulated | CPU time |
|---|---|---|
| loops, two transients | 2 × 8 µs | about 19 min |
| steps | 5.2 µs | about 6 min |

To bring the whole check nearer its CPU budget, the step limit of every core and whole-macro testbench except `op` is now 30 ps. A record starting at 3 µs was tried as well. Two `loops` runs at tt on the schematic (`signoff sim`, 2026-12-24, run at the same time on a loaded machine) compare the settings. The old one (20 ps, record from 4 µs) took 1161 s and read 94.5° at 0.79 MHz (zero loop) and 94.1° at 0.82 MHz (full-scale loop). The one with 30 ps and the record from 3 µs took 861 s and read 94.1° at 0.80 MHz and 92.7° at 0.83 MHz, with both records closing within 11 µV. On the sweep at tt the step limit moved the anchors by 4 µV and 55 µV and saved 22% of the CPU time; 40 ps saved nothing more, because the truncation-error control then sets the step.

The earlier record did not hold with the two-stage vg driver (core notes, entry 13). At ss_cold on the drawn core the full-scale output still moved by 59.6 µV over a record from 3 µs, against the 50 µV allowed, and the run wrote no record (`signoff sim`, 2026-12-24). The record starts at 4 µs again.

Gear integration at reltol 1e-4 took steps of about 7.5 ps and cost about 300 s of CPU per simulated microsecond, four times as much.

## 6 Failures met

Each entry gives the symptom, the cause and the fix. The runs were made on 2026-12-23 with `signoff sim` and with plain ngspice copies of its decks in a scratch folder.

### 6.1 Loops testbench timed out

The first `loops` run at tt was stopped by `signoff sim` after 30 minutes, inside its second transient. Gear integration at reltol 1e-4 took steps of about 7.5 ps under the tone and cost about 300 s of CPU per simulated microsecond, with the earlier bias generator. The configuration now uses the trapezoidal rule at reltol 1e-3, and the run takes about 17 minutes.

### 6.2 Trapezoidal steps stalled at the RF input

With the trapezoidal rule and the 0.2 ns resampling step as the transient's step, both transients stopped with "timestep too small" at `rf_ref`, at 203 ns and 0.24 ns. The transient's step also sets its largest time step. The largest step was set to 20 ps, given separately, and the record is still resampled at 0.2 ns. It is now 30 ps (section 5).

### 6.3 Record checks read a vector of another plot

The checks after resampling failed with "RHS invalid", and no record was written. The end-of-run time was held in a vector of the transient's plot, which `linearize` leaves behind. The end-of-run test now sets a control variable before the resampling.

### 6.4 Record taken before the loops had settled

With the record from 2 µs, the replica outputs closed within 34 µV at tt, but the lines did not (`vg` 96 µV, `vp` 290 µV), and at ff_hot the outputs closed within 186 µV and 220 µV. The coupled pair's slow mode (time constant about 0.3 µs at tt) was still decaying, mostly on the lines, and the pre-charge is further from the final levels at ff_hot. The record then started at 3 µs (4 µs since 6.8), and the closure check is made on the outputs, which carry the measurement. ff_hot then closed within 18 µV. ss_cold was not settled by 3 µs (section 4).

### 6.5 Voltage injection read the phase margin high

At tt with 1.7 pF the full-scale loop read 79.2° by voltage injection and 70.6° by both injections, and at ff_hot with 6.9 pF it reads 92.2° against 78.2°. The impedance ratio at the injection point is only 8 to 12 near that loop's crossover (section 1.3). Each run now records a current injection on the same tones, and the post script takes T from both.

### 6.6 Full-scale crossover below its lowest tone

After the full-scale compensation went to 6.9 pF, the post script stopped at tt with "|T| is 0.894 at the lowest tone". The full-scale loop then crossed near 0.48 MHz, while its lowest tone was 0.5 MHz and bin 1 belonged to the zero loop. Bin 1 now belongs to the full-scale loop, and the zero loop starts at bin 2, where its gain is about 1.5 at tt and ff_hot.

### 6.7 Overshoot read on an output still settling

With windows of 1 µs at ss_cold, the full-scale output covered 2.3 mV of its 5 mV step and the figure read 5.6%, and at tt with 6.9 pF it covered 3.97 mV. The figure then compares a rising output with the mean of its own last fifth, which says nothing about overshoot. The windows are now 1.5 µs, and a record is written only when each output covers more than 4 mV of its step. tt and ff_hot passed. ss_cold covered 2.7 mV until the change of 6.8.

### 6.8 Full-scale loop too slow at ss_cold

At ss_cold with 6.9 pF the full-scale output settled with a time constant of 1.5 to 2 µs, neither testbench wrote its record, and both rows of that corner gave no figure. The cause is in section 4. Rl is now 7 kohm and the compensation 12 pF (design notes of the core, entry 9), and the record starts at 4 µs, since at ss_cold the coupled pair's slow mode still moved the outputs by about 0.1 mV at 3 µs. Both testbenches now write their records at every corner.

### 6.9 First step of the transient stopped

With the second vg driver of the core notes' entry 19 (not landed), which held `vg` at vdd in power-down, the loops testbench at ss_cold ran into signoff's 60-minute time-out in two runs (`signoff sim`, and the fresh-clone CI run of commit f81bcc1, which was stopped there, 2026-12-26). Its current-injection transient had stopped at the first step ("time step too small" at 2 ps), and at ff, 1.08 V, -40 C the voltage-injection transient did the same. The disabled operating point put the detectors' gates at vdd with no drain current, and with their rf-mode device model replaced by the plain one the first step passed (scratch 40 ns runs of the deck). Whether it passed otherwise depended on sizes that have nothing to do with it: two of eight sizes of the vg driver's pre-charge switch passed, as did a first step of 0.1 or 0.25 ns in place of 0.2 ns. Setting each injection tone's DC value to its value at t = 0 did not help. The third attempt of that entry, which holds `vg` at vss in power-down, passed the first 40 ns of both runs at tt, ss_cold, ff_hot and six crossings. Neither driver was landed. The landed vg driver of that entry's fourth attempt also holds `vg` near vss in power-down.

The time-out itself came from the candidate loop: with no data, `settled` was never defined, the test on it failed on every pass, and the loop went on resuming an empty run. `settled` is now set to 0 before it is computed, so such a run fails after the last candidate, in seconds.

### 6.10 Cold-high record with no figure

The fresh-clone CI run of commit 43d80fa (2026-12-26), whose vg driver had a pre-charge switch with a long PMOS, failed: at ff, 1.32 V, -40 C the full-scale loop gain of the combined records read 117.9° at the lowest tone, so the post script gave no figure for either cold-high loop row. The third vg driver of the core notes' entry 19 had failed the same way (126.8°). Cause: the current record's floor (section 1.2), not the loops. The same crossing with only the vg driver's power-down pair added, against the driver of before, kept the voltage ratio Tv within 0.03 dB and 0.05° at every tone while Ti moved by up to 22 dB at the lowest tones. Fix: none in the testbench yet (design review R4-7); commit 8fea878 put back the switch of commit 1e4af08, whose CI run gave the crossing 71.7° and 72.5°.
