* coulna_ctrl through d_cosim

.subckt coulna_ctrl vdd vss clk rst_n cmp gcmp gcal gain2 gain1 gain0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ done cal_ok cmp_en ref_en rep_en
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+ tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcal_done gcal_ok
+ params: supply=1.2

* inputs, thresholds at half the supply
ainputs [%vd(gcal vss) %vd(gcmp vss) %vd(gain2 vss) %vd(gain1 vss) %vd(gain0 vss)
+ %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)]
+ [d_gcal d_gcmp d_gain2 d_gain1 d_gain0 d_cmp d_rst_n d_clk] ctrl_input
.model ctrl_input adc_bridge in_low={supply/2} in_high={supply/2}

* d_cosim takes each vector from its most significant bit down
actrl [d_gcal d_gcmp d_gain2 d_gain1 d_gain0 d_cmp d_rst_n d_clk]
+ [d_gcal_ok d_gcal_done d_gcmp_en d_az d_det_en d_tone_en
+  d_drive7 d_drive6 d_drive5 d_drive4 d_drive3 d_drive2 d_drive1
+  d_gcode7 d_gcode6 d_gcode5 d_gcode4 d_gcode3 d_gcode2 d_gcode1 d_gcode0 d_gzero
+  d_cmp_en d_cal_ok d_done
+  d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/coulna_ctrl_cosim.so"

* outputs at vss and vdd levels
* the trim bits and the reference enables have a bridge model each, so that a bench can hold
* them with altermod for its operating-point search of the same instance
aoutputs [d_cmp_en d_cal_ok d_done d_gzero
+  d_gcode7 d_gcode6 d_gcode5 d_gcode4 d_gcode3 d_gcode2 d_gcode1 d_gcode0
+  d_drive7 d_drive6 d_drive5 d_drive4 d_drive3 d_drive2 d_drive1
+  d_tone_en d_det_en d_az d_gcmp_en d_gcal_done d_gcal_ok]
+ [%vd(cmp_en vss) %vd(cal_ok vss) %vd(done vss) %vd(gzero vss)
+  %vd(gcode7 vss) %vd(gcode6 vss) %vd(gcode5 vss) %vd(gcode4 vss)
+  %vd(gcode3 vss) %vd(gcode2 vss) %vd(gcode1 vss) %vd(gcode0 vss)
+  %vd(drive7 vss) %vd(drive6 vss) %vd(drive5 vss) %vd(drive4 vss)
+  %vd(drive3 vss) %vd(drive2 vss) %vd(drive1 vss) %vd(tone_en vss) %vd(det_en vss)
+  %vd(az vss) %vd(gcmp_en vss) %vd(gcal_done vss) %vd(gcal_ok vss)]
+ ctrl_output
atrim5 [d_trim5] [%vd(trim5 vss)] ctrl_trim5
atrim4 [d_trim4] [%vd(trim4 vss)] ctrl_trim4
atrim3 [d_trim3] [%vd(trim3 vss)] ctrl_trim3
atrim2 [d_trim2] [%vd(trim2 vss)] ctrl_trim2
atrim1 [d_trim1] [%vd(trim1 vss)] ctrl_trim1
atrim0 [d_trim0] [%vd(trim0 vss)] ctrl_trim0
aref_en [d_cmp_en] [%vd(ref_en vss)] ctrl_ref_en
arep_en [d_cmp_en] [%vd(rep_en vss)] ctrl_rep_en
.model ctrl_output dac_bridge out_low=0 out_high={supply}
.model ctrl_trim5 dac_bridge out_low=0 out_high={supply}
.model ctrl_trim4 dac_bridge out_low=0 out_high={supply}
.model ctrl_trim3 dac_bridge out_low=0 out_high={supply}
.model ctrl_trim2 dac_bridge out_low=0 out_high={supply}
.model ctrl_trim1 dac_bridge out_low=0 out_high={supply}
.model ctrl_trim0 dac_bridge out_low=0 out_high={supply}
.model ctrl_ref_en dac_bridge out_low=0 out_high={supply}
.model ctrl_rep_en dac_bridge out_low=0 out_high={supply}

.ends coulna_ctrl
