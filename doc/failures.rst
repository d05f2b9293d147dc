Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that went in. Figures name the bench and corner that showed them. The figures under Amplifier come from rf bench runs with an ideal stand-in for the bias cells, made before bias_core and trim_mirror joined the benches.

Some runs below name commits that are not in the project's history: they were working commits of sessions whose work landed later as one commit, 87dcc6a, and their hashes are kept only as the names of those runs.

Amplifier
---------

M1 bias diode left floating
   The first lna_core had the diode's drain on its own net with nothing to close the loop, so the operating point put M1 anywhere between cut-off and triode. The diode stack now takes ilna1 on its gate and drain through the cascode copy MD2.

Cascode bias without headroom
   The first cascode bias stacked two diodes under icas, and at ss_cold the trim copy feeding it left its saturation region. The cascode bias is now derived from an NMOS diode and a local PMOS mirror, so icas needs one threshold of compliance.

Input capacitance too small
   M1 alone gave 0.29 pF at the gate, so Lg had to exceed 10 nH and its loss cost about 1.5 dB of NF. Cex (0.25 pF, g1 to s1) brings the input to 0.55 pF, with Lg at 6.2 nH and Ls at 1.4 nH.

M1 and its diode at different drain voltages
   With MD2 the same width as M2, the diode's drain sat 60 mV below M1's, and M1 ran 3 % high. MD2 is 160/0.13 against 100/0.13 for M2, because it runs at a lower Vds.

Ballast current density
   A narrow rsil ballast ran above the kit's current density for its width. It is now 20 um wide by 4.85 um long.

Gain ladder collapse
   A ladder fed straight from the supply moved every tap with the supply, and step 7 lost its range at ss_hot. The ladder is referenced to a diode of the gain device's shape, so its taps follow the device's threshold.

Tank Q above 5
   Tanks of loaded Q near 8 detuned by more than the gain margin with the cap_cmim corners. Rq1 (444 ohm) and Rq2 (330 ohm) hold the loaded Q near 5.

Resistor noise at the port
   In this ngspice a resistor's temp= is added to the circuit temperature instead of setting it, so a port resistor at 290 K read wrong away from 17 C. The port resistor is noiseless and the noise figure is taken as 1 plus the input-referred noise over 4kT0R.

Bench outputs flooded the figures
   A ``print all`` in an early rf deck printed every vector under a name, and each was judged as a figure. The decks now echo only the figures.

Noise after the first stage
   The noise figure was 3.02 dB at tt and 4.22 dB at ss_hot against a gain 8 dB over its limit. A hand run of the rf deck's noise analysis with ``print all`` (schematic core with wiring estimates, tt, commit 65a339f) put 16 % of the added noise in Rq1, 11 % in the Ld1 coil and 7 % in M3, all of it behind a stage-1 load damped to about 260 ohm and made up again by a 2 mA stage 2. Rq1 is removed, Ld1 is 8 nH (Ct1 12.4 um), and stage 2 runs at 0.75 mA (three M3 instances, 3:1 with MD3). The rf bench gives 2.14 dB at tt and 2.97 dB at ss_hot with 5.55 mA of supply current at tt (commit c74c0c5, extracted).

Input match against the undamped tank
   The first cut of the undamped tank 1 (Ct1 12.1 um, Cex unchanged at 13 um) gave S11 of -12.9 dB at step 0 (rf bench at tt, extracted), because the higher impedance at d1 lowers the real part of the input through M1's gate-drain capacitance to about 35 ohm. Tank 1 also resonated at 2.485 GHz on the extracted core. Cex is now 10 um (0.15 pF), which raises the real part to about 40 ohm, and Ct1 is 12.4 um. S11 is -16.3 dB at tt and -14.3 dB at ff_cold, the worst corner (rf bench, commit c74c0c5, extracted). Cex at 11 um with Lg at 6.0 nH gave -15.8 dB on the same core and was not kept.

Calibration and logic
---------------------

Comparator offset
   The first StrongARM gave an offset of sigma 4 mV against a 5 mV LSB at vrep. A weak tail (1/2 um) keeps the pair near weak inversion, and the latch pairs are 1 um long, so the latch's offset is divided by a larger gain.

Wrong decision one edge late
   An earlier sequence applied the next trial on the same edge that read the comparator for the previous one, so every decision came one trial late. Each edge from the fifth to the tenth now keeps or drops its bit and sets the next trial together.

d_cosim library name
   ``ngspice vlnggen`` names its output after the first argument ending in .v, and with none writes a bare ``.so``. The Makefile renames it to build/cosim/coulna_ctrl_cosim.so.

Two d_cosim instances in one run
   Two instances of the Verilator library in one ngspice run share its static state and crash. Every deck holds exactly one coulna_ctrl.

Comparisons in ngspice control scripts
   ``<`` and ``>`` inside .control are redirections and wrote files named after the right-hand side. The decks use lt, gt, le and ge. String comparison in ``if`` also fails, so the stability deck numbers its cases.

Benches
-------

Current of a source inside a subcircuit
   ``i(xsupply.vsource)`` stopped the rf deck with "no such function". A branch current inside a subcircuit is named after its device letter first, as in ``i(v.xsupply.vsource)`` and ``i(l.xdut.xanalog.xls.l1)``.

Noise spectrum plot
   After ``noise`` the current plot holds the integrated noise, so ``inoise_spectrum`` was not found. The rf deck steps back with ``setplot previous``.

Operating points after a saved transient
   The cal deck's ``save`` line also limits what each later ``op`` keeps, so vrep and vref were missing in the repeated search and it returned code 0. ngspice only warned, because an ``if`` reads a missing vector as false. Both nodes are now in the save list, and the searches read them through ``let``, which stops the run when a node is missing.

A clock edge that does not exist
   The cal deck measured 20 rising clock edges in a 20 us run that holds 19, and the failed measure voided the run. It now counts 19.

One run folder for two corners
   Two signoff sim runs of one bench at two corners at once overwrite one run folder. Each bench is run at one corner at a time, or with its own output folder.

Power after calibration
   The rf and cal benches at tt gave 8.47 mA, 10.16 mW against the specification's 10 mW. Every unselected trim unit still poured its current into its dump node after done, about 2 mA in the two LNA copies. Each dump switch's gate driver is now a NAND of the inverted trim bit and rep_en, so the dumps conduct only during the search and an unselected unit is cut afterwards. The trim bench gives 3.64 mA for trim_mirror during the search and 2.28 mA after it at tt.

Bias
----

Trim range short at ss_cold
   With the typical code moved to 22, the search at ss_cold ran past code 63 and fell back to code 22, leaving the first stage at 1.17 mA (rf and cal at ss_cold). The weak-inversion pbias driver had its drain on pbias, so its drain-induced barrier lowering made every copy follow vdd, and irep rose 27 % from 1.08 to 1.32 V at ss_cold. The spread over corners was 0.59 to 1.51 of typical against the 0.66 to 1.41 that the trim range covers. The pbias and pcas drivers and the boost sense are now cascoded from a bias taken off pcore, the supply effect is about 5 %, and the resistor is 51 um (13.3 kohm). The trim bench trips at codes 22.3 (tt), 24.7 (ss_hot), 58.5 (ss_cold) and 26.5 (ff_cold).

Code steps that settle too slowly
   At ff_cold the transient's code was one or two LSB below the operating-point search of the same instance in 6 of 11 runs, and the first-stage current reached -3.9 % (cal at ff_cold with 10 samples). Each steering switch that turns on dumps its gate charge, about 2 pC for bit 5, through its driver into pcas, which a 5 uA diode stack held, so pcas jumped 140 mV on the MSB step. The drivers also pulled up fast and down slowly, so the old path opened before the new one closed and the unit's drain flew toward vdd. Together they left vrep 2.6 % high half a period after the bit 3 trial. The pcas generator now runs at 12 times the core current, and the drivers have weak pull-ups and strong pull-downs. In a transient of bias_core and trim_mirror alone at ff_cold, the error half a period after the same step fell to 0.14 %.

Cascode on the beta multiplier pair
   A cascode on the K device stopped the operating point from converging. ngspice fell back to a transient operating point and one trim run at ss_cold took more than 15 minutes. Feeding the cascode bias from pbias converged but made a second near-zero state that the operating point found at hot corners. The pair is left without a cascode and the drivers' cascode bias is fed from pcore.

Start-up device only needed cold
   With the start-up injector removed from a copy of bias_core, the core still started during the ramp at tt, and only ss_cold showed the fault (settle_us 9.0 us for the 1 us ramp, final value 99.9 % low). The start bench runs at every corner, so the cold run is the one that guards the start-up circuit.

Kickback with a loaded reference pin
   The reference node was the iref pin itself, so the route and source capacitance on the pin sat on one comparator input only and made the kickback unequal. The cal bench with a capacitor on iref gave a transient code 1 LSB below the operating-point search at 0.5 and 1 pF and 2 LSB below at 3 pF, at tt and ff_cold, and the first-stage error at ff_cold went from -1.47 % to -4.43 %. The comparator now sees both nodes through equal sections of 20 kohm and 0.5 pF, and the bench reference carries 3 pF. The cal bench gave a code difference of 0 at tt, ss_cold and ff_cold with 3 pF (nominal runs).

Replica scaled by a resistor ratio
   With the wider unit finger the replica runs at 25 times iref into R_rep = R_ref / 25. Before the input sections were added, the two comparator inputs recovered from the kickback with time constants of about 1 ns and 30 ns, and the cal bench at ss_cold (nominal, no pin load) ended at code 54 against 52 from the operating-point search of the same instance. The equal input sections above removed the difference (code 52 against 52).

Replica switch starved at the top code
   The first sign-off run with the drawn cells stopped in the model bench at ss_hot: the replica at code 0 was 2.1 % off the linear law fitted through codes 0, 22 and 63. At code 63, 1.08 V and 85 C the replica's 400 uA made vrep 0.52 V, so the replica switch had 0.56 V of gate drive and dropped 177 mV, and the switches above it left saturation (trim bench at ss_hot: copy ratio 2.86 % off at code 63). The R_ref and R_rep units are now 1 x 19.4 um (5.1 kohm) instead of 1 x 22.8 um, which puts vref near 0.26 V at tt, and the copy ratio at code 63 and ss_hot is -0.16 %.

Second LNA copy compressed at the top code
   The next sign-off run stopped in the model bench at ss_hot again, now on the second LNA copy, 2.5 % off the linear law at code 0 because it ran 3.8 % low at code 63. Its output (the stage-2 diode, 0.71 V at 390 uA and 85 C) left the unit and its switch 0.37 V at 1.08 V. The cascode-bias generator's triode device on the unit finger (14 fingers against 360 narrow ones before) set the units' drains 36 mV lower than in the first cut, because the wide finger has a different threshold from the narrow one. MPT now has 20 unit fingers, and the fit's largest error is 1.4 % (model bench at ss_hot). The units' smaller source-drain voltage lowers their current a little, so the trip codes moved up, by 2 at ss_hot and 4 at ss_cold, where 10 mismatch samples now end at codes 54 to 61 (cal bench at ss_cold).

Trim mirror extracted finger by finger
   A netlist of the resized mirror with every finger as its own device (2,860 devices) took 22.9 minutes for the cal bench at ss_cold on one core, against 1.8 minutes for the same bench with one device for each group of parallel fingers. The drawn mirror is simulated from the project's own extraction, in which layout/merge_fingers.py merges Magic's parallel fingers into summed width and finger count.

Trim range too narrow for the spread over corners
   With 40 fixed units the trim spanned 40 to 103 units (2.58 to 1), while the bias_core current needed 43 to 101 units over the corners and 10 mismatch samples (2.35 to 1). The cal bench ended at codes 54 to 61 at ss_cold and 3 to 7 at ff_hot_high (commit 65a339f), and the trim bench at 52.3 to 58.8 and 4.2 to 6.1, so a larger mismatch draw at a slow corner would have reached code 63 and fallen back to the typical code. The trim now has 30 fixed units (30 to 93 units, 3.1 to 1), and the core resistor went from 45.6 to 38 um (9.95 kohm), which raises the unit current by about 21 % and centres the range. MICAS went from 5 to 4 unit fingers, so icas stays near 21 uA. The cal bench now ends at codes 48 to 54 at ss_cold (10 samples) and 7 to 8 at ff_hot_high (9 of 10 samples, the tenth is the next note), commit 235b256. The rounding error at the bottom of the range grows from half a unit in 43 to half a unit in 37 (1.35 %) at ff_hot_high, while at the specification's corners the search holds 50 units or more.

   The model bench at ss_hot then stopped on the second LNA copy, 3.1 % off its linear law at code 0 (commit 1e623ca), because it ran 3.6 % low at code 63 against code 0. The copy carries about the same 396 uA at code 63 as before, but each unit now carries 21 % more, so the units and their switches need more of the 0.37 V that the stage-2 diode leaves them. MPT, the triode device that sets the units' drain margin, went from 20 to 28 unit fingers, which brought the copy to 1.25 % low at code 63 in a hand run of the model bench's bias deck (24 fingers gave 2.0 %, at the fit's limit). The smaller source-drain voltage lowered the unit current by about 7 % (trim bench at ss_cold, 10 samples, 53.1 to 58.4), so the core resistor is now 35.5 um (9.3 kohm). The trim bench then trips at 23.0 at tt, 51.2 at ss_cold and 8.1 at ff_hot_high (nominal).

Layout
------

Magic's exit status after a script error
   Magic exits 0 when a Tcl command in its script fails, so a broken layout script left an old GDS in place and the build went on. The layout rule removes the old GDS first and fails on any line of Magic's log that starts with Error.

MIM capacitors above 30 um
   Magic's cap_cmim generator stops at 30 um a side by default, and C0 (36.5 um) came out short. The scripts pass larger wmax and lmax.

rppd without its marker
   Magic writes rppd without EXTBlock (111/0), which the kit's rules and extraction need. layout/finish_gds.py adds EXTBlock over every rppd body with the kit's enclosure, and refuses rhigh, which Magic writes the same way.

Via and metal area at a resistor head
   The first lna_core failed the kit's DRC on a Via1 space (Via1.b) and a Metal2 area (M2.d) at the top contact of Rg3. The wiring at that head was redrawn, and the kit's deck now reports no error on the cell.

Tanks detuned by the drawn wiring
   With lna_core extracted, both tanks resonated about 1.5 % low (stage 1 at 2.385 GHz instead of 2.42 GHz, stage 2 at 2.47 instead of 2.51 GHz, from a probe of the rf deck at tt). Ct1 is now 22.1 um and Ct2 20.8 um a side (22.6 and 21.2 before), which brought the maximum gain at tt back from 29.32 to 29.60 dB.

Input match on the extracted gate net
   The g1 net extracts to about 56 fF (33 fF to vss, the rest to ilna1 and n1) against the 20 fF estimated before, mostly on the 150 um bus from Rg1 to Cex. S11 at tt went from -22.4 to -17.2 dB and NF from 2.84 to 3.03 dB (rf bench at tt). Both still meet their limits, and the bus has not been shortened.

Bench current of the trim mirror alone
   The trim_mirror bench first fed its pbias diode with the whole 196 uA that bias_core draws, and the replica then exceeded 250 uA at code 0, so no trip code was found. The pbias diode of bias_core carries 114 uA at tt, and the bench now uses that.

Fixed bias in the trim mirror bench
   The trim_mirror bench fed its pbias diode with a fixed 114 uA and held pcas 47 mV under pbias, both from one tt run, so the copy ratio at the other corners was judged at the typical current density. It now instantiates bias_core, whose pbias and pcas follow the corner. Its control script also compared with ``<`` and ``>=``, which the note on comparisons above rules out, and the trim bench did the same in its loops. Both decks now use lt, le, gt and ge.

Time step at a trim step at the fast hot crossing
   With the 30-unit trim, mismatch sample 7 of the cal bench at ff_hot_high stopped with "timestep too small" at 8.016 us, 16 ns after a trim step, and gave no figure. The same deck run by hand with a largest step of 20 ns (``tran 2n 20u 0 20n``) ran through, with code 8, a code difference of 0 and a first-stage error of -0.44 %. The cal deck still runs without a largest step, so the row first_stage_current_fast_hot is not measured in that sample.

Model
-----

Empty netlist for the model bench
   A command bench without a ``cell`` key is given an empty ``$SIGNOFF_NETLIST``, so the fit found no bias_core resistor. The model bench lists the six cells and the two kit buffers that coulna_analog uses.

Model gain at a low stage current
   At ss_cold, with the search at its fallback code and the first stage at 1.17 mA, the model read 4.5 dB high. It scaled each stage's gm linearly from one fit at 2 mA, while the transistors follow roughly the square root of the current. The block runs now measure each stage's transfer at 0.5, 1 and 1.5 times the design bias, and the model interpolates between them on a log-log scale (error +0.10 dB in the model bench at ss_cold).

Model bench read done one edge late
   The model's bench sampled done before the edge's update, and it used 10 µA silently when no reference current was given. It now samples 1 ns after each edge and stops with an error when the reference current or the parameter file is missing.

Model blocks without the level above's wire loads
   With the core extracted, model_agreement reached +0.66 dB at ss_cold, +0.56 dB at ss_hot and -0.50 dB at ff_cold (model bench at each corner), while tt read +0.04 dB. The block runs put lna_core and its coils on a stand-in that left out the 20 to 40 fF wire estimates that coulna_analog adds on lg_in, g1, d1 and rf_out, so both tanks were tuned differently from the whole circuit's, by an amount that follows the corner. The stand-in now carries the same four capacitors, and the model is within 0.12 dB of the transistors at every corner and within 0.14 dB at every gain step.

Parameter files compared before they were built
   In the first sign-off run with the committed model parameter files (a fresh clone of commit 42e79bf), the rebuilt check failed with "there is no file build/model/parameters/*.txt", although spec (35 of 35) and faults (5 of 5) passed. signoff compares the committed views before it runs any bench, and only the model bench wrote the files. ``make test`` now fits them first with ``signoff sim`` of the model bench at the four corners, and the sign-off's own model runs write the same files again.

Start-up run at a slow ramp
   With the resized trim mirror the start bench stopped at ss_cold with the 100 us ramp ("timestep too small" at 58 us, node sl), because its largest time step grew with the ramp to 120 ns. The largest step is now 20 ns at every ramp, and the bench settles at every corner (start bench at the four corners).

Instance count on a drawn cell
   With lna_core drawn, the instances bench first read the schematic netlist by its path, because the extraction lists one device for each finger. The sign-off command refuses a command bench that never reads the netlist it is handed. The bench reads the extraction again and accepts either end of a finger as M1's source, since Magic names drain and source of alternate fingers the other way round, and it counts 56 fingers of M1 and 56 of its diode. A slip that draws M1 as one schematic device is no longer seen by any simulated run, because the layout defines what is simulated and LVS merges parallel devices. That planted fault was replaced by a wiring slip in the start-up circuit of bias_core, which the start-up row catches at ss_cold (settle_us 9.0 us for the 1 us ramp in a patched copy).

Time step at a comparator decision
   One mismatch sample of the cal bench at tt (sample 4 of the sign-off run) stopped with "timestep too small" 10 ns after the falling clock edge at 5 us, where the comparator regenerates. With rshunt=1e12 in the options the same deck ran through and ended at code 21, equal to its operating-point search. The cal and top decks now set rshunt.

Gain steps
----------

Ladder current set by the supply
   The steps bench on the first ladder gave a last step of 0.76 dB at ff_cold and 4.7 dB at ss_hot, against 2.2 to 2.8 dB at tt. The string current was (vdd less tap 6) over Rtop, so the tap span followed the supply and stayed flat in temperature, while the gain device's on-resistance needed a span that rises with temperature (about 0.205 V at ff_cold to 0.26 V hot, from a small deck of the extracted gain device on a model of tank 1). The string is now fed by a PMOS peaking current source.

Peaking source with an rppd drop resistor
   With the drop resistor all rppd, the string current was PTAT and rose too steeply, and the best sizing still stepped by 1.06 to 3.94 dB (3.96 dB top step at ss_cold, 1.04 dB at ff_hot_high, small deck). Three quarters of the drop resistor is now rsil, whose coefficient brings the law near T^0.5.

One wide PMOS finger
   A single 44 um finger of sg13_lv_pmos gave 50 nA where 2.4 uA was expected in the small deck. The peaking pair is drawn with fingers of 5 um.

First step short on the whole circuit
   At ss_hot the first candidate ladder gave a 1.57 dB first step on the whole circuit against 1.67 dB on the small deck. MREF went from 3 to 2.5 um and the string was respaced (steps bench at ss_hot, 1.81 dB least step now).

First stage at the fast hot crossing
   At ff_hot_high 16 cal samples gave a mean of +1.8 % and 3 sigma about the mean near 4.8 %. The coil model's series resistance held its value with temperature while the rsil ballast that copies it did not. The coil's series resistor now carries the TopMetal2 coefficient (3800 ppm/K), and 20 samples give 3.75 % (``make first-stage``). Gain and NF at ss_hot fell with it, to 26.26 dB and 4.22 dB (sign-off run of commit ea64a4d).

Ladder taps on the undamped tank
   With tank 1 undamped, the old ladder's first step dropped the gain by 5.5 to 8.1 dB and the range reached 28 to 32 dB (hand runs of the steps deck at the four corners, schematic core with wiring estimates), because each step now needs about four times the on-resistance. MREF is 9/0.13 in four fingers, which puts tap 1 about 50 mV lower, the string is respaced, and step 7 takes a new top tap instead of vdd. The steps bench gives drops of 2.07 to 3.67 dB and ranges of 16.1 to 21.5 dB (commit c74c0c5, extracted core, four corners).

Linearity at step 7 after the rebalance
   The iip3 bench at tt gives -11.9 dBm against the specification's stretch goal of -8 dBm (commit 8c56f5a, extracted core), where it gave +1.06 dBm before the rebalance. Tank 1 now carries about 11 dB more signal per volt at the input at step 7, and step 7 takes tap 7 (0.51 V at tt) instead of vdd, so M_vg works in moderate inversion with the larger swing on d1. A hand run of the same iip3 deck with Cc cut to 10 um, which lowers the swing at the M3 gate by about 3 dB, gave -13.6 dBm, so stage 2 is not what limits it. This has not been fixed. A stronger and more linear step 7 is held back by the 4 dB limit on one step, and less stage-1 gain costs noise figure.

CI time
-------

Every finger of the drawn core simulated as a device
   A fresh clone's CI took 49.7 minutes and 270 CPU minutes on 8 cores, three quarters of it in the 44 cal transients, which a 2-core machine with 120 minutes cannot hold. One cal run at tt took 202 s of CPU on an idle core, 191 s of it in the 20 us transient (20,681 time points, 54,848 iterations), and 87 % of that went into loading the device models (ngspice's rusage on the deck that signoff wrote, commit 65a339f). The time step sits at its 2 ns ceiling over most of the run and drops to a few ps for a few ns after every clock edge, while the tanks ring. Magic's extraction listed every finger as a device, 226 transistors in lna_core and 16 in gain_device out of 527 in the whole circuit. Both cells are now simulated from build/merged/, where layout/merge_fingers.py merges the fingers of each drawn transistor (one diffusion region of the flat layout) into one device of summed width, finger count and junction areas. lna_core keeps 37 transistors, M1 and its diode 8 each, and gain_device 1. The nominal cal run at tt then took 125 s in ngspice, with the same code and a first-stage error of 0.4352 % against 0.4348 % (cal at tt, commit eb44f1a, extracted). With the transient at the default reltol and a 20 ns step ceiling it took 66 s (5,764 time points), and the 10 tt samples kept every code and moved the first-stage error by at most 0.0001 % (cal at tt with 10 samples, commits 247e825 and b9fe60c, against eb44f1a with the old tolerances).

Gate capacitance of a transistor written finger by finger
   With the fingers merged, the rf bench kept every code and stage current but read 0.72 dB more maximum-step gain at tt (30.35 against 29.63 dB), 1.33 dB more at ss_hot, 1.42 dB more at ss_cold and 0.07 dB less at ff_cold, 0.12 to 0.30 dB less NF, an S11 from 5.3 dB better (ss_cold) to 2.3 dB worse (ff_cold, -18.65 dB), and 0.81 dB less gain range at ff_cold (16.55 dB) (rf at the four corners, commits 65a339f and eb44f1a, extracted). The kit divides the outer fringe capacitance per width (cfrw) by the finger count, so a finger that Magic writes as a device of its own carries the fringe of a whole one-finger transistor. One M1 instance of 7 fingers at 0.45 V gate bias had 47.3 fF of input capacitance at 2.44 GHz written as 7 devices and 41.3 fF written as one device with ng=7 (a small AC deck with pre_layout=0). The schematic, like the merged extraction, gives each transistor the kit's model with its finger count. The rebalanced core had been tuned on the finger-by-finger extraction, and on the merged one its S11 read -11.85 dB at tt and -11.30 dB at ff_cold, against the project's -12 dB aim (rf at the four corners, commit 98f3b08, extracted). Cex went from 10 to 11.5 um a side, which gives back about the 48 fF that the eight M1 instances lost, and the worst S11 is -13.71 dB (ff_cold) with NF 2.11 dB at tt and 2.93 dB at ss_hot (rf at the four corners, commit 1fd6a4b, extracted).

Samples stopped at the first clock edges after reset
   The first sign-off run on the merged design (``.ci/run`` on a fresh clone of commit 7c7fd8a) stopped 10 of the 44 cal transients with "timestep too small" at 2.0 or 2.5 us, the first clock edges after the supply ramp, at tt (one sample), ss_hot (four) and ff_cold (the nominal run and four samples). The transient ran at the default reltol with a 20 ns step ceiling. Going back to reltol 1e-4 stopped 8 of 33 runs at the same edges (cal at tt, ss_hot and ff_cold with 10 samples, commit 7c7fd8a with that change). Hand runs of the stopped ff_cold deck with no step ceiling, a 5 ns or a 50 ns ceiling or a second-order gear method stopped at 2.5 us as well, while the same deck with gmin raised from 1e-12 to 1e-10, or without rshunt, ran past it. A sign-off run with reltol 1e-4 and gmin 1e-10 (``.ci/run`` on a fresh clone of commit 19399b5) still stopped 7 of the 44 runs, six at 2.5 us and one at 10.5 us, and took 154 CPU minutes against 84, so the transient went back to the default reltol and the 20 ns ceiling.

   Cause: a hand run of a stopped deck, with a debugging wrapper round the kit's compiled MOS model (not kept in the project) that logged each Newton iterate, showed the comparator's latch and inverter nodes swinging from one iterate to the next, then jumping to about 3e4 V and NaN. After the failed step ngspice cut the step and started the next Newton solve from the same failed iterate, so every smaller step failed too, down to the minimum step. No device flagged a limit or a fatal error, and raising itl4 changed nothing. The step was long at the decision for two reasons. The clock edge was one 2 ns ramp, whose only breakpoints are its two corners. The latch nodes move about 1 fF times the supply, about 1e-15 C, below ngspice's default charge tolerance chgtol of 1e-14 C, so the truncation error of those nodes never asked for a shorter step.

   Trials (cal at tt, and at the corner of the stopped runs, 10 samples, on the tree of commit 87dcc6a with each change): the clock written as a PWL with ``r=`` repeat was worse (3 of 11 stopped at tt), because the repeated periods lost the corner breakpoints; the clock as eight sources in series, each stepping an eighth of the level over 0.25 ns, 0.25 ns after the one before (one 2 ns ramp with a breakpoint every 0.25 ns), stopped the nominal tt run at 0.44 us with the 20 ns ceiling; the same with a 5 ns ceiling stopped 2 of 44 (ff_cold samples 5 and 9 at 9.01 us); with the eight-source clock, reltol 1e-4 finished the 11 tt runs at about 110 s of CPU a run, and chgtol 1e-16 finished the runs that it was tried on at about 126 s a run; chgtol 1e-15 with the single clock ramp finished 7 of the 8 stopped decks (the eighth stopped at 2.5 us).

   First fix: the eight-source clock (and the reset released in eight 0.25 ns pieces) with chgtol 1e-15 C in the cal transient, keeping the default reltol and the 20 ns ceiling. The sign-off run of commit 7d5a086 (``.ci/run`` on a fresh clone) finished all 44 cal transients and ended in SIGNOFF PASS. At tt, the 10 samples and the nominal run kept every code and trim search code of the runs that finished before (commit 87dcc6a), moved the first-stage error by at most 0.0001 % and the power by at most 0.00002 mW, and sample 2, which stopped before, finished with code 23 (search code 24) and -1.96 %. The cal bench at the fast hot crossing ff_hot_high with 10 samples on the same commit stopped sample 9 at 8.017 us, 17 ns after a falling clock edge, while the comparator evaluated. Hand runs of that deck: trtol 1 instead of 7 stopped at the same time point, so the truncation error had not been shortening the step at all; a 5 ns ceiling finished (71 s of CPU), the trapezoidal method finished (58 s), reltol 1e-4 finished (112 s) and chgtol 1e-16 finished (89 s). The nodes of the comparator's output latch (0.5 to 2 um devices at 0.13 um) move a few fC, about the default chgtol, so only a chgtol well under that lets the truncation error see the latch regenerate; in an implicit step near the latch's own time constant Newton's matrix is nearly singular, which fits the iterates seen above.

   Fix: chgtol 1e-16 C with the eight-source clock. All 44 cal transients at the four corners and the 10 samples at ff_hot_high finished, with every code and cycle count equal to those of the sign-off run of commit 7d5a086 (and of the nine ff_hot_high samples that finished at 1e-15), the power within 0.00001 mW and the first-stage error within 0.00001 % (``signoff sim`` of the cal bench at the four corners and at ff_hot_high, working tree of the next commit). The 44 runs took 63.9 CPU minutes against 42.6 in the sign-off run at 1e-15.

Gain-step calibration
---------------------

Tone leaking through disabled drivers
   In the first tone_injector each unit's bottom plate was driven by one nand gate of the tone and its drive line. A disabled gate still coupled the tone from its input to its output through the gate-drain overlap, so the settings ran short of 2 dB a step by up to 0.69 dB at setting 7 at ss_hot and 0.59 dB at ss_cold (transient of the injector alone into 25 ohm, kit corners). Each unit now has a small nand and an inverter, so a disabled unit's output stage sees no tone at its input.

Drivers of unequal delay
   With two-finger drivers on the three largest units and one-finger drivers on the rest, the units' contributions at x differed in phase by 9 to 12 degrees at ss_cold, and the vector sum lost up to 0.25 dB at setting 1. Every driver is now one finger wide in proportion to its unit, which leaves a spread of about 6 degrees.

Coupling switch driven out of its linear range
   With x swinging 0.45 V at setting 0, the coupling switch (2/0.13, gate at vdd) compressed the largest settings and setting 1 read 0.2 dB short at ss_cold. A fixed 195 fF shunt holds x near 0.2 V, the coupling capacitor is 40 fF and the switch 4/0.13, and every setting lands within 0.03 dB at the four corners.

Settling of the attenuator's output node
   With a 50 kohm return and the fixed shunt, x took about 17 ns to settle after the drive lines changed, and 6 ns transients read the settling and not the ratio. The return is 10 kohm, which settles in about 3 ns and costs no measurable loss because the load on x never changes.

Transmission gates in the gain dac
   A string sitting on a diode put its taps at 0.35 to 0.62 V, where a 1 um transmission gate is 50 to 180 kohm at ss_cold. The string now starts near vss, is switched by NMOS trees only, and a PMOS follower lifts the selected level onto vctrl.

Slow gain dac output
   A current-fed 8-bit bypass chain, about 1 Mohm into about 0.3 pF of follower gate, settled in several hundred ns. The dac is now a segmented string at 4 uA with the fine chain's output under about 100 kohm. At ss_cold and code 200 the gain device's gate is within 0.05 mV of its level 450 ns after gzero releases it and 4.4 mV off at 300 ns, so phase B's decision at 500 ns has little time to spare.

Undriven gates in the first dac netlist
   The true-polarity tree switches of the first generated gain_dac were gated by an internal net that nothing drove, which gave 90 mV jumps at segment edges. They are gated from gcode directly, and tests/test_gain_dac_sheet.py counts the sheet's devices.

Operating points solved twice in the steps search
   An ``op`` before every single-frequency ``ac`` of the gain search doubled the steps bench's CPU time at tt (400 s against 250 s), because ``ac`` solves its own operating point. The search runs ``ac`` alone.

Codes that do not hold over temperature
   Codes found at one end of the temperature range and held at the other miss their steps by up to 1.72 dB (steps bench, ss_hot, commit f0d91f4). The peaking source's temperature exponent is lower at ss (0.62) than at ff (0.76), the opposite of what the gain device's drop needs, and the level that a code must follow has a zero-temperature-coefficient point near 0.60 V at ff and 0.64 V at ss. Over simple PMOS-follower and NMOS-diode references and a tuned string exponent a fit reached about 1.0 dB, subtracting a fifth of an NMOS threshold from the reference about 0.6 dB (both fits of the swept device curves, not built), and a search over the drop mix, the source sizes and the follower on the built cell 1.6 to 1.7 dB. The row stays unmet, listed in signoff/pending.

Hold repair at the buffer limit
   With the gain search the controller has 91 flip-flops, and hold repair at the fast corner stopped at its default limit of 20 % more cells (111 buffers) with -0.79 ns left. flow/repair_budget.tcl raises repair_timing's limit to 100 %, the die grows to 230 um at a placement density of 0.3, and the flow closes with the clock uncertainty kept at 1.0 ns for setup and hold.

No operating point with the detector off
   With power_detector disabled, its preamplifier's input, output and coupling nodes were held only by capacitors and off switches, and at ss_cold the rf bench's first operating point failed through gmin and source stepping (signoff sim rf at ss_cold). Ten minimum NMOS keepers tie those nodes to vss while en is low.

A metastable latch in the idle current
   The first idle bench took the second comparator's current from an operating point, which put its NOR latch at the metastable point with both halves conducting, 47 uA at tt. The bench now starts the latch from a state and reads the currents from a 1 us transient: 0.7 nA.

Top bit of the cosim vector
   With the gain search the controller's output vector grew to 33 bits, and in the ctrl bench gcal_ok read high with gcal low while every lower bit was right. cmp_en, ref_en and rep_en are each the inverse of done, so they share one bit of a 31-bit vector.

Tone through the supply
   Driven from vdd directly, the tone drivers' 1.3 mA of 2.44 GHz current reached rf_out through the bench supply and the tank coils, and the first atten bench read 16.2 dB at setting 7 against 14 dB at tt. The drivers now run from their own rail behind about 50 ohm and 40 pF. With the injector into a 25 ohm dummy, so that the tone reaches the amplifier only through vdd, rf_out carries -40.1 dB (tt), -44.3 dB (ss_hot), -42.4 dB (ss_cold) and -34.0 dB (ff_cold) of the tone at balance, against the -39 dB at which a step moves by 0.1 dB (atten bench). The miss at ff_cold stays listed in signoff/pending.

A bench that read stage 2's compression
   The first atten bench swept the eight settings in transient at step 0, so setting 0 put the tone 14 dB above balance into the amplifier, and stage 2's compression read as attenuator error (-0.32 to -1.02 dB). The calibration never drives step 0 with more than setting 7. The bench now takes the settings in AC into the amplifier at step 0 (row attenuator_error), and the drivers in transient into a 25 ohm dummy (row attenuator_drive_error), where nothing compresses.

Drivers' rail sag
   Into the dummy, the settings fall short of 2 dB a step by up to 0.44 dB (tt), 0.77 dB (ss_hot), 0.54 dB (ss_cold) and 0.28 dB (ff_cold) at setting 7 (atten bench). The drivers' average current grows with the number of units that they drive, and the 50 ohm of the rail filter turns it into a sag that differs between settings. With the rail resistor made about 0.7 ohm on a copy of the ss_hot deck the error falls to 0.05 dB and the tone through vdd rises to -20.8 dB; with the tone source at 0 ohm instead of 50 it stays at 0.72 dB. A resistor cannot give both, and a pre-distortion of the units would leave about ±0.25 dB over the corners. The fix is a rail whose DC does not follow the setting: a shunt regulator on the rail behind the same filter, or a dummy load that each disabled unit's driver toggles, so that the drivers' current is the same at every setting. Neither is built; the row stays unmet, listed in signoff/pending. Two more filters were tried on copies of the atten bench's decks at the four corners: 25 ohm with 80 pF (rsil 10/35 um, cap_cmim 231 um a side) gave -0.23 (tt), -0.39 (ss_hot), -0.28 (ss_cold) and -0.14 dB (ff_cold), and 12 ohm with 160 pF (10/17.5 um, 326 um a side) gave -0.13, -0.22, -0.16 and -0.07 dB, each with the tone through vdd within 1.5 dB of the 50 ohm filter's (-34.5 and -35.5 dB at ff_cold). The error follows the resistor, the tone through vdd follows the ratio of the capacitor's impedance to the resistor, and meeting 0.1 dB at ss_hot this way would take about 5 ohm and 360 pF, about 0.24 mm2 of cap_cmim, so an RC filter is out of reach and the rail must be regulated or its current made independent of the setting.

Whole-circuit transients slowed by the new cells
   With gain_dac, tone_injector, power_detector and the second comparator in coulna_analog, one cal run at tt took about 210 s of CPU against 83 s before (about 60 s each for the dac and for the other three cells, hand runs with each removed). The cal transient now ends at 16 us and reads the first stage over 15 to 16 us, 0.03 % from its value over 17 to 20 us at tt with the same code, for 144 s a run. The top bench's transient takes the cal bench's 20 ns ceiling and chgtol up to the tone, 347 s against 415 s at tt with the same gain.

CI over its CPU budget with the calibration cells
   With the four new cells the benches at tt took, in ngspice's CPU time: cal 140 s (44 runs), top 263 s, steps 268 s, detector 350 s and iip3 367 s, which with the planted detector fault (a rerun of the detector bench at four corners) and the model fit summed to an estimated 200 CPU minutes against the 180 of the project's limit. Most of the time goes to the devices' evaluation: in the detector run 174 s of 190 s of transient analysis were load time, each operating point of the rf circuit takes about 580 Newton iterations, and in the cal transient each clock edge costs about 250 time points of 5 to 40 ps over 12 ns while the digital cells switch, whatever the edge's breakpoints, chgtol after done, an RC snubber on vdd or trtol and itl4 (hand runs of the tt decks, same iteration counts within 1 %). Fixes, each shown on the tt deck: the trapezoidal method in the cal and top transients (36,500 Newton iterations against 40,800 in cal, same code, cycles and power, first-stage error within 0.00005 %); the detector transient on the trapezoidal method at 40 ps (same decisions as gear at 20 ps, slopes 0.8 % higher, and trap at 20 ps 1.8 % higher again, so no further from the converged slope than gear at 20 ps; gear at 40 ps read the tone 2 % low); gmin stepping at once in the trim search's operating points, which always failed their first 100 plain Newton iterations (rf 33 s against 38 s with the same figures, steps with the same codes); and the planted fault of the new cells on the idle bench instead of the detector bench. klu as the linear solver saved 9 to 38 % at tt (steps 166 s) but failed the operating points of the steps bench at ss_hot, ss_cold and ff_cold and of the model bench's reference at tt, so no bench uses it. A fresh clone's ``.ci/run`` of commit 4a80117 with these fixes still took 230.6 CPU minutes (cal 122.6 over 44 runs, about 167 s a run with eight runs side by side, against 140 s alone), so the limit stays missed, listed in signoff/pending. Stopping the microcontroller's clock after the reference's release cut the cal transient's Newton iterations by only 10 % at tt (hand run, not kept). Hand runs of the tt cal deck with gain_dac removed took 32 s less and with the other three new cells removed 44 s less, of 145 s, so the cells that idle through the bias calibration carry about half of its cost; fewer devices in them is the fix that is left.

Detector gain four times low
   A plain 0.13 um detector into a 67 kohm load was shunted by its own output resistance, and with a floating gate its gate-drain capacitance pulled the gate back. power_detector now has a common-source rf stage (gain about 2.5 at 2.44 GHz) ahead of an AC-coupled detector near weak inversion.

Floating detector gate
   A sampled, floating detector gate was meant to remove the bias resistor's noise, but with the PSP models the tone drives 30 to 60 pA of DC into the gate, independent of the time step and of gate tunnelling, which drifted it by millivolts within the 1 us comparison. The gate is biased through a resistor.

Unequal charge injection in stage 2
   With one stage-2 input capacitor on the copy side returned to vss, the switches injected unequal charge and left 6 mV of offset at the comparator. Stage 1 is a pair as well, so injection is common to both sides.

Spread of the auto-zero delay
   A current-starved delay for the second stage's zero spread from 50 to 270 ns over corners, and at ff_cold stage 2 opened before stage 1 had settled. An RC of 500 kohm and 0.26 pF sets the delay at 110 to 300 ns.

Detector noise
   The detector bench's transient is noiseless. A hand ``.noise`` run of the detector (100 kHz to 1 GHz) gave 1.32 mV rms at vdet at ss_hot, so a decision on a 0.1 dB step at 25 mV has a random error of roughly 0.2 dB at 1 sigma against the 0.1 dB at 3 sigma that the plan allows; at 65 mV it is about 0.03 dB. The largest sources are the detector's bias resistor, the detector transistor and its load. A 1:1 copy of the detector's bias with 2 pF on its node brought it to 0.80 mV in a later cut that is not in this design. Listed in signoff/pending.
