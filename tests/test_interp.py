"""The model's candidate interpolants (model/interp.py): through their points, monotone on
monotone data, flat on flat data, falling where the data fall, and the slope formulas on
hand-worked cases."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import interp  # noqa: E402

NAMES = list(interp.CANDIDATES)
VT = np.array([0.1, 0.35, 0.6, 0.85, 1.1])


def s_curve(v):
    """Like the high band: flat at both ends, steep near 0.5 V, falling (GHz)."""
    return 1.0 - 0.14 * np.tanh((v - 0.5) / 0.12)


def dense(x, per=200):
    """per points in each piece, ends included."""
    return np.concatenate([np.linspace(a, b, per) for a, b in zip(x[:-1], x[1:])])


def assert_monotone(x, y, yq, xq):
    """Within each piece, yq moves one way only, the way y does between its ends."""
    scale = max(abs(y).max(), 1e-300)
    for a, b, ya, yb in zip(x[:-1], x[1:], y[:-1], y[1:]):
        sel = (xq >= a) & (xq <= b)
        step = np.diff(yq[sel])
        tol = 1e-12 * scale
        if yb >= ya:
            assert np.all(step >= -tol), f"falls in [{a}, {b}] by {step.min():.3g}"
        if yb <= ya:
            assert np.all(step <= tol), f"rises in [{a}, {b}] by {step.max():.3g}"


@pytest.mark.parametrize("name", NAMES)
def test_through_points(name):
    for y in (s_curve(VT), 0.8 + 0.3 * VT**2, np.array([0.81, 0.80, 0.76, 0.74, 0.73])):
        f = interp.fit(name, VT, y)
        assert np.allclose(f(VT), y, rtol=1e-13, atol=0)


@pytest.mark.parametrize("name", NAMES)
def test_monotone_random(name):
    """1000 random monotone data sets of 5 points, rising and falling, uneven x, some flat
    pieces, spans from 1e-4 to 10 of the level: monotone between any two points."""
    rng = np.random.default_rng(20261225)
    for case in range(1000):
        x = np.cumsum(rng.uniform(0.05, 1.0, 5))
        steps = rng.exponential(1.0, 4) * (rng.uniform(size=4) > 0.2)
        steps *= 10 ** rng.uniform(-4, 1) / max(steps.sum(), 1e-300)
        y = 1.0 + np.concatenate([[0.0], np.cumsum(steps)])
        if case % 2:
            y = y[::-1].copy()
        xq = dense(x)
        yq = interp.fit(name, x, y)(xq)
        assert np.all(np.isfinite(yq)), f"case {case}"
        assert_monotone(x, y, yq, xq)


@pytest.mark.parametrize("name", NAMES)
def test_monotone_s_curve(name):
    """The S shape at the model's five points and at 21, and a sharper step."""
    for x in (VT, np.linspace(0.1, 1.1, 21)):
        for y in (s_curve(x), 1.0 - 0.14 * np.tanh((x - 0.55) / 0.04)):
            xq = dense(x)
            yq = interp.fit(name, x, y)(xq)
            assert_monotone(x, y, yq, xq)
            assert yq.max() <= y.max() * (1 + 1e-14) and yq.min() >= y.min() * (1 - 1e-14)


@pytest.mark.parametrize("name", NAMES)
def test_constant(name):
    y = np.full(5, 0.815)
    xq = dense(VT)
    assert np.allclose(interp.fit(name, VT, y)(xq), 0.815, rtol=1e-15, atol=0)


@pytest.mark.parametrize("name", NAMES)
def test_falling(name):
    """Frequency falls with Vtune: the curve falls, and agrees at the points."""
    y = np.array([1.14, 1.12, 0.99, 0.88, 0.86])
    xq = dense(VT)
    yq = interp.fit(name, VT, y)(xq)
    assert np.all(np.diff(yq) <= 1e-15)
    assert np.allclose(interp.fit(name, VT, y)(VT), y, rtol=1e-13)


@pytest.mark.parametrize("name", ["linear", "pchip", "steffen"])
def test_line_kept(name):
    """Data on a line: the curve is that line."""
    x = np.array([0.0, 0.3, 1.0, 1.2, 2.0])
    y = 2.0 - 0.5 * x
    xq = dense(x, 17)
    assert np.allclose(interp.fit(name, x, y)(xq), 2.0 - 0.5 * xq, rtol=0, atol=1e-14)


def test_pchip_slopes_by_hand():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert np.allclose(interp.pchip_slopes(x, np.array([0.0, 1.0, 3.0, 3.5])), [1.0, 1.5, 1.25, 0.5])
    # a local extremum and a flat piece: zero slopes
    assert np.allclose(interp.pchip_slopes(x, np.array([0.0, 1.0, 0.5, 0.5])), [1.0, 0.0, 0.0, 0.0])
    # the circle: alpha = 1, beta = 5 on the first piece, cut to radius 3
    m = interp.pchip_slopes(x[:3], np.array([0.0, 1.0, 10.0]))
    assert np.allclose(m, [3 / np.sqrt(26), 15 / np.sqrt(26), 9.0])


def test_steffen_slopes_by_hand():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    # inside: 2 min(1, 2, 0.75) = 1.5 and 2 min(2, 0.5, 0.625) = 1.0; ends: p_0 = 0.5,
    # p_3 = 0.5 * 1.5 - 2 * 0.5 < 0, so 0
    assert np.allclose(interp.steffen_slopes(x, np.array([0.0, 1.0, 3.0, 3.5])), [0.5, 1.5, 1.0, 0.0])
    # a flat tail: the first point keeps p_0 = 1 * 1.5 - 0 * 0.5 = 1.5, the rest 0
    assert np.allclose(interp.steffen_slopes(x, np.array([0.0, 1.0, 1.0, 1.0])), [1.5, 0.0, 0.0, 0.0])
    # an end slope cut to twice its secant: p_0 = 1 * 1.5 - (-10) * 0.5 = 6.5 > 2, so 2;
    # the other end keeps p_2 = -10 * 1.5 - 1 * 0.5 = -15.5 (within twice -10)
    m = interp.steffen_slopes(x[:3], np.array([0.0, 1.0, -9.0]))
    assert np.allclose(m, [2.0, 0.0, -15.5])


def test_steffen_slopes_as_cases():
    """Inside, the min form agrees with Steffen's cases: 0 where the secants differ in sign
    or one is 0; 2 a min(|d_k-1|, |d_k|) where |p_k| exceeds twice either (a their sign);
    else p_k. 1000 random data sets, uneven x, either direction."""
    rng = np.random.default_rng(1990)
    for _ in range(1000):
        x = np.cumsum(rng.uniform(0.05, 1.0, 6))
        y = rng.normal(size=6) * (rng.uniform(size=6) > 0.1)
        h, d = np.diff(x), np.diff(y) / np.diff(x)
        m = interp.steffen_slopes(x, y)
        for k in range(1, 5):
            p = (d[k - 1] * h[k] + d[k] * h[k - 1]) / (h[k - 1] + h[k])
            if d[k - 1] * d[k] <= 0:
                want = 0.0
            elif abs(p) > 2 * abs(d[k - 1]) or abs(p) > 2 * abs(d[k]):
                want = 2 * np.sign(d[k]) * min(abs(d[k - 1]), abs(d[k]))
            else:
                want = p
            assert m[k] == pytest.approx(want, rel=1e-12, abs=1e-15)


def test_c_candidates_are_cubics_in_c():
    """pchip_c and steffen_c: 1/f^2 of the curve is the cubic of 1/f^2 of the points."""
    y = s_curve(VT)
    c = 1 / y**2
    xq = dense(VT, 9)
    for name, base in (("pchip_c", "pchip"), ("steffen_c", "steffen")):
        assert np.allclose(1 / interp.fit(name, VT, y)(xq) ** 2, interp.fit(base, VT, c)(xq), rtol=1e-13)


@pytest.mark.parametrize("name", NAMES)
def test_outside_refused(name):
    f = interp.fit(name, VT, s_curve(VT))
    for xq in (0.0999, 1.1001, np.nan):
        with pytest.raises(ValueError):
            f(np.array([xq]))


def test_bad_data_refused():
    with pytest.raises(ValueError):
        interp.pchip_slopes(np.array([0.1, 0.1, 0.6]), np.array([1.0, 0.9, 0.8]))
    with pytest.raises(ValueError):
        interp.pchip_c_slopes(VT, np.array([1.0, 0.9, 0.0, -0.1, -0.2]))
