"""The model's parameters from its block decks: parsing, rational fits, sections, curves.

Every function raises FitError on input it cannot use (missing or garbled lines, a fit that does
not converge or misses its tolerance), so that the model bench exits non-zero rather than run on a
guess. Frequencies in Hz, responses complex.
"""
import math
import re

import numpy as np


class FitError(RuntimeError):
    pass


# ---- parsing ----
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    """Lines 'model TAG v1 v2 ...' of a deck's log -> {TAG: [[v1, v2, ...], ...]}; garbled -> FitError."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("model ") or " = " in line:
            continue
        parts = line.split()
        vals = []
        for p in parts[2:]:
            if not re.fullmatch(_NUM, p):
                raise FitError(f"garbled model line: {line!r}")
            vals.append(float(p))
        if not vals:
            raise FitError(f"model line without values: {line!r}")
        out.setdefault(parts[1], []).append(vals)
    return out


def table(data, tag, ncols, nrows=None):
    """The rows of TAG as an array of ncols columns; missing or short -> FitError."""
    rows = data.get(tag)
    if not rows:
        raise FitError(f"no '{tag}' lines")
    if any(len(r) != ncols for r in rows):
        raise FitError(f"'{tag}' lines must have {ncols} values")
    if nrows is not None and len(rows) != nrows:
        raise FitError(f"'{tag}': {len(rows)} lines, expected {nrows}")
    return np.array(rows)


# ---- rational fits ----
def fit_rational(f, h, nz, npole, iters=30):
    """H(s) ~ (b0 + b1 s + ... ) / (1 + a1 s + ...) by Sanathanan-Koerner iteration, s = j 2 pi f.

    Returns (zeros, poles, k) with H(s) = k prod(s - z) / prod(s - p), poles in the left half
    plane. Raises FitError on a non-finite result or an unstable pole; how well it fits is
    fit_checked's to judge."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.size < nz + npole + 2 or not np.all(np.isfinite(h)):
        raise FitError("too few or non-finite points for the fit")
    w0 = 2 * np.pi * np.max(f)
    s = 1j * 2 * np.pi * f / w0
    wt = np.ones_like(s)
    prev = None
    for _ in range(iters):
        cols = [s ** i for i in range(nz + 1)] + [-h * s ** i for i in range(1, npole + 1)]
        a = np.array(cols).T * (wt / np.abs(h))[:, None]
        rhs = h * wt / np.abs(h)
        big = np.vstack([a.real, a.imag])
        y = np.concatenate([rhs.real, rhs.imag])
        x, *_ = np.linalg.lstsq(big, y, rcond=None)
        b = x[:nz + 1]
        den = np.concatenate([[1.0], x[nz + 1:]])
        d = np.polyval(den[::-1], s)
        wt = 1 / np.abs(d)
        if not np.all(np.isfinite(x)):
            raise FitError("rational fit did not converge")
        if prev is not None and np.allclose(x, prev, rtol=1e-7, atol=1e-12):
            break
        prev = x
    zeros = np.roots(b[::-1]) * w0 if nz > 0 else np.array([])
    poles = np.roots(den[::-1]) * w0
    if np.any(poles.real >= 0):
        raise FitError(f"rational fit gave an unstable pole: {poles}")
    k = b[-1] / den[-1] * w0 ** (npole - nz)
    return zeros, poles, k


def eval_zpk(f, zeros, poles, k):
    s = 1j * 2 * np.pi * np.asarray(f, float)
    h = np.full(s.shape, k, complex)
    for z in zeros:
        h = h * (s - z)
    for p in poles:
        h = h / (s - p)
    return h


def fit_error(f, h, zpk):
    """Largest |fit / data - 1| over the points."""
    return float(np.max(np.abs(eval_zpk(f, *zpk) / np.asarray(h) - 1)))


def fit_checked(f, h, nz, npole, tol, what):
    """fit_rational, refused unless the fit is within tol of every point."""
    zpk = fit_rational(f, h, nz, npole)
    err = fit_error(f, h, zpk)
    if err > tol:
        raise FitError(f"{what}: rational fit misses by {err:.3f} (tolerance {tol})")
    return zpk


def dc_gain(zpk):
    z, p, k = zpk
    return complex(k * np.prod(-z) / np.prod(-p)) if len(z) or len(p) else complex(k)


# ---- sections for the model (bilinear transform at the model's step) ----
def _pairs(roots):
    """Group roots into conjugate pairs and reals, two reals to a group."""
    roots = list(roots)
    cplx = [r for r in roots if abs(r.imag) > 1e-9 * max(1.0, abs(r))]
    real = sorted([r.real for r in roots if r not in cplx])
    groups = [[r, np.conj(r)] for r in cplx if r.imag > 0]
    while real:
        groups.append(real[:2])
        real = real[2:]
    return groups


def _poly(roots):
    c = np.array([1.0 + 0j])
    for r in roots:
        c = np.convolve(c, [1.0, -r])
    return c.real


def _bilinear2(num, den, fs):
    """Second-order (or lower) analog section N(s)/D(s) -> digital (b0 b1 b2, a1 a2), a0 = 1."""
    c = 2 * fs
    n = np.zeros(3)
    d = np.zeros(3)
    n[3 - len(num):] = num
    d[3 - len(den):] = den
    # s^2 -> c^2 (1 - q)^2, s -> c (1 - q^2), 1 -> (1 + q)^2, q = 1/z
    basis = [np.array([1, -2, 1]) * c * c, np.array([1, 0, -1]) * c, np.array([1, 2, 1])]
    bz = n[0] * basis[0] + n[1] * basis[1] + n[2] * basis[2]
    az = d[0] * basis[0] + d[1] * basis[1] + d[2] * basis[2]
    return list(bz / az[0]), list(az[1:] / az[0])


def sections(zpk, fs, nsec=3):
    """A fitted H(s) as nsec digital biquads [b0, b1, b2, a1, a2]; unused sections pass through."""
    zeros, poles, k = zpk
    pg = _pairs(poles)
    zg = _pairs(zeros)
    if len(pg) > nsec or len(zg) > nsec:
        raise FitError(f"{len(pg)} pole groups do not fit {nsec} sections")
    secs = []
    for i in range(nsec):
        num = _poly(zg[i]) if i < len(zg) else np.array([1.0])
        den = _poly(pg[i]) if i < len(pg) else np.array([1.0])
        b, a = _bilinear2(num, den, fs)
        secs.append(b + a)
    # overall gain: match the analog response at a low frequency
    f1 = fs / 1e4
    z1 = np.exp(1j * 2 * np.pi * f1 / fs)
    hd = 1.0
    for b0, b1, b2, a1, a2 in secs:
        hd *= (b0 + b1 / z1 + b2 / z1 ** 2) / (1 + a1 / z1 + a2 / z1 ** 2)
    ha = eval_zpk([f1], zeros, poles, k)[0]
    g = ha / hd
    if abs(g.imag) > 1e-6 * abs(g):
        raise FitError("sections: the gain is not real")
    secs[0][:3] = [x * g.real for x in secs[0][:3]]
    return secs


def sections_response(secs, f, fs):
    z = np.exp(1j * 2 * np.pi * np.asarray(f, float) / fs)
    h = np.ones(z.shape, complex)
    for b0, b1, b2, a1, a2 in secs:
        h *= (b0 + b1 / z + b2 / z ** 2) / (1 + a1 / z + a2 / z ** 2)
    return h


# ---- large-signal curves ----
def curve(x, y, grid):
    """A measured transfer y(x) as F on grid, normalised: F(0) = 0, F'(0) = 1 (slope at 0 from a
    least-squares line over the points within 5 % of the span of 0). Returns (F, slope)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 8 or not np.all(np.isfinite(y)):
        raise FitError("curve: too few or non-finite points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if grid[0] < x[0] - 1e-12 or grid[-1] > x[-1] + 1e-12:
        raise FitError(f"curve: grid {grid[0]:g}..{grid[-1]:g} outside the data {x[0]:g}..{x[-1]:g}")
    span = x[-1] - x[0]
    near = np.abs(x) <= 0.05 * span
    if near.sum() < 3:
        raise FitError("curve: too few points near 0")
    slope, y0 = np.polyfit(x[near], y[near], 1)
    if slope == 0:
        raise FitError("curve: zero slope at 0")
    fy = (np.interp(grid, x, y) - y0) / slope
    return fy, slope


def odd(grid, fy):
    """The odd part of a curve on a grid symmetric about 0."""
    g = np.asarray(grid)
    if not np.allclose(g, -g[::-1]):
        raise FitError("odd: grid not symmetric")
    return (np.asarray(fy) - np.asarray(fy)[::-1]) / 2


def two_ramps(x, y, grid):
    """A curve read from both ramps of a triangle: each ramp's points interpolated on the grid,
    then averaged, so that a lag shifts the two ramps oppositely and cancels."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    turn = int(np.argmax(x)) if x[0] < x[len(x) // 2] else int(np.argmin(x))
    if turn in (0, len(x) - 1):
        raise FitError("two_ramps: no turning point")
    parts = [(x[:turn + 1], y[:turn + 1]), (x[turn:], y[turn:])]
    ys = []
    for xp, yp in parts:
        o = np.argsort(xp)
        xp, yp = xp[o], yp[o]
        if grid[0] < xp[0] - 1e-12 or grid[-1] > xp[-1] + 1e-12:
            raise FitError("two_ramps: a ramp does not cover the grid")
        ys.append(np.interp(grid, xp, yp))
    return (ys[0] + ys[1]) / 2
