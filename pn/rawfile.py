"""Reader for ngspice raw files (binary or ascii), real and complex plots.

read_raw(path) -> list of plots; each plot is a dict with 'title', 'plotname',
'names' (list, in file order, duplicates kept) and 'data' (numpy array,
points x variables).  A missing, empty or truncated file raises RawError naming it.
"""
import os

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    if not os.path.isfile(path):
        raise RawError(f"{path}: missing (the simulation wrote no output)")
    if os.path.getsize(path) == 0:
        raise RawError(f"{path}: empty (the simulation wrote no output)")
    blob = open(path, "rb").read()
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


def _read_plot(blob, pos, path):
    head = {}
    names = []
    nvars = npoints = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            nvars = int(val)
        elif key == "no. points":
            npoints = int(val)
        elif key == "variables":
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                fields = blob[pos:end].decode("latin-1").strip("\r").split("\t")
                fields = [f for f in fields if f != ""]
                if len(fields) < 3:
                    raise RawError(f"{path}: unparsed variable line {fields!r}")
                names.append(fields[1])
                pos = end + 1
        elif key in ("binary", "values"):
            break
        else:
            head[key] = val.strip()
    if nvars is None or npoints is None:
        raise RawError(f"{path}: header lacks the variable or point count")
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
        text = blob[pos:].decode("latin-1").split()
        need = npoints * (nvars + 1)
        if len(text) < need:
            raise RawError(f"{path}: truncated ascii data")
        vals = []
        k = 0
        for _ in range(npoints):
            k += 1  # point index
            for _ in range(nvars):
                tok = text[k]
                k += 1
                if cplx:
                    re, im = tok.split(",")
                    vals.append(complex(float(re), float(im)))
                else:
                    vals.append(float(tok))
        arr = np.array(vals).reshape(npoints, nvars)
        pos = len(blob)
    return {"title": head.get("title", ""), "plotname": head.get("plotname", ""),
            "names": names, "data": np.array(arr)}, pos


def column(plot, name):
    """The one column called name (case-insensitive); an absent name raises."""
    low = [n.lower() for n in plot["names"]]
    if name.lower() not in low:
        raise RawError(f"no vector {name!r} in plot {plot['plotname']!r}")
    return plot["data"][:, low.index(name.lower())]
