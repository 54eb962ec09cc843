* amp_a: input amplifier A of rodeo-null, pseudo-differential resistive-feedback inverters
.subckt amp_a inp inn outp outn rfp rfn iba fs vdd vss
* ---- PMOS current: iba's 20 uA x 190 ----
xmpd iba iba vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1      ; ~ 1/190 of a side's PMOS
xmfi fsb fs vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; fs inverter
xmfp fsb fs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ---- side p ----
xmnp outp inp vss vss sg13_lv_nmos w=300u l=0.13u ng=60    ; gate on inp: RF self-biases it (DR19); gm/ID ~ 12
xmpp outp gpp vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80    ; 3.8 mA at 9.5 uA/um, gm/ID ~ 10
xccp inp gpp cap_cmim w=63.2u l=63.2u                      ; 6 pF, ~ 9 x the PMOS gate
xcbp gpp vss cparasitic c=60f                              ; bottom plate and wire
xrbp iba gpp vss rhigh w=0.5u l=53.4u b=0                  ; 158 kohm: corner ~ 0.15 MHz (DR23)
xsnp iba fs gpp vss sg13_lv_nmos w=16u l=0.13u ng=4        ; fs switch: holds the gate while inp moves
xspp iba fsb gpp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrfp outp rfp vss rppd w=2u l=7.2u b=0                     ; RF ~ 0.97 kohm: Zin ~ 125 ohm
xsfp outp fs rfp vss sg13_lv_nmos w=10u l=0.13u ng=2       ; fs: RF shorted, the input DC settles ~3x faster
xsgp outp fsb rfp vdd sg13_lv_pmos w=40u l=0.13u ng=8      ; ~ 0.3 kohm at ss_cold
xcwp outp vss cparasitic c=60f                             ; vout wire to dcore, fbgm and the pad
* ---- side n ----
xmnn outn inn vss vss sg13_lv_nmos w=300u l=0.13u ng=60
xmpn outn gpn vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xccn inn gpn cap_cmim w=63.2u l=63.2u
xcbn gpn vss cparasitic c=60f
xrbn iba gpn vss rhigh w=0.5u l=53.4u b=0
xsnn iba fs gpn vss sg13_lv_nmos w=16u l=0.13u ng=4
xspn iba fsb gpn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrfn outn rfn vss rppd w=2u l=7.2u b=0
xsfn outn fs rfn vss sg13_lv_nmos w=10u l=0.13u ng=2
xsgn outn fsb rfn vdd sg13_lv_pmos w=40u l=0.13u ng=8
xcwn outn vss cparasitic c=60f
.ends amp_a
