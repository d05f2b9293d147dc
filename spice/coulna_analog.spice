* coulna analog top: leaf cells, coils, decoupling and interface buffers

.subckt coulna_analog vdd vss rf_in rf_out iref clk
+ trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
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
xdac vdd vss gz gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0 vctrl gain_dac

* interface buffers
xbt5 t5 trim5 vdd vss sg13g2_buf_1
xbt4 t4 trim4 vdd vss sg13g2_buf_1
xbt3 t3 trim3 vdd vss sg13g2_buf_1
xbt2 t2 trim2 vdd vss sg13g2_buf_1
xbt1 t1 trim1 vdd vss sg13g2_buf_1
xbt0 t0 trim0 vdd vss sg13g2_buf_1
xbgz gz gzero vdd vss sg13g2_buf_1
xbg7 gc7 gcode7 vdd vss sg13g2_buf_1
xbg6 gc6 gcode6 vdd vss sg13g2_buf_1
xbg5 gc5 gcode5 vdd vss sg13g2_buf_1
xbg4 gc4 gcode4 vdd vss sg13g2_buf_1
xbg3 gc3 gcode3 vdd vss sg13g2_buf_1
xbg2 gc2 gcode2 vdd vss sg13g2_buf_1
xbg1 gc1 gcode1 vdd vss sg13g2_buf_1
xbg0 gc0 gcode0 vdd vss sg13g2_buf_1
xbce cen cmp_en vdd vss sg13g2_buf_1
xbre ren ref_en vdd vss sg13g2_buf_1
xbpe pen rep_en vdd vss sg13g2_buf_1
xbck ck clk vdd vss sg13g2_buf_2
xbcm cmp cmp_raw vdd vss sg13g2_buf_1

.ends coulna_analog
