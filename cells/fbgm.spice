* fbgm: feedback transconductor of rodeo-null, top -> current into outp, ton -> outn
.subckt fbgm top ton outp outn ibf fs vdd vss
* ---- bias: replicas at 1/225 of a side, degeneration included ----
xmpd ibf ibf spd vdd sg13_lv_pmos w=2.67u l=0.13u ng=1     ; ibf's 20 uA sets the PMOS gate level
xrpd vdd spd vss rppd w=0.5u l=14.6u b=0                   ; 225 x Rs_p
xmpm nbf ibf spm vdd sg13_lv_pmos w=2.67u l=0.13u ng=1     ; 20 uA into the NMOS replica
xrpm vdd spm vss rppd w=0.5u l=14.6u b=0
xmnd nbf nbf snd vss sg13_lv_nmos w=1.33u l=0.13u ng=1     ; sets the NMOS gate level nbf
xrnd snd vss vss rppd w=0.5u l=18.1u b=0                   ; 225 x Rs_n
* ---- fs: bias resistors shorted while high ----
xmfi fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfp fsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ---- side p: top -> outp ----
xccnp top gnp cap_cmim w=28.3u l=28.3u                     ; 1.2 pF
xcdnp gnp vss cap_cmim w=14u l=14u                         ; 0.29 pF: top -> gate ~ 0.65
xcbnp gnp vss cparasitic c=30f                             ; bottom plate and wire
xrbnp nbf gnp vss rhigh w=0.5u l=221u b=0                  ; 655 kohm: corner ~ 0.15 MHz (DR23)
xsnnp nbf fs gnp vss sg13_lv_nmos w=1u l=0.13u ng=1        ; fs switch
xsnpp nbf fsb gnp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnp outp gnp snp vss sg13_lv_nmos w=300u l=0.13u ng=40    ; 4.5 mA at 15 uA/um, gm/ID ~ 11
xrnp snp vss vss rppd w=20u l=2.96u b=0                    ; Rs_n ~ 42 ohm: room to 8 mA at vout 0.54 V
xccpp top gpp cap_cmim w=28.3u l=28.3u
xcdpp gpp vdd cap_cmim w=14u l=14u
xcbpp gpp vss cparasitic c=30f
xrbpp ibf gpp vss rhigh w=0.5u l=221u b=0
xsnnq ibf fs gpp vss sg13_lv_nmos w=1u l=0.13u ng=1
xsnpq ibf fsb gpp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpp outp gpp spp vdd sg13_lv_pmos w=600u l=0.13u ng=80    ; 4.5 mA at 7.5 uA/um, gm/ID ~ 11
xrpp vdd spp vss rppd w=20u l=2.35u b=0                    ; Rs_p ~ 34 ohm: room to 7 mA at vout 0.63 V, 1.08 V
* ---- side n: ton -> outn ----
xccnn ton gnn cap_cmim w=28.3u l=28.3u
xcdnn gnn vss cap_cmim w=14u l=14u
xcbnn gnn vss cparasitic c=30f
xrbnn nbf gnn vss rhigh w=0.5u l=221u b=0
xsnnn nbf fs gnn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsnpn nbf fsb gnn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnn outn gnn snn vss sg13_lv_nmos w=300u l=0.13u ng=40
xrnn snn vss vss rppd w=20u l=2.96u b=0
xccpn ton gpn cap_cmim w=28.3u l=28.3u
xcdpn gpn vdd cap_cmim w=14u l=14u
xcbpn gpn vss cparasitic c=30f
xrbpn ibf gpn vss rhigh w=0.5u l=221u b=0
xsnnr ibf fs gpn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsnpr ibf fsb gpn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpn outn gpn spn vdd sg13_lv_pmos w=600u l=0.13u ng=80
xrpn vdd spn vss rppd w=20u l=2.35u b=0
* ---- wires: top/ton from the tia, outp/outn to vout ----
xcwt top vss cparasitic c=20f
xcwtn ton vss cparasitic c=20f
xcwo outp vss cparasitic c=30f
xcwon outn vss cparasitic c=30f
.ends fbgm
