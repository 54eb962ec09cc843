#!/usr/bin/env python3
"""model: the real-number model's command bench (signoff: command = "python3 model/bench.py").

At the run's corner (and seed) it simulates the block decks in model/decks/ through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, fits the model's parameters (model/fit.py), writes them for model/rodeo.sv,
runs the model in Icarus and prints its figures as 'name = value'. It shares nothing between runs:
everything it writes is in $SIGNOFF_DIR. A simulation that fails, a fit that does not converge or
a window that is not stationary exits non-zero.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FCLK = float(os.environ.get("MODEL_FCLK", "500e6"))  # the rows' 500 MHz; the datasheet's 400 MHz end
NT = 61                      # points of every curve
DECKS = ("rf", "down", "up", "lin")
EMF_30 = 0.02                # -30 dBm available, peak differential EMF (V)
EMF_40 = 0.02 / math.sqrt(10)
EMF_15 = 0.112               # -15 dBm
SETTLE = WIN = 128 / FCLK   # 16 LO periods: every window and offset below scales with the clock


class BenchError(RuntimeError):
    pass


# ---- the block decks ----
def spiceinit(work):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / o}" for o in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, header, netlist, work):
    body = (ROOT / "model" / "decks" / f"{name}.sp").read_text().splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = work / f"{name}.log"
    with open(log, "w") as out, open(work / f"{name}.err", "w") as err:
        rc = subprocess.call(["ngspice", "-b", str(path)], cwd=work, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if rc != 0 or "model_ok = 1" not in text:
        raise BenchError(f"deck {name} failed (exit {rc}); see {log}")
    return fit.parse(text)


# ---- parameters ----
def amp_params(rf):
    """amp_a's two-port from the in-situ AC (rf: ea, zo), with the bench's 25 ohm and 1 nF source."""
    ea = fit.table(rf, "ea", 7)
    zo = fit.table(rf, "zo", 3)
    if not np.allclose(ea[:, 0], zo[:, 0]):
        raise FitError("amp_a: ea and zo at other frequencies")
    f = ea[:, 0]
    w = 2 * np.pi * f
    av = ea[:, 1] + 1j * ea[:, 2]
    zin = ea[:, 3] + 1j * ea[:, 4]
    z = zo[:, 1] + 1j * zo[:, 2]
    p = 1 - av
    y = 1 / zin
    # 1/Zin = (gf + j w cf)(1 - Av) + j w cin
    a = np.vstack([np.concatenate([p.real, p.imag]),
                   np.concatenate([-w * p.imag, w * p.real]),
                   np.concatenate([0 * w, w])]).T
    (gf, cf, cin), *_ = np.linalg.lstsq(a, np.concatenate([y.real, y.imag]), rcond=None)
    ys = 1 / (25 + 1 / (1j * w * 1e-9))
    yf = gf + 1j * w * cf
    beta = yf / (yf + 1j * w * cin + ys)
    yo = 1 / (z * (1 - beta * av)) - yf
    gm = yf - av * (yf + yo)
    band = f >= 15e6
    zpk_o = fit.fit_checked(f[band], yo[band], 3, 3, 0.06, "amp_a output admittance")
    gm0 = float(np.mean(gm.real[band & (f <= 200e6)]))
    par = dict(rs=25.0, cb=1e-9, gf=gf, cf=cf, cin=cin, gm=gm0, zpk_o=zpk_o)
    if min(gf, cin, gm0) <= 0 or cf < 0:
        raise FitError(f"amp_a: a two-port element came out non-physical: {par}")
    zm, avm = amp_response(par, f[band])
    err = float(max(np.max(np.abs(zm / z[band] - 1)), np.max(np.abs(avm / av[band] - 1))))
    return par, err


def amp_response(p, f):
    """The model amp_a's Z_vout and loaded gain at f (its own equations, small signal)."""
    w = 2 * np.pi * np.asarray(f)
    yf = p["gf"] + 1j * w * p["cf"]
    yo = fit.eval_zpk(f, *p["zpk_o"])
    ys = 1 / (p["rs"] + 1 / (1j * w * p["cb"]))
    av = (yf - p["gm"]) / (yf + yo)
    beta = yf / (yf + 1j * w * p["cin"] + ys)
    z = 1 / ((yf + yo) - beta * (yf - p["gm"]))
    return z, av


def span(x):
    """A curve's grid: symmetric about 0, 95 % of the measured extent on its shorter side."""
    x = np.asarray(x, float)
    r = 0.95 * min(-np.min(x), np.max(x))
    if not r > 0:
        raise FitError("a curve's sweep does not straddle 0")
    return np.linspace(-r, r, NT)


def down_params(dn):
    """dcore's per-cell gains g[2c + half] and their shared RF response; bb's pairs and curve."""
    gd = fit.table(dn, "gd", 5)
    resp, gains = {}, {}
    for hf in (0, 1):
        for c in (1, 2, 3, 5, 6, 7):
            rows = gd[(gd[:, 0] == hf) & (gd[:, 1] == c)]
            if len(rows) < 10:
                raise FitError(f"dcore: cell {c} half {hf} has {len(rows)} points")
            resp[(c, hf)] = (rows[:, 2], rows[:, 3] + 1j * rows[:, 4])
    f = resp[(1, 0)][0]
    shape = np.mean([h / h[np.argmin(np.abs(f - 62.5e6))] for _, h in resp.values()], axis=0)
    zpk_d = fit.fit_checked(f, shape, 1, 3, 0.03, "dcore response")
    hd = fit.eval_zpk(f, *zpk_d)
    band = (f >= 20e6) & (f <= 150e6)
    for (c, hf), (_, h) in resp.items():
        gains[2 * c + hf] = float(np.mean((h / hd)[band].real))
    zb = fit.table(dn, "zb", 4)
    zk = []
    for k in range(4):
        rows = zb[zb[:, 0] == k]
        if len(rows) < 20:
            raise FitError(f"bb: pair {k} has {len(rows)} points")
        zk.append(rows[0, 2])
    r0 = zb[(zb[:, 0] == 0) & (zb[:, 1] <= 3e8)]
    zpk_b = fit.fit_checked(r0[:, 1], (r0[:, 2] + 1j * r0[:, 3]) / zk[0], 1, 3, 0.03, "bb response")
    bbdc = fit.table(dn, "bbdc", 3)
    grid_b = span(zk[0] * bbdc[:, 1])
    fb, _ = fit.curve(zk[0] * bbdc[:, 1], -bbdc[:, 2], grid_b)
    gdtr = fit.table(dn, "gdtr", 8)
    grid_d = span(gdtr[:, 0])
    yd = fit.two_ramps(gdtr[:, 0], gdtr[:, 2] + gdtr[:, 3] + gdtr[:, 4], grid_d)
    fd, _ = fit.curve(grid_d, yd, grid_d)
    return dict(g=gains, zpk_d=zpk_d, zb=zk, zpk_b=zpk_b, fb=(grid_b, fit.odd(grid_b, fb)),
                fd=(grid_d, fd))


def up_params(up, rf, lin):
    """upmix's weights per path and phase, its response and curve; the tia; fbgm."""
    gu = fit.table(up, "gu", 5, 32)
    g = np.zeros(64)
    for d, _, j, re, _im in gu:
        g[8 * int(j) + int(d)] = re
        g[8 * int(j) + int(d) + 4] = -re  # phase d + 4: the same cells, switched to the other input
    hu = fit.table(up, "hu", 3)
    zpk_u = fit.fit_checked(hu[:, 0], (hu[:, 1] + 1j * hu[:, 2]) / hu[0, 1], 0, 2, 0.03, "upmix response")
    gudc = fit.table(up, "gudc", 2)
    grid_u = span(gudc[:, 0])
    fu, _ = fit.curve(gudc[:, 0], gudc[:, 1], grid_u)
    zt = fit.table(rf, "zt", 6)
    zpk_t, zt0 = [], []
    for m, order in ((0, (4, 5)), (1, (4, 6))):
        rows = zt[zt[:, 0] == m]
        h = rows[:, 2] + 1j * rows[:, 3]
        zpk_t.append(fit.fit_checked(rows[:, 1], h, *order, 0.05, f"tia mode {m}"))
        zt0.append(abs(fit.dc_gain(zpk_t[-1])))
    zttr = fit.table(up, "zttr", 2)
    grid_t = span(-zt0[0] * zttr[:, 0])
    yt = fit.two_ramps(-zt0[0] * zttr[:, 0], zttr[:, 1], grid_t)
    ft, _ = fit.curve(grid_t, yt, grid_t)
    rows = zt[zt[:, 0] == 0]
    zo = fit.table(rf, "zo", 3)
    if not np.allclose(rows[:, 1], zo[:, 0]):
        raise FitError("fbgm: zt and zo at other frequencies")
    gmf = (rows[:, 4] + 1j * rows[:, 5]) / (zo[:, 1] + 1j * zo[:, 2])
    band = rows[:, 1] >= 15e6
    zpk_f = fit.fit_checked(rows[band, 1], gmf[band], 2, 3, 0.06, "fbgm response")
    ftr = fit.table(lin, "ftr", 2)
    grid_f = span(ftr[:, 0])
    yf = fit.two_ramps(ftr[:, 0], ftr[:, 1], grid_f)
    ff, _ = fit.curve(grid_f, yf, grid_f)
    atr = fit.table(lin, "atr", 2)
    grid_a = span(atr[:, 0])
    ya = fit.two_ramps(atr[:, 0], atr[:, 1], grid_a)
    fa, _ = fit.curve(grid_a, ya, grid_a)
    return dict(g=g, zpk_u=zpk_u, fu=(grid_u, fu), zpk_t=zpk_t, ft=(grid_t, fit.odd(grid_t, ft)),
                zpk_f=zpk_f, ff=(grid_f, fit.odd(grid_f, ff)), fa=(grid_a, fit.odd(grid_a, fa)))


def write_params(amp, dn, upp, fclk, path):
    fs = 32 * fclk
    out = ["// model parameters, generated by model/bench.py from the block decks; not edited",
           f"localparam real PARAM_H = {1 / fs:.12e};",
           "task automatic load_params(input real hh);",
           "  if (hh != PARAM_H) begin $display(\"tb_rodeo: parameters made for another clock\"); $finish(2); end"]

    def put(name, v):
        out.append(f"  {name} = {float(v):.12e};")

    def lti(name, zpk, gain=1.0, nsec=3):
        secs = fit.sections(zpk, fs, nsec)
        for i, sec in enumerate(secs):
            for k, v in enumerate(sec):
                put(f"{name}.c[{5 * i + k}]", v * (gain if (i == 0 and k < 3) else 1.0))

    def crv(name, grid, ys):
        put(f"{name}.x0", grid[0])
        put(f"{name}.dx", grid[1] - grid[0])
        for i, v in enumerate(ys):
            put(f"{name}.t[{i}]", v)

    for k in ("rs", "cb", "gf", "cf", "cin", "gm"):
        put(f"dut.a.{k}", amp[k])
    lti("dut.a.yo", amp["zpk_o"], nsec=2)
    put("dut.a.h", 1 / fs)
    crv("dut.a.fa", *upp["fa"])
    for idx, v in dn["g"].items():
        put(f"dut.dn.g[{idx}]", v)
    lti("dut.dn.hp", dn["zpk_d"], nsec=2)
    lti("dut.dn.hn", dn["zpk_d"], nsec=2)
    crv("dut.dn.fd", *dn["fd"])
    for k in range(4):
        lti(f"dut.b.z{k}", dn["zpk_b"], dn["zb"][k], nsec=2)
    crv("dut.b.fb", *dn["fb"])
    for i, v in enumerate(upp["g"]):
        put(f"dut.up.g[{i}]", v)
    for j in range(8):
        lti(f"dut.up.h{j}", upp["zpk_u"], nsec=1)
    crv("dut.up.fu", *upp["fu"])
    lti("dut.t.z0", upp["zpk_t"][0])
    lti("dut.t.z1", upp["zpk_t"][1])
    crv("dut.t.ft", *upp["ft"])
    lti("dut.f.g", upp["zpk_f"], nsec=2)
    crv("dut.f.ff", *upp["ff"])
    out.append("endtask")
    path.write_text("\n".join(out) + "\n")


# ---- the model's runs ----
class Model:
    def __init__(self, work, fclk, rot):
        self.work, self.fclk, self.rot = work, fclk, rot
        self.vvp = work / "rodeo.vvp"
        r = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(self.vvp),
                            str(ROOT / "model" / "rodeo.sv"), str(ROOT / "model" / "tb_rodeo.sv")],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"iverilog failed:\n{r.stdout}{r.stderr}")
        self.n = 0

    def run(self, mode, en, tones, t0, t1, opened=0):
        """Run the model; returns (t, vout, ifb) over [t0, t1)."""
        self.n += 1
        tag = f"r{self.n:02d}"
        tf = self.work / f"{tag}.tones"
        tf.write_text("".join(f"{f:.9e} {a:.9e} {p:.9e}\n" for f, a, p in tones))
        of = self.work / f"{tag}.out"
        args = ["vvp", "-n", str(self.vvp), f"+fclk={self.fclk:.9e}", f"+mode={mode}", f"+en={en}",
                f"+rot={self.rot[mode]}", f"+tstop={t1:.9e}", f"+t0={t0:.9e}", f"+t1={t1:.9e}",
                f"+tones={tf}", f"+out={of}", f"+open={opened}"]
        r = subprocess.run(args, capture_output=True, text=True)
        if r.returncode != 0 or "done" not in r.stdout:
            raise BenchError(f"model run {tag} failed:\n{r.stdout}{r.stderr}")
        data = np.loadtxt(of)
        if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
            raise BenchError(f"model run {tag}: garbled output")
        return data[:, 0], data[:, 1], data[:, 2]


def phasor(t, x, f):
    """Single-bin DFT (peak amplitude) at f over the samples, which must hold whole periods."""
    return 2 * np.mean(x * np.exp(-2j * np.pi * f * t))


def halves(t, x, f):
    n = len(t) // 2
    return phasor(t[:n], x[:n], f), phasor(t[n:], x[n:], f)


def steady(t, x, f, tol_db, what):
    """The phasor at f, refused unless the window's two halves agree within tol_db."""
    a, b = halves(t, x, f)
    if abs(a) == 0 or abs(b) == 0 or abs(20 * math.log10(abs(a) / abs(b))) > tol_db:
        raise BenchError(f"{what}: window not stationary at {f / 1e6:.3f} MHz "
                         f"({20 * math.log10(max(abs(a), 1e-30) / max(abs(b), 1e-30)):+.2f} dB between halves)")
    return phasor(t, x, f)


def db(x):
    return 20 * math.log10(abs(x))


def worst_loss(ref, blk):
    """The larger loss (dB) over tones: ref and blk are the tones' gains without and with the blocker."""
    if len(ref) != len(blk) or not ref:
        raise BenchError("worst_loss: unmatched tones")
    return max(db(a) - db(b) for a, b in zip(ref, blk))


def margin(pos, neg):
    """Phase margin (deg) of the loop, the worse of its two sides: 180 - |phase| where |L| = 1."""
    return min(180 - abs(math.degrees(crossover(side))) for side in (pos, neg))


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set (run it through signoff)")
    if not 400e6 <= FCLK <= 500e6:
        sys.exit(f"model: MODEL_FCLK {FCLK:g} outside the clock's 400-500 MHz")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    rot_txt = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "rot"], capture_output=True, text=True)
    try:
        rot1, rot3 = (int(x) for x in rot_txt.stdout.split())
    except ValueError:
        sys.exit(f"model: cannot read the rotation from rtl/Makefile: {rot_txt.stdout!r}")
    spiceinit(work)
    try:
        data = {n: run_deck(n, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], work) for n in DECKS}
        amp, amp_err = amp_params(data["rf"])
        dn = down_params(data["down"])
        upp = up_params(data["up"], data["rf"], data["lin"])
        write_params(amp, dn, upp, FCLK, work / "params.svh")
        model = Model(work, FCLK, {0: rot1, 1: rot3})
        figs = figures(model, FCLK, only_fold=bool(os.environ.get("SIGNOFF_SEED")))
        if os.environ.get("MODEL_SWEEP"):
            rows = blocker_sweep(model, FCLK / 8)
            (work / "blocker_sweep.csv").write_text("\n".join(rows) + "\n")
    except (FitError, BenchError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
    figs["amp_fit_err"] = amp_err
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def figures(m, fclk, only_fold=False):
    """The model's figures. Each window's halves hold whole periods of every tone in it, and a
    figure is refused unless its halves agree (notch residual 0.5 dB, the rest 0.1-0.2 dB)."""
    flo = fclk / 8
    figs = {}
    if not only_fold:
        figs.update(notch_figures(m, flo))
        figs.update(transfer_figures(m, flo))
        figs.update(loop_figures(m, flo))
    figs.update(fold_figures(m, flo))
    return figs


def notch_figures(m, flo):
    figs = {}
    t0, t1 = SETTLE, SETTLE + WIN
    for k, tag in ((1, ""), (3, "3")):
        on = m.run(k // 3, 1, [(k * flo, EMF_30, 0)], t0, t1)
        off = m.run(k // 3, 0, [(k * flo, EMF_30, 0)], t0, t1)
        figs[f"rej{tag}_db"] = db(steady(off[0], off[1], k * flo, 0.1, f"notch{tag} off") /
                                  steady(on[0], on[1], k * flo, 0.5, f"notch{tag} on"))
    # fLO -+ 40 MHz (800 ns: halves of whole periods of 22.5, 62.5 and 102.5 MHz), and the
    # blocker bench's fLO -+ 37.5 MHz (320 ns), without and with the -15 dBm blocker at fLO
    for tag, dlt, win in (("", 40e6, 800e-9), ("_375", 37.5e6, 320e-9)):
        small = [(flo - dlt, EMF_30, 0), (flo + dlt, EMF_30, 0)]
        ref = m.run(0, 1, small, SETTLE, SETTLE + win)
        blk = m.run(0, 1, small + [(flo, EMF_15, 0)], SETTLE, SETTLE + win)
        g0 = [steady(ref[0], ref[1], f, 0.1, "small tones") / a for f, a, _ in small]
        g1 = [steady(blk[0], blk[1], f, 0.1, "small tones under the blocker") / a for f, a, _ in small]
        figs[f"gain40{tag}_db"] = min(db(g) for g in g0)
        figs[f"blk_loss{tag}_db"] = worst_loss(g0, g1)
        if not tag:
            offb = m.run(0, 0, [(flo, EMF_15, 0)], SETTLE, SETTLE + win)
            figs["blk_rej_db"] = db(steady(offb[0], offb[1], flo, 0.1, "blocker off") /
                                    steady(blk[0], blk[1], flo, 0.5, "blocker on"))
    return figs


def transfer_figures(m, flo):
    """On against off over 0-250 MHz, both modes: tones on bins b = 1 and 3 mod 4 of 3.906 MHz in
    two runs, so that no tone's image (2 c fLO - f) lands on another tone."""
    figs = {}
    win = 2 * WIN
    df = 2 / win
    peak = -1e9
    rows = []
    for mode in (0, 1):
        pk, pf = -1e9, 0.0
        for r in (1, 3):
            bins = [b for b in range(1, int(250e6 / df) + 1) if b % 4 == r]
            tones = [(b * df, EMF_40, 0.7 * b) for b in bins]
            on = m.run(mode, 1, tones, SETTLE, SETTLE + win)
            off = m.run(mode, 0, tones, SETTLE, SETTLE + win)
            for b in bins:
                f = b * df
                voff = steady(off[0], off[1], f, 0.1, "transfer off")
                tr = db(steady(on[0], on[1], f, 0.2, "transfer on") / voff)
                rows.append(f"{mode},{f:.6e},{db(voff / EMF_40):.4f},{tr:.4f}")
                if tr > pk:
                    pk, pf = tr, f
        figs[f"peak{mode}_db"] = pk
        figs[f"peak{mode}_mhz"] = pf / 1e6
        peak = max(peak, pk)
    figs["peak_db"] = peak
    (m.work / "transfer.csv").write_text("# model transfer (model/bench.py): mode, f_hz, off_gain_db, on_minus_off_db\n"
                                         + "\n".join(sorted(rows, key=lambda r: (r[0], float(r.split(',')[1])))) + "\n")
    return figs


def crossover(ls):
    """The phase (rad) of L where |L| first falls through 1, interpolated in log |L|."""
    mags = np.abs(ls)
    cross = np.nonzero((mags[:-1] >= 1) & (mags[1:] < 1))[0]
    if len(cross) == 0:
        raise BenchError("loop gain: no crossover of |L| = 1 within the offsets")
    i = cross[0]
    fr = -math.log(mags[i]) / (math.log(mags[i + 1]) - math.log(mags[i]))
    return float(np.angle(ls[i]) + fr * np.angle(ls[i + 1] / ls[i]))


def loop_figures(m, flo):
    """The loop opened at fbgm's output: L = -i(fbgm) / i(injected) at fLO + offsets within
    +-57 MHz (positive offsets on bins 1 mod 4, negative on 3 mod 4: no image on a tone); phase
    margin 180 - |phase| where |L| = 1, the worse side."""
    win = 4 * WIN
    dl = 2 / win
    offs = [(4 * n + 1) * dl for n in range(8)] + [-(4 * n + 3) * dl for n in range(7)]
    amp = 10e-6
    tones = [(flo + x, amp, 0.7 * i) for i, x in enumerate(offs)]
    t, _, ifb = m.run(0, 1, tones, 2 * WIN, 2 * WIN + win, opened=1)
    ls = [-steady(t, ifb, f, 0.2, "loop gain") / (a * np.exp(1j * (p - np.pi / 2))) for f, a, p in tones]
    return {"loop_pm_deg": margin(ls[:8], ls[8:]), "l0_db": db(ls[0]), "l0_deg": math.degrees(np.angle(ls[0]))}


def fold_figures(m, flo):
    """A tone at fLO + 7.8 MHz, canceler on: the output at m fLO -+ 7.8 MHz (m = 2..6) against the
    tone's own canceler-off output (the reference's definition of harmonic folding)."""
    dlt = 2 / WIN
    f_in = flo + dlt
    t0, t1 = SETTLE, SETTLE + WIN
    on = m.run(0, 1, [(f_in, EMF_30, 0)], t0, t1)
    off = m.run(0, 0, [(f_in, EMF_30, 0)], t0, t1)
    ref = steady(off[0], off[1], f_in, 0.1, "fold reference")
    worst = -1e9
    for mm in range(2, 7):
        for f in (mm * flo + dlt, mm * flo - dlt):
            worst = max(worst, db(phasor(on[0], on[1], f) / ref))
    return {"fold_db": max(worst, -200.0)}


def blocker_sweep(m, flo):
    """For the datasheet (MODEL_SWEEP set): the small tones' gain at fLO -+ 40 MHz against the
    blocker's level at fLO, canceler on."""
    small = [(flo - 40e6, EMF_30, 0), (flo + 40e6, EMF_30, 0)]
    rows = ["# model blocker sweep (model/bench.py): blocker_dbm, gain_lo_db, gain_hi_db, depth_db"]
    for dbm in (-40, -30, -25, -20, -17.5, -15, -12.5, -10):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        r = m.run(0, 1, small + [(flo, emf, 0)], SETTLE, SETTLE + 800e-9)
        o = m.run(0, 0, [(flo, emf, 0)], SETTLE, SETTLE + WIN)
        g = [db(steady(r[0], r[1], f, 0.1, "sweep") / a) for f, a, _ in small]
        depth = db(phasor(o[0], o[1], flo) / phasor(r[0], r[1], flo))
        rows.append(f"{dbm},{g[0]:.4f},{g[1]:.4f},{depth:.4f}")
    return rows


if __name__ == "__main__":
    main()
