bias start-up: supply ramp 0 -> vdd in 200 ns, run 2 us; reference current at the end against the operating point
* The supply starts at 0 V (transient) while the separate .op uses its DC value {vdd} with a nodeset that
* puts the beta multiplier in its conducting state. A dead (zero-current) start prints start_ratio ~ 0
* and started = 0. Loads stand in for the blocks fed: upmix's replica PMOS diode on ibup, tia's NMOS
* diode on ibtia, dcore's and bb's NMOS diodes on ibdc and ibbb; 0 V sources in the bench are ammeters.
vsup vdd 0 dc {vdd} pwl(0 0 200n {vdd})
xb vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
* ibup <- PMOS diode at vdd - VSG (upmix replica stand-in)
xpup pd pd vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pd ibup 0
* ibtia -> NMOS diode (tia bias stand-in), ibdc/ibbb -> NMOS diodes as in dcore and bb
vmtia ibtia ntia 0
xntia ntia ntia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
vmdc ibdc ndc 0
xndc ndc ndc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
vmbb ibbb nbb 0
xnbb nbb nbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
.nodeset v(xb.nb)=0.45 v(xb.pb)=0.6
.control
set noaskquit
op
if length(v(vx)) = 0
  echo op_ok = 0
else
  echo op_ok = 1
end
let iop = i(vmtia)/2
let iupop = i(vmup)
set iopv = "$&iop"
set iupv = "$&iupop"
print iop*1e6 iupop*1e6 i(vmdc)*1e6 i(vmbb)*1e6 v(vx) v(xb.nb) v(xb.pb) v(xb.st)
save i(vmtia) i(vmup) i(vmdc) i(vmbb) v(vx) i(vsup)
tran 1n 2u
meas tran iend avg i(vmtia) from=1.9u to=2u
meas tran iupend avg i(vmup) from=1.9u to=2u
meas tran vxend avg v(vx) from=1.9u to=2u
meas tran isup avg i(vsup) from=1.9u to=2u
meas tran idcend avg i(vmdc) from=1.9u to=2u
meas tran ibbend avg i(vmbb) from=1.9u to=2u
let irefe = iend/2
let ratio = irefe/$iopv
let started = (ratio gt 0.98) and (ratio lt 1.02)
let ithr = 0.99*irefe
meas tran tset when i(vmtia)=ithr*2 cross=last
let irefe_ua = irefe*1e6
let iop_ua = $iopv*1e6
let iup_ua = iupend*1e6
let vx_mv = vxend*1e3
let isup_ua = -isup*1e6
let tset_ns = tset*1e9
let idc_ua = idcend*1e6
let ibb_ua = ibbend*1e6
echo iref_end_ua = $&irefe_ua
echo iref_op_ua = $&iop_ua
echo start_ratio = $&ratio
echo started = $&started
echo ibup_end_ua = $&iup_ua
echo vx_end_mv = $&vx_mv
echo isupply_ua = $&isup_ua
echo settle_1pct_ns = $&tset_ns
echo ibdc_end_ua = $&idc_ua
echo ibbb_end_ua = $&ibb_ua
.endc
.end
