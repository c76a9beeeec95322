"""Run ngspice with the IHP SG13G2 kit; its raw files are read by spiceio/rawfile.py.

Shared by tables.py and size.py. Every run is one thread (`set num_threads=1` in the
deck), works in a folder under build/ (never the repository), and fails loudly: a
missing raw file, a wrong point count or an ngspice error is an exception, not a pass.
"""
import os
import shutil
import subprocess
from pathlib import Path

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

