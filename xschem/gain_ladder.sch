v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -300 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -300 -360 0 0 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=gsel7}
C {lab_pin.sym} -300 -320 0 0 {name=l3 sig_type=std_logic lab=gsel7}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=gsel6}
C {lab_pin.sym} -300 -280 0 0 {name=l4 sig_type=std_logic lab=gsel6}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=gsel5}
C {lab_pin.sym} -300 -240 0 0 {name=l5 sig_type=std_logic lab=gsel5}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=gsel4}
C {lab_pin.sym} -300 -200 0 0 {name=l6 sig_type=std_logic lab=gsel4}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=gsel3}
C {lab_pin.sym} -300 -160 0 0 {name=l7 sig_type=std_logic lab=gsel3}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=gsel2}
C {lab_pin.sym} -300 -120 0 0 {name=l8 sig_type=std_logic lab=gsel2}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=gsel1}
C {lab_pin.sym} -300 -80 0 0 {name=l9 sig_type=std_logic lab=gsel1}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=gsel0}
C {lab_pin.sym} -300 -40 0 0 {name=l10 sig_type=std_logic lab=gsel0}
C {opin.sym} -300 0 0 0 {name=p11 lab=vctrl}
C {lab_pin.sym} -300 0 0 0 {name=l11 sig_type=std_logic lab=vctrl}
T {tap ladder} 0 -500 0 0 0.2 0.2 {}
T {taps ride on a diode so the steps follow the threshold of M_vg} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -400 0 0 {name=MREF l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 -430 0 0 {name=l12 sig_type=std_logic lab=tap1}
C {lab_pin.sym} -170 -400 0 0 {name=l13 sig_type=std_logic lab=tap1}
C {lab_pin.sym} -130 -370 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
T {sets tap 1 just under the M_vg threshold} -110 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=Rt1 w=0.5e-6 l=25.3718e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -430 0 0 {name=l16 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 160 -370 0 0 {name=l17 sig_type=std_logic lab=tap1}
T {13.3 kohm} 180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -400 0 0 {name=Rt2 w=0.5e-6 l=24.0897e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -430 0 0 {name=l18 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 320 -370 0 0 {name=l19 sig_type=std_logic lab=tap2}
T {12.7 kohm} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=Rt3 w=0.5e-6 l=26.6538e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -430 0 0 {name=l20 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 480 -370 0 0 {name=l21 sig_type=std_logic lab=tap3}
T {14 kohm} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=Rt4 w=0.5e-6 l=33.0641e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 0 {name=l22 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 640 -370 0 0 {name=l23 sig_type=std_logic lab=tap4}
T {17.3 kohm} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=Rt5 w=0.5e-6 l=56.141e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l24 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 800 -370 0 0 {name=l25 sig_type=std_logic lab=tap5}
T {29.3 kohm} 820 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -400 0 0 {name=Rtop w=0.5e-6 l=357.423e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -430 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -370 0 0 {name=l27 sig_type=std_logic lab=tap6}
T {186 kohm, about 3 uA at 1.2 V} 980 -360 0 0 0.2 0.2 {}
T {tap switches} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -80 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l29 sig_type=std_logic lab=gsel0}
C {lab_pin.sym} 20 -20 0 0 {name=l30 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -50 0 0 {name=l31 sig_type=std_logic lab=vss}
T {minimum switches, they only charge the gate filter} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l33 sig_type=std_logic lab=gselb0}
C {lab_pin.sym} 20 70 0 0 {name=l34 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 100 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {equal to the nmos, for taps near vdd} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=gselb0}
C {lab_pin.sym} -20 250 0 0 {name=l37 sig_type=std_logic lab=gsel0}
C {lab_pin.sym} 20 220 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {local inverter for the pmos gate} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l40 sig_type=std_logic lab=gselb0}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=gsel0}
C {lab_pin.sym} 20 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -80 0 0 {name=l44 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 180 -50 0 0 {name=l45 sig_type=std_logic lab=gsel1}
C {lab_pin.sym} 220 -20 0 0 {name=l46 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 -50 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 130 0 0 {name=l48 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 180 100 0 0 {name=l49 sig_type=std_logic lab=gselb1}
C {lab_pin.sym} 220 70 0 0 {name=l50 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 100 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 280 0 0 {name=l52 sig_type=std_logic lab=gselb1}
C {lab_pin.sym} 180 250 0 0 {name=l53 sig_type=std_logic lab=gsel1}
C {lab_pin.sym} 220 220 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 250 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 0 {name=l56 sig_type=std_logic lab=gselb1}
C {lab_pin.sym} 180 400 0 0 {name=l57 sig_type=std_logic lab=gsel1}
C {lab_pin.sym} 220 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -80 0 0 {name=l60 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 380 -50 0 0 {name=l61 sig_type=std_logic lab=gsel2}
C {lab_pin.sym} 420 -20 0 0 {name=l62 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 -50 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 130 0 0 {name=l64 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 380 100 0 0 {name=l65 sig_type=std_logic lab=gselb2}
C {lab_pin.sym} 420 70 0 0 {name=l66 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 100 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 280 0 0 {name=l68 sig_type=std_logic lab=gselb2}
C {lab_pin.sym} 380 250 0 0 {name=l69 sig_type=std_logic lab=gsel2}
C {lab_pin.sym} 420 220 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 370 0 0 {name=l72 sig_type=std_logic lab=gselb2}
C {lab_pin.sym} 380 400 0 0 {name=l73 sig_type=std_logic lab=gsel2}
C {lab_pin.sym} 420 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -80 0 0 {name=l76 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 580 -50 0 0 {name=l77 sig_type=std_logic lab=gsel3}
C {lab_pin.sym} 620 -20 0 0 {name=l78 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 -50 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 0 {name=l80 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 580 100 0 0 {name=l81 sig_type=std_logic lab=gselb3}
C {lab_pin.sym} 620 70 0 0 {name=l82 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 100 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 280 0 0 {name=l84 sig_type=std_logic lab=gselb3}
C {lab_pin.sym} 580 250 0 0 {name=l85 sig_type=std_logic lab=gsel3}
C {lab_pin.sym} 620 220 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 0 {name=l88 sig_type=std_logic lab=gselb3}
C {lab_pin.sym} 580 400 0 0 {name=l89 sig_type=std_logic lab=gsel3}
C {lab_pin.sym} 620 430 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -80 0 0 {name=l92 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 780 -50 0 0 {name=l93 sig_type=std_logic lab=gsel4}
C {lab_pin.sym} 820 -20 0 0 {name=l94 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 -50 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 130 0 0 {name=l96 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 780 100 0 0 {name=l97 sig_type=std_logic lab=gselb4}
C {lab_pin.sym} 820 70 0 0 {name=l98 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 100 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 280 0 0 {name=l100 sig_type=std_logic lab=gselb4}
C {lab_pin.sym} 780 250 0 0 {name=l101 sig_type=std_logic lab=gsel4}
C {lab_pin.sym} 820 220 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 0 {name=l104 sig_type=std_logic lab=gselb4}
C {lab_pin.sym} 780 400 0 0 {name=l105 sig_type=std_logic lab=gsel4}
C {lab_pin.sym} 820 430 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -80 0 0 {name=l108 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 980 -50 0 0 {name=l109 sig_type=std_logic lab=gsel5}
C {lab_pin.sym} 1020 -20 0 0 {name=l110 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 -50 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 130 0 0 {name=l112 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 980 100 0 0 {name=l113 sig_type=std_logic lab=gselb5}
C {lab_pin.sym} 1020 70 0 0 {name=l114 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 100 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 280 0 0 {name=l116 sig_type=std_logic lab=gselb5}
C {lab_pin.sym} 980 250 0 0 {name=l117 sig_type=std_logic lab=gsel5}
C {lab_pin.sym} 1020 220 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l120 sig_type=std_logic lab=gselb5}
C {lab_pin.sym} 980 400 0 0 {name=l121 sig_type=std_logic lab=gsel5}
C {lab_pin.sym} 1020 430 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -80 0 0 {name=l124 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1180 -50 0 0 {name=l125 sig_type=std_logic lab=gsel6}
C {lab_pin.sym} 1220 -20 0 0 {name=l126 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 -50 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 130 0 0 {name=l128 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1180 100 0 0 {name=l129 sig_type=std_logic lab=gselb6}
C {lab_pin.sym} 1220 70 0 0 {name=l130 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 100 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 280 0 0 {name=l132 sig_type=std_logic lab=gselb6}
C {lab_pin.sym} 1180 250 0 0 {name=l133 sig_type=std_logic lab=gsel6}
C {lab_pin.sym} 1220 220 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 370 0 0 {name=l136 sig_type=std_logic lab=gselb6}
C {lab_pin.sym} 1180 400 0 0 {name=l137 sig_type=std_logic lab=gsel6}
C {lab_pin.sym} 1220 430 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -80 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -50 0 0 {name=l141 sig_type=std_logic lab=gsel7}
C {lab_pin.sym} 1420 -20 0 0 {name=l142 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1420 -50 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 130 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l145 sig_type=std_logic lab=gselb7}
C {lab_pin.sym} 1420 70 0 0 {name=l146 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1420 100 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 280 0 0 {name=l148 sig_type=std_logic lab=gselb7}
C {lab_pin.sym} 1380 250 0 0 {name=l149 sig_type=std_logic lab=gsel7}
C {lab_pin.sym} 1420 220 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 250 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MIN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l152 sig_type=std_logic lab=gselb7}
C {lab_pin.sym} 1380 400 0 0 {name=l153 sig_type=std_logic lab=gsel7}
C {lab_pin.sym} 1420 430 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l155 sig_type=std_logic lab=vss}
T {generated by xschem/lna_cells.py: edit the device lists there, not this file} -400 -1000 0 0 0.2 0.2 {}
