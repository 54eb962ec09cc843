dcore_bb: down path (dcore + bb + bias) at fclk = 500 MHz, k = 1: settling, DC into iout, CG Zin, G_dn, Z_b, fb
* benches/inc/down_dut.inc: amp_a as 0.6 V behind ~ 80 ohm a side, vcmref from an upmix replica diode,
* upmix's PMOS gates on bb; clocks from benches/inc/phases_k1_500.inc (kit buffers). The .op has the
* clock idle (every switch off); the clock starts at 1.3 ns. Slot d runs from 2 + 2d ns (mod 16 ns).
*   Z_b, fb   .op and .ac before the run: +-10 uA between iout[k] and iout[k+4]; DR16 pair offsets
*   [2,226]   settling: last 16 ns average more than 1 mV from the [226,242] one, per slow node
*   [226,242] no tone: DC and slot ripple per iout, CG currents, supply currents
*   242-274   +20 uA into iout0; [258,274]: Zin from the slot averages of v(iout0) (slots 2/6: a
*             7-unit cell on iout0; 0/4: none)
*   290       10 mV at fLO on outp (-10 mV outn); [306,322]: path currents less their DC -> G_dn
.param vr0 = {vdd}
.include inc/down_dut.inc
.include inc/phases_k1_500.inc
.options klu
vsrcp srcp 0 dc 0.6 sin(0.6 0.01 62.5meg 290n 0)
vsrcn srcn 0 dc 0.6 sin(0.6 -0.01 62.5meg 290n 0)
ven en 0 {vdd}
izs 0 iout0 dc 0 pulse(0 20u 242n 0.1n 0.1n 31.9n 1u)
izd0 iout4 iout0 dc 0 ac 1
izd1 iout5 iout1 dc 0
izd2 iout6 iout2 dc 0
izd3 iout7 iout3 dc 0
.control
set noaskquit
* ---- Z_b per pair, pair offsets with the clock idle (bb's own, DR16), fb ----
op
if length(v(vx)) = 0
  echo op_ok = 0
  quit
end
echo op_ok = 1
let t = v(bb0) - v(bb4)
set vdo0 = "$&t"
let t = v(bb1) - v(bb5)
set vdo1 = "$&t"
let t = v(bb2) - v(bb6)
set vdo2 = "$&t"
let t = v(bb3) - v(bb7)
set vdo3 = "$&t"
foreach k 0 1 2 3
  alter izd{$k} dc = 10u
end
op
let t = -(v(bb0) - v(bb4) - $vdo0)/20u
set zb0 = "$&t"
let t = -(v(bb1) - v(bb5) - $vdo1)/20u
set zb1 = "$&t"
let t = -(v(bb2) - v(bb6) - $vdo2)/20u
set zb2 = "$&t"
let t = -(v(bb3) - v(bb7) - $vdo3)/20u
set zb3 = "$&t"
echo zb_pair0_ohm = $zb0
echo zb_pair1_ohm = $zb1
echo zb_pair2_ohm = $zb2
echo zb_pair3_ohm = $zb3
let t = ($zb0 + $zb1 + $zb2 + $zb3)/4
set zbm = "$&t"
echo zb_ohm = $zbm
foreach k 0 1 2 3
  alter izd{$k} dc = 0
end
ac dec 20 1k 100meg
let zd = mag(v(bb0) - v(bb4))
let th = zd[0]/sqrt(2)
meas ac fb when zd=$&th fall=1
let fb_mhz = fb/1e6
echo fb_mhz = $&fb_mhz
* ---- transient ----
save v(iout0) v(outp) v(bb0) v(bb4) i(vdd_d) i(vdd_b) i(vdd_s)
+ i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
+ v(xd.vbn) v(xd.vbp) v(xd.gnp) v(xd.gnn) v(xd.gpp) v(xd.gpn) v(xd.o1) v(xd.o2) v(ibdc)
+ v(xbb.vcg) v(xbb.n1) v(xbb.pg) v(xbb.cms0) v(xbb.cms1) v(xbb.cms2) v(xbb.cms3) v(cma0) v(xbb.nx0)
+ v(ibbb) v(vx)
foreach j 0 1 2 3 4 5 6 7
  save @n.xbb.xmcg{$j}.nsg13_lv_nmos[ids]
end
tran 10p 322n 0 10p
* settling after the clock starts
let settle_max = 0
foreach n xd.vbn xd.vbp xd.gnp xd.gnn xd.gpp xd.gpn xd.o1 xd.o2 ibdc xbb.vcg xbb.n1 xbb.pg xbb.cms0 xbb.cms1 xbb.cms2 xbb.cms3 cma0 xbb.nx0 ibbb vx
  meas tran vf avg v({$n}) from=226n to=242n
  let last = 0
  let dev = 0
  let t0 = 2e-9
  while t0 < 210e-9
    let t1 = t0 + 16e-9
    meas tran va avg v({$n}) from=$&t0 to=$&t1
    if abs(va - vf) > 1e-3
      let last = t1
    end
    if abs(va - vf) > dev
      let dev = abs(va - vf)
    end
    let t0 = t0 + 2e-9
  end
  let s = last*1e9
  echo settle_{$n}_ns = $&s
  let s = dev*1e3
  echo step_{$n}_mv = $&s
  if last > settle_max
    let settle_max = last
  end
end
let s = settle_max*1e9
echo settle_ns = $&s
meas tran p0a avg v(bb0) from=2n to=18n
meas tran p0b avg v(bb4) from=2n to=18n
meas tran p0c avg v(bb0) from=226n to=242n
meas tran p0d avg v(bb4) from=226n to=242n
let t = 1e3*((p0c - p0d) - (p0a - p0b))
echo pair0_drift_mv = $&t
* DC into each iout and its slot ripple, [226,242]
let idc = vector(8)
let ripmax = 0
let dcmax = 0
let j = 0
while j < 8
  meas tran ia avg i(vm{$&j}) from=226n to=242n
  let idc[j] = ia
  let smax = -1
  let smin = 1
  let s = 0
  while s < 8
    let ta = 226e-9 + 2e-9*s
    let tb = ta + 2e-9
    meas tran is avg i(vm{$&j}) from=$&ta to=$&tb
    if is > smax
      let smax = is
    end
    if is < smin
      let smin = is
    end
    let s = s + 1
  end
  let t = ia*1e6
  echo idc_iout{$&j}_ua = $&t
  let t = (smax - smin)*1e6
  echo ripple_iout{$&j}_ua = $&t
  if t > ripmax
    let ripmax = t
  end
  if abs(ia) > dcmax
    let dcmax = abs(ia)
  end
  let j = j + 1
end
let t = dcmax*1e6
echo idc_iout_maxabs_ua = $&t
echo ripple_max_ua = $&ripmax
* CG currents: smallest in the no-tone window and over the whole run after 100 ns
let cgmin = 1
let cgrun = 1
let cgavg = 0
foreach j 0 1 2 3 4 5 6 7
  meas tran cgn min @n.xbb.xmcg{$j}.nsg13_lv_nmos[ids] from=226n to=242n
  meas tran cgr min @n.xbb.xmcg{$j}.nsg13_lv_nmos[ids] from=100n to=322n
  meas tran cga avg @n.xbb.xmcg{$j}.nsg13_lv_nmos[ids] from=226n to=242n
  let cgavg = cgavg + cga/8
  if cgn < cgmin
    let cgmin = cgn
  end
  if cgr < cgrun
    let cgrun = cgr
  end
end
let t = cgavg*1e6
echo icg_avg_ua = $&t
let t = cgmin*1e6
echo icg_min_ua = $&t
let t = cgrun*1e6
echo icg_min_run_ua = $&t
* Zin at iout0 by slot
foreach s 2 6 0 4
  let ta = 226e-9 + 2e-9*$s
  let tb = ta + 2e-9
  let tc = ta + 32e-9
  let td = tb + 32e-9
  meas tran za avg v(iout0) from=$&ta to=$&tb
  meas tran zb2 avg v(iout0) from=$&tc to=$&td
  let z = (zb2 - za)/20u
  echo zin_iout0_slot{$s}_ohm = $&z
end
* supply currents
meas tran ib avg i(vdd_d) from=226n to=242n
let t = -ib*1e3
echo i_dcore_ma = $&t
meas tran ib avg i(vdd_b) from=226n to=242n
let t = -ib*1e3
echo i_bb_ma = $&t
meas tran ib avg i(vdd_s) from=226n to=242n
let t = -ib*1e3
echo i_bias_ma = $&t
* G_dn: baseband pattern of the path currents over [306,322] less their DC
let ib = vector(8)
let re = 0
let im = 0
let j = 0
while j < 8
  meas tran it avg i(vm{$&j}) from=306n to=322n
  let ib[j] = it - idc[j]
  let re = re + ib[j]*cos(j*pi/4)
  let im = im + ib[j]*sin(j*pi/4)
  let j = j + 1
end
let iamp = 2*sqrt(re*re + im*im)/8
let thr = atan(im/re)
if re < 0
  let thr = thr + pi
end
let res2 = 0
let j = 0
while j < 8
  let e = ib[j] - iamp*cos(thr - j*pi/4)
  let res2 = res2 + e*e
  let j = j + 1
end
let fitres = sqrt(res2/8)/iamp
let vc = v(outp)*cos(2*pi*62.5e6*time)
let vs = v(outp)*sin(2*pi*62.5e6*time)
meas tran vci integ vc from=306n to=322n
meas tran vsi integ vs from=306n to=322n
let vamp = 2*sqrt(vci*vci + vsi*vsi)/16n
let gdn = iamp/vamp
let t = iamp*1e6
echo ibase_amp_ua = $&t
let t = vamp*1e3
echo vout_amp_mv = $&t
let t = gdn*1e3
echo g_dn_ms = $&t
let thv = atan(-vsi/vci)
if vci < 0
  let thv = thv + pi
end
let t = 180/pi*(thr - thv)
while t > 180
  let t = t - 360
end
while t < -180
  let t = t + 360
end
echo g_dn_deg = $&t
let t = gdn*$zbm
echo gdn_zb = $&t
echo fit_residual_rel = $&fitres
* DR16 offsets: each pair's error referred to iout (.op: bb's own; [226,242]: dcore's DC
* difference), at the pair node and across it; its fLO pattern at vout, its 3fLO pattern uncorrected
let e = vector(4)
let vdo = vector(4)
let zb = vector(4)
let vdo[0] = $vdo0
let vdo[1] = $vdo1
let vdo[2] = $vdo2
let vdo[3] = $vdo3
let zb[0] = $zb0
let zb[1] = $zb1
let zb[2] = $zb2
let zb[3] = $zb3
let re1 = 0
let im1 = 0
let re3 = 0
let im3 = 0
let k = 0
while k < 4
  let e[k] = -vdo[k]/zb[k] + (idc[k] - idc[k+4])
  let t = e[k]*1e6
  echo off_pair{$&k}_iout_ua = $&t
  let t = e[k]*1e6/8
  echo off_pair{$&k}_node_ua = $&t
  let t = -e[k]*zb[k]*1e3
  echo off_pair{$&k}_mv = $&t
  let re1 = re1 + e[k]*cos(k*pi/4)
  let im1 = im1 - e[k]*sin(k*pi/4)
  let re3 = re3 + e[k]*cos(3*k*pi/4)
  let im3 = im3 - e[k]*sin(3*k*pi/4)
  let k = k + 1
end
let t = 1e3*sqrt(re1*re1 + im1*im1)/4/gdn
echo off_flo_vout_mv = $&t
let t = 1e6*sqrt(re3*re3 + im3*im3)/4
echo off_3flo_iout_ua = $&t
let t = 1e3*sqrt(re3*re3 + im3*im3)/4*$zbm
echo off_3flo_bb_mv = $&t
.endc
.end
