#======================================================================
# model_bench.py    model fit and comparison against the core
#======================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from moudet.model_fit import DcPoints, fit_model
from moudet.records import MeasureError, read_lines, read_points, read_table, read_values, read_wrdata

ROOT       = Path(__file__).resolve().parent.parent
OSDI       = ROOT / "build" / "model" / "moudet.osdi"
AMPLITUDES = (0.0, 0.1, 0.2, 0.3, 0.4)
FIT_TEMPS  = (-40.0, 27.0, 125.0)
VP_HOLD    = 0.37
HIGH_VDD   = 2.0
AC_VG      = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9)
FILTER_HZ  = 10e6
LOW_HZ     = 50e6
DC_SIGNALS = ("v(vdd)", "v(vg)", "v(vp)", "v(xdut.xmain_src)", "v(xdut.xmain_drain)",
              "v(xdut.xmain_load)", "i(vsupply)")

# parameter order of the detector card
DET_PARAMS = ("cc", "cg", "cgb", "rb", "ispec", "vt0", "n", "theta", "lambda", "rs", "cs",
              "ispec_p", "vt0_p", "n_p", "rl", "cd", "rfilt", "cf",
              "kvt", "kvt_p", "bex", "bex_p", "tc1", "tc2")


#----------------------------------------------------------------------
# ngspice
#----------------------------------------------------------------------

def kit_osdi(header):
    """The kit's compiled models, next to the model libraries the header names."""
    for line in read_lines(header):
        match = re.match(r"\.lib\s+(\S+)/models/cornerMOSlv\.lib", line, re.IGNORECASE)
        if match:
            folder = Path(match.group(1)) / "osdi"
            names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
            missing = [name for name in names if not (folder / name).exists()]
            if missing:
                raise MeasureError(f"{folder}: no {', '.join(missing)}")
            return [folder / name for name in names]
    raise MeasureError(f"{header}: no MOS library line")


def write_spiceinit(folder, header):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit_osdi(header)]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def without_pauses(text):
    """The log less the lines that report a pause of the transient at a 'stop when' condition.

    ngspice reports each pause as a failed analysis ("doAnalyses: pause requested", or at the
    first pause of a transistor run the code of the time step it was retrying, "Too many
    iterations without convergence"), and the run then resumes from that point."""
    kept = []
    for line in text.splitlines():
        previous = [k for k in kept[-3:] if k.strip()]
        if line.startswith("doAnalyses:") and previous and "condition met: stop" in previous[-1]:
            continue
        kept.append(line)
    return "\n".join(kept)


def run_ngspice(folder, deck, expected):
    """Run one deck in folder; returns its CPU seconds, or fails on an error or a missing record."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = without_pauses(log.read_text(errors="replace"))
    if process.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {process.returncode}")
    for bad in ("Error", "error:", "timestep too small", "doAnalyses", "singular matrix", "no such vector", "failed"):
        if bad in text:
            raise MeasureError(f"{log}: '{bad}'")
    for name in expected:
        if not (folder / name).exists():
            raise MeasureError(f"{folder / name}: not written")
    return seconds


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


#----------------------------------------------------------------------
# Fit decks
#----------------------------------------------------------------------

def temp_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


def fit_deck(header, netlist, vdd, temps, ac_temp):
    lines = [deck_head("model: det_array DC and AC points for the model fit", header, netlist)]
    lines += [
        f"Vsupply vdd     0 {vdd}",
        f"Vvg     vg      0 0.6",
        f"Vvp     vp      0 {VP_HOLD}",
        "Vrf     rf_src  0 dc 0 ac 1",
        "Rmain   rf_src  rf_main 50",
        "Rfull   rf_full 0 50",
        "Iout    0       out dc 0 ac 0",
        "Xdut rf_main rf_full vg vp out out_zero out_full vdd 0 det_array",
        ".control",
        "set wr_singlescale=0",
    ]
    signals = " ".join(DC_SIGNALS)
    for temp in temps:
        label = temp_label(temp)
        lines += [
            f"option temp={temp:g}",
            f"alter vsupply dc={vdd}", f"alter vvp dc={VP_HOLD}",
            "dc vvg 0 1.1 0.02", f"wrdata dc_vg_{label}.txt {signals}",
            f"alter vsupply dc={HIGH_VDD}", "alter vvp dc=0",
            "dc vvg 0 1.6 0.02", f"wrdata dc_hi_{label}.txt {signals}",
            f"alter vsupply dc={vdd}", "alter vvg dc=0.6",
            "dc vvp 0 0.9 0.02", f"wrdata dc_vp_{label}.txt {signals}",
            "alter vvg dc=0.75",
            "dc vvp 0 0.9 0.02", f"wrdata dc_vq_{label}.txt {signals}",
        ]

    # AC ratios along vg at the run's temperature
    lines += [f"option temp={ac_temp:g}", f"alter vsupply dc={vdd}", f"alter vvp dc={VP_HOLD}",
              "echo \"# vg gate_re gate_im adm_re adm_im src_re src_im\" > ac_points.txt",
              "echo \"# vg filt_re filt_im\" > ac_filter.txt",
              "echo \"# vg src_re src_im\" > ac_low.txt"]
    for vg in AC_VG:
        lines += [
            f"alter vvg dc={vg}",
            "ac lin 1 2.4e9 2.4e9",
            "let g_re = real(v(xdut.xmain_gate) / v(rf_main))",
            "let g_im = imag(v(xdut.xmain_gate) / v(rf_main))",
            "let a_re = real((1 - v(rf_main)) / (50 * v(rf_main)))",
            "let a_im = imag((1 - v(rf_main)) / (50 * v(rf_main)))",
            "let s_re = real(v(xdut.xmain_src) / v(xdut.xmain_gate))",
            "let s_im = imag(v(xdut.xmain_src) / v(xdut.xmain_gate))",
            f"echo \"{vg} $&g_re $&g_im $&a_re $&a_im $&s_re $&s_im\" >> ac_points.txt",
            f"ac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}",
            "let f_re = real(v(out) / v(xdut.xmain_drain))",
            "let f_im = imag(v(out) / v(xdut.xmain_drain))",
            f"echo \"{vg} $&f_re $&f_im\" >> ac_filter.txt",
            f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
            "let l_re = real(v(xdut.xmain_src) / v(xdut.xmain_gate))",
            "let l_im = imag(v(xdut.xmain_src) / v(xdut.xmain_gate))",
            f"echo \"{vg} $&l_re $&l_im\" >> ac_low.txt",
        ]

    # drain node driven from out through Rf, with the tone off
    lines += ["alter @vrf[acmag]=0", "alter @iout[acmag]=1", "echo \"# vg rf_re rf_im\" > ac_drain.txt"]
    for vg in AC_VG:
        lines += [
            f"alter vvg dc={vg}",
            "ac lin 1 2.4e9 2.4e9",
            "let d_re = real((v(out) - v(xdut.xmain_drain)) / v(xdut.xmain_drain))",
            "let d_im = imag((v(out) - v(xdut.xmain_drain)) / v(xdut.xmain_drain))",
            f"echo \"{vg} $&d_re $&d_im\" >> ac_drain.txt",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_records(temps):
    return [f"dc_{run}_{temp_label(t)}.txt" for t in temps for run in ("vg", "hi", "vp", "vq")] + ["ac_points.txt", "ac_filter.txt", "ac_low.txt", "ac_drain.txt"]


def read_dc(folder, temps):
    columns = {name: [] for name in DcPoints.__dataclass_fields__}
    for temp in temps:
        for run in ("vg", "hi", "vp", "vq"):
            _, values = read_wrdata(folder / f"dc_{run}_{temp_label(temp)}.txt", len(DC_SIGNALS))
            vdd, vg, vp, vs, vd, vl, isup = values
            if len(vdd) < 20:
                raise MeasureError(f"dc_{run}_{temp_label(temp)}.txt: {len(vdd)} points, at least 20 expected")
            columns["temp"].append(np.full(len(vdd), temp))
            for name, value in zip(("vdd", "vg", "vp", "vs", "vd", "vl"), (vdd, vg, vp, vs, vd, vl)):
                columns[name].append(value)
            # the supply feeds three equal detectors with no tone
            columns["id"].append(-isup / 3)
    return DcPoints(**{name: np.concatenate(parts) for name, parts in columns.items()})


def operating_vg(dc, vdd, temp, target=0.85):
    """Gate line at which the held-vp sweep puts the drain at the zero anchor."""
    sel = (dc.temp == temp) & (np.abs(dc.vdd - vdd) < 1e-6) & (np.abs(dc.vp - VP_HOLD) < 1e-6)
    vg, vd = dc.vg[sel], dc.vd[sel]
    if len(vg) < 5 or not (vd.min() < target < vd.max()):
        raise MeasureError(f"DC points: the drain does not cross {target} V at {temp:g} C")
    order = np.argsort(vd)
    return float(np.interp(target, vd[order], vg[order])), sel


def read_ac(folder, dc, vdd, temp):
    """AC ratios along the gate line, with each point's DC source and drain."""
    table = np.column_stack([read_table(folder / "ac_points.txt", 7), read_table(folder / "ac_filter.txt", 3),
                             read_table(folder / "ac_low.txt", 3), read_table(folder / "ac_drain.txt", 3)])
    if any(np.any(table[:, 0] != table[:, column]) for column in (7, 10, 13)):
        raise MeasureError("ac_points.txt, ac_filter.txt, ac_low.txt, ac_drain.txt: gate lines differ")
    vg_op, sel = operating_vg(dc, vdd, temp)
    if not table[0, 0] <= vg_op <= table[-1, 0]:
        raise MeasureError(f"ac_points.txt: operating gate line {vg_op:.3f} V outside the AC points")
    order = np.argsort(dc.vg[sel])
    along = lambda values: np.interp(table[:, 0], dc.vg[sel][order], values[sel][order])
    return {
        "vg_op": vg_op,
        "vg": table[:, 0],
        "vs": along(dc.vs),
        "vd": along(dc.vd),
        "gate_gain": table[:, 1] + 1j * table[:, 2],
        "rf_admittance": table[:, 3] + 1j * table[:, 4],
        "source_gain": table[:, 5] + 1j * table[:, 6],
        "filter_gain": table[:, 8] + 1j * table[:, 9],
        "filter_hz": FILTER_HZ,
        "low_gain": table[:, 11] + 1j * table[:, 12],
        "low_hz": LOW_HZ,
        "drain_ratio": table[:, 14] + 1j * table[:, 15],
    }


#----------------------------------------------------------------------
# Parameter files
#----------------------------------------------------------------------

def write_params(path, params, extra):
    lines = ["# detector model parameters, written by moudet.model_bench"]
    lines += [f"{name} {params[name]:.9g}" for name in DET_PARAMS]
    lines += [f"{name} {value:.9g}" for name, value in extra.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = read_values(path, DET_PARAMS + ("vg_start", "vp_start"))
    return values


def model_cards(params):
    det = " ".join(f"{name}={params[name]:.9g}" for name in DET_PARAMS)
    loops = f"vg_start={params['vg_start']:.6g} vp_start={params['vp_start']:.6g}"
    return f".model detector moudet_det {det}\n.model loops moudet_loops {loops}\n"


#----------------------------------------------------------------------
# Sweeps
#----------------------------------------------------------------------

FIRST_SETTLE = 1.4e-6     # the loops' settle tried first
LAST_SETTLE  = 2.0e-6     # the longest settle, which every run took before
SETTLE_STEP  = 0.1e-6
ZERO_DRIFT_UV = 15        # largest move of a replica between neighbouring windows
FULL_DRIFT_UV = 40        # of three 50 ns windows ending the settle (sweep testbench)


def step_source(amplitudes, settle=FIRST_SETTLE, step=0.2e-6):
    """The main input's envelope: idle, then each amplitude for one step.

    The schedule starts at settle plus v(delay) in microseconds, which the
    control block moves on while the loops still settle."""
    points = ["0, 0", f"{settle:g}, 0"]
    for k, amp in enumerate(amplitudes[1:]):
        start = settle + k * step
        points += [f"{start + 1e-9:g}, {amp:g}", f"{start + step:g}, {amp:g}"]
    return ("Vdelay delay 0 dc 0\n"
            "Benv env 0 v = pwl(time - 1u*v(delay), " + ", ".join(points) + ")")


def sweep_control(amplitudes, prefix, step=0.2e-6, first=FIRST_SETTLE, last=LAST_SETTLE):
    """Pause before the schedule, move it on by 0.1 us while a replica still drifts
    (at most to the last settle), then average the last 50 ns of every step."""
    span = (len(amplitudes) - 1) * step
    lines = [".control",
             f"let first_settle = {first:g}",
             f"let last_settle = {last:g}",
             "let settle = first_settle",
             "let check = settle - 0.1n",
             "stop when time > $&check",
             f"let tstop = last_settle + {span:g}",
             "tran 30p $&tstop",
             "let moving = 1",
             "dowhile moving",
             "  let h0 = settle - 150n",
             "  let h1 = settle - 100n",
             "  let h2 = settle - 50n",
             "  meas tran zero_h0 avg v(out_zero) from=$&h0 to=$&h1",
             "  meas tran zero_h1 avg v(out_zero) from=$&h1 to=$&h2",
             "  meas tran zero_h2 avg v(out_zero) from=$&h2 to=$&check",
             "  meas tran full_h0 avg v(out_full) from=$&h0 to=$&h1",
             "  meas tran full_h1 avg v(out_full) from=$&h1 to=$&h2",
             "  meas tran full_h2 avg v(out_full) from=$&h2 to=$&check",
             "  let zero_drift_uv = 1e6*max(abs(zero_h2 - zero_h1), abs(zero_h1 - zero_h0))",
             "  let full_drift_uv = 1e6*max(abs(full_h2 - full_h1), abs(full_h1 - full_h0))",
             f"  let moving = ((zero_drift_uv ge {ZERO_DRIFT_UV}) or (full_drift_uv ge {FULL_DRIFT_UV})) and (settle lt last_settle - 1n)",
             "  delete all",
             "  if moving",
             f"    let settle = settle + {SETTLE_STEP:g}",
             "    let check = settle - 0.1n",
             "    let shift_us = 1e6*(settle - first_settle)",
             "    alter vdelay dc = $&shift_us",
             "    stop when time > $&check",
             "  else",
             f"    let finish = settle + {span:g}",
             "    if finish lt tstop - 1n",
             "      stop when time > $&finish",
             "    end",
             "  end",
             "  resume",
             "end",
             f"let finish = settle + {span:g}",
             "let settle_us = 1e6*settle",
             f"echo \"settle_us $&settle_us\" > {prefix}_settle.txt"]
    for k, amp in enumerate(amplitudes):
        offset = k * step - 50e-9
        lines.append(f"let w0 = settle {'-' if offset < 0 else '+'} {abs(offset):g}")
        lines.append(f"let w1 = settle + {k * step:g}")
        lines.append(f"meas tran out_{k} avg v(out) from=$&w0 to=$&w1")
    lines.append("let w0 = finish - 50n")
    for name in ("out_zero", "out_full", "vg", "vp"):
        lines.append(f"meas tran {name}_end avg v({name}) from=$&w0 to=$&finish")
    lines.append(f"echo \"# amp_vp out_v\" > {prefix}_points.txt")
    for k, amp in enumerate(amplitudes):
        lines.append(f"echo \"{amp:.3f} $&out_{k}\" >> {prefix}_points.txt")
    lines.append(f"echo \"zero_v $&out_zero_end\" > {prefix}_loops.txt")
    for name in ("full", "vg", "vp"):
        key = "out_full" if name == "full" else name
        lines.append(f"echo \"{name}_v $&{key}_end\" >> {prefix}_loops.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transistor_deck(header, netlist, amplitudes):
    return "\n".join([
        deck_head("model: calibrated core, det_array as drawn", header, netlist),
        f".include {ROOT / 'benches' / 'core_fixture.sp'}",
        "Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias",
        "+ out_zero out_full out_zero out_full vdd 0 moudet_core",
        step_source(amplitudes),
        ".save v(out) v(out_zero) v(out_full) v(vg) v(vp)",
        sweep_control(amplitudes, "transistor"),
    ])


def model_deck(vdd, temp, params_file, amplitudes, osdi=OSDI):
    """The core model at one supply and temperature; it needs no device library."""
    return "\n".join([
        "model: Verilog-A model of the calibrated core",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        ".option method=trap reltol=1e-3",
        f".include {params_file}",
        f".include {ROOT / 'model' / 'moudet_model.sp'}",
        f".include {ROOT / 'benches' / 'model_fixture.sp'}",
        step_source(amplitudes),
        ".save v(out) v(out_zero) v(out_full) v(vg) v(vp)",
        sweep_control(amplitudes, "model").replace(".control", f".control\npre_osdi {osdi}", 1),
    ])


#----------------------------------------------------------------------
# Comparison
#----------------------------------------------------------------------

def compare(model_path, transistor_path, amplitudes=AMPLITUDES):
    """Largest |model - transistor| output over the amplitudes, in mV."""
    amp_m, out_m = read_points(model_path)
    amp_t, out_t = read_points(transistor_path)
    for path, amp in ((model_path, amp_m), (transistor_path, amp_t)):
        if len(amp) != len(amplitudes) or np.any(np.abs(amp - np.array(amplitudes)) > 1e-6):
            raise MeasureError(f"{path}: amplitudes {list(amp)}, expected {list(amplitudes)}")
    for path, out in ((model_path, out_m), (transistor_path, out_t)):
        if np.any(out < 0.05) or np.any(out > 1.5):
            raise MeasureError(f"{path}: an output outside 0.05 to 1.5 V")
    diff = 1e3 * (out_m - out_t)
    worst = int(np.argmax(np.abs(diff)))
    return float(abs(diff[worst])), float(amp_m[worst]), diff


#----------------------------------------------------------------------
# Bench
#----------------------------------------------------------------------

def fit_run(folder, header, netlist, vdd, temp):
    temps = sorted(set(FIT_TEMPS) | {temp})
    (folder / "fit.sp").write_text(fit_deck(header, netlist, vdd, temps, temp))
    seconds = run_ngspice(folder, "fit.sp", fit_records(temps))
    dc = read_dc(folder, temps)
    ac = read_ac(folder, dc, vdd, temp)
    params, quality = fit_model(dc, ac, temp)
    extra = {"vg_start": ac["vg_op"], "vp_start": VP_HOLD}
    write_params(folder / "model_params.txt", params, extra)
    return {**params, **extra}, quality, seconds


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("moudet.model_bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        if not OSDI.exists():
            raise MeasureError(f"{OSDI}: not built (make model)")
        write_spiceinit(folder, header)

        params, quality, fit_s = fit_run(folder, header, netlist, vdd, temp)
        (folder / "model_params.spice").write_text("* detector model cards, written by moudet.model_bench\n" + model_cards(params))

        (folder / "model.sp").write_text(model_deck(vdd, temp, folder / "model_params.spice", AMPLITUDES))
        model_s = run_ngspice(folder, "model.sp", ["model_points.txt", "model_loops.txt", "model_settle.txt"])

        (folder / "transistor.sp").write_text(transistor_deck(header, netlist, AMPLITUDES))
        transistor_s = run_ngspice(folder, "transistor.sp", ["transistor_points.txt", "transistor_loops.txt", "transistor_settle.txt"])

        error, at, diff = compare(folder / "model_points.txt", folder / "transistor_points.txt")
        loops_m = read_values(folder / "model_loops.txt", ("zero_v", "full_v", "vg_v", "vp_v"))
        loops_t = read_values(folder / "transistor_loops.txt", ("zero_v", "full_v", "vg_v", "vp_v"))
        settle_m = read_values(folder / "model_settle.txt", ("settle_us",))["settle_us"]
        settle_t = read_values(folder / "transistor_settle.txt", ("settle_us",))["settle_us"]
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"moudet.model_bench: {error}", file=sys.stderr)
        return 1

    for amp, value in zip(AMPLITUDES, diff):
        print(f"# {amp:.1f} Vp: model less transistors {value:+.2f} mV")
    for name in ("vg_v", "vp_v", "zero_v", "full_v"):
        print(f"# {name}: model {loops_m[name]:.4f}, transistors {loops_t[name]:.4f}")
    print(f"# settle before the steps: model {settle_m:.1f} us, transistors {settle_t:.1f} us")
    print(f"# NMOS fit {100 * quality['nmos_rms']:.2f}% rms, PMOS fit {100 * quality['pmos_rms']:.2f}% rms")
    print(f"error_mv = {error:.3f}")
    print(f"error_at_vp = {at:.2f}")
    print(f"fit_cpu_s = {fit_s:.1f}")
    print(f"model_cpu_s = {model_s:.2f}")
    print(f"transistor_cpu_s = {transistor_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
