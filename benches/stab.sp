coulna stab bench: edwards-sinsky mu from 0.1 to 20 GHz at gain steps 0 and 7
.include $ROOT/spice/coil.spice
.include $ROOT/benches/lna_bias.spice

.param lg=6.2n ls=1.4n ld1=4n ld2=5n
.param sel0=1 sel1=0 sel2=0 sel3=0 sel4=0 sel5=0 sel6=0 sel7=0

* bench supply
vsupply supply 0 {vdd}
lsupply supply vdd_feed 1n
rsupply vdd_feed vdd 0.5

* dut
xcore vdd 0 rf_in lg_in g1 s1 d1 rf_out ilna1 ilna2 icas lna_core
xlg lg_in g1 coil ind={lg}
xls s1 0 coil ind={ls}
xld1 vdd d1 coil ind={ld1}
xld2 vdd rf_out coil ind={ld2}
xgain d1 vctrl 0 gain_device
xladder vdd 0 gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0 vctrl gain_ladder
xbias vdd 0 ilna1 ilna2 icas lna_bias i1=2m i2=250u i3=20u

* gain step select
vsel0 sel0 0 {vdd*sel0}
vsel1 sel1 0 {vdd*sel1}
vsel2 sel2 0 {vdd*sel2}
vsel3 sel3 0 {vdd*sel3}
vsel4 sel4 0 {vdd*sel4}
vsel5 sel5 0 {vdd*sel5}
vsel6 sel6 0 {vdd*sel6}
vsel7 sel7 0 {vdd*sel7}
rsel0 sel0 gsel0 1k
rsel1 sel1 gsel1 1k
rsel2 sel2 gsel2 1k
rsel3 sel3 gsel3 1k
rsel4 sel4 gsel4 1k
rsel5 sel5 gsel5 1k
rsel6 sel6 gsel6 1k
rsel7 sel7 gsel7 1k

* two-port, output port dc-blocked off the tank
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 rf_out 1n

* mixer switch gates
xmix1 mix1 rf_out mix1 0 sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmix2 mix2 rf_out mix2 0 sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
rmix1 mix1 mixbias 100
rmix2 mix2 mixbias 100
vmix mixbias 0 0.6

.control
set num_threads=1
set noaskquit

* step 0
op
sp dec 100 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*(real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2*s_2_1))
let mu0 = vecmin(mu)
set mu0_value = "$&mu0"

* step 7
alterparam sel0=0
alterparam sel7=1
reset
op
sp dec 100 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*(real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2*s_2_1))
let mu7 = vecmin(mu)
set mu7_value = "$&mu7"

let mu_min = min($mu0_value, $mu7_value)
echo "mu_min = $&mu_min"
echo "mu_step0 = $mu0_value"
echo "mu_step7 = $mu7_value"
.endc
.end
