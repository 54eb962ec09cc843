"""Tests of the model's fitting and figure code (model/fit.py, model/bench.py) on signals with known
answers. Each is tight enough to catch a factor of 2 or a swapped sign; every worst-pick is fed
unequal values in both orders; missing or garbled input must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

F = np.logspace(6, np.log10(1.25e9), 40)


def zpk_of(k, poles_hz, zeros_hz=()):
    return (np.array([-2 * np.pi * z for z in zeros_hz], complex),
            np.array([-2 * np.pi * p for p in poles_hz], complex), k)


# ---- parsing ----
def test_parse_reads_values_and_skips_figures():
    d = fit.parse("model zb 0 1e4 2226.2 -29.0\nmodel_ok = 1\nnoise\nmodel zb 1 1e4 2200 -28\n")
    assert d["zb"] == [[0, 1e4, 2226.2, -29.0], [1, 1e4, 2200.0, -28.0]]


@pytest.mark.parametrize("text", ["model zb 0 1e4 2226.Note: gmin\n", "model zb\n", "model zt 0 1e6 nan 3\n"])
def test_parse_refuses_garbled(text):
    with pytest.raises(fit.FitError):
        fit.parse(text)


def test_table_refuses_missing_short_and_miscounted():
    d = fit.parse("model a 1 2\nmodel a 3 4\n")
    assert fit.table(d, "a", 2).shape == (2, 2)
    with pytest.raises(fit.FitError):
        fit.table(d, "b", 2)
    with pytest.raises(fit.FitError):
        fit.table(d, "a", 3)
    with pytest.raises(fit.FitError):
        fit.table(d, "a", 2, nrows=3)


# ---- rational fits ----
@pytest.mark.parametrize("k", [2226.0, -4.6e-3])
def test_fit_recovers_poles_gain_and_sign(k):
    true = zpk_of(k * (2 * np.pi * 0.77e6) * (2 * np.pi * 245e6), (0.77e6, 245e6))
    h = fit.eval_zpk(F, *true)
    z, p, kk = fit.fit_checked(F, h, 0, 2, 1e-3, "test")
    assert fit.dc_gain((z, p, kk)).real == pytest.approx(k, rel=1e-3)
    assert sorted(-p.real / 2 / np.pi) == pytest.approx([0.77e6, 245e6], rel=1e-3)


def test_fit_recovers_a_right_half_plane_zero():
    true = zpk_of(1.0, (0.77e6, 245e6, 2.5e9), ())
    z0 = 2 * np.pi * 709e6  # a zero at +709 MHz: delay-like, as bb's
    true = (np.array([z0]), true[1], -np.prod(-true[1]).real / z0)
    h = fit.eval_zpk(F, *true)
    z, p, k = fit.fit_checked(F, h, 1, 3, 1e-3, "test")
    assert z[0].real / 2 / np.pi == pytest.approx(709e6, rel=1e-3)
    assert fit.dc_gain((z, p, k)).real == pytest.approx(1.0, rel=1e-3)


def test_fit_refuses_a_poor_fit_and_bad_input():
    h = fit.eval_zpk(F, *zpk_of((2 * np.pi * 1e6) * (2 * np.pi * 1e8), (1e6, 1e8)))
    with pytest.raises(fit.FitError):
        fit.fit_checked(F, h, 0, 1, 0.01, "one pole for two")
    with pytest.raises(fit.FitError):
        fit.fit_rational(F, np.full(F.shape, np.nan), 0, 1)
    with pytest.raises(fit.FitError):
        fit.fit_rational(F[:2], h[:2], 0, 1)


def test_sections_follow_the_analog_response():
    fs = 16e9
    true = zpk_of(4.0 * (2 * np.pi * 300e6) ** 2, (300e6, 300e6), ())
    secs = fit.sections(true, fs, nsec=2)
    f = np.array([1e6, 62.5e6, 200e6])
    hd = fit.sections_response(secs, f, fs)
    ha = fit.eval_zpk(f, *true)
    assert np.max(np.abs(hd / ha - 1)) < 0.01
    assert hd[0].real == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.sections(zpk_of(1.0, (1e6, 2e6, 3e6, 4e6, 5e6)), fs, nsec=2)


# ---- curves ----
def test_curve_normalises_slope_and_keeps_shape():
    x = np.linspace(-0.2, 0.2, 81)
    grid = np.linspace(-0.15, 0.15, 31)
    fy, slope = fit.curve(x, 2 * x + 0.5 * x ** 3, grid)
    assert slope == pytest.approx(2.0, rel=2e-3)
    assert fy == pytest.approx(grid + 0.25 * grid ** 3, abs=2e-4)
    fy2, slope2 = fit.curve(x, -2 * x, grid)
    assert slope2 == pytest.approx(-2.0, rel=1e-6) and fy2 == pytest.approx(grid, abs=1e-9)


def test_curve_refuses_a_grid_beyond_the_data_and_too_few_points():
    x = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(fit.FitError):
        fit.curve(x, x, np.linspace(-0.2, 0.2, 11))
    with pytest.raises(fit.FitError):
        fit.curve(x[:5], x[:5], np.linspace(-0.01, 0.01, 3))


def test_odd_part_and_two_ramps():
    grid = np.linspace(-1, 1, 21)
    assert fit.odd(grid, grid + grid ** 2) == pytest.approx(grid, abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.odd(np.linspace(0, 1, 5), np.zeros(5))
    # a triangle read with a lag: the rising ramp sees y(x - d), the falling one y(x + d)
    xs = np.concatenate([np.linspace(-1, 1, 201), np.linspace(1, -1, 201)[1:]])
    d = 0.02
    ys = np.concatenate([np.linspace(-1, 1, 201) - d, np.linspace(1, -1, 201)[1:] + d])
    g = np.linspace(-0.9, 0.9, 19)
    assert fit.two_ramps(xs, ys, g) == pytest.approx(g, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.two_ramps(np.linspace(-1, 1, 50), np.linspace(-1, 1, 50), g)


# ---- amp_a's two-port ----
def test_amp_params_recover_a_known_two_port():
    par = dict(rs=25.0, cb=1e-9, gf=1.04e-3, cf=0.26e-12, cin=0.62e-12, gm=0.0837,
               zpk_o=(np.array([-2 * np.pi * 150e6, -2 * np.pi * 800e6, -2 * np.pi * 5e9], complex),
                      np.array([-2 * np.pi * 120e6, -2 * np.pi * 2e9, -2 * np.pi * 9e9], complex), 0.0123))
    f = np.logspace(6, np.log10(1.25e9), 32)
    z, av = bench.amp_response(par, f)
    w = 2 * np.pi * f
    zin = 1 / ((par["gf"] + 1j * w * par["cf"]) * (1 - av) + 1j * w * par["cin"])
    lines = [f"model ea {a} {b.real} {b.imag} {c.real} {c.imag} 0 0" for a, b, c in zip(f, av, zin)]
    lines += [f"model zo {a} {b.real} {b.imag}" for a, b in zip(f, z)]
    got, err = bench.amp_params(fit.parse("\n".join(lines)))
    for key in ("gf", "cf", "cin", "gm"):
        assert got[key] == pytest.approx(par[key], rel=1e-3), key
    assert err < 1e-3


# ---- figures ----
def test_phasor_and_stationarity():
    t = np.arange(4096) * 62.5e-12
    x = 0.3 * np.cos(2 * np.pi * 62.5e6 * t - 0.4)
    p = bench.phasor(t, x, 62.5e6)
    assert abs(p) == pytest.approx(0.3, rel=1e-6) and np.angle(p) == pytest.approx(-0.4, abs=1e-6)
    assert abs(bench.steady(t, x, 62.5e6, 0.1, "test")) == pytest.approx(0.3, rel=1e-6)
    drift = x * (1 + 0.2 * t / t[-1])
    with pytest.raises(bench.BenchError):
        bench.steady(t, drift, 62.5e6, 0.5, "drifting")


def test_worst_loss_picks_the_larger_in_either_order():
    ref = [1.0, 1.0]
    assert bench.worst_loss(ref, [10 ** (-0.3 / 20), 10 ** (-1.2 / 20)]) == pytest.approx(1.2)
    assert bench.worst_loss(ref, [10 ** (-1.2 / 20), 10 ** (-0.3 / 20)]) == pytest.approx(1.2)
    with pytest.raises(bench.BenchError):
        bench.worst_loss(ref, [1.0])


def loop_side(l0, fb, tau, offs):
    return [l0 / (1 + 1j * x / fb) * np.exp(-2j * np.pi * x * tau) for x in offs]


def test_crossover_and_margin_against_a_hand_loop():
    # L = 40 / (1 + j x / 0.5 MHz), no delay: |L| = 1 at x = 0.5 MHz sqrt(1599), phase -88.6 deg
    offs = np.linspace(1e6, 60e6, 200)
    side = loop_side(40, 0.5e6, 0.0, offs)
    ph = math.degrees(bench.crossover(side))
    assert ph == pytest.approx(-math.degrees(math.atan(math.sqrt(1599))), abs=0.2)
    worse = loop_side(40, 0.5e6, 4e-9, offs)  # 4 ns: 28.8 deg more at 20 MHz
    assert bench.margin(side, worse) == pytest.approx(bench.margin(worse, side))
    assert bench.margin(side, worse) < 180 - 88.6 - 20
    with pytest.raises(bench.BenchError):
        bench.crossover(loop_side(0.5, 0.5e6, 0, offs))


# ---- the bench itself ----
def test_bench_refuses_to_run_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "model", "bench.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_HEADER" in r.stderr
