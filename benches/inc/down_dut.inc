* down path under test (dcore + bb + bias) with its stand-ins; for dcore_bb.sp, dc_down.sp, down_start.sp
* Needs from the deck: srcp/srcn (amp_a's EMF, ~ 0.6 V), ckp ckn rp0..7 rn0..7, en, and .param vr0: the
* supplies' value at t = 0 ({vdd}: constant; 0: a 200 ns ramp). vdd_d/vdd_b/vdd_s: each block's current.
vdd_d vddd 0 dc {vdd} pwl(0 {vr0} 200n {vdd})
vdd_b vddb 0 dc {vdd} pwl(0 {vr0} 200n {vdd})
vdd_s vdds 0 dc {vdd} pwl(0 {vr0} 200n {vdd})
vdd_l vdd 0 dc {vdd} pwl(0 {vr0} 200n {vdd})
* amp_a stand-in: ~ 80 ohm source resistance per side (rppd, w = 4 um, 1.2 sq)
xrsp srcp outq 0 rppd w=4u l=1.2u b=0
xrsn srcn outn 0 rppd w=4u l=1.2u b=0
* ammeter: i(vmq) = current into dcore's outp
vmq outq outp 0
xs vdds 0 ibup ibtia ibdc ibbb iba ibf vx bias
xd outp outn iod0 iod1 iod2 iod3 iod4 iod5 iod6 iod7 ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 ibdc vx vddd 0 dcore
* ammeters between dcore and bb (bench probes): i(vmj) = current from dcore into iout[j]
vm0 iod0 iout0 0
vm1 iod1 iout1 0
vm2 iod2 iout2 0
vm3 iod3 iout3 0
vm4 iod4 iout4 0
vm5 iod5 iout5 0
vm6 iod6 iout6 0
vm7 iod7 iout7 0
xbb iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 en vcmref
+ cma0 cma1 cma2 cma3 cmb0 cma1 cma2 cma3 ibbb vx vddb 0 bb
* pair 0's CMFB joint (cma0 -> cmb0) as a Tian probe, idle unless a deck sets its AC values
vp_c cmb0 cma0 dc 0 ac 0
ip_c 0 cma0 dc 0 ac 0
* vcmref stand-in: a PMOS diode at the upmix replica's current density (upmix: 40 uA in 23u/0.3u, so
* 14 uA in 8u/0.3u): 0.726 V at tt as upmix's own replica (a first 100 uA stand-in put it at
* 0.515 V, where bb's CMFB tail cannot work)
xrep vcmref vcmref vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
irep vcmref 0 14u
* upmix input stand-ins: one PMOS gate per bb node (drain at vdd: gate load only)
xl0 vdd bb0 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl1 vdd bb1 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl2 vdd bb2 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl3 vdd bb3 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl4 vdd bb4 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl5 vdd bb5 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl6 vdd bb6 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xl7 vdd bb7 vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
* upmix's and tia's reference loads on the bias outputs
xpup pup pup vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pup ibup 0
xntia ibtia ibtia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
* amp_a's and fbgm's reference loads (PMOS diodes) on iba and ibf
xpa pa pa vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vma pa iba 0
xpf pf pf vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmf pf ibf 0
