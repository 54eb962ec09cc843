tia_stab: the tia's loop gain, its closed-loop transimpedance in both modes, the RF*CF pole (schematic)
* upmix + tia + fbgm on the bias block; ckp, up0, un0 at vdd, the rest at 0; bb[j] at vcmref; fbgm
* into the vout stand-in (80 ohm rppd to vdd/2 and 1 pF a side); fs = 0.
*   ac1, ac2  p-side loop broken between top (the driver, with the fbgm load) and fbp: T, pm, RF
*   ac3, ac4  current into upmix's output node, mode 0 then 1: zt = v(top)/i(tip) at fLO, 3fLO,
*             5fLO and fLO -+ 40 MHz (0 deg = inverting, as the loop needs)
vsup vdd 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tipu tin ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 ibup vcmref vdd 0 upmix
vbb0 bb0 vcmref 0
vbb1 bb1 vcmref 0
vbb2 bb2 vcmref 0
vbb3 bb3 vcmref 0
vbb4 bb4 vcmref 0
vbb5 bb5 vcmref 0
vbb6 bb6 vcmref 0
vbb7 bb7 vcmref 0
vckp ckp 0 {vdd}
vckn ckn 0 0
vup0 up0 0 {vdd}
vun0 un0 0 {vdd}
vup1 up1 0 0
vun1 un1 0 0
vup2 up2 0 0
vun2 un2 0 0
vup3 up3 0 0
vun3 un3 0 0
vup4 up4 0 0
vun4 un4 0 0
vup5 up5 0 0
vun5 un5 0 0
vup6 up6 0 0
vun6 un6 0 0
vup7 up7 0 0
vun7 un7 0 0
vmode mode 0 0
vfs fs 0 0
xtia tip tin top ton fbp ton ibtia mode fs vdd 0 tia
vi fbp top dc 0 ac 0
ii 0 top dc 0 ac 0
iin 0 tipu dc 0 ac 0
vmt tipu tip dc 0
xfb top ton outp outn ibf fs vdd 0 fbgm
xrvp outp vcm 0 rppd w=10u l=2.9u
xrvn outn vcm 0 rppd w=10u l=2.9u
xcvp outp 0 cap_cmim w=26u l=26u
xcvn outn 0 cap_cmim w=26u l=26u
vcm vcm 0 {vdd/2}
.control
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let vt = v(top)
echo "stab_top_dc_v = $&vt"
* ---- loop gain (mode 0) ----
alter vi acmag = 1
ac dec 40 1e6 100e9
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1e6 100e9
let tv = -ac1.v(top)/ac1.v(fbp)
let iy = -i(vi)
let ix = 1 - iy
let ti = ix/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdb = db(t)
meas ac t0_db find tdb at=1e6
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let pm = 180 + ph_ugf
let ugf_ghz = ugf_hz/1e9
echo "pm_deg = $&pm"
echo "ugf_ghz = $&ugf_ghz"
* RF from the feedback admittance; CF (the inverter's Cgd) sits inside the probe
let yf = -ac1.i(vi)/(ac1.v(fbp) - ac1.v(xtia.xip))
let rf = 1/real(yf)
meas ac rf_ohm find rf at=1e6
echo "rf_ohm = $&rf_ohm"
* ---- closed loop, mode 0 then mode 1 ----
alter ii acmag = 0
alter iin acmag = 1
ac dec 40 1e6 10e9
alter vmode dc = $vsup
op
ac dec 40 1e6 10e9
foreach m 0 1
  if $m = 0
    setplot ac3
  else
    setplot ac4
  end
  let zt = -v(top)/i(vmt)
  let ztm = mag(zt)
  let ztp = 180/pi*cph(zt)
  meas ac zlo find ztm at=62.5e6
  meas ac z3 find ztm at=187.5e6
  meas ac z5 find ztm at=312.5e6
  meas ac plo find ztp at=62.5e6
  meas ac p3 find ztp at=187.5e6
  meas ac p5 find ztp at=312.5e6
  meas ac z1m find ztm at=30e6
  meas ac zl find ztm at=22.5e6
  meas ac pl find ztp at=22.5e6
  meas ac zh find ztm at=102.5e6
  meas ac ph find ztp at=102.5e6
  * fLO -+ 40 MHz: the DC servo's high-pass shows below fLO
  let dlh = 20*log10(zl/zh)
  let r53 = 20*log10(z5/z3)
  echo "zt_flo_ohm_m{$m} = $&zlo"
  echo "zt_3flo_ohm_m{$m} = $&z3"
  echo "zt_ph_flo_deg_m{$m} = $&plo"
  echo "zt_ph_3flo_deg_m{$m} = $&p3"
  echo "zt_ph_5flo_deg_m{$m} = $&p5"
  echo "zt_5flo_vs_3flo_db_m{$m} = $&r53"
  echo "zt_ph_22m5_deg_m{$m} = $&pl"
  echo "zt_ph_102m5_deg_m{$m} = $&ph"
  echo "zt_22m5_vs_102m5_db_m{$m} = $&dlh"
  * the RF*CF pole: zt's -3 dB frequency from its 30 MHz value
  let zlim = z1m/sqrt(2)
  meas ac f3 when ztm=zlim fall=1
  let f3m = f3/1e6
  echo "zt_f3db_mhz_m{$m} = $&f3m"
end
* mode-1 cut: the extra loss of 5fLO against 3fLO over mode 0
let cut = ac4.r53 - ac3.r53
echo "mode1_cut_db = $&cut"
.endc
.end
