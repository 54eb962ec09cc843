#!/usr/bin/env python3
"""Single-bin DFT of the whole-circuit benches: the `post` script of notch, notch3, gain40, blocker.

Reads from $SIGNOFF_DIR the deck's DECK.dat (wrdata: time v(outp) v(outn) v(emfp) v(emfn) i(vdd)
v(clk) v(rp0)) and its run.log lines
    dft: fclk=5e8 k=1
    dft: window NAME START STOP F1 [F2 ...]     (times in s, tone frequencies in Hz)
Figures are differential, volts peak. A window that is not coherent or not stationary, a clock or
phase line that does not toggle at its rate, or a missing file or window stops the script with an
error, never a figure.
"""
import cmath
import math
import os
import sys

import wrdata

USAGE = "usage: dft.py notch|gain40|blocker DECKNAME (run with SIGNOFF_DIR set to the run folder)"
POINTS_PER_PERIOD = 64  # uniform resampling density of the highest frequency analysed
STATION_DB = 0.5        # largest change of a window's figure between its halves (DR13)
STATION_REL = 0.1       # largest leak change or drift error, as a share of the figure it bears on


def fail(msg):
    wrdata.fail("dft.py", msg)


def read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        fail(f"missing file {path}")
    head, windows = None, {}
    for line in open(path, errors="replace"):
        line = line.strip()
        if not line.startswith("dft:"):
            continue
        words = line.split()[1:]
        if words and words[0] == "window":
            if len(words) < 5:
                fail(f"unparsed window line: {line}")
            name = words[1]
            try:
                start, stop = float(words[2]), float(words[3])
                freqs = [float(w) for w in words[4:]]
            except ValueError:
                fail(f"unparsed window line: {line}")
            windows[name] = (start, stop, freqs)
        else:
            try:
                head = {k: float(v) for k, v in (w.split("=") for w in words)}
            except ValueError:
                fail(f"unparsed header line: {line}")
    if head is None or not {"fclk", "k"} <= set(head):
        fail("run.log has no 'dft: fclk=.. k=..' line")
    try:
        head["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to the corner's supply")
    return head, windows


def read_data(path):
    data = wrdata.rows("dft.py", path)
    if len(data) < 100:
        fail(f"{path} holds {len(data)} points: the run did not reach its windows")
    names = ["t", "outp", "outn", "emfp", "emfn", "ivdd", "clk", "ph"]
    for n, row in enumerate(data):
        if len(row) != len(names):
            fail(f"line {n + 1} of {path} has {len(row)} columns, expected {len(names)} ({' '.join(names)})")
    return {nm: [row[i] for row in data] for i, nm in enumerate(names)}


def interp(t, y, tq):
    """Linear interpolation of (t, y) at the sorted times tq."""
    out, j = [], 0
    for x in tq:
        while j < len(t) - 2 and t[j + 1] < x:
            j += 1
        t0, t1 = t[j], t[j + 1]
        a = 0.0 if t1 == t0 else (x - t0) / (t1 - t0)
        out.append(y[j] + a * (y[j + 1] - y[j]))
    return out


def crossings(t, y, level, start, stop):
    """Rising crossings of level within [start, stop]."""
    n = 0
    for i in range(1, len(t)):
        if start <= t[i] <= stop and y[i - 1] < level <= y[i]:
            n += 1
    return n


def bin_phasor(t, y, start, stop, f, fmax):
    """Single-bin DFT of y over [start, stop) at f, on a uniform grid: the peak phasor."""
    n = max(int(round((stop - start) * fmax * POINTS_PER_PERIOD)), 256)
    dt = (stop - start) / n
    tq = [start + (i + 0.5) * dt for i in range(n)]
    yq = interp(t, y, tq)
    re = sum(v * math.cos(2 * math.pi * f * x) for v, x in zip(yq, tq))
    im = -sum(v * math.sin(2 * math.pi * f * x) for v, x in zip(yq, tq))
    return complex(re, im) * 2 / n


def check_window(name, win, head, d):
    start, stop, freqs = win
    if not (d["t"][0] <= start < stop <= d["t"][-1]):
        fail(f"window {name} [{start:g}, {stop:g}] lies outside the run [{d['t'][0]:g}, {d['t'][-1]:g}]")
    span = stop - start
    flo = head["fclk"] / 8
    for f in freqs + [flo]:
        cycles = span * f
        if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
            fail(f"window {name} is not coherent: {cycles:.4f} periods of {f:g} Hz")
    vdd = head["vdd"]
    clk_edges = crossings(d["t"], d["clk"], vdd / 2, start, stop)
    want = span * head["fclk"]
    if abs(clk_edges - want) > 1.01:
        fail(f"window {name}: the clock has {clk_edges} rising edges, {want:.0f} expected (missing or wrong clock)")
    ph_edges = crossings(d["t"], d["ph"], vdd / 2, start, stop)
    if abs(ph_edges - span * flo) > 1.01:
        fail(f"window {name}: phase line rp0 has {ph_edges} rising edges, {span * flo:.0f} expected "
             "(clock generator not running: reset held or clock missing)")


def diff(d, a, b):
    return [x - y for x, y in zip(d[a], d[b])]


def db(x):
    return 20 * math.log10(x) if x > 0 else -400.0


def mean(t, y, start, stop):
    n = 1024
    tq = [start + (i + 0.5) * (stop - start) / n for i in range(n)]
    return sum(interp(t, y, tq)) / n


def halves(t, y, win, f, flo):
    """Phasors at f of the window's two halves and the drift error: the bin error that the change
    of the mean between the halves, taken as a ramp, puts at f."""
    start, stop, _ = win
    mid = (start + stop) / 2
    cycles = (mid - start) * flo
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        fail(f"a half of window [{start:g}, {stop:g}] is {cycles:.4f} LO periods: not whole (stationarity check)")
    p = [bin_phasor(t, y, a, b, f, f) for a, b in ((start, mid), (mid, stop))]
    slope = (mean(t, y, mid, stop) - mean(t, y, start, mid)) / (mid - start)
    return p[0], p[1], abs(slope) / (math.pi * f)


def notch(head, windows, d):
    for w in ("leak", "on", "off"):
        if w not in windows:
            fail(f"window '{w}' missing from run.log")
        check_window(w, windows[w], head, d)
    flo = head["fclk"] / 8
    f = head["k"] * flo
    for w in ("on", "off"):
        # the phasors compare only if every window starts at the same phase of k*fLO
        offset = (windows[w][0] - windows["leak"][0]) * f
        if abs(offset - round(offset)) > 1e-3:
            fail(f"window {w} starts {offset:.4f} periods of {f:g} Hz after leak: not the same phase")
    out = diff(d, "outp", "outn")
    ph = {w: bin_phasor(d["t"], out, windows[w][0], windows[w][1], f, f) for w in ("leak", "on", "off")}
    residual = abs(ph["on"] - ph["leak"])
    if residual == 0:
        fail("the on window's residual is exactly zero: the output did not move")
    # stationarity of every window (DR13): on and off within STATION_DB between halves; the leak's
    # change and every window's drift error within STATION_REL of the figure they bear on
    h = {w: halves(d["t"], out, windows[w], f, flo) for w in ("leak", "on", "off")}
    on_db = abs(db(abs(h["on"][0] - ph["leak"])) - db(abs(h["on"][1] - ph["leak"])))
    off_db = abs(db(abs(h["off"][0])) - db(abs(h["off"][1])))
    leak_rel = abs(h["leak"][0] - h["leak"][1]) / residual
    drift = {"leak": h["leak"][2] / residual, "on": h["on"][2] / residual, "off": h["off"][2] / abs(ph["off"])}
    print(f"note: halves: on {on_db:.3f} dB, off {off_db:.3f} dB, leak change {leak_rel:.4f} of the residual; "
          f"drift errors leak {drift['leak']:.4f}, on {drift['on']:.4f} of the residual, off {drift['off']:.4f} of off")
    bad = []
    if on_db > STATION_DB:
        bad.append(f"the on window's residual changes {on_db:.2f} dB between its halves (limit {STATION_DB})")
    if off_db > STATION_DB:
        bad.append(f"the off window changes {off_db:.2f} dB between its halves (limit {STATION_DB})")
    if leak_rel > STATION_REL:
        bad.append(f"the leak window changes by {leak_rel:.3f} of the residual between its halves (limit {STATION_REL})")
    for w, e in drift.items():
        if e > STATION_REL:
            bad.append(f"the {w} window's mean drifts: {e:.3f} of its figure in the bin (limit {STATION_REL})")
    if bad:
        fail("window not stationary: " + "; ".join(bad))
    print(f"on_halves_db = {on_db:.3f}")
    print(f"off_halves_db = {off_db:.3f}")
    # rej_db: |off| / |on - leak| at k*fLO, the tone-free leak removed vectorially
    print(f"rej_db = {db(abs(ph['off']) / residual):.3f}")
    print(f"off_dbv = {db(abs(ph['off'])):.3f}")
    print(f"on_dbv = {db(residual):.3f}")
    print(f"leak_dbv = {db(abs(ph['leak'])):.3f}")
    # floor_margin_db: the residual above the tone-free bin
    print(f"floor_margin_db = {db(residual / abs(ph['leak'])) if abs(ph['leak']) > 0 else 400:.3f}")
    # on = off / (1 + L): the loop gain at k*fLO as the whole circuit closes it (images included;
    # 0 deg is negative feedback)
    loop = ph["off"] / (ph["on"] - ph["leak"]) - 1
    print(f"loop_gain_db = {db(abs(loop)):.3f}")
    print(f"loop_phase_deg = {math.degrees(cmath.phase(loop)):.2f}")
    if head["k"] == 3:
        # the 5fLO image in the on window (DR14), and against the residual
        s5 = abs(bin_phasor(d["t"], out, windows["on"][0], windows["on"][1], 5 * flo, 5 * flo))
        print(f"spur5_dbv = {db(s5):.3f}")
        print(f"spur5_over_res_db = {db(s5 / residual):.3f}")
    # time-weighted mean supply current over the en = 1 windows
    tw = []
    for w in ("leak", "on"):
        s, e, _ = windows[w]
        tw.append(mean(d["t"], d["ivdd"], s, e) * (e - s))
    power = -head["vdd"] * sum(tw) / sum(windows[w][1] - windows[w][0] for w in ("leak", "on")) * 1e3
    if power <= 0:
        fail(f"supply current has the wrong sign ({power:.3f} mW): i(vdd) must flow into the circuit")
    print(f"power_mw = {power:.3f}")


def gain40(head, windows, d):
    if "on" not in windows:
        fail("window 'on' missing from run.log")
    check_window("on", windows["on"], head, d)
    s, e, freqs = windows["on"]
    if len(freqs) != 2:
        fail("gain40's window needs its two tone frequencies")
    out, emf = diff(d, "outp", "outn"), diff(d, "emfp", "emfn")
    gains = []
    for f in freqs:
        vo = bin_phasor(d["t"], out, s, e, f, max(freqs))
        ve = bin_phasor(d["t"], emf, s, e, f, max(freqs))
        if abs(ve) == 0:
            fail(f"no source signal at {f:g} Hz")
        gains.append(db(abs(vo) / abs(ve)))
    print(f"gain_lo_db = {gains[0]:.3f}")
    print(f"gain_hi_db = {gains[1]:.3f}")
    print(f"gain_db = {min(gains):.3f}")  # the lower of the two tones' |out/emf|


def blocker(head, windows, d):
    # small tones (the EMF columns hold them alone) in ref (no blocker) and blk (with it); no
    # stationarity check: halves of these windows are not whole periods of every tone
    for w in ("ref", "blk", "off"):
        if w not in windows:
            fail(f"window '{w}' missing from run.log")
        check_window(w, windows[w], head, d)
        if len(windows[w][2]) != 2:
            fail(f"blocker's window {w} needs its two small-tone frequencies")
    f = head["k"] * head["fclk"] / 8
    out, emf = diff(d, "outp", "outn"), diff(d, "emfp", "emfn")
    losses = []
    for tone in windows["ref"][2]:
        g = []
        for w in ("ref", "blk"):
            s, e, _ = windows[w]
            ve = bin_phasor(d["t"], emf, s, e, tone, max(tone, f))
            if abs(ve) == 0:
                fail(f"no small tone at {tone:g} Hz in the EMF columns")
            g.append(db(abs(bin_phasor(d["t"], out, s, e, tone, max(tone, f))) / abs(ve)))
        print(f"small_gain_{tone / 1e6:g}mhz_db = {g[0]:.3f}")
        losses.append(g[0] - g[1])
    ph = {w: bin_phasor(d["t"], out, windows[w][0], windows[w][1], f, f) for w in ("ref", "blk", "off")}
    residual = abs(ph["blk"] - ph["ref"])
    if residual == 0:
        fail("the blocker's residual is exactly zero: the output did not move")
    print(f"blk_off_dbv = {db(abs(ph['off'])):.3f}")
    # blk_rej_db: |off| / |blk - ref| at k*fLO, the notch depth at the blocker's level (ref's bin
    # there is its tone-free output); blk_loss_db: the larger drop of a small tone's gain
    print(f"blk_rej_db = {db(abs(ph['off']) / residual):.3f}")
    print(f"blk_loss_db = {max(losses):.3f}")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("notch", "gain40", "blocker"):
        fail(USAGE)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    head, windows = read_log(folder)
    if head["k"] not in (1, 3):
        fail(f"unknown mode k {head['k']:g} (must be 1 or 3)")
    data = os.path.join(folder, sys.argv[2] + ".dat")
    d = read_data(data)
    {"notch": notch, "gain40": gain40, "blocker": blocker}[sys.argv[1]](head, windows, d)
    # the run's cost (DR8): wall time from the deck written (run.sp) to its data written
    deck = os.path.join(folder, "run.sp")
    if os.path.exists(deck):
        print(f"run_minutes = {(os.path.getmtime(data) - os.path.getmtime(deck)) / 60:.2f}")


if __name__ == "__main__":
    main()
