* bb: baseband of rodeo-null's down path (CG inputs, 1/8 mirrors, RC pairs with CMFB, en switches)
.subckt bb iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 en
+ vcmref cma0 cma1 cma2 cma3 cmb0 cmb1 cmb2 cmb3 ibbb vx vdd vss zb=2.2k
* Z_b = M (RH || ro), M = 1/8, ro ~ 55 kohm; fb = 1/(2 pi 2 (RH || ro) (CF + CG/2)) = 0.78 MHz at tt
.param rh = {1/(1/(8.15*zb) - 18e-6)}
.param lrh = {(rh - 140)/260*0.506e-6}
.param ceff = {1.23e-8/zb}
.param cg = 6.25e-12                                        ; xcga/xcgb: 50u x 10u of gate oxide
.param cf = {ceff - cg/2}
.param wcf = {sqrt(cf/1.5e-3)}
* ---- gm reference: I = Vt ln(K)/RS (weak inversion, K = 4), the CGs' Zin ~ Vt/I ----
xmp1 pg pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12            ; ~ 21 uA tt, 0.36 uA/um
xmp2 n1 pg rs vdd sg13_lv_pmos w=240u l=1u ng=48            ; K = 4, body at vdd
xrs rs vdd vss rppd w=2u l=19.8u b=0                        ; RS = 2.6 kohm
xmnb n1 n1 vss vss sg13_lv_nmos w=14u l=1u ng=2             ; the reference's NMOS diode
xmn4 y4 n1 vss vss sg13_lv_nmos w=14u l=1u ng=2             ; returns I to xmp1
xmc4 pg vcg y4 vss sg13_lv_nmos w=43u l=0.13u ng=8          ; CG replica cascode: y4 ~ vx
xcn1 n1 vss cap_cmim w=25.8u l=25.8u                        ; 1 pF
* ---- sink reference: ibbb (corner-flat) + the gm reference's 20 uA (PTAT / RS) ----
xmpt ibbb pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12          ; = xmp1
xmns ibbb ibbb vss vss sg13_lv_nmos w=28u l=1u ng=4         ; ~ 40 uA: ibbb + xmpt
* ---- vcg: replica CG at the CGs' density, source at vx ----
xmpr vcg pg vdd vdd sg13_lv_pmos w=60u l=1u ng=12           ; = xmp1
xmcgr vcg vcg vx vss sg13_lv_nmos w=43u l=0.13u ng=8        ; 1/21.4 of a CG
xmsr vx n1 vss vss sg13_lv_nmos w=14u l=1u ng=2             ; returns it: vx unloaded
xkp st vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1            ; ~ 1 uA
xkn st vcg vss vss sg13_lv_nmos w=2u l=0.13u ng=1           ; Vth ~ 0.45 V: stuck vcg ~ 0.3 V reads low
xmstv pg st vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; start-up: pulls pg down while vcg is low
xcvcg vcg vss cap_cmim w=81.6u l=81.6u                      ; 10 pF
xcw_vcg vcg vss cparasitic c=40f
* ---- .op start: baseband nodes near the CMFB's level, the gm reference on its running branch ----
.nodeset v(bb0)=0.65 v(bb1)=0.65 v(bb2)=0.65 v(bb3)=0.65 v(bb4)=0.65 v(bb5)=0.65 v(bb6)=0.65 v(bb7)=0.65
.nodeset v(cms0)=0.65 v(cms1)=0.65 v(cms2)=0.65 v(cms3)=0.65 v(vcg)=0.62 v(pg)=0.78 v(n1)=0.31
* ---- the MPF reference ----
xmrt rt ibbb vss vss sg13_lv_nmos w=7u l=1u ng=1            ; = xmct
xmrp pff vcmref rt vss sg13_lv_nmos w=20u l=0.5u ng=4       ; = 2 x xmcb
xmpfd pff pff vdd vdd sg13_lv_pmos w=12u l=1u ng=4          ; = 2 x xmcd
xmen enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmep enb en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* ---- path 0 ----
xmcg0 d0 vcg iout0 vss sg13_lv_nmos w=920u l=0.13u ng=184      ; CG ~ 480 uA tt, gm/ID ~ 25: Zin ~ 80 ohm
xms0 iout0 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49          ; sink, 12.25 x xmns; L = 1 um for matching
xmpd0 d0 d0 vdd vdd sg13_lv_pmos w=384u l=1u ng=64          ; mirror input, gm/ID ~ 10, L = 1 um for matching
xmpo0 bb0 d0 vdd vdd sg13_lv_pmos w=48u l=1u ng=8            ; M = 1/8 into bb (DR16: 2x the node current)
xmpx0 nx0 d0 vdd vdd sg13_lv_pmos w=24u l=1u ng=4            ; 1/16 into the pair's xmnx
xmnc0 bb0 nx0 vss vss sg13_lv_nmos w=12u l=4u ng=2             ; 1:1 copy of xmnx: the pair's CM current out
xmps0 bb0 cmb0 vdd vdd sg13_lv_pmos w=18u l=1u ng=6          ; CMFB source, 3 x xmcd
xmsu0 vdd pg bb0 vss sg13_lv_nmos w=4u l=0.5u ng=1            ; start-up follower, off when running
xcw_bb0 bb0 vss cparasitic c=30f
* ---- path 1 ----
xmcg1 d1 vcg iout1 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms1 iout1 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd1 d1 d1 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo1 bb1 d1 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx1 nx1 d1 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc1 bb1 nx1 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps1 bb1 cmb1 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu1 vdd pg bb1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb1 bb1 vss cparasitic c=30f
* ---- path 2 ----
xmcg2 d2 vcg iout2 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms2 iout2 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd2 d2 d2 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo2 bb2 d2 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx2 nx2 d2 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc2 bb2 nx2 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps2 bb2 cmb2 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu2 vdd pg bb2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb2 bb2 vss cparasitic c=30f
* ---- path 3 ----
xmcg3 d3 vcg iout3 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms3 iout3 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd3 d3 d3 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo3 bb3 d3 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx3 nx3 d3 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc3 bb3 nx3 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps3 bb3 cmb3 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu3 vdd pg bb3 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb3 bb3 vss cparasitic c=30f
* ---- path 4 ----
xmcg4 d4 vcg iout4 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms4 iout4 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd4 d4 d4 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo4 bb4 d4 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx4 nx0 d4 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc4 bb4 nx0 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps4 bb4 cmb0 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu4 vdd pg bb4 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb4 bb4 vss cparasitic c=30f
* ---- path 5 ----
xmcg5 d5 vcg iout5 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms5 iout5 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd5 d5 d5 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo5 bb5 d5 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx5 nx1 d5 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc5 bb5 nx1 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps5 bb5 cmb1 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu5 vdd pg bb5 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb5 bb5 vss cparasitic c=30f
* ---- path 6 ----
xmcg6 d6 vcg iout6 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms6 iout6 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd6 d6 d6 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo6 bb6 d6 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx6 nx2 d6 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc6 bb6 nx2 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps6 bb6 cmb2 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu6 vdd pg bb6 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb6 bb6 vss cparasitic c=30f
* ---- path 7 ----
xmcg7 d7 vcg iout7 vss sg13_lv_nmos w=920u l=0.13u ng=184
xms7 iout7 ibbb vss vss sg13_lv_nmos w=343u l=1u ng=49
xmpd7 d7 d7 vdd vdd sg13_lv_pmos w=384u l=1u ng=64
xmpo7 bb7 d7 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpx7 nx3 d7 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmnc7 bb7 nx3 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmps7 bb7 cmb3 vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xmsu7 vdd pg bb7 vss sg13_lv_nmos w=4u l=0.5u ng=1
xcw_bb7 bb7 vss cparasitic c=30f
* ---- pair 0: bb0 / bb4 ----
xrha0 bb0 cms0 vss rppd w=0.5u l={lrh} b=0                ; RH
xrhb0 bb4 cms0 vss rppd w=0.5u l={lrh} b=0
xcf0 bb0 bb4 cap_cmim w={wcf} l={wcf}                    ; CF
xcga0 vss bb0 vss vss sg13_lv_nmos w=50u l=10u ng=5      ; CG ~ 6.2 pF, gate oxide: fb holds over corners
xcgb0 vss bb4 vss vss sg13_lv_nmos w=50u l=10u ng=5
xmnx0 nx0 nx0 vss vss sg13_lv_nmos w=12u l=4u ng=2             ; CM cancellation diode, strong inversion, 48 um2
xmpf0 nx0 pff vdd vdd sg13_lv_pmos w=18u l=1u ng=6            ; the CMFB's standing current, 1.5 x tail
xcw_nx0 nx0 vss cparasitic c=20f
xmct0 t0 ibbb vss vss sg13_lv_nmos w=7u l=1u ng=1              ; tail ~ 10 uA
xmca0 ce0 cms0 t0 vss sg13_lv_nmos w=10u l=0.5u ng=2         ; gm/ID ~ 24
xmcb0 cma0 vcmref t0 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcd0 cma0 cma0 vdd vdd sg13_lv_pmos w=6u l=1u ng=2          ; 5 uA
xmce0 ce0 ce0 vdd vdd sg13_lv_pmos w=6u l=1u ng=2            ; equal VDS for the pair
xtn0 bb0 enb bb4 vss sg13_lv_nmos w=40u l=0.13u ng=8          ; en = 0: ~ 25 ohm across the pair
xtp0 bb0 en bb4 vdd sg13_lv_pmos w=80u l=0.13u ng=16
* ---- pair 1: bb1 / bb5 ----
xrha1 bb1 cms1 vss rppd w=0.5u l={lrh} b=0
xrhb1 bb5 cms1 vss rppd w=0.5u l={lrh} b=0
xcf1 bb1 bb5 cap_cmim w={wcf} l={wcf}
xcga1 vss bb1 vss vss sg13_lv_nmos w=50u l=10u ng=5
xcgb1 vss bb5 vss vss sg13_lv_nmos w=50u l=10u ng=5
xmnx1 nx1 nx1 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmpf1 nx1 pff vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xcw_nx1 nx1 vss cparasitic c=20f
xmct1 t1 ibbb vss vss sg13_lv_nmos w=7u l=1u ng=1
xmca1 ce1 cms1 t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcb1 cma1 vcmref t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcd1 cma1 cma1 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmce1 ce1 ce1 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xtn1 bb1 enb bb5 vss sg13_lv_nmos w=40u l=0.13u ng=8
xtp1 bb1 en bb5 vdd sg13_lv_pmos w=80u l=0.13u ng=16
* ---- pair 2: bb2 / bb6 ----
xrha2 bb2 cms2 vss rppd w=0.5u l={lrh} b=0
xrhb2 bb6 cms2 vss rppd w=0.5u l={lrh} b=0
xcf2 bb2 bb6 cap_cmim w={wcf} l={wcf}
xcga2 vss bb2 vss vss sg13_lv_nmos w=50u l=10u ng=5
xcgb2 vss bb6 vss vss sg13_lv_nmos w=50u l=10u ng=5
xmnx2 nx2 nx2 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmpf2 nx2 pff vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xcw_nx2 nx2 vss cparasitic c=20f
xmct2 t2 ibbb vss vss sg13_lv_nmos w=7u l=1u ng=1
xmca2 ce2 cms2 t2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcb2 cma2 vcmref t2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcd2 cma2 cma2 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmce2 ce2 ce2 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xtn2 bb2 enb bb6 vss sg13_lv_nmos w=40u l=0.13u ng=8
xtp2 bb2 en bb6 vdd sg13_lv_pmos w=80u l=0.13u ng=16
* ---- pair 3: bb3 / bb7 ----
xrha3 bb3 cms3 vss rppd w=0.5u l={lrh} b=0
xrhb3 bb7 cms3 vss rppd w=0.5u l={lrh} b=0
xcf3 bb3 bb7 cap_cmim w={wcf} l={wcf}
xcga3 vss bb3 vss vss sg13_lv_nmos w=50u l=10u ng=5
xcgb3 vss bb7 vss vss sg13_lv_nmos w=50u l=10u ng=5
xmnx3 nx3 nx3 vss vss sg13_lv_nmos w=12u l=4u ng=2
xmpf3 nx3 pff vdd vdd sg13_lv_pmos w=18u l=1u ng=6
xcw_nx3 nx3 vss cparasitic c=20f
xmct3 t3 ibbb vss vss sg13_lv_nmos w=7u l=1u ng=1
xmca3 ce3 cms3 t3 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcb3 cma3 vcmref t3 vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcd3 cma3 cma3 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmce3 ce3 ce3 vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xtn3 bb3 enb bb7 vss sg13_lv_nmos w=40u l=0.13u ng=8
xtp3 bb3 en bb7 vdd sg13_lv_pmos w=80u l=0.13u ng=16
.ends bb
