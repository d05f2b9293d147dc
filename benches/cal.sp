cal: power-up calibration of the whole circuit on transistors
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

rport rf_src rf_in 50
vport rf_src 0 0
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk rst_n gain2 gain1 gain0 done cal_ok
+ trim5 trim4 trim3 trim2 trim1 trim0 coulna

.control
set num_threads=1
let vd = @vlevel[dc]
save v(clk) v(rst_n) v(done) v(cal_ok) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(xsupply.vsource) @l.xdut.xanalog.xls.l1[i] i(xmcu.xreference.vsense)
tran 2n 20u

* rising edges from reset release to done
meas tran t_release when v(rst_n)=$&vd/2 rise=1
meas tran t_done when v(done)=$&vd/2 rise=1
let done_cycles = 0
let edge = 1
while edge <= 20
  meas tran t_edge when v(clk)=$&vd/2 rise=$&edge
  if t_edge > t_release
    if t_edge < t_done + 5n
      let done_cycles = done_cycles + 1
    end
  end
  let edge = edge + 1
end
echo "done_cycles = $&done_cycles"

* first-stage current against 200 times the reference lent during the search
meas tran iref_lent avg i(xmcu.xreference.vsense) from=6u to=8u
meas tran ifirst avg @l.xdut.xanalog.xls.l1[i] from=17u to=20u
let ifirst_err_pct = 100 * (abs(ifirst) / (200 * abs(iref_lent)) - 1)
echo "ifirst_err_pct = $&ifirst_err_pct"

meas tran isupply avg i(xsupply.vsource) from=17u to=20u
let power_mw = -1e3 * isupply * vd
echo "power_mw = $&power_mw"

meas tran b5 find v(trim5) at=19u
meas tran b4 find v(trim4) at=19u
meas tran b3 find v(trim3) at=19u
meas tran b2 find v(trim2) at=19u
meas tran b1 find v(trim1) at=19u
meas tran b0 find v(trim0) at=19u
let code = 32*(b5 > vd/2) + 16*(b4 > vd/2) + 8*(b3 > vd/2) + 4*(b2 > vd/2) + 2*(b1 > vd/2) + (b0 > vd/2)
echo "code = $&code"
meas tran ok_level find v(cal_ok) at=19u
let cal_ok = ok_level > vd/2
echo "cal_ok = $&cal_ok"
.endc
.end
