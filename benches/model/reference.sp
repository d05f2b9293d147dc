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
set typical1 = $GCODE1
set typical2 = $GCODE2
set typical3 = $GCODE3
set typical4 = $GCODE4
set typical5 = $GCODE5
set typical6 = $GCODE6
set typical7 = $GCODE7
alter vgzero dc = 0
let step = 1
while step le 7
  set typical = $typical{$&step}
  let bit = 7
  while bit ge 0
    let level = $vd * (floor($typical / 2^bit) - 2 * floor($typical / 2^(bit + 1)))
    alter vgcode{$&bit} dc = $&level
    let bit = bit - 1
  end
  op
  ac lin 1 2.44g 2.44g
  let gain = db(2 * v(rf_out))
  echo "ref_gain_s{$&step}_db = $&gain"
  if step = 7
    echo "ref_gain_min_db = $&gain"
  end
  destroy all
  let step = step + 1
end
quit 0
.endc
.end
