"""Reader for ngspice raw files (binary or ascii), real and complex plots.

read_raw(path) -> list of plots, in file order (a file written with appendwrite holds
several); each plot is a dict with 'path', 'title', 'plotname', 'names' (list, in file
order, duplicates kept) and 'data' (numpy array, points x variables: float for a real
plot, complex for a complex one). column(plot, name) is one vector. A missing, empty,
truncated or unread file raises RawError naming it; so does an absent vector.
"""
import os
import re

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    path = str(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: missing (the simulation wrote no output)")
    if os.path.getsize(path) == 0:
        raise RawError(f"{path}: empty (the simulation wrote no output)")
    with open(path, "rb") as f:
        blob = f.read()
    plots = []
    pos = 0
    while pos < len(blob):
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def _line(blob, pos, path):
    """(the line at pos without its end, the position after it)"""
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(blob, pos, path):
    head = {}
    names = []
    nvars = npoints = None
    while True:
        line, pos = _line(blob, pos, path)
        key, _, val = line.partition(":")
        key = key.strip().lower()
        try:
            if key == "no. variables":
                nvars = int(val)
            elif key == "no. points":
                npoints = int(val)
        except ValueError:
            raise RawError(f"{path}: unread header line {line!r}") from None
        if key == "variables":
            if nvars is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(nvars):
                line, pos = _line(blob, pos, path)
                fields = [f for f in line.split("\t") if f != ""]
                if len(fields) < 3:
                    raise RawError(f"{path}: unread variable line {fields!r}")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
        elif key not in ("no. variables", "no. points"):
            head[key] = val.strip()
    if nvars is None or npoints is None:
        raise RawError(f"{path}: header lacks the variable or point count")
    if len(names) != nvars:
        raise RawError(f"{path}: {len(names)} variables listed of {nvars}")
    cplx = "complex" in head.get("flags", "").lower()
    if key == "binary":
        width = 16 if cplx else 8
        nbytes = nvars * npoints * width
        if pos + nbytes > len(blob):
            raise RawError(f"{path}: truncated ({len(blob) - pos} of {nbytes} data bytes)")
        arr = np.frombuffer(blob, dtype="<f8", count=nbytes // 8, offset=pos)
        pos += nbytes
        if cplx:
            arr = arr.reshape(npoints, nvars, 2)
            arr = arr[..., 0] + 1j * arr[..., 1]
        else:
            arr = arr.reshape(npoints, nvars)
    else:
        # ascii: each point is its index, then one value a variable ('re,im' if complex)
        need = npoints * (nvars + 1)
        toks = []
        for m in re.finditer(rb"\S+", blob[pos:]):
            toks.append(m.group().decode("latin-1"))
            if len(toks) == need:
                pos += m.end()
                break
        if len(toks) < need:
            raise RawError(f"{path}: truncated ascii data ({len(toks)} of {need} fields)")
        vals = [tok for k, tok in enumerate(toks) if k % (nvars + 1)]
        try:
            if cplx:
                vals = [complex(float(re_), float(im)) for re_, im in
                        (tok.split(",") for tok in vals)]
            else:
                vals = [float(tok) for tok in vals]
        except ValueError:
            raise RawError(f"{path}: unread ascii value in plot "
                           f"{head.get('plotname', '')!r}") from None
        arr = np.array(vals).reshape(npoints, nvars)
    return {"path": path, "title": head.get("title", ""), "plotname": head.get("plotname", ""),
            "names": names, "data": np.array(arr)}, pos


def column(plot, name):
    """The one column called name (case-insensitive); a device quantity asked for as
    @dev[param] is found where ngspice wrote it as i(@dev[param]) or v(@dev[param]).
    An absent name raises RawError naming the file."""
    low = [n.lower() for n in plot["names"]]
    key = name.lower()
    for cand in (key, f"i({key})", f"v({key})") if key.startswith("@") else (key,):
        if cand in low:
            return plot["data"][:, low.index(cand)]
    raise RawError(f"{plot.get('path', '?')}: no vector {name!r} in plot {plot['plotname']!r}")
