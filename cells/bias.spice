* bias: reference currents and vx of rodeo-null
.subckt bias vdd vss ibup ibtia ibdc ibbb iba ibf vx
* ---- core: PMOS dVGS pair, K = 4, I = dVGS / (R2 - R1) ----
xmp1 a1 pg s1 s1 sg13_lv_pmos w=47.3u l=1u ng=4            ; 20 uA at 0.42 uA/um, gm/ID ~ 18; own well
xmq1 pg vcp a1 vdd sg13_lv_pmos w=47.3u l=0.5u ng=4        ; cascode: MP1 and MP2 at equal VSD
xr1 vdd s1 vss rhigh w=1.19u l=2u b=0                      ; R1 ~ 2.5 kohm: rhigh's +-25 % spread nulls R2's
xmp2 a2 pg s2 s2 sg13_lv_pmos w=190u l=1u ng=16            ; K x MP1; own well (no body effect)
xmq2 ng vcp a2 vdd sg13_lv_pmos w=190u l=0.5u ng=16        ; cascode
xr2a vdd r2 vss rppd w=1.19u l=25u b=0                     ; R2 ~ 6.4 kohm: rppd 5.5 kohm
xr2b r2 s2 vss rsil w=0.597u l=75u b=0                     ; + rsil 0.9 kohm: TC of R2 - R1 against dVGS's
xmn3 c3 ng vss vss sg13_lv_nmos w=11.8u l=2u ng=2          ; NMOS master, 20 uA, gm/ID ~ 12
xmc3 ng vcn c3 vss sg13_lv_nmos w=11.8u l=1u ng=2          ; cascoded diode
xmn4 c4 ng vss vss sg13_lv_nmos w=11.8u l=2u ng=2          ; into MP1
xmc4 pg vcn c4 vss sg13_lv_nmos w=11.8u l=1u ng=2
* ---- cascode biases: resistor-fed diodes, no dead state and no loop through the core ----
xrbn vdd vcn vss rhigh w=0.5u l=42u b=0                    ; 124 kohm: 4-5 uA
xrbs vcn dn vss rhigh w=0.5u l=13.2u b=0                   ; 39 kohm: vcn = VGS + 0.17 V, masters at VDS ~ 0.2 V
xmnbn dn dn vss vss sg13_lv_nmos w=2.6u l=2u ng=1          ; masters' density: vcn tracks ng
xrbp vcp vss vss rhigh w=0.5u l=26u b=0                    ; 78 kohm: ~ 3 uA
xmpbp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1        ; vcp: MP1, MP2 at VSD 0.2-0.4 V
* ---- start-up: st high pulls pg into ng; off once ng is up ----
xmst3 st vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1        ; < 1 uA pull-up
xmst2 st ng vss vss sg13_lv_nmos w=2u l=1u ng=1
xmst1 pg st ng vss sg13_lv_nmos w=1u l=0.5u ng=1
* ---- PMOS master ----
xmn5 c5 ng vss vss sg13_lv_nmos w=11.8u l=2u ng=2          ; 20 uA
xmc5 np vcn c5 vss sg13_lv_nmos w=11.8u l=1u ng=2
xmp6 a6 np vdd vdd sg13_lv_pmos w=47.3u l=1u ng=4          ; cascoded diode
xmq6 np vcp a6 vdd sg13_lv_pmos w=47.3u l=0.5u ng=4
* ---- sinks ----
xmnu cu ng vss vss sg13_lv_nmos w=23.7u l=2u ng=4          ; ibup 40 uA
xmcu ibup vcn cu vss sg13_lv_nmos w=23.7u l=1u ng=4
xmna ca ng vss vss sg13_lv_nmos w=11.8u l=2u ng=2          ; iba 20 uA
xmca iba vcn ca vss sg13_lv_nmos w=11.8u l=1u ng=2
xmnf cf ng vss vss sg13_lv_nmos w=11.8u l=2u ng=2          ; ibf 20 uA
xmcf ibf vcn cf vss sg13_lv_nmos w=11.8u l=1u ng=2
* ---- sources ----
xmpt at np vdd vdd sg13_lv_pmos w=94.8u l=1u ng=8          ; ibtia 40 uA
xmqt ibtia vcp at vdd sg13_lv_pmos w=94.8u l=0.5u ng=8
xmpd ad np vdd vdd sg13_lv_pmos w=47.3u l=1u ng=4          ; ibdc 20 uA
xmqd ibdc vcp ad vdd sg13_lv_pmos w=47.3u l=0.5u ng=4
xmpb ab np vdd vdd sg13_lv_pmos w=47.3u l=1u ng=4          ; ibbb 20 uA
xmqb ibbb vcp ab vdd sg13_lv_pmos w=47.3u l=0.5u ng=4
* ---- vx = 3/16 vdd ----
xrx1 vdd vx vss rhigh w=1u l=37.4u b=0                     ; 53 kohm; one material: the ratio holds
xrx2 vx vss vss rhigh w=1u l=8.55u b=0                     ; 12.3 kohm; Thevenin ~ 10 kohm
xcx vx vss cap_cmim w=36.5u l=36.5u                        ; 2 pF: ~ 8 MHz with the divider
.ends bias
