"""Run ngspice with the IHP SG13G2 kit and read its binary raw files.

Shared by tables.py and size.py. Every run is one thread (`set num_threads=1` in the
deck), works in a folder under build/ (never the repository), and fails loudly: a
missing raw file, a wrong point count or an ngspice error is an exception, not a pass.
"""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"                  # the project's kit, whatever $PDK says
MODELS = Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice" / "models"
SPICEINIT = Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice" / ".spiceinit"

# corner name -> (MOS lib, RES lib, CAP lib, temperature C); the plan's three corners
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27.0),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", -20.0),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 85.0),
}


class SpiceError(RuntimeError):
    pass


def lib_lines(corner, res=False, cap=False):
    mos, r, c, _ = CORNERS[corner]
    out = [f".lib {MODELS}/cornerMOSlv.lib {mos}"]
    if res:
        out.append(f".lib {MODELS}/cornerRES.lib {r}")
    if cap:
        out.append(f".lib {MODELS}/cornerCAP.lib {c}")
    return out


def prepare_workdir(path):
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise SpiceError(f"kit .spiceinit not found at {SPICEINIT} (PDK_ROOT={PDK_ROOT})")
    shutil.copy(SPICEINIT, path / ".spiceinit")
    return path


def env():
    e = dict(os.environ)
    e["PDK_ROOT"] = PDK_ROOT
    e["PDK"] = PDK
    e["OMP_NUM_THREADS"] = "1"
    return e


def start(deck_path):
    """Start ngspice in batch mode on deck_path, in its folder; returns the Popen."""
    deck_path = Path(deck_path)
    log = open(deck_path.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            stdout=log, stderr=subprocess.STDOUT, env=env())


def check(proc, deck_path, raw_path):
    rc = proc.wait()
    log = Path(deck_path).with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "unknown subckt" in ln.lower() or "could not find" in ln.lower()]
    if rc != 0 or bad or not Path(raw_path).is_file():
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"ngspice failed on {deck_path} (rc {rc}); log {log}:\n"
                         + ("\n".join(bad[:5]) + "\n" if bad else "") + tail)


def run(deck_path, raw_path):
    proc = start(deck_path)
    check(proc, deck_path, raw_path)
    return read_raw(raw_path)


def read_raw(path):
    """Read an ngspice raw file (binary, real or complex). Returns {plotname: {vec: array}}
    for the last plot, plus a '_plot' entry naming it."""
    data = Path(path).read_bytes()
    pos = 0
    plots = []
    while pos < len(data):
        names, nvar, npts, cplx, plot = [], None, None, False, ""
        while True:
            end = data.index(b"\n", pos)
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Plotname:"):
                plot = line.split(":", 1)[1].strip()
            elif line.startswith("Flags:"):
                cplx = "complex" in line
            elif line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for _ in range(nvar):
                    end = data.index(b"\n", pos)
                    parts = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(parts[1])
            elif line.startswith("Binary:"):
                break
            elif line.startswith("Values:"):
                raise SpiceError(f"{path}: ascii raw file, expected binary")
        width = 2 if cplx else 1
        n = nvar * npts * width
        arr = np.frombuffer(data, dtype="<f8", count=n, offset=pos)
        pos += n * 8
        arr = arr.reshape(npts, nvar * width)
        vecs = {}
        for i, name in enumerate(names):
            v = arr[:, 2 * i] + 1j * arr[:, 2 * i + 1] if cplx else arr[:, i]
            vecs[name] = v
            # ngspice writes device quantities as i(@..[ids]) or v(@..[vth])
            if name[:3] in ("i(@", "v(@") and name.endswith(")"):
                vecs[name[2:-1]] = v
        vecs["_plot"] = plot
        plots.append(vecs)
        # skip trailing newline(s) between plots
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise SpiceError(f"{path}: no plot in raw file")
    return plots
