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
* its nor latch holds the last decision, which an operating point would leave at the metastable
* point with both halves conducting, so the latch starts from a state and the currents come from
* a transient
xcomparator vdd_comparator 0 code_l code_l det_p det_n gcmp comparator
.ic v(xcomparator.state)=0

.control
set num_threads=1
tran 2n 1u 0 20n
meas tran dac_current avg i(v.xsupply_dac.vsource) from=0.5u to=1u
meas tran detector_current avg i(v.xsupply_detector.vsource) from=0.5u to=1u
meas tran injector_current avg i(v.xsupply_injector.vsource) from=0.5u to=1u
meas tran comparator_current avg i(v.xsupply_comparator.vsource) from=0.5u to=1u
let dac_ua = -1e6 * dac_current
let detector_ua = -1e6 * detector_current
let injector_ua = -1e6 * injector_current
let comparator_ua = -1e6 * comparator_current
let new_cells_ua = dac_ua + detector_ua + injector_ua + comparator_ua
echo "dac_ua = $&dac_ua"
echo "detector_ua = $&detector_ua"
echo "injector_ua = $&injector_ua"
echo "comparator_ua = $&comparator_ua"
echo "new_cells_ua = $&new_cells_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
