model lin: amp_a's and fbgm's large-signal curves, each output held at its operating point
* amp_a fed by the bias block from the 50 ohm source and board capacitors, its outputs held by
* sources at their own .op level; fbgm fed by the bias block, top driven, outputs held at amp_a's level
*   atr:  10 MHz triangle of +-0.3 V EMF a side: (i(outp) - i(outn)) / 2 against (inp - inn) / 2
*   ftr:  10 MHz triangle of +-0.5 V on top (ton held): i(outp) against top
vsup vdd 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pu pu vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pu ibup 0
xnt ibtia ibtia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xnd ibdc ibdc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
xnb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
vfs fs 0 0
vep emfp 0 0
ven emfn 0 0
rsp emfp srcp 25
rsn emfn srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
xa inp inn aop aon inp inn iba fs vdd 0 amp_a
vhap aop 0 0.55
vhan aon 0 0.55
vtop top 0 0.6
vton ton 0 0.6
xf top ton fop fon ibf fs vdd 0 fbgm
vhfp fop 0 0.55
vhfn fon 0 0.55
* a second amp_a, free, sets the hold level
rs2p 0 s2p 25
rs2n 0 s2n 25
cb2p s2p i2p 1n
cb2n s2n i2n 1n
xa2 i2p i2n o2p o2n i2p i2n iba fs vdd 0 amp_a
.control
set noaskquit
op
if length(v(vx)) = 0
  echo "model_fail = 1"
  quit
end
let x = v(o2p)
alter vhap dc = $&x
alter vhan dc = $&x
alter vhfp dc = $&x
alter vhfn dc = $&x
let x = v(xf.nbf)
alter vep pwl = [ 0 0 20n 0 45n 0.3 95n -0.3 145n 0.3 195n -0.3 220n 0 ]
alter ven pwl = [ 0 0 20n 0 45n -0.3 95n 0.3 145n -0.3 195n 0.3 220n 0 ]
alter vtop pwl = [ 0 0.6 20n 0.6 45n 1.1 95n 0.1 145n 1.1 195n 0.1 220n 0.6 ]
tran 0.1n 220n
linearize
let n = 0
while n < length(time)
  let tn = time[n]
  if tn ge 195e-9
    break
  end
  if tn ge 95e-9
    let xa = (v(inp)[n] - v(inn)[n] - v(inp)[0] + v(inn)[0])/2
    let ya = (i(vhap)[n] - i(vhan)[n] - i(vhap)[0] + i(vhan)[0])/2
    let xf = v(top)[n] - v(top)[0]
    let yf = i(vhfp)[n] - i(vhfp)[0]
    echo "model atr $&xa $&ya"
    echo "model ftr $&xf $&yf"
  end
  let n = n + 10
end
echo "model_ok = 1"
.endc
.end
