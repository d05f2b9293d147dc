v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input dc block} -600 -560 0 0 0.3 0.3 {}
T {5 pF, its 13 ohm is
absorbed by Lg} -320 -425 0 0 0.2 0.2 {}
T {Lg is off chip, from lg_in to g1} -430 -330 0 0 0.2 0.2 {}
T {stage 1} 160 -490 0 0 0.3 0.3 {}
T {M1A to M1H, 8 x 17.5/0.35 with ng 7, gm near
20 mS at 2 mA for the match} 160 -445 0 0 0.2 0.2 {}
T {0.15 pF brings the input near 0.45 pF
with the gate wiring, so Ls = 1.4 nH gives
about 40 ohm against the undamped tank 1} -80 -125 0 0 0.2 0.2 {}
T {100/0.13, drain-node pole far above 2.44 GHz} 1240 -395 0 0 0.2 0.2 {}
T {tank 1} 580 -820 0 0 0.3 0.3 {}
T {tunes L_d1 = 8 nH to 2.45
GHz with the device and
wiring load; no damping
resistor, so the coil's
loss alone loads tank 1
and stage 1 holds most of
the gain} 715 -600 0 0 0.2 0.2 {}
T {stage-1 bias diode} 200 330 0 0 0.3 0.3 {}
T {MD1A to MD1H, a 1:1 copy of M1} 200 375 0 0 0.2 0.2 {}
T {160/0.13, wider than M2 because it runs at 0.2
V Vds, so the diode drain matches M1} 1240 -5 0 0 0.2 0.2 {}
T {20 kohm gate feed, 0.5
% of the output noise} -420 -100 0 0 0.2 0.2 {}
T {2.4 pF bias node
decoupling} -80 345 0 0 0.2 0.2 {}
T {2.15 ohm ballast, equal
to the dc resistance of
Ls} 1235 410 0 0 0.2 0.2 {}
T {cascode bias} 1400 -820 0 0 0.3 0.3 {}
T {20/0.5, low saturation
voltage under vcas at
1.08 V} 1380 -740 0 0 0.2 0.2 {}
T {equal to MCP} 1945 -700 0 0 0.2 0.2 {}
T {MCI is 1.4/0.35 and holds icas
near the ilna1 level} 1250 180 0 0 0.2 0.2 {}
T {equal to MCI} 1610 450 0 0 0.2 0.2 {}
T {M2 at a third of its
current density} 1940 250 0 0 0.2 0.2 {}
T {M1 at a third of its
current density, so vcas
sits about 0.15 V under
Vgs1 + Vgs2} 1940 400 0 0 0.2 0.2 {}
T {2.4 pF cascode
gate decoupling} 2195 235 0 0 0.2 0.2 {}
T {stage 2} 2540 -490 0 0 0.3 0.3 {}
T {0.73 pF interstage dc block,
about 8 x the M3 gate and wiring} 2030 -425 0 0 0.2 0.2 {}
T {30/0.13 cascode, same density as M3} 2560 -375 0 0 0.2 0.2 {}
T {M3A to M3C, 3 x 10/0.13 with ng 2, 3:1 with
MD3, about 0.75 mA, enough for the gain after
the undamped tank 1} 2540 -445 0 0 0.2 0.2 {}
T {stage-2 bias diode} 2460 440 0 0 0.3 0.3 {}
T {one third of M4} 2430 90 0 0 0.2 0.2 {}
T {one M3 instance, fed
250 uA} 2470 215 0 0 0.2 0.2 {}
T {20 kohm gate feed} 2615 -55 0 0 0.2 0.2 {}
T {1.35 pF bias node
decoupling} 2760 300 0 0 0.2 0.2 {}
T {tank 2} 2780 -820 0 0 0.3 0.3 {}
T {tunes L_d2 = 5 nH to 2.44
GHz with the mixer gates} 2915 -600 0 0 0.2 0.2 {}
T {330 ohm, loaded Q 4.5 at tt
and at most 4.8 at the
corners} 3265 -600 0 0 0.2 0.2 {}
T {supply decoupling} 3600 -820 0 0 0.3 0.3 {}
T {Cdec1 to Cdec4, 5.4 pF each, local return for both tanks} 3600 -560 0 0 0.2 0.2 {}
N -700 -430 -450 -430 {}
N -450 -370 -450 -340 {}
N -450 -340 -700 -340 {}
N 220 -230 220 -260 {}
N 220 -170 220 -140 {}
N 180 -200 160 -200 {}
N 160 -200 160 -290 {}
N 220 -200 250 -200 {}
N 250 -200 250 -110 {}
N 340 -230 340 -260 {}
N 340 -170 340 -140 {}
N 300 -200 280 -200 {}
N 280 -200 280 -290 {}
N 340 -200 370 -200 {}
N 370 -200 370 -110 {}
N 460 -230 460 -260 {}
N 460 -170 460 -140 {}
N 420 -200 400 -200 {}
N 400 -200 400 -290 {}
N 460 -200 490 -200 {}
N 490 -200 490 -110 {}
N 580 -230 580 -260 {}
N 580 -170 580 -140 {}
N 540 -200 520 -200 {}
N 520 -200 520 -290 {}
N 580 -200 610 -200 {}
N 610 -200 610 -110 {}
N 700 -230 700 -260 {}
N 700 -170 700 -140 {}
N 660 -200 640 -200 {}
N 640 -200 640 -290 {}
N 700 -200 730 -200 {}
N 730 -200 730 -110 {}
N 820 -230 820 -260 {}
N 820 -170 820 -140 {}
N 780 -200 760 -200 {}
N 760 -200 760 -290 {}
N 820 -200 850 -200 {}
N 850 -200 850 -110 {}
N 940 -230 940 -260 {}
N 940 -170 940 -140 {}
N 900 -200 880 -200 {}
N 880 -200 880 -290 {}
N 940 -200 970 -200 {}
N 970 -200 970 -110 {}
N 1060 -230 1060 -260 {}
N 1060 -170 1060 -140 {}
N 1020 -200 1000 -200 {}
N 1000 -200 1000 -290 {}
N 1060 -200 1090 -200 {}
N 1090 -200 1090 -110 {}
N 1180 -330 1180 -260 {}
N 1180 -390 1180 -520 {}
N 1180 -360 1100 -360 {}
N 1090 -110 1120 -110 {}
N 0 -290 0 -245 {}
N 0 -185 0 -140 {}
N 220 -260 340 -260 {}
N 340 -260 460 -260 {}
N 460 -260 580 -260 {}
N 580 -260 700 -260 {}
N 700 -260 820 -260 {}
N 820 -260 940 -260 {}
N 940 -260 1060 -260 {}
N 1060 -260 1180 -260 {}
N -700 -290 -100 -290 {}
N -100 -290 0 -290 {}
N 0 -290 160 -290 {}
N 160 -290 280 -290 {}
N 280 -290 400 -290 {}
N 400 -290 520 -290 {}
N 520 -290 640 -290 {}
N 640 -290 760 -290 {}
N 760 -290 880 -290 {}
N 880 -290 1000 -290 {}
N -700 -140 0 -140 {}
N 0 -140 220 -140 {}
N 220 -140 340 -140 {}
N 340 -140 460 -140 {}
N 460 -140 580 -140 {}
N 580 -140 700 -140 {}
N 700 -140 820 -140 {}
N 820 -140 940 -140 {}
N 940 -140 1060 -140 {}
N 250 -110 370 -110 {}
N 370 -110 490 -110 {}
N 490 -110 610 -110 {}
N 610 -110 730 -110 {}
N 730 -110 850 -110 {}
N 850 -110 970 -110 {}
N 970 -110 1090 -110 {}
N 1090 -110 1120 -110 {}
N 700 -760 700 -670 {}
N 700 -610 700 -520 {}
N -700 -520 700 -520 {}
N 700 -520 1050 -520 {}
N 1050 -520 1180 -520 {}
N 1180 -520 2260 -520 {}
N 220 170 220 140 {}
N 220 230 220 260 {}
N 180 200 160 200 {}
N 160 200 160 110 {}
N 220 200 250 200 {}
N 250 200 250 290 {}
N 340 170 340 140 {}
N 340 230 340 260 {}
N 300 200 280 200 {}
N 280 200 280 110 {}
N 340 200 370 200 {}
N 370 200 370 290 {}
N 460 170 460 140 {}
N 460 230 460 260 {}
N 420 200 400 200 {}
N 400 200 400 110 {}
N 460 200 490 200 {}
N 490 200 490 290 {}
N 580 170 580 140 {}
N 580 230 580 260 {}
N 540 200 520 200 {}
N 520 200 520 110 {}
N 580 200 610 200 {}
N 610 200 610 290 {}
N 700 170 700 140 {}
N 700 230 700 260 {}
N 660 200 640 200 {}
N 640 200 640 110 {}
N 700 200 730 200 {}
N 730 200 730 290 {}
N 820 170 820 140 {}
N 820 230 820 260 {}
N 780 200 760 200 {}
N 760 200 760 110 {}
N 820 200 850 200 {}
N 850 200 850 290 {}
N 940 170 940 140 {}
N 940 230 940 260 {}
N 900 200 880 200 {}
N 880 200 880 110 {}
N 940 200 970 200 {}
N 970 200 970 290 {}
N 1060 170 1060 140 {}
N 1060 230 1060 260 {}
N 1020 200 1000 200 {}
N 1000 200 1000 110 {}
N 1060 200 1090 200 {}
N 1090 200 1090 290 {}
N 1180 70 1180 140 {}
N 1180 10 1180 -20 {}
N 1180 -20 -100 -20 {}
N 1180 40 1100 40 {}
N -100 -110 -100 -290 {}
N -100 -50 -100 -20 {}
N -100 -20 -100 60 {}
N -100 60 -100 110 {}
N -100 110 -100 270 {}
N -700 60 -100 60 {}
N -100 330 -100 520 {}
N 1220 260 1220 330 {}
N 1220 390 1220 520 {}
N 220 140 340 140 {}
N 340 140 460 140 {}
N 460 140 580 140 {}
N 580 140 700 140 {}
N 700 140 820 140 {}
N 820 140 940 140 {}
N 940 140 1060 140 {}
N 1060 140 1180 140 {}
N -100 110 160 110 {}
N 160 110 280 110 {}
N 280 110 400 110 {}
N 400 110 520 110 {}
N 520 110 640 110 {}
N 640 110 760 110 {}
N 760 110 880 110 {}
N 880 110 1000 110 {}
N 220 260 340 260 {}
N 340 260 460 260 {}
N 460 260 580 260 {}
N 580 260 700 260 {}
N 700 260 820 260 {}
N 820 260 940 260 {}
N 940 260 1060 260 {}
N 1060 260 1220 260 {}
N 250 290 370 290 {}
N 370 290 490 290 {}
N 490 290 610 290 {}
N 610 290 730 290 {}
N 730 290 850 290 {}
N 850 290 970 290 {}
N 970 290 1090 290 {}
N 1090 290 1120 290 {}
N 1120 290 1120 520 {}
N 1600 -660 1600 -690 {}
N 1600 -690 1600 -760 {}
N 1860 -660 1860 -690 {}
N 1860 -690 1860 -760 {}
N 1640 -660 1700 -660 {}
N 1700 -660 1820 -660 {}
N 1600 -630 1600 -600 {}
N 1600 -600 1700 -600 {}
N 1700 -600 1700 -660 {}
N 1520 400 1540 400 {}
N 1540 400 1560 400 {}
N 1480 370 1480 340 {}
N 1480 340 1540 340 {}
N 1540 340 1540 400 {}
N 1480 340 1480 300 {}
N 1480 300 1420 300 {}
N 1600 -600 1600 370 {}
N 1480 400 1480 430 {}
N 1480 430 1480 520 {}
N 1600 400 1600 430 {}
N 1600 430 1600 520 {}
N 1900 280 1920 280 {}
N 1920 280 1920 220 {}
N 1920 220 1860 220 {}
N 1900 430 1920 430 {}
N 1920 430 1920 370 {}
N 1920 370 1860 370 {}
N 1860 310 1860 370 {}
N 1860 370 1860 400 {}
N 1860 430 1860 460 {}
N 1860 460 1860 520 {}
N 1860 280 1780 280 {}
N 1860 -630 1860 -360 {}
N 1860 -360 1860 40 {}
N 1860 40 1860 140 {}
N 1860 140 1860 220 {}
N 1860 220 1860 250 {}
N 1860 140 2180 140 {}
N 2180 140 2180 170 {}
N 2180 230 2180 520 {}
N 1220 -360 1860 -360 {}
N 1860 -360 2380 -360 {}
N 1220 40 1860 40 {}
N 1860 40 2380 40 {}
N 2260 -520 2260 -490 {}
N 2260 -430 2260 -110 {}
N 2420 -330 2420 -260 {}
N 2420 -390 2420 -520 {}
N 2420 -360 2500 -360 {}
N 2560 -230 2560 -260 {}
N 2560 -170 2560 -140 {}
N 2520 -200 2500 -200 {}
N 2500 -200 2500 -110 {}
N 2560 -200 2560 -170 {}
N 2680 -230 2680 -260 {}
N 2680 -170 2680 -140 {}
N 2640 -200 2620 -200 {}
N 2620 -200 2620 -110 {}
N 2680 -200 2680 -170 {}
N 2800 -230 2800 -260 {}
N 2800 -170 2800 -140 {}
N 2760 -200 2740 -200 {}
N 2740 -200 2740 -110 {}
N 2800 -200 2800 -170 {}
N 2420 -260 2560 -260 {}
N 2560 -260 2680 -260 {}
N 2680 -260 2800 -260 {}
N 2260 -110 2500 -110 {}
N 2500 -110 2600 -110 {}
N 2600 -110 2620 -110 {}
N 2620 -110 2740 -110 {}
N 2560 -140 2680 -140 {}
N 2680 -140 2800 -140 {}
N 2800 -140 2860 -140 {}
N 2860 -140 2860 520 {}
N 2420 10 2420 -20 {}
N 2420 -20 2600 -20 {}
N 2420 70 2420 170 {}
N 2420 200 2420 230 {}
N 2420 230 2420 520 {}
N 2420 40 2500 40 {}
N 2600 -90 2600 -110 {}
N 2600 -30 2600 -20 {}
N 2600 -20 2600 100 {}
N 2600 100 2600 200 {}
N 2600 200 2740 200 {}
N 2460 200 2600 200 {}
N 2600 100 2680 100 {}
N 2740 200 2740 230 {}
N 2740 290 2740 520 {}
N 2900 -760 2900 -670 {}
N 2900 -610 2900 -520 {}
N 3250 -760 3250 -670 {}
N 3250 -610 3250 -520 {}
N 2420 -520 2900 -520 {}
N 2900 -520 3250 -520 {}
N 3250 -520 4600 -520 {}
N 3600 -760 3600 -690 {}
N 3600 -630 3600 -590 {}
N 3840 -760 3840 -690 {}
N 3840 -630 3840 -590 {}
N 4080 -760 4080 -690 {}
N 4080 -630 4080 -590 {}
N 4320 -760 4320 -690 {}
N 4320 -630 4320 -590 {}
N 3600 -590 3840 -590 {}
N 3840 -590 4080 -590 {}
N 4080 -590 4320 -590 {}
N 4320 -590 4400 -590 {}
N -700 -760 700 -760 {}
N 700 -760 1050 -760 {}
N 1050 -760 1600 -760 {}
N 1600 -760 1860 -760 {}
N 1860 -760 2900 -760 {}
N 2900 -760 3250 -760 {}
N 3250 -760 3600 -760 {}
N 3600 -760 3840 -760 {}
N 3840 -760 4080 -760 {}
N 4080 -760 4320 -760 {}
N -700 520 -100 520 {}
N -100 520 1120 520 {}
N 1120 520 1220 520 {}
N 1220 520 1480 520 {}
N 1480 520 1600 520 {}
N 1600 520 1860 520 {}
N 1860 520 2180 520 {}
N 2180 520 2420 520 {}
N 2420 520 2740 520 {}
N 2740 520 2860 520 {}
C {iopin.sym} -700 -760 2 0 {name=p1 lab=vdd}
C {iopin.sym} -700 520 2 0 {name=p2 lab=vss}
C {ipin.sym} -700 -430 0 0 {name=p3 lab=rf_in}
C {opin.sym} -700 -340 2 0 {name=p4 lab=lg_in}
C {iopin.sym} -700 -290 2 0 {name=p5 lab=g1}
C {iopin.sym} -700 -140 2 0 {name=p6 lab=s1}
C {iopin.sym} -700 -520 2 0 {name=p7 lab=d1}
C {opin.sym} 4600 -520 0 0 {name=p8 lab=out}
C {ipin.sym} -700 60 0 0 {name=p9 lab=ilna1}
C {ipin.sym} -700 160 0 0 {name=p10 lab=ilna2}
C {ipin.sym} -700 220 0 0 {name=p11 lab=icas}
C {sg13g2_pr/cap_cmim.sym} -450 -400 0 0 {name=Cin model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1A l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M1B l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=M1C l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M1D l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=M1E l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M1F l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -200 0 0 {name=M1G l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=M1H l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 -215 0 0 {name=Cex model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -360 0 1 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
as=20.5p ad=19p ps=118.2u pd=107.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD1A l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MD1B l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MD1C l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MD1D l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MD1E l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MD1F l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MD1G l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MD1H l=0.35u w=17.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.7p ad=3.7p ps=22.96u pd=22.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 1 {name=MD2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
as=31.9p ad=30.4p ps=182.76u pd=172.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rsil.sym} 1220 360 0 0 {name=Rbal w=20e-6 l=4.84667e-6 model=rsil body=vss spiceprefix=X b=0 m=1 value=2.15}
C {sg13g2_pr/rppd.sym} -100 -80 2 0 {name=Rg1 w=0.5e-6 l=38.1923e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20k}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=Cb1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 1 {name=MCI l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 400 0 0 {name=MCM l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.476p ad=0.476p ps=3.48u pd=3.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -660 0 1 {name=MCP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -660 0 0 {name=MCS l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 280 0 1 {name=MC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 430 0 1 {name=MC1 l=0.35u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.428p ad=1.428p ps=9.08u pd=9.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2180 200 0 0 {name=Ccas model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -640 2 0 {name=Ct1 model=cap_cmim w=12.4e-6 l=12.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2260 -460 0 0 {name=Cc model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -200 0 0 {name=M3A l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -200 0 0 {name=M3B l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -200 0 0 {name=M3C l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
as=7.2p ad=5.7p ps=42.88u pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 1 {name=MD3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MD4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2600 -60 2 0 {name=Rg3 w=0.5e-6 l=38.1923e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20k}
C {sg13g2_pr/cap_cmim.sym} 2740 260 0 0 {name=Cb2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 -640 2 0 {name=Ct2 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3250 -640 2 0 {name=Rq2 w=2e-6 l=2.26923e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=330}
C {sg13g2_pr/cap_cmim.sym} 3600 -660 0 0 {name=Cdec1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 -660 0 0 {name=Cdec2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 -660 0 0 {name=Cdec3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 -660 0 0 {name=Cdec4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -360 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -110 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 -260 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1100 40 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 140 0 0 {name=l16 sig_type=std_logic lab=n1d}
C {lab_wire.sym} 1180 260 0 0 {name=l17 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1420 300 0 0 {name=l18 sig_type=std_logic lab=icas}
C {lab_pin.sym} 1600 -450 2 0 {name=l19 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1860 340 2 0 {name=l20 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1780 280 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2000 -360 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2500 -360 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2360 -110 0 0 {name=l24 sig_type=std_logic lab=g3}
C {lab_wire.sym} 2760 -260 0 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 40 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 100 2 0 {name=l27 sig_type=std_logic lab=ilna2}
C {lab_pin.sym} 2420 120 2 0 {name=l28 sig_type=std_logic lab=n3d}
C {lab_pin.sym} 4400 -590 2 0 {name=l29 sig_type=std_logic lab=vss}
