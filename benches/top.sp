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

* breakpoints every 10 ps once the tone is on, since the time step is 2 ns before it
vsteps steps 0 pwl(0 0 5p 1m 10p 0) td=13u r=0
rsteps steps 0 1meg

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 done cal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna supply={vdd}

.control
set num_threads=1
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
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

* done must have risen before the tone
let half = $vd / 2
meas tran t_done when v(done)=half rise=1
let done_us = t_done * 1e6
echo "top_done_us = $&done_us"
.endc
.end
