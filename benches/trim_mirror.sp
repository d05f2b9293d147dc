trim_mirror alone: first lna copy against the replica at the code that the search finds

* bench supply
vsupply supply 0 {vdd}
lsupply supply sl 1n
rsupply sl vdd 0.5
vlogic vhi 0 {vdd}

* bias_core as in coulna_analog, so pbias and pcas follow the corner
.include $ROOT/build/xschem/bias_core.spice
xbias vdd 0 pbias pcas bias_core
xtrim vdd 0 pbias pcas t5 t4 t3 t2 t1 t0 ref_en rep_en iref vref vrep ilna1 ilna2 icas trim_mirror

* code and enables, from logic-level sources with their output resistance
vt5 t5s 0 0
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt5 t5s t5 200
rt4 t4s t4 200
rt3 t3s t3 200
rt2 t2s t2 200
rt1 t1s t1 200
rt0 t0s t0 200
vref_en ref_ens 0 {vdd}
vrep_en rep_ens 0 {vdd}
rref_en ref_ens ref_en 200
rrep_en rep_ens rep_en 200

* microcontroller reference, a pmos mirror from the bench supply
iset pset 0 10u
xpset pset pset vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpref irefs pset vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vmref irefs iref 0

* loads: stage-1 diode, stage-2 diode and the cascode bias input
vm1 ilna1 l1 0
xd1 l1 l1 0 0 sg13_lv_nmos w=140u l=0.35u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u
vm2 ilna2 l2 0
xd2 l2 l2 0 0 sg13_lv_nmos w=17.5u l=0.35u ng=4 as=4.6375p ad=3.325p ps=28.37u pd=19.02u
vm3 icas l3 0
xd3 l3 l3 0 0 sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
set run = $curplot
setplot new
set keep = $curplot
let vhigh = {$run}.v(vhi)
destroy $run

* search from the top bit: a bit is kept while the replica is short of 25 x iref (vrep under vref)
let code = 0
let k = 5
while k ge 0
  let weight = 2 ^ k
  let trial = code + weight
  let bits = trial
  let j = 0
  while j lt 6
    let bit = bits - 2 * floor(bits / 2)
    let level = bit * vhigh
    alter vt$&j dc = $&level
    let bits = floor(bits / 2)
    let j = j + 1
  end
  op
  set run = $curplot
  setplot $keep
  let vrep_now = {$run}.v(vrep)
  let vref_now = {$run}.v(vref)
  if vrep_now lt vref_now
    let code = trial
  end
  destroy $run
  let k = k - 1
end

* the found code, and the copy ratio there
let bits = code
let j = 0
while j lt 6
  let bit = bits - 2 * floor(bits / 2)
  let level = bit * vhigh
  alter vt$&j dc = $&level
  let bits = floor(bits / 2)
  let j = j + 1
end
op
set run = $curplot
setplot $keep
let irep = 25 * {$run}.i(vmref) * {$run}.v(vrep) / {$run}.v(vref)
let ilna = {$run}.i(vm1)
let ideal = 8 * (30 + code + 0.5) / (30 + code)
let err = (ilna / irep / ideal - 1) * 100
let irep_ua = irep * 1e6
let ilna_ma = ilna * 1e3
echo "trip_code = $&code"
echo "irep_ua = $&irep_ua"
echo "ilna1_ma = $&ilna_ma"
echo "ratio_err_pct = $&err"
.endc
.end
