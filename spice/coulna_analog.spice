* coulna analog top: leaf cells, coils, decoupling and interface buffers

.subckt coulna_analog vdd vss rf_in rf_out iref clk
+ trim5 trim4 trim3 trim2 trim1 trim0
+ gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0
+ cmp_en ref_en rep_en cmp

* bias and trim
xbias vdd vss pbias pcas bias_core
xtrim vdd vss pbias pcas t5 t4 t3 t2 t1 t0 ren pen iref vref vrep ilna1 ilna2 icas trim_mirror

* comparator
xcmp vdd vss ck cen vrep vref cmp_raw comparator

* amplifier
xlna vdd vss rf_in lg_in g1 s1 d1 rf_out ilna1 ilna2 icas lna_core
xlg lg_in g1 coil ind=6.2n
xls s1 vss coil ind=1.4n
xld1 vdd d1 coil ind=8n
xld2 vdd rf_out coil ind=5n

* wiring from the lna_core ports to the coils and from rf_out to the mixer, estimates
cw_lg_in lg_in vss 20f
cw_g1 g1 vss 20f
cw_d1 d1 vss 30f
cw_rf_out rf_out vss 40f

* gain control
xgain d1 vctrl vss gain_device
xladder vdd vss g7 g6 g5 g4 g3 g2 g1s g0 vctrl gain_ladder

* interface buffers
xbt5 t5 trim5 vdd vss sg13g2_buf_1
xbt4 t4 trim4 vdd vss sg13g2_buf_1
xbt3 t3 trim3 vdd vss sg13g2_buf_1
xbt2 t2 trim2 vdd vss sg13g2_buf_1
xbt1 t1 trim1 vdd vss sg13g2_buf_1
xbt0 t0 trim0 vdd vss sg13g2_buf_1
xbg7 g7 gsel7 vdd vss sg13g2_buf_1
xbg6 g6 gsel6 vdd vss sg13g2_buf_1
xbg5 g5 gsel5 vdd vss sg13g2_buf_1
xbg4 g4 gsel4 vdd vss sg13g2_buf_1
xbg3 g3 gsel3 vdd vss sg13g2_buf_1
xbg2 g2 gsel2 vdd vss sg13g2_buf_1
xbg1 g1s gsel1 vdd vss sg13g2_buf_1
xbg0 g0 gsel0 vdd vss sg13g2_buf_1
xbce cen cmp_en vdd vss sg13g2_buf_1
xbre ren ref_en vdd vss sg13g2_buf_1
xbpe pen rep_en vdd vss sg13g2_buf_1
xbck ck clk vdd vss sg13g2_buf_2
xbcm cmp cmp_raw vdd vss sg13g2_buf_1

.ends coulna_analog
