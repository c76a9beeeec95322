"""Look-ups in the gm/ID tables that `make tables` writes (build/tables/*.npz).

    t = gmid.load("nmos", "ss")
    op = t.at_current(i=1.2e-3, w=360e-6, l=0.13e-6, vds=0.8, vsb=0.3)
    op["gm"], op["gm_id"], op["vgs"], op["cgg"] ...      (SI units, for that device)

Everything is linear interpolation in the tables' grid: L (between the swept lengths),
VSB, VDS, then along VGS. Extensive quantities (id, gm, gds, caps) scale with W/W_table;
id/W, gm/ID and vth do not. Outside the grid is an error, not an extrapolation.
"""
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
EXTENSIVE = ["id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cdb", "cjd",
             "cjs", "cgg_int"]
INTENSIVE = ["vth", "gm_id", "id_w"]


class TableError(RuntimeError):
    pass


def _weights(grid, x, what):
    grid = np.asarray(grid, float)
    if x < grid[0] - 1e-9 or x > grid[-1] + 1e-9:
        raise TableError(f"{what} = {x:g} outside the table ({grid[0]:g} to {grid[-1]:g})")
    if len(grid) == 1:
        return [(0, 1.0)]
    k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
    f = (x - grid[k]) / (grid[k + 1] - grid[k])
    f = float(np.clip(f, 0.0, 1.0))
    return [(k, 1.0 - f), (k + 1, f)]


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} missing: run `make tables`")
        z = np.load(path)
        self.path = path
        self.d = {k: z[k] for k in z.files}
        self.device = str(self.d["device"])
        self.corner = str(self.d["corner"])
        self.temp = float(self.d["temp"])
        self.w_um = float(self.d["w_um"])
        self.l_um = self.d["l_um"]
        self.vsb_grid = self.d["vsb"]
        self.vgs = self.d["vgs"]
        self.vds_grid = self.d["vds"]

    def curve(self, name, l, vds, vsb=0.0):
        """The quantity `name` against the table's VGS grid, for the table's width."""
        l_um = l * 1e6
        out = np.zeros_like(self.vgs, dtype=float)
        a = self.d[name]
        for il, fl in _weights(self.l_um, l_um, "L (um)"):
            for ib, fb in _weights(self.vsb_grid, vsb, "VSB (V)"):
                for iv, fv in _weights(self.vds_grid, vds, "VDS (V)"):
                    out += fl * fb * fv * a[il, ib, iv]
        return out

    def _all(self, l, vds, vsb, vgs, scale):
        res = {"vgs": float(vgs), "vds": float(vds), "vsb": float(vsb), "l": l}
        for name in EXTENSIVE + INTENSIVE:
            v = float(np.interp(vgs, self.vgs, self.curve(name, l, vds, vsb)))
            res[name] = v * scale if name in EXTENSIVE else v
        res["gm_id"] = res["gm"] / res["id"] if res["id"] > 0 else 0.0
        return res

    def at_vgs(self, vgs, w, l, vds, vsb=0.0):
        """Operating point of a device W x L (m) at the given terminal voltages."""
        return self._all(l, vds, vsb, vgs, (w * 1e6) / self.w_um)

    def vgs_for_current(self, i, w, l, vds, vsb=0.0):
        idw = i / (w * 1e6)                                   # A/um
        c = self.curve("id_w", l, vds, vsb)
        lo = np.argmax(c > 0)
        if idw <= c[lo] or idw >= c[-1]:
            raise TableError(f"id/W = {idw * 1e6:.3g} uA/um outside the table at "
                             f"L {l * 1e6:g} um, VDS {vds:g} V ({self.device} {self.corner})")
        # id rises monotonically with VGS: interpolate VGS in log(id)
        return float(np.interp(np.log(idw), np.log(c[lo:]), self.vgs[lo:]))

    def at_current(self, i, w, l, vds, vsb=0.0):
        """Operating point of a device W x L carrying current i (A)."""
        return self.at_vgs(self.vgs_for_current(i, w, l, vds, vsb), w, l, vds, vsb)

    def idw_for_gmid(self, gmid, l, vds, vsb=0.0):
        """Current density (A/um) at which gm/ID equals gmid (the strong side of the peak)."""
        g = self.curve("gm_id", l, vds, vsb)
        c = self.curve("id_w", l, vds, vsb)
        k = int(np.argmax(g))
        gs, cs = g[k:][::-1], c[k:][::-1]                     # gm/ID rising order
        if not gs[0] <= gmid <= gs[-1]:
            raise TableError(f"gm/ID {gmid:g} /V out of reach at L {l * 1e6:g} um "
                             f"({gs[0]:.1f} to {gs[-1]:.1f})")
        return float(np.exp(np.interp(gmid, gs, np.log(cs))))


_cache = {}


def load(dev, corner, folder=TABLES):
    key = (dev, corner, str(folder))
    if key not in _cache:
        _cache[key] = Table(Path(folder) / f"{dev}_{corner}.npz")
    return _cache[key]
