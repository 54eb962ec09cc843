dcore_k3: down-conversion gain G_dn through 3fLO in mode 1 (k = 3, fclk = 500 MHz), dcore + bb + bias
* benches/inc/down_dut.inc, clock from benches/inc/phases_k3_500.inc (kit buffers); the .op has the clock
* idle. Slot d runs from 2 + 2d ns (mod 16 ns).
*   [18,34]  no tone: DC of each path
*   34 ns    10 mV at 3fLO = 187.5 MHz on outp (-10 mV outn); [50,66]: path currents less their DC,
*            fitted to I cos(theta - j 45 deg): G_dn = I / V(outp), phase theta less the tone's
.param vr0 = {vdd}
.include inc/down_dut.inc
.include inc/phases_k3_500.inc
.options klu
vsrcp srcp 0 dc 0.6 sin(0.6 0.01 187.5meg 34n 0)
vsrcn srcn 0 dc 0.6 sin(0.6 -0.01 187.5meg 34n 0)
ven en 0 {vdd}
.control
set noaskquit
save v(outp) i(vdd_d) i(vdd_b) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 10p 66n 0 10p
let re = 0
let im = 0
let ib = vector(8)
let j = 0
while j < 8
  meas tran i0 avg i(vm{$&j}) from=18n to=34n
  meas tran i1 avg i(vm{$&j}) from=50n to=66n
  let ib[j] = i1 - i0
  let re = re + ib[j]*cos(j*pi/4)
  let im = im + ib[j]*sin(j*pi/4)
  let j = j + 1
end
let iamp = 2*sqrt(re*re + im*im)/8
let vc = v(outp)*cos(2*pi*187.5e6*time)
let vs = v(outp)*sin(2*pi*187.5e6*time)
meas tran vci integ vc from=50n to=66n
meas tran vsi integ vs from=50n to=66n
let vamp = 2*sqrt(vci*vci + vsi*vsi)/16n
let t = 1e3*iamp/vamp
echo g_dn3_ms = $&t
let thr = atan(im/re)
if re < 0
  let thr = thr + pi
end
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
echo g_dn3_deg = $&t
meas tran ib avg i(vdd_d) from=18n to=34n
let t = -ib*1e3
echo i_dcore_ma = $&t
.endc
.end
