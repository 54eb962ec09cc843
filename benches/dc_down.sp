dc_down: DC table, CG input impedance, Z_b, fb and pair 0's CMFB loop of the down path, clock frozen in slot 2
* benches/inc/down_dut.inc with ckp = rp2 = vdd and every other phase line at 0 (as the kit drivers hold
* them): iout0/iout4 carry the 7-unit cells, iout1/3/5/7 the 5-unit cells, iout2/6 none.
*   op    VGS - Vth of every on switch, VDS - VDSsat of every stacked device (dcore, bb), their minima
*   ac    CG input impedance at 1 MHz: iout0 (7-unit cell attached), iout2 (none); dcore's load on outp
*   op/ac Z_b and fb of pair 0: +-10 uA between iout4 and iout0
*   ac    pair 0's CMFB loop broken at cma0 -> cmb0 (Tian probe of down_dut.inc): unity gain, margin
.param vr0 = {vdd}
.include inc/down_dut.inc
.options klu
vsrcp srcp 0 dc 0.6 ac 0
vsrcn srcn 0 0.6
ven en 0 {vdd}
vckp ckp 0 {vdd}
vckn ckn 0 0
vrp0 rp0 0 0
vrp1 rp1 0 0
vrp2 rp2 0 {vdd}
vrp3 rp3 0 0
vrp4 rp4 0 0
vrp5 rp5 0 0
vrp6 rp6 0 0
vrp7 rp7 0 0
vrn0 rn0 0 0
vrn1 rn1 0 0
vrn2 rn2 0 0
vrn3 rn3 0 0
vrn4 rn4 0 0
vrn5 rn5 0 0
vrn6 rn6 0 0
vrn7 rn7 0 0
iz0 0 iout0 dc 0 ac 0
iz2 0 iout2 dc 0 ac 0
izd iout4 iout0 dc 0 ac 0
.control
set noaskquit
op
if length(v(vx)) = 0
  echo op_ok = 0
  quit
end
echo op_ok = 1
* switch overdrive: re-timing (ckp) switches, steering switches on in slot 2, the replicas' switches
let minov = 10
foreach d xrtp1 xrtp2 xrtp3 xrtp5 xrtp6 xrtp7 xsp11 xsp20 xsp37 xsp55 xsp64 xsp73 xrtp xrsp xrtm xrsm
  let ov = 1000*(@n.xd.{$d}.nsg13_lv_nmos[vgs] - @n.xd.{$d}.nsg13_lv_nmos[vth])
  echo ov_{$d}_mv = $&ov
  if ov < minov*1000
    let minov = ov/1000
  end
end
let t = minov*1000
echo min_ov_mv = $&t
* VDS - VDSsat of the stacked devices (diodes, switches and xmcl, a limiter in triode, left out)
let minsat = 10
foreach d xgn1 xgn2 xgn3 xgn5 xgn6 xgn7 xrnp xrnm xmnp xmnr xmnr2 xmne xl1o xl2o xmc1 xmc2
  let sat = 1000*(@n.xd.{$d}.nsg13_lv_nmos[vds] - @n.xd.{$d}.nsg13_lv_nmos[vdss])
  echo sat_{$d}_mv = $&sat
  if sat < minsat*1000
    let minsat = sat/1000
  end
end
foreach d xgp1 xgp2 xgp3 xgp5 xgp6 xgp7 xrpp xrpm xmpr xmpr2 xmpi xmt1 xmt2 xm1a xm1b xm2a xm2b xmpc2
  let sat = 1000*(@n.xd.{$d}.nsg13_lv_pmos[vds] - @n.xd.{$d}.nsg13_lv_pmos[vdss])
  echo sat_{$d}_mv = $&sat
  if sat < minsat*1000
    let minsat = sat/1000
  end
end
foreach d xmcg0 xmcg1 xmcg2 xmcg3 xmcg4 xmcg5 xmcg6 xmcg7 xms0 xms1 xms2 xms3 xms4 xms5 xms6 xms7 xmnc0 xmnc1 xmnc2 xmnc3 xmnc4 xmnc5 xmnc6 xmnc7 xmn4 xmc4 xmsr xmns xmct0 xmct1 xmct2 xmct3 xmca0 xmca1 xmca2 xmca3 xmcb0 xmcb1 xmcb2 xmcb3 xmrt xmrp
  let sat = 1000*(@n.xbb.{$d}.nsg13_lv_nmos[vds] - @n.xbb.{$d}.nsg13_lv_nmos[vdss])
  echo sat_{$d}_mv = $&sat
  if sat < minsat*1000
    let minsat = sat/1000
  end
end
foreach d xmpo0 xmpo1 xmpo2 xmpo3 xmpo4 xmpo5 xmpo6 xmpo7 xmpx0 xmpx1 xmpx2 xmpx3 xmpx4 xmpx5 xmpx6 xmpx7 xmps0 xmps1 xmps2 xmps3 xmps4 xmps5 xmps6 xmps7 xmp2 xmpr xmpf0 xmpf1 xmpf2 xmpf3
  let sat = 1000*(@n.xbb.{$d}.nsg13_lv_pmos[vds] - @n.xbb.{$d}.nsg13_lv_pmos[vdss])
  echo sat_{$d}_mv = $&sat
  if sat < minsat*1000
    let minsat = sat/1000
  end
end
let t = minsat*1000
echo min_sat_mv = $&t
* levels and currents
foreach n vx iout0 iout1 iout2 bb0 bb4 vcmref xbb.vcg xbb.n1 ibbb xbb.pg xd.vbn xd.vbp xd.sp xd.sm xd.x2
  let t = 1000*v({$n})
  echo lvl_{$n}_mv = $&t
end
let t = 1e6*i(vm0)
echo idc_iout0_ua = $&t
let t = 1e6*i(vm1)
echo idc_iout1_ua = $&t
let t = 1e6*i(vm2)
echo idc_iout2_ua = $&t
let t = -1000*i(vdd_d)
echo i_dcore_ma = $&t
let t = -1000*i(vdd_b)
echo i_bb_ma = $&t
let t = 1e6*@n.xbb.xmcg0.nsg13_lv_nmos[ids]
echo icg0_ua = $&t
let t = 1e6*@n.xd.xgn2.nsg13_lv_nmos[ids]/7
echo i_unit_ua = $&t
foreach d xgn1 xgn3 xgn5 xgn6 xgn7
  let t = 1e6*@n.xd.{$d}.nsg13_lv_nmos[ids]
  echo i_{$d}_ua = $&t
end
* gm servo errors, ~ 0 when it holds: sp - vx (DC loop), sm - sp (gm loop)
let t = 1000*(v(xd.sp) - v(vx))
echo servo_dc_err_mv = $&t
let t = 1000*(v(xd.sm) - v(xd.sp))
echo servo_gm_err_mv = $&t
let t = 1000*(v(xd.nh) - v(xd.nl))
echo servo_dvn_mv = $&t
let t = 1000*(v(xd.ph) - v(xd.pl))
echo servo_dvp_mv = $&t
let t = 1e6*(@n.xd.xmpi.nsg13_lv_pmos[ids] + @n.xd.xmne.nsg13_lv_nmos[ids])
echo servo_it_ua = $&t
let t = 1e6*(@n.xd.xrnp.nsg13_lv_nmos[ids] + @n.xd.xrnm.nsg13_lv_nmos[ids])/32
echo servo_rep_unit_ua = $&t
let t = 1e6*(@n.xd.xrpp.nsg13_lv_pmos[ids] + @n.xd.xrpm.nsg13_lv_pmos[ids])/32
echo servo_rep_unit_p_ua = $&t
let t = 1000*(@n.xd.xrnm.nsg13_lv_nmos[vth] - @n.xd.xrnp.nsg13_lv_nmos[vth])
echo servo_dvth_n_mv = $&t
let t = 1000*(@n.xd.xrpm.nsg13_lv_pmos[vth] - @n.xd.xrpp.nsg13_lv_pmos[vth])
echo servo_dvth_p_mv = $&t
let t = 1e6*@n.xbb.xmpt.nsg13_lv_pmos[ids]
echo i_gmref_ua = $&t
let t = 1e6*(@n.xbb.xmns.nsg13_lv_nmos[ids] - @n.xbb.xmpt.nsg13_lv_pmos[ids])
echo i_ibbb_ua = $&t
* CG input impedance at 1 MHz
alter iz0 acmag = 1
ac lin 1 1meg 1meg
let t = mag(v(iout0))
echo zin_iout0_7u_ohm = $&t
alter iz0 acmag = 0
alter iz2 acmag = 1
ac lin 1 1meg 1meg
let t = mag(v(iout2))
echo zin_iout2_none_ohm = $&t
alter iz2 acmag = 0
* dcore's input load on outp at fLO (amp_a's output pole): Y = i(vmq)/v(outp) = G + j w C
alter vsrcp acmag = 1
ac lin 1 62.5meg 62.5meg
let y = i(vmq)/v(outp)
let t = 1e15*imag(y)/(2*pi*62.5e6)
echo cin_outp_ff = $&t
let t = 1e-3/real(y)
echo rin_outp_kohm = $&t
alter vsrcp acmag = 0
* Z_b and fb of pair 0
alter izd acmag = 1
ac dec 20 1k 100meg
let zd = mag(v(bb0) - v(bb4))
let t = zd[0]/2
echo zb_ohm = $&t
let th = zd[0]/sqrt(2)
meas ac fb when zd=$&th fall=1
let t = fb/1e6
echo fb_mhz = $&t
alter izd acmag = 0
* pair 0's CMFB loop (Tian): T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(cma0)/v(cmb0), Ti = (1 + i)/(-i)
alter vp_c acmag = 1
ac dec 20 1e3 2e10
let tv = -v(cma0)/v(cmb0)
set tvplot = $curplot
alter vp_c acmag = 0
alter ip_c acmag = 1
ac dec 20 1e3 2e10
let ii = i(vp_c)
let tcm = ({$tvplot}.tv*((1+ii)/(-ii)) - 1)/({$tvplot}.tv + ((1+ii)/(-ii)) + 2)
alter ip_c acmag = 0
let tm = mag(tcm)
let tp = 180/pi*ph(tcm)
let t = 20*log10(tm[0])
echo cmfb_dc_gain_db = $&t
let fu = 0
meas ac fu when tm=1 fall=1
let pf = 0
meas ac pf find tp at=$&fu
let t = fu/1e6
echo cmfb_ugf_mhz = $&t
let t = 180 - abs(pf)
echo pm_cmfb_deg = $&t
.endc
.end
