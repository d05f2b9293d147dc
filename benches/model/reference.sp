coulna model bench: transistor gain at 2.44 ghz, gain steps 0 and 7, on the rf bench's circuit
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
let stage1_current = v(xdut.s1) / v(ls_dc)
echo "ref_stage1_current = $&stage1_current"
ac lin 1 2.44g 2.44g
if abs(frequency - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not the analysis point"
  quit 1
end
* incident voltage is half the port's open-circuit 1 V
let gain0 = db(2 * v(rf_out))
echo "ref_gain_max_db = $&gain0"
destroy all

* step 7
alter vgsel0 dc = 0
alter vgsel7 dc = $vd
op
ac lin 1 2.44g 2.44g
let gain7 = db(2 * v(rf_out))
echo "ref_gain_min_db = $&gain7"
quit 0
.endc
.end
