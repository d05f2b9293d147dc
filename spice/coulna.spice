* coulna: the analog top and its calibration logic
.subckt coulna vdd vss rf_in rf_out iref clk rst_n gain2 gain1 gain0
+ done cal_ok trim5 trim4 trim3 trim2 trim1 trim0
+ params: supply=1.2
xanalog vdd vss rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 cmp_en ref_en rep_en cmp coulna_analog
xctrl vdd vss clk rst_n cmp gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 done cal_ok cmp_en ref_en rep_en coulna_ctrl supply={supply}
.ends coulna
