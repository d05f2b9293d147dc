beta multiplier start-up under a supply ramp

* bench supply, ramped from zero
vsupply supply 0 dc 0 pwl(0 0 1u 0 {1u + ramp_us * 1u} {vdd})
lsupply supply sl 1n
rsupply sl vdd 0.5
vcore vdd vcore 0
vlevel level 0 {vdd}
vramp ramp 0 {ramp_us}

xbias vcore 0 pbias pcas bias_core
xtrim vdd 0 pbias pcas t5 t4 t3 t2 t1 t0 ref_en rep_en iref vref vrep ilna1 ilna2 icas trim_mirror

* mid code 32 and both enables, from the ramped supply
rt5 vdd t5 200
rt4 t4 0 200
rt3 t3 0 200
rt2 t2 0 200
rt1 t1 0 200
rt0 t0 0 200
rref_en vdd ref_en 200
rrep_en vdd rep_en 200

* microcontroller reference, a pmos mirror from the bench supply
iset pset 0 10u
xpset pset pset vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpref iref pset vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* lna bias inputs
vm1 ilna1 l1 0
xd1 l1 l1 0 0 sg13_lv_nmos w=140u l=0.35u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u
xd2 ilna2 ilna2 0 0 sg13_lv_nmos w=17.5u l=0.35u ng=4 as=4.6375p ad=3.325p ps=28.37u pd=19.02u
xd3 icas icas 0 0 sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* conducting state for the reference operating point only
.nodeset v(xbias.pcore)={vdd - 0.65} v(xbias.n1)=0.2 v(pbias)={vdd - 0.65} v(pcas)=0.35

.option method=gear reltol=1e-4
.control
set num_threads=1

* the beta multiplier current is read as the voltage on its resistor

* reference operating point at the full supply
op
set run = $curplot
setplot new
set keep = $curplot
let ramp = {$run}.v(ramp)
let vfull = {$run}.v(level)
destroy $run
alter vsupply dc = $&vfull
op
set run = $curplot
setplot $keep
let final = {$run}.v(xbias.ns)
let final_lna = {$run}.i(vm1)
let final_supply = {$run}.i(vcore)
destroy $run

* ramped run
alter vsupply dc = 0
let tstop = (ramp + 10) * 1u
let tmax = 20n
tran 5n $&tstop 0 $&tmax
set run = $curplot
setplot $keep
let time = {$run}.time
let core = {$run}.v(xbias.ns)
let lna = {$run}.i(vm1)
let supply = {$run}.v(vdd)
destroy $run

* a reference point with no current would void every ratio below
if abs(final) < 1m
  let final = 1
end
if abs(final_lna) < 1u
  let final_lna = 1
end

* settling from the supply at 95 %
let points = length(time)
let t95 = -1
let index = 0
while index < points
  if t95 < 0
    if supply[index] >= 0.95 * vfull
      let t95 = time[index]
    end
  end
  let index = index + 1
end
let last_core = time[0]
let last_lna = time[0]
let index = 0
while index < points
  if abs(core[index] / final - 1) > 0.05
    let last_core = time[index]
  end
  if abs(lna[index] / final_lna - 1) > 0.05
    let last_lna = time[index]
  end
  let index = index + 1
end
let settle = (last_core - t95) * 1e6
let settle_lna = (last_lna - t95) * 1e6
if settle < 0
  let settle = 0
end
if settle_lna < 0
  let settle_lna = 0
end

* a run that never reaches the forced current fails on the whole time after the ramp
let final_err = (core[points - 1] / final - 1) * 100
if abs(final_err) > 5
  let settle = (time[points - 1] - t95) * 1e6
end
if t95 < 0
  let settle = tstop * 1e6
  let settle_lna = tstop * 1e6
end
let final_ua = final_supply * 1e6
echo "settle_us = $&settle"
echo "start_final_err_pct = $&final_err"
echo "ilna1_settle_us = $&settle_lna"
echo "ibias_core_ua = $&final_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
