* lna_core as the project's extraction lists it: each drawn transistor one device, fingers summed
.subckt lna_core vdd vss rf_in lg_in g1 s1 d1 out ilna1 ilna2 icas
X0 n1 g1 s1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X1 s1 g1 n1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X2 sb1 ilna1 n1d vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X3 n1d ilna1 sb1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X4 n1 g1 s1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X5 s1 g1 n1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X6 sb1 ilna1 n1d vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X7 n1d ilna1 sb1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X8 n1 g1 s1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X9 s1 g1 n1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X10 sb1 ilna1 n1d vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X11 n1d ilna1 sb1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X12 n1 g1 s1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X13 s1 g1 n1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X14 sb1 ilna1 n1d vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X15 n1d ilna1 sb1 vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X16 vss vss vss vss sg13_lv_nmos w=1.75e-05 l=3.5e-07 ng=7 as=3.7e-12 ad=3.7e-12 ps=2.296e-05 pd=2.296e-05 pre_layout=0
X17 n1 vcas d1 vss sg13_lv_nmos w=0.0001 l=1.3e-07 ng=20 as=1e-11 ad=1e-11 ps=1e-05 pd=1e-05 pre_layout=0
X18 ilna1 vcas n1d vss sg13_lv_nmos w=0.00016 l=1.3e-07 ng=32 as=1e-11 ad=1e-11 ps=1e-05 pd=1e-05 pre_layout=0
X19 sb1 vss vss rsil l=4.85u w=20u
Cw0 g1 s1 1.2e-14
.ends lna_core
