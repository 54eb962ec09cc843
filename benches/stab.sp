stab: phase margins of amp_a's, the tia's and the baseband CMFB's loops, clock frozen in one slot (transistors)
* rodeo_core in its real loads (50 ohm source, 1 nF board capacitors, 250 fF per output); clock
* frozen in slot 0 through kit buffers, as the locked row pm_cmfb asks. Each loop broken at the
* joint rodeo_top closes by a Tian probe (series vp, shunt ip at the driving side x; both sides at
* once for dm and cm). benches/stab.py prints the margins.
*   a_dm, a_cm      amp_a, x = rfp/rfn, y = inp/inn (en = 0)
*   tia_dm, tia_cm  tia, x = top/ton, y = fbp/fbn (en = 0)
*   cm              bb pair 0's CMFB, x = cma0, y = cmb0 (en = 1)
*   vcm             the canceler's common-mode loop (DR2), x = fbop/fbon, y = outp/outn (en = 1)
.include ../cells/rodeo_core.spice
* KLU: the ss_cold operating point converges directly (default solver: transient fallback)
.options klu
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
* source and board capacitors (AC-quiet; the probes inject)
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
clp outp 0 250f
cln outn 0 250f
* frozen clock: slot 0, first half, through kit buffers
vhi hi 0 {vdd}
xb_ckp ckp hi vb 0 sg13g2_buf_4
xb_ckn ckn 0 vb 0 sg13g2_buf_4
xb_rp0 rp0 hi vb 0 sg13g2_buf_4
xb_up0 up0 hi vb 0 sg13g2_buf_4
xb_rp1 rp1 0 vb 0 sg13g2_buf_4
xb_rp2 rp2 0 vb 0 sg13g2_buf_4
xb_rp3 rp3 0 vb 0 sg13g2_buf_4
xb_rp4 rp4 0 vb 0 sg13g2_buf_4
xb_rp5 rp5 0 vb 0 sg13g2_buf_4
xb_rp6 rp6 0 vb 0 sg13g2_buf_4
xb_rp7 rp7 0 vb 0 sg13g2_buf_4
xb_up1 up1 0 vb 0 sg13g2_buf_4
xb_up2 up2 0 vb 0 sg13g2_buf_4
xb_up3 up3 0 vb 0 sg13g2_buf_4
xb_up4 up4 0 vb 0 sg13g2_buf_4
xb_up5 up5 0 vb 0 sg13g2_buf_4
xb_up6 up6 0 vb 0 sg13g2_buf_4
xb_up7 up7 0 vb 0 sg13g2_buf_4
xb_rn0 rn0 0 vb 0 sg13g2_buf_4
xb_rn1 rn1 0 vb 0 sg13g2_buf_4
xb_rn2 rn2 0 vb 0 sg13g2_buf_4
xb_rn3 rn3 0 vb 0 sg13g2_buf_4
xb_rn4 rn4 0 vb 0 sg13g2_buf_4
xb_rn5 rn5 0 vb 0 sg13g2_buf_4
xb_rn6 rn6 0 vb 0 sg13g2_buf_4
xb_rn7 rn7 0 vb 0 sg13g2_buf_4
xb_un0 un0 0 vb 0 sg13g2_buf_4
xb_un1 un1 0 vb 0 sg13g2_buf_4
xb_un2 un2 0 vb 0 sg13g2_buf_4
xb_un3 un3 0 vb 0 sg13g2_buf_4
xb_un4 un4 0 vb 0 sg13g2_buf_4
xb_un5 un5 0 vb 0 sg13g2_buf_4
xb_un6 un6 0 vb 0 sg13g2_buf_4
xb_un7 un7 0 vb 0 sg13g2_buf_4
ven en 0 {vdd}
* fs low (running: the coupling bias resistors in place), mode 0
vfs fs 0 0
vmd mode 0 0
* the probes (joints that rodeo_top closes by wires)
vp_a inp rfp dc 0 ac 0
ip_a 0 rfp dc 0 ac 0
vp_an inn rfn dc 0 ac 0
ip_an 0 rfn dc 0 ac 0
vp_t fbp top dc 0 ac 0
ip_t 0 top dc 0 ac 0
vp_tn fbn ton dc 0 ac 0
ip_tn 0 ton dc 0 ac 0
vp_c cmb0 cma0 dc 0 ac 0
ip_c 0 cma0 dc 0 ac 0
vp_c1 cmb1 cma1 dc 0
vp_c2 cmb2 cma2 dc 0
vp_c3 cmb3 cma3 dc 0
vp_vp outp fbop dc 0 ac 0
ip_vp 0 fbop dc 0 ac 0
vp_vn outn fbon dc 0 ac 0
ip_vn 0 fbon dc 0 ac 0
xcore inp inn outp outn rfp rfn fbop fbon top ton fbp fbn cma0 cma1 cma2 cma3 cmb0 cmb1 cmb2 cmb3
+ en ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 fs mode vdd 0 rodeo_core
.control
op
print v(inp) v(outp) v(top) v(cma0) i(vdd)
* ---- bb pair 0's CMFB ----
alter vp_c acmag=1
ac dec 20 1e3 2e10
let tv = -v(cma0)/v(cmb0)
alter vp_c acmag=0
alter ip_c acmag=1
ac dec 20 1e3 2e10
let ii = i(vp_c)
* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), Ti from the shunt run's i(vp)
let t_cm = (ac1.tv*((1+ii)/(-ii)) - 1)/(ac1.tv + ((1+ii)/(-ii)) + 2)
wrdata stab_cm.dat t_cm
alter ip_c acmag=0
* ---- the canceler's common-mode loop at vout (DR2) ----
alter vp_vp acmag=1
alter vp_vn acmag=1
ac dec 20 1e3 2e10
let tv = -(v(fbop)+v(fbon))/(v(outp)+v(outn))
alter vp_vp acmag=0
alter vp_vn acmag=0
alter ip_vp acmag=1
alter ip_vn acmag=1
ac dec 20 1e3 2e10
let ii = i(vp_vp)+i(vp_vn)
let t_vcm = (ac3.tv*((2+ii)/(-ii)) - 1)/(ac3.tv + ((2+ii)/(-ii)) + 2)
wrdata stab_vcm.dat t_vcm
alter vp_vp acmag=0
alter vp_vn acmag=0
alter ip_vp acmag=0
alter ip_vn acmag=0
* ---- en = 0 for amp_a and the tia: the frozen clock closes the differential canceler at DC ----
alter ven dc=0
op
print v(inp) v(outp) v(top) i(vdd)
* ---- amp_a, differential and common mode ----
alter vp_a acmag=1
alter vp_an acmag=1
alter vp_an acphase=180
ac dec 20 1e3 2e10
let tv = -(v(rfp)-v(rfn))/(v(inp)-v(inn))
alter vp_a acmag=0
alter vp_an acmag=0
alter ip_a acmag=1
alter ip_an acmag=1
alter ip_an acphase=180
ac dec 20 1e3 2e10
let ii = i(vp_a)-i(vp_an)
let t_a_dm = (ac5.tv*((2+ii)/(-ii)) - 1)/(ac5.tv + ((2+ii)/(-ii)) + 2)
wrdata stab_a_dm.dat t_a_dm
alter ip_a acmag=0
alter ip_an acmag=0
alter ip_an acphase=0
alter vp_an acphase=0
alter vp_a acmag=1
alter vp_an acmag=1
ac dec 20 1e3 2e10
let tv = -(v(rfp)+v(rfn))/(v(inp)+v(inn))
alter vp_a acmag=0
alter vp_an acmag=0
alter ip_a acmag=1
alter ip_an acmag=1
ac dec 20 1e3 2e10
let ii = i(vp_a)+i(vp_an)
let t_a_cm = (ac7.tv*((2+ii)/(-ii)) - 1)/(ac7.tv + ((2+ii)/(-ii)) + 2)
wrdata stab_a_cm.dat t_a_cm
alter ip_a acmag=0
alter ip_an acmag=0
* ---- tia, differential and common mode ----
alter vp_t acmag=1
alter vp_tn acmag=1
alter vp_tn acphase=180
ac dec 20 1e3 2e10
let tv = -(v(top)-v(ton))/(v(fbp)-v(fbn))
alter vp_t acmag=0
alter vp_tn acmag=0
alter ip_t acmag=1
alter ip_tn acmag=1
alter ip_tn acphase=180
ac dec 20 1e3 2e10
let ii = i(vp_t)-i(vp_tn)
let t_tia_dm = (ac9.tv*((2+ii)/(-ii)) - 1)/(ac9.tv + ((2+ii)/(-ii)) + 2)
wrdata stab_tia_dm.dat t_tia_dm
alter ip_t acmag=0
alter ip_tn acmag=0
alter ip_tn acphase=0
alter vp_tn acphase=0
alter vp_t acmag=1
alter vp_tn acmag=1
ac dec 20 1e3 2e10
let tv = -(v(top)+v(ton))/(v(fbp)+v(fbn))
alter vp_t acmag=0
alter vp_tn acmag=0
alter ip_t acmag=1
alter ip_tn acmag=1
ac dec 20 1e3 2e10
let ii = i(vp_t)+i(vp_tn)
let t_tia_cm = (ac11.tv*((2+ii)/(-ii)) - 1)/(ac11.tv + ((2+ii)/(-ii)) + 2)
wrdata stab_tia_cm.dat t_tia_cm
alter ip_t acmag=0
alter ip_tn acmag=0
.endc
.end
