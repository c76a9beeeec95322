"""The model bench: chunktank's Verilog-A model against the extracted transistors.

    python3 model/bench.py          (a command bench of signoff/chunktank.toml: run it with
                                     signoff, e.g. signoff sim signoff/chunktank.toml model)

At one corner and band (signoff's SIGNOFF_* variables) it
  1. runs the transistors (signoff's header and netlist: the extracted core and the bias
     block) at the five fit points and the three check points of Vtune, each as the func
     bench (benches/func.sp and its post script) at that Vtune: running operating point,
     varactor bias preset, frequency from a live, settled 150-200 ns window;
  2. writes the model's parameters from the five fit points (model.params, and the .model
     card chunktank.mod that a deck includes);
  3. runs the compiled model (build/model/chunktank.osdi, `make model`) at the three check
     points and on a curve of 21 points, frequency from its output's zero crossings;
  4. prints err_pct, the largest |f_model / f_transistors - 1| of the three, in %.
Nothing is shared between runs or cached: every run of this bench simulates all eight
points. A point without a live, settled frequency, a failed ngspice run, a missing
compiled model or parameter file: an error and exit status 1.
Files in $SIGNOFF_DIR: transistors.csv, model.params, chunktank.mod, model_check.csv,
model_curve.csv, and each run's deck and log (t_VTUNE/, model.cir).
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import osc  # noqa: E402
import params as P  # noqa: E402
from spiceio import kit, runlog  # noqa: E402

FIT = [0.1, 0.35, 0.6, 0.85, 1.1]
CHECK = [0.225, 0.475, 0.975]
CURVE = [round(0.1 + 0.05 * k, 2) for k in range(21)]
OSDI = os.path.join(ROOT, "build", "model", "chunktank.osdi")
JOBS = 3                       # ngspice runs at once, one thread each


class Fail(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise Fail(f"${name} is not set: run this bench through signoff "
                   f"(signoff sim signoff/chunktank.toml model)")
    return v


def ngspice(folder, deck_name, text):
    """Write and run one deck in folder; fail on an exit status or an error line."""
    deck = os.path.join(folder, deck_name)
    log = deck.rsplit(".", 1)[0] + ".log"
    open(deck, "w").write(text)
    with open(log, "w") as lf:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=lf,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log, errors="replace").read()
    bad = runlog.errors(text)
    if code != 0 or bad:
        raise Fail(f"{deck}: ngspice exited {code}" + (f": {bad[0]}" if bad else "")
                   + f" (log {log})")
    return log


# --------------------------------------------------------------------------- transistors

def transistor_deck(vtune, header, netlist):
    """benches/func.sp at this Vtune, with signoff's header and netlist and the project's
    files by absolute path; also saves and measures the IREF pin and the outputs' common
    mode, for the model's parameters."""
    src = open(os.path.join(ROOT, "benches", "func.sp")).read().splitlines()
    out = [f"model bench: transistors at Vtune {vtune:g} V (benches/func.sp)",
           f".include {header}", f".include {netlist}"]
    seen_param = seen_save = False
    for line in src[1:]:
        m = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.I)
        if m:
            target = m.group(2).strip('"')
            line = m.group(1) + os.path.normpath(os.path.join(ROOT, "benches", target))
        if re.match(r"^\.param\b.*\bvtune=", line):
            line, n = re.subn(r"\bvtune=\S+", f"vtune={vtune:g}", line)
            seen_param = n == 1
        if re.match(r"^save\b", line):
            line += " v(iref)"
            seen_save = True
        if line.strip().lower() == ".endc":
            out += ["let out_cm = (v(outp) + v(outn)) / 2",
                    "meas tran out_cm_v avg out_cm from=150n to=200n",
                    "meas tran viref_v avg v(iref) from=150n to=200n",
                    'echo "out_cm_v = $&out_cm_v"', 'echo "viref_v = $&viref_v"']
        out.append(line)
    if not (seen_param and seen_save):
        raise Fail("benches/func.sp: no '.param vtune=' or no 'save' line to adapt")
    return "\n".join(out) + "\n"


def transistor_point(vtune, header, netlist, work):
    folder = os.path.join(work, f"t_{vtune:g}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(work, ".spiceinit"), folder)
    log = ngspice(folder, "run.sp", transistor_deck(vtune, header, netlist))
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "func"],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                          capture_output=True, text=True)
    open(os.path.join(folder, "post.log"), "w").write(post.stdout + post.stderr)
    if post.returncode != 0:
        raise Fail(f"{folder}/post.log: the func post script exited {post.returncode}")
    got = osc.printed(open(log, errors="replace").read())
    got.update(osc.printed(post.stdout))
    for key in ("freq_ghz", "swing_mv", "power_mw", "out_cm_v", "viref_v"):
        if key not in got or not np.isfinite(got[key]):
            raise Fail(f"{folder}: no {key} (a dead or unsettled point has no frequency; "
                       f"see post.log)")
    return got


# --------------------------------------------------------------------------- model

def model_deck(card, band, vdd, vtunes, osdi=OSDI, tstop_ns=60):
    """The compiled model in the bench's circuit (VTUNE through 1 kohm and 10 pF, BAND and EN
    as levels, outputs into 10 kohm a side), one run of tstop_ns a Vtune point, its
    differential output written to model_vtK."""
    lines = ["model bench: chunktank's Verilog-A model, one run a Vtune point",
             f".include {card}",
             f"vsup vdd 0 {vdd:g}",
             "iiref vdd iref 100u",
             f"ven en 0 {vdd:g}",
             f"vband band 0 {band * vdd:g}",
             f"vvt vt_s 0 {vtunes[0]:g}",
             "rvt vt_s vtune 1k",
             "cvt vtune 0 10p",
             "nvco vdd 0 iref en band vtune outp outn chunktank_fit",
             "rlp outp 0 10k",
             "rln outn 0 10k",
             ".control",
             f"pre_osdi {osdi}",
             "set num_threads=1"]
    for k, vt in enumerate(vtunes):
        lines += [f"alter vvt dc={vt:g}", f"tran 10p {tstop_ns:g}n 0 10p",
                  "let vd = v(outp) - v(outn)", f"wrdata model_vt{k} vd", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_frequencies(work, card, band, vdd, vtunes, osdi=OSDI):
    """The model's frequency at each Vtune: rising zero crossings of its differential
    output after VTUNE's 10 ns RC, up to 60 ns."""
    if not os.path.isfile(osdi):
        raise Fail(f"{osdi}: missing (make model compiles model/chunktank.va)")
    ngspice(work, "model.cir", model_deck(card, band, vdd, vtunes, osdi))
    out = []
    for k, _ in enumerate(vtunes):
        t, v = osc.read_wrdata(os.path.join(work, f"model_vt{k}"))
        sel = t >= 10e-9                       # after VTUNE's 10 ns RC
        out.append(osc.frequency(t[sel], v[sel]))
    return out


# --------------------------------------------------------------------------- main

def main():
    work = os.path.abspath(env("SIGNOFF_DIR"))
    header = os.path.abspath(env("SIGNOFF_HEADER"))
    netlist = os.path.abspath(env("SIGNOFF_NETLIST"))
    band = int(float(env("SIGNOFF_BAND")))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise Fail(f"{f}: missing")
    try:
        os.environ.update(kit.spiceinit(work))
    except kit.KitError as e:
        raise Fail(str(e))

    points = FIT + CHECK
    with cf.ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {vt: pool.submit(transistor_point, vt, header, netlist, work) for vt in points}
        got = {vt: r.result() for vt, r in runs.items()}
    with open(os.path.join(work, "transistors.csv"), "w") as f:
        f.write("vtune_v,role,freq_ghz,swing_mv,power_mw,out_cm_v,viref_v\n")
        for vt in sorted(points):
            g = got[vt]
            f.write(f"{vt:g},{'fit' if vt in FIT else 'check'},{g['freq_ghz']:.6f},"
                    f"{g['swing_mv']:.2f},{g['power_mw']:.4f},{g['out_cm_v']:.4f},"
                    f"{g['viref_v']:.4f}\n")
        print(f"transistors at {corner}, band {band}:")
        for vt in sorted(points):
            print(f"  vtune {vt:g} V ({'fit' if vt in FIT else 'check'}): "
                  f"{got[vt]['freq_ghz']:.5f} GHz, {got[vt]['swing_mv']:.1f} mV")

    mid = got[0.6]
    p = {"band": band, "a": mid["swing_mv"] / 1e3, "vcm": mid["out_cm_v"],
         "idd_run": mid["power_mw"] / 1e3 / vdd, "riref": mid["viref_v"] / 100e-6}
    for k, vt in enumerate(FIT, 1):
        p[f"v{k}"] = vt
        p[f"f{k}"] = got[vt]["freq_ghz"] * 1e9
    params = os.path.join(work, "model.params")
    P.write(params, p, f"model/bench.py, corner {corner}, band {band}, extracted core "
                       f"(signoff's netlist)")
    card = os.path.join(work, "chunktank.mod")
    open(card, "w").write(P.card(P.read(params)))

    fm = model_frequencies(work, card, band, vdd, CHECK + CURVE)
    errs = []
    with open(os.path.join(work, "model_check.csv"), "w") as f:
        f.write("vtune_v,f_transistors_ghz,f_model_ghz,err_pct\n")
        for vt, fmod in zip(CHECK, fm[:len(CHECK)]):
            ft = got[vt]["freq_ghz"] * 1e9
            e = (fmod / ft - 1) * 100
            errs.append(abs(e))
            f.write(f"{vt:g},{ft / 1e9:.6f},{fmod / 1e9:.6f},{e:.4f}\n")
            print(f"  check {vt:g} V: transistors {ft / 1e9:.5f} GHz, model {fmod / 1e9:.5f} GHz, "
                  f"{e:+.3f}%")
    with open(os.path.join(work, "model_curve.csv"), "w") as f:
        f.write("vtune_v,f_model_ghz\n")
        for vt, fmod in zip(CURVE, fm[len(CHECK):]):
            f.write(f"{vt:g},{fmod / 1e9:.6f}\n")
    osc.emit("err_pct", max(errs))


if __name__ == "__main__":
    try:
        main()
    except (Fail, P.ParamError, osc.BenchError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
