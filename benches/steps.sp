steps: calibrated gain steps, an 8-bit search of each step's gain code in operating points, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/search.spice

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xreference iref reference_enable 0 mcu_reference level={vdd}

* rf port
vport port 0 dc 0 ac 1
rport port rf_in 50 noisy=0
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* gain code search, first at the corner with its own trim code, then at the other end of the
* temperature range with the trim code found there
* a trial keeps its bit while the gain is still above step 0's less 2 dB a step
* ac solves its own operating point, so no op runs before it
set trim_code = $code
set found = ( )
set cross_found = ( )
set trials = 0
set pass = 0
while $pass lt 2
  if $pass = 1
    option temp = $cross_temp
    alter vtrim5 dc = $cross_level5
    alter vtrim4 dc = $cross_level4
    alter vtrim3 dc = $cross_level3
    alter vtrim2 dc = $cross_level2
    alter vtrim1 dc = $cross_level1
    alter vtrim0 dc = $cross_level0
  end

  alter vgzero dc = $vd
  ac lin 1 2.44g 2.44g
  let gain_zero = -1000
  let gain_zero = vdb(rf_out) + 20 * log10(2)
  if gain_zero lt -500
    echo "error: no gain at step 0 in search pass $pass"
    quit 1
  end
  set search_gain0 = "$&gain_zero"
  destroy all
  alter vgzero dc = 0

  set step = 1
  while $step le 7
    let target = $search_gain0 - 2 * $step
    set target_value = "$&target"
    set code = 0
    set bit = 128
    while $bit ge 1
      let trial = $code + $bit
      set trial_value = "$&trial"
      let index = 0
      while index le 7
        let level = $vd * (floor($trial_value / 2^index) - 2 * floor($trial_value / 2^(index + 1)))
        alter vgcode{$&index} dc = $&level
        let index = index + 1
      end
      ac lin 1 2.44g 2.44g
      let gain_trial = -1000
      let gain_trial = vdb(rf_out) + 20 * log10(2)
      if gain_trial lt -500
        echo "error: no gain at trial code $trial_value of step $step"
        quit 1
      end
      if gain_trial gt $target_value
        set code = $trial_value
      end
      destroy all
      let trial_count = $trials + 1
      set trials = "$&trial_count"
      let next_bit = floor($bit / 2)
      set bit = "$&next_bit"
    end
    if $pass = 0
      set found = ( $found $code )
    else
      set cross_found = ( $cross_found $code )
    end
    let next_step = $step + 1
    set step = "$&next_step"
  end
  let next_pass = $pass + 1
  set pass = "$&next_pass"
end

* the two searches are 112 trials, so a loop cut short stops the run here
if $trials ne 112
  echo "error: $trials search trials, not 112"
  quit 1
end

* codes found at the other end of the temperature range, held at the corner with their trim code
option temp = $corner_temp
alter vgzero dc = $vd
ac lin 1 2.44g 2.44g
let gain_zero = -1000
let gain_zero = vdb(rf_out) + 20 * log10(2)
if gain_zero lt -500
  echo "error: no gain at step 0 with the other end's codes"
  quit 1
end
set cross_gain0 = "$&gain_zero"
destroy all
alter vgzero dc = 0
set cross_worst = 0
set cross_margin = 255
set cross_steps = 0
set step = 1
while $step le 7
  set code = $cross_found[$step]
  let index = 0
  while index le 7
    let level = $vd * (floor($code / 2^index) - 2 * floor($code / 2^(index + 1)))
    alter vgcode{$&index} dc = $&level
    let index = index + 1
  end
  ac lin 1 2.44g 2.44g
  let gain_now = -1000
  let gain_now = vdb(rf_out) + 20 * log10(2)
  if gain_now lt -500
    echo "error: no gain at step $step with the other end's code"
    quit 1
  end
  let error_now = $cross_gain0 - gain_now - 2 * $step
  echo "gcode_cross_s{$step} = $code"
  echo "step_err_cross_s{$step}_db = $&error_now"
  if abs(error_now) gt abs($cross_worst)
    set cross_worst = "$&error_now"
  end
  let distance = min($code, 255 - $code)
  if distance lt $cross_margin
    set cross_margin = "$&distance"
  end
  destroy all
  let count = $cross_steps + 1
  set cross_steps = "$&count"
  let next_step = $step + 1
  set step = "$&next_step"
end

* every step at its own code with the corner's trim code, across the band
let level5 = $vd * (floor($trim_code / 32) - 2 * floor($trim_code / 64))
let level4 = $vd * (floor($trim_code / 16) - 2 * floor($trim_code / 32))
let level3 = $vd * (floor($trim_code / 8) - 2 * floor($trim_code / 16))
let level2 = $vd * (floor($trim_code / 4) - 2 * floor($trim_code / 8))
let level1 = $vd * (floor($trim_code / 2) - 2 * floor($trim_code / 4))
let level0 = $vd * ($trim_code - 2 * floor($trim_code / 2))
alter vtrim5 dc = $&level5
alter vtrim4 dc = $&level4
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
set drop_min = 1000
set drop_max = -1000
set s11_worst = -1000
set error_worst = 0
set margin = 255
set drops = 0
set step = 0
while $step le 7
  if $step = 0
    alter vgzero dc = $vd
  else
    alter vgzero dc = 0
    set code = $found[$step]
    let index = 0
    while index le 7
      let level = $vd * (floor($code / 2^index) - 2 * floor($code / 2^(index + 1)))
      alter vgcode{$&index} dc = $&level
      let index = index + 1
    end
  end
  op
  let vctrl_now = v(xdut.vctrl)
  echo "vctrl_s{$step}_v = $&vctrl_now"
  ac lin 301 2.3g 2.6g
  if abs(frequency[140] - 2.44e9) > 1e3
    echo "error: 2.44 GHz is not on the frequency grid"
    quit 1
  end
  let gain_db = vdb(rf_out) + 20 * log10(2)
  let s11_db = db(2 * v(rf_in) - 1)
  let gain_now = gain_db[140]
  let s11_now = vecmax(s11_db[100,180])
  echo "gain_s{$step}_db = $&gain_now"
  echo "s11_s{$step}_db = $&s11_now"
  wrdata steps_s{$step}.txt gain_db s11_db
  if s11_now gt $s11_worst
    set s11_worst = "$&s11_now"
  end
  if $step = 0
    set gain_first = "$&gain_now"
  else
    let error_now = $gain_first - gain_now - 2 * $step
    echo "gcode_s{$step} = $code"
    echo "step_err_s{$step}_db = $&error_now"
    if abs(error_now) gt abs($error_worst)
      set error_worst = "$&error_now"
    end
    let distance = min($code, 255 - $code)
    if distance lt $margin
      set margin = "$&distance"
    end
    let drop = $gain_previous - gain_now
    let drop_count = $drops + 1
    set drops = "$&drop_count"
    if drop lt $drop_min
      set drop_min = "$&drop"
    end
    if drop gt $drop_max
      set drop_max = "$&drop"
    end
  end
  set gain_previous = "$&gain_now"
  destroy all
  let next_step = $step + 1
  set step = "$&next_step"
end

* the start values above would pass every row, so a loop cut short must stop the run
if $drops ne 7
  echo "error: $drops step drops measured, not 7"
  quit 1
end
if $cross_steps ne 7
  echo "error: $cross_steps steps measured with the other end's codes, not 7"
  quit 1
end
echo "s11_worst_db = $s11_worst"
echo "step_min_db = $drop_min"
echo "step_max_db = $drop_max"
echo "step_err_worst_db = $error_worst"
echo "gcode_margin = $margin"
echo "step_err_cross_worst_db = $cross_worst"
echo "gcode_cross_margin = $cross_margin"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
