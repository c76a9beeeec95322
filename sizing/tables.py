"""make tables: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice.

One ngspice session a device and corner (tt 27 C, ss -20 C, ff 85 C), two at a time,
each a single .dc sweep of VGS (inner) and VDS (outer) over a bank of devices that
differ in L and VSB. Every device is W = 10 um in 4 fingers of 2.5 um (the finger width
the blocks use most; id/W, gm/ID and C/W are nearly width-independent there).

The kit's PSP (OSDI) reports cgg, cgs, cgd and cdd without the overlap capacitances and
cdd without the junction; the tables store totals, checked against an AC measurement:
    cgg = cgg_int + cgsol + cgdol        (gate to everything)
    cgs = cgs_int + cgsol,  cgd = cgd_int + cgdol
    cdd = cdd_int + cgdol + cjd          (drain to everything)
    cdb = cdb_int + cjd
PMOS values are stored as magnitudes (vgs, vds, vsb, id, vth positive).

Writes build/tables/{nmos,pmos}_{tt,ss,ff}.npz, arrays shaped (L, VSB, VDS, VGS).
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spicerun  # noqa: E402
from spiceio import rawfile  # noqa: E402

OUT = spicerun.ROOT / "build" / "tables"
WORK = OUT / "work"

W_UM = 10.0                         # table width, um
NG = 4                              # fingers: 2.5 um each
L_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
VSB = [0.0, 0.3]
VGS_STEP, VGS_MAX = 0.01, 1.4
VDS_STEP, VDS_MAX = 0.04, 1.4
VDS_MIN = 0.04
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PARAMS = ["ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cgb", "cdd", "cdb",
          "cjd", "cjs", "cgsol", "cgdol"]


def deck(dev, corner):
    model = DEVICES[dev]
    temp = spicerun.CORNERS[corner][3]
    s = -1.0 if dev == "pmos" else 1.0
    lines = [f"* gm/ID table: {model} at {corner}, {temp:g} C",
             *spicerun.lib_lines(corner),
             f".temp {temp:g}",
             "VG g 0 0", "VD d 0 0"]
    for j, vsb in enumerate(VSB):
        lines.append(f"VB{j} b{j} 0 {-s * vsb:g}")
    names = []
    for i, l in enumerate(L_UM):
        for j in range(len(VSB)):
            n = f"xm{i}_{j}"
            names.append(n)
            lines.append(f"{n.upper()} d g 0 b{j} {model} w={W_UM:g}u l={l:g}u ng={NG}")
    saves = ["v(g)", "v(d)"] + [f"@n.{n}.n{model}[{p}]" for n in names for p in PARAMS]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    # ngspice's save line has a length limit: one save per device
    lines.append("save v(g) v(d)")
    for n in names:
        lines.append("save " + " ".join(f"@n.{n}.n{model}[{p}]" for p in PARAMS))
    nvgs = int(round(VGS_MAX / VGS_STEP))
    lines.append(f"dc VG 0 {s * VGS_MAX:g} {s * VGS_STEP:g} "
                 f"VD {s * VDS_MIN:g} {s * VDS_MAX:g} {s * VDS_STEP:g}")
    lines += [f"write {dev}_{corner}.raw", "quit", ".endc", ".end"]
    assert nvgs > 0
    return "\n".join(lines) + "\n", names, saves


def build(dev, corner, plot, names):
    model = DEVICES[dev]
    vg = np.abs(rawfile.column(plot, "v(g)"))
    vd = np.abs(rawfile.column(plot, "v(d)"))
    vgs = np.round(np.unique(np.round(vg, 6)), 6)
    vds = np.round(np.unique(np.round(vd, 6)), 6)
    nvg, nvd = len(vgs), len(vds)
    if nvg * nvd != len(vg):
        raise spicerun.SpiceError(f"{dev} {corner}: {len(vg)} points, not {nvg} x {nvd}")
    # inner sweep is VGS: reshape (VDS, VGS); check the order
    if not np.allclose(vg.reshape(nvd, nvg)[0], vgs, atol=1e-6):
        raise spicerun.SpiceError(f"{dev} {corner}: unexpected sweep order")
    shape = (len(L_UM), len(VSB), nvd, nvg)
    raw = {p: np.zeros(shape) for p in PARAMS}
    for n in names:
        i, j = (int(x) for x in n[2:].split("_"))
        for p in PARAMS:
            try:
                raw[p][i, j] = rawfile.column(plot, f"@n.{n}.n{model}[{p}]").reshape(nvd, nvg)
            except rawfile.RawError as e:
                raise spicerun.SpiceError(f"{dev} {corner}: {e}") from None
    mag = lambda a: np.abs(a)  # noqa: E731  (pmos signs)
    out = {
        "device": model, "corner": corner, "temp": spicerun.CORNERS[corner][3],
        "w_um": W_UM, "ng": NG, "l_um": np.array(L_UM), "vsb": np.array(VSB),
        "vgs": vgs, "vds": vds,
        "id": mag(raw["ids"]),
        "gm": mag(raw["gm"]), "gds": mag(raw["gds"]), "gmb": mag(raw["gmb"]),
        "vth": mag(raw["vth"]),
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
        "cgs": raw["cgs"] + raw["cgsol"],
        "cgd": raw["cgd"] + raw["cgdol"],
        "cgb": raw["cgb"],
        "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
        "cdb": raw["cdb"] + raw["cjd"],
        "cjd": raw["cjd"], "cjs": raw["cjs"],
        "cgg_int": raw["cgg"],
    }
    out["id_w"] = out["id"] / W_UM                     # A/um
    with np.errstate(divide="ignore", invalid="ignore"):
        out["gm_id"] = np.where(out["id"] > 0, out["gm"] / out["id"], 0.0)
    return out


def sanity(t, tag):
    """A table that cannot be trusted fails here, not later in size.py."""
    gmid = t["gm_id"]
    iv = np.argmin(abs(t["vds"] - 0.6))
    il = list(t["l_um"]).index(1.0)
    g = gmid[il, 0, iv]
    weak = g[t["vgs"] < 0.2].max()
    strong = g[np.argmin(abs(t["vgs"] - 1.0))]
    if not (15 < weak < 40) or not (1 < strong < 12) or np.any(~np.isfinite(t["cgg"])):
        raise spicerun.SpiceError(f"{tag}: implausible gm/ID (weak {weak:.1f}, "
                                  f"strong {strong:.1f} /V)")
    return weak, strong


def main():
    t0 = time.time()
    spicerun.prepare_workdir(WORK)
    jobs = []
    for corner in spicerun.CORNERS:
        for dev in DEVICES:
            text, names, _ = deck(dev, corner)
            p = WORK / f"{dev}_{corner}.cir"
            p.write_text(text)
            jobs.append((dev, corner, p, WORK / f"{dev}_{corner}.raw", names))
    for _, _, _, raw, _ in jobs:
        raw.unlink(missing_ok=True)
    running = []
    pending = list(jobs)
    done = []
    while pending or running:
        while pending and len(running) < 2:          # two cores
            job = pending.pop(0)
            running.append((job, spicerun.start(job[2])))
        job, proc = running.pop(0)
        spicerun.check(proc, job[2], job[3])
        done.append(job)
    for dev, corner, deck_path, raw, names in done:
        t = build(dev, corner, rawfile.read_raw(raw)[-1], names)
        weak, strong = sanity(t, f"{dev} {corner}")
        np.savez_compressed(OUT / f"{dev}_{corner}.npz", **t)
        raw.unlink()                                   # no waveform files left behind
        print(f"{dev}_{corner}.npz: {t['device']} {corner} {t['temp']:g} C, "
              f"L {len(t['l_um'])} x VSB {len(t['vsb'])} x VDS {len(t['vds'])} x "
              f"VGS {len(t['vgs'])}; gm/ID at L 1 um, VDS 0.6 V: "
              f"{weak:.1f} /V weak, {strong:.1f} /V at VGS 1.0 V")
    print(f"tables written to {OUT.relative_to(spicerun.ROOT)} in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, rawfile.RawError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
