* rodeo_core: the canceler's analog core, as transistors (wiring only; not a listed cell)
* loop joints left open (rodeo_top joins them, stab probes them): rfp/rfn - inp/inn,
* fbop/fbon - outp/outn, fbp/fbn - top/ton, cmb[k] - cma[k]
.subckt rodeo_core inp inn outp outn rfp rfn fbop fbon top ton fbp fbn cma0 cma1 cma2 cma3 cmb0 cmb1
+ cmb2 cmb3 en ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 up0 up1 up2
+ up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 fs mode vdd vss
xa inp inn outp outn rfp rfn iba fs vdd vss amp_a
xd outp outn iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 ibdc vx vdd vss dcore
xbb iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 en vcmref cma0
+ cma1 cma2 cma3 cmb0 cmb1 cmb2 cmb3 ibbb vx vdd vss bb
xbias vdd vss ibup ibtia ibdc ibbb iba ibf vx bias
xu bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tip tin ckp ckn up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3
+ un4 un5 un6 un7 ibup vcmref vdd vss upmix
xt tip tin top ton fbp fbn ibtia mode fs vdd vss tia
xf top ton fbop fbon ibf fs vdd vss fbgm
* ---- phase-line wires, clock generator to the mixers: ~150 um of Metal2, ~0.1 fF/um ----
xcw_rp0 rp0 vss cparasitic c=15f
xcw_rp1 rp1 vss cparasitic c=15f
xcw_rp2 rp2 vss cparasitic c=15f
xcw_rp3 rp3 vss cparasitic c=15f
xcw_rp4 rp4 vss cparasitic c=15f
xcw_rp5 rp5 vss cparasitic c=15f
xcw_rp6 rp6 vss cparasitic c=15f
xcw_rp7 rp7 vss cparasitic c=15f
xcw_rn0 rn0 vss cparasitic c=15f
xcw_rn1 rn1 vss cparasitic c=15f
xcw_rn2 rn2 vss cparasitic c=15f
xcw_rn3 rn3 vss cparasitic c=15f
xcw_rn4 rn4 vss cparasitic c=15f
xcw_rn5 rn5 vss cparasitic c=15f
xcw_rn6 rn6 vss cparasitic c=15f
xcw_rn7 rn7 vss cparasitic c=15f
xcw_up0 up0 vss cparasitic c=15f
xcw_up1 up1 vss cparasitic c=15f
xcw_up2 up2 vss cparasitic c=15f
xcw_up3 up3 vss cparasitic c=15f
xcw_up4 up4 vss cparasitic c=15f
xcw_up5 up5 vss cparasitic c=15f
xcw_up6 up6 vss cparasitic c=15f
xcw_up7 up7 vss cparasitic c=15f
xcw_un0 un0 vss cparasitic c=15f
xcw_un1 un1 vss cparasitic c=15f
xcw_un2 un2 vss cparasitic c=15f
xcw_un3 un3 vss cparasitic c=15f
xcw_un4 un4 vss cparasitic c=15f
xcw_un5 un5 vss cparasitic c=15f
xcw_un6 un6 vss cparasitic c=15f
xcw_un7 un7 vss cparasitic c=15f
xcw_ckp ckp vss cparasitic c=40f
xcw_ckn ckn vss cparasitic c=40f
.ends rodeo_core
