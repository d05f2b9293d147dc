v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=en}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=inp}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=inn}
C {opin.sym} -700 -360 0 0 {name=p7 lab=out}
T {strongarm} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=Mtail l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {weak tail keeps the pair near weak inversion, so the latch offset is divided by a larger gain} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -340 0 0 {name=Minp l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} -140 -370 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -180 -340 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -140 -310 0 1 {name=l7 lab=drain_p}
C {lab_pin.sym} -140 -340 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -340 0 0 {name=Minn l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 180 -370 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 140 -340 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 180 -310 0 1 {name=l11 lab=drain_n}
C {lab_pin.sym} 180 -340 0 1 {name=l12 lab=vdd}
T {32 um2 each at L = 1 um, so length mismatch adds little} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -220 0 0 {name=Mlatchp_p l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} -140 -250 0 1 {name=l13 lab=drain_p}
C {lab_pin.sym} -180 -220 0 0 {name=l14 lab=latch_n}
C {lab_pin.sym} -140 -190 0 1 {name=l15 lab=latch_p}
C {lab_pin.sym} -140 -220 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=Mlatchp_n l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 180 -250 0 1 {name=l17 lab=drain_n}
C {lab_pin.sym} 140 -220 0 0 {name=l18 lab=latch_p}
C {lab_pin.sym} 180 -190 0 1 {name=l19 lab=latch_n}
C {lab_pin.sym} 180 -220 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -100 0 0 {name=Mlatchn_p l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -140 -130 0 1 {name=l21 lab=latch_p}
C {lab_pin.sym} -180 -100 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} -140 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -140 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=Mlatchn_n l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 180 -130 0 1 {name=l25 lab=latch_n}
C {lab_pin.sym} 140 -100 0 0 {name=l26 lab=latch_p}
C {lab_pin.sym} 180 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l28 lab=vss}
T {long latch pairs, their offset is divided by the integration gain} -200 20 0 0 0.2 0.2 {}
T {reset switches pull every node low} -520 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -220 0 0 {name=Mreset_dp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -380 -250 0 1 {name=l29 lab=drain_p}
C {lab_pin.sym} -420 -220 0 0 {name=l30 lab=reset}
C {lab_pin.sym} -380 -190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -380 -220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=Mreset_lp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -380 -130 0 1 {name=l33 lab=latch_p}
C {lab_pin.sym} -420 -100 0 0 {name=l34 lab=reset}
C {lab_pin.sym} -380 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=Mreset_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -250 0 1 {name=l37 lab=drain_n}
C {lab_pin.sym} 380 -220 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 420 -190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 -220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mreset_ln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -130 0 1 {name=l41 lab=latch_n}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 420 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l44 lab=vss}
T {clock gate, reset high while clk is high or en is low} 700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=Mclkb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 680 -460 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 720 -430 0 1 {name=l47 lab=clk_b}
C {lab_pin.sym} 720 -460 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=Mclkb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 -370 0 1 {name=l49 lab=clk_b}
C {lab_pin.sym} 680 -340 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 720 -310 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 -340 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=Mgate_pen l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 -460 0 0 {name=l54 lab=en}
C {lab_pin.sym} 920 -430 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 920 -460 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -460 0 0 {name=Mgate_pclk l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1120 -490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1080 -460 0 0 {name=l58 lab=clk_b}
C {lab_pin.sym} 1120 -430 0 1 {name=l59 lab=reset}
C {lab_pin.sym} 1120 -460 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -340 0 0 {name=Mgate_nen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -370 0 1 {name=l61 lab=reset}
C {lab_pin.sym} 880 -340 0 0 {name=l62 lab=en}
C {lab_pin.sym} 920 -310 0 1 {name=l63 lab=gate_stack}
C {lab_pin.sym} 920 -340 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -240 0 0 {name=Mgate_nclk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -270 0 1 {name=l65 lab=gate_stack}
C {lab_pin.sym} 880 -240 0 0 {name=l66 lab=clk_b}
C {lab_pin.sym} 920 -210 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 -240 0 1 {name=l68 lab=vss}
T {nor latch holds through reset, when both latch_p and latch_n are low} 700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mstate_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l70 lab=latch_n}
C {lab_pin.sym} 720 30 0 1 {name=l71 lab=state_stack}
C {lab_pin.sym} 720 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mstate_p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 70 0 1 {name=l73 lab=state_stack}
C {lab_pin.sym} 680 100 0 0 {name=l74 lab=state_b}
C {lab_pin.sym} 720 130 0 1 {name=l75 lab=state}
C {lab_pin.sym} 720 100 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mstate_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 190 0 1 {name=l77 lab=state}
C {lab_pin.sym} 680 220 0 0 {name=l78 lab=latch_n}
C {lab_pin.sym} 720 250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 220 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 220 0 0 {name=Mstate_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 880 190 0 1 {name=l81 lab=state}
C {lab_pin.sym} 840 220 0 0 {name=l82 lab=state_b}
C {lab_pin.sym} 880 250 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 880 220 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mstateb_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l86 lab=latch_p}
C {lab_pin.sym} 1120 30 0 1 {name=l87 lab=stateb_stack}
C {lab_pin.sym} 1120 0 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=Mstateb_p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 70 0 1 {name=l89 lab=stateb_stack}
C {lab_pin.sym} 1080 100 0 0 {name=l90 lab=state}
C {lab_pin.sym} 1120 130 0 1 {name=l91 lab=state_b}
C {lab_pin.sym} 1120 100 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=Mstateb_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1120 190 0 1 {name=l93 lab=state_b}
C {lab_pin.sym} 1080 220 0 0 {name=l94 lab=latch_p}
C {lab_pin.sym} 1120 250 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=Mstateb_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 190 0 1 {name=l97 lab=state_b}
C {lab_pin.sym} 1240 220 0 0 {name=l98 lab=state}
C {lab_pin.sym} 1280 250 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l100 lab=vss}
T {output inverter} 1400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mout_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l102 lab=state_b}
C {lab_pin.sym} 1520 30 0 1 {name=l103 lab=out}
C {lab_pin.sym} 1520 0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mout_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 90 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1480 120 0 0 {name=l106 lab=state_b}
C {lab_pin.sym} 1520 150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l108 lab=vss}
