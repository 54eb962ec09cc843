op_down: operating point of the down path (dcore + bb + bias), clock idle, whole-circuit options
* benches/inc/down_dut.inc, every phase line low (as the clock generator holds them in reset), solved with
* the whole-circuit decks' options; signoff notes a run whose .op needed ngspice's transient fallback.
.param vr0 = {vdd}
.include inc/down_dut.inc
.options reltol=1e-3 method=trapezoidal klu
vsrcp srcp 0 0.6
vsrcn srcn 0 0.6
ven en 0 {vdd}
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
op
let t = 1e3*(v(xd.sp) - v(vx))
echo err_dc_mv = $&t
let t = 1e3*(v(xd.sm) - v(xd.sp))
echo err_gm_mv = $&t
foreach n vx ibdc ibbb xd.vbn xd.vbp xd.o1 xd.o2 xd.pc xbb.vcg xbb.pg iout0 bb0 xbb.cms0
  let t = v({$n})
  echo v_{$n} = $&t
end
let t = -i(vdd_d)*1e3
echo i_dcore_ma = $&t
let t = -i(vdd_b)*1e3
echo i_bb_ma = $&t
.endc
.end
