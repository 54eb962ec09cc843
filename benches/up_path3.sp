up_path3: up path gain, baseband pattern to top at 3fLO, mode 1, fclk = 500 MHz (schematic)
* upmix + tia + fbgm on the bias block, phases from benches/inc/phases_k3_500.inc (kit buffers).
* bb[j] = vcmref + B cos(-j 45 deg), B = 10 mV, through 10 kohm rppd with 16 pF (bb's node); vcmref
* from a first .op; fbgm into the vout stand-in (80 ohm rppd to vdd/2 and 1 pF a side); fs = 0,
* mode = 1 (the tia's 5fLO cut in).
*   [160,192] ns  after the tia's DC servo has taken the clock-start step (~150 ns): single-bin DFT
*                 at 3fLO (and fLO, 5fLO, 11fLO of the tip current)
.param vcmb = 0.8 bamp = 10m
vsup vdd 0 {vdd}
vsu vddu vdd 0
vst vddt vdd 0
vsf vddf vdd 0
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
.include inc/phases_k3_500.inc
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
vmode mode 0 {vdd}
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
tran 10p 192n 160n 20p
linearize
let f0 = 62.5e6
let b = 10e-3
let w0 = 2*pi*f0
* phasors at k*fLO: x = 2*mean(v*exp(-j*k*w0*t))
let c1 = cos(3*w0*time)
let s1 = sin(3*w0*time)
let itp = i(vmtp)
let vtd = v(top) - v(ton)
let vtp = v(top)
let iop = i(vmop)
let pit = 2*(mean(itp*c1) - j(mean(itp*s1)))
let pvd = 2*(mean(vtd*c1) - j(mean(vtd*s1)))
let pvt = 2*(mean(vtp*c1) - j(mean(vtp*s1)))
let pio = 2*(mean(iop*c1) - j(mean(iop*s1)))
* g_uu3 = |I_tip| / (13.6 B) per unit; alpha_rf3 = |V_top| / |I_tip|; up gain = |V_top - V_ton| / 2B
* and its phase against the pattern; all at 3fLO
let guu = mag(pit)/(13.6*b)*1e3
let arf = mag(pvt)/mag(pit)
let gain = 20*log10(mag(pvd)/(2*b))
let ph = 180/pi*cph(pvd)
let tph = 180/pi*(cph(pvt) - cph(pit)) + 180
echo "g_uu3_ms = $&guu"
echo "alpha_rf3_ohm = $&arf"
echo "up_gain3_db = $&gain"
echo "up_phase3_deg = $&ph"
echo "tia_phase3_deg = $&tph"
* the 5fLO image at top against 3fLO
let c5 = cos(5*w0*time)
let s5 = sin(5*w0*time)
let pv5 = 2*(mean(vtd*c5) - j(mean(vtd*s5)))
let r5 = 20*log10(mag(pv5)/mag(pvd))
echo "top_5flo_vs_3flo_db = $&r5"
foreach k 1 5 11
  let ck = cos({$k}*w0*time)
  let sk = sin({$k}*w0*time)
  let pk = 2*(mean(itp*ck) - j(mean(itp*sk)))
  let rk = 20*log10(mag(pk)/mag(pit))
  echo "i_tip_{$k}flo_vs3_dbc = $&rk"
end
let x = mean(itp)*1e6
echo "i_tip_dc_ua = $&x"
let x = mean(vtp)
echo "top_dc_v = $&x"
let x = -mean(i(vsu))*1e3
echo "idd_upmix_ma = $&x"
let x = -mean(i(vst))*1e3
echo "idd_tia_ma = $&x"
let x = -mean(i(vsf))*1e3
echo "idd_fbgm_ma = $&x"
.endc
.end
