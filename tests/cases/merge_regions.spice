* two drawn transistors of two fingers each between the same nets, a dummy and a capacitor
.subckt cell vdd vss g s d
X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=3p ps=5u w=1u l=0.35u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.35u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=4p pd=6u as=1p ps=3u w=1u l=0.35u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=1u l=0.35u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=3u as=25p ps=90u w=1u l=0.35u pre_layout=0
X5 g vss cap_cmim l=2u w=2u
Cw0 g d 1f
.ends cell
