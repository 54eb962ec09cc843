dc_up: DC table of the up path, clock frozen in one slot (schematic)
* upmix + tia + fbgm on the bias block, one supply source per block; ckp, up0, un0 at vdd, the
* rest at 0; bb[j] at vcmref (bb's CMFB level); fbgm into the vout stand-in (80 ohm to vdd/2).
*   op1  slot 0, mode 0: levels, currents, switch overdrive, VDS - VDSsat
*   op2  slot 3; op3  mode = 1: top against the tia inverter's trip
vsup vdd 0 {vdd}
vsu vddu vdd 0
vst vddt vdd 0
vsf vddf vdd 0
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
* bias outputs that feed other blocks: their real diodes' stand-ins
xldc ibdc ibdc 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xlbb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
xlia iba iba vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tip tin ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 ibup vcmref vddu 0 upmix
vbb0 bb0 vcmref 0
vbb1 bb1 vcmref 0
vbb2 bb2 vcmref 0
vbb3 bb3 vcmref 0
vbb4 bb4 vcmref 0
vbb5 bb5 vcmref 0
vbb6 bb6 vcmref 0
vbb7 bb7 vcmref 0
vckp ckp 0 {vdd}
vckn ckn 0 0
vup0 up0 0 {vdd}
vun0 un0 0 {vdd}
vup1 up1 0 0
vun1 un1 0 0
vup2 up2 0 0
vun2 un2 0 0
vup3 up3 0 0
vun3 un3 0 0
vup4 up4 0 0
vun4 un4 0 0
vup5 up5 0 0
vun5 un5 0 0
vup6 up6 0 0
vun6 un6 0 0
vup7 up7 0 0
vun7 un7 0 0
vmode mode 0 0
vfs fs 0 0
xtia tip tin top ton top ton ibtia mode fs vddt 0 tia
xfb top ton outp outn ibf fs vddf 0 fbgm
xrvp outp vcm 0 rppd w=10u l=2.9u
xrvn outn vcm 0 rppd w=10u l=2.9u
vcm vcm 0 {vdd/2}
.control
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let vcm = v(vcmref)
let vtip = v(tip)
let vtin = v(tin)
let iu = -i(vsu)*1e3
let it = -i(vst)*1e3
let ifb = -i(vsf)*1e3
echo "vcmref_v = $&vcm"
echo "tip_v = $&vtip"
echo "tin_v = $&vtin"
echo "idd_upmix_ma = $&iu"
echo "idd_tia_ma = $&it"
echo "idd_fbgm_ma = $&ifb"
let x = v(xup.pg0)
echo "pg_v = $&x"
let x = v(xtia.vpi)
echo "tia_vpi_v = $&x"
* ---- cells: paths 0 and 4 in their zero slot, path 6 (both cells) on tip; i_casc: standing ----
foreach c a0 a4 a6 b6 b0
  let x = abs(@n.xup.xmg{$c}.nsg13_lv_pmos[ids])*1e6
  echo "i_cell_ua_{$c} = $&x"
  let x = @n.xup.xmk{$c}.nsg13_lv_nmos[ids]*1e6
  echo "i_sink_ua_{$c} = $&x"
  let x = abs(@n.xup.xmc{$c}.nsg13_lv_pmos[ids])*1e6
  echo "i_casc_ua_{$c} = $&x"
  let x = v(xup.x{$c})
  echo "v_x_{$c} = $&x"
  let x = v(xup.d{$c})
  echo "v_d_{$c} = $&x"
end
let x = @n.xup.xmtp.nsg13_lv_nmos[ids]*1e6
echo "i_tipsink_ua = $&x"
let x = abs(@n.xtia.xmipp.nsg13_lv_pmos[ids])*1e3
echo "tia_i_inv_ma = $&x"
let x = @n.xtia.xmnd.nsg13_lv_nmos[ids]*1e6
echo "tia_i_ref_ua = $&x"
let x = @n.xtia.xmn3.nsg13_lv_nmos[ids]*1e6
echo "tia_i_n3_ua = $&x"
let x = abs(@n.xtia.xmipp.nsg13_lv_pmos[vds])
echo "tia_vsd_inv_v = $&x"
let x = abs(@n.xtia.xmipp.nsg13_lv_pmos[vdss])
echo "tia_vsdsat_inv_v = $&x"
let x = @n.xtia.xmskp.nsg13_lv_nmos[ids]*1e6
echo "tia_i_sink_ua = $&x"
let x = @n.xtia.xmcgp.nsg13_lv_nmos[ids]*1e6
echo "tia_i_cg_ua = $&x"
* ---- smallest VGS - Vth of a conducting switch (slot 0: ckp re-timing, up0 steering) ----
let vovmin = 10
foreach s xmpa1 xmpa2 xmpa3 xmpa5 xmpa6 xmpa7 xmpb2 xmpb6 xsap7_0 xsap6_0 xsap5_0 xsap3_0 xsap2_0 xsap1_0 xsbp6_0 xsbp2_0
  let x = @n.xup.{$s}.nsg13_lv_nmos[vgs] - @n.xup.{$s}.nsg13_lv_nmos[vth]
  if x < vovmin
    let vovmin = x
  end
end
echo "vov_sw_min_v = $&vovmin"
* ---- smallest VDS - VDSsat of a stacked device ----
let mmin = 10
foreach s xmga0 xmga1 xmga2 xmga3 xmga5 xmga6 xmga7 xmgb0 xmgb1 xmgb2 xmgb3 xmgb5 xmgb6 xmgb7 xmca6 xmcb6 xmrp
  let x = abs(@n.xup.{$s}.nsg13_lv_pmos[vds]) - abs(@n.xup.{$s}.nsg13_lv_pmos[vdss])
  if x < mmin
    let mmin = x
    set mdev = up.$s
  end
end
foreach s xmka0 xmka1 xmka2 xmka3 xmka5 xmka6 xmka7 xmkb0 xmkb2 xmkb6 xsk0 xmtp xmtn
  let x = @n.xup.{$s}.nsg13_lv_nmos[vds] - @n.xup.{$s}.nsg13_lv_nmos[vdss]
  if x < mmin
    let mmin = x
    set mdev = up.$s
  end
end
foreach s xmskp xmskn xmcgp xmcgn xminp xminn xmn3 xmsa xmst
  let x = @n.xtia.{$s}.nsg13_lv_nmos[vds] - @n.xtia.{$s}.nsg13_lv_nmos[vdss]
  if x < mmin
    let mmin = x
    set mdev = tia.$s
  end
end
foreach s xmpsp xmpsn xmipp xmipn xmp3
  let x = abs(@n.xtia.{$s}.nsg13_lv_pmos[vds]) - abs(@n.xtia.{$s}.nsg13_lv_pmos[vdss])
  if x < mmin
    let mmin = x
    set mdev = tia.$s
  end
end
echo "vds_margin_min_v = $&mmin"
echo "vds_margin_min_dev: $mdev"
* ---- slot 3 and mode 1 ----
alter vup0 dc = 0
alter vun0 dc = 0
alter vup3 dc = $vsup
alter vun3 dc = $vsup
op
alter vmode dc = $vsup
op
* ---- top/ton against xi, the inverter's trip: top - xi = RF x the DC left in RF ----
let trip = op1.v(xtia.xip)
let tripn = op1.v(xtia.xin)
echo "tia_trip_v = $&trip"
let offp = (op1.v(top) - trip)*1e3
let offn = (op1.v(ton) - tripn)*1e3
let offp3 = (op2.v(top) - op2.v(xtia.xip))*1e3
let offm1 = (op3.v(top) - op3.v(xtia.xip))*1e3
let dslot = (op2.v(top) - op1.v(top))*1e3
echo "top_off_mv = $&offp"
echo "ton_off_mv = $&offn"
echo "top_off_slot3_mv = $&offp3"
echo "top_off_mode1_mv = $&offm1"
echo "top_slot_delta_mv = $&dslot"
let x = op1.v(top)
echo "top_v = $&x"
.endc
.end
