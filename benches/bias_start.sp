bias start-up: supply ramp 0 -> vdd in 200 ns, run 2 us; every output against the operating point
* Diodes stand in for the blocks fed (PMOS on ibup, iba, ibf; NMOS on ibtia, ibdc, ibbb); 0 V
* sources are ammeters.
vsup vdd 0 dc {vdd} pwl(0 0 200n {vdd})
xb vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pup pup vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pup ibup 0
xpa pa pa vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vma pa iba 0
xpf pf pf vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmf pf ibf 0
vmtia ibtia ntia 0
xntia ntia ntia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
vmdc ibdc ndc 0
xndc ndc ndc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
vmbb ibbb nbb 0
xnbb nbb nbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
.nodeset v(xb.ng)=0.4 v(xb.pg)=0.75
.control
set noaskquit
op
let ok = length(v(vx)) gt 0
echo op_ok = $&ok
foreach m vmup vmtia vmdc vmbb vma vmf
  let op_$m = i($m)
end
let x = v(vx)*1e3
set vxop = "$&x"
save i(vmup) i(vmtia) i(vmdc) i(vmbb) i(vma) i(vmf) v(vx) i(vsup)
tran 1n 2u
let worst = 0
foreach m vmup vmtia vmdc vmbb vma vmf
  meas tran iend_$m avg i($m) from=1.9u to=2u
  let dev = abs(iend_$m/op1.op_$m - 1)
  if dev gt worst
    let worst = dev
  end
  let x = iend_$m*1e6
  echo i_$m = $&x
end
meas tran vxend avg v(vx) from=1.9u to=2u
meas tran isup avg i(vsup) from=1.9u to=2u
* started = 1: every output within 2 % of its operating-point value at the end
let started = worst lt 0.02
* settle_ns: last time an output current is off its end value by more than 1 % (settle_after_ramp_ns
* from the ramp's end); vx_settle_ns: vx off by more than 1 mV
let tset = 0
foreach m vmup vmtia vmdc vmbb vma vmf
  let off = abs(i($m)/iend_$m - 1) gt 0.01
  let t1 = vecmax(off*time)
  if t1 gt tset
    let tset = t1
  end
end
let off = abs(v(vx) - vxend) gt 1e-3
let tvx = vecmax(off*time)*1e9
let tset = tset*1e9
let tramp = tset - 200
echo settle_after_ramp_ns = $&tramp
echo vx_settle_ns = $&tvx
let x = worst*100
echo end_vs_op_worst_pct = $&x
echo started = $&started
echo settle_ns = $&tset
let x = vxend*1e3
echo vx_end_mv = $&x
let x = -isup*1e6
echo isupply_ua = $&x
echo vx_op_mv = $vxop
.endc
.end
