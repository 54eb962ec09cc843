* tia: combining transimpedance stage of rodeo-null's up path (schematic)
.subckt tia tip tin top ton fbp fbn ibtia mode fs vdd vss
* ---- bias, from ibtia (40 uA) ----
xmnd ibtia ibtia vss vss sg13_lv_nmos w=18u l=0.5u ng=1       ; reference diode, 2.2 uA/um
xmn3 vpi ibtia vss vss sg13_lv_nmos w=9u l=0.5u ng=1          ; 20 uA into the inverter PMOS diode, the pair's other 20 uA
xmpi vpi vpi vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1            ; one finger of the inverter PMOS
xmp3 vb vpi vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1             ; 40 uA into the CG replica diode
xmb vb vb rb vss sg13_lv_nmos w=4u l=0.13u ng=1               ; vb = tip level + VGS, 1/20 of a CG
xrb rb vss vss rppd w=0.625u l=15.5u                          ; tip level 40 uA x 5.1 kohm ~ 0.2 V
xcvb vb vss cap_cmim w=36.5u l=36.5u                          ; 2 pF: bias nodes held against the
xcvn ibtia vss cap_cmim w=36.5u l=36.5u                       ; drains' kick
* ---- DC servo: top/ton against the inverter inputs (their trip) ----
xrtp top tl vss rhigh w=0.5u l=130u                           ; 350 kohm: top's DC
xrtn ton tl vss rhigh w=0.5u l=130u
xrxp xip xl vss rhigh w=0.5u l=130u                           ; 350 kohm: the trip
xrxn xin xl vss rhigh w=0.5u l=130u
xcsv tl xl cap_cmim w=16u l=16u                               ; 0.4 pF: ~ 0.6 MHz, servo crossover ~ 5 MHz
xmsa gsp tl ss vss sg13_lv_nmos w=20u l=1u ng=4               ; pair, 20 uA a side: top high -> more source current
xmsb vpi xl ss vss sg13_lv_nmos w=20u l=1u ng=4               ; its other drain at the level of gsp: no offset
xmst ss ibtia vss vss sg13_lv_nmos w=18u l=0.5u ng=1          ; tail, 40 uA
xmsd gsp gsp vdd vdd sg13_lv_pmos w=2.5u l=0.3u ng=1          ; conveyor sources' master, 1/40
xcsp gsp vdd cap_cmim w=26u l=26u                             ; 1 pF
* ---- side p ----
xmskp tip ibtia vss vss sg13_lv_nmos w=360u l=0.5u ng=20      ; conveyor sink, 0.8 mA (20 x)
xmcgp xip vb tip vss sg13_lv_nmos w=80u l=0.13u ng=20         ; common gate, Zin ~ 80 ohm
xmpsp xip gsp vdd vdd sg13_lv_pmos w=100u l=0.3u ng=20        ; conveyor source, 0.8 mA from the servo
xminp top xip vss vss sg13_lv_nmos w=200u l=0.13u ng=40       ; inverter n, low VGS: PMOS keeps its VSD at ss_cold
xmipp top gpp vdd vdd sg13_lv_pmos w=290u l=0.2u ng=58        ; inverter p, 58 x vpi: 2.2 mA
xccp xip gpp cap_cmim w=44u l=44u                             ; 2.9 pF, ~20 x the PMOS gate
xrbp vpi gpp vss rhigh w=0.5u l=130u                          ; 350 kohm: corner 0.15 MHz (DR23)
xmfsp vpi fs gpp vss sg13_lv_nmos w=1u l=0.13u ng=1           ; fs: shorts the bias resistor
xrfp fbp xip vss rppd w=2u l=7.0u                             ; RF ~ 0.94 kohm; CF = the inverters' Cgd ~ 0.15 pF
xcmp xip mp cap_cmim w=57u l=57u                              ; mode 1: 4.9 pF at the input
xrmp mp vss vss rhigh w=0.5u l=75u                            ; 200 kohm: mp's DC in mode 0
xmmp mp mode vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xcop top omp cap_cmim w=85u l=85u                             ; mode 1: 11 pF at the output
xrop omp vss vss rhigh w=0.5u l=75u
xmop omp mode vss vss sg13_lv_nmos w=40u l=0.13u ng=2
* ---- side n ----
xmskn tin ibtia vss vss sg13_lv_nmos w=360u l=0.5u ng=20
xmcgn xin vb tin vss sg13_lv_nmos w=80u l=0.13u ng=20
xmpsn xin gsp vdd vdd sg13_lv_pmos w=100u l=0.3u ng=20
xminn ton xin vss vss sg13_lv_nmos w=200u l=0.13u ng=40
xmipn ton gpn vdd vdd sg13_lv_pmos w=290u l=0.2u ng=58
xccn xin gpn cap_cmim w=44u l=44u
xrbn vpi gpn vss rhigh w=0.5u l=130u
xmfsn vpi fs gpn vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfn fbn xin vss rppd w=2u l=7.0u
xcmn xin mn cap_cmim w=57u l=57u
xrmn mn vss vss rhigh w=0.5u l=75u
xmmn mn mode vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xcon ton omn cap_cmim w=85u l=85u
xron omn vss vss rhigh w=0.5u l=75u
xmon omn mode vss vss sg13_lv_nmos w=40u l=0.13u ng=2
.ends tia
