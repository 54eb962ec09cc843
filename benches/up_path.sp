up_path: up path gain, baseband pattern to top at fLO, mode 0, fclk = 500 MHz (schematic)
* upmix + tia + fbgm on the bias block, phases from benches/inc/phases_k1_500.inc (kit buffers).
* bb[j] = vcmref + B cos(-j 45 deg), B = 10 mV, through 10 kohm rppd with 16 pF (bb's node); vcmref
* from a first .op; fbgm into the vout stand-in (80 ohm rppd to vdd/2 and 1 pF a side); fs = 0.
*   [128,160] ns  the tia's DC servo's tail (top_drift_mv against the next window)
*   [160,192] ns  after the servo has taken the clock-start step (~150 ns): single-bin DFT at fLO
*                 (and 3, 5, 7 fLO of the tip current)
.param vcmb = 0.8 bamp = 10m
vsup vdd 0 {vdd}
vsu vddu vdd 0
vst vddt vdd 0
vsf vddf vdd 0
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
.include inc/phases_k1_500.inc
xup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tipu tinu ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 ibup vcmref vddu 0 upmix
vbb0 sb0 0 dc {vcmb + bamp*cos(-0*0.7853981634)}
vbb1 sb1 0 dc {vcmb + bamp*cos(-1*0.7853981634)}
vbb2 sb2 0 dc {vcmb + bamp*cos(-2*0.7853981634)}
vbb3 sb3 0 dc {vcmb + bamp*cos(-3*0.7853981634)}
vbb4 sb4 0 dc {vcmb + bamp*cos(-4*0.7853981634)}
vbb5 sb5 0 dc {vcmb + bamp*cos(-5*0.7853981634)}
vbb6 sb6 0 dc {vcmb + bamp*cos(-6*0.7853981634)}
vbb7 sb7 0 dc {vcmb + bamp*cos(-7*0.7853981634)}
xrb0 sb0 bb0 0 rppd w=0.5u l=19u
xrb1 sb1 bb1 0 rppd w=0.5u l=19u
xrb2 sb2 bb2 0 rppd w=0.5u l=19u
xrb3 sb3 bb3 0 rppd w=0.5u l=19u
xrb4 sb4 bb4 0 rppd w=0.5u l=19u
xrb5 sb5 bb5 0 rppd w=0.5u l=19u
xrb6 sb6 bb6 0 rppd w=0.5u l=19u
xrb7 sb7 bb7 0 rppd w=0.5u l=19u
xcb0 bb0 0 cap_cmim w=103u l=103u
xcb1 bb1 0 cap_cmim w=103u l=103u
xcb2 bb2 0 cap_cmim w=103u l=103u
xcb3 bb3 0 cap_cmim w=103u l=103u
xcb4 bb4 0 cap_cmim w=103u l=103u
xcb5 bb5 0 cap_cmim w=103u l=103u
xcb6 bb6 0 cap_cmim w=103u l=103u
xcb7 bb7 0 cap_cmim w=103u l=103u
vmtp tipu tip 0
vmtn tinu tin 0
vmode mode 0 0
vfs fs 0 0
xtia tip tin top ton top ton ibtia mode fs vddt 0 tia
xfb top ton outpf outnf ibf fs vddf 0 fbgm
vmop outpf outp 0
vmon outnf outn 0
xrvp outp vcm 0 rppd w=10u l=2.9u
xrvn outn vcm 0 rppd w=10u l=2.9u
xcvp outp 0 cap_cmim w=26u l=26u
xcvn outn 0 cap_cmim w=26u l=26u
vcm vcm 0 {vdd/2}
.control
op
let vc = v(vcmref)
echo "vcmref_v = $&vc"
alterparam vcmb = $&vc
reset
save i(vmtp) i(vmtn) v(top) v(ton) i(vmop) i(vsu) i(vst) i(vsf)
tran 10p 192n 128n 20p
meas tran top_early avg v(top) from=128n to=160n
set tearly = "$&top_early"
linearize
* window mask: 160-192 ns
let m = time ge 160e-9
let nm1 = 1/mean(m)
let f0 = 62.5e6
let b = 10e-3
let w0 = 2*pi*f0
* phasors at k*fLO: x = 2*nm1*mean(m*v*exp(-j*k*w0*t))
let c1 = cos(w0*time)
let s1 = sin(w0*time)
let itp = i(vmtp)
let vtd = v(top) - v(ton)
let vtp = v(top)
let iop = i(vmop)
let pit = 2*(nm1*mean(m*itp*c1) - j(nm1*mean(m*itp*s1)))
let pvd = 2*(nm1*mean(m*vtd*c1) - j(nm1*mean(m*vtd*s1)))
let pvt = 2*(nm1*mean(m*vtp*c1) - j(nm1*mean(m*vtp*s1)))
let pio = 2*(nm1*mean(m*iop*c1) - j(nm1*mean(m*iop*s1)))
* g_uu = |I_tip| / (13.6 B) per unit; alpha_rf = |V_top| / |I_tip|; up gain = |V_top - V_ton| / 2B
* and its phase against the pattern; gm_f = |I_outp| / |V_top|
let guu = mag(pit)/(13.6*b)*1e3
let arf = mag(pvt)/mag(pit)
let gain = 20*log10(mag(pvd)/(2*b))
let ph = 180/pi*cph(pvd)
let tph = 180/pi*(cph(pvt) - cph(pit)) + 180
let gmf = mag(pio)/mag(pvt)*1e3
echo "g_uu_ms = $&guu"
echo "alpha_rf_ohm = $&arf"
echo "up_gain_db = $&gain"
echo "up_phase_deg = $&ph"
echo "tia_phase_deg = $&tph"
echo "gm_f_ms = $&gmf"
foreach k 3 5 7
  let ck = cos({$k}*w0*time)
  let sk = sin({$k}*w0*time)
  let pk = 2*(nm1*mean(m*itp*ck) - j(nm1*mean(m*itp*sk)))
  let rk = 20*log10(mag(pk)/mag(pit))
  echo "i_tip_{$k}flo_dbc = $&rk"
end
let x = nm1*mean(m*itp)*1e6
echo "i_tip_dc_ua = $&x"
let x = nm1*mean(m*vtp)
echo "top_dc_v = $&x"
* top_drift_mv: mean top over [160,192] against [128,160] (the servo's tail)
let x = (nm1*mean(m*vtp) - $tearly)*1e3
echo "top_drift_mv = $&x"
let x = -nm1*mean(m*i(vsu))*1e3
echo "idd_upmix_ma = $&x"
let x = -nm1*mean(m*i(vst))*1e3
echo "idd_tia_ma = $&x"
let x = -nm1*mean(m*i(vsf))*1e3
echo "idd_fbgm_ma = $&x"
.endc
.end
