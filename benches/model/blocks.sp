coulna model bench: lna stages and gain steps as blocks, dc, 1 mhz and 2.44 ghz
.include $ROOT/spice/coil.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/model/parts.spice

* stage 1 short-circuit current at tank 1, driven from the port
vport1 port1 0 dc 0 ac 1
rport1 port1 in1 50
xlna1 in1 g1_1 s1_1 d1_1 out1 vdd1 ilna1_1 ilna2_1 icas1 model_lna
xbias1 vdd1 0 ilna1_1 ilna2_1 icas1 model_bias
cshort1 d1_1 short1 1m
vshort1 short1 0 0

* stage 1 transconductance at 1 mhz, gate driven and source grounded
rport2 in2 0 50
xlna2 in2 g1_2 s1_2 d1_2 out2 vdd2 ilna1_2 ilna2_2 icas2 model_lna
xbias2 vdd2 0 ilna1_2 ilna2_2 icas2 model_bias
vdrive2 drive2 0 dc 0 ac 1
cdrive2 drive2 g1_2 1m
cground2 s1_2 0 1m
cshort2 d1_2 short2 1m
vshort2 short2 0 0

* tank 1 without the gain device, port terminated
rport3 in3 0 50
xlna3 in3 g1_3 s1_3 d1_3 out3 vdd3 ilna1_3 ilna2_3 icas3 model_lna
xbias3 vdd3 0 ilna1_3 ilna2_3 icas3 model_bias
iinject3 0 d1_3 dc 0 ac 1

* stage 2 short-circuit current at tank 2, driven at tank 1
rport5 in5 0 50
xlna5 in5 g1_5 s1_5 d1_5 out5 vdd5 ilna1_5 ilna2_5 icas5 model_lna
xbias5 vdd5 0 ilna1_5 ilna2_5 icas5 model_bias
vdrive5 drive5 0 dc 0 ac 1
cdrive5 drive5 d1_5 1m
cshort5 out5 short5 1m
vshort5 short5 0 0

* tank 2 with tank 1 grounded
rport6 in6 0 50
xlna6 in6 g1_6 s1_6 d1_6 out6 vdd6 ilna1_6 ilna2_6 icas6 model_lna
xbias6 vdd6 0 ilna1_6 ilna2_6 icas6 model_bias
cground6 d1_6 0 1m
iinject6 0 out6 dc 0 ac 1

* gain device on the ladder at each step, driven at tank 1
xsupply vddg 0 bench_supply level={vdd}
xlevels hi lo model_levels
xladder0 vddg 0 lo lo lo lo lo lo lo hi vctrl0 gain_ladder
xladder1 vddg 0 lo lo lo lo lo lo hi lo vctrl1 gain_ladder
xladder2 vddg 0 lo lo lo lo lo hi lo lo vctrl2 gain_ladder
xladder3 vddg 0 lo lo lo lo hi lo lo lo vctrl3 gain_ladder
xladder4 vddg 0 lo lo lo hi lo lo lo lo vctrl4 gain_ladder
xladder5 vddg 0 lo lo hi lo lo lo lo lo vctrl5 gain_ladder
xladder6 vddg 0 lo hi lo lo lo lo lo lo vctrl6 gain_ladder
xladder7 vddg 0 hi lo lo lo lo lo lo lo vctrl7 gain_ladder
xgain0 dg0 vctrl0 0 gain_device
xgain1 dg1 vctrl1 0 gain_device
xgain2 dg2 vctrl2 0 gain_device
xgain3 dg3 vctrl3 0 gain_device
xgain4 dg4 vctrl4 0 gain_device
xgain5 dg5 vctrl5 0 gain_device
xgain6 dg6 vctrl6 0 gain_device
xgain7 dg7 vctrl7 0 gain_device
vgain0 dg0 0 dc {vdd} ac 1
vgain1 dg1 0 dc {vdd} ac 1
vgain2 dg2 0 dc {vdd} ac 1
vgain3 dg3 0 dc {vdd} ac 1
vgain4 dg4 0 dc {vdd} ac 1
vgain5 dg5 0 dc {vdd} ac 1
vgain6 dg6 0 dc {vdd} ac 1
vgain7 dg7 0 dc {vdd} ac 1

.control
set num_threads=1
set noaskquit
op
if length(v(out1)) = 0
  echo "error: no operating point"
  quit 1
end

* dc currents, amperes
let stage1_current = i(v.xlna2.vdrain1)
let lna1_current = i(v.xlna2.vsense1)
let stage2_current = i(v.xlna5.vdrain2)
let lna2_current = i(v.xlna5.vsense2)
echo "stage1_current = $&stage1_current"
echo "lna1_current = $&lna1_current"
echo "stage2_current = $&stage2_current"
echo "lna2_current = $&lna2_current"
let step = 0
while step < 8
  let level = v(vctrl$&step)
  echo "vctrl$&step = $&level"
  let step = step + 1
end

* stage 1 transconductance through its cascode at 1 mhz
ac lin 1 1meg 1meg
let gm1 = mag(i(vshort2) / (v(g1_2) - v(s1_2)))
echo "gm1 = $&gm1"
destroy all

ac lin 1 2.44g 2.44g
if abs(frequency - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not the analysis point"
  quit 1
end

* stage 1, incident voltage 0.5 V
let stage1_transfer = mag(i(vshort1)) / 0.5
let input_gain = mag(v(g1_1) - v(s1_1)) / 0.5
echo "stage1_transfer = $&stage1_transfer"
echo "input_gain = $&input_gain"

* tank 1, ohms
let tank1_re = real(v(d1_3))
let tank1_im = imag(v(d1_3))
echo "tank1_re = $&tank1_re"
echo "tank1_im = $&tank1_im"

* stage 2 and tank 2
let stage2_transfer = mag(i(vshort5))
let coupling2 = mag(v(xlna5.xcore.g3))
let tank2 = mag(v(out6))
echo "stage2_transfer = $&stage2_transfer"
echo "coupling2 = $&coupling2"
echo "tank2 = $&tank2"

* gain device admittance into tank 1, siemens
let step = 0
while step < 8
  let shunt = -i(vgain$&step)
  let shunt_g = real(shunt)
  let shunt_b = imag(shunt)
  echo "shunt_g$&step = $&shunt_g"
  echo "shunt_b$&step = $&shunt_b"
  let step = step + 1
end
quit 0
.endc
.end
