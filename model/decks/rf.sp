model rf: amp_a's two-port, the vout node, the tia and fbgm in situ (clock frozen in slot 0, en = 0)
* Every block as in rodeo_core, bb pairs shorted (en = 0: the differential loop open); 50 ohm
* differential source, 1 nF board capacitors, 250 fF a side; ckp, rp0, up0 held high
*   ea:  EMF -> inp, vout: A_v = vout / vin, Zin = vin / i(in), G_emf = vout / emf (differential)
*   zo:  1 A into outp, out of outn: Z_vout = (outp - outn) / 2
*   zt:  1 A into tip, out of tin: zt = -(top - ton), h = -(outp - outn) / (top - ton); mode 0 and 1
vdd vdd 0 {vdd}
vep emfp 0 dc 0 ac 0
ven emfn 0 dc 0 ac 0
rsp emfp srcp 25
rsn emfn srcn 25
cbp srcp inq 1n
cbn srcn inr 1n
vmip inq inp 0
vmin inr inn 0
clp outp 0 250f
cln outn 0 250f
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
iip 0 tip dc 0 ac 0
iin 0 tin dc 0 ac 0
vfs fs 0 0
ven_ en 0 0
vmode mode 0 0
vckp ckp 0 {vdd}
vckn ckn 0 0
vrp0 rp0 0 {vdd}
vup0 up0 0 {vdd}
vz rz 0 0
xa inp inn outp outn inp inn iba fs vdd 0 amp_a
xd outp outn iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ckp ckn rp0 rz rz rz rz rz rz rz
+ rz rz rz rz rz rz rz rz ibdc vx vdd 0 dcore
xbb iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 en vcmref cma0
+ cma1 cma2 cma3 cma0 cma1 cma2 cma3 ibbb vx vdd 0 bb
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xu bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tip tin ckp ckn up0 rz rz rz rz rz rz rz rz rz rz rz rz rz rz
+ rz ibup vcmref vdd 0 upmix
xt tip tin top ton top ton ibtia mode fs vdd 0 tia
xf top ton outp outn ibf fs vdd 0 fbgm
.control
set noaskquit
op
if length(v(vx)) = 0
  echo "model_fail = 1"
  quit
end
let vsupply = v(vdd)
set vsup = "$&vsupply"
* ---- ea ----
alter vep acmag = 0.5
alter ven acmag = -0.5
ac dec 10 1meg 1.25g
let vin = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let av = vo/vin
let zin = vin/(i(vmip) - i(vmin))
let n = 0
while n < length(frequency)
  let fr = real(frequency[n])
  let a1 = real(av[n])
  let a2 = imag(av[n])
  let z1 = real(zin[n])
  let z2 = imag(zin[n])
  let g1 = real(vo[n])
  let g2 = imag(vo[n])
  echo "model ea $&fr $&a1 $&a2 $&z1 $&z2 $&g1 $&g2"
  let n = n + 1
end
alter vep acmag = 0
alter ven acmag = 0
* ---- zo ----
alter iop acmag = 1
alter ion acmag = -1
ac dec 10 1meg 1.25g
let z = (v(outp) - v(outn))/2
let n = 0
while n < length(frequency)
  let fr = real(frequency[n])
  let re = real(z[n])
  let im = imag(z[n])
  echo "model zo $&fr $&re $&im"
  let n = n + 1
end
alter iop acmag = 0
alter ion acmag = 0
* ---- zt, h: modes 0 and 1 ----
alter iip acmag = 0.5
alter iin acmag = -0.5
foreach m 0 1
  if $m = 1
    alter vmode dc = $vsup
    op
  end
  ac dec 10 1meg 1.25g
  let z = -(v(top) - v(ton))
  let h = -(v(outp) - v(outn))/(v(top) - v(ton))
  let n = 0
  while n < length(frequency)
    let fr = real(frequency[n])
    let z1 = real(z[n])
    let z2 = imag(z[n])
    let h1 = real(h[n])
    let h2 = imag(h[n])
    echo "model zt $m $&fr $&z1 $&z2 $&h1 $&h2"
    let n = n + 1
  end
end
echo "model_ok = 1"
.endc
.end
