v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock gate} -1160 -730 0 0 0.3 0.3 {}
T {reset is high while clk is high or en is low} -1160 -695 0 0 0.2 0.2 {}
T {strongarm latch} -440 -730 0 0 0.3 0.3 {}
T {weak tail keeps the pair near weak
inversion, so the latch offset is
divided by a larger gain} 100 -575 0 0 0.2 0.2 {}
T {32 um2 each at L = 1 um, so length
mismatch adds little} 320 -415 0 0 0.2 0.2 {}
T {reset switches} -140 90 0 0 0.3 0.3 {}
T {pull every node low} -140 125 0 0 0.2 0.2 {}
T {long latch pairs, their offset is
divided by the integration gain} -140 190 0 0 0.2 0.2 {}
T {nor latch} 940 -730 0 0 0.3 0.3 {}
T {holds through reset, when both latch_p and latch_n are low} 940 -695 0 0 0.2 0.2 {}
T {output inverter} 1700 -730 0 0 0.3 0.3 {}
N -1080 -480 -1080 -510 {}
N -1080 -510 -1080 -640 {}
N -1080 160 -1080 190 {}
N -1080 190 -1080 320 {}
N -1120 -480 -1140 -480 {}
N -1140 -480 -1140 -200 {}
N -1140 -200 -1140 160 {}
N -1140 160 -1120 160 {}
N -1300 -200 -1140 -200 {}
N -1080 -450 -1080 -400 {}
N -1080 -400 -1080 60 {}
N -1080 60 -1080 130 {}
N -880 -480 -880 -510 {}
N -880 -510 -880 -640 {}
N -720 -480 -720 -510 {}
N -720 -510 -720 -640 {}
N -880 160 -880 190 {}
N -880 190 -880 320 {}
N -1080 -400 -940 -400 {}
N -940 -400 -940 -480 {}
N -940 -480 -920 -480 {}
N -1080 60 -940 60 {}
N -940 60 -940 160 {}
N -940 160 -920 160 {}
N -880 -450 -880 -340 {}
N -880 -340 -880 -110 {}
N -720 -450 -720 -340 {}
N -880 -340 -720 -340 {}
N -720 -340 -620 -340 {}
N -880 -50 -880 130 {}
N -880 -80 -800 -80 {}
N -1300 -80 -960 -80 {}
N -960 -80 -920 -80 {}
N -960 -80 -960 -560 {}
N -960 -560 -800 -560 {}
N -800 -560 -800 -480 {}
N -800 -480 -760 -480 {}
N -620 -520 -620 -340 {}
N -620 -340 -620 0 {}
N -620 0 -620 60 {}
N -620 -520 -40 -520 {}
N 0 -520 0 -550 {}
N 0 -550 0 -640 {}
N 0 -490 0 -460 {}
N -160 -460 0 -460 {}
N 0 -460 160 -460 {}
N -160 -460 -160 -430 {}
N 160 -460 160 -430 {}
N -160 -400 -80 -400 {}
N 160 -400 80 -400 {}
N -200 -400 -240 -400 {}
N 200 -400 240 -400 {}
N -160 -240 -240 -240 {}
N 160 -240 240 -240 {}
N -160 -120 -160 -90 {}
N -160 -90 -160 320 {}
N 160 -120 160 -90 {}
N 160 -90 160 320 {}
N -160 -370 -160 -300 {}
N -160 -300 -160 -270 {}
N 160 -370 160 -300 {}
N 160 -300 160 -270 {}
N -160 -210 -160 -180 {}
N -160 -180 -160 -165 {}
N -160 -165 -160 -150 {}
N 160 -210 160 -195 {}
N 160 -195 160 -180 {}
N 160 -180 160 -150 {}
N -120 -240 -120 -195 {}
N -120 -195 -120 -120 {}
N 120 -240 120 -165 {}
N 120 -165 120 -120 {}
N -120 -195 160 -195 {}
N -160 -165 120 -165 {}
N -480 0 -480 30 {}
N -480 30 -480 320 {}
N -320 0 -320 30 {}
N -320 30 -320 320 {}
N 480 0 480 30 {}
N 480 30 480 320 {}
N 320 0 320 30 {}
N 320 30 320 320 {}
N -480 -30 -480 -300 {}
N -480 -300 -160 -300 {}
N -320 -30 -320 -180 {}
N -320 -180 -160 -180 {}
N 480 -30 480 -300 {}
N 480 -300 160 -300 {}
N 320 -30 320 -180 {}
N 320 -180 160 -180 {}
N -620 0 -520 0 {}
N -620 60 -380 60 {}
N -380 60 -380 0 {}
N -380 0 -360 0 {}
N 520 0 620 0 {}
N 620 0 620 60 {}
N 620 60 380 60 {}
N 380 60 380 0 {}
N 380 0 360 0 {}
N 620 0 620 -40 {}
N 1020 -480 1020 -510 {}
N 1020 -510 1020 -640 {}
N 1420 -480 1420 -510 {}
N 1420 -510 1420 -640 {}
N 1020 160 1020 190 {}
N 1020 190 1020 320 {}
N 1180 160 1180 190 {}
N 1180 190 1180 320 {}
N 1420 160 1420 190 {}
N 1420 190 1420 320 {}
N 1580 160 1580 190 {}
N 1580 190 1580 320 {}
N 1020 -330 1100 -330 {}
N 1420 -330 1500 -330 {}
N 1020 -450 1020 -360 {}
N 1420 -450 1420 -360 {}
N 980 -480 940 -480 {}
N 940 -480 940 -100 {}
N 940 -100 940 160 {}
N 940 160 980 160 {}
N 1380 -480 1340 -480 {}
N 1340 -480 1340 -100 {}
N 1340 -100 1340 160 {}
N 1340 160 1380 160 {}
N 1020 -300 1020 -200 {}
N 1020 -200 1020 60 {}
N 1020 60 1020 130 {}
N 1180 130 1180 60 {}
N 1180 60 1020 60 {}
N 1420 -300 1420 -240 {}
N 1420 -240 1420 60 {}
N 1420 60 1420 130 {}
N 1580 130 1580 60 {}
N 1580 60 1420 60 {}
N 1020 -200 1360 -200 {}
N 1360 -200 1360 -330 {}
N 1360 -330 1380 -330 {}
N 1540 160 1520 160 {}
N 1520 160 1520 -200 {}
N 1520 -200 1360 -200 {}
N 980 -330 960 -330 {}
N 960 -330 960 -240 {}
N 960 -240 1120 -240 {}
N 1120 -240 1420 -240 {}
N 1420 -240 1740 -240 {}
N 1140 160 1120 160 {}
N 1120 160 1120 -240 {}
N 1800 -480 1800 -510 {}
N 1800 -510 1800 -640 {}
N 1800 160 1800 190 {}
N 1800 190 1800 320 {}
N 1760 -480 1740 -480 {}
N 1740 -480 1740 -240 {}
N 1740 -240 1740 160 {}
N 1740 160 1760 160 {}
N 1800 -450 1800 -100 {}
N 1800 -100 1800 130 {}
N 1800 -100 2000 -100 {}
N -1300 -640 -1080 -640 {}
N -1080 -640 -880 -640 {}
N -880 -640 -720 -640 {}
N -720 -640 0 -640 {}
N 0 -640 1020 -640 {}
N 1020 -640 1420 -640 {}
N 1420 -640 1800 -640 {}
N -1300 320 -1080 320 {}
N -1080 320 -880 320 {}
N -880 320 -480 320 {}
N -480 320 -320 320 {}
N -320 320 -160 320 {}
N -160 320 160 320 {}
N 160 320 320 320 {}
N 320 320 480 320 {}
N 480 320 1020 320 {}
N 1020 320 1180 320 {}
N 1180 320 1420 320 {}
N 1420 320 1580 320 {}
N 1580 320 1800 320 {}
C {iopin.sym} -1300 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 320 2 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -1300 -80 0 0 {name=p4 lab=en}
C {ipin.sym} -1300 40 0 0 {name=p5 lab=inp}
C {ipin.sym} -1300 100 0 0 {name=p6 lab=inn}
C {opin.sym} 2000 -100 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -520 0 0 {name=Mtail l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 0 {name=Minp l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 1 {name=Minn l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -240 0 1 {name=Mlatchp_p l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -240 0 0 {name=Mlatchp_n l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -120 0 1 {name=Mlatchn_p l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -120 0 0 {name=Mlatchn_n l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=Mreset_dp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 0 0 0 {name=Mreset_lp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=Mreset_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=Mreset_ln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -480 0 0 {name=Mclkb_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 160 0 0 {name=Mclkb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -480 0 0 {name=Mgate_pen l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -480 0 0 {name=Mgate_pclk l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -80 0 0 {name=Mgate_nen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 160 0 0 {name=Mgate_nclk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=Mstate_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -330 0 0 {name=Mstate_p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=Mstate_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 160 0 0 {name=Mstate_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=Mstateb_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -330 0 0 {name=Mstateb_p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=Mstateb_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=Mstateb_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -480 0 0 {name=Mout_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 160 0 0 {name=Mout_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} -1000 -400 0 0 {name=l8 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -880 40 2 0 {name=l9 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} -800 -80 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} -640 -340 0 0 {name=l11 sig_type=std_logic lab=reset}
C {lab_wire.sym} 120 -460 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -400 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -400 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -400 2 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 -240 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -240 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -200 -300 0 0 {name=l19 sig_type=std_logic lab=drain_p}
C {lab_wire.sym} 280 -300 0 0 {name=l20 sig_type=std_logic lab=drain_n}
C {lab_wire.sym} -40 -165 0 0 {name=l21 sig_type=std_logic lab=latch_p}
C {lab_wire.sym} 80 -195 0 0 {name=l22 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 620 -40 2 0 {name=l23 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1100 -330 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -330 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -405 2 0 {name=l26 sig_type=std_logic lab=state_stack}
C {lab_pin.sym} 1420 -405 2 0 {name=l27 sig_type=std_logic lab=stateb_stack}
C {lab_pin.sym} 940 -100 0 0 {name=l28 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1340 -100 0 0 {name=l29 sig_type=std_logic lab=latch_p}
C {lab_wire.sym} 1280 -200 0 0 {name=l30 sig_type=std_logic lab=state}
C {lab_wire.sym} 1700 -240 0 0 {name=l31 sig_type=std_logic lab=state_b}
