lna_core: gain at 2.44 GHz and input match of the lna core alone, with bench bias currents
.include $ROOT/spice/coil.spice
.include $ROOT/benches/parts.spice

xsupply vdd 0 bench_supply level={vdd}

* trim_mirror's outputs at the typical code, as ideal bench sources
ilna1 vdd ilna1 dc 2m
ilna2 vdd ilna2 dc 250u
icas vdd icas dc 21u

* rf port, incident voltage is half the source voltage
vport port 0 dc 0 ac 1
rport port rf_in 50
xload out 0 mixer_load

xdut vdd 0 rf_in lg_in g1 s1 d1 out ilna1 ilna2 icas lna_core
xlg lg_in g1 coil ind=6.2n
xls s1 0 coil ind=1.4n
xld1 vdd d1 coil ind=8n
xld2 vdd out coil ind=5n

.control
set num_threads=1
set noaskquit
op
let stage1_ma = 1e3 * i(l.xls.l1)
echo "stage1_ma = $&stage1_ma"
ac lin 301 2.3g 2.6g
if abs(frequency[140] - 2.44e9) > 1e3
  echo "error: 2.44 GHz is not on the frequency grid"
  quit 1
end
let gain_db = vdb(out)[140] + 20 * log10(2)
let s11_curve = db(2 * v(rf_in) - 1)
let s11_db = vecmax(s11_curve[100,180])
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
.endc
.end
