v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 3.5 uA once running} -530 -630 0 0 0.2 0.2 {}
T {leaker, under 0.3 uA at
every corner} -570 -35 0 0 0.2 0.2 {}
T {second half of the leaker} -570 205 0 0 0.2 0.2 {}
T {minimum inverter, it only
drives the start-up gates} -310 -630 0 0 0.2 0.2 {}
T {pull-down of the inverter} -310 205 0 0 0.2 0.2 {}
T {kicks the core out of zero} -130 -35 0 0 0.2 0.2 {}
T {34 narrow fingers at L = 8
um keep the core current
in strong inversion} 70 -630 0 0 0.2 0.2 {}
T {diode of the mirror, equal
to MPM} 270 -630 0 0 0.2 0.2 {}
T {weak inversion, gm/Id near
28} 70 205 0 0 0.2 0.2 {}
T {K = 8} 270 -35 0 0 0.2 0.2 {}
T {9.3 kohm sets the
current n UT ln(K) / R,
the knob that centres
the trim} 280 210 0 0 0.2 0.2 {}
T {a few core fingers, enough
to hold vc} 470 -630 0 0 0.2 0.2 {}
T {4 x the cascode finger, so
the driver drains sit just
under n1} 470 -35 0 0 0.2 0.2 {}
T {one pair finger} 470 205 0 0 0.2 0.2 {}
T {trim unit fingers at the
driver ratio, so pbias
sets the unit current} 670 -630 0 0 0.2 0.2 {}
T {keeps the driver drain
near n1, otherwise DIBL
makes the copies follow
vdd} 670 -35 0 0 0.2 0.2 {}
T {20 x the core, so about
400 pF of unit gates
settle in a few us} 670 205 0 0 0.2 0.2 {}
T {trim unit fingers, the
triode drop sets the drain
margin of the units} 870 -630 0 0 0.2 0.2 {}
T {cascode fingers, 120 um
like the switches it
biases} 980 -400 0 0 0.2 0.2 {}
T {cascode of MNC, shaped
like the driver} 870 -35 0 0 0.2 0.2 {}
T {12 x the core, because
each steering switch that
turns on dumps its gate
charge into pcas, which
must settle in about 100
ns} 870 205 0 0 0.2 0.2 {}
T {core fingers against one
pair finger below} 1220 -630 0 0 0.2 0.2 {}
T {one cascode finger,
as on the driver} 1220 -35 0 0 0.2 0.2 {}
T {one pair finger} 1220 205 0 0 0.2 0.2 {}
T {minimum inverter} 1420 -630 0 0 0.2 0.2 {}
T {pull-down of the inverter} 1420 205 0 0 0.2 0.2 {}
T {holds pbias and pcas low
until the core runs} 1630 205 0 0 0.2 0.2 {}
T {pulls the unit gates down
while the copy is short} 1870 205 0 0 0.2 0.2 {}
T {pcas follows pbias down} 2110 205 0 0 0.2 0.2 {}
T {pcas follows pbias down} 2350 205 0 0 0.2 0.2 {}
T {start-up} -700 -790 0 0 0.3 0.3 {}
T {beta multiplier} 0 -790 0 0 0.3 0.3 {}
T {driver cascode gate} 400 -790 0 0 0.3 0.3 {}
T {pbias driver} 600 -790 0 0 0.3 0.3 {}
T {cascode bias} 800 -790 0 0 0.3 0.3 {}
T {pbias boost} 1150 -790 0 0 0.3 0.3 {}
T {output pull-downs} 1540 -790 0 0 0.3 0.3 {}
T {vc follows pcore, so it adds no loop
with a second zero-current state} 400 -760 0 0 0.2 0.2 {}
T {MNK has no cascode, because with one
the operating point did not converge} 0 -760 0 0 0.2 0.2 {}
T {one pair finger trips at 67 to 87 %
of the copy, so the boost is off in
operation} 1150 -760 0 0 0.2 0.2 {}
N -580 -480 -580 -510 {}
N -580 -510 -580 -660 {}
N -580 160 -580 190 {}
N -580 190 -580 340 {}
N -540 -480 -520 -480 {}
N -520 -480 -520 -240 {}
N -580 -450 -580 -300 {}
N -580 -300 -580 -110 {}
N -580 -50 -580 130 {}
N -620 -80 -680 -80 {}
N -620 160 -680 160 {}
N -680 160 -680 -80 {}
N -680 -80 -680 -660 {}
N -580 -80 -500 -80 {}
N -320 -480 -320 -510 {}
N -320 -510 -320 -660 {}
N -320 160 -320 190 {}
N -320 190 -320 340 {}
N -580 -300 -380 -300 {}
N -360 -480 -380 -480 {}
N -380 -480 -380 -300 {}
N -380 -300 -380 160 {}
N -380 160 -360 160 {}
N -320 -450 -320 -80 {}
N -320 -80 -320 130 {}
N -320 -80 -180 -80 {}
N -140 -110 -140 -240 {}
N -140 -50 -140 40 {}
N -140 -80 -60 -80 {}
N 60 -480 60 -510 {}
N 60 -510 60 -660 {}
N 260 -480 260 -510 {}
N 260 -510 260 -660 {}
N 60 160 60 190 {}
N 60 190 60 340 {}
N 60 -450 60 40 {}
N 60 40 60 130 {}
N 20 160 0 160 {}
N 0 160 0 40 {}
N 20 -480 0 -480 {}
N 0 -480 0 -240 {}
N 220 -480 200 -480 {}
N 200 -480 200 -240 {}
N 260 -450 260 -240 {}
N 260 -240 260 -110 {}
N 220 -80 200 -80 {}
N 200 -80 200 40 {}
N 260 -50 260 130 {}
N 260 190 260 340 {}
N 260 -80 340 -80 {}
N 460 -480 460 -510 {}
N 460 -510 460 -660 {}
N 460 160 460 190 {}
N 460 190 460 340 {}
N 420 -480 380 -480 {}
N 380 -480 380 -240 {}
N 460 -450 460 -150 {}
N 460 -150 460 -110 {}
N 420 -80 400 -80 {}
N 400 -80 400 -150 {}
N 400 -150 460 -150 {}
N 460 -50 460 100 {}
N 460 100 460 130 {}
N 420 160 400 160 {}
N 400 160 400 100 {}
N 400 100 460 100 {}
N 460 -80 540 -80 {}
N 660 -480 660 -510 {}
N 660 -510 660 -660 {}
N 660 160 660 190 {}
N 660 190 660 340 {}
N 620 -480 600 -480 {}
N 600 -480 600 -400 {}
N 600 -400 660 -400 {}
N 660 -450 660 -400 {}
N 660 -400 660 -220 {}
N 660 -220 660 -110 {}
N 620 -80 600 -80 {}
N 600 -80 600 -150 {}
N 660 -50 660 130 {}
N 620 160 600 160 {}
N 600 160 600 40 {}
N 660 -80 740 -80 {}
N 860 -480 860 -510 {}
N 860 -510 860 -660 {}
N 860 160 860 190 {}
N 860 190 860 340 {}
N 860 -450 860 -370 {}
N 820 -480 800 -480 {}
N 800 -480 800 -340 {}
N 800 -340 800 -270 {}
N 820 -340 800 -340 {}
N 860 -310 860 -270 {}
N 860 -270 860 -110 {}
N 800 -270 860 -270 {}
N 820 -80 780 -80 {}
N 780 -80 780 -150 {}
N 860 -50 860 130 {}
N 820 160 800 160 {}
N 800 160 800 40 {}
N 860 -340 940 -340 {}
N 860 -80 940 -80 {}
N 1210 -480 1210 -510 {}
N 1210 -510 1210 -660 {}
N 1210 160 1210 190 {}
N 1210 190 1210 340 {}
N 1170 -480 1150 -480 {}
N 1150 -480 1150 -220 {}
N 1210 -450 1210 -170 {}
N 1210 -170 1210 -110 {}
N 1170 -80 1130 -80 {}
N 1130 -80 1130 -150 {}
N 1210 -50 1210 130 {}
N 1170 160 1150 160 {}
N 1150 160 1150 40 {}
N 1210 -80 1290 -80 {}
N 1410 -480 1410 -510 {}
N 1410 -510 1410 -660 {}
N 1410 160 1410 190 {}
N 1410 190 1410 340 {}
N 1210 -170 1350 -170 {}
N 1370 -480 1350 -480 {}
N 1350 -480 1350 -170 {}
N 1350 -170 1350 160 {}
N 1350 160 1370 160 {}
N 1410 -450 1410 60 {}
N 1410 60 1410 130 {}
N 1410 60 1800 60 {}
N 1800 60 2280 60 {}
N 1820 160 1800 160 {}
N 1800 160 1800 60 {}
N 2300 160 2280 160 {}
N 2280 160 2280 60 {}
N 1620 160 1620 190 {}
N 1620 190 1620 340 {}
N 1860 160 1860 190 {}
N 1860 190 1860 340 {}
N 2100 160 2100 190 {}
N 2100 190 2100 340 {}
N 2340 160 2340 190 {}
N 2340 190 2340 340 {}
N 1580 160 1540 160 {}
N 2060 160 2020 160 {}
N 1620 130 1620 -220 {}
N 1860 130 1860 -220 {}
N 2100 130 2100 -270 {}
N 2340 130 2340 -270 {}
N -820 -660 -680 -660 {}
N -680 -660 -580 -660 {}
N -580 -660 -320 -660 {}
N -320 -660 60 -660 {}
N 60 -660 260 -660 {}
N 260 -660 460 -660 {}
N 460 -660 660 -660 {}
N 660 -660 860 -660 {}
N 860 -660 1210 -660 {}
N 1210 -660 1410 -660 {}
N -820 340 -580 340 {}
N -580 340 -320 340 {}
N -320 340 60 340 {}
N 60 340 260 340 {}
N 260 340 460 340 {}
N 460 340 660 340 {}
N 660 340 860 340 {}
N 860 340 1210 340 {}
N 1210 340 1410 340 {}
N 1410 340 1620 340 {}
N 1620 340 1860 340 {}
N 1860 340 2100 340 {}
N 2100 340 2340 340 {}
N -520 -240 -140 -240 {}
N -140 -240 0 -240 {}
N 0 -240 200 -240 {}
N 200 -240 260 -240 {}
N 260 -240 380 -240 {}
N 660 -220 1150 -220 {}
N 1150 -220 1620 -220 {}
N 1620 -220 1860 -220 {}
N 1860 -220 2520 -220 {}
N 860 -270 2100 -270 {}
N 2100 -270 2340 -270 {}
N 2340 -270 2520 -270 {}
N 460 -150 600 -150 {}
N 600 -150 780 -150 {}
N 780 -150 1130 -150 {}
N -140 40 0 40 {}
N 0 40 60 40 {}
N 60 40 200 40 {}
N 200 40 600 40 {}
N 600 40 800 40 {}
N 800 40 1150 40 {}
C {iopin.sym} -820 -660 2 0 {name=p1 lab=vdd}
C {iopin.sym} -820 340 2 0 {name=p2 lab=vss}
C {opin.sym} 2520 -220 0 0 {name=p3 lab=pbias}
C {opin.sym} 2520 -270 0 0 {name=p4 lab=pcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -480 0 0 {name=MPM l=8u w=5.1u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.014p ad=0.969p ps=18.92u pd=18.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -480 0 0 {name=MPD l=8u w=5.1u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.014p ad=0.969p ps=18.92u pd=18.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=MND l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -80 0 0 {name=MNK l=2u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
as=62.3p ad=60.8p ps=354.92u pd=344.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=Rcore w=1e-6 l=35.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=9.3k}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=MNP l=2u w=800u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X
as=153.5p ad=152p ps=871.4u pd=860.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=MCP l=0.5u w=800u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X
as=153.5p ad=152p ps=871.4u pd=860.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=MPP l=8u w=101.25u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X
as=19.8p ad=19.8p ps=115.56u pd=115.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -480 0 0 {name=MPV l=8u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.159p ad=0.114p ps=3.02u pd=2.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -80 0 0 {name=MNV2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 160 0 0 {name=MNV1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=MNC l=2u w=480u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X
as=92.7p ad=91.2p ps=527.08u pd=516.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -80 0 0 {name=MCC l=0.5u w=480u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X
as=92.7p ad=91.2p ps=527.08u pd=516.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -340 0 0 {name=MPC l=0.3u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=25.05p ad=22.8p ps=141.68u pd=126.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -480 0 0 {name=MPT l=8u w=105u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X
as=21.075p ad=19.95p ps=123.74u pd=115.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -480 0 1 {name=MPS l=8u w=3.6u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.729p ad=0.684p ps=13.62u pd=12.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -80 0 0 {name=MNL1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=MNL2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -480 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 160 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -80 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNSP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=MNSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 -480 0 0 {name=MPBS l=8u w=0.9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.216p ad=0.171p ps=4.08u pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 160 0 0 {name=MNBS l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 -80 0 0 {name=MCB l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -480 0 0 {name=MPBI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 160 0 0 {name=MNBI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 160 0 0 {name=MNBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 160 0 0 {name=MNBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -500 -80 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} -460 -300 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} -580 60 2 0 {name=l7 sig_type=std_logic lab=leak}
C {lab_pin.sym} -320 0 2 0 {name=l8 sig_type=std_logic lab=start}
C {lab_pin.sym} -60 -80 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -80 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 120 -240 0 0 {name=l11 sig_type=std_logic lab=pcore}
C {lab_wire.sym} -40 40 0 0 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 100 2 0 {name=l13 sig_type=std_logic lab=ns}
C {lab_pin.sym} 540 -80 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 -150 0 0 {name=l15 sig_type=std_logic lab=vc}
C {lab_pin.sym} 460 70 2 0 {name=l16 sig_type=std_logic lab=nv}
C {lab_pin.sym} 740 -80 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 100 2 0 {name=l18 sig_type=std_logic lab=np}
C {lab_pin.sym} 940 -340 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -80 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -410 2 0 {name=l21 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 860 100 2 0 {name=l22 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1290 -80 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1340 -170 0 0 {name=l24 sig_type=std_logic lab=boost_sense}
C {lab_pin.sym} 1210 100 2 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1490 60 0 0 {name=l26 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1540 160 0 0 {name=l27 sig_type=std_logic lab=start}
C {lab_pin.sym} 2020 160 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_wire.sym} 760 -220 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 970 -270 0 0 {name=l30 sig_type=std_logic lab=pcas}
