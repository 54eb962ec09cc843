model up: upmix's per-path weights in every slot half, its curve, the tia's transimpedance and curve
* upmix + tia + fbgm fed from the bias block; bb[j] = vcmref + its source; clock lines held;
* fbgm into the vout stand-in (80 ohm rppd to vdd/2, 1 pF a side)
*   gu:   up phase d = 0-3 frozen (ckp half); bb[j] = 10 mV at j + 1 MHz: g = (i(tip) - i(tin)) / v
*   hu:   d = 0, ckp half, bb[6] (both cells into tip): g(f) over 1-300 MHz
*   gudc: d = 0, ckp half, bb[6] swept +-150 mV: i(tip)
*   zt:   d = 0, ckp half, 1 A into tip, out of tin: zt = -(top - ton), mode 0 and mode 1
*   zttr: mode 0, 10 MHz triangle of +-0.6 mA a side into tip/tin: top - ton
vsup vdd 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tipu tinu ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 ibup vcmref vdd 0 upmix
vbb0 bb0 vcmref dc 0 ac 0
vbb1 bb1 vcmref dc 0 ac 0
vbb2 bb2 vcmref dc 0 ac 0
vbb3 bb3 vcmref dc 0 ac 0
vbb4 bb4 vcmref dc 0 ac 0
vbb5 bb5 vcmref dc 0 ac 0
vbb6 bb6 vcmref dc 0 ac 0
vbb7 bb7 vcmref dc 0 ac 0
vckp ckp 0 0
vckn ckn 0 0
vup0 up0 0 0
vun0 un0 0 0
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
iip 0 tipx dc 0 ac 0
vmi tipx tip 0
iin 0 tin dc 0 ac 0
vmode mode 0 0
vfs fs 0 0
xtia tip tin top ton top ton ibtia mode fs vdd 0 tia
xfb top ton outp outn ibf fs vdd 0 fbgm
xrvp outp vcm 0 rppd w=10u l=2.9u
xrvn outn vcm 0 rppd w=10u l=2.9u
xcvp outp 0 cap_cmim w=26u l=26u
xcvn outn 0 cap_cmim w=26u l=26u
vcm vcm 0 {vdd/2}
.control
set noaskquit
op
if length(v(vcmref)) = 0
  echo "model_fail = 1"
  quit
end
let vsupply = v(vdd)
set vsup = "$&vsupply"
* ---- gu: up phases 0-3, ckp half; bb[j] = 10 mV at (j + 1) MHz, all at once; [100n, 1.1u] ----
foreach j 0 1 2 3 4 5 6 7
  let fj = ($j + 1)*1e6
  alter vbb{$j} sin = [ 0 10m $&fj 0 ]
end
foreach d 0 1 2 3
  alter vckp dc = $vsup
  alter vup{$d} dc = $vsup
  tran 2n 1.1u
  linearize
  let m = time ge 100e-9
  let nm = 1/mean(m)
  let g = i(vmtp) - i(vmtn)
  foreach j 0 1 2 3 4 5 6 7
    let w = 2*pi*($j + 1)*1e6
    let re = 2*nm*mean(m*g*sin(w*time))/0.01
    let im = 2*nm*mean(m*g*cos(w*time))/0.01
    echo "model gu $d 0 $j $&re $&im"
  end
  alter vckp dc = 0
  alter vup{$d} dc = 0
end
foreach j 0 1 2 3 4 5 6 7
  alter vbb{$j} dc = 0
end
* ---- hu, gudc, zt: phase 0, ckp half ----
alter vckp dc = $vsup
alter vup0 dc = $vsup
op
alter vbb6 acmag = 1
ac dec 10 1meg 300meg
let g = i(vmtp) - i(vmtn)
let n = 0
while n < length(frequency)
  let fr = real(frequency[n])
  let re = real(g[n])
  let im = imag(g[n])
  echo "model hu $&fr $&re $&im"
  let n = n + 1
end
alter vbb6 acmag = 0
dc vbb6 -0.15 0.15 0.005
let n = 0
while n < length(v(bb6))
  let x = v(bb6)[n] - v(vcmref)[n]
  let y = i(vmtp)[n]
  echo "model gudc $&x $&y"
  let n = n + 1
end
alter iip acmag = 0.5
alter iin acmag = -0.5
foreach m 0 1
  if $m = 1
    alter vmode dc = $vsup
  end
  op
  ac lin 40 31.25meg 1.25g
  let z = -(v(top) - v(ton))
  let n = 0
  while n < length(frequency)
    let fr = real(frequency[n])
    let re = real(z[n])
    let im = imag(z[n])
    echo "model zt $m $&fr $&re $&im"
    let n = n + 1
  end
end
alter vmode dc = 0
alter iip acmag = 0
alter iin acmag = 0
* ---- zttr: 10 MHz triangle into tip/tin ----
alter iip pwl = [ 0 0 20n 0 45n 0.6m 95n -0.6m 145n 0.6m 195n -0.6m 220n 0 ]
alter iin pwl = [ 0 0 20n 0 45n -0.6m 95n 0.6m 145n -0.6m 195n 0.6m 220n 0 ]
tran 0.1n 220n
linearize
let n = 0
while n < length(time)
  let tn = time[n]
  if tn ge 195e-9
    break
  end
  if tn ge 95e-9
    let x = 2*i(vmi)[n]
    let y = v(top)[n] - v(ton)[n] - v(top)[0] + v(ton)[0]
    echo "model zttr $&x $&y"
  end
  let n = n + 10
end
echo "model_ok = 1"
.endc
.end
