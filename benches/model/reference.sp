coulna model bench: transistor gain at 2.44 ghz at every gain step, on the rf bench's circuit
* the rf bench's netlist and its trim search are placed above this line by model.sh

.control
set num_threads=1
set noaskquit
echo "ref_code = $code"

* step 0 with the code found at the corner
op
if length(v(rf_out)) = 0
  echo "error: no operating point"
  quit 1
end
let stage1_current = i(l.xdut.xls.l1)
echo "ref_stage1_current = $&stage1_current"
ac lin 1 2.44g 2.44g
if abs(frequency - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not the analysis point"
  quit 1
end
* incident voltage is half the port's open-circuit 1 V
let gain0 = db(2 * v(rf_out))
echo "ref_gain_max_db = $&gain0"
echo "ref_gain_s0_db = $&gain0"
destroy all

* steps 1 to 7 at the controller's typical codes, which model.sh puts in place of $GCODE
set typicals = ( $GCODE1 $GCODE2 $GCODE3 $GCODE4 $GCODE5 $GCODE6 $GCODE7 )
alter vgzero dc = 0
set step = 1
while $step le 7
  set typical = $typicals[$step]
  set bit = 7
  while $bit ge 0
    let level = $vd * (floor($typical / 2^$bit) - 2 * floor($typical / 2^($bit + 1)))
    alter vgcode$bit dc = $&level
    let next_bit = $bit - 1
    set bit = "$&next_bit"
  end
  ac lin 1 2.44g 2.44g
  let gain = db(2 * v(rf_out))
  echo "ref_gain_s{$step}_db = $&gain"
  if $step = 7
    echo "ref_gain_min_db = $&gain"
  end
  destroy all
  let next_step = $step + 1
  set step = "$&next_step"
end
quit 0
.endc
.end
