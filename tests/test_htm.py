"""Tests of the harmonic transfer matrix (model/htm.py) against hand values.

Hand values (N = 8): A(lN +- k) = sinc(l +- k/N) worked out on paper from sin(pi x)/(pi x):
A1 = sin(pi/8)/(pi/8) = 0.9745, A7 = sin(7pi/8)/(7pi/8) = 0.1392, A9 = |sin(9pi/8)|/(9pi/8) = 0.1083,
A3 = sin(3pi/8)/(3pi/8) = 0.7842, A5 = sin(5pi/8)/(5pi/8) = 0.4705. Floors with flat filters:
r = (1 - A_k^2)/A_k^2 = 0.053 (k = 1) and 0.626 (k = 3), giving 26.0 dB and 8.3 dB.
A swapped k and N (sinc(l + N/k)) or a wrong N moves every one of these values.
"""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import htm  # noqa: E402


@pytest.mark.parametrize("l,k,hand", [
    (0, 1, 0.9745),   # A1
    (-1, 1, 0.1392),  # A7: m = 1 - 8
    (1, 1, 0.1083),   # A9: m = 1 + 8
    (0, 3, 0.7842),   # A3
    (-1, 3, 0.4705),  # A5: m = 3 - 8
])
def test_amplitudes_against_hand_values(l, k, hand):
    assert abs(htm.amplitude(l, k, 8)) == pytest.approx(hand, abs=5e-5)


def test_harmonic_numbers():
    assert [htm.harmonic(l, 1, 8) for l in (-1, 0, 1)] == [-7, 1, 9]
    assert [htm.harmonic(l, 3, 8) for l in (-1, 0, 1)] == [-5, 3, 11]


def test_image_ratio_flat():
    assert htm.flat_image_ratio(1) == pytest.approx(0.0530, abs=5e-4)
    assert htm.flat_image_ratio(3) == pytest.approx(0.626, abs=5e-3)
    # the harmonic sum and the closed form agree (sum_l sinc^2(l + x) = 1)
    for k in (1, 3):
        assert htm.image_ratio(k).real == pytest.approx(htm.flat_image_ratio(k), rel=2e-3)


@pytest.mark.parametrize("k,hand_db", [(1, 26.0), (3, 8.3)])
def test_floor_flat_filters(k, hand_db):
    assert htm.floor_db(k) == pytest.approx(hand_db, abs=0.05)


def test_rejection_tends_to_floor():
    for k in (1, 3):
        assert htm.rejection_db(1e6, k) == pytest.approx(htm.floor_db(k), abs=0.01)
        assert htm.rejection_db(30, k) < htm.floor_db(k)
        assert htm.rejection_db(0, k) == pytest.approx(0.0, abs=1e-9)


def test_rf_pole_cuts_the_images():
    flat = htm.floor_db(3)
    filtered = htm.floor_db(3, poles_hz=(250e6,))
    assert filtered > flat


def test_baseband_equivalent_against_the_architecture():
    # architecture, loop budget: L0 = 40, fb = 0.4 MHz, phi0 = 15 deg, tau = 0.6 ns
    peak, skirt, depth = htm.baseband_figures(40, 0.4e6, 15)
    assert peak == pytest.approx(0.84, abs=0.02)
    assert skirt == pytest.approx(-0.99, abs=0.02)
    assert depth == pytest.approx(32.2, abs=0.1)
    # L0 = 30, phi0 = 30 deg already peaks 1.7 dB
    assert htm.baseband_figures(30, 0.45e6, 30)[0] == pytest.approx(1.7, abs=0.05)


def test_sinc_is_normalised():
    assert htm.sinc(0) == 1.0
    assert htm.sinc(0.5) == pytest.approx(2 / math.pi)


# ---- both sidebands over 0-250 MHz (DR20) ----

@pytest.mark.parametrize("k,l0", [(1, 30), (3, 15)])
def test_closed_loop_at_the_notch_is_the_rejection(k, l0):
    """T(k fLO) with both sidebands and every image equals 1 / rejection of the harmonic sums."""
    t = htm.closed_loop(k * 62.5e6, l0, k, 0.4e6)
    assert 1 / abs(t) == pytest.approx(htm.rejection(l0, k, l_terms=20), rel=2e-3)


def test_rotation_lifts_the_band_below_flo():
    """DR20: one slot (45 deg) at L0 = 40, fb = 0.4 MHz, fLO = 50 MHz lifts the on/off gain below
    25 MHz by 3.9-6 dB: by hand at 10 MHz, L = 40 j [0.01 e^{j45} - 0.00667 e^{-j45}] = -0.47 +
    0.094j, |1/(1 + L)| = 1.86 (5.4 dB); the opposite rotation dips instead (1/1.47: -3.3 dB);
    with no rotation L = 0.133j by the same sum (-0.08 dB), and the harmonic images add ~0.15 dB."""
    up = 20 * math.log10(abs(htm.closed_loop(10e6, 40, 1, 0.4e6, flo_hz=50e6, psi_deg=45)))
    down = 20 * math.log10(abs(htm.closed_loop(10e6, 40, 1, 0.4e6, flo_hz=50e6, psi_deg=-45)))
    flat = 20 * math.log10(abs(htm.closed_loop(10e6, 40, 1, 0.4e6, flo_hz=50e6, psi_deg=0)))
    assert up == pytest.approx(5.4, abs=0.15)
    assert down == pytest.approx(-3.3, abs=0.15)
    assert abs(flat) < 0.3


def test_rf_phase_acts_alike_on_both_sidebands():
    """A loop phase from the RF path (a delay) does not lift the band below fLO as a rotation of
    the same angle at fLO does: 45 deg of delay at 50 MHz (2.5 ns) moves 10 MHz by < 1 dB."""
    t = htm.closed_loop(10e6, 40, 1, 0.4e6, flo_hz=50e6, delay_s=2.5e-9)
    assert abs(20 * math.log10(abs(t))) < 1.0


def test_sweep_figures_plan_point():
    """The plan's point (L0 = 30, fb = 0.4 MHz, no rotation, 0.6 ns): both-sideband peaking below
    1.5 dB and the +-40 MHz gain within 1 dB of off."""
    peak, skirt = htm.sweep_figures(30, 1, 0.4e6, delay_s=0.6e-9, points=101)
    assert peak < 1.5
    assert skirt > -1.0
