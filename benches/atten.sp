atten: the tone injector's eight settings from the tone pin to rf_out at step 0, in short transients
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

* the synthesizer's tone behind 50 ohm, a full-swing 2.44 ghz sine that the injector's gates square
vtone tone_src 0 dc 0 sin({vdd/2} {vdd/2} 2.44g)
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
xinject vdd 0 tone tone_en drive1 drive2 drive3 drive4 drive5 drive6 drive7 lg_in tone_injector

.control
set num_threads=1
set noaskquit

* setting a drives every line above a; x settles in about 3 ns and the tanks in less,
* so the last 5 periods of 16 ns are read
set atten_worst = 0
set settings = 0
set setting = 0
while $setting le 7
  if $setting ge 1
    alter vdrive$setting dc = 0
  end
  tran 2p 16n 0 4p
  let in_phase = v(rf_out) * cos(2 * pi * 2.44e9 * time)
  let quadrature = v(rf_out) * sin(2 * pi * 2.44e9 * time)
  meas tran sum_in_phase integ in_phase from=13.95082n to=16n
  meas tran sum_quadrature integ quadrature from=13.95082n to=16n
  let amplitude = 2 * sqrt(sum_in_phase^2 + sum_quadrature^2) / (16n - 13.95082n)
  set amplitude$setting = "$&amplitude"
  let attenuation = 20 * log10($amplitude0 / amplitude)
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
  echo "error: $settings attenuator settings measured, not 8"
  quit 1
end
let balance = 1e3 * $amplitude7
echo "atten_err_worst_db = $atten_worst"
echo "balance_mv = $&balance"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
