* fsgen: fast-settle timer of rodeo-null (DR23): fs high in reset and for ~100 ns after the release
.subckt fsgen rs_n fs vdd vss
* timer: ct held at vdd while rs_n is low, then discharged by rt (tau ~ 0.16 us)
xmpr c rs_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1             ; reset: c to vdd within ~1 ns
xrt c vss vss rppd w=0.5u l=75u                                 ; 39 kohm, rppd: +-10 % over corners
xct c vss cap_cmim w=52u l=52u                                  ; 4 pF
* fs = c above the first inverter's trip: ~0.7 tau, 80-130 ns over corners
xmn1 cb c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1              ; minimum: little crowbar on the ramp
xmp1 cb c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn2 fs cb vss vss sg13_lv_nmos w=2u l=0.13u ng=1               ; drives the switch gates of amp_a, tia, fbgm
xmp2 fs cb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwfs fs vss cparasitic c=30f                                    ; wire to the three blocks
.ends fsgen
