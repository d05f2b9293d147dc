noise: each device's share of the added noise at step 0, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coulna_analog.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/search.spice
* sparse solver, klu gives wrong .noise results
.option sparse

xsupply vdd 0 bench_supply level={vdd}
vlevel level 0 {vdd}
rlevel level 0 1meg
xreference iref reference_enable 0 mcu_reference level={vdd}

* the port resistor is noiseless, so each device's share of the output noise is its share of f - 1
vport port 0 dc 0 ac 1
rport port rf_in 50 noisy=0
xload rf_out 0 mixer_load

xdut vdd 0 rf_in rf_out iref clk trim5 trim4 trim3 trim2 trim1 trim0
+ gzero gcode7 gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 cmp_en ref_en rep_en cmp
+ tone tone_en drive7 drive6 drive5 drive4 drive3 drive2 drive1 det_en az gcmp_en gcmp coulna_analog

.control
set noaskquit
op
noise v(rf_out) vport lin 3 2.43g 2.45g 1

* the summary goes to a file, because every printed name = value is a figure
print all > noise_summary.txt
setplot previous
let nf_spot = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
echo "noise_nf_db = $&nf_spot"
.endc
.end
