# Verilog-A model of the core

The model describes the calibrated core as equations: the three detectors of det_array and the two replica loops. It takes the RF waveforms at `rf_in` and `rf_ref` behind the 50 ohm sources, ahead of the coupling capacitors, so it drops into a testbench in place of the core. `model/moudet.va` holds two modules, `moudet_det` (one detector) and `moudet_loops` (both loop integrators), and `model/moudet_model.sp` joins three detectors and the loops into the subcircuit `moudet_model`. `make model` compiles the file with OpenVAF into `build/model/moudet.osdi`, which ngspice loads with `pre_osdi`.

## 1 Equations

### 1.1 Detector

The table lists the branches of one detector. Every resistor follows the same temperature law, and the temperatures are absolute.

| Branch | Equation | Parameters |
|---|---|---|
| coupling | I(rf, gate) = Cc dV/dt | `cc` |
| gate load | I(gate, src) = Cgs dV/dt, I(gate, vss) = Cgb dV/dt | `cg`, `cgb` |
| gate bias | I(gate, vg) = V / Rb(T) | `rb` |
| NMOS | I(drain, src) = Is(T) (F(xf)² − F(xr)²) (1 + λ VDS) / (1 + θ UT (F(xf) + F(xr))) | `ispec`, `vt0`, `n`, `theta`, `lambda` |
| degeneration | I(src, vss) = V / Rs(T) + Cs dV/dt | `rs`, `cs` |
| PMOS load | I(vdd, load) = Isp(T) (F(VPp / 2UT)² − F((VPp − VSD) / 2UT)²) | `ispec_p`, `vt0_p`, `n_p` |
| load resistor | I(load, drain) = V / Rl(T) | `rl` |
| drain | I(drain, vss) = Cd dV/dt | `cd` |
| output low-pass | I(drain, out) = V / Rf(T), I(out, vss) = Cf dV/dt | `rfilt`, `cf` |

Here F(x) = ln(1 + eˣ) is the EKV interpolation, xf = (VP − VS) / 2UT and xr = (VP − VD) / 2UT, with the pinch-off voltage VP = (VG − VT0(T)) / n against vss. The PMOS has its source and bulk at vdd, and VPp = (Vdd − Vvp − VT0p(T)) / np. The temperature laws are VT0(T) = VT0 + kvt (T − Tnom), Is(T) = Ispec (T / Tnom)^bex (likewise for the PMOS with `kvt_p` and `bex_p`), and R(T) = R (1 + tc1 ΔT + tc2 ΔT²), with Tnom = 27 C.

The current is instantaneous. At 2.4 GHz the source and filter capacitors do the averaging, so no discrete-time operator is needed, and the RF ripple on the drain and source is simulated as it is.

### 1.2 Loops

The loops are ideal integrators that hold the zero replica at `vref_zero` (0.85 V) and the full-scale replica at `vref_full` (0.65 V):

vg = vg_start + k_zero ∫ (V(out_zero) − 0.85 V) dt, vp = vp_start + k_full ∫ (V(out_full) − 0.65 V) dt

with k_zero = k_full = 5·10⁶ s⁻¹. OpenVAF starts a transient's `idt` from zero whatever its initial condition, so the start values are added outside the integral. The fit sets `vg_start` to its operating gate voltage and `vp_start` to 0.37 V, and the loops settle within the 2 µs that the testbenches give them at most. The model testbench pauses both its runs before the amplitude steps, from 1.4 µs, until neither replica drifts (the sweep's test); the model usually takes the full 2 µs and the transistors 1.6 to 1.7 µs at tt and ff.

## 2 Fit

The model bench (`model`, `python3 -m moudet.model_bench`) fits one parameter set at each corner from DC and AC runs of det_array as drawn (the extracted netlist that signoff supplies), with no tone. The three detectors are identical at DC, so the fit holds what the main detector shares with its replicas.

1. DC sweeps are run at -40, 27 and 125 C (and at the corner's own temperature, were it another): vg from 0 to 1.1 V at vp = 0.37 V and the corner supply, vg from 0 to 1.6 V at vp = 0 and a 2 V supply, and vp from 0 to 0.9 V at vg = 0.6 and 0.75 V.
2. Rs and Rl are read from the source and load voltages against a third of the supply current above 2 µA. One quadratic law in temperature is fitted through both, and Rb and Rf are their drawn values scaled by the fitted Rs.
3. The NMOS is fitted by least squares on the logarithm of its current (the source voltage over Rs, above 0.3 µA and at VDS above 0.3 V) at all temperatures at once. The DC points lie on the load line of Rs, along which the slope factor and the specific current trade against each other. The fit therefore also takes gm and the source transconductance gms, read from the source-to-gate ratio of a 50 MHz AC run within 0.15 V of the operating gate voltage, where Cs holds the source.
4. The PMOS is fitted the same way on its current through Rl, against VSG and VSD, at supplies below 1.5 V.
5. At 2.4 GHz and the operating gate voltage (where the held-vp sweep crosses 0.85 V), the gate-to-input ratio k and the input admittance give Cc = Cin / (1 − k) and the gate load Cg = Cc (1 − k) / k. The source's share of the gate tone splits Cg into Cgs and Cgb. Cs is its drawn 2.4 pF scaled by the fitted Cc against its drawn 0.6 pF. Cd is read from a current driven into `out`, through Rf into the drain, and Cf from the out-to-drain pole at 10 MHz.

A fit worse than 6% rms on the NMOS, or 5% on the PMOS, fails the run, as does a missing or garbled record. The parameters are written to `model_params.txt` in the run folder, and the `.model` cards to `model_params.spice`.

The drain capacitance decides much of the agreement. With the drawn 0.1 pF in place of the measured 0.27 pF, the drain ripple at 2.4 GHz was too large, and the model missed the transistors by 8.1 mV at ff_hot (1.9 mV at tt). The measured drain capacitance brought every corner within 5 mV.

## 3 Comparison with the transistors

The bench then runs the model and one transient of the calibrated core with det_array as drawn (both loops closed, the fixture of the sweep testbench) on the same main-input steps: 0 V during the 2 µs settling, then 0.1, 0.2, 0.3 and 0.4 Vp for 200 ns each. Each output is the average of the last 50 ns of its step. The bench prints the largest difference of the main outputs as `error_mv`, and the CPU seconds of the fit, the model run and the transistor run.

The table gives the figures of `signoff sim signoff/moudet.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/sim-model` (2026-12-24, on the tree committed as 3cbf212), with the model less the transistors at each amplitude in mV. The row `model_agreement` (at most 10 mV) is met at every corner.

| Corner | 0 Vp | 0.1 Vp | 0.2 Vp | 0.3 Vp | 0.4 Vp | `error_mv` | Model (CPU s) | Transistors (CPU s) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.45 | -0.03 | +0.82 | -0.05 | -0.13 | 0.82 | 1.6 | 588 |
| ss_cold | +0.27 | +0.63 | -0.21 | -0.80 | -0.56 | 0.80 | 2.8 | 591 |
| ff_hot | -1.44 | -2.23 | -3.55 | -4.55 | -1.16 | 4.55 | 2.5 | 550 |

The model runs about 250 times faster than the core. The fit's DC and AC runs add 3 to 4 CPU seconds. The transistor run was counted on a shared machine, where it took 10 CPU-minutes against 3.4 for the sweep testbench on an idle one. The loops of the transistor core hold their replicas 0.2 to 1.6 mV off the targets, which the model's ideal integrators do not, and at ff_hot the non-quasi-static device reads up to 2.3 mV off the quasi-static one. Both are inside the differences above.

## 4 Records from the model

`make linearity` and `make temperature` take the fitted parameters of a model bench run (by default `build/sim-model/spec/model`, made by the targets when it is missing) and write `doc/linearity.md` and `doc/temperature.md` with their data. The records of commit c323a9a were made from the run of section 3.

`make temperature` carries the typical-corner fit to every temperature and supply through its laws. Against one core transient at 1.08 V and 125 C it read at most 4.23 mV off (at 0.2 Vp), so the laws hold the model within the 10 mV of the comparison there as well. The model's differences carry into the readback error at about 1 point per mV at 0.2 Vp, which is why the linearity record reads 7.55% at ff_hot from 0.2 to 0.4 Vp where the transistor sweep read 11.16%.

## 5 Planted fault

`fault_circuit_model` (`tests/faults/ota_pair_length_slip.patch`) draws the second input device of the loop amplifier 6 µm long instead of 16 µm. Both loops still settle, and hold their replicas about 112 mV below their targets (zero replica 0.7376 V, full-scale replica 0.5440 V at the end of the run, and the main output at 0 Vp matched the zero replica at 2 µs as at 2.8 µs). The bench completed and read `error_mv` = 120.2 at tt (`signoff sim signoff/moudet.toml model --corner tt` on a patched copy of the tree, 2026-12-24), so the row catches it. A first try with a 1.6 µm device also completed, with the replicas 193 mV off, and the milder slip was kept.

## 6 Limits

- OpenVAF compiles no module instances, so the three detectors and the loops are joined in a SPICE subcircuit, not in a Verilog-A top module.
- The model holds no mismatch, no noise and no offsets of the loop amplifiers, and the line drivers and bias generator are not modelled. A fault in those blocks shows as a difference to the transistors, which is what the planted fault `fault_circuit_model` relies on.
- The gate load is linear and the device is quasi-static.
- The PMOS fit covers supplies up to 1.5 V only, and the NMOS fit drops points below 0.3 µA and in deep triode.
- Each corner has its own fit. Away from the fit's own temperature, the laws rest on the DC sweeps alone, because gm and gms are read at one temperature.
