coulna model bench: beta multiplier and trim mirror into the lna, at three codes
.include $ROOT/spice/coil.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/model/parts.spice

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xbias vdd 0 pbias pcas bias_core
xtrim vdd 0 pbias pcas trim5 trim4 trim3 trim2 trim1 trim0 ref_en rep_en iref vref vrep
+ ilna1 ilna2 icas trim_mirror
xreference iref reference_enable 0 mcu_reference level={vdd}
vreference_enable reference_enable 0 {vdd}

* the lna as the mirror's load, port terminated
rport rf_in 0 50
xlna rf_in g1 s1 d1 out vdd_lna ilna1 ilna2 icas model_lna

* code and enables behind 1 kohm
vtrim5 trim5_src 0 0
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vref_en ref_en_src 0 {vdd}
vrep_en rep_en_src 0 {vdd}
rref_en ref_en_src ref_en 1k
rrep_en rep_en_src rep_en 1k

* the beta multiplier's resistor alone, at the corner and 10 K above it
vres_cold res_cold 0 0.05
xres_cold res_cold 0 0 rppd w=$BIAS_W l=$BIAS_L b=$BIAS_B m=1
vres_warm res_warm 0 0.05
xres_warm res_warm 0 0 rppd w=$BIAS_W l=$BIAS_L b=$BIAS_B m=1 trise=10

.control
set num_threads=1
set noaskquit
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
foreach code 0 22 63
  let level5 = $vd * (floor($code / 32) - 2 * floor($code / 64))
  let level4 = $vd * (floor($code / 16) - 2 * floor($code / 32))
  let level3 = $vd * (floor($code / 8) - 2 * floor($code / 16))
  let level2 = $vd * (floor($code / 4) - 2 * floor($code / 8))
  let level1 = $vd * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = $vd * ($code - 2 * floor($code / 2))
  alter vtrim5 dc = $&level5
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  if length(v(vrep)) = 0
    echo "error: no operating point"
    quit 1
  end
  * the replica current, read as the reference current scaled by vrep over vref (R_rep equals R_ref)
  let replica = i(v.xreference.vsense) * v(vrep) / v(vref)
  let lna1 = i(v.xlna.vsense1)
  let lna2 = i(v.xlna.vsense2)
  echo "replica_c$code = $&replica"
  echo "lna1_c$code = $&lna1"
  echo "lna2_c$code = $&lna2"
  if $code = 22
    let core_voltage = v(xbias.$BIAS_NODE)
    let reference = i(v.xreference.vsense)
    let ref_res = v(vref) / reference
    let res_cold = -0.05 / i(vres_cold)
    let res_warm = -0.05 / i(vres_warm)
    echo "core_voltage = $&core_voltage"
    echo "reference_current = $&reference"
    echo "ref_res = $&ref_res"
    echo "bias_res = $&res_cold"
    echo "bias_res_warm = $&res_warm"
  end
  destroy all
end
quit 0
.endc
.end
