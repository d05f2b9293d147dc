top: whole circuit calibrates itself, then amplifies a 2.44 ghz tone at step 0
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/spice/coulna_ctrl.spice
.include $ROOT/spice/coulna.spice
.include $ROOT/benches/parts.spice
.option method=gear reltol=1e-4

xsupply vdd 0 bench_supply_ramp level={vdd} ramp=1u
vlevel level 0 {vdd}
rlevel level 0 1meg
xmcu clk rst_n iref gain2 gain1 gain0 done 0 microcontroller level={vdd} step=0

* 1 mv incident from 13 us, after the reference is released
vport rf_src 0 dc 0 sin(0 2m 2.44g 13u)
rport rf_src rf_in 50
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 done cal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna supply={vdd}

.control
set num_threads=1
let vd = @vlevel[dc]
save v(rf_out) v(rf_src) v(done)
tran 2n 13.03u

* tone amplitudes over the last 40 cycles by one-bin transforms
let frequency = 2.44e9
let stop = 13.03u
let start = stop - 40 / frequency
let out_cos = v(rf_out) * cos(2 * pi * frequency * time)
let out_sin = v(rf_out) * sin(2 * pi * frequency * time)
let src_cos = v(rf_src) * cos(2 * pi * frequency * time)
let src_sin = v(rf_src) * sin(2 * pi * frequency * time)
meas tran out_c integ out_cos from=$&start to=$&stop
meas tran out_s integ out_sin from=$&start to=$&stop
meas tran src_c integ src_cos from=$&start to=$&stop
meas tran src_s integ src_sin from=$&start to=$&stop
let out_amplitude = sqrt(out_c^2 + out_s^2)
let incident_amplitude = sqrt(src_c^2 + src_s^2) / 2
let gain_db = db(out_amplitude / incident_amplitude)
echo "gain_db = $&gain_db"
meas tran t_done when v(done)=$&vd/2 rise=1
.endc
.end
