steps: gain and input match at every gain step, after the trim search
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
+ gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 cmp_en ref_en rep_en cmp coulna_analog

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* one-hot select, from step 0 to step 7
set drop_min = 1000
set drop_max = -1000
set s11_worst = -1000
set drops = 0
set step = 0
while $step le 7
  alter vgsel0 dc = 0
  alter vgsel1 dc = 0
  alter vgsel2 dc = 0
  alter vgsel3 dc = 0
  alter vgsel4 dc = 0
  alter vgsel5 dc = 0
  alter vgsel6 dc = 0
  alter vgsel7 dc = 0
  alter vgsel{$step} dc = $vd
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
  if $step ge 1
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
echo "s11_worst_db = $s11_worst"
echo "step_min_db = $drop_min"
echo "step_max_db = $drop_max"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
