* dcore: down-converting AFS harmonic-rejection mixer of rodeo-null (re-timed, 5:7:5 units, gm servo)
.subckt dcore outp outn iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 ckp ckn rp0 rp1 rp2 rp3
+ rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 ibdc vx vdd vss
* ---- references from ibdc (L = 1 um copies) ----
xmbn ibdc ibdc vss vss sg13_lv_nmos w=6u l=1u ng=2          ; ibdc diode, 20 uA
xmnp pb ibdc vss vss sg13_lv_nmos w=3u l=1u ng=1            ; 10 uA into the PMOS reference
xmpb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2              ; PMOS reference diode
xmpr nh pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4             ; I_R = 20 uA: nh = vbn + 12 mV
xmnr pl ibdc vss vss sg13_lv_nmos w=6u l=1u ng=2            ; I_R: pl = vbp - 12 mV
xmpr2 ph pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4            ; I_R: ph = vbp + 12 mV
xmnr2 nl ibdc vss vss sg13_lv_nmos w=6u l=1u ng=2           ; I_R: nl = vbn - 12 mV
xmpi sp pb vdd vdd sg13_lv_pmos w=168.96u l=1u ng=32        ; I_t/2 = 10.56 I_R into replica P's node
xmne sm ibdc vss vss sg13_lv_nmos w=63.36u l=1u ng=16       ; I_t/2 out of replica M's node
* ---- gate bias: taps vbn, vbp driven by unit-type diodes; replica gates 12 mV either side ----
xrnh nh vbn vss rppd w=1u l=2.05u b=0                       ; 600 ohm
xrnl vbn nl vss rppd w=1u l=2.05u b=0                       ; 600 ohm
xrph ph vbp vss rppd w=1u l=2.05u b=0                       ; 600 ohm
xrpl vbp pl vss rppd w=1u l=2.05u b=0                       ; 600 ohm
xmd vbn vbn vss vss sg13_lv_nmos w=12u l=0.13u ng=6         ; 2/3-unit diode: vbn tracks the units' Vth
xmc2 pc o2 cl vss sg13_lv_nmos w=96u l=1u ng=24             ; loop 2 control
xmcl cl ibdc vss vss sg13_lv_nmos w=54u l=1u ng=18          ; bounds it: 180 uA at most
xmpc pc pc vdd vdd sg13_lv_pmos w=16u l=1u ng=4             ; its mirror
xmpc2 vbn pc vdd vdd sg13_lv_pmos w=16u l=1u ng=4           ; current into xmd: sets vbn
xrkn vbn vss vss rhigh w=0.5u l=33.8u b=0                   ; 100 kohm: vbn never floats (xmd off at .op)
* ---- replicas: 16 units each, gates 12 mV either side of the buses' bias, through 16 units' switches ----
xrnp rp nh vss vss sg13_lv_nmos w=288u l=0.13u ng=160       ; = 16 units: Vth mismatch / 12 mV ~ 4 % (DR22)
xrpp rp ph vdd vdd sg13_lv_pmos w=112u l=0.13u ng=32
xrtp ap vdd rp vss sg13_lv_nmos w=18.24u l=0.13u ng=8       ; re-timing switch of 16 units, on
xrsp zp vdd ap vss sg13_lv_nmos w=9.12u l=0.13u ng=4        ; steering switch of 16 units, on
xrzp zp sp vss rppd w=8u l=0.69u b=0                        ; 31 ohm: bb's CG input for 16 units
xrnm rm nl vss vss sg13_lv_nmos w=288u l=0.13u ng=160
xrpm rm pl vdd vdd sg13_lv_pmos w=112u l=0.13u ng=32
xrtm am vdd rm vss sg13_lv_nmos w=18.24u l=0.13u ng=8
xrsm zm vdd am vss sg13_lv_nmos w=9.12u l=0.13u ng=4
xrzm zm sm vss rppd w=8u l=0.69u b=0
* ---- loop 1: sp against vx -> vbp (DC into iout cancelled, DR9); sp up -> o1 down -> vbp up ----
xmt1 t1 pb vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1            ; tail 4 uA
xm1a d1 vx t1 vdd sg13_lv_pmos w=8u l=0.5u ng=2             ; gm/ID ~ 22; body at vdd lifts t1 and o1's range
xm1b o1 sp t1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xl1d d1 d1 vss vss sg13_lv_nmos w=4u l=2u ng=1
xl1o o1 d1 vss vss sg13_lv_nmos w=4u l=2u ng=1
xc1 o1 vss cap_cmim w=51.6u l=51.6u                         ; 4 pF: loop 1 dominant pole
xmc1 vbp o1 c1l vss sg13_lv_nmos w=48u l=2u ng=12           ; 12 x xl1o: 24 uA at o1 = d1
xmcl1 c1l ibdc vss vss sg13_lv_nmos w=18u l=1u ng=6         ; bounds it: 60 uA at most
xmdp vbp vbp vdd vdd sg13_lv_pmos w=2.33u l=0.13u ng=1      ; 1/3-unit diode: vbp tracks the units' VSG
xrkp vdd vbp vss rhigh w=0.5u l=33.8u b=0                   ; 100 kohm: vbp never floats (xmdp off at .op)
* ---- loop 2: sm against sp -> vbn (unit gm through the path = 21.12 I_R / (I_R x 1.2 kohm) = 16 x 1.1 mS) ----
xmt2 t2 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2              ; tail 10 uA
xm2a d2 sp t2 vdd sg13_lv_pmos w=8u l=0.5u ng=2             ; gm/ID ~ 18, body at vdd
xm2b o2 sm t2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xl2d d2 d2 vss vss sg13_lv_nmos w=4u l=2u ng=1
xl2o o2 d2 vss vss sg13_lv_nmos w=4u l=2u ng=1
xc2 o2 vss cap_cmim w=51.6u l=51.6u                         ; 4 pF: loop 2 dominant pole
* ---- .op start: the servo's nodes near their solution (tt), so Newton starts inside the loops' range ----
.nodeset v(vbn)=0.48 v(vbp)=0.68 v(o1)=0.27 v(o2)=0.28 v(pc)=0.58 v(sp)=0.23 v(sm)=0.23
.nodeset v(rp)=0.21 v(rm)=0.25 v(t1)=0.7 v(t2)=0.74 v(d1)=0.28 v(d2)=0.34
* ---- gate buses, AC-coupled from vout ----
xcnp gnp outp cap_cmim w=73u l=73u                          ; 8 pF against 17 x 47 fF of gates
xcnn gnn outn cap_cmim w=73u l=73u
xrbnp gnp vbn vss rppd w=0.5u l=11.4u b=0                   ; 6 kohm: high-pass ~ 3 MHz
xrbnn gnn vbn vss rppd w=0.5u l=11.4u b=0
xcpp gpp outp cap_cmim w=36.5u l=36.5u                      ; 2 pF against 17 x 8 fF
xcpn gpn outn cap_cmim w=36.5u l=36.5u
xrbpp gpp vbp vss rppd w=0.5u l=48.4u b=0                   ; 25 kohm: ~ 3 MHz
xrbpn gpn vbp vss rppd w=0.5u l=48.4u b=0
* ---- Gm cells and switch bank ----
* ---- cell 1: 5a on outp (5 units) ----
xgn1 x1 gnp vss vss sg13_lv_nmos w=90u l=0.13u ng=50        ; 18u/0.13u a unit as two 9u halves (common centroid), ~ 46 uA tt, gm/ID ~ 18
xgp1 x1 gpp vdd vdd sg13_lv_pmos w=35u l=0.13u ng=10         ; 7u/0.13u a unit, I_p = I_n at vx (servo)
xrtp1 a1 ckp x1 vss sg13_lv_nmos w=5.72u l=0.13u ng=3       ; re-timing, W per unit 1.14u
xrtn1 b1 ckn x1 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xsp10 iout0 rp1 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2       ; steering, W per unit 0.57u
xsp11 iout1 rp2 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp12 iout2 rp3 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp13 iout3 rp4 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp14 iout4 rp5 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp15 iout5 rp6 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp16 iout6 rp7 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp17 iout7 rp0 a1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn10 iout0 rn1 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn11 iout1 rn2 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn12 iout2 rn3 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn13 iout3 rn4 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn14 iout4 rn5 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn15 iout5 rn6 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn16 iout6 rn7 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn17 iout7 rn0 b1 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
* ---- cell 2: 7 on outp (7 units) ----
xgn2 x2 gnp vss vss sg13_lv_nmos w=126u l=0.13u ng=70
xgp2 x2 gpp vdd vdd sg13_lv_pmos w=49u l=0.13u ng=14
xcb2 x2 vss cap_cmim w=3.55u l=3.55u                         ; ballast: x2's wiring 7/5 of a 5-unit cell's (drawn)
xrtp2 a2 ckp x2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xrtn2 b2 ckn x2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsp20 iout0 rp2 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp21 iout1 rp3 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp22 iout2 rp4 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp23 iout3 rp5 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp24 iout4 rp6 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp25 iout5 rp7 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp26 iout6 rp0 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp27 iout7 rp1 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn20 iout0 rn2 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn21 iout1 rn3 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn22 iout2 rn4 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn23 iout3 rn5 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn24 iout4 rn6 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn25 iout5 rn7 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn26 iout6 rn0 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn27 iout7 rn1 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
* ---- cell 3: 5b on outp (5 units) ----
xgn3 x3 gnp vss vss sg13_lv_nmos w=90u l=0.13u ng=50
xgp3 x3 gpp vdd vdd sg13_lv_pmos w=35u l=0.13u ng=10
xrtp3 a3 ckp x3 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xrtn3 b3 ckn x3 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xsp30 iout0 rp3 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp31 iout1 rp4 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp32 iout2 rp5 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp33 iout3 rp6 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp34 iout4 rp7 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp35 iout5 rp0 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp36 iout6 rp1 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp37 iout7 rp2 a3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn30 iout0 rn3 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn31 iout1 rn4 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn32 iout2 rn5 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn33 iout3 rn6 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn34 iout4 rn7 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn35 iout5 rn0 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn36 iout6 rn1 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn37 iout7 rn2 b3 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
* ---- cell 5: 5a on outn (5 units) ----
xgn5 x5 gnn vss vss sg13_lv_nmos w=90u l=0.13u ng=50
xgp5 x5 gpn vdd vdd sg13_lv_pmos w=35u l=0.13u ng=10
xrtp5 a5 ckp x5 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xrtn5 b5 ckn x5 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xsp50 iout0 rp5 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp51 iout1 rp6 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp52 iout2 rp7 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp53 iout3 rp0 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp54 iout4 rp1 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp55 iout5 rp2 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp56 iout6 rp3 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp57 iout7 rp4 a5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn50 iout0 rn5 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn51 iout1 rn6 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn52 iout2 rn7 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn53 iout3 rn0 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn54 iout4 rn1 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn55 iout5 rn2 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn56 iout6 rn3 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn57 iout7 rn4 b5 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
* ---- cell 6: 7 on outn (7 units) ----
xgn6 x6 gnn vss vss sg13_lv_nmos w=126u l=0.13u ng=70
xgp6 x6 gpn vdd vdd sg13_lv_pmos w=49u l=0.13u ng=14
xcb6 x6 vss cap_cmim w=3.55u l=3.55u
xrtp6 a6 ckp x6 vss sg13_lv_nmos w=8u l=0.13u ng=4
xrtn6 b6 ckn x6 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsp60 iout0 rp6 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp61 iout1 rp7 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp62 iout2 rp0 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp63 iout3 rp1 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp64 iout4 rp2 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp65 iout5 rp3 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp66 iout6 rp4 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp67 iout7 rp5 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn60 iout0 rn6 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn61 iout1 rn7 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn62 iout2 rn0 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn63 iout3 rn1 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn64 iout4 rn2 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn65 iout5 rn3 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn66 iout6 rn4 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn67 iout7 rn5 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2
* ---- cell 7: 5b on outn (5 units) ----
xgn7 x7 gnn vss vss sg13_lv_nmos w=90u l=0.13u ng=50
xgp7 x7 gpn vdd vdd sg13_lv_pmos w=35u l=0.13u ng=10
xrtp7 a7 ckp x7 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xrtn7 b7 ckn x7 vss sg13_lv_nmos w=5.72u l=0.13u ng=3
xsp70 iout0 rp7 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp71 iout1 rp0 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp72 iout2 rp1 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp73 iout3 rp2 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp74 iout4 rp3 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp75 iout5 rp4 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp76 iout6 rp5 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsp77 iout7 rp6 a7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn70 iout0 rn7 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn71 iout1 rn0 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn72 iout2 rn1 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn73 iout3 rn2 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn74 iout4 rn3 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn75 iout5 rn4 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn76 iout6 rn5 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
xsn77 iout7 rn6 b7 vss sg13_lv_nmos w=2.86u l=0.13u ng=2
.ends dcore
