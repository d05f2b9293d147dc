iip3: two-tone intercept at the minimum gain step on the schematic
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/search.spice
.option method=gear reltol=1e-4

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xreference iref reference_enable 0 mcu_reference level={vdd}

* two tones of -25 dbm available each at 2.44 and 2.45 ghz
* the last 100 ns, one beat period, is measured
vtone1 src tone 0 sin(0 35.6m 2.44g)
vtone2 tone 0 0 sin(0 35.6m 2.45g)
rport src rf_in 50
xload out 0 mixer_load

xdut vdd 0 rf_in out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog

.control
set num_threads=1
* the minimum step is the gain code's last value, 255 with gzero low, the least gain the circuit can give
alter vgzero dc = 0
alter vgcode7 dc = $vd
alter vgcode6 dc = $vd
alter vgcode5 dc = $vd
alter vgcode4 dc = $vd
alter vgcode3 dc = $vd
alter vgcode2 dc = $vd
alter vgcode1 dc = $vd
alter vgcode0 dc = $vd
save v(out) v(src)
tran 4p 130n 0 4p
linearize v(out) v(src)
set wr_singlescale
set wr_vecnames
wrdata iip3.data v(out) v(src)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
