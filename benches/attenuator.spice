* the tone injector's eight settings at step 0, from the tone pin to rf_out, in short transients
* the deck includes this after benches/search.spice, which holds the trim code and leaves the tone idle

.control
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"

* the synthesizer's tone behind 50 ohm, a full-swing 2.44 ghz sine that the injector's gates square
let tone_half = $vd / 2
alter @vtone[sin] = [ $&tone_half $&tone_half 2.44g ]
alter vtone_en dc = $vd

* setting a drives every line above a, so the first transient drives them all
foreach line 1 2 3 4 5 6 7
  alter vdrive$line dc = $vd
end
set atten_worst = 0
set settings = 0
let setting = 0
while setting le 7
  if setting ge 1
    alter vdrive$&setting dc = 0
  end
  * x settles in about 3 ns and the tanks in less, so the last 5 periods of 16 ns are read
  tran 2p 16n 0 4p
  let in_phase = v(rf_out) * cos(2 * pi * 2.44e9 * time)
  let quadrature = v(rf_out) * sin(2 * pi * 2.44e9 * time)
  meas tran sum_in_phase integ in_phase from=13.95082n to=16n
  meas tran sum_quadrature integ quadrature from=13.95082n to=16n
  let amplitude = 2 * sqrt(sum_in_phase^2 + sum_quadrature^2) / (16n - 13.95082n)
  set amplitude{$&setting} = "$&amplitude"
  let attenuation = 20 * log10($amplitude0 / amplitude)
  let error = attenuation - 2 * setting
  set atten{$&setting} = "$&attenuation"
  echo "atten_a{$&setting}_db = $&attenuation"
  if abs(error) gt abs($atten_worst)
    set atten_worst = "$&error"
  end
  let count = $settings + 1
  set settings = "$&count"
  destroy all
  let setting = setting + 1
end
if $settings ne 8
  echo "error: $settings attenuator settings measured, not 8"
  quit 1
end
let balance = 1e3 * $amplitude7
echo "atten_err_worst_db = $atten_worst"
echo "balance_mv = $&balance"

* tone idle again for the analyses that follow
alter @vtone[sin] = [ 0 0 2.44g ]
alter vtone_en dc = 0
foreach line 1 2 3 4 5 6 7
  alter vdrive$line dc = 0
end
.endc
