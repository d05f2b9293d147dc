rf: gain, range, input match and noise figure at gain steps 0 and 7, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/search.spice
* sparse solver, klu gives wrong .noise results
.option sparse

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xreference iref reference_enable 0 mcu_reference level={vdd}

* rf port
* the port resistor is kept noiseless and nf is 1 + added noise over 4 k 290 50, because
* this ngspice adds a resistor's temp= to the circuit temperature instead of setting it
vport port 0 dc 0 ac 1
rport port rf_in 50 noisy=0
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog

.control
set noaskquit

* step 0 with the code found at the corner
op
let stage1_current = 1e3 * i(l.xdut.xls.l1)
let supply_current = -1e3 * i(v.xsupply.vsource)
set stage1_value = "$&stage1_current"
set supply_value = "$&supply_current"
ac lin 301 2.3g 2.6g
if abs(frequency[140] - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not on the frequency grid"
  quit 1
end
let gain0 = vdb(rf_out)[140] + 20 * log10(2)
let s11curve0 = db(2 * v(rf_in) - 1)
let s11worst0 = vecmax(s11curve0[100,180])
set gain0_value = "$&gain0"
set s11worst0_value = "$&s11worst0"
noise v(rf_out) vport lin 31 2.3g 2.6g 1
* the spectrum is the plot before the integrated noise
setplot previous
if abs(frequency[14] - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not on the noise grid"
  quit 1
end
let nf_curve = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf0 = nf_curve[14]
* the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata rf_nf_step0.txt nf_curve
set nf0_value = "$&nf0"
destroy all

* step 7 is the gain code's last value, 255 with gzero low, the least gain the circuit can give
alter vgzero dc = 0
alter vgcode7 dc = $vd
alter vgcode6 dc = $vd
alter vgcode5 dc = $vd
alter vgcode4 dc = $vd
alter vgcode3 dc = $vd
alter vgcode2 dc = $vd
alter vgcode1 dc = $vd
alter vgcode0 dc = $vd
op
ac lin 301 2.3g 2.6g
let gain7 = vdb(rf_out)[140] + 20 * log10(2)
let s11curve7 = db(2 * v(rf_in) - 1)
let s11worst7 = vecmax(s11curve7[100,180])
set gain7_value = "$&gain7"
set s11worst7_value = "$&s11worst7"
destroy all

* step 0 with the code found at the other end of the temperature range
alter vgzero dc = $vd
alter vtrim5 dc = $cross_level5
alter vtrim4 dc = $cross_level4
alter vtrim3 dc = $cross_level3
alter vtrim2 dc = $cross_level2
alter vtrim1 dc = $cross_level1
alter vtrim0 dc = $cross_level0
op
let stage1_cross = 1e3 * i(l.xdut.xls.l1)
set stage1_cross_value = "$&stage1_cross"
ac lin 301 2.3g 2.6g
let gain_cross = vdb(rf_out)[140] + 20 * log10(2)
set gain_cross_value = "$&gain_cross"
noise v(rf_out) vport lin 3 2.43g 2.45g 1
* the spectrum is the plot before the integrated noise
setplot previous
let nf_cross = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
set nf_cross_value = "$&nf_cross"

* figures
let gain_max_db = $gain0_value
let gain_min_db = $gain7_value
let range_db = gain_max_db - gain_min_db
let s11_db = max($s11worst0_value, $s11worst7_value)
let nf_db = $nf0_value
echo "gain_max_db = $&gain_max_db"
echo "gain_min_db = $&gain_min_db"
echo "range_db = $&range_db"
echo "s11_db = $&s11_db"
echo "nf_db = $&nf_db"
echo "s11_step0_db = $s11worst0_value"
echo "s11_step7_db = $s11worst7_value"
echo "stage1_ma = $stage1_value"
echo "supply_ma = $supply_value"
echo "gain_max_cross_db = $gain_cross_value"
echo "nf_cross_db = $nf_cross_value"
echo "stage1_cross_ma = $stage1_cross_value"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
