* three fingers of one device (one flipped), a second device, a shorted dummy, a MIM, wiring
.subckt t d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X3 d g vdd vdd sg13_lv_pmos ad=0.5p pd=4u as=0.5p ps=4u w=2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X5 g vss cap_cmim l=5u w=5u
Cw0 d vss 1.5e-15
.ends t
