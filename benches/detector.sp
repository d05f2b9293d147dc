detector: power_detector and comparator decide a 0.1 dB change of the tone at rf_out after auto-zero

.include $ROOT/benches/parts.spice

* phase b's amplitude over phase a's, set per run; the tone scale and the enable level before 20 ns
* are set for the ac run, which sees the detector enabled
.param ratio=1.011579
.param kscale=1
.param enable0=1

xsupply vdd 0 bench_supply level={vdd}
vsense_low vdd vdd_low 0
vsense_high vdd vdd_high 0
vsense_cmp vdd vdd_cmp 0

* phase a starts at 100 ns with a rising clock edge, phase b at 1100 ns, the comparator fires at 1600 ns
vclk clk_src 0 pulse(0 {vdd} 99n 2n 2n 498n 1u)
rclk clk_src clk 100

* det_en rises at 20 ns, az is high for the first half of phase a, gcmp_en through phase b
ven en_src 0 pwl(0 {vdd * enable0} 20n {vdd * enable0} 20.2n {vdd})
vaz az_src 0 pwl(0 0 101n 0 101.2n {vdd} 600n {vdd} 600.2n 0)
vgcen gcen_src 0 pwl(0 0 1101n 0 1101.2n {vdd})
ren_low en_src en_low 1k
ren_high en_src en_high 1k
raz_low az_src az_low 1k
raz_high az_src az_high 1k
rgcen_low gcen_src gcen_low 1k
rgcen_high gcen_src gcen_high 1k

* tank 2 as a 400 ohm source at vdd with the mixer on rf_out; the amplitude steps by ratio over 4 ns
* the tones are scaled by the ac run so that rf_out carries exactly 25 mv and 65 mv in phase a
.param tstep=1100n
.param trise=4n
.func shape(t) {t < tstep ? 0 : (t > tstep + trise ? 1 : 0.5 - 0.5 * cos(3.14159265 * (t - tstep) / trise))}
btone_low tone_low 0 v={vdd} + 25m / kscale * (1 + (ratio - 1) * shape(time)) * sin(2 * 3.14159265 * 2.44e9 * time)
btone_high tone_high 0 v={vdd} + 65m / kscale * (1 + (ratio - 1) * shape(time)) * sin(2 * 3.14159265 * 2.44e9 * time)
vac_low tone_low tone_low_ac 0 ac 1
rtone_low tone_low_ac rf_low 400
rtone_high tone_high rf_high 400
xmixer_low rf_low 0 mixer_load
xmixer_high rf_high 0 mixer_load

xdet_low vdd_low 0 en_low az_low rf_low outp_low outn_low power_detector
xdet_high vdd_high 0 en_high az_high rf_high outp_high outn_high power_detector

xcmp_low vdd_cmp 0 clk gcen_low outp_low outn_low gcmp_low comparator
xcmp_high vdd_cmp 0 clk gcen_high outp_high outn_high gcmp_high comparator

* next stage, the input inverter of a kit buffer
xload_low_n load_low gcmp_low 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xload_low_p load_low gcmp_low vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xload_high_n load_high gcmp_high 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xload_high_p load_high gcmp_high vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

.save v(vdd) v(rf_low) v(rf_high) v(xdet_low.vdet) v(xdet_high.vdet) i(vsense_low)
.save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(gcmp_low) v(gcmp_high)

* the trapezoidal method at a 40 ps step: gear damps the tone's amplitude, and at tt trap at 40 ps
* gave the same decisions as gear at 20 ps with the detector slopes 0.8 % higher, and trap at 20 ps
* 1.8 % higher again, so this run is no further from the converged slope than gear at 20 ps was,
* in 41,000 time points against 82,000
.option method=trap reltol=1e-4

.control
set num_threads=1

ac lin 1 2.44g 2.44g
let tone_gain = mag(v(rf_low))
set tone_scale = "$&tone_gain"
alterparam kscale=$tone_scale
alterparam enable0=0

* one run per direction of the step; results cross runs as shell variables
foreach direction 1 2
  if $direction eq 1
    alterparam ratio=1.011579
  else
    alterparam ratio=0.988553
  end
  reset
  tran 40p 1640n 0 40p
  meas tran supply avg v(vdd) from=50n to=90n
  let half = supply / 2
  meas tran tone_low pp v(rf_low) from=1000n to=1100n
  meas tran tone_high pp v(rf_high) from=1000n to=1100n
  meas tran va_low avg v(xdet_low.vdet) from=1000n to=1100n
  meas tran vb_low avg v(xdet_low.vdet) from=1500n to=1600n
  meas tran va_high avg v(xdet_high.vdet) from=1000n to=1100n
  meas tran vb_high avg v(xdet_high.vdet) from=1500n to=1600n
  meas tran p_low find v(outp_low) at=1598n
  meas tran n_low find v(outn_low) at=1598n
  meas tran p_high find v(outp_high) at=1598n
  meas tran n_high find v(outn_high) at=1598n
  meas tran out_low find v(gcmp_low) at=1635n
  meas tran out_high find v(gcmp_high) at=1635n
  meas tran on_current avg i(vsense_low) from=1000n to=1100n
  meas tran off_current avg i(vsense_low) from=5n to=15n
  if $direction eq 1
    let expected = 1
    let db = 0.1
  else
    let expected = 0
    let db = -0.1
  end
  let wrong = abs((out_low gt half) - expected) + abs((out_high gt half) - expected)
  let slope_low = (va_low - vb_low) / db * 1000
  let slope_high = (va_high - vb_high) / db * 1000
  let diff_low = (p_low - n_low) * 1000
  let diff_high = (p_high - n_high) * 1000
  let amp_low = tone_low / 2 * 1000
  let amp_high = tone_high / 2 * 1000
  let on_ua = on_current * 1e6
  let off_ua = off_current * 1e6
  echo "$direction: tone $&amp_low $&amp_high mV, vdet $&va_low $&vb_low $&va_high $&vb_high, outp-outn $&diff_low $&diff_high mV, gcmp $&out_low $&out_high"
  set wrong_$direction = "$&wrong"
  set slope_low_$direction = "$&slope_low"
  set slope_high_$direction = "$&slope_high"
  set diff_low_$direction = "$&diff_low"
  set diff_high_$direction = "$&diff_high"
  set tone_low_$direction = "$&amp_low"
  set tone_high_$direction = "$&amp_high"
  set on_ua_$direction = "$&on_ua"
  set off_ua_$direction = "$&off_ua"
end

let errors = $wrong_1 + $wrong_2
echo "detector_errors = $&errors"
echo "tone_25mv_mv = $tone_low_1"
echo "tone_65mv_mv = $tone_high_1"
echo "slope_25mv_up_mv_db = $slope_low_1"
echo "slope_25mv_down_mv_db = $slope_low_2"
echo "slope_65mv_up_mv_db = $slope_high_1"
echo "slope_65mv_down_mv_db = $slope_high_2"
echo "diff_25mv_up_mv = $diff_low_1"
echo "diff_25mv_down_mv = $diff_low_2"
echo "diff_65mv_up_mv = $diff_high_1"
echo "diff_65mv_down_mv = $diff_high_2"
echo "det_on_ua = $on_ua_1"
echo "det_off_ua = $off_ua_1"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
