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
+ gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 cmp_en ref_en rep_en cmp coulna_analog

.control
set noaskquit

* step 0
op
sp dec 100 0.1g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2 * s_2_1))
let mu0 = vecmin(mu)
set mu0_value = "$&mu0"
destroy all

* step 7
alter vgsel0 dc = 0
alter vgsel7 dc = $vd
op
sp dec 100 0.1g 20g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2 * s_2_1))
let mu7 = vecmin(mu)
set mu7_value = "$&mu7"

let mu_min = min($mu0_value, $mu7_value)
echo "mu_min = $&mu_min"
echo "mu_step0 = $mu0_value"
echo "mu_step7 = $mu7_value"
.endc
.end
