* lna of the model bench decks, built from its cells as in coulna_analog
* the deck defines lg, ls, ld1 and ld2 as coulna_analog sets them

* lna bias for the block runs: the stand-in for the trim mirror, at scale times the design currents
.include ../lna_bias.spice
.subckt model_bias vdd vss ilna1 ilna2 icas scale=1
xstandin vdd vss ilna1 ilna2 icas lna_bias i1={2m*scale} i2={250u*scale} i3=20u
.ends model_bias

* lna core with its coils, its own bench supply and the mixer switch gates
* the sense sources read the drain currents of both stages and the bias currents
.subckt model_lna rf_in g1 s1 d1 out vdd ilna1 ilna2 icas
xsupply vdd 0 bench_supply level={vdd}
xcore vdd 0 rf_in lg_in g1 s1 d1 out core_ilna1 core_ilna2 icas lna_core
vsense1 ilna1 core_ilna1 0
vsense2 ilna2 core_ilna2 0
xlg lg_in g1 coil ind={lg}
xls s1 0 coil ind={ls}
xld1 vdd drain1 coil ind={ld1}
vdrain1 drain1 d1 0
xld2 vdd drain2 coil ind={ld2}
vdrain2 drain2 out 0
xload out 0 mixer_load
* the wire estimates that coulna_analog puts on the lna_core ports
cw_lg_in lg_in 0 20f
cw_g1 g1 0 20f
cw_d1 d1 0 30f
cw_out out 0 40f
.ends model_lna

* gain step select: logic levels behind 1 kohm
.subckt model_levels high low
vhigh high_source 0 {vdd}
rhigh high_source high 1k
vlow low_source 0 0
rlow low_source low 1k
.ends model_levels
