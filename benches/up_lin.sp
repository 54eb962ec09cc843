up_lin: upmix input range, the cells' incremental gm against a baseband swing or offset (schematic)
* upmix + tia + fbgm on the bias block; clock frozen in the ckp half of slot 0: path 6 (both cells)
* feeds tip, path 2 tin; every bb at vcmref except as swept.
*   sweep 1  bb6 = vcmref + v, -150 to +150 mV: one path's d i(tip)/dv against v = 0
*   sweep 2  bb6 = vcmref + v/2, bb2 = vcmref - v/2 (ebb2): a pair's offset v (DR18, second review's
*            case 4); d (i(tip) - i(tin))/dv against v = 0
vsup vdd 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tipu tinu ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 ibup vcmref vdd 0 upmix
vbb0 bb0 vcmref 0
vbb1 bb1 vcmref 0
ebb2 bb2 vcmref bb6 vcmref 0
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
vmtp tipu tip 0
vmtn tinu tin 0
vmode mode 0 0
vfs fs 0 0
xtia tip tin top ton top ton ibtia mode fs vdd 0 tia
xfb top ton outp outn ibf fs vdd 0 fbgm
xrvp outp vcm 0 rppd w=10u l=2.9u
xrvn outn vcm 0 rppd w=10u l=2.9u
vcm vcm 0 {vdd/2}
.control
* ---- sweep 1: one path (bb6) alone, 5 mV steps ----
dc vbb6 -0.15 0.15 0.005
let g = deriv(i(vmtp))
let g0 = g[30]
let gr = g/g0 - 1
let x = abs(g0)/7*1e3
echo "cell_g_unit_ms = $&x"
* k10, k20, k40, k50: v = -100, -50, +50, +100 mV
foreach k 10 20 40 50
  let x = gr[{$k}]*100
  echo "cell_dg_pct_k{$k} = $&x"
end
* ---- sweep 2: pair (6, 2) differential offset v, 10 mV steps from -400 to +400 mV ----
alter ebb2 gain = -1
dc vbb6 -0.2 0.2 0.005
let idf = i(vmtp) - i(vmtn)
let vv = 2*(v(bb6) - v(vcmref))
let gd = deriv(idf)/2
let gdr = gd/gd[40] - 1
* k30, k35, k45, k50: v = -100, -50, +50, +100 mV
foreach k 30 35 45 50
  let x = gdr[{$k}]*100
  echo "pair_dg_pct_k{$k} = $&x"
end
* offsets where the pair's transconductance has moved by 10 %: its range against baseband offsets
let rp = 0.4
let rn = -0.4
let k = 41
while k < 81
  if abs(gdr[k]) > 0.1
    let rp = vv[k]
    break
  end
  let k = k + 1
end
let k = 39
while k >= 0
  if abs(gdr[k]) > 0.1
    let rn = vv[k]
    break
  end
  let k = k - 1
end
let rpm = rp*1e3
let rnm = rn*1e3
echo "pair_range_p_mv = $&rpm"
echo "pair_range_n_mv = $&rnm"
.endc
.end
