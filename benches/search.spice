* logic-level drive of coulna_analog for the rf benches, and the trim search in operating points
* the deck instantiates coulna_analog as xdut on the nets below and defines vlevel at {vdd}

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

vgzero gzero_src 0 {vdd}
vgcode7 gcode7_src 0 0
vgcode6 gcode6_src 0 0
vgcode5 gcode5_src 0 0
vgcode4 gcode4_src 0 0
vgcode3 gcode3_src 0 0
vgcode2 gcode2_src 0 0
vgcode1 gcode1_src 0 0
vgcode0 gcode0_src 0 0
rgzero gzero_src gzero 1k
rgcode7 gcode7_src gcode7 1k
rgcode6 gcode6_src gcode6 1k
rgcode5 gcode5_src gcode5 1k
rgcode4 gcode4_src gcode4 1k
rgcode3 gcode3_src gcode3 1k
rgcode2 gcode2_src gcode2 1k
rgcode1 gcode1_src gcode1 1k
rgcode0 gcode0_src gcode0 1k

* enables held as during the search, the clock low
vref_en ref_en_src 0 {vdd}
vrep_en rep_en_src 0 {vdd}
vcmp_en cmp_en_src 0 0
vclk clk_src 0 0
rref_en ref_en_src ref_en 1k
rrep_en rep_en_src rep_en 1k
rcmp_en cmp_en_src cmp_en 1k
rclk clk_src clk 1k
vreference_enable reference_enable 0 {vdd}

* gain calibration idle: tone stopped, injector, detector and second comparator off
vtone tone_src 0 dc 0 sin(0 0 2.44g)
rtone tone_src tone 50
vtone_en tone_en_src 0 0
rtone_en tone_en_src tone_en 1k
vdrive7 drive7_src 0 0
vdrive6 drive6_src 0 0
vdrive5 drive5_src 0 0
vdrive4 drive4_src 0 0
vdrive3 drive3_src 0 0
vdrive2 drive2_src 0 0
vdrive1 drive1_src 0 0
rdrive7 drive7_src drive7 1k
rdrive6 drive6_src drive6 1k
rdrive5 drive5_src drive5 1k
rdrive4 drive4_src drive4 1k
rdrive3 drive3_src drive3 1k
rdrive2 drive2_src drive2 1k
rdrive1 drive1_src drive1 1k
vdet_en det_en_src 0 0
rdet_en det_en_src det_en 1k
vaz az_src 0 0
raz az_src az 1k
vgcmp_en gcmp_en_src 0 0
rgcmp_en gcmp_en_src gcmp_en 1k

* temperature probe for the control script only
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
set num_threads=1
* every operating point of these benches failed ngspice's first 100 plain Newton iterations and then
* converged by gmin stepping, so they go to gmin stepping at once: at tt the rf bench gave the same
* figures in 33 s of CPU against 38 s, and the steps bench the same codes
option noopiter
* values cross analyses as shell variables, because each analysis makes a new current plot
let vd_vector = @vlevel[dc]
set vd = "$&vd_vector"
set typical_code = 22

op
let corner_temp_vector = v(temperature)
set corner_temp = "$&corner_temp_vector"
set cross_temp = 85
if $corner_temp ge 27
  set cross_temp = -40
end

set pass = 0
while $pass lt 2
  if $pass = 0
    option temp = $cross_temp
  else
    option temp = $corner_temp
  end
  set code = 0
  set bit = 32
  while $bit ge 1
    let trial = $code + $bit
    let level5 = $vd * (floor(trial / 32) - 2 * floor(trial / 64))
    let level4 = $vd * (floor(trial / 16) - 2 * floor(trial / 32))
    let level3 = $vd * (floor(trial / 8) - 2 * floor(trial / 16))
    let level2 = $vd * (floor(trial / 4) - 2 * floor(trial / 8))
    let level1 = $vd * (floor(trial / 2) - 2 * floor(trial / 4))
    let level0 = $vd * (trial - 2 * floor(trial / 2))
    alter vtrim5 dc = $&level5
    alter vtrim4 dc = $&level4
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
    set trial_value = "$&trial"
    op
    * read through let, so a missing node stops the run instead of reading as false
    let vrep_now = v(xdut.vrep)
    let vref_now = v(xdut.vref)
    if vrep_now lt vref_now
      set code = $trial_value
    end
    let next_bit = floor($bit / 2)
    set bit = "$&next_bit"
  end
  if $code = 0
    set code = $typical_code
  end
  if $code = 63
    set code = $typical_code
  end
  if $pass = 0
    set cross_code = $code
  end
  let next_pass = $pass + 1
  set pass = "$&next_pass"
end
echo "search_code = $code"
echo "search_cross_code = $cross_code"

* trim levels of the other end's code, for the decks that hold it at the corner
let cross_bit = 5
while cross_bit ge 0
  let cross_level = $vd * (floor($cross_code / 2^cross_bit) - 2 * floor($cross_code / 2^(cross_bit + 1)))
  set cross_level{$&cross_bit} = "$&cross_level"
  let cross_bit = cross_bit - 1
end

* hold the code found at the corner and release the reference, as after done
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
alter vref_en dc = 0
alter vrep_en dc = 0
alter vreference_enable dc = 0
.endc
