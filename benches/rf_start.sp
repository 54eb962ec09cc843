rf_start: bias, amp_a, tia and fbgm after a supply ramp 0 -> vdd in 200 ns, fs high, 2 us (schematic)
* The RF path of rfpath.sp (50 ohm source, 1 nF board capacitors, dcore's input stand-in, 250 fF)
* with the supply ramped and fs held high throughout, as the clock generator's reset holds it (the
* startup row). Operating point first at full supply; the transient then starts unpowered. Per node:
* the last instant it lies more than 5 mV from its operating point (settle_NODE_ns; 2000 = still
* outside at the end); settle_ns is the slowest.
.param vgn=0.45 vgp=0.75
vsup vdd 0 dc {vdd} pwl(0 0 200n {vdd})
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pu pu vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pu ibup 0
xnd ibdc ibdc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
xnb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
vfs fs 0 dc {vdd} pwl(0 0 200n {vdd})
vmode mode 0 0
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
xa inp inn outp outn inp inn iba fs vdd 0 amp_a
xt tip tin top ton top ton ibtia mode fs vdd 0 tia
xf top ton outp outn ibf fs vdd 0 fbgm
vgn gnb 0 dc {vgn} pwl(0 0 200n {vgn})
vgp gpb 0 dc {vgp} pwl(0 0 200n {vgp})
xcdn1 outp dn1 cap_cmim w=73u l=73u
xrdn1 gnb dn1 0 rppd w=0.5u l=11.4u b=0
xdn1 0 dn1 0 0 sg13_lv_nmos w=306u l=0.13u ng=34
xcdp1 outp dp1 cap_cmim w=36.5u l=36.5u
xrdp1 gpb dp1 0 rppd w=0.5u l=48.4u b=0
xdp1 vdd dp1 vdd vdd sg13_lv_pmos w=119u l=0.13u ng=17
xcdn2 outn dn2 cap_cmim w=73u l=73u
xrdn2 gnb dn2 0 rppd w=0.5u l=11.4u b=0
xdn2 0 dn2 0 0 sg13_lv_nmos w=306u l=0.13u ng=34
xcdp2 outn dp2 cap_cmim w=36.5u l=36.5u
xrdp2 gpb dp2 0 rppd w=0.5u l=48.4u b=0
xdp2 vdd dp2 vdd vdd sg13_lv_pmos w=119u l=0.13u ng=17
clp outp 0 250f
cln outn 0 250f
.control
set noaskquit
op
let n_ng = v(xbias.ng)
let n_np = v(xbias.np)
let n_vx = v(vx)
let n_inp = v(inp)
let n_outp = v(outp)
let n_agp = v(xa.gpp)
let n_top = v(top)
let n_tip = v(tip)
let n_fnb = v(xf.nbf)
let n_fgn = v(xf.gnp)
let n_fgp = v(xf.gpp)
save v(xbias.ng) v(xbias.np) v(vx) v(inp) v(outp) v(xa.gpp) v(top) v(tip) v(xf.nbf) v(xf.gnp) v(xf.gpp)
tran 1n 2u
let s_ng = v(xbias.ng)
let s_np = v(xbias.np)
let s_vx = v(vx)
let s_inp = v(inp)
let s_outp = v(outp)
let s_agp = v(xa.gpp)
let s_top = v(top)
let s_tip = v(tip)
let s_fnb = v(xf.nbf)
let s_fgn = v(xf.gnp)
let s_fgp = v(xf.gpp)
let tmax = 0
foreach n ng np vx inp outp agp top tip fnb fgn fgp
  let off = abs(s_$n - op1.n_$n) gt 5e-3
  let t = vecmax(off*time)*1e9
  echo settle_{$n}_ns = $&t
  if t gt tmax
    let tmax = t
  end
end
echo settle_ns = $&tmax
.endc
.end
