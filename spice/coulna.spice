* coulna: the analog top and its calibration logic
.subckt coulna vdd vss rf_in rf_out iref clk rst_n gain2 gain1 gain0 tone gcal
+ done cal_ok gcal_done gcal_ok trim5 trim4 trim3 trim2 trim1 trim0
+ params: supply=1.2
xanalog vdd vss rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog
xctrl vdd vss clk rst_n cmp gcmp gcal gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ done cal_ok cmp_en ref_en rep_en gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+ tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcal_done gcal_ok
+ coulna_ctrl supply={supply}
.ends coulna
