gain_search: the whole circuit calibrates its bias, then searches step 1's gain code with the 2.44 ghz tone
* run outside CI by `make gain-search`. With the tone on the truncation error holds the step near 2.3 ps
* (a 3.2 us piece at tt, 807 s of CPU), so the whole run is about 7 million time points, some 18 hours
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/spice/coulna_ctrl.spice
.include $ROOT/spice/coulna.spice
.include $ROOT/benches/parts.spice
* the cal bench's method and rshunt, without which that bench stopped at a comparator decision
.option method=trap reltol=1e-4 rshunt=1e12

* the clock's first rising edge after reset is at 2.5 us and done rises at its tenth, 11.5 us;
* the search starts at that edge in period 6: periods 6 and 7 settle, 8 to 15 are the first
* check and 16 to 31 step 1's search, 21.5 us to 37.5 us, whose last decision is the clock
* edge at 37.5 us. The synthesizer's tone starts 0.5 us before the search: the first check
* runs without it, so that check fails and gcal_ok would end low, but step 1's search is the
* one the sequence makes with the tone, and it is what this bench records.
.param t_done = 11.5u
.param t_search = 21.5u
xsupply vdd 0 bench_supply_ramp level={vdd} ramp=1u
vlevel level 0 {vdd}
rlevel level 0 1meg
xmcu clk rst_n iref gain2 gain1 gain0 tone gcal done 0 microcontroller level={vdd} step=0
+ gcal=1 tone_on=1 tone_start=21u

rport rf_src rf_in 50
vport rf_src 0 0
xload rf_out 0 mixer_load

* breakpoints every 20 ps once the tone is on (about 20 points a carrier period), 2 ns before it; the
* truncation error asks for shorter steps still
vsteps steps 0 pwl(0 0 10p 1m 20p 0) td=21u r=0
rsteps steps 0 1meg

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 tone gcal done cal_ok gcal_done gcal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna supply={vdd}

.control
set num_threads=1
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
save v(clk) v(done) v(gcal_done) v(xdut.gzero) v(xdut.tone_en) v(xdut.gcmp) v(xdut.az)
+ v(xdut.gcode7) v(xdut.gcode6) v(xdut.gcode5) v(xdut.gcode4) v(xdut.gcode3) v(xdut.gcode2)
+ v(xdut.gcode1) v(xdut.gcode0) v(xdut.drive1) v(xdut.drive7) v(rf_out)
+ v(xdut.xanalog.det_p) v(xdut.xanalog.det_n)
* the cal bench's numerics up to the tone, then a 20 ps step ceiling from the breakpoints
option reltol=1e-3 chgtol=1e-16
tran 2n 37.6u 0 20n
let half = $vd / 2

* done where this bench expects it, or the times below read the wrong periods
meas tran t_done when v(done)=half rise=1
let done_late_ns = 1e9 * (t_done - 11.5e-6)
echo "done_late_ns = $&done_late_ns"
if abs(done_late_ns) gt 10
  echo "error: done at $&t_done, not at the clock edge of 11.5 us"
  quit 1
end

* the trial code in each bit's phase b, from bit 7 down; a kept bit shows in the next trial
let bit = 0
while bit le 7
  let t_read = 21.5e-6 + 2e-6 * bit + 1.5e-6
  meas tran c7 find v(xdut.gcode7) at=$&t_read
  meas tran c6 find v(xdut.gcode6) at=$&t_read
  meas tran c5 find v(xdut.gcode5) at=$&t_read
  meas tran c4 find v(xdut.gcode4) at=$&t_read
  meas tran c3 find v(xdut.gcode3) at=$&t_read
  meas tran c2 find v(xdut.gcode2) at=$&t_read
  meas tran c1 find v(xdut.gcode1) at=$&t_read
  meas tran c0 find v(xdut.gcode0) at=$&t_read
  let trial = 128 * (c7 gt half) + 64 * (c6 gt half) + 32 * (c5 gt half) + 16 * (c4 gt half)
  + + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
  echo "trial_$&bit = $&trial"
  let bit = bit + 1
end
* the last decision, gcmp just before the edge at 37.5 us, gives bit 0
meas tran last_decision find v(xdut.gcmp) at=37.49u
let search_code = trial - 1 + (last_decision gt half)
echo "transient_code_step1 = $&search_code"

* detector outputs over phase a and b of the last bit, for the record
meas tran det_a avg v(xdut.xanalog.det_p) from=36.0u to=36.4u
meas tran det_b avg v(xdut.xanalog.det_p) from=37.0u to=37.4u
meas tran tone_a pp v(rf_out) from=36.3u to=36.4u
meas tran tone_b pp v(rf_out) from=37.3u to=37.4u
let tone_ratio_db = 20 * log10(tone_b / tone_a)
echo "tone_ratio_db = $&tone_ratio_db"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
