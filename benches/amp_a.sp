amp_a: current, loaded gain, Zin, canceler-off gain, output impedance and loop margin (schematic)
* amp_a on the bias block (iba); 50 ohm differential source, 1 nF board capacitors; loaded with
* fbgm, dcore's input stand-in and 250 fF per output; rfp/rfn to inp/inn by Tian probes; fs low.
*   op:  supply current, output and PMOS-gate DC
*   ac1, ac2: Tian probe at rfp/rfn (dm): amp_a's own loop, phase margin at |T| = 1
*   ac3, ac4: EMF -> out (canceler-off gain), inp -> out (loaded gain), Zin; 10 MHz, fLO, 3fLO
*   ac5: differential current into outp/outn: Z_vout a side at fLO and 3fLO
.param vtop=0.6 vgn=0.45 vgp=0.75
vsup vdd 0 {vdd}
vsa vdda 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pu pu vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pu ibup 0
xnt ibtia ibtia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xnd ibdc ibdc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
xnb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
vfs fs 0 0
* source, board capacitors
vep emfp 0 dc 0 ac 0.5
ven emfn 0 dc 0 ac -0.5
rsp emfp srcp 25
rsn emfn srcn 25
cbp srcp inq 1n
cbn srcn inr 1n
vmip inq inp 0
vmin inr inn 0
* Tian probes (rfp/rfn to inp/inn)
vpp inp rfp dc 0 ac 0
ipp 0 rfp dc 0 ac 0
vpn inn rfn dc 0 ac 0
ipn 0 rfn dc 0 ac 0
xa inp inn outp outn rfp rfn iba fs vdda 0 amp_a
* loads: fbgm (inputs at the tia's output level through 50 ohm), dcore stand-in (8 pF into 17 NMOS
* gates through 6 kohm, 2 pF into 17 PMOS gates through 25 kohm), next stage, injection for Z_vout
vtp tq 0 {vtop}
rtp tq top 50
rtn tq ton 50
xf top ton outp outn ibf fs vdd 0 fbgm
vgn gnb 0 {vgn}
vgp gpb 0 {vgp}
xcdn1 outp dn1 cap_cmim w=73u l=73u
xrdn1 gnb dn1 0 rppd w=0.5u l=11.4u b=0
xdn1 0 dn1 0 0 sg13_lv_nmos w=306u l=0.13u ng=34
xcdp1 outp dp1 cap_cmim w=36.5u l=36.5u
xrdp1 gpb dp1 0 rppd w=0.5u l=48.4u b=0
xdp1 vdd dp1 vdd vdd sg13_lv_pmos w=119u l=0.13u ng=17
xcdn2 outn dn2 cap_cmim w=73u l=73u
xrdn2 gnb dn2 0 rppd w=0.5u l=11.4u b=0
xdn2 0 dn2 0 0 sg13_lv_nmos w=306u l=0.13u ng=34
xcdp2 outn dp2 cap_cmim w=36.5u l=36.5u
xrdp2 gpb dp2 0 rppd w=0.5u l=48.4u b=0
xdp2 vdd dp2 vdd vdd sg13_lv_pmos w=119u l=0.13u ng=17
clp outp 0 250f
cln outn 0 250f
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
.control
set noaskquit
op
let x = -i(vsa)*1e3
echo idd_ma = $&x
let x = v(outp)
echo vout_dc_v = $&x
let x = v(inp)
echo vin_dc_v = $&x
let x = vdd - v(xa.gpp)
echo vsg_p_v = $&x
let x = i(vmup)*1e6
echo ibup_ua = $&x
* ---- ac1, ac2: Tian probe, differential ----
alter vpp acmag=1
alter vpn acmag=-1
ac dec 20 1e5 2e10
let tv = -(v(rfp)-v(rfn))/(v(inp)-v(inn))
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=-1
ac dec 20 1e5 2e10
let ii = (i(vpp)-i(vpn))/2
let ti = (1+ii)/(-ii)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mt = abs(t)
let pt = 180/pi*cph(t)
let x = vecmax(mt)
echo loop_gain_max = $&x
let n = length(mt)
let pm = 180
let k = 1
while k < n
  if (mt[k-1] - 1)*(mt[k] - 1) lt 0
    let m = 180 - abs(pt[k])
    if m lt pm
      let pm = m
    end
  end
  let k = k + 1
end
echo pm_a_deg = $&pm
alter ipp acmag=0
alter ipn acmag=0
* ---- ac3: gains and Zin ----
ac lin 3 10e6 62.5e6
let ge = (v(outp)-v(outn))/(v(emfp)-v(emfn))
let gl = (v(outp)-v(outn))/(v(inp)-v(inn))
let zi = (v(inp)-v(inn))/(i(vmip)-i(vmin))
let x = db(ge[2])
echo gain_emf_flo_db = $&x
let x = 180/pi*cph(ge[2])
echo gain_emf_flo_deg = $&x
let x = db(ge[0])
echo gain_emf_10m_db = $&x
let x = db(gl[2])
echo gain_load_flo_db = $&x
let x = 180/pi*cph(gl[2])
echo gain_load_flo_deg = $&x
let x = abs(zi[2])
echo zin_flo_ohm = $&x
let x = abs(zi[0])
echo zin_10m_ohm = $&x
ac lin 3 62.5e6 187.5e6
let ge = (v(outp)-v(outn))/(v(emfp)-v(emfn))
let gl = (v(outp)-v(outn))/(v(inp)-v(inn))
let x = db(ge[2])
echo gain_emf_3flo_db = $&x
let x = db(gl[2])
echo gain_load_3flo_db = $&x
let x = 180/pi*cph(gl[2])
echo gain_load_3flo_deg = $&x
* ---- ac5: Z_vout ----
alter vep acmag=0
alter ven acmag=0
alter iop acmag=1
alter ion acmag=-1
ac lin 3 62.5e6 187.5e6
let z = (v(outp)-v(outn))/2
let x = abs(z[0])
echo zvout_flo_ohm = $&x
let x = 180/pi*cph(z[0])
echo zvout_flo_deg = $&x
let x = abs(z[2])
echo zvout_3flo_ohm = $&x
let x = 180/pi*cph(z[2])
echo zvout_3flo_deg = $&x
alter iop acmag=0
alter ion acmag=0
.endc
.end
