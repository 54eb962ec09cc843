rfpath: the RF path in situ, tia output -> fbgm -> vout, at fLO and 3fLO (schematic)
* amp_a, tia and fbgm on the bias block; amp_a with its source (EMF at 0) and board capacitors; the
* tia's loop closed; dcore's input stand-in and 250 fF per output; fs low.
*   ac1  current into tip/tin: h = -(vout diff)/(top diff) = gm_f Z_vout (0 deg = the inversion the
*        loop needs) and zt = -(top diff)/i; fLO in mode 0, 3fLO in modes 0 and 1
*   ac2  current into outp/outn: Z_vout a side and the vout node's lag
.param vgn=0.45 vgp=0.75
vsup vdd 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pu pu vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pu ibup 0
xnd ibdc ibdc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
xnb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
vfs fs 0 0
vmode mode 0 0
* source, board capacitors, amp_a
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
xa inp inn outp outn inp inn iba fs vdd 0 amp_a
* tia, current drive at its inputs, fbgm
iip 0 tip dc 0 ac 0
iin 0 tin dc 0 ac 0
xt tip tin top ton top ton ibtia mode fs vdd 0 tia
xf top ton outp outn ibf fs vdd 0 fbgm
* dcore's input stand-in (8 pF into 17 NMOS gates through 6 kohm, 2 pF into 17 PMOS gates through
* 25 kohm: ~ 1.1 pF || 6.4 kohm) and the next stage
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
let x = v(outp)
echo vout_dc_v = $&x
let x = v(top)
echo top_dc_v = $&x
let x = v(tip)
echo tip_dc_v = $&x
* ---- ac1: tia output -> vout ----
alter iip acmag=0.5
alter iin acmag=-0.5
foreach md 0 1
  alter vmode dc = $md
  ac lin 3 62.5e6 187.5e6
  let h = -(v(outp)-v(outn))/(v(top)-v(ton))
  let zt = -(v(top)-v(ton))
  let x = abs(h[0])
  echo h_flo_m$md = $&x
  let x = 180/pi*cph(h[0])
  echo h_flo_deg_m$md = $&x
  let x = abs(h[2])
  echo h_3flo_m$md = $&x
  let x = 180/pi*cph(h[2])
  echo h_3flo_deg_m$md = $&x
  let x = abs(zt[0])
  echo zt_flo_m$md = $&x
  let x = abs(zt[2])
  echo zt_3flo_m$md = $&x
end
alter vmode dc = 0
alter iip acmag=0
alter iin acmag=0
* ---- ac2: Z_vout and the vout node's lag ----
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
.endc
.end
