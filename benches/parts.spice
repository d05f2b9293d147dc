* bench parts shared by the decks; none of them is part of coulna

* supply: ideal source behind 1 nh and 0.5 ohm
.subckt bench_supply vdd vss level=1.2
vsource top vss {level}
rseries top mid 0.5
lseries mid vdd 1n
.ends bench_supply

* the same supply ramped from 0 v at power-up; operating points still see the full level
.subckt bench_supply_ramp vdd vss level=1.2 ramp=1u
vsource top vss dc {level} pwl(0 0 {ramp} {level})
rseries top mid 0.5
lseries mid vdd 1n
.ends bench_supply_ramp

* passive-mixer switch pair: gates on the lna output, channels at 0.6 v through 100 ohm
.subckt mixer_load rf vss
vmid mid vss 0.6
rdrain1 drain1 mid 100
rsource1 source1 mid 100
xswitch1 drain1 rf source1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=2.0p ad=1.9p ps=14.7u pd=11.5u
rdrain2 drain2 mid 100
rsource2 source2 mid 100
xswitch2 drain2 rf source2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=2.0p ad=1.9p ps=14.7u pd=11.5u
.ends mixer_load

* microcontroller reference: its trimmed 10 ua copied by a pmos mirror, sourcing while enable is high
* the mirror has its own rail, so the supply power of coulna leaves it out
* cpin is the source's output capacitance and its route to the iref pin, the largest the datasheet allows
.subckt mcu_reference pin enable vss level=1.2 cpin=3p
vmcu rail vss {level}
iset gate vss 10u
xdiode gate gate rail rail sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout drain gate rail rail sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoff gate enable rail rail sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsense drain pin 0
croute pin vss {cpin}
.ends mcu_reference

* microcontroller: clock and reset behind 100 ohm, gain step, gcal and the tone, and the reference lent until one edge after done
* rising clock edges at 1.5 us, 2.5 us and on, 2 ns ramps, high for 498 ns; reset released at 2.2 us.
* The clock is eight sources in series, each rising by an eighth of the level over 0.25 ns, 0.25 ns
* after the one before: together one 2 ns ramp, and each source's corners are breakpoints that hold
* the time step within the edge. With the clock as one source, Newton's iterates on the comparator
* ran to NaN at some edges, the smaller steps that followed started from them, and the run stopped
* (timestep too small), in some mismatch samples only.
.subckt microcontroller clk rst_n iref gain2 gain1 gain0 tone gcal done vss level=1.2 step=0 gcal=0 tone_on=0 tone_start=0
vclock0 clock_src piece1 pulse(0 {level/8} 1500n 0.25n 0.25n 499.75n 1u)
vclock1 piece1 piece2 pulse(0 {level/8} 1500.25n 0.25n 0.25n 499.75n 1u)
vclock2 piece2 piece3 pulse(0 {level/8} 1500.5n 0.25n 0.25n 499.75n 1u)
vclock3 piece3 piece4 pulse(0 {level/8} 1500.75n 0.25n 0.25n 499.75n 1u)
vclock4 piece4 piece5 pulse(0 {level/8} 1501n 0.25n 0.25n 499.75n 1u)
vclock5 piece5 piece6 pulse(0 {level/8} 1501.25n 0.25n 0.25n 499.75n 1u)
vclock6 piece6 piece7 pulse(0 {level/8} 1501.5n 0.25n 0.25n 499.75n 1u)
vclock7 piece7 vss pulse(0 {level/8} 1501.75n 0.25n 0.25n 499.75n 1u)
rclock clock_src clk 100
vreset reset_src vss pwl(0 0 2200n 0 2200.25n {level*1/8} 2200.5n {level*2/8} 2200.75n {level*3/8} 2201n {level*4/8} 2201.25n {level*5/8} 2201.5n {level*6/8} 2201.75n {level*7/8} 2202n {level*8/8})
rreset reset_src rst_n 100
vgain2 gain2_src vss {level*(floor(step/4)-2*floor(step/8))}
vgain1 gain1_src vss {level*(floor(step/2)-2*floor(step/4))}
vgain0 gain0_src vss {level*(step-2*floor(step/2))}
rgain2 gain2_src gain2 1k
rgain1 gain1_src gain1 1k
rgain0 gain0_src gain0 1k
* gain calibration asked for with gcal=1, and the synthesizer's 2.44 ghz tone from tone_start with tone_on=1
* the tone is a full-swing sine, which the injector's nand gates square; an idle pulse source would still
* put a breakpoint at every edge of the whole transient
vgcal gcal_src vss {level*gcal}
rgcal gcal_src gcal 1k
vtone tone_src vss sin({level*tone_on/2} {level*tone_on/2} 2.44g {tone_start})
rtone tone_src tone 50
xreference iref enable vss mcu_reference level={level}
rdone_sense done done_sense 1meg
rclock_sense clk clock_sense 1meg
adone [done_sense] [done_bit] mcu_input
aclock [clock_sense] [clock_bit] mcu_input
ahold done_bit clock_bit null null null enable_bit mcu_flop
aenable [enable_bit] [enable] mcu_output
.model mcu_input adc_bridge in_low={level/2} in_high={level/2}
.model mcu_output dac_bridge out_low=0 out_high={level} t_rise=5n t_fall=5n
.model mcu_flop d_dff
.ends microcontroller
