* upmix: up-converting AFS harmonic-rejection mixer of rodeo-null (schematic)
.subckt upmix bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 tip tin ckp ckn
+ up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7
+ ibup vcmref vdd vss
* ---- replica and bias: one unit finger on ibup ----
xmrp ibup ibup srp vdd sg13_lv_pmos w=2u l=0.2u ng=1                    ; replica: one unit finger on ibup (20 uA), source degenerated as a cell finger
xrrp vdd srp vss rppd w=0.5u l=2.5u                                     ; Rs of one finger
xmpv vcmref ibup sxmpv vdd sg13_lv_pmos w=2u l=0.2u ng=1                ; 20 uA into the SF replica
xrpv vdd sxmpv vss rppd w=0.5u l=2.5u
xmps vks ibup sxmps vdd sg13_lv_pmos w=2u l=0.2u ng=1                   ; 20 uA into the SF sink diode
xrps vdd sxmps vss rppd w=0.5u l=2.5u
xmpn xrx ibup sxmpn vdd sg13_lv_pmos w=2u l=0.2u ng=1                   ; one finger into the standing-current split
xrpn vdd sxmpn vss rppd w=0.5u l=2.5u
xmsr vcmref vcmref ibup vss sg13_lv_nmos w=20u l=1.0u ng=2              ; SF replica at the path SFs density: vcmref = gate level + VGS
xmsd vks vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1                      ; SF sinks gate
xmxr xrx vk vss vss sg13_lv_nmos w=12u l=0.5u ng=1                      ; x-sink replica (one finger)
xmcr vk vss xrx vdd sg13_lv_pmos w=1.6u l=0.13u ng=1                    ; cascode replica: xrx at the cells x level
xmd vk vk vss vss sg13_lv_nmos w=6u l=0.5u ng=1                         ; what the x-sink leaves: the standing current; vk, the sinks gate
xccm vcmref vss cap_cmim w=26u l=26u                                    ; 1 pF: bb's CMFB reads vcmref
* ---- path 0 ----
xsf0 vdd bb0 pg0 vss sg13_lv_nmos w=20u l=1.0u ng=2                     ; SF, 20 uA: the PMOS gates ~0.3 V below bb, room for Rs
xsk0 pg0 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga0 xa0 pg0 sa0 vdd sg13_lv_pmos w=50u l=0.2u ng=25                   ; 5 units, 25 fingers of 2u at 20 uA: gm/ID ~ 8
xrsa0 vdd sa0 vss rppd w=12.5u l=2.5u                                   ; Rs ~ 55 ohm: gm*Rs ~ 0.26
xmka0 xa0 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25                   ; x-sink: ~ 80 % of the cell current, off the switch path
xcda0 da0 vss cap_cmim w=10u l=10u                                      ; 50 fF: holds d across the clock gaps
xmla0 vss vss da0 da0 sg13_lv_pmos w=25u l=0.13u ng=5                   ; clamp, gate at vss: takes the standing current in zero slots
xmca0 da0 vss xa0 vdd sg13_lv_pmos w=40u l=0.13u ng=8                   ; cascode, gate at vss: d high impedance
xmpa0 pa0 ckp da0 vss sg13_lv_nmos w=8u l=0.13u ng=2                    ; re-timing, first half
xmna0 na0 ckn da0 vss sg13_lv_nmos w=8u l=0.13u ng=2                    ; re-timing, second half
xsap0_1 tip up1 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_1 tip un1 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap0_2 tip up2 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_2 tip un2 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap0_3 tip up3 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_3 tip un3 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap0_5 tin up5 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_5 tin un5 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap0_6 tin up6 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_6 tin un6 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap0_7 tin up7 pa0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan0_7 tin un7 na0 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb0 xb0 pg0 sb0 vdd sg13_lv_pmos w=20u l=0.2u ng=10                   ; 2 units, 10 fingers
xrsb0 vdd sb0 vss rppd w=5u l=2.5u
xmkb0 xb0 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb0 db0 vss cap_cmim w=6.325u l=6.325u
xmlb0 vss vss db0 db0 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb0 db0 vss xb0 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb0 pb0 ckp db0 vss sg13_lv_nmos w=3.2u l=0.13u ng=1                  ; re-timing, 2/5 of the 5-unit one
xmnb0 nb0 ckn db0 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp0_2 tip up2 pb0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn0_2 tip un2 nb0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp0_6 tin up6 pb0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn0_6 tin un6 nb0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 1 ----
xsf1 vdd bb1 pg1 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk1 pg1 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga1 xa1 pg1 sa1 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa1 vdd sa1 vss rppd w=12.5u l=2.5u
xmka1 xa1 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda1 da1 vss cap_cmim w=10u l=10u
xmla1 vss vss da1 da1 sg13_lv_pmos w=25u l=0.13u ng=5
xmca1 da1 vss xa1 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa1 pa1 ckp da1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna1 na1 ckn da1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap1_2 tip up2 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_2 tip un2 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap1_3 tip up3 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_3 tip un3 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap1_4 tip up4 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_4 tip un4 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap1_6 tin up6 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_6 tin un6 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap1_7 tin up7 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_7 tin un7 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap1_0 tin up0 pa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan1_0 tin un0 na1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb1 xb1 pg1 sb1 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb1 vdd sb1 vss rppd w=5u l=2.5u
xmkb1 xb1 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb1 db1 vss cap_cmim w=6.325u l=6.325u
xmlb1 vss vss db1 db1 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb1 db1 vss xb1 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb1 pb1 ckp db1 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb1 nb1 ckn db1 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp1_3 tip up3 pb1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn1_3 tip un3 nb1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp1_7 tin up7 pb1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn1_7 tin un7 nb1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 2 ----
xsf2 vdd bb2 pg2 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk2 pg2 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga2 xa2 pg2 sa2 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa2 vdd sa2 vss rppd w=12.5u l=2.5u
xmka2 xa2 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda2 da2 vss cap_cmim w=10u l=10u
xmla2 vss vss da2 da2 sg13_lv_pmos w=25u l=0.13u ng=5
xmca2 da2 vss xa2 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa2 pa2 ckp da2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna2 na2 ckn da2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap2_3 tip up3 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_3 tip un3 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap2_4 tip up4 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_4 tip un4 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap2_5 tip up5 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_5 tip un5 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap2_7 tin up7 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_7 tin un7 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap2_0 tin up0 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_0 tin un0 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap2_1 tin up1 pa2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan2_1 tin un1 na2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb2 xb2 pg2 sb2 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb2 vdd sb2 vss rppd w=5u l=2.5u
xmkb2 xb2 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb2 db2 vss cap_cmim w=6.325u l=6.325u
xmlb2 vss vss db2 db2 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb2 db2 vss xb2 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb2 pb2 ckp db2 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb2 nb2 ckn db2 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp2_4 tip up4 pb2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn2_4 tip un4 nb2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp2_0 tin up0 pb2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn2_0 tin un0 nb2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 3 ----
xsf3 vdd bb3 pg3 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk3 pg3 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga3 xa3 pg3 sa3 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa3 vdd sa3 vss rppd w=12.5u l=2.5u
xmka3 xa3 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda3 da3 vss cap_cmim w=10u l=10u
xmla3 vss vss da3 da3 sg13_lv_pmos w=25u l=0.13u ng=5
xmca3 da3 vss xa3 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa3 pa3 ckp da3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna3 na3 ckn da3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap3_4 tip up4 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_4 tip un4 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap3_5 tip up5 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_5 tip un5 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap3_6 tip up6 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_6 tip un6 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap3_0 tin up0 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_0 tin un0 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap3_1 tin up1 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_1 tin un1 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap3_2 tin up2 pa3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan3_2 tin un2 na3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb3 xb3 pg3 sb3 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb3 vdd sb3 vss rppd w=5u l=2.5u
xmkb3 xb3 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb3 db3 vss cap_cmim w=6.325u l=6.325u
xmlb3 vss vss db3 db3 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb3 db3 vss xb3 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb3 pb3 ckp db3 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb3 nb3 ckn db3 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp3_5 tip up5 pb3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn3_5 tip un5 nb3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp3_1 tin up1 pb3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn3_1 tin un1 nb3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 4 ----
xsf4 vdd bb4 pg4 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk4 pg4 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga4 xa4 pg4 sa4 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa4 vdd sa4 vss rppd w=12.5u l=2.5u
xmka4 xa4 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda4 da4 vss cap_cmim w=10u l=10u
xmla4 vss vss da4 da4 sg13_lv_pmos w=25u l=0.13u ng=5
xmca4 da4 vss xa4 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa4 pa4 ckp da4 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna4 na4 ckn da4 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap4_5 tip up5 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_5 tip un5 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap4_6 tip up6 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_6 tip un6 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap4_7 tip up7 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_7 tip un7 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap4_1 tin up1 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_1 tin un1 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap4_2 tin up2 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_2 tin un2 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap4_3 tin up3 pa4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan4_3 tin un3 na4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb4 xb4 pg4 sb4 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb4 vdd sb4 vss rppd w=5u l=2.5u
xmkb4 xb4 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb4 db4 vss cap_cmim w=6.325u l=6.325u
xmlb4 vss vss db4 db4 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb4 db4 vss xb4 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb4 pb4 ckp db4 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb4 nb4 ckn db4 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp4_6 tip up6 pb4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn4_6 tip un6 nb4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp4_2 tin up2 pb4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn4_2 tin un2 nb4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 5 ----
xsf5 vdd bb5 pg5 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk5 pg5 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga5 xa5 pg5 sa5 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa5 vdd sa5 vss rppd w=12.5u l=2.5u
xmka5 xa5 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda5 da5 vss cap_cmim w=10u l=10u
xmla5 vss vss da5 da5 sg13_lv_pmos w=25u l=0.13u ng=5
xmca5 da5 vss xa5 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa5 pa5 ckp da5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna5 na5 ckn da5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap5_6 tip up6 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_6 tip un6 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap5_7 tip up7 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_7 tip un7 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap5_0 tip up0 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_0 tip un0 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap5_2 tin up2 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_2 tin un2 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap5_3 tin up3 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_3 tin un3 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap5_4 tin up4 pa5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan5_4 tin un4 na5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb5 xb5 pg5 sb5 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb5 vdd sb5 vss rppd w=5u l=2.5u
xmkb5 xb5 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb5 db5 vss cap_cmim w=6.325u l=6.325u
xmlb5 vss vss db5 db5 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb5 db5 vss xb5 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb5 pb5 ckp db5 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb5 nb5 ckn db5 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp5_7 tip up7 pb5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn5_7 tip un7 nb5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp5_3 tin up3 pb5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn5_3 tin un3 nb5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 6 ----
xsf6 vdd bb6 pg6 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk6 pg6 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga6 xa6 pg6 sa6 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa6 vdd sa6 vss rppd w=12.5u l=2.5u
xmka6 xa6 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda6 da6 vss cap_cmim w=10u l=10u
xmla6 vss vss da6 da6 sg13_lv_pmos w=25u l=0.13u ng=5
xmca6 da6 vss xa6 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa6 pa6 ckp da6 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna6 na6 ckn da6 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap6_7 tip up7 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_7 tip un7 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap6_0 tip up0 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_0 tip un0 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap6_1 tip up1 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_1 tip un1 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap6_3 tin up3 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_3 tin un3 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap6_4 tin up4 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_4 tin un4 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap6_5 tin up5 pa6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan6_5 tin un5 na6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb6 xb6 pg6 sb6 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb6 vdd sb6 vss rppd w=5u l=2.5u
xmkb6 xb6 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb6 db6 vss cap_cmim w=6.325u l=6.325u
xmlb6 vss vss db6 db6 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb6 db6 vss xb6 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb6 pb6 ckp db6 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb6 nb6 ckn db6 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp6_0 tip up0 pb6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn6_0 tip un0 nb6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp6_4 tin up4 pb6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn6_4 tin un4 nb6 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- path 7 ----
xsf7 vdd bb7 pg7 vss sg13_lv_nmos w=20u l=1.0u ng=2
xsk7 pg7 vks vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmga7 xa7 pg7 sa7 vdd sg13_lv_pmos w=50u l=0.2u ng=25
xrsa7 vdd sa7 vss rppd w=12.5u l=2.5u
xmka7 xa7 vk vss vss sg13_lv_nmos w=300u l=0.5u ng=25
xcda7 da7 vss cap_cmim w=10u l=10u
xmla7 vss vss da7 da7 sg13_lv_pmos w=25u l=0.13u ng=5
xmca7 da7 vss xa7 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmpa7 pa7 ckp da7 vss sg13_lv_nmos w=8u l=0.13u ng=2
xmna7 na7 ckn da7 vss sg13_lv_nmos w=8u l=0.13u ng=2
xsap7_0 tip up0 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_0 tip un0 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap7_1 tip up1 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_1 tip un1 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap7_2 tip up2 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_2 tip un2 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap7_4 tin up4 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_4 tin un4 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap7_5 tin up5 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_5 tin un5 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsap7_6 tin up6 pa7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsan7_6 tin un6 na7 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgb7 xb7 pg7 sb7 vdd sg13_lv_pmos w=20u l=0.2u ng=10
xrsb7 vdd sb7 vss rppd w=5u l=2.5u
xmkb7 xb7 vk vss vss sg13_lv_nmos w=120u l=0.5u ng=10
xcdb7 db7 vss cap_cmim w=6.325u l=6.325u
xmlb7 vss vss db7 db7 sg13_lv_pmos w=10u l=0.13u ng=2
xmcb7 db7 vss xb7 vdd sg13_lv_pmos w=16u l=0.13u ng=3
xmpb7 pb7 ckp db7 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmnb7 nb7 ckn db7 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xsbp7_1 tip up1 pb7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn7_1 tip un1 nb7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbp7_5 tin up5 pb7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xsbn7_5 tin un5 nb7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* ---- standing current of the 17 connected units, out of tip/tin ----
xmtp tip vk vss vss sg13_lv_nmos w=443.5u l=0.5u ng=44                ; 17 units of standing current out of tip
xmtn tin vk vss vss sg13_lv_nmos w=443.5u l=0.5u ng=44
* ---- estimated wire loads ----
xwtip tip vss cparasitic c=150f
xwtin tin vss cparasitic c=150f
xwckp ckp vss cparasitic c=60f
xwckn ckn vss cparasitic c=60f
xwup0 up0 vss cparasitic c=30f
xwun0 un0 vss cparasitic c=30f
xwup1 up1 vss cparasitic c=30f
xwun1 un1 vss cparasitic c=30f
xwup2 up2 vss cparasitic c=30f
xwun2 un2 vss cparasitic c=30f
xwup3 up3 vss cparasitic c=30f
xwun3 un3 vss cparasitic c=30f
xwup4 up4 vss cparasitic c=30f
xwun4 un4 vss cparasitic c=30f
xwup5 up5 vss cparasitic c=30f
xwun5 un5 vss cparasitic c=30f
xwup6 up6 vss cparasitic c=30f
xwun6 un6 vss cparasitic c=30f
xwup7 up7 vss cparasitic c=30f
xwun7 un7 vss cparasitic c=30f
.ends upmix
