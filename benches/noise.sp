noise: noise figure estimate from .noise, clock frozen in slot 0, canceler off (en = 0) and on (en = 1)
* An estimate only: ngspice has no periodic noise analysis and its devices are silent in transient, so
* the clocked canceler's noise is not simulated; here the clock is frozen (ckp, rp0, up0 high). en = 0:
* the baseband pairs shorted, the differential loop open (the canceler-off figure); en = 1: the loop
* closed through one frozen slot, so the loop's devices add their noise at vout as a DC-coupled loop
* would (not the switched one's). NF = 10 log(inoise^2 / 4kT 50 ohm), 50 ohm differential source.
vdd vdd 0 {vdd}
vemf emfp emfn dc 0 ac 1
ven emfn 0 0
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
foreach e 0 1
  if $e = 1
    alter ven_ dc = 1.2
  end
  op
  noise v(outp, outn) vemf dec 20 10meg 250meg
  setplot previous
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*300*50))
  foreach fm 10 22 102 200
    let fx = $fm*1e6 + 0.4e6
    let k = 0
    while frequency[k] < fx
      let k = k + 1
    end
    let x = nf[k]
    let fk = frequency[k]/1e6
    echo "nf_en{$e}_f{$fm}_db = $&x"
  end
end
.endc
.end
