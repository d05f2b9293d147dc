top: whole circuit calibrates itself, then amplifies a 2.44 ghz tone at step 0
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/spice/coulna_ctrl.spice
.include $ROOT/spice/coulna.spice
.include $ROOT/benches/parts.spice
* rshunt puts 1e12 ohm on every node, without which one mismatch sample stopped at a comparator decision (timestep too small)
* the cal bench's method (see there)
.option method=trap reltol=1e-4 rshunt=1e12

xsupply vdd 0 bench_supply_ramp level={vdd} ramp=1u
vlevel level 0 {vdd}
rlevel level 0 1meg
xmcu clk rst_n iref gain2 gain1 gain0 tone gcal done 0 microcontroller level={vdd} step=0

* 1 mv incident from 13 us, after the reference is released
vport rf_src 0 dc 0 sin(0 2m 2.44g 13u)
rport rf_src rf_in 50
xload rf_out 0 mixer_load

* breakpoints every 10 ps once the tone is on, since the time step is 2 ns before it
vsteps steps 0 pwl(0 0 5p 1m 10p 0) td=13u r=0
rsteps steps 0 1meg

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 tone gcal done cal_ok gcal_done gcal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna supply={vdd}

.control
set num_threads=1
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
save v(rf_out) v(rf_src) v(done) v(cal_ok) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(l.xdut.xanalog.xls.l1)

* keep 40 whole carrier cycles before the end, on a grid of 4000 points
let window = 40 / 2.44e9
let grid = window / 4000
let keep_from = 13.03e-6 - window + grid
* the cal bench's numerics, a 20 ns ceiling and chgtol under the comparator latch's charge, up to
* the tone; from 13 us the breakpoints above hold the step at 10 ps
option reltol=1e-3 chgtol=1e-16
tran $&grid 13.03u $&keep_from 20n
let done_level = v(done)[length(v(done)) - 1]
let top_done = done_level gt $vd / 2
echo "top_done = $&top_done"

* code, cal_ok and the first-stage current at the end, for the record
let last = length(v(done)) - 1
let level = $vd / 2
let top_code = 32 * (v(trim5)[last] gt level) + 16 * (v(trim4)[last] gt level) + 8 * (v(trim3)[last] gt level)
+ + 4 * (v(trim2)[last] gt level) + 2 * (v(trim1)[last] gt level) + (v(trim0)[last] gt level)
let top_cal_ok = v(cal_ok)[last] gt level
meas tran first_stage avg i(l.xdut.xanalog.xls.l1)
let top_first_stage_ma = 1e3 * abs(first_stage)
echo "top_code = $&top_code"
echo "top_cal_ok = $&top_cal_ok"
echo "top_first_stage_ma = $&top_first_stage_ma"

* no record without done, so the gain script fails
if top_done gt 0.5
  linearize v(rf_out) v(rf_src)
  set wr_singlescale
  set wr_vecnames
  wrdata top.data v(rf_out) v(rf_src)
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
