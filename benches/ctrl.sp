coulna_ctrl in d_cosim: search timing and code for a fixed comparator pattern

.include $ROOT/benches/parts.spice
.include $ROOT/spice/coulna_ctrl.spice

xsupply vdd 0 bench_supply level={vdd}

* clock at 1 mhz, rising at 0.5 us, with 2 ns edges behind 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 50
cclk clk 0 20f

* reset released at 2 us
vreset reset_source 0 pwl(0 0 2u 0 2.002u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* comparator pattern 1 0 1 1 0 1 (code 45), changed on the falling edges
* before edges 5 to 10 (6.5 us to 11.5 us), low outside
vcmp cmp_source 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd}
+ 10u {vdd} 10.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0)
rcmp cmp_source cmp 1k
ccmp cmp 0 20f

* gain step 5
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 {vdd}

* no gain calibration asked for, the second comparator low
vgcal gcal 0 0
vgcmp gcmp 0 0

xctrl vdd 0 clk rst_n cmp gcmp gcal gain2 gain1 gain0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ done cal_ok cmp_en ref_en rep_en
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+ tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcal_done gcal_ok
+ coulna_ctrl supply={vdd}

.control
set num_threads=1
tran 5n 15u

meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
meas tran release when v(rst_n)=$&half rise=1
meas tran finish when v(done)=$&half rise=1

* rising clock edges after the release, up to and including done
let edges = 0
let k = 1
while k <= 14
  meas tran edge when v(clk)=$&half rise=$&k
  if edge gt release
    if edge lt finish
      let edges = edges + 1
    end
  end
  let k = k + 1
end
echo "done_cycles = $&edges"

* held code and outputs at 14 us
meas tran t5 find v(trim5) at=14u
meas tran t4 find v(trim4) at=14u
meas tran t3 find v(trim3) at=14u
meas tran t2 find v(trim2) at=14u
meas tran t1 find v(trim1) at=14u
meas tran t0 find v(trim0) at=14u
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
echo "trim_code = $&code"
let code_error = code - 45
echo "code_error = $&code_error"

meas tran ok find v(cal_ok) at=14u
let cal_ok_level = ok gt half
echo "cal_ok = $&cal_ok_level"

meas tran ref_on find v(ref_en) at=5u
meas tran rep_on find v(rep_en) at=5u
meas tran cmp_on find v(cmp_en) at=5u
meas tran ref_off find v(ref_en) at=14u
meas tran rep_off find v(rep_en) at=14u
meas tran cmp_off find v(cmp_en) at=14u
let enable_errors = (ref_on lt half) + (rep_on lt half) + (cmp_on lt half) + (ref_off gt half) + (rep_off gt half) + (cmp_off gt half)
echo "enable_errors = $&enable_errors"

* step 5 holds its typical code, 135 (10000111), with gzero low and the gain calibration idle
let gcode_errors = 0
foreach n gcode7 gcode2 gcode1 gcode0 gcal_done
  meas tran g find v($n) at=14u
  let gcode_errors = gcode_errors + (g lt half)
end
foreach n gcode6 gcode5 gcode4 gcode3 gzero tone_en det_en gcal_ok
  meas tran g find v($n) at=14u
  let gcode_errors = gcode_errors + (g gt half)
end
echo "gcode_errors = $&gcode_errors"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
