.subckt coulna_analog vdd vss rf_in rf_out
xlna vdd vss rf_in lg_in g1 s1 d1 rf_out ilna1 ilna2 icas lna_core
XLD2 vdd rf_out coil ind=5n
xls s1 vss coil ind=1.4n
xlg lg_in g1 coil ind=6.2n
xgain d1 vctrl vss gain_device
.ends coulna_analog
