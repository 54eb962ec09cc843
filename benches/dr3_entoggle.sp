dr3_entoggle: en opens the differential loop only: DC at vout and top and the supply current, tone-free (transistors)
* Whole circuit (rodeo_top), mode 0, fclk = 500 MHz, no tone. en = 1, then 0 at 192 ns, then 1 at
* 288 ns. Each level is averaged over two LO periods (32 ns) that end each en state:
*   a [160,192] en = 1   b [256,288] en = 0   c [352,384] en = 1 again
* Prints the largest move of outp, outn, top, ton (mV) and of the supply current (%) from a to b
* and from a to c (design review DR3: < 2 mV and < 1 %). Outside CI (make dr3_entoggle).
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
ven en 0 pwl(0 {vdd} 192n {vdd} 192.05n 0 288n 0 288.05n {vdd})
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(xtop.top) v(xtop.ton) i(vdd)
tran 20p 384n 0 50p
let dv_b = 0
let dv_c = 0
foreach nd v(outp) v(outn) v(xtop.top) v(xtop.ton)
  meas tran ma avg $nd from=160n to=192n
  meas tran mb avg $nd from=256n to=288n
  meas tran mc avg $nd from=352n to=384n
  let x = abs(mb - ma)*1e3
  if x gt dv_b
    let dv_b = x
  end
  let x = abs(mc - ma)*1e3
  if x gt dv_c
    let dv_c = x
  end
end
meas tran ia avg i(vdd) from=160n to=192n
meas tran ib avg i(vdd) from=256n to=288n
meas tran ic avg i(vdd) from=352n to=384n
let di_b = abs(ib/ia - 1)*100
let di_c = abs(ic/ia - 1)*100
echo "dc_move_off_mv = $&dv_b"
echo "dc_move_back_mv = $&dv_c"
echo "idd_move_off_pct = $&di_b"
echo "idd_move_back_pct = $&di_c"
.endc
.end
