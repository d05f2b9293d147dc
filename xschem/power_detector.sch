v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -760 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1800 560 2 0 {name=p2 lab=vss}
C {ipin.sym} -1800 -460 0 0 {name=p3 lab=en}
C {ipin.sym} -1800 420 0 0 {name=p4 lab=az}
C {ipin.sym} -1800 -220 0 0 {name=p5 lab=rf_out}
C {opin.sym} 2200 -220 0 0 {name=p6 lab=outp}
C {opin.sym} 2200 160 0 0 {name=p7 lab=outn}
N -1800 -760 2100 -760 {}
N -1800 560 2100 560 {}
T {enable} -1700 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1580 -560 0 0 {name=Men_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1560 -560 -1530 -560 {}
C {lab_pin.sym} -1530 -560 2 0 {name=l1 sig_type=std_logic lab=vdd}
T {minimum inverter} -1500 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1580 -400 0 0 {name=Men_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1560 -400 -1530 -400 {}
C {lab_pin.sym} -1530 -400 2 0 {name=l2 sig_type=std_logic lab=vss}
N -1560 -590 -1560 -760 {}
N -1560 -530 -1560 -430 {}
N -1560 -370 -1560 -350 {}
C {lab_pin.sym} -1560 -350 3 0 {name=l3 sig_type=std_logic lab=vss}
N -1600 -560 -1620 -560 {}
N -1620 -560 -1620 -400 {}
N -1620 -400 -1600 -400 {}
N -1800 -460 -1620 -460 {}
N -1560 -460 -1500 -460 {}
C {lab_pin.sym} -1500 -460 2 0 {name=l4 sig_type=std_logic lab=en_b}
T {bias references, off while en is low} -1420 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 -660 0 0 {name=Mbias_en l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1360 -660 -1330 -660 {}
C {lab_pin.sym} -1330 -660 2 0 {name=l5 sig_type=std_logic lab=vdd}
T {switch, drops about 10 mV} -1300 -705 0 0 0.2 0.2 {}
N -1360 -690 -1360 -760 {}
N -1400 -660 -1440 -660 {}
C {lab_pin.sym} -1440 -660 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {sg13g2_pr/rhigh.sym} -1360 -520 0 0 {name=Rref w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {109 kohm, 7 uA at tt} -1335 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -960 -520 0 0 {name=Rref2 w=0.5e-6 l=160e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {435 kohm, 1.7 uA at tt} -935 -530 0 0 0.2 0.2 {}
N -1360 -630 -1360 -550 {}
N -1360 -600 -960 -600 {}
N -960 -600 -960 -550 {}
C {lab_wire.sym} -1160 -600 0 0 {name=l7 sig_type=std_logic lab=bias_top}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 -300 0 0 {name=Mref l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1360 -300 -1330 -300 {}
C {lab_pin.sym} -1330 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {the rf stage runs at 8x} -1460 -345 0 1 0.2 0.2 {}
N -1360 -490 -1360 -330 {}
N -1400 -300 -1420 -300 {}
N -1420 -300 -1420 -360 {}
N -1420 -360 -1360 -360 {}
C {lab_wire.sym} -1360 -420 0 0 {name=l9 sig_type=std_logic lab=vb}
N -1360 -270 -1360 -250 {}
C {lab_pin.sym} -1360 -250 3 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -300 0 0 {name=Mbias_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1140 -300 -1110 -300 {}
C {lab_pin.sym} -1110 -300 2 0 {name=l11 sig_type=std_logic lab=vss}
T {minimum pull-downs} -1080 -345 0 0 0.2 0.2 {}
N -1140 -330 -1140 -360 {}
N -1140 -360 -1360 -360 {}
N -1180 -300 -1210 -300 {}
C {lab_pin.sym} -1210 -300 0 0 {name=l12 sig_type=std_logic lab=en_b}
N -1140 -270 -1140 -250 {}
C {lab_pin.sym} -1140 -250 3 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 -300 0 0 {name=Mref2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -960 -300 -930 -300 {}
C {lab_pin.sym} -930 -300 2 0 {name=l14 sig_type=std_logic lab=vss}
T {the detector runs at 4x} -1060 -345 0 1 0.2 0.2 {}
N -960 -490 -960 -330 {}
N -1000 -300 -1020 -300 {}
N -1020 -300 -1020 -360 {}
N -1020 -360 -960 -360 {}
C {lab_wire.sym} -960 -420 0 0 {name=l15 sig_type=std_logic lab=vb2}
N -960 -270 -960 -250 {}
C {lab_pin.sym} -960 -250 3 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -300 0 0 {name=Mbias2_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -740 -300 -710 -300 {}
C {lab_pin.sym} -710 -300 2 0 {name=l17 sig_type=std_logic lab=vss}
N -740 -330 -740 -360 {}
N -740 -360 -960 -360 {}
N -780 -300 -810 -300 {}
C {lab_pin.sym} -810 -300 0 0 {name=l18 sig_type=std_logic lab=en_b}
N -740 -270 -740 -250 {}
C {lab_pin.sym} -740 -250 3 0 {name=l19 sig_type=std_logic lab=vss}
T {pmos bias for the stage loads} -1420 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 140 0 0 {name=Mpdiode l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1360 140 -1330 140 {}
C {lab_pin.sym} -1330 140 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {2/1, every load is 1/1} -1300 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 300 0 0 {name=Mmir l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1360 300 -1330 300 {}
C {lab_pin.sym} -1330 300 2 0 {name=l21 sig_type=std_logic lab=vss}
T {copies Mref, 7 uA} -1300 255 0 0 0.2 0.2 {}
N -1360 110 -1360 90 {}
C {lab_pin.sym} -1360 90 1 0 {name=l22 sig_type=std_logic lab=vdd}
N -1360 170 -1360 270 {}
N -1400 140 -1420 140 {}
N -1420 140 -1420 200 {}
N -1420 200 -1360 200 {}
C {lab_wire.sym} -1360 230 0 0 {name=l23 sig_type=std_logic lab=vp}
N -1400 300 -1440 300 {}
C {lab_pin.sym} -1440 300 0 0 {name=l24 sig_type=std_logic lab=vb}
N -1360 330 -1360 350 {}
C {lab_pin.sym} -1360 350 3 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 140 0 0 {name=Mp_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1140 140 -1110 140 {}
C {lab_pin.sym} -1110 140 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {minimum pull-up} -1080 95 0 0 0.2 0.2 {}
N -1140 110 -1140 90 {}
C {lab_pin.sym} -1140 90 1 0 {name=l27 sig_type=std_logic lab=vdd}
N -1140 170 -1140 200 {}
N -1140 200 -1360 200 {}
N -1180 140 -1210 140 {}
C {lab_pin.sym} -1210 140 0 0 {name=l28 sig_type=std_logic lab=en}
T {falling edge of az delayed 110 to 300 ns for stage 2 and the outputs} -1000 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -860 80 0 0 {name=Rd w=0.5e-6 l=184e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {500 kohm} -835 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 200 0 0 {name=Mdly_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -860 200 -830 200 {}
C {lab_pin.sym} -830 200 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 330 0 0 {name=Mdly_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -860 330 -830 330 {}
C {lab_pin.sym} -830 330 2 0 {name=l30 sig_type=std_logic lab=vss}
N -860 50 -860 30 {}
C {lab_pin.sym} -860 30 1 0 {name=l31 sig_type=std_logic lab=vdd}
N -860 110 -860 170 {}
C {lab_wire.sym} -860 140 0 0 {name=l32 sig_type=std_logic lab=dly_p}
N -860 230 -860 300 {}
N -900 200 -920 200 {}
N -920 200 -920 330 {}
N -920 330 -900 330 {}
N -1800 420 -920 420 {}
N -920 420 -920 330 {}
N -860 360 -860 380 {}
C {lab_pin.sym} -860 380 3 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -740 300 0 0 {name=Cd model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {0.26 pF with Rd} -715 290 0 0 0.2 0.2 {}
N -860 265 -740 265 {}
N -740 265 -740 270 {}
C {lab_wire.sym} -800 265 0 0 {name=l34 sig_type=std_logic lab=slow}
N -740 330 -740 350 {}
C {lab_pin.sym} -740 350 3 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 160 0 1 {name=Mdly_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -720 160 -750 160 {}
C {lab_pin.sym} -750 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {holds az_d low while en is low} -620 115 0 0 0.2 0.2 {}
N -720 190 -720 265 {}
N -720 265 -740 265 {}
N -720 130 -720 110 {}
C {lab_pin.sym} -720 110 1 0 {name=l37 sig_type=std_logic lab=vdd}
N -680 160 -650 160 {}
C {lab_pin.sym} -650 160 2 0 {name=l38 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 200 0 0 {name=Mdly1_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -540 200 -510 200 {}
C {lab_pin.sym} -510 200 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 330 0 0 {name=Mdly1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -540 330 -510 330 {}
C {lab_pin.sym} -510 330 2 0 {name=l40 sig_type=std_logic lab=vss}
N -540 170 -540 150 {}
C {lab_pin.sym} -540 150 1 0 {name=l41 sig_type=std_logic lab=vdd}
N -540 360 -540 380 {}
C {lab_pin.sym} -540 380 3 0 {name=l42 sig_type=std_logic lab=vss}
N -540 230 -540 300 {}
N -580 200 -600 200 {}
N -600 200 -600 330 {}
N -600 330 -580 330 {}
N -740 265 -600 265 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 200 0 0 {name=Mdly2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 200 -370 200 {}
C {lab_pin.sym} -370 200 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 330 0 0 {name=Mdly2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 330 -370 330 {}
C {lab_pin.sym} -370 330 2 0 {name=l44 sig_type=std_logic lab=vss}
N -400 170 -400 150 {}
C {lab_pin.sym} -400 150 1 0 {name=l45 sig_type=std_logic lab=vdd}
N -400 360 -400 380 {}
C {lab_pin.sym} -400 380 3 0 {name=l46 sig_type=std_logic lab=vss}
N -400 230 -400 300 {}
N -440 200 -460 200 {}
N -460 200 -460 330 {}
N -460 330 -440 330 {}
N -540 265 -460 265 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 200 0 0 {name=Mdly3_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -260 200 -230 200 {}
C {lab_pin.sym} -230 200 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 330 0 0 {name=Mdly3_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -260 330 -230 330 {}
C {lab_pin.sym} -230 330 2 0 {name=l48 sig_type=std_logic lab=vss}
N -260 170 -260 150 {}
C {lab_pin.sym} -260 150 1 0 {name=l49 sig_type=std_logic lab=vdd}
N -260 360 -260 380 {}
C {lab_pin.sym} -260 380 3 0 {name=l50 sig_type=std_logic lab=vss}
N -260 230 -260 300 {}
N -300 200 -320 200 {}
N -320 200 -320 330 {}
N -320 330 -300 330 {}
N -400 265 -320 265 {}
N -260 265 -180 265 {}
C {lab_pin.sym} -180 265 2 0 {name=l51 sig_type=std_logic lab=az_d}
C {lab_wire.sym} -500 265 0 0 {name=l52 sig_type=std_logic lab=delay1}
C {lab_wire.sym} -360 265 0 0 {name=l53 sig_type=std_logic lab=delay2}
T {minimum inverters} -580 370 0 0 0.2 0.2 {}
T {rf stage} -560 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -520 -220 1 0 {name=Ctap model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {20 fF, the most tank 2 allows} -600 -270 0 0 0.2 0.2 {}
N -1800 -220 -550 -220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -220 0 0 {name=Mrf l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -360 -220 -330 -220 {}
C {lab_pin.sym} -330 -220 2 0 {name=l54 sig_type=std_logic lab=vss}
T {60 uA at tt, gain 2.5 at 2.44 GHz} -300 -265 0 0 0.2 0.2 {}
N -490 -220 -400 -220 {}
C {lab_wire.sym} -450 -220 0 0 {name=l55 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} -440 -100 0 0 {name=Rb1 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {100 kohm, far above Ctap at 2.44 GHz} -415 -80 0 0 0.2 0.2 {}
N -440 -130 -440 -220 {}
N -440 -70 -440 -50 {}
C {lab_pin.sym} -440 -50 3 0 {name=l56 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} -360 -400 0 0 {name=Rrf w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.8 kohm, output pole near 4 GHz} -335 -440 0 0 0.2 0.2 {}
N -360 -430 -360 -760 {}
N -360 -370 -360 -250 {}
C {lab_wire.sym} -360 -330 0 0 {name=l57 sig_type=std_logic lab=drf}
N -360 -190 -360 -170 {}
C {lab_pin.sym} -360 -170 3 0 {name=l58 sig_type=std_logic lab=vss}
T {detector} -260 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -240 -300 1 0 {name=Cc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {0.15 pF, 430 ohm at 2.44 GHz} -300 -350 0 0 0.2 0.2 {}
N -360 -300 -270 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -220 0 0 {name=Mdet l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -80 -220 -50 -220 {}
C {lab_pin.sym} -50 -220 2 0 {name=l59 sig_type=std_logic lab=vss}
T {10 uA at tt, near weak inversion} -20 -265 0 0 0.2 0.2 {}
N -210 -300 -160 -300 {}
N -160 -300 -160 -220 {}
N -160 -220 -120 -220 {}
C {lab_wire.sym} -160 -260 0 0 {name=l60 sig_type=std_logic lab=gate2}
C {sg13g2_pr/rhigh.sym} -160 -100 0 0 {name=Rb2 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {15 kohm, twice Rrf, least bias noise per signal} -135 -80 0 0 0.2 0.2 {}
N -160 -130 -160 -220 {}
N -160 -70 -160 -50 {}
C {lab_pin.sym} -160 -50 3 0 {name=l61 sig_type=std_logic lab=vb2}
C {sg13g2_pr/rhigh.sym} -80 -400 0 0 {name=Rl w=0.5e-6 l=24.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {67 kohm, 0.35 to 0.7 V drop} -55 -440 0 0 0.2 0.2 {}
N -80 -430 -80 -760 {}
N -80 -370 -80 -250 {}
N -80 -190 -80 -170 {}
C {lab_pin.sym} -80 -170 3 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 -200 0 0 {name=Cl model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
T {0.54 pF, 36 ns with Rl} 65 -210 0 0 0.2 0.2 {}
N -80 -320 40 -320 {}
N 40 -320 40 -230 {}
C {lab_wire.sym} -20 -320 0 0 {name=l63 sig_type=std_logic lab=vdet}
N 40 -170 40 -150 {}
C {lab_pin.sym} 40 -150 3 0 {name=l64 sig_type=std_logic lab=vss}
T {stage 1, zeroed while az is high} 100 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 120 -320 1 0 {name=Caz model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {0.25 pF, ten times the input} 60 -370 0 0 0.2 0.2 {}
N 40 -320 90 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -220 0 0 {name=Ms1p_n l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -220 350 -220 {}
C {lab_pin.sym} 350 -220 2 0 {name=l65 sig_type=std_logic lab=vss}
T {gain near 15} 380 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Ms1p_p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 -400 350 -400 {}
C {lab_pin.sym} 350 -400 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {3.5 uA} 380 -445 0 0 0.2 0.2 {}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 1 0 {name=l67 sig_type=std_logic lab=vdd}
N 280 -400 250 -400 {}
C {lab_pin.sym} 250 -400 0 0 {name=l68 sig_type=std_logic lab=vp}
N 320 -370 320 -250 {}
N 320 -190 320 -170 {}
C {lab_pin.sym} 320 -170 3 0 {name=l69 sig_type=std_logic lab=vss}
N 150 -320 200 -320 {}
N 200 -320 200 -220 {}
N 200 -220 280 -220 {}
C {lab_wire.sym} 240 -220 0 0 {name=l70 sig_type=std_logic lab=in1p}
C {lab_wire.sym} 320 -310 0 0 {name=l71 sig_type=std_logic lab=out1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -130 0 1 {name=Ms1p_sw l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 400 -130 370 -130 {}
C {lab_pin.sym} 370 -130 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum, least charge} 500 -175 0 0 0.2 0.2 {}
N 400 -160 400 -290 {}
N 400 -290 320 -290 {}
N 400 -100 400 -100 {}
N 400 -100 200 -100 {}
N 200 -100 200 -220 {}
N 440 -130 470 -130 {}
C {lab_pin.sym} 470 -130 2 0 {name=l73 sig_type=std_logic lab=az}
C {sg13g2_pr/cap_cmim.sym} 120 60 1 0 {name=Cazn model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {the n side copies the p side, so the injection cancels} 60 0 0 0 0.2 0.2 {}
N 90 60 60 60 {}
C {lab_pin.sym} 60 60 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=Ms1n_n l=0.18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 220 350 220 {}
C {lab_pin.sym} 350 220 2 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=Ms1n_p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 40 350 40 {}
C {lab_pin.sym} 350 40 2 0 {name=l76 sig_type=std_logic lab=vdd}
N 320 10 320 -10 {}
C {lab_pin.sym} 320 -10 1 0 {name=l77 sig_type=std_logic lab=vdd}
N 280 40 250 40 {}
C {lab_pin.sym} 250 40 0 0 {name=l78 sig_type=std_logic lab=vp}
N 320 70 320 190 {}
N 320 250 320 270 {}
C {lab_pin.sym} 320 270 3 0 {name=l79 sig_type=std_logic lab=vss}
N 150 60 200 60 {}
N 200 60 200 220 {}
N 200 220 280 220 {}
C {lab_wire.sym} 240 220 0 0 {name=l80 sig_type=std_logic lab=in1n}
C {lab_wire.sym} 320 130 0 0 {name=l81 sig_type=std_logic lab=out1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 310 0 1 {name=Ms1n_sw l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 400 310 370 310 {}
C {lab_pin.sym} 370 310 0 0 {name=l82 sig_type=std_logic lab=vss}
T {minimum, least charge} 500 265 0 0 0.2 0.2 {}
N 400 280 400 150 {}
N 400 150 320 150 {}
N 400 340 400 340 {}
N 400 340 200 340 {}
N 200 340 200 220 {}
N 440 310 470 310 {}
C {lab_pin.sym} 470 310 2 0 {name=l83 sig_type=std_logic lab=az}
T {stage 2, zeroed until az_d falls} 560 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 -340 1 0 {name=C2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {0.1 pF keeps stage 1 fast} 440 -390 0 0 0.2 0.2 {}
N 320 -340 470 -340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -220 0 0 {name=Ms2p_n l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 700 -220 730 -220 {}
C {lab_pin.sym} 730 -220 2 0 {name=l84 sig_type=std_logic lab=vss}
T {gain near 15} 760 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -400 0 0 {name=Ms2p_p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 700 -400 730 -400 {}
C {lab_pin.sym} 730 -400 2 0 {name=l85 sig_type=std_logic lab=vdd}
T {3.5 uA} 760 -445 0 0 0.2 0.2 {}
N 700 -430 700 -450 {}
C {lab_pin.sym} 700 -450 1 0 {name=l86 sig_type=std_logic lab=vdd}
N 660 -400 630 -400 {}
C {lab_pin.sym} 630 -400 0 0 {name=l87 sig_type=std_logic lab=vp}
N 700 -370 700 -250 {}
N 700 -190 700 -170 {}
C {lab_pin.sym} 700 -170 3 0 {name=l88 sig_type=std_logic lab=vss}
N 530 -340 580 -340 {}
N 580 -340 580 -220 {}
N 580 -220 660 -220 {}
C {lab_wire.sym} 620 -220 0 0 {name=l89 sig_type=std_logic lab=in2p}
C {lab_wire.sym} 700 -310 0 0 {name=l90 sig_type=std_logic lab=out2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -130 0 1 {name=Ms2p_sw l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 -130 750 -130 {}
C {lab_pin.sym} 750 -130 0 0 {name=l91 sig_type=std_logic lab=vss}
T {minimum, least charge} 880 -175 0 0 0.2 0.2 {}
N 780 -160 780 -290 {}
N 780 -290 700 -290 {}
N 780 -100 780 -100 {}
N 780 -100 580 -100 {}
N 580 -100 580 -220 {}
N 820 -130 850 -130 {}
C {lab_pin.sym} 850 -130 2 0 {name=l92 sig_type=std_logic lab=az_d}
C {sg13g2_pr/cap_cmim.sym} 500 100 1 0 {name=C2n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 320 100 470 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=Ms2n_n l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 700 220 730 220 {}
C {lab_pin.sym} 730 220 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 40 0 0 {name=Ms2n_p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 700 40 730 40 {}
C {lab_pin.sym} 730 40 2 0 {name=l94 sig_type=std_logic lab=vdd}
N 700 10 700 -10 {}
C {lab_pin.sym} 700 -10 1 0 {name=l95 sig_type=std_logic lab=vdd}
N 660 40 630 40 {}
C {lab_pin.sym} 630 40 0 0 {name=l96 sig_type=std_logic lab=vp}
N 700 70 700 190 {}
N 700 250 700 270 {}
C {lab_pin.sym} 700 270 3 0 {name=l97 sig_type=std_logic lab=vss}
N 530 100 580 100 {}
N 580 100 580 220 {}
N 580 220 660 220 {}
C {lab_wire.sym} 620 220 0 0 {name=l98 sig_type=std_logic lab=in2n}
C {lab_wire.sym} 700 130 0 0 {name=l99 sig_type=std_logic lab=out2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 310 0 1 {name=Ms2n_sw l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 310 750 310 {}
C {lab_pin.sym} 750 310 0 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum, least charge} 880 265 0 0 0.2 0.2 {}
N 780 280 780 150 {}
N 780 150 700 150 {}
N 780 340 780 340 {}
N 780 340 580 340 {}
N 580 340 580 220 {}
N 820 310 850 310 {}
C {lab_pin.sym} 850 310 2 0 {name=l101 sig_type=std_logic lab=az_d}
T {outputs held at vref until az_d falls} 900 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 920 -320 1 0 {name=Cop model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
T {1 pF, five times the comparator input} 860 -380 0 0 0.2 0.2 {}
N 700 -320 890 -320 {}
N 950 -320 1100 -320 {}
N 1100 -320 1100 -220 {}
N 1100 -220 2200 -220 {}
C {sg13g2_pr/cap_cmim.sym} 920 100 1 0 {name=Con model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
N 700 100 890 100 {}
N 950 100 1100 100 {}
N 1100 100 1100 160 {}
N 1100 160 2200 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=Mrst_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -100 1350 -100 {}
C {lab_pin.sym} 1350 -100 2 0 {name=l102 sig_type=std_logic lab=vss}
T {minimum, matched pair} 1380 -145 0 0 0.2 0.2 {}
N 1320 -130 1320 -220 {}
N 1280 -100 1250 -100 {}
C {lab_pin.sym} 1250 -100 0 0 {name=l103 sig_type=std_logic lab=az_d}
N 1320 -70 1320 -50 {}
C {lab_pin.sym} 1320 -50 3 0 {name=l104 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=Mrst_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 280 1350 280 {}
C {lab_pin.sym} 1350 280 2 0 {name=l105 sig_type=std_logic lab=vss}
N 1320 250 1320 160 {}
N 1280 280 1250 280 {}
C {lab_pin.sym} 1250 280 0 0 {name=l106 sig_type=std_logic lab=az_d}
N 1320 310 1320 330 {}
C {lab_pin.sym} 1320 330 3 0 {name=l107 sig_type=std_logic lab=vref}
T {vref, vdd / 4, inside the range of the comparator pair} 1520 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -640 0 0 {name=Mvref_en l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1600 -640 1630 -640 {}
C {lab_pin.sym} 1630 -640 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {switch} 1500 -685 0 1 0.2 0.2 {}
N 1600 -670 1600 -760 {}
N 1560 -640 1530 -640 {}
C {lab_pin.sym} 1530 -640 0 0 {name=l109 sig_type=std_logic lab=en_b}
C {sg13g2_pr/rhigh.sym} 1600 -530 0 0 {name=Rvt w=0.5e-6 l=132e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {360 kohm} 1625 -550 0 0 0.2 0.2 {}
N 1600 -610 1600 -560 {}
C {lab_wire.sym} 1600 -585 0 0 {name=l110 sig_type=std_logic lab=vref_top}
C {sg13g2_pr/rhigh.sym} 1600 -440 0 0 {name=Rvb w=0.5e-6 l=44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {120 kohm} 1625 -420 0 0 0.2 0.2 {}
N 1600 -500 1600 -470 {}
N 1600 -410 1600 -390 {}
C {lab_pin.sym} 1600 -390 3 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -440 0 0 {name=Cvref model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF holds vref through the reset} 1785 -450 0 0 0.2 0.2 {}
N 1600 -485 1760 -485 {}
N 1760 -485 1760 -470 {}
C {lab_wire.sym} 1680 -485 0 0 {name=l112 sig_type=std_logic lab=vref}
N 1760 -410 1760 -390 {}
C {lab_pin.sym} 1760 -390 3 0 {name=l113 sig_type=std_logic lab=vss}
T {keepers, every floating node to vss while en is low, so the cell has an operating point when off} 1500 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=Mkeep_in1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 500 1580 530 {}
N 1580 530 1580 560 {}
C {lab_pin.sym} 1580 470 3 0 {name=lk0d sig_type=std_logic lab=in1p}
C {lab_pin.sym} 1540 500 0 0 {name=lk0g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 500 0 0 {name=Mkeep_in1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 500 1700 530 {}
N 1700 530 1700 560 {}
C {lab_pin.sym} 1700 470 3 0 {name=lk1d sig_type=std_logic lab=in1n}
C {lab_pin.sym} 1660 500 0 0 {name=lk1g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mkeep_out1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 500 1820 530 {}
N 1820 530 1820 560 {}
C {lab_pin.sym} 1820 470 3 0 {name=lk2d sig_type=std_logic lab=out1p}
C {lab_pin.sym} 1780 500 0 0 {name=lk2g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 500 0 0 {name=Mkeep_out1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 500 1940 530 {}
N 1940 530 1940 560 {}
C {lab_pin.sym} 1940 470 3 0 {name=lk3d sig_type=std_logic lab=out1n}
C {lab_pin.sym} 1900 500 0 0 {name=lk3g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 500 0 0 {name=Mkeep_in2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2060 500 2060 530 {}
N 2060 530 2060 560 {}
C {lab_pin.sym} 2060 470 3 0 {name=lk4d sig_type=std_logic lab=in2p}
C {lab_pin.sym} 2020 500 0 0 {name=lk4g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 500 0 0 {name=Mkeep_in2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2180 500 2180 530 {}
N 2180 530 2180 560 {}
C {lab_pin.sym} 2180 470 3 0 {name=lk5d sig_type=std_logic lab=in2n}
C {lab_pin.sym} 2140 500 0 0 {name=lk5g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 500 0 0 {name=Mkeep_out2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2300 500 2300 530 {}
N 2300 530 2300 560 {}
C {lab_pin.sym} 2300 470 3 0 {name=lk6d sig_type=std_logic lab=out2p}
C {lab_pin.sym} 2260 500 0 0 {name=lk6g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=Mkeep_out2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2420 500 2420 530 {}
N 2420 530 2420 560 {}
C {lab_pin.sym} 2420 470 3 0 {name=lk7d sig_type=std_logic lab=out2n}
C {lab_pin.sym} 2380 500 0 0 {name=lk7g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 500 0 0 {name=Mkeep_outp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2540 500 2540 530 {}
N 2540 530 2540 560 {}
C {lab_pin.sym} 2540 470 3 0 {name=lk8d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2500 500 0 0 {name=lk8g sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 500 0 0 {name=Mkeep_outn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 500 2660 530 {}
N 2660 530 2660 560 {}
C {lab_pin.sym} 2660 470 3 0 {name=lk9d sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 500 0 0 {name=lk9g sig_type=std_logic lab=en_b}
N 1580 560 2780 560 {}
