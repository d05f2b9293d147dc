v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain step} 500 -300 0 0 0.3 0.3 {}
T {gate filter} 100 -300 0 0 0.3 0.3 {}
T {2 pF, 33 ohm at 2.44 GHz} 710 -140 0 0 0.2 0.2 {}
T {80/0.13, on resistance well under
33 ohm at ss_hot for 19 dB of range} 600 50 0 0 0.2 0.2 {}
T {50 kohm holds the Mvg
drain at 0 V, no dc flows} 920 50 0 0 0.2 0.2 {}
T {10 kohm} 60 -40 0 0 0.2 0.2 {}
T {0.6 pF holds the gate at rf ground,
so Cgd cannot pump it} 300 100 0 0 0.2 0.2 {}
N 100 -180 580 -180 {}
N 580 -180 580 -150 {}
N 580 -90 580 -60 {}
N 580 -60 580 -30 {}
N 580 -60 900 -60 {}
N 900 -60 900 -30 {}
N 100 -90 200 -90 {}
N 200 -30 200 0 {}
N 200 0 280 0 {}
N 280 0 540 0 {}
N 280 0 280 30 {}
N 580 0 580 30 {}
N 580 30 580 200 {}
N 280 90 280 200 {}
N 900 30 900 200 {}
N 100 200 280 200 {}
N 280 200 580 200 {}
N 580 200 900 200 {}
C {iopin.sym} 100 -180 2 0 {name=p1 lab=d1}
C {ipin.sym} 100 -90 0 0 {name=p2 lab=vctrl}
C {iopin.sym} 100 200 2 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 -120 0 0 {name=C0 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mvg l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rdc w=0.5e-6 l=95.8846e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=50k}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=Rgate w=0.5e-6 l=18.9615e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10k}
C {sg13g2_pr/cap_cmim.sym} 280 60 0 0 {name=Cgate model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 760 -60 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_wire.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=gate}
