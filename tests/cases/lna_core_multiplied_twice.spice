* two lines of M1 and of its diode written with m=4, each one instance
.subckt lna_core vdd vss rf_in lg_in g1 s1 d1 out ilna1 ilna2 icas
XM1_0 x1 g1 s1 vss sg13_lv_nmos w=17.5u l=0.35u ng=4 m=4 as=1p ad=1p ps=1u pd=1u
XM1_1 x1 g1 s1 vss sg13_lv_nmos w=17.5u l=0.35u ng=4 m=4 as=1p ad=1p ps=1u pd=1u
XMD_0 xd ilna1 sb vss sg13_lv_nmos w=17.5u l=0.35u ng=4 m=4 as=1p ad=1p ps=1u pd=1u
XMD_1 xd ilna1 sb vss sg13_lv_nmos w=17.5u l=0.35u ng=4 m=4 as=1p ad=1p ps=1u pd=1u
XM2 d1 vcas x1 vss sg13_lv_nmos w=140u l=0.13u ng=32 m=1 as=1p ad=1p ps=1u pd=1u
XMC ilna1 vcas xd vss sg13_lv_nmos w=140u l=0.13u ng=32 m=1 as=1p ad=1p ps=1u pd=1u
XRB sb vss vss rsil w=10u l=3u m=1 b=0
XRG ilna1 g1 vss rppd w=0.5u l=10u m=1 b=0
.ends
