model down: bb's pair transimpedance, dcore's per-cell transconductance, both large-signal curves
* benches/inc/down_dut.inc (dcore + bb + bias, amp_a as ~80 ohm a side); clock lines held
*   zb:   clock idle, 1 A a side into iout[k] / out of iout[k+4]: Z_b,k(f) = -(bb[k] - bb[k+4]) / 2
*   bbdc: the same as a DC sweep: the pair's output against its differential current
*   gd:   slot 0 frozen (ckp half, then ckn half): cell c into iout[-c mod 8], g = i / v(its side)
*   gdtr: ckp half frozen, 20 MHz triangle on vout: each cell's current against its gate bus
.param vr0 = {vdd}
.include benches/inc/down_dut.inc
.options klu
vsrcp srcp 0 dc 0.6 ac 0.5
vsrcn srcn 0 dc 0.6 ac -0.5
ven en 0 {vdd}
vckp ckp 0 0
vckn ckn 0 0
vrp0 rp0 0 0
vrn0 rn0 0 0
vrp1 rp1 0 0
vrn1 rn1 0 0
vrp2 rp2 0 0
vrn2 rn2 0 0
vrp3 rp3 0 0
vrn3 rn3 0 0
vrp4 rp4 0 0
vrn4 rn4 0 0
vrp5 rp5 0 0
vrn5 rn5 0 0
vrp6 rp6 0 0
vrn6 rn6 0 0
vrp7 rp7 0 0
vrn7 rn7 0 0
izd0 iout4 iout0 dc 0 ac 0
izd1 iout5 iout1 dc 0 ac 0
izd2 iout6 iout2 dc 0 ac 0
izd3 iout7 iout3 dc 0 ac 0
.control
set noaskquit
* ---- zb: clock idle ----
alter vsrcp acmag = 0
alter vsrcn acmag = 0
op
if length(v(vx)) = 0
  echo "model_fail = 1"
  quit
end
let vsupply = v(vdd)
set vsup = "$&vsupply"
foreach k 0 1 2 3
  alter izd{$k} acmag = 1
  ac dec 10 10k 1g
  let kk = $k + 4
  let z = -(v(bb{$k}) - v(bb{$&kk}))/2
  let n = 0
  while n < length(frequency)
    let fr = real(frequency[n])
    let re = real(z[n])
    let im = imag(z[n])
    echo "model zb $k $&fr $&re $&im"
    let n = n + 1
  end
  alter izd{$k} acmag = 0
end
* ---- bbdc: pair 0, +-60 uA a side ----
dc izd0 -60u 60u 2u
let vd = v(bb0) - v(bb4)
let n = 0
while n < length(vd)
  let x = 2*(-60e-6 + 2e-6*n)
  let y = vd[n]
  echo "model bbdc 0 $&x $&y"
  let n = n + 1
end
* ---- gd: slot 0 frozen, each half ----
alter vsrcp acmag = 0.5
alter vsrcn acmag = -0.5
foreach h 0 1
  if $h = 0
    alter vckp dc = $vsup
    alter vrp0 dc = $vsup
    alter vckn dc = 0
    alter vrn0 dc = 0
  else
    alter vckp dc = 0
    alter vrp0 dc = 0
    alter vckn dc = $vsup
    alter vrn0 dc = $vsup
  end
  op
  ac dec 10 1meg 1.25g
  foreach c 1 2 3 5 6 7
    let j = 8 - $c
    if $c < 4
      let g = i(vm{$&j})/v(outp)
    else
      let g = i(vm{$&j})/v(outn)
    end
    let n = 0
    while n < length(frequency)
      let fr = real(frequency[n])
      let re = real(g[n])
      let im = imag(g[n])
      echo "model gd $h $c $&fr $&re $&im"
      let n = n + 1
    end
  end
end
* ---- gdtr: ckp half frozen, 20 MHz triangle, +-0.15 V a side; x = the NMOS gate bus ----
alter vckp dc = $vsup
alter vrp0 dc = $vsup
alter vckn dc = 0
alter vrn0 dc = 0
alter vsrcp pwl = [ 0 0.6 20n 0.6 32.5n 0.75 57.5n 0.45 82.5n 0.75 107.5n 0.45 120n 0.6 ]
alter vsrcn pwl = [ 0 0.6 20n 0.6 32.5n 0.45 57.5n 0.75 82.5n 0.45 107.5n 0.75 120n 0.6 ]
tran 0.05n 120n
linearize
let n = 0
while n < length(time)
  let tn = time[n]
  if tn ge 107.5e-9
    break
  end
  if tn ge 57.5e-9
    let xp = v(xd.gnp)[n] - v(xd.gnp)[0]
    let xn = v(xd.gnn)[n] - v(xd.gnn)[0]
    let i1 = i(vm7)[n]
    let i2 = i(vm6)[n]
    let i3 = i(vm5)[n]
    let i5 = i(vm3)[n]
    let i6 = i(vm2)[n]
    let i7 = i(vm1)[n]
    echo "model gdtr $&xp $&xn $&i1 $&i2 $&i3 $&i5 $&i6 $&i7"
  end
  let n = n + 4
end
echo "model_ok = 1"
.endc
.end
