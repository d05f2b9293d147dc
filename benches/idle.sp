idle: supply current of the gain-calibration cells after calibration, each cell on a supply of its own
.include $ROOT/benches/parts.spice

vlevel level 0 {vdd}
rlevel level 0 1meg
xsupply_dac vdd_dac 0 bench_supply level={vdd}
xsupply_detector vdd_detector 0 bench_supply level={vdd}
xsupply_injector vdd_injector 0 bench_supply level={vdd}
xsupply_comparator vdd_comparator 0 bench_supply level={vdd}

* gain dac at its last code, the highest gate level
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rcode_high code_high code_h 1k
rcode_low code_low code_l 1k
xdac vdd_dac 0 code_l code_h code_h code_h code_h code_h code_h code_h code_h vctrl gain_dac
xgate vctrl 0 0 gain_device

* detector off, its input on a tank at vdd
xdetector vdd_detector 0 code_l code_l rf_out det_p det_n power_detector
lrf vdd_detector rf_out 5n
xload rf_out 0 mixer_load

* injector with the tone stopped and every drive line low
vtone tone_src 0 0
rtone tone_src tone 50
xinjector vdd_injector 0 tone code_l code_l code_l code_l code_l code_l code_l code_l lg_in tone_injector
rport lg_in 0 50

* second comparator disabled, clock low
xcomparator vdd_comparator 0 code_l code_l det_p det_n gcmp comparator

.control
set num_threads=1
op
let dac_ua = -1e6 * i(v.xsupply_dac.vsource)
let detector_ua = -1e6 * i(v.xsupply_detector.vsource)
let injector_ua = -1e6 * i(v.xsupply_injector.vsource)
let comparator_ua = -1e6 * i(v.xsupply_comparator.vsource)
let new_cells_ua = dac_ua + detector_ua + injector_ua + comparator_ua
echo "dac_ua = $&dac_ua"
echo "detector_ua = $&detector_ua"
echo "injector_ua = $&injector_ua"
echo "comparator_ua = $&comparator_ua"
echo "new_cells_ua = $&new_cells_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
