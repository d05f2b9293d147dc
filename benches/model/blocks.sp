coulna model bench: lna stages at three biases and gain steps as blocks, dc and 2.44 ghz
.include $ROOT/spice/coil.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/model/parts.spice

* stage 1 short-circuit current at tank 1, driven from the port, at half, one and 1.5 times the design bias
vport1_0 port1_0 0 dc 0 ac 1
rport1_0 port1_0 in1_0 50
xlna1_0 in1_0 g1_1_0 s1_1_0 d1_1_0 out1_0 vdd1_0 ilna1_1_0 ilna2_1_0 icas1_0 model_lna
xbias1_0 vdd1_0 0 ilna1_1_0 ilna2_1_0 icas1_0 model_bias scale=0.5
cshort1_0 d1_1_0 short1_0 1m
vshort1_0 short1_0 0 0
vport1_1 port1_1 0 dc 0 ac 1
rport1_1 port1_1 in1_1 50
xlna1_1 in1_1 g1_1_1 s1_1_1 d1_1_1 out1_1 vdd1_1 ilna1_1_1 ilna2_1_1 icas1_1 model_lna
xbias1_1 vdd1_1 0 ilna1_1_1 ilna2_1_1 icas1_1 model_bias scale=1
cshort1_1 d1_1_1 short1_1 1m
vshort1_1 short1_1 0 0
vport1_2 port1_2 0 dc 0 ac 1
rport1_2 port1_2 in1_2 50
xlna1_2 in1_2 g1_1_2 s1_1_2 d1_1_2 out1_2 vdd1_2 ilna1_1_2 ilna2_1_2 icas1_2 model_lna
xbias1_2 vdd1_2 0 ilna1_1_2 ilna2_1_2 icas1_2 model_bias scale=1.5
cshort1_2 d1_1_2 short1_2 1m
vshort1_2 short1_2 0 0

* tank 1 without the gain device, port terminated
rport3 in3 0 50
xlna3 in3 g1_3 s1_3 d1_3 out3 vdd3 ilna1_3 ilna2_3 icas3 model_lna
xbias3 vdd3 0 ilna1_3 ilna2_3 icas3 model_bias
iinject3 0 d1_3 dc 0 ac 1

* stage 2 short-circuit current at tank 2, driven at tank 1, at the same three biases
rport5_0 in5_0 0 50
xlna5_0 in5_0 g1_5_0 s1_5_0 d1_5_0 out5_0 vdd5_0 ilna1_5_0 ilna2_5_0 icas5_0 model_lna
xbias5_0 vdd5_0 0 ilna1_5_0 ilna2_5_0 icas5_0 model_bias scale=0.5
vdrive5_0 drive5_0 0 dc 0 ac 1
cdrive5_0 drive5_0 d1_5_0 1m
cshort5_0 out5_0 short5_0 1m
vshort5_0 short5_0 0 0
rport5_1 in5_1 0 50
xlna5_1 in5_1 g1_5_1 s1_5_1 d1_5_1 out5_1 vdd5_1 ilna1_5_1 ilna2_5_1 icas5_1 model_lna
xbias5_1 vdd5_1 0 ilna1_5_1 ilna2_5_1 icas5_1 model_bias scale=1
vdrive5_1 drive5_1 0 dc 0 ac 1
cdrive5_1 drive5_1 d1_5_1 1m
cshort5_1 out5_1 short5_1 1m
vshort5_1 short5_1 0 0
rport5_2 in5_2 0 50
xlna5_2 in5_2 g1_5_2 s1_5_2 d1_5_2 out5_2 vdd5_2 ilna1_5_2 ilna2_5_2 icas5_2 model_lna
xbias5_2 vdd5_2 0 ilna1_5_2 ilna2_5_2 icas5_2 model_bias scale=1.5
vdrive5_2 drive5_2 0 dc 0 ac 1
cdrive5_2 drive5_2 d1_5_2 1m
cshort5_2 out5_2 short5_2 1m
vshort5_2 short5_2 0 0

* tank 2 with tank 1 grounded
rport6 in6 0 50
xlna6 in6 g1_6 s1_6 d1_6 out6 vdd6 ilna1_6 ilna2_6 icas6 model_lna
xbias6 vdd6 0 ilna1_6 ilna2_6 icas6 model_bias
cground6 d1_6 0 1m
iinject6 0 out6 dc 0 ac 1

* gain device on the gain dac at each step's typical code, driven at tank 1
* model.sh puts each typical code of the controller in place of its $GCODE_BITS as hi and lo
xsupply vddg 0 bench_supply level={vdd}
xlevels hi lo model_levels
xdac0 vddg 0 hi lo lo lo lo lo lo lo lo vctrl0 gain_dac
xdac1 vddg 0 lo $GCODE_BITS1 vctrl1 gain_dac
xdac2 vddg 0 lo $GCODE_BITS2 vctrl2 gain_dac
xdac3 vddg 0 lo $GCODE_BITS3 vctrl3 gain_dac
xdac4 vddg 0 lo $GCODE_BITS4 vctrl4 gain_dac
xdac5 vddg 0 lo $GCODE_BITS5 vctrl5 gain_dac
xdac6 vddg 0 lo $GCODE_BITS6 vctrl6 gain_dac
xdac7 vddg 0 lo $GCODE_BITS7 vctrl7 gain_dac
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
if length(v(out1_1)) = 0
  echo "error: no operating point"
  quit 1
end

* dc currents, amperes
let stage1_current0 = i(v.xlna1_0.vdrain1)
let stage1_current1 = i(v.xlna1_1.vdrain1)
let stage1_current2 = i(v.xlna1_2.vdrain1)
let lna1_current = i(v.xlna1_1.vsense1)
let stage2_current0 = i(v.xlna5_0.vdrain2)
let stage2_current1 = i(v.xlna5_1.vdrain2)
let stage2_current2 = i(v.xlna5_2.vdrain2)
let lna2_current = i(v.xlna5_1.vsense2)
echo "stage1_current0 = $&stage1_current0"
echo "stage1_current1 = $&stage1_current1"
echo "stage1_current2 = $&stage1_current2"
echo "lna1_current = $&lna1_current"
echo "stage2_current0 = $&stage2_current0"
echo "stage2_current1 = $&stage2_current1"
echo "stage2_current2 = $&stage2_current2"
echo "lna2_current = $&lna2_current"
let step = 0
while step < 8
  let level = v(vctrl$&step)
  echo "vctrl$&step = $&level"
  let step = step + 1
end

ac lin 1 2.44g 2.44g
if abs(frequency - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not the analysis point"
  quit 1
end

* stage 1 short-circuit current per volt incident, which is half the port's open-circuit 1 V
let stage1_transfer0 = mag(i(vshort1_0)) / 0.5
let stage1_transfer1 = mag(i(vshort1_1)) / 0.5
let stage1_transfer2 = mag(i(vshort1_2)) / 0.5
echo "stage1_transfer0 = $&stage1_transfer0"
echo "stage1_transfer1 = $&stage1_transfer1"
echo "stage1_transfer2 = $&stage1_transfer2"

* tank 1, ohms
let tank1_re = real(v(d1_3))
let tank1_im = imag(v(d1_3))
echo "tank1_re = $&tank1_re"
echo "tank1_im = $&tank1_im"

* stage 2 short-circuit current per volt at tank 1, and tank 2
let stage2_transfer0 = mag(i(vshort5_0))
let stage2_transfer1 = mag(i(vshort5_1))
let stage2_transfer2 = mag(i(vshort5_2))
let tank2 = mag(v(out6))
echo "stage2_transfer0 = $&stage2_transfer0"
echo "stage2_transfer1 = $&stage2_transfer1"
echo "stage2_transfer2 = $&stage2_transfer2"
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
