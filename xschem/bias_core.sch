v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=pcas}
T {beta multiplier} -80 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=5.1u l=8u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X as=1.014p ad=0.969p ps=18.92u pd=18.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {unit fingers, about 5 uA} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 w=5.1u l=8u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X as=1.014p ad=0.969p ps=18.92u pd=18.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion, gm/Id near 28} 900 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 w=320u l=2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X as=62.3p ad=60.8p ps=354.92u pd=344.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 8} 1320 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 w=1u l=53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets the current, n UT ln K / R} 1740 -40 0 0 0.25 0.25 {}
T {pbias driver} -80 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 w=480u l=2u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X as=92.7p ad=91.2p ps=527.08u pd=516.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M6 w=61.2u l=8u ng=408 m=1 model=sg13_lv_pmos spiceprefix=X as=11.673p ad=11.628p ps=217.14u pd=216.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 290 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 260 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {60 uA, so the unit gate load of about 400 pF settles in a few us} 480 220 0 0 0.25 0.25 {}
T {cascode bias} -80 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7 w=40u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 490 0 0 {name=l27 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} -20 520 0 0 {name=l28 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M8 w=10.2u l=0.3u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X as=2.028p ad=1.938p ps=24.32u pd=23.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 550 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 400 520 0 0 {name=l32 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 440 490 0 0 {name=l33 sig_type=std_logic lab=ptop}
C {devices/lab_pin.sym} 440 520 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {cascode fingers} 480 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M9 w=4.5u l=8u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9p ad=0.855p ps=16.8u pd=15.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 550 0 0 {name=l35 sig_type=std_logic lab=ptop}
C {devices/lab_pin.sym} 820 520 0 0 {name=l36 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 860 490 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 520 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {triode drop sets the unit drain margin} 900 480 0 0 0.25 0.25 {}
T {start-up} -80 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M10 w=3.6u l=8u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=0.729p ad=0.684p ps=13.62u pd=12.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 810 0 0 {name=l39 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 780 0 0 {name=l40 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {about 3.5 uA once running} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M11 w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 750 0 0 {name=l43 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 400 780 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 810 0 0 {name=l45 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 440 780 0 0 {name=l46 sig_type=std_logic lab=vss}
T {leaker, under 0.3 uA at every corner} 480 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M17 w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 750 0 0 {name=l47 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 820 780 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 810 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 780 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l51 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l52 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l55 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l56 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l59 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l60 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M15 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l64 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l66 sig_type=std_logic lab=vss}
T {holds pbias and pcas low until the core runs} 60 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l67 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l68 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l70 sig_type=std_logic lab=vss}
T {pbias boost} -80 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M18 w=0.9u l=8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=0.216p ad=0.171p ps=4.08u pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l71 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M19 w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l75 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l76 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l78 sig_type=std_logic lab=vss}
T {one pair finger trips at 67 to 87 % of the copy, so the boost is off in operation} 480 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l79 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l80 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l83 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l84 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l87 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l88 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l90 sig_type=std_logic lab=vss}
T {pulls the unit gates down while the copy is short} 1740 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l91 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l92 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l94 sig_type=std_logic lab=vss}
