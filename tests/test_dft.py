"""Tests of the coherent-DFT post script (benches/dft.py) on synthetic runs.

The run.log window lines are the cases in tests/cases/dft/; the waveforms are written here from
closed forms, so every expected figure is known exactly: a tone of known off, on and leakage
phasors, a 500 MHz clock and an fLO phase line. The script must print the right rejection and
power, and must stop with an error (never a figure) on a window that is not coherent, a missing
window, windows that start at different phases of the tone, an unknown mode, a missing clock, a
clock generator held in reset, a missing file, or a window that is not stationary (DR13): a tone
on a decaying offset, a tone whose amplitude is still falling, a drifting leak, an off window
still moving.
"""
import math
import os
import shutil

import pytest
from posthelp import ROOT, run_post

CASES = os.path.join(ROOT, "tests", "cases", "dft")
FCLK, FLO, VDD = 500e6, 62.5e6, 1.2


def square(t, f, delay=0.0):
    return VDD if ((t - delay) * f) % 1.0 < 0.5 else 0.0


def write_run(tmp, case, deck, wave, stop, clock=True, phase=True, dt=10e-12):
    shutil.copy(os.path.join(CASES, case), os.path.join(tmp, "run.log"))
    with open(os.path.join(tmp, deck + ".dat"), "w") as f:
        n = int(round(stop / dt))
        for i in range(n + 1):
            t = i * dt
            outp, outn, ep, en, ivdd = wave(t)
            clk = square(t, FCLK) if clock else 0.0
            ph = square(t, FLO, 1e-9) if phase else 0.0
            cols = [outp, outn, ep, en, ivdd, clk, ph]
            f.write(" ".join(f"{t:.6e} {v:.9e}" for v in cols) + "\n")


def run(tmp, *args):
    return run_post("dft.py", tmp, *args, SIGNOFF_VDD=str(VDD))


W = 2 * math.pi * FLO
T_TONE, T_OFF = 176e-9, 336e-9  # the tone starts; en -> 0 (tests/cases/dft/notch.log)


def notch_wave(t, extra=lambda t: 0.0, k=1):
    """leak 1 mV at 30 deg (en = 1 only), tone 100 mV peak differential off, 5 mV residual on,
    at k*fLO; extra(t) is added to the differential output."""
    w = k * W
    leak = 1e-3 * math.cos(w * t - math.radians(30)) if t < T_OFF else 0.0
    if t < T_TONE:
        tone = 0.0
    elif t < T_OFF:
        tone = 5e-3 * math.cos(w * t + 1.0)
    else:
        tone = 100e-3 * math.cos(w * t + 2.0)
    v = leak + tone + extra(t)
    ivdd = -40e-3 if t < T_OFF else -39e-3
    return 0.6 + v / 2, 0.6 - v / 2, 0.0, 0.0, ivdd


def test_notch_figures(tmp_path):
    write_run(tmp_path, "notch.log", "notch", notch_wave, 400e-9)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc == 0, out
    assert figs["rej_db"] == pytest.approx(20 * math.log10(100 / 5), abs=0.05)
    assert figs["leak_dbv"] == pytest.approx(20 * math.log10(1e-3), abs=0.1)
    assert figs["floor_margin_db"] == pytest.approx(20 * math.log10(5), abs=0.1)
    assert figs["power_mw"] == pytest.approx(48.0, rel=1e-3)


@pytest.mark.parametrize("case,says", [
    ("notch_incoherent.log", "not coherent"),
    ("notch_nowindow.log", "window 'off' missing"),
    ("notch_badmode.log", "unknown mode"),
    ("notch_misaligned.log", "not the same phase"),
])
def test_notch_refuses_bad_windows(tmp_path, case, says):
    write_run(tmp_path, case, "notch", notch_wave, 400e-9)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc != 0 and says in out and "rej_db" not in figs


def test_missing_clock(tmp_path):
    write_run(tmp_path, "notch.log", "notch", notch_wave, 400e-9, clock=False)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc != 0 and "missing or wrong clock" in out and not figs


def test_clock_generator_in_reset(tmp_path):
    write_run(tmp_path, "notch.log", "notch", notch_wave, 400e-9, phase=False)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc != 0 and "clock generator not running" in out and not figs


def test_missing_file(tmp_path):
    shutil.copy(os.path.join(CASES, "notch.log"), tmp_path / "run.log")
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc != 0 and "missing file" in out and not figs


def test_gain40(tmp_path):
    def wave(t):
        e1 = 20e-3 * math.cos(2 * math.pi * 22.5e6 * t)
        e2 = 20e-3 * math.cos(2 * math.pi * 102.5e6 * t + 0.3)
        out = 4.0 * e1 + 3.0 * e2  # 12.04 dB and 9.54 dB
        return 0.6 + out / 2, 0.6 - out / 2, e1 / 2 + e2 / 2, -e1 / 2 - e2 / 2, -40e-3
    write_run(tmp_path, "gain40.log", "gain40", wave, 480e-9, dt=20e-12)
    rc, figs, out = run(tmp_path, "gain40", "gain40")
    assert rc == 0, out
    assert figs["gain_lo_db"] == pytest.approx(20 * math.log10(4), abs=0.05)
    assert figs["gain_hi_db"] == pytest.approx(20 * math.log10(3), abs=0.05)
    assert figs["gain_db"] == pytest.approx(20 * math.log10(3), abs=0.05)


def test_notch3_spur(tmp_path):
    """k = 3: the rejection at 3fLO, and a 2 mV 5fLO spur in the on window reported."""
    spur = lambda t: 2e-3 * math.cos(5 * W * t + 0.4) if T_TONE <= t < T_OFF else 0.0
    write_run(tmp_path, "notch3.log", "notch3", lambda t: notch_wave(t, spur, k=3), 400e-9, dt=5e-12)
    rc, figs, out = run(tmp_path, "notch", "notch3")
    assert rc == 0, out
    assert figs["rej_db"] == pytest.approx(20 * math.log10(100 / 5), abs=0.05)
    assert figs["spur5_dbv"] == pytest.approx(20 * math.log10(2e-3), abs=0.1)
    assert figs["spur5_over_res_db"] == pytest.approx(20 * math.log10(2 / 5), abs=0.1)


def test_settled_offset_passes(tmp_path):
    """a constant differential offset of 50 mV is no drift: the figures stand."""
    write_run(tmp_path, "notch.log", "notch", lambda t: notch_wave(t, lambda t: 50e-3), 400e-9)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc == 0, out
    assert figs["rej_db"] == pytest.approx(20 * math.log10(100 / 5), abs=0.05)


def decaying_offset(t):
    """100 mV of differential offset decaying with 100 ns from the tone's start (a slow node)."""
    return 0.1 * math.exp(-(t - T_TONE) / 100e-9) if t >= T_TONE else 0.1


def falling_tone(t):
    """the tone's amplitude still falling in the on window: 20 mV more, decaying with 40 ns."""
    if T_TONE <= t < T_OFF:
        return 20e-3 * math.exp(-(t - T_TONE) / 40e-9) * math.cos(W * t + 1.0)
    return 0.0


def drifting_leak(t):
    """the tone-free output at fLO growing through the leak window (0 to 2 mV over 32 ns)."""
    if 144e-9 <= t < T_TONE:
        return 2e-3 * (t - 144e-9) / 32e-9 * math.cos(W * t)
    return 0.0


def unsettled_off(t):
    """the off window still moving: 100 mV more at fLO decaying with 20 ns after en -> 0."""
    return 0.1 * math.exp(-(t - T_OFF) / 20e-9) * math.cos(W * t + 2.0) if t >= T_OFF else 0.0


@pytest.mark.parametrize("extra,says", [
    (decaying_offset, "mean drifts"),
    (falling_tone, "on window's residual changes"),
    (drifting_leak, "leak window changes"),
    (unsettled_off, "off window changes"),
])
def test_notch_refuses_unsettled_windows(tmp_path, extra, says):
    write_run(tmp_path, "notch.log", "notch", lambda t: notch_wave(t, extra), 400e-9)
    rc, figs, out = run(tmp_path, "notch", "notch")
    assert rc != 0 and "not stationary" in out and says in out and "rej_db" not in figs, out


def test_blocker(tmp_path):
    """small tones' gains 4 and 3 alone, 3.6 and 3 under the blocker (loss 0.915 dB); the blocker
    (1 V at fLO open loop) leaves 20 mV on against a 1 mV tone-free bin: 34.0 dB."""
    def wave(t):
        e1 = 20e-3 * math.cos(2 * math.pi * 25e6 * t)
        e2 = 20e-3 * math.cos(2 * math.pi * 100e6 * t + 0.3)
        blk_on = t >= 224e-9
        g1 = 3.6 if blk_on else 4.0
        leak = 1e-3 * math.cos(W * t + 0.2) if t < 400e-9 else 0.0
        if not blk_on:
            blk = 0.0
        elif t < 400e-9:
            blk = 20e-3 * math.cos(W * t + 1.0)
        else:
            blk = 1.0 * math.cos(W * t + 2.0)
        out = g1 * e1 + 3.0 * e2 + leak + blk
        return 0.6 + out / 2, 0.6 - out / 2, (e1 + e2) / 2, -(e1 + e2) / 2, -40e-3
    write_run(tmp_path, "blocker.log", "blocker", wave, 500e-9)
    rc, figs, out = run(tmp_path, "blocker", "blocker")
    assert rc == 0, out
    assert figs["blk_loss_db"] == pytest.approx(20 * math.log10(4 / 3.6), abs=0.02)
    assert figs["small_gain_25mhz_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figs["blk_rej_db"] == pytest.approx(20 * math.log10(1 / 20e-3), abs=0.05)
