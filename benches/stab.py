#!/usr/bin/env python3
"""Phase margins from the stab bench's loop gains (its `post` script).

Reads stab_LOOP.dat (wrdata of the return ratio T(f), positive real for negative feedback:
frequency, real, imaginary) from $SIGNOFF_DIR. A missing or unreadable file stops the script.
"""
import cmath
import math
import os

import wrdata

# each figure is the worst of its loops; cm: bb pair 0's CMFB, vcm: the canceler's CM loop (DR2)
FIGURES = [("pm_a_deg", ["a_dm", "a_cm"]), ("pm_tia_deg", ["tia_dm", "tia_cm"]),
           ("pm_cm_deg", ["cm"]), ("pm_vcm_deg", ["vcm"])]


def fail(msg):
    wrdata.fail("stab.py", msg)


def read(path):
    pts = []
    for row in wrdata.rows("stab.py", path, pairs=False):
        if len(row) < 3:
            fail(f"a line of {path} has {len(row)} columns, expected frequency, real, imaginary")
        f, re, im = row[:3]
        if math.isnan(re) or math.isnan(im):
            fail(f"NaN in {path} at {f:g} Hz")
        pts.append((f, complex(re, im)))
    if len(pts) < 20:
        fail(f"{path} has {len(pts)} points")
    return pts


def crossings(pts):
    """[(frequency, 180 - |arg T|)] at every |T| = 1 crossing, falling or rising (a loop with AC
    coupling is a band-pass and crosses twice)."""
    out = []
    for (f0, t0), (f1, t1) in zip(pts, pts[1:]):
        m0, m1 = abs(t0), abs(t1)
        if (m0 - 1) * (m1 - 1) < 0:
            a = math.log(m0) / (math.log(m0) - math.log(m1))
            f = math.exp(math.log(f0) + a * (math.log(f1) - math.log(f0)))
            t = t0 + a * (t1 - t0)
            out.append((f, 180 - abs(math.degrees(cmath.phase(t)))))
    return out


def margin(name, pts):
    """The loop's smallest margin; 0 for positive feedback that latches (|T| > 1 near 180 deg at the
    lowest frequency), 180 for a loop with no unity crossing."""
    t0 = pts[0][1]
    if abs(t0) > 1 and abs(math.degrees(cmath.phase(t0))) > 135:
        print(f"note: loop {name} is positive feedback with |T| = {abs(t0):.2f} at {pts[0][0]:g} Hz"
              .replace(" = ", " "))
        return 0.0
    cr = crossings(pts)
    for f, pm in cr:
        print(f"note: loop {name} crosses unity at {f / 1e6:.3f} MHz with {pm:.1f} deg of margin")
    peak = max(abs(t) for _, t in pts)
    print(f"loop_{name}_peak_db = {20 * math.log10(peak):.2f}")
    if not cr:
        print(f"note: loop {name} has no unity crossing (|T| < 1 at every frequency)")
        return 180.0
    return min(pm for _, pm in cr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    for fig, loops in FIGURES:
        pms = []
        for name in loops:
            pm = margin(name, read(os.path.join(folder, f"stab_{name}.dat")))
            print(f"loop_{name}_pm_deg = {pm:.2f}")
            pms.append(pm)
        print(f"{fig} = {min(pms):.2f}")


if __name__ == "__main__":
    main()
