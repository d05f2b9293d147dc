stab: two-port stability from 0.1 to 20 ghz at gain steps 0 and 7, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/search.spice

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xreference iref reference_enable 0 mcu_reference level={vdd}

* two-port, the output port dc-blocked off the tank, the mixer load on the output
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 rf_out 1n
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog

.control
set noaskquit

* steps 0 and 7 with the code found at the corner, then with the code found at the other end
* of the temperature range
* cases 1 to 4: corner code at steps 0 and 7, other code at steps 7 and 0
* step 7 is the gain code's last value, 255 with gzero low, the least gain the circuit can give
set cases = ( 1 2 3 4 )
set mu_values = ( )
set worst_values = ( )
foreach case $cases
  if $case = 3
    alter vtrim5 dc = $cross_level5
    alter vtrim4 dc = $cross_level4
    alter vtrim3 dc = $cross_level3
    alter vtrim2 dc = $cross_level2
    alter vtrim1 dc = $cross_level1
    alter vtrim0 dc = $cross_level0
  end
  if $case = 2
    alter vgzero dc = 0
    alter vgcode7 dc = $vd
    alter vgcode6 dc = $vd
    alter vgcode5 dc = $vd
    alter vgcode4 dc = $vd
    alter vgcode3 dc = $vd
    alter vgcode2 dc = $vd
    alter vgcode1 dc = $vd
    alter vgcode0 dc = $vd
  end
  if $case = 4
    alter vgzero dc = $vd
  end
  op
  sp dec 100 0.1g 20g
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2 * s_2_1))
  let mu_case = vecmin(mu)
  let index = 0
  let worst_at = 0
  while index lt length(mu)
    if mu[index] le mu_case
      let worst_at = real(frequency[index]) / 1e9
    end
    let index = index + 1
  end
  set mu_values = ( $mu_values "$&mu_case" )
  set worst_values = ( $worst_values "$&worst_at" )
  destroy all
end

let mu_min = min($mu_values[1], $mu_values[2])
let mu_cross = min($mu_values[3], $mu_values[4])
echo "mu_min = $&mu_min"
echo "mu_step0 = $mu_values[1]"
echo "mu_step7 = $mu_values[2]"
echo "mu_cross = $&mu_cross"
echo "mu_step0_ghz = $worst_values[1]"
echo "mu_step7_ghz = $worst_values[2]"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
