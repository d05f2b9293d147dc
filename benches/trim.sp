trim mirror: replica against lna copies over the code range

* bench supply
vsupply supply 0 {vdd}
lsupply supply sl 1n
rsupply sl vdd 0.5
vlogic vhi 0 {vdd}
vcore vdd vcore 0
vtrim vdd vtrim 0

xbias vcore 0 pbias pcas bias_core
xtrim vtrim 0 pbias pcas t5 t4 t3 t2 t1 t0 ref_en rep_en iref vref vrep ilna1 ilna2 icas trim_mirror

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

* stage-1 diode stack near 0.55 V, forced for the headroom runs
vm1 ilna1 l1 0
xd1 l1 l1 0 0 sg13_lv_nmos w=140u l=0.35u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u
rforce l1 lforce 1e12
vforce lforce 0 0.65

* stage-2 diode and the cascode bias input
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
let irep = vector(64)
let ilna = vector(64)
let code = 0
while code lt 64
  let bits = code
  let k = 0
  while k lt 6
    let bit = bits - 2 * floor(bits / 2)
    let level = bit * vhigh
    alter vt$&k dc = $&level
    let bits = floor(bits / 2)
    let k = k + 1
  end
  op
  set run = $curplot
  setplot $keep
  let irep[code] = {$run}.i(vmref) * {$run}.v(vrep) / {$run}.v(vref)
  let ilna[code] = {$run}.i(vm1)
  if code = 22
    let ilna2_22 = {$run}.i(vm2)
    let icas_22 = {$run}.i(vm3)
    let v1_22 = {$run}.v(l1)
    let vrep_22 = {$run}.v(vrep)
    let icore = {$run}.i(vcore)
    let itrim_22 = {$run}.i(vtrim)
    destroy $run

    * after the search both enables are low and the code holds
    alter vref_en dc = 0
    alter vrep_en dc = 0
    op
    set run = $curplot
    setplot $keep
    let itrim_idle = {$run}.i(vtrim)
    let ilna_idle = {$run}.i(vm1)
    alter vref_en dc = $&vhigh
    alter vrep_en dc = $&vhigh
  end
  destroy $run
  let code = code + 1
end

* replica current and copy ratio at three codes
let base = 30
let ratio0 = ilna[0] / irep[0] / (200 * (base + 0.5) / base) - 1
let ratio22 = ilna[22] / irep[22] / (200 * (base + 22.5) / (base + 22)) - 1
let ratio63 = ilna[63] / irep[63] / (200 * (base + 63.5) / (base + 63)) - 1
let irep0 = irep[0] * 1e6
let irep22 = irep[22] * 1e6
let irep63 = irep[63] * 1e6
echo "irep_c0_ua = $&irep0"
echo "irep_c22_ua = $&irep22"
echo "irep_c63_ua = $&irep63"
let err0 = ratio0 * 100
let err22 = ratio22 * 100
let err63 = ratio63 * 100
echo "ratio_err_c0_pct = $&err0"
echo "ratio_err_c22_pct = $&err22"
echo "ratio_err_c63_pct = $&err63"

* adjacent-code steps of ilna1 in units of the mean step
let unit = (ilna[63] - ilna[0]) / 63
let step_min = 10
let step_max = -10
let code = 0
while code lt 63
  let step = (ilna[code + 1] - ilna[code]) / unit
  if step lt step_min
    let step_min = step
  end
  if step gt step_max
    let step_max = step
  end
  let code = code + 1
end
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"

* code where the replica reaches the 10 uA reference
let trip = -1
let code = 0
while code lt 63
  if trip lt 0
    if irep[code + 1] ge 10u
      if irep[code] lt 10u
        let trip = code + (10u - irep[code]) / (irep[code + 1] - irep[code])
      end
    end
  end
  let code = code + 1
end
if irep[0] ge 10u
  let trip = 0
end
if irep[63] lt 10u
  let trip = 63
end
echo "trip_code = $&trip"

* bias currents at code 22
let ibias = icore * 1e6
let i2 = ilna2_22 * 1e6
let i3 = icas_22 * 1e6
let i1 = ilna[22] * 1e3
echo "ibias_core_ua = $&ibias"
echo "ilna1_c22_ma = $&i1"
echo "ilna2_c22_ua = $&i2"
echo "icas_ua = $&i3"
echo "vl1_c22_v = $&v1_22"
echo "vrep_c22_v = $&vrep_22"

* trim_mirror supply at code 22, during the search and after it
let isearch = itrim_22 * 1e6
let iidle = itrim_idle * 1e6
let idle_shift = (ilna_idle / ilna[22] - 1) * 100
echo "itrim_search_ua = $&isearch"
echo "itrim_idle_ua = $&iidle"
echo "ilna1_idle_shift_pct = $&idle_shift"

* headroom at code 63, output forced to 0.65 V and 0.45 V
alter rforce = 1m
alter vforce dc = 0.65
op
set run = $curplot
setplot $keep
let ihigh = {$run}.i(vm1)
alter vforce dc = 0.45
op
set run = $curplot
setplot $keep
let ilow = {$run}.i(vm1)
let headroom = (ihigh / ilow - 1) * 100
echo "headroom_err_pct = $&headroom"
.endc
.end
