mm_range: baseband offsets under mismatch over 2 us, against upmix's input range (transistors)
* Whole circuit (rodeo_top), mode 0, fclk = 500 MHz, en = 1, no tone; run with a mismatch sample
* (signoff sim ... --samples 2: CI's first two samples). Each bb pair's differential DC and the
* pairs' common mode, averaged over one LO period, at 0.25, 0.5, 1 and 2 us: the offsets that the
* loop does not correct settle with the open-loop baseband pole (second design review, case 4).
* Prints, per instant, the largest pair offset (mV) and the common-mode spread (mV), and the
* tone-free output at fLO in the last LO period. Outside CI (make mm_range).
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
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(xtop.xcore.bb0) v(xtop.xcore.bb1) v(xtop.xcore.bb2) v(xtop.xcore.bb3)
+ v(xtop.xcore.bb4) v(xtop.xcore.bb5) v(xtop.xcore.bb6) v(xtop.xcore.bb7)
tran 50p 2000n 0 100p
foreach tq 250 500 1000 2000
  let t1 = $tq * 1e-9
  let t0 = t1 - 16e-9
  let worst = 0
  let cmlo = 10
  let cmhi = -10
  foreach k 0 1 2 3
    let j = $k + 4
    meas tran pa avg v(xtop.xcore.bb$k) from=$&t0 to=$&t1
    meas tran pb avg v(xtop.xcore.bb$&j) from=$&t0 to=$&t1
    let dm = abs(pa - pb)*1e3
    let cm = (pa + pb)/2
    if dm gt worst
      let worst = dm
    end
    if cm lt cmlo
      let cmlo = cm
    end
    if cm gt cmhi
      let cmhi = cm
    end
  end
  let spread = (cmhi - cmlo)*1e3
  echo "pair_offset_max_mv_$tq = $&worst"
  echo "pair_cm_spread_mv_$tq = $&spread"
end
let voc = (v(outp) - v(outn))*cos(2*pi*62.5e6*time)
let vos = (v(outp) - v(outn))*sin(2*pi*62.5e6*time)
meas tran vc avg voc from=1984n to=2000n
meas tran vs avg vos from=1984n to=2000n
let leak = 20*log10(2*sqrt(vc*vc + vs*vs))
echo "leak_end_dbv = $&leak"
.endc
.end
