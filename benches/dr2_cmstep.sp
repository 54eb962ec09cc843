dr2_cmstep: the canceler's common-mode loop after a common-mode current step at vout, clocks running (transistors)
* Whole circuit (rodeo_top), mode 0, fclk = 500 MHz, en = 1, no tone. At 192 ns a 200 uA step of
* common-mode current (100 ps ramp) enters outp and outn. The output common mode, averaged over each
* LO period (16 ns: no clock or 2fLO ripple), is compared with its final value (mean of [320,384]).
* Design review DR2: settled within 100 ns. Outside CI (make dr2_cmstep).
.include ../cells/rodeo_top.spice
.options reltol=1e-3 method=trapezoidal klu
.param fclk=500e6
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
xclk clk clks vb 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vmode mode 0 0
ven en 0 {vdd}
istp 0 outp pwl(0 0 192n 0 192.1n 200u)
istn 0 outn pwl(0 0 192n 0 192.1n 200u)
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn)
tran 20p 384n 0 50p
let cm = (v(outp) + v(outn))/2
meas tran c0 avg cm from=160n to=192n
meas tran cf avg cm from=320n to=384n
let step = cf - c0
let over = 0
let tset = 0
let t0 = 192e-9
while t0 lt 320e-9
  let t1 = t0 + 16e-9
  meas tran cw avg cm from=$&t0 to=$&t1
  let e = (cw - cf)/step
  if e gt over
    let over = e
  end
  if abs(e) gt 0.1
    let tset = t1 - 192e-9
  end
  let t0 = t1
end
let stepmv = step*1e3
let tsetns = tset*1e9
* cm_step_mv: final against [160,192] ns; cm_overshoot: the largest LO-period mean beyond the
* final value, as a share of the step; cm_settle_ns: from the step to the end of the last LO period
* more than 10 % of the step from the final value
echo "cm_step_mv = $&stepmv"
echo "cm_overshoot = $&over"
echo "cm_settle_ns = $&tsetns"
.endc
.end
