* lna_core cut down to one device of each kind, with the extracted netlist's naming
.subckt lna_core vdd vss rf_in lg_in g1 s1 d1 out ilna1 ilna2 icas
X0 n1 g1 s1 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.35u
X1 s1 g1 n1 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.35u
X2 n1 vcas d1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X3 n3 g3 vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X4 out vcas n3 vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X5 vdd d1 vss rppd l=3.15u w=2u
X6 ilna1 g1 vss rppd l=38.2u w=0.5u
X7 n1d ilna1 sb1 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.35u
C0 d1 vss 39f
.ends
