down_start: down path (dcore + bb + bias) after a supply ramp 0 -> vdd in 200 ns, clock idle, 2 us
* benches/inc/down_dut.inc with every supply and the stand-in EMFs ramped together; every phase line low
* (switches off, as the clock generator holds them in reset). Per node: the last instant it lies more
* than 5 mV (and 1 mV) from its value at 2 us; settle_ns is the slowest. end_err: 2 us against the .op
* at full supply (a reference left in its zero-current state shows there); where the .op needs
* ngspice's transient fallback (ss_cold) that one starts from the unpowered t = 0 and means nothing.
.param vr0 = 0
.include inc/down_dut.inc
.options klu
vsrcp srcp 0 dc 0.6 pwl(0 0 200n 0.6)
vsrcn srcn 0 dc 0.6 pwl(0 0 200n 0.6)
ven en 0 dc {vdd} pwl(0 0 200n {vdd})
vckp ckp 0 0
vckn ckn 0 0
vrp0 rp0 0 0
vrp1 rp1 0 0
vrp2 rp2 0 0
vrp3 rp3 0 0
vrp4 rp4 0 0
vrp5 rp5 0 0
vrp6 rp6 0 0
vrp7 rp7 0 0
vrn0 rn0 0 0
vrn1 rn1 0 0
vrn2 rn2 0 0
vrn3 rn3 0 0
vrn4 rn4 0 0
vrn5 rn5 0 0
vrn6 rn6 0 0
vrn7 rn7 0 0
.control
set noaskquit
op
if length(v(vx)) = 0
  echo op_ok = 0
  quit
end
echo op_ok = 1
set nodes = ( vx ibdc ibbb xd.vbn xd.vbp xd.o1 xd.o2 xd.sp xd.sm xd.gnp xd.gnn xd.gpp xd.gpn xbb.vcg xbb.n1 xbb.pg xbb.cms0 xbb.cms1 xbb.cms2 xbb.cms3 cma0 xbb.nx0 bb0 bb4 iout0 iout2 )
let opv = vector(26)
let i = 0
foreach n $nodes
  let opv[i] = v({$n})
  let i = i + 1
end
set opp = $curplot
tran 1n 2000n 0 5n
let smax = 0
let i = 0
foreach n $nodes
  let vo = {$opp}.opv[i]
  let i = i + 1
  let vend = v({$n})[length(time)-1]
  let err = abs(v({$n}) - vend)
  let t5 = 0
  let t1 = 0
  let k = 0
  while k < length(time)
    if err[k] > 5e-3
      let t5 = time[k]
    end
    if err[k] > 1e-3
      let t1 = time[k]
    end
    let k = k + 1
  end
  let t = t5*1e9
  echo settle5_{$n}_ns = $&t
  let t = t1*1e9
  echo settle1_{$n}_ns = $&t
  let t = 1e3*(v({$n})[length(time)-1] - vo)
  echo end_err_{$n}_mv = $&t
  if t5 > smax
    let smax = t5
  end
end
let t = smax*1e9
echo settle_ns = $&t
.endc
.end
