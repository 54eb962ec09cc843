"""Harmonic transfer matrix of the 8-path AFS-HRM canceler: the loop budget of the architecture.

Reference: W.-G. Ho, "Circuits and architectures for the implementation of broadband channelizers",
ch. 2 (synthesised LO spectrum, eq. 2.8) and ch. 3 (maximum achievable rejection, sec. 3.4.3).
The architecture's "Loop budget" section states the same equations; this file reads like them.

An AFS-HRM with N phases synthesising k*fLO has a sample-and-hold LO whose only lines sit at
(l*N + k)*fLO, l in Z, with amplitudes

    A(lN + k) = sinc(l + k/N),   sinc(x) = sin(pi x) / (pi x).

All those harmonics m = k + l*N fold to the same baseband, so the loop gain splits into
L_m = L0 * (A_m / A_k)^2 * H(m fLO) / H(k fLO), where L0 is the loop gain through m = k and H is
the response of the RF path (TIA CF pole, vout node, fbgm) and its delay. The input at k*fLO is
rejected by

    rejection = |1 + sum_{l != 0} L_m| / |1 + sum_l L_m|,

and as L0 -> infinity this tends to the floor r / (1 + r), r = sum_{l != 0} L_m / L0.
"""
import cmath
import math

N_PATHS = 8
L_TERMS = 2000  # harmonics l = -L_TERMS .. L_TERMS; the flat-filter sum converges as 1/l^2


def sinc(x):
    """sin(pi x) / (pi x), 1 at x = 0."""
    if x == 0:
        return 1.0
    return math.sin(math.pi * x) / (math.pi * x)


def amplitude(l, k, n=N_PATHS):
    """A(lN + k) = sinc(l + k/N): the synthesised LO's line at (l*N + k)*fLO (eq. 2.8)."""
    return sinc(l + k / n)


def harmonic(l, k, n=N_PATHS):
    """The harmonic number m = k + l*N that folds onto the notch of mode k."""
    return k + l * n


def rf_response(f_hz, poles_hz=(), delay_s=0.0):
    """H(f) of the RF part of the loop: first-order poles and a pure delay."""
    h = cmath.exp(-2j * math.pi * f_hz * delay_s)
    for fp in poles_hz:
        h /= 1 + 1j * f_hz / fp
    return h


def loop_gains(l0, k, n=N_PATHS, flo_hz=62.5e6, poles_hz=(), delay_s=0.0, phi0_deg=0.0,
               l_terms=L_TERMS):
    """L_m for l = -l_terms .. l_terms, as a dict {l: complex L_m}.

    l0 is |L0|; phi0_deg the loop phase at k*fLO after slot rotation (the rotation turns every
    harmonic m = k mod N alike). The RF response is normalised to its value at k*fLO, so phi0 is
    the whole loop phase at the notch.
    """
    ak = amplitude(0, k, n)
    hk = rf_response(k * flo_hz, poles_hz, delay_s)
    base = l0 * cmath.exp(1j * math.radians(phi0_deg))
    gains = {}
    for l in range(-l_terms, l_terms + 1):
        m = harmonic(l, k, n)
        a = amplitude(l, k, n)
        h = rf_response(abs(m) * flo_hz, poles_hz, delay_s)
        if m < 0:
            h = h.conjugate()
        gains[l] = base * (a / ak) ** 2 * h / hk
    return gains


def image_ratio(k, n=N_PATHS, **kw):
    """r = sum_{l != 0} L_m / L0 (complex when the RF path has poles or delay)."""
    g = loop_gains(1.0, k, n, **kw)
    return sum(v for l, v in g.items() if l != 0) / g[0]


def rejection(l0, k, n=N_PATHS, **kw):
    """|1 + sum_{l != 0} L_m| / |1 + sum_l L_m| (a ratio >= 1 when the notch works)."""
    g = loop_gains(l0, k, n, **kw)
    images = sum(v for l, v in g.items() if l != 0)
    return abs(1 + sum(g.values())) / abs(1 + images)


def rejection_db(l0, k, n=N_PATHS, **kw):
    return 20 * math.log10(rejection(l0, k, n, **kw))


def floor_db(k, n=N_PATHS, **kw):
    """The rejection as L0 -> infinity: -20 log10 |r / (1 + r)|."""
    r = image_ratio(k, n, **kw)
    return -20 * math.log10(abs(r / (1 + r)))


def flat_image_ratio(k, n=N_PATHS):
    """Closed form for flat filters: sum_l sinc^2(l + x) = 1, so r = (1 - A_k^2) / A_k^2."""
    ak = amplitude(0, k, n)
    return (1 - ak * ak) / (ak * ak)


def baseband_transfer(delta_hz, l0, fb_hz, phi0_deg=0.0, delay_s=0.6e-9):
    """Baseband equivalent of the closed loop at k*fLO + delta (architecture, loop budget):
    T = (1 + jx) / (1 + jx + L0 exp(j(phi0 - 2 pi delta tau))), x = delta / fb."""
    x = delta_hz / fb_hz
    lg = l0 * cmath.exp(1j * (math.radians(phi0_deg) - 2 * math.pi * delta_hz * delay_s))
    return (1 + 1j * x) / (1 + 1j * x + lg)


def baseband_figures(l0, fb_hz, phi0_deg=0.0, delay_s=0.6e-9, offset_hz=40e6, span_hz=125e6,
                     points=5001):
    """Peaking (dB above 0), gain at +-offset (the lower, dB) and depth at the centre (dB)."""
    peak = -1e9
    for i in range(points):
        d = -span_hz + 2 * span_hz * i / (points - 1)
        peak = max(peak, 20 * math.log10(abs(baseband_transfer(d, l0, fb_hz, phi0_deg, delay_s))))
    skirt = min(20 * math.log10(abs(baseband_transfer(s * offset_hz, l0, fb_hz, phi0_deg, delay_s)))
                for s in (-1, 1))
    depth = -20 * math.log10(abs(baseband_transfer(0.0, l0, fb_hz, phi0_deg, delay_s)))
    return peak, skirt, depth


def baseband_filter(delta_hz, fb_hz):
    """G(delta) = 1 / (1 + j delta / fb): the baseband RC pole, at a (signed) baseband frequency."""
    return 1 / (1 + 1j * delta_hz / fb_hz)


def _rf(x_hz, poles_hz, delay_s):
    """H at a signed frequency: H(-x) = conj(H(x)) for a real RF path."""
    h = rf_response(abs(x_hz), poles_hz, delay_s)
    return h if x_hz >= 0 else h.conjugate()


def closed_loop(f_hz, l0, k, fb_hz, n=N_PATHS, flo_hz=62.5e6, psi_deg=0.0, poles_hz=(),
                delay_s=0.0, l_terms=20):
    """On/off transfer T(f) of the canceler at an input frequency f, both sidebands (DR20).

    Each LO line c = k + lN (c < 0: a line at negative frequency) takes the input's positive-
    frequency part to the baseband at f - c*fLO, and the negative-frequency part to -f - c*fLO;
    each such baseband sees its own harmonic images (the notch's sum over m), and all of them
    return to the output at f:

        T(f) = 1 / (1 + sum_c [Q_c(f) + conj(Q_c(-f))]),
        Q_c(x) = L_c(x) / (1 + sum_{m != c} L_m(x - c fLO)),
        L_m(delta) = L0 (A_m / A_k)^2 H(m fLO + delta) / |H(k fLO)| G(delta) e^{j psi}.

    psi is the slot rotation (it acts with opposite signs on the two sidebands); the RF path's own
    phase lives in H. At f = k fLO this is 1 / rejection, the same figure as rejection()."""
    ak = amplitude(0, k, n)
    hk = abs(rf_response(k * flo_hz, poles_hz, delay_s))
    rot = cmath.exp(1j * math.radians(psi_deg))
    lines = [(harmonic(l, k, n), (amplitude(l, k, n) / ak) ** 2) for l in range(-l_terms, l_terms + 1)]

    def q(x):
        total = 0
        for c, wc in lines:
            delta = x - c * flo_hz
            g = baseband_filter(delta, fb_hz) * rot * l0 / hk
            lc = wc * _rf(x, poles_hz, delay_s) * g
            others = sum(wm * _rf(m * flo_hz + delta, poles_hz, delay_s) for m, wm in lines if m != c) * g
            total += lc / (1 + others)
        return total

    return 1 / (1 + q(f_hz) + q(-f_hz).conjugate())


def sweep_figures(l0, k, fb_hz, flo_hz=62.5e6, psi_deg=0.0, poles_hz=(), delay_s=0.0,
                  fmax_hz=250e6, points=251, offset_hz=40e6, l_terms=20):
    """Peaking (dB of |T| above 0 over 0-fmax, both sidebands) and the lower of the gains
    20 log10 |T| at k*fLO -+ offset (DR20)."""
    kw = dict(flo_hz=flo_hz, psi_deg=psi_deg, poles_hz=poles_hz, delay_s=delay_s, l_terms=l_terms)
    peak = max(20 * math.log10(abs(closed_loop(fmax_hz * (i + 0.5) / points, l0, k, fb_hz, **kw)))
               for i in range(points))
    skirt = min(20 * math.log10(abs(closed_loop(k * flo_hz + s * offset_hz, l0, k, fb_hz, **kw)))
                for s in (-1, 1))
    return peak, skirt


def main():
    for k in (1, 3):
        print(f"k = {k}: A_k = {amplitude(0, k):.4f}  r = {flat_image_ratio(k):.4f}  "
              f"floor = {floor_db(k):.2f} dB  rejection(L0 = 30) = {rejection_db(30, k):.2f} dB")
    peak, skirt, depth = baseband_figures(40, 0.4e6, 15)
    print(f"baseband equivalent, L0 = 40, fb = 0.4 MHz, phi0 = 15 deg, tau = 0.6 ns: peaking "
          f"{peak:.2f} dB, +-40 MHz {skirt:.2f} dB, centre {depth:.1f} dB")


if __name__ == "__main__":
    main()
