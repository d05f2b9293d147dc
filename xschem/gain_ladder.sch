v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -860 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1900 860 0 1 {name=p2 lab=vss}
C {ipin.sym} -1900 -300 0 0 {name=p3 lab=gsel7}
C {ipin.sym} -1900 -250 0 0 {name=p4 lab=gsel6}
C {ipin.sym} -1900 -200 0 0 {name=p5 lab=gsel5}
C {ipin.sym} -1900 -150 0 0 {name=p6 lab=gsel4}
C {ipin.sym} -1900 -100 0 0 {name=p7 lab=gsel3}
C {ipin.sym} -1900 -50 0 0 {name=p8 lab=gsel2}
C {ipin.sym} -1900 0 0 0 {name=p9 lab=gsel1}
C {ipin.sym} -1900 50 0 0 {name=p10 lab=gsel0}
C {opin.sym} 6000 600 0 0 {name=p11 lab=vctrl}
N -1900 -860 6000 -860 {lab=vdd}
N -1900 860 6000 860 {lab=vss}
N -1900 -300 -1840 -300 {lab=gsel7}
C {lab_pin.sym} -1840 -300 0 1 {name=l1 sig_type=std_logic lab=gsel7}
N -1900 -250 -1840 -250 {lab=gsel6}
C {lab_pin.sym} -1840 -250 0 1 {name=l2 sig_type=std_logic lab=gsel6}
N -1900 -200 -1840 -200 {lab=gsel5}
C {lab_pin.sym} -1840 -200 0 1 {name=l3 sig_type=std_logic lab=gsel5}
N -1900 -150 -1840 -150 {lab=gsel4}
C {lab_pin.sym} -1840 -150 0 1 {name=l4 sig_type=std_logic lab=gsel4}
N -1900 -100 -1840 -100 {lab=gsel3}
C {lab_pin.sym} -1840 -100 0 1 {name=l5 sig_type=std_logic lab=gsel3}
N -1900 -50 -1840 -50 {lab=gsel2}
C {lab_pin.sym} -1840 -50 0 1 {name=l6 sig_type=std_logic lab=gsel2}
N -1900 0 -1840 0 {lab=gsel1}
C {lab_pin.sym} -1840 0 0 1 {name=l7 sig_type=std_logic lab=gsel1}
N -1900 50 -1840 50 {lab=gsel0}
C {lab_pin.sym} -1840 50 0 1 {name=l8 sig_type=std_logic lab=gsel0}
T {one-hot step select} -1920 -380 0 0 0.25 0.25 {}
T {peaking current source, its output does not follow vdd} -1500 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -740 0 0 {name=MPEAK l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {80/1, near weak inversion at 8 uA} -1390 -760 0 1 0.25 0.25 {}
N -1300 -770 -1300 -860 {lab=vdd}
C {lab_pin.sym} -1300 -740 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -1300 -710 -1300 -680 {lab=peak}
N -1300 -680 -1300 -650 {lab=peak}
C {sg13g2_pr/rppd.sym} -1300 -620 0 0 {name=RDROP1 w=0.5e-6 l=2.808e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -1300 -590 -1300 -530 {lab=drop}
C {sg13g2_pr/rsil.sym} -1300 -500 0 0 {name=RDROP2 w=0.5e-6 l=341.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.6 kohm rppd and 4.8 kohm rsil drop about 50 mV,} -1390 -600 0 1 0.25 0.25 {}
T {near the peak of the MFEED current.} -1390 -575 0 1 0.25 0.25 {}
T {The rsil tempco brings the output from} -1390 -535 0 1 0.25 0.25 {}
T {PTAT down to about T^0.5, which the steps need} -1390 -510 0 1 0.25 0.25 {}
N -1300 -470 -1300 -420 {lab=sense}
N -1300 -420 -1300 -370 {lab=sense}
C {sg13g2_pr/rppd.sym} -1300 -340 0 0 {name=RSET w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kohm, about 8 uA} -1390 -350 0 1 0.25 0.25 {}
N -1300 -310 -1300 860 {lab=vss}
N -1340 -740 -1370 -740 {lab=sense}
N -1370 -740 -1370 -420 {lab=sense}
N -1370 -420 -1300 -420 {lab=sense}
C {lab_wire.sym} -1300 -680 0 0 {name=l10 sig_type=std_logic lab=peak}
C {lab_wire.sym} -1300 -530 0 0 {name=l11 sig_type=std_logic lab=drop}
C {lab_wire.sym} -1300 -420 0 0 {name=l12 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 -740 0 0 {name=MFEED l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal to MPEAK, 2.1 uA into the string} -440 -790 0 1 0.25 0.25 {}
N -350 -770 -350 -860 {lab=vdd}
C {lab_pin.sym} -350 -740 0 1 {name=l13 sig_type=std_logic lab=vdd}
N -1300 -680 -420 -680 {lab=peak}
N -420 -680 -420 -740 {lab=peak}
N -420 -740 -390 -740 {lab=peak}
N -350 -710 -350 -700 {lab=tap7}
N -350 -700 -350 -680 {lab=tap7}
C {lab_wire.sym} -350 -700 0 0 {name=l14 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rppd.sym} -350 -650 0 0 {name=Rt6 w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {12.6 kohm, step 7 stops here so the range stays near 18 dB} -440 -645 0 1 0.25 0.25 {}
N -350 -620 -350 -600 {lab=tap6}
N -350 -600 -350 -570 {lab=tap6}
C {lab_wire.sym} -350 -600 0 0 {name=l94 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rppd.sym} -350 -540 0 0 {name=Rt5 w=0.5e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10.7 kohm} -440 -535 0 1 0.25 0.25 {}
N -350 -510 -350 -460 {lab=tap5}
N -350 -460 -350 -410 {lab=tap5}
C {lab_wire.sym} -350 -460 0 0 {name=l15 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rppd.sym} -350 -380 0 0 {name=Rt4 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10.2 kohm} -440 -375 0 1 0.25 0.25 {}
N -350 -350 -350 -300 {lab=tap4}
N -350 -300 -350 -250 {lab=tap4}
C {lab_wire.sym} -350 -300 0 0 {name=l16 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} -350 -220 0 0 {name=Rt3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10.5 kohm} -440 -215 0 1 0.25 0.25 {}
N -350 -190 -350 -140 {lab=tap3}
N -350 -140 -350 -90 {lab=tap3}
C {lab_wire.sym} -350 -140 0 0 {name=l17 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rppd.sym} -350 -60 0 0 {name=Rt2 w=0.5e-6 l=21.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {11.3 kohm} -440 -55 0 1 0.25 0.25 {}
N -350 -30 -350 20 {lab=tap2}
N -350 20 -350 70 {lab=tap2}
C {lab_wire.sym} -350 20 0 0 {name=l18 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} -350 100 0 0 {name=Rt1 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {15.2 kohm, taps spaced for steps of 2 to 3.6 dB on the undamped tank 1} -440 105 0 1 0.25 0.25 {}
N -350 130 -350 180 {lab=tap1}
N -350 180 -350 230 {lab=tap1}
C {lab_wire.sym} -350 180 0 0 {name=l19 sig_type=std_logic lab=tap1}
C {sg13g2_pr/sg13_lv_nmos.sym} -370 260 0 0 {name=MREF l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.385p ad=1.71p ps=15.62u pd=10.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {9/0.13 diode, its threshold follows M_vg, wide so that tap1 sits 50 mV under it} -440 265 0 1 0.25 0.25 {}
C {lab_pin.sym} -350 260 0 1 {name=l20 sig_type=std_logic lab=vss}
N -350 290 -350 860 {lab=vss}
N -390 260 -420 260 {lab=tap1}
N -420 260 -420 180 {lab=tap1}
N -420 180 -350 180 {lab=tap1}
T {tap switches, 1/0.13 transmission gates with local inverters, minimum size} 460 -820 0 0 0.25 0.25 {}
T {because they only charge the 10 kohm, 0.6 pF gate filter of M_vg} 460 -795 0 0 0.25 0.25 {}
N 630 340 630 260 {lab=vss}
C {lab_pin.sym} 630 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 1 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 400 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 520 370 520 340 {lab=vss}
N 520 340 630 340 {lab=vss}
N 630 340 740 340 {lab=vss}
N 740 340 740 370 {lab=vss}
N 520 430 520 460 {lab=vctrl}
N 520 460 630 460 {lab=vctrl}
N 630 460 740 460 {lab=vctrl}
N 740 460 740 430 {lab=vctrl}
N 630 460 630 600 {lab=vctrl}
N 480 400 440 400 {lab=gsel0}
C {lab_pin.sym} 440 400 0 0 {name=l24 sig_type=std_logic lab=gsel0}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 340 0 1 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 1 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 940 310 940 280 {lab=vdd}
C {lab_pin.sym} 940 280 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 340 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 460 0 0 {name=l27 sig_type=std_logic lab=vss}
N 940 490 940 520 {lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l28 sig_type=std_logic lab=vss}
N 940 370 940 400 {lab=gselb0}
N 940 400 940 430 {lab=gselb0}
N 940 400 780 400 {lab=gselb0}
C {lab_wire.sym} 940 400 0 0 {name=l29 sig_type=std_logic lab=gselb0}
N 980 340 1000 340 {lab=gsel0}
N 1000 340 1000 400 {lab=gsel0}
N 1000 400 1000 460 {lab=gsel0}
N 1000 460 980 460 {lab=gsel0}
N 1000 400 1040 400 {lab=gsel0}
C {lab_pin.sym} 1040 400 0 1 {name=l30 sig_type=std_logic lab=gsel0}
T {step 0, vss} 560 620 0 0 0.25 0.25 {}
N 630 600 1350 600 {lab=vctrl}
N -350 180 1350 180 {lab=tap1}
N 1350 180 1350 340 {lab=tap1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 400 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 400 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 1 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 1240 370 1240 340 {lab=tap1}
N 1240 340 1350 340 {lab=tap1}
N 1350 340 1460 340 {lab=tap1}
N 1460 340 1460 370 {lab=tap1}
N 1240 430 1240 460 {lab=vctrl}
N 1240 460 1350 460 {lab=vctrl}
N 1350 460 1460 460 {lab=vctrl}
N 1460 460 1460 430 {lab=vctrl}
N 1350 460 1350 600 {lab=vctrl}
N 1200 400 1160 400 {lab=gsel1}
C {lab_pin.sym} 1160 400 0 0 {name=l33 sig_type=std_logic lab=gsel1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 1 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 460 0 1 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1660 310 1660 280 {lab=vdd}
C {lab_pin.sym} 1660 280 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 340 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 460 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1660 490 1660 520 {lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l37 sig_type=std_logic lab=vss}
N 1660 370 1660 400 {lab=gselb1}
N 1660 400 1660 430 {lab=gselb1}
N 1660 400 1500 400 {lab=gselb1}
C {lab_wire.sym} 1660 400 0 0 {name=l38 sig_type=std_logic lab=gselb1}
N 1700 340 1720 340 {lab=gsel1}
N 1720 340 1720 400 {lab=gsel1}
N 1720 400 1720 460 {lab=gsel1}
N 1720 460 1700 460 {lab=gsel1}
N 1720 400 1760 400 {lab=gsel1}
C {lab_pin.sym} 1760 400 0 1 {name=l39 sig_type=std_logic lab=gsel1}
T {step 1, tap1} 1280 620 0 0 0.25 0.25 {}
N 1350 600 2070 600 {lab=vctrl}
N -350 20 2070 20 {lab=tap2}
N 2070 20 2070 340 {lab=tap2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 400 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1960 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 1 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 400 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1960 370 1960 340 {lab=tap2}
N 1960 340 2070 340 {lab=tap2}
N 2070 340 2180 340 {lab=tap2}
N 2180 340 2180 370 {lab=tap2}
N 1960 430 1960 460 {lab=vctrl}
N 1960 460 2070 460 {lab=vctrl}
N 2070 460 2180 460 {lab=vctrl}
N 2180 460 2180 430 {lab=vctrl}
N 2070 460 2070 600 {lab=vctrl}
N 1920 400 1880 400 {lab=gsel2}
C {lab_pin.sym} 1880 400 0 0 {name=l42 sig_type=std_logic lab=gsel2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 340 0 1 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 1 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2380 310 2380 280 {lab=vdd}
C {lab_pin.sym} 2380 280 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 340 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 460 0 0 {name=l45 sig_type=std_logic lab=vss}
N 2380 490 2380 520 {lab=vss}
C {lab_pin.sym} 2380 520 0 0 {name=l46 sig_type=std_logic lab=vss}
N 2380 370 2380 400 {lab=gselb2}
N 2380 400 2380 430 {lab=gselb2}
N 2380 400 2220 400 {lab=gselb2}
C {lab_wire.sym} 2380 400 0 0 {name=l47 sig_type=std_logic lab=gselb2}
N 2420 340 2440 340 {lab=gsel2}
N 2440 340 2440 400 {lab=gsel2}
N 2440 400 2440 460 {lab=gsel2}
N 2440 460 2420 460 {lab=gsel2}
N 2440 400 2480 400 {lab=gsel2}
C {lab_pin.sym} 2480 400 0 1 {name=l48 sig_type=std_logic lab=gsel2}
T {step 2, tap2} 2000 620 0 0 0.25 0.25 {}
N 2070 600 2790 600 {lab=vctrl}
N -350 -140 2790 -140 {lab=tap3}
N 2790 -140 2790 340 {lab=tap3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2680 400 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 400 0 1 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2900 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 2680 370 2680 340 {lab=tap3}
N 2680 340 2790 340 {lab=tap3}
N 2790 340 2900 340 {lab=tap3}
N 2900 340 2900 370 {lab=tap3}
N 2680 430 2680 460 {lab=vctrl}
N 2680 460 2790 460 {lab=vctrl}
N 2790 460 2900 460 {lab=vctrl}
N 2900 460 2900 430 {lab=vctrl}
N 2790 460 2790 600 {lab=vctrl}
N 2640 400 2600 400 {lab=gsel3}
C {lab_pin.sym} 2600 400 0 0 {name=l51 sig_type=std_logic lab=gsel3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 340 0 1 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 460 0 1 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3100 310 3100 280 {lab=vdd}
C {lab_pin.sym} 3100 280 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 340 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 460 0 0 {name=l54 sig_type=std_logic lab=vss}
N 3100 490 3100 520 {lab=vss}
C {lab_pin.sym} 3100 520 0 0 {name=l55 sig_type=std_logic lab=vss}
N 3100 370 3100 400 {lab=gselb3}
N 3100 400 3100 430 {lab=gselb3}
N 3100 400 2940 400 {lab=gselb3}
C {lab_wire.sym} 3100 400 0 0 {name=l56 sig_type=std_logic lab=gselb3}
N 3140 340 3160 340 {lab=gsel3}
N 3160 340 3160 400 {lab=gsel3}
N 3160 400 3160 460 {lab=gsel3}
N 3160 460 3140 460 {lab=gsel3}
N 3160 400 3200 400 {lab=gsel3}
C {lab_pin.sym} 3200 400 0 1 {name=l57 sig_type=std_logic lab=gsel3}
T {step 3, tap3} 2720 620 0 0 0.25 0.25 {}
N 2790 600 3510 600 {lab=vctrl}
N -350 -300 3510 -300 {lab=tap4}
N 3510 -300 3510 340 {lab=tap4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 400 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3400 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 400 0 1 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 400 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 3400 370 3400 340 {lab=tap4}
N 3400 340 3510 340 {lab=tap4}
N 3510 340 3620 340 {lab=tap4}
N 3620 340 3620 370 {lab=tap4}
N 3400 430 3400 460 {lab=vctrl}
N 3400 460 3510 460 {lab=vctrl}
N 3510 460 3620 460 {lab=vctrl}
N 3620 460 3620 430 {lab=vctrl}
N 3510 460 3510 600 {lab=vctrl}
N 3360 400 3320 400 {lab=gsel4}
C {lab_pin.sym} 3320 400 0 0 {name=l60 sig_type=std_logic lab=gsel4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 340 0 1 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 460 0 1 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3820 310 3820 280 {lab=vdd}
C {lab_pin.sym} 3820 280 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 340 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 460 0 0 {name=l63 sig_type=std_logic lab=vss}
N 3820 490 3820 520 {lab=vss}
C {lab_pin.sym} 3820 520 0 0 {name=l64 sig_type=std_logic lab=vss}
N 3820 370 3820 400 {lab=gselb4}
N 3820 400 3820 430 {lab=gselb4}
N 3820 400 3660 400 {lab=gselb4}
C {lab_wire.sym} 3820 400 0 0 {name=l65 sig_type=std_logic lab=gselb4}
N 3860 340 3880 340 {lab=gsel4}
N 3880 340 3880 400 {lab=gsel4}
N 3880 400 3880 460 {lab=gsel4}
N 3880 460 3860 460 {lab=gsel4}
N 3880 400 3920 400 {lab=gsel4}
C {lab_pin.sym} 3920 400 0 1 {name=l66 sig_type=std_logic lab=gsel4}
T {step 4, tap4} 3440 620 0 0 0.25 0.25 {}
N 3510 600 4230 600 {lab=vctrl}
N -350 -460 4230 -460 {lab=tap5}
N 4230 -460 4230 340 {lab=tap5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 400 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 400 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 400 0 1 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4340 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
N 4120 370 4120 340 {lab=tap5}
N 4120 340 4230 340 {lab=tap5}
N 4230 340 4340 340 {lab=tap5}
N 4340 340 4340 370 {lab=tap5}
N 4120 430 4120 460 {lab=vctrl}
N 4120 460 4230 460 {lab=vctrl}
N 4230 460 4340 460 {lab=vctrl}
N 4340 460 4340 430 {lab=vctrl}
N 4230 460 4230 600 {lab=vctrl}
N 4080 400 4040 400 {lab=gsel5}
C {lab_pin.sym} 4040 400 0 0 {name=l69 sig_type=std_logic lab=gsel5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 340 0 1 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 460 0 1 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 4540 310 4540 280 {lab=vdd}
C {lab_pin.sym} 4540 280 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4540 340 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4540 460 0 0 {name=l72 sig_type=std_logic lab=vss}
N 4540 490 4540 520 {lab=vss}
C {lab_pin.sym} 4540 520 0 0 {name=l73 sig_type=std_logic lab=vss}
N 4540 370 4540 400 {lab=gselb5}
N 4540 400 4540 430 {lab=gselb5}
N 4540 400 4380 400 {lab=gselb5}
C {lab_wire.sym} 4540 400 0 0 {name=l74 sig_type=std_logic lab=gselb5}
N 4580 340 4600 340 {lab=gsel5}
N 4600 340 4600 400 {lab=gsel5}
N 4600 400 4600 460 {lab=gsel5}
N 4600 460 4580 460 {lab=gsel5}
N 4600 400 4640 400 {lab=gsel5}
C {lab_pin.sym} 4640 400 0 1 {name=l75 sig_type=std_logic lab=gsel5}
T {step 5, tap5} 4160 620 0 0 0.25 0.25 {}
N 4230 600 4950 600 {lab=vctrl}
N -350 -600 4950 -600 {lab=tap6}
N 4950 -600 4950 340 {lab=tap6}
N -350 -700 5670 -700 {lab=tap7}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 400 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4840 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 400 0 1 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5060 400 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 4840 370 4840 340 {lab=tap6}
N 4840 340 4950 340 {lab=tap6}
N 4950 340 5060 340 {lab=tap6}
N 5060 340 5060 370 {lab=tap6}
N 4840 430 4840 460 {lab=vctrl}
N 4840 460 4950 460 {lab=vctrl}
N 4950 460 5060 460 {lab=vctrl}
N 5060 460 5060 430 {lab=vctrl}
N 4950 460 4950 600 {lab=vctrl}
N 4800 400 4760 400 {lab=gsel6}
C {lab_pin.sym} 4760 400 0 0 {name=l78 sig_type=std_logic lab=gsel6}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 340 0 1 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 460 0 1 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5260 310 5260 280 {lab=vdd}
C {lab_pin.sym} 5260 280 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 340 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 460 0 0 {name=l81 sig_type=std_logic lab=vss}
N 5260 490 5260 520 {lab=vss}
C {lab_pin.sym} 5260 520 0 0 {name=l82 sig_type=std_logic lab=vss}
N 5260 370 5260 400 {lab=gselb6}
N 5260 400 5260 430 {lab=gselb6}
N 5260 400 5100 400 {lab=gselb6}
C {lab_wire.sym} 5260 400 0 0 {name=l83 sig_type=std_logic lab=gselb6}
N 5300 340 5320 340 {lab=gsel6}
N 5320 340 5320 400 {lab=gsel6}
N 5320 400 5320 460 {lab=gsel6}
N 5320 460 5300 460 {lab=gsel6}
N 5320 400 5360 400 {lab=gsel6}
C {lab_pin.sym} 5360 400 0 1 {name=l84 sig_type=std_logic lab=gsel6}
T {step 6, tap6} 4880 620 0 0 0.25 0.25 {}
N 4950 600 5670 600 {lab=vctrl}
N 5670 340 5670 -700 {lab=tap7}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 400 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5560 400 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 400 0 1 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5780 400 0 0 {name=l86 sig_type=std_logic lab=vdd}
N 5560 370 5560 340 {lab=tap7}
N 5560 340 5670 340 {lab=tap7}
N 5670 340 5780 340 {lab=tap7}
N 5780 340 5780 370 {lab=tap7}
N 5560 430 5560 460 {lab=vctrl}
N 5560 460 5670 460 {lab=vctrl}
N 5670 460 5780 460 {lab=vctrl}
N 5780 460 5780 430 {lab=vctrl}
N 5670 460 5670 600 {lab=vctrl}
N 5520 400 5480 400 {lab=gsel7}
C {lab_pin.sym} 5480 400 0 0 {name=l87 sig_type=std_logic lab=gsel7}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 340 0 1 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 460 0 1 {name=MIN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 5980 310 5980 280 {lab=vdd}
C {lab_pin.sym} 5980 280 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 340 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 460 0 0 {name=l90 sig_type=std_logic lab=vss}
N 5980 490 5980 520 {lab=vss}
C {lab_pin.sym} 5980 520 0 0 {name=l91 sig_type=std_logic lab=vss}
N 5980 370 5980 400 {lab=gselb7}
N 5980 400 5980 430 {lab=gselb7}
N 5980 400 5820 400 {lab=gselb7}
C {lab_wire.sym} 5980 400 0 0 {name=l92 sig_type=std_logic lab=gselb7}
N 6020 340 6040 340 {lab=gsel7}
N 6040 340 6040 400 {lab=gsel7}
N 6040 400 6040 460 {lab=gsel7}
N 6040 460 6020 460 {lab=gsel7}
N 6040 400 6080 400 {lab=gsel7}
C {lab_pin.sym} 6080 400 0 1 {name=l93 sig_type=std_logic lab=gsel7}
T {step 7, tap7} 5600 620 0 0 0.25 0.25 {}
N 5670 600 6000 600 {lab=vctrl}
