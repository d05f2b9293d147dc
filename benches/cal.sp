cal: power-up calibration of the whole circuit on transistors
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/spice/coulna_ctrl.spice
.include $ROOT/spice/coulna.spice
.include $ROOT/benches/parts.spice
* rshunt puts 1e12 ohm on every node, without which one mismatch sample stopped at a comparator decision (timestep too small)
* The trapezoidal method: on this deck at tt the transient took 36,500 Newton iterations against 40,800
* with gear, with the same code, cycles and power and the first-stage error 0.00005 % away. klu as the
* linear solver gave the same figures but failed operating points of the rf circuit at other corners.
.option method=trap reltol=1e-4 rshunt=1e12

xsupply vdd 0 bench_supply_ramp level={vdd} ramp=1u
vlevel level 0 {vdd}
rlevel level 0 1meg
xmcu clk rst_n iref gain2 gain1 gain0 tone gcal done 0 microcontroller level={vdd} step=0

rport rf_src rf_in 50
vport rf_src 0 0
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 tone gcal done cal_ok gcal_done gcal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna supply={vdd}

.control
set num_threads=1
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
save v(clk) v(rst_n) v(done) v(cal_ok) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(v.xsupply.vsource) i(l.xdut.xanalog.xls.l1) i(v.xmcu.xreference.vsense)
+ v(xdut.xanalog.vrep) v(xdut.xanalog.vref)
* the transient runs at the default reltol with a 20 ns step ceiling, which left the codes, currents,
* power and cycles of the tt samples as they were with less than half the points, and the operating
* points go back to 1e-4. chgtol goes from 1e-14 to 1e-16 C: the nodes of the comparator's output
* latch (0.5 to 2 um devices at 0.13 um) move a few fC, about the default chgtol, so the truncation
* error never shortened the step while a latch regenerated. In an implicit step near the latch's own
* time constant Newton's matrix is nearly singular: the iterates ran to NaN, the shorter steps that followed
* started from them, and the run stopped (timestep too small). At 1e-15 one sample of the fast hot
* crossing still stopped; at 1e-16 every run finished with the same codes.
option reltol=1e-3 chgtol=1e-16
* 16 us leaves 4.5 us after done; the first stage read 15 to 16 us is 0.03 % below its value
* over 17 to 20 us in a 20 us run at tt, and the shorter run saves a fifth of the CPU time
tran 2n 16u 0 20n
option reltol=1e-4

* rising edges from reset release to done
let half = $vd / 2
meas tran t_release when v(rst_n)=half rise=1
meas tran t_done when v(done)=half rise=1
let done_cycles = 0
let edge = 1
* the clock's last edge before 16 us is its 15th
while edge le 15
  meas tran t_edge when v(clk)=half rise=$&edge
  if t_edge gt t_release
    if t_edge lt t_done + 5n
      let done_cycles = done_cycles + 1
    end
  end
  let edge = edge + 1
end
echo "done_cycles = $&done_cycles"

* first-stage current against 200 times the reference lent during the search
meas tran iref_lent avg i(v.xmcu.xreference.vsense) from=6u to=8u
meas tran ifirst avg i(l.xdut.xanalog.xls.l1) from=15u to=16u
let ifirst_err_pct = 100 * (abs(ifirst) / (200 * abs(iref_lent)) - 1)
echo "ifirst_err_pct = $&ifirst_err_pct"

meas tran isupply avg i(v.xsupply.vsource) from=15u to=16u
let power_mw = -1e3 * isupply * $vd
echo "power_mw = $&power_mw"

meas tran b5 find v(trim5) at=15.5u
meas tran b4 find v(trim4) at=15.5u
meas tran b3 find v(trim3) at=15.5u
meas tran b2 find v(trim2) at=15.5u
meas tran b1 find v(trim1) at=15.5u
meas tran b0 find v(trim0) at=15.5u
let code = 32 * (b5 gt half) + 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
set transient_code = "$&code"
echo "code = $&code"
meas tran ok_level find v(cal_ok) at=15.5u
let cal_ok = ok_level gt half
echo "cal_ok = $&cal_ok"

* distance of the searched code from the nearer end of 0..63, 0 where the search fell back
let code_margin = cal_ok * min(code, 63 - code)
echo "code_margin = $&code_margin"

* the transient for the datasheet, on the time step's grid
linearize
let level = $vd / 2
let trim_code = 32 * (v(trim5) gt level) + 16 * (v(trim4) gt level) + 8 * (v(trim3) gt level)
+ + 4 * (v(trim2) gt level) + 2 * (v(trim1) gt level) + (v(trim0) gt level)
let m1_ma = 1e3 * abs(i(l.xdut.xanalog.xls.l1))
let supply_ma = -1e3 * i(v.xsupply.vsource)
let vrep_v = v(xdut.xanalog.vrep)
let vref_v = v(xdut.xanalog.vref)
set wr_singlescale
set wr_vecnames
wrdata cal_transient.txt trim_code vrep_v vref_v m1_ma supply_ma

* the same instance searched again in operating points: the bridges that drive the trim
* and the enables are held at fixed levels, and the reference is lent again
altermod xdut.xctrl:ctrl_ref_en out_low = $vd
altermod xdut.xctrl:ctrl_rep_en out_low = $vd
altermod xmcu:mcu_output out_low = $vd
set code = 0
set bit = 32
while $bit ge 1
  let trial = $code + $bit
  let level5 = $vd * (floor(trial / 32) - 2 * floor(trial / 64))
  let level4 = $vd * (floor(trial / 16) - 2 * floor(trial / 32))
  let level3 = $vd * (floor(trial / 8) - 2 * floor(trial / 16))
  let level2 = $vd * (floor(trial / 4) - 2 * floor(trial / 8))
  let level1 = $vd * (floor(trial / 2) - 2 * floor(trial / 4))
  let level0 = $vd * (trial - 2 * floor(trial / 2))
  altermod xdut.xctrl:ctrl_trim5 out_low = $&level5 out_high = $&level5
  altermod xdut.xctrl:ctrl_trim4 out_low = $&level4 out_high = $&level4
  altermod xdut.xctrl:ctrl_trim3 out_low = $&level3 out_high = $&level3
  altermod xdut.xctrl:ctrl_trim2 out_low = $&level2 out_high = $&level2
  altermod xdut.xctrl:ctrl_trim1 out_low = $&level1 out_high = $&level1
  altermod xdut.xctrl:ctrl_trim0 out_low = $&level0 out_high = $&level0
  set trial_value = "$&trial"
  op
  * read through let, so a missing node stops the run instead of reading as false
  let vrep_now = v(xdut.xanalog.vrep)
  let vref_now = v(xdut.xanalog.vref)
  if vrep_now lt vref_now
    set code = $trial_value
  end
  let next_bit = floor($bit / 2)
  set bit = "$&next_bit"
end
* the logic's fallback for a search that ends at either end of the range
if $code = 0
  set code = 22
end
if $code = 63
  set code = 22
end
echo "search_code = $code"
let code_diff = $transient_code - $code
echo "code_diff = $&code_diff"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
