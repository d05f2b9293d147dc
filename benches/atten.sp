atten: the tone injector's eight settings into the amplifier at step 0 in ac, and its drivers and their tone through vdd in short transients
.include $ROOT/spice/coil.spice
.include $ROOT/benches/parts.spice

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg

* trim_mirror's outputs at the typical code, as ideal bench sources
ilna1 vdd ilna1 dc 2m
ilna2 vdd ilna2 dc 250u
icas vdd icas dc 21u

* amplifier at step 0 as coulna_analog places it, the rf port terminated
rport rf_in 0 50
xlna vdd 0 rf_in lg_in g1 s1 d1 rf_out ilna1 ilna2 icas lna_core
xlg lg_in g1 coil ind=6.2n
xls s1 0 coil ind=1.4n
xld1 vdd d1 coil ind=8n
xld2 vdd rf_out coil ind=5n
cw_lg_in lg_in 0 20f
cw_g1 g1 0 20f
cw_d1 d1 0 30f
cw_rf_out rf_out 0 40f
xgain d1 0 0 gain_device
xdetector vdd 0 0 0 rf_out det_p det_n power_detector
xload rf_out 0 mixer_load

* the injector's output reaches the amplifier's lg_in, or a 25 ohm dummy for the transient runs: the
* dummy stands in for lg_in's load, which the settings' ratios do not depend on, since the load on x
* never changes with the setting
rcon_amp inject lg_in 1m
rcon_dummy inject dummy 1g
rdummy dummy 0 25
* the injector's supply pin on the bench supply, or on its own ideal source for the ac runs
rsupply_shared vdd vdd_inject 1m
rsupply_own own vdd_inject 1g
vown own 0 dc {vdd} ac 1

* the synthesizer's tone behind 50 ohm, a full-swing 2.44 ghz sine that the injector's gates square;
* vtone_high holds the tone pin high for the ac runs
vtone tone_sine 0 dc 0 sin({vdd/2} {vdd/2} 2.44g)
vtone_high tone_src tone_sine dc 0
rtone tone_src tone 50
vtone_en tone_en_src 0 {vdd}
rtone_en tone_en_src tone_en 1k
vdrive7 drive7_src 0 {vdd}
vdrive6 drive6_src 0 {vdd}
vdrive5 drive5_src 0 {vdd}
vdrive4 drive4_src 0 {vdd}
vdrive3 drive3_src 0 {vdd}
vdrive2 drive2_src 0 {vdd}
vdrive1 drive1_src 0 {vdd}
rdrive7 drive7_src drive7 1k
rdrive6 drive6_src drive6 1k
rdrive5 drive5_src drive5 1k
rdrive4 drive4_src drive4 1k
rdrive3 drive3_src drive3 1k
rdrive2 drive2_src drive2 1k
rdrive1 drive1_src drive1 1k
xinject vdd_inject 0 tone tone_en drive1 drive2 drive3 drive4 drive5 drive6 drive7 inject tone_injector

.control
set num_threads=1
set noaskquit
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"

* 1. the attenuator in ac, from the drivers to rf_out at step 0. The gates have no small-signal
* gain from a tone pin at a rail, so the tone pin is held high and the injector's own supply
* carries the ac: an enabled unit's plate follows the driver rail through its on pmos and a
* disabled unit's plate is held at vss, as the tone's square drive places them. The injector is
* on an ideal supply of its own here, so this is the ratio of the settings into the amplifier
* and its input network, without the tone that reaches the amplifier through vdd (part 2).
alter vtone_high dc = $vd
alter rsupply_shared r = 1g
alter rsupply_own r = 1m
set atten_worst = 0
set settings = 0
set setting = 0
while $setting le 7
  if $setting ge 1
    alter vdrive$setting dc = 0
  end
  ac lin 1 2.44g 2.44g
  let amplitude = -1
  let amplitude = vm(rf_out)
  if amplitude le 0
    echo "error: no tone at rf_out at setting $setting"
    quit 1
  end
  set ac_amplitude$setting = "$&amplitude"
  let attenuation = 20 * log10($ac_amplitude0 / amplitude)
  let error = attenuation - 2 * $setting
  echo "atten_a{$setting}_db = $&attenuation"
  if abs(error) gt abs($atten_worst)
    set atten_worst = "$&error"
  end
  let count = $settings + 1
  set settings = "$&count"
  let next_setting = $setting + 1
  set setting = "$&next_setting"
  destroy all
end
* the start value above would pass the row, so a loop cut short must stop the run
if $settings ne 8
  echo "error: $settings attenuator settings measured in ac, not 8"
  quit 1
end
echo "atten_err_worst_db = $atten_worst"

* 2. the drivers in transient on the bench supply that the amplifier shares, the injector into
* the 25 ohm dummy: the dummy's tone gives the settings as the drivers and their rail make them,
* and rf_out carries only the tone that reaches the amplifier by another path, through vdd.
* x settles in about 3 ns, the drivers' rail in about 2 ns and the tanks in less, so the last
* 5 periods of 16 ns are read.
alter vtone_high dc = 0
alter rsupply_shared r = 1m
alter rsupply_own r = 1g
alter rcon_amp r = 1g
alter rcon_dummy r = 1m
let index = 1
while index le 7
  alter vdrive{$&index} dc = $vd
  let index = index + 1
end
set drive_worst = 0
set leak_worst = 0
set settings = 0
set setting = 0
while $setting le 8
  * a ninth run at setting 7 into the amplifier gives the balance amplitude at rf_out
  if $setting = 8
    alter rcon_amp r = 1m
    alter rcon_dummy r = 1g
  else
    if $setting ge 1
      alter vdrive$setting dc = 0
    end
  end
  tran 2p 16n 0 4p
  let in_phase = v(dummy) * cos(2 * pi * 2.44e9 * time)
  let quadrature = v(dummy) * sin(2 * pi * 2.44e9 * time)
  meas tran dummy_in_phase integ in_phase from=13.95082n to=16n
  meas tran dummy_quadrature integ quadrature from=13.95082n to=16n
  let in_phase = v(rf_out) * cos(2 * pi * 2.44e9 * time)
  let quadrature = v(rf_out) * sin(2 * pi * 2.44e9 * time)
  meas tran out_in_phase integ in_phase from=13.95082n to=16n
  meas tran out_quadrature integ quadrature from=13.95082n to=16n
  let dummy_amplitude = 2 * sqrt(dummy_in_phase^2 + dummy_quadrature^2) / (16n - 13.95082n)
  let out_amplitude = 2 * sqrt(out_in_phase^2 + out_quadrature^2) / (16n - 13.95082n)
  * a dead injector or amplifier would read as no error and no leak, so it stops the run
  if $setting le 7
    if dummy_amplitude le 0
      echo "error: no tone at the dummy at setting $setting"
      quit 1
    end
  else
    if out_amplitude le 0
      echo "error: no tone at rf_out at balance"
      quit 1
    end
  end
  if $setting le 7
    set dummy$setting = "$&dummy_amplitude"
    set leak$setting = "$&out_amplitude"
    let attenuation = 20 * log10($dummy0 / dummy_amplitude)
    let error = attenuation - 2 * $setting
    echo "drive_a{$setting}_db = $&attenuation"
    if abs(error) gt abs($drive_worst)
      set drive_worst = "$&error"
    end
    if out_amplitude gt $leak_worst
      set leak_worst = "$&out_amplitude"
    end
  else
    set balance = "$&out_amplitude"
  end
  let count = $settings + 1
  set settings = "$&count"
  let next_setting = $setting + 1
  set setting = "$&next_setting"
  destroy all
end
if $settings ne 9
  echo "error: $settings transient runs, not 9"
  quit 1
end
echo "atten_drive_err_worst_db = $drive_worst"
let leak_db = 20 * log10($leak_worst / $balance)
echo "tone_leak_db = $&leak_db"
let balance_mv = 1e3 * $balance
echo "balance_mv = $&balance_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
