dcore_hr3: dcore alone, fLO mode at 500 MHz: down-conversion gain at fLO and third-harmonic rejection
* Tones of 10 mV a side at fLO = 62.5 MHz and 3fLO = 187.5 MHz on outp (outn opposite) from t = 0;
* iout0..7 held at vx, ibdc 20 uA; clock from benches/inc/phases_k1_500.inc (kit buffers).
* Each path's current averaged over one LO period; its bin 1 over the eight paths is the fLO
* response, bin 3 the 3fLO leak. Windows [34,50] and [50,66] ns: the later is judged, the change
* between them is printed (hr3_step_db).
.param vxv = {3 * vdd / 16}
.include inc/phases_k1_500.inc
.options klu
vdd vdd 0 {vdd}
vdd_d vddd 0 {vdd}
vvx vx 0 {vxv}
iibdc vdd ibdc 20u
voutp outp 0 dc 0.6 sin(0.6 0.01 62.5meg 0 0)
voutp3 outp3 outp dc 0 sin(0 0.01 187.5meg 0 0)
voutn outn 0 dc 0.6 sin(0.6 -0.01 62.5meg 0 0)
voutn3 outn3 outn dc 0 sin(0 -0.01 187.5meg 0 0)
xd outp3 outn3 io0 io1 io2 io3 io4 io5 io6 io7 ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 ibdc vx vddd 0 dcore
vio0 io0 0 {vxv}
vio1 io1 0 {vxv}
vio2 io2 0 {vxv}
vio3 io3 0 {vxv}
vio4 io4 0 {vxv}
vio5 io5 0 {vxv}
vio6 io6 0 {vxv}
vio7 io7 0 {vxv}
.control
set noaskquit
save i(vio0) i(vio1) i(vio2) i(vio3) i(vio4) i(vio5) i(vio6) i(vio7) i(vdd_d)
tran 10p 66n 0 10p
let hr = vector(2)
let g1 = vector(2)
let w = 0
while w < 2
  let t0 = 34n + 16n*w
  let t1 = t0 + 16n
  let r1 = 0
  let i1 = 0
  let r3 = 0
  let i3 = 0
  let j = 0
  while j < 8
    meas tran ij avg i(vio{$&j}) from=$&t0 to=$&t1 > /dev/null
    let r1 = r1 + ij*cos(j*pi/4)
    let i1 = i1 + ij*sin(j*pi/4)
    let r3 = r3 + ij*cos(3*j*pi/4)
    let i3 = i3 + ij*sin(3*j*pi/4)
    let j = j + 1
  end
  let g1[w] = 2*sqrt(r1*r1 + i1*i1)/8/0.01
  let hr[w] = 20*log10(sqrt(r1*r1 + i1*i1)/sqrt(r3*r3 + i3*i3))
  let w = w + 1
end
let t = 1e3*g1[1]
echo g_dn_ms = $&t
let t = hr[1]
echo hr3_db = $&t
let t = abs(hr[1] - hr[0])
echo hr3_step_db = $&t
meas tran idd avg i(vdd_d) from=50n to=66n
let t = -idd*1e3
echo i_dcore_ma = $&t
.endc
.end
