"""Reading an oscillator's differential output: frequency, swing and liveness.

Used by the benches' post scripts. A bench writes the differential voltage at the
divide-by-two input (v(outp) - v(outn)) with ngspice's wrdata; these functions read it.
No bench takes a frequency or a time from a dead or unsettled oscillator (design review
R7): live means a differential peak of at least LIVE_MV; settled means the peak changes
by less than SETTLED over the window's two halves.
"""
import re
import sys

import numpy as np

LIVE_MV = 250.0
SETTLED = 0.02


class BenchError(Exception):
    """A file that is missing, empty or not in wrdata's form."""


def read_wrdata(path):
    """Return (t, v) from a two-column wrdata file; fail on a missing or odd file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as err:
        raise BenchError(f"{path}: cannot be read ({err})") from err
    except ValueError as err:
        raise BenchError(f"{path}: a line is not two numbers ({err})") from err
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of at least 10 rows, got {data.shape}")
    t, v = data[:, 0], data[:, 1]
    if np.any(np.diff(t) < 0):
        raise BenchError(f"{path}: time goes backwards (more than one analysis in one file?)")
    return t, v


def window(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise BenchError(f"window {t0:g}..{t1:g} s holds fewer than 10 points")
    return t[sel], v[sel]


def rising_crossings(t, v):
    """Times where v crosses zero going up, linearly interpolated."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(t, v):
    """Mean frequency from the first to the last rising zero crossing (Hz)."""
    tc = rising_crossings(t, v)
    if len(tc) < 3:
        raise BenchError("fewer than three rising zero crossings")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def peak(t, v):
    """Differential peak: half the peak-to-peak (V)."""
    return 0.5 * (v.max() - v.min())


def live_settled(t, v):
    """(peak in the second half, relative change between the halves, live and settled?)"""
    tm = 0.5 * (t[0] + t[-1])
    p1 = peak(*window(t, v, t[0], tm))
    p2 = peak(*window(t, v, tm, t[-1]))
    drift = abs(p2 - p1) / p2 if p2 > 0 else float("inf")
    return p2, drift, (p2 * 1e3 >= LIVE_MV and drift < SETTLED)


def envelope(t, v, cycle):
    """Differential peak per slice of one cycle: (slice mid times, peaks)."""
    edges = np.arange(t[0], t[-1], cycle)
    idx = np.searchsorted(t, edges)
    mids, peaks = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        if b - a >= 2:
            mids.append(0.5 * (t[a] + t[b - 1]))
            peaks.append(peak(t[a:b], v[a:b]))
    return np.array(mids), np.array(peaks)


# a number as a bench prints it (nan and inf included, so that a reader can refuse them)
NUMBER = r"(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"


def printed(text):
    """Figures printed as 'name = number', one a line (the way signoff reads them, and
    emit writes them): {name: float}, the last of a name kept."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def emit(name, value):
    """Print a figure the way signoff reads it."""
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    print(f"bench error: {message}")
    sys.exit(1)
