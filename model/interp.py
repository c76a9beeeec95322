"""Interpolants through the model's five points: frequency against Vtune, one band.

Each candidate is two functions: slopes(x, y) gives what the model stores beside the
points, and value(x, y, slopes, xq) gives the curve at xq. x rises strictly; y may rise or
fall (the frequency falls with Vtune). A query outside [x[0], x[-1]] is an error.

    linear        the secants d_k = (y[k+1] - y[k]) / h_k, h_k = x[k+1] - x[k]
    pchip         cubic Hermite, slopes of Fritsch and Carlson (1980)
    steffen       cubic Hermite, slopes of Steffen (1990)
    pchip_c       pchip on c = 1 / y^2, then y = 1 / sqrt(c)
    steffen_c     steffen on c = 1 / y^2, then y = 1 / sqrt(c)
    steffen_cwNN  steffen_c against u = tanh((x - V0) / w), w = NN / 100 V

c = 1/f^2 is proportional to the tank's capacitance, the quantity that the varactor moves.
All five are monotone on monotone data by construction: linear trivially; pchip because
its slopes are cut to the circle alpha^2 + beta^2 <= 9 (alpha = m_k / d_k,
beta = m_{k+1} / d_k), which lies inside the region where a cubic Hermite piece is
monotone (Fritsch and Carlson, 1980); steffen because each slope has its neighbouring
secants' sign (or is 0) and at most twice the smaller of their magnitudes, so alpha and
beta lie in [0, 2], inside that region too (Steffen, 1990); the two on c
because 1/y^2 and 1/sqrt(c) are monotone for y > 0.

References: F. N. Fritsch and R. E. Carlson, "Monotone piecewise cubic interpolation",
SIAM J. Numer. Anal. 17 (1980) 238-246. M. Steffen, "A simple method for monotonic
interpolation in one dimension", Astron. Astrophys. 239 (1990) 443-450.
"""
import numpy as np


def _check(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"x and y must be 1-d of one length, at least 2: {x.shape}, {y.shape}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("x and y must be finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly")
    return x, y


def _interval(x, xq):
    """Index k of the piece [x[k], x[k+1]] that holds each xq, and t in [0, 1] within it."""
    xq = np.asarray(xq, dtype=float)
    if np.any(~np.isfinite(xq)) or np.any(xq < x[0]) or np.any(xq > x[-1]):
        raise ValueError(f"a query lies outside [{x[0]}, {x[-1]}]")
    k = np.clip(np.searchsorted(x, xq, side="right") - 1, 0, len(x) - 2)
    t = (xq - x[k]) / (x[k + 1] - x[k])
    return k, t


def secants(x, y):
    """d_k = (y[k+1] - y[k]) / (x[k+1] - x[k]), k = 0 .. n-2."""
    return np.diff(y) / np.diff(x)


def hermite(x, y, m, xq):
    """The cubic Hermite piece through (x[k], y[k]) and (x[k+1], y[k+1]) with end slopes
    m[k], m[k+1], at xq; t = (xq - x[k]) / h_k:
    y = (2t^3 - 3t^2 + 1) y_k + (t^3 - 2t^2 + t) h_k m_k + (-2t^3 + 3t^2) y_k+1 + (t^3 - t^2) h_k m_k+1"""
    k, t = _interval(x, xq)
    h = x[k + 1] - x[k]
    h00 = 2 * t**3 - 3 * t**2 + 1
    h10 = t**3 - 2 * t**2 + t
    h01 = -2 * t**3 + 3 * t**2
    h11 = t**3 - t**2
    return h00 * y[k] + h10 * h * m[k] + h01 * y[k + 1] + h11 * h * m[k + 1]


# --- piecewise linear ---------------------------------------------------------------------

def linear_slopes(x, y):
    """The secants, one a piece (n-1 of them)."""
    x, y = _check(x, y)
    return secants(x, y)


def linear_value(x, y, d, xq):
    """y = y_k + d_k (xq - x_k) on [x_k, x_k+1]."""
    x, y = _check(x, y)
    k, t = _interval(x, xq)
    return y[k] + d[k] * (np.asarray(xq, dtype=float) - x[k])


# --- monotone cubic Hermite, Fritsch and Carlson -------------------------------------------

def pchip_slopes(x, y):
    """Fritsch and Carlson's slopes, one a point.

    1. m_0 = d_0, m_n-1 = d_n-2; inside, m_k = (d_k-1 + d_k) / 2, or 0 where d_k-1 and d_k
       differ in sign or either is 0 (a local extremum or a flat piece).
    2. For k = 0 .. n-2 in order: if d_k = 0, m_k = m_k+1 = 0; else alpha = m_k / d_k,
       beta = m_k+1 / d_k, and where alpha^2 + beta^2 > 9, tau = 3 / sqrt(alpha^2 + beta^2),
       m_k = tau alpha d_k, m_k+1 = tau beta d_k.
    A slope cut in step 2 for piece k only shrinks, so piece k-1 stays inside the circle."""
    x, y = _check(x, y)
    d = secants(x, y)
    n = len(x)
    m = np.empty(n)
    m[0] = d[0]
    m[-1] = d[-1]
    for k in range(1, n - 1):
        if d[k - 1] * d[k] <= 0:
            m[k] = 0.0
        else:
            m[k] = 0.5 * (d[k - 1] + d[k])
    for k in range(n - 1):
        if d[k] == 0:
            m[k] = 0.0
            m[k + 1] = 0.0
            continue
        alpha = m[k] / d[k]
        beta = m[k + 1] / d[k]
        r2 = alpha**2 + beta**2
        if r2 > 9:
            tau = 3.0 / np.sqrt(r2)
            m[k] = tau * alpha * d[k]
            m[k + 1] = tau * beta * d[k]
    return m


def pchip_value(x, y, m, xq):
    x, y = _check(x, y)
    return hermite(x, y, m, xq)


# --- monotone cubic Hermite, Steffen ------------------------------------------------------

def steffen_slopes(x, y):
    """Steffen's slopes, one a point; h_k = x_k+1 - x_k, d_k the secants.

    Inside:
        p_k = (d_k-1 h_k + d_k h_k-1) / (h_k-1 + h_k)
        m_k = (sign(d_k-1) + sign(d_k)) min(|d_k-1|, |d_k|, |p_k| / 2)
    At the ends (a one-sided parabola, cut the same way):
        p_0 = d_0 (1 + h_0 / (h_0 + h_1)) - d_1 h_0 / (h_0 + h_1)
        m_0 = 0 where p_0 d_0 <= 0; 2 d_0 where |p_0| > 2 |d_0|; else p_0
        p_n-1 = d_n-2 (1 + h_n-2 / (h_n-2 + h_n-3)) - d_n-3 h_n-2 / (h_n-2 + h_n-3)
        m_n-1 = 0 where p_n-1 d_n-2 <= 0; 2 d_n-2 where |p_n-1| > 2 |d_n-2|; else p_n-1
    With two points the one piece is a line (m = d_0 at both ends)."""
    x, y = _check(x, y)
    h = np.diff(x)
    d = secants(x, y)
    n = len(x)
    if n == 2:
        return np.array([d[0], d[0]])
    m = np.empty(n)
    for k in range(1, n - 1):
        p = (d[k - 1] * h[k] + d[k] * h[k - 1]) / (h[k - 1] + h[k])
        m[k] = (np.sign(d[k - 1]) + np.sign(d[k])) * min(abs(d[k - 1]), abs(d[k]), 0.5 * abs(p))

    def end(d0, d1, h0, h1):
        p = d0 * (1 + h0 / (h0 + h1)) - d1 * h0 / (h0 + h1)
        if p * d0 <= 0:
            return 0.0
        if abs(p) > 2 * abs(d0):
            return 2 * d0
        return p

    m[0] = end(d[0], d[1], h[0], h[1])
    m[-1] = end(d[-1], d[-2], h[-1], h[-2])
    return m


def steffen_value(x, y, m, xq):
    x, y = _check(x, y)
    return hermite(x, y, m, xq)


# --- the same cubics on c = 1 / f^2 (the tank's capacitance, to a constant) ---------------

def _to_c(y):
    if np.any(y <= 0):
        raise ValueError("1/y^2 needs y > 0")
    return 1.0 / y**2


def _on_c(slopes):
    """The cubic of `slopes` drawn through c = 1 / y^2, then y = 1 / sqrt(c): the pair
    (slopes of c, not of y; value)."""
    def c_slopes(x, y):
        x, y = _check(x, y)
        return slopes(x, _to_c(y))

    def c_value(x, y, mc, xq):
        x, y = _check(x, y)
        return 1.0 / np.sqrt(hermite(x, _to_c(y), mc, xq))
    return c_slopes, c_value


pchip_c_slopes, pchip_c_value = _on_c(pchip_slopes)
steffen_c_slopes, steffen_c_value = _on_c(steffen_slopes)


# --- steffen on c against a warped Vtune: u = tanh((V - V0) / w) ------------------------
#
# The S of the curve has a sharp bend on each side of its steep middle, narrower than the
# points' 0.25 V spacing. u = tanh((V - V0) / w) spreads the middle and squeezes the flat
# ends, so the five points sit closer, in u, to where the curve bends. V0 is the middle of
# the steep part as the five points show it: the secants' midpoints weighted by the
# squared secants of c; w is fixed (a candidate each). u rises with V, so the curve stays
# monotone (steffen is monotone in u).

def warp_centre(x, c):
    """V0: the secants' midpoints of c weighted by the squared secants."""
    d = secants(x, c)
    mid = 0.5 * (x[1:] + x[:-1])
    return float(np.sum(mid * d**2) / np.sum(d**2)) if np.any(d != 0) else float(np.mean(x))


def _warped(w):
    def slopes(x, y):
        """(V0, slopes of c in u): steffen on c = 1 / y^2 against u = tanh((x - V0) / w)."""
        x, y = _check(x, y)
        c = _to_c(y)
        v0 = warp_centre(x, c)
        return v0, steffen_slopes(np.tanh((x - v0) / w), c)

    def value(x, y, vm, xq):
        x, y = _check(x, y)
        _interval(x, xq)                        # refuses a query outside [x[0], x[-1]]
        v0, m = vm
        u = np.tanh((x - v0) / w)
        uq = np.tanh((np.asarray(xq, dtype=float) - v0) / w)
        return 1.0 / np.sqrt(hermite(u, _to_c(y), m, uq))
    return slopes, value


# The candidates, simplest first (a tie in the comparison goes to the earlier one).
CANDIDATES = {
    "linear": (linear_slopes, linear_value),
    "pchip": (pchip_slopes, pchip_value),
    "steffen": (steffen_slopes, steffen_value),
    "pchip_c": (pchip_c_slopes, pchip_c_value),
    "steffen_c": (steffen_c_slopes, steffen_c_value),
    "steffen_cw15": _warped(0.15),
    "steffen_cw20": _warped(0.20),
    "steffen_cw25": _warped(0.25),
    "steffen_cw30": _warped(0.30),
}

ABOUT = {
    "linear": "piecewise linear",
    "pchip": "cubic Hermite, Fritsch-Carlson slopes (PCHIP)",
    "steffen": "cubic Hermite, Steffen slopes",
    "pchip_c": "PCHIP on 1/f^2, f = 1/sqrt",
    "steffen_c": "Steffen on 1/f^2, f = 1/sqrt",
    "steffen_cw15": "Steffen on 1/f^2 against tanh((V - V0) / 0.15 V)",
    "steffen_cw20": "Steffen on 1/f^2 against tanh((V - V0) / 0.20 V)",
    "steffen_cw25": "Steffen on 1/f^2 against tanh((V - V0) / 0.25 V)",
    "steffen_cw30": "Steffen on 1/f^2 against tanh((V - V0) / 0.30 V)",
}


def fit(name, x, y):
    """The candidate's curve through (x, y) as a function of xq."""
    slopes, value = CANDIDATES[name]
    s = slopes(x, y)
    return lambda xq: value(x, y, s, xq)
