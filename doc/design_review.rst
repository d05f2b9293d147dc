Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown by a worked case, and the plan was changed for it. The last column names the bench, row or test that now covers the case. A row that names a figure is judged by ``signoff run signoff/coulna.toml`` at every corner unless it says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - The DC resistance of the Ls coil (1.5 to 2.1 ohm) lifts M1's source by 3 to 4 mV while its diode's source sits on vss, so M1 runs 3 to 4.5 % below the trimmed current at every corner.
     - blocks first_stage_current
     - An rsil ballast equal to Ls's DC resistance is placed under the source of the M1 diode in lna_core.
     - Row first_stage_current (``cal.ifirst_err_pct``) at every corner with 10 mismatch samples.
   * - 2
     - M1's mismatch to its diode was budgeted at the wrong gm/Id and without the kit's per-instance length mismatch, giving 7 to 11 % against 5 %.
     - blocks first_stage_current
     - M1 at L = 0.35 um and its 1:1 diode are each 8 repeated instances of one device.
     - Row first_stage_current with samples, and the project's rows m1_instances and m1_diode_instances (``instances`` bench), which count the devices of M1's shape in the netlist that is simulated (56 each in the extraction of lna_core, one for each finger) and fail when either device is a single instance or carries m.
   * - 3
     - With M2's gate on vdd, the drain of M1 and the drain of its diode differ by up to 0.25 V, and the trim copies drain into different voltages, so M1 runs 6 to 12 % high at ff_cold.
     - blocks first_stage_current
     - One derived cascode bias drives M2, M4 and the cascode copies above the diodes. The trim units are cascoded with one shared gate.
     - Row first_stage_current at ff_cold and ss_cold.
   * - 4
     - The gain range at ss_hot falls to 9.2 to 10.3 dB once tank 1 is detuned by cap_cmim at +10 %.
     - risks gain_range
     - M_vg is sized for at least 12 dB at ss_hot with the tank detuned.
     - Row gain_range (``rf.range_db``) at every corner. The crossing of ss with bcs passives is a run outside CI and has not been made yet.
   * - 5
     - A reference switched on at release and a pbias kick after the MSB step leave the first decision wrong, giving -19 %.
     - risks first_stage_current
     - Two settling edges after release, two periods for the MSB trial, units steered to a dump node, and the reference on before release.
     - Row cal_cycles, and the project's row cal_code_agreement (``cal.code_diff``), which compares the transient's code with an operating-point search of the same instance in the same run, within one LSB.
   * - 6
     - A NAND latch behind a PMOS-input StrongARM is forced high by the reset phase, so every bit is kept and the search ends at code 63.
     - risks first_stage_current and power
     - A NOR SR latch follows the StrongARM.
     - The project's row comparator_hold (``cmp.cmp_hold_errors``), which samples the output through the reset half-period.
   * - 7
     - An ideal reference source floats the pin when the switch opens at done, and the transient stops.
     - risks the cal rows
     - The bench reference is a PMOS mirror on transistors, switched off one clock cycle after done.
     - The ``cal`` and ``top`` benches at every corner.
   * - 8
     - A missing or wrong reference still ends in done, with a wrong code and no warning.
     - minor for the rows
     - cal_ok stays low when the search ends at code 0 or 63, and the trim then takes the typical code.
     - Row logic_bench: the self-checking bench runs searches with no reference, too large a reference, and cmp stuck low and stuck high, and checks the typical code and cal_ok low.
   * - 9
     - The CI time count left out top and the fault reruns. At 2.2 minutes a run, a 2-core machine would pass the 120-minute limit.
     - minor
     - One cal transient must take at most 90 s on one core.
     - The time of one cal transient at ss_cold is stated in the README.

Second review of the plan
-------------------------

Three more cases were found by reading the plan and the specification, after the first cut had been started.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 10
     - The code is found once, at power-up, and bias_core's current is proportional to absolute temperature. A part calibrated hot and then cooled to -40 C runs its stages about 35 % low, and one calibrated cold runs about 50 % high when warm, but every rf bench searched again at its own corner temperature.
     - risks gain_max and nf
     - The rf and stab benches search twice: once at the other end of the temperature range (85 C for a cold corner, -40 C for the others) and once at the corner. They report gain, NF, stage-1 current and mu with the first code held at the corner temperature.
     - The project's rows gain_max_cross_temperature, nf_cross_temperature and stability_cross_temperature at every corner. The datasheet states the current drift.
   * - 11
     - The start-up figure took its final value from the same ramped run, so a beta multiplier that never starts sits inside its own 5 % band at once and passes.
     - blocks startup
     - The final value comes from a separate operating point forced into the conducting state. A ramped run that does not end within 5 % of it is given the whole time after the ramp, and the last entry into the band is timed.
     - Row startup at both ramp times and every corner.
   * - 12
     - The binding RF rows are judged with one drawn cell extracted at a time, while lna_core and gain_device both load tank 1, so the detuning of both together is never simulated.
     - blocks gain_max once cells are drawn
     - The rf and stab benches are to run with lna_core, trim_mirror and gain_device extracted together, and the extracted rows are to be judged on that run alone.
     - signoff/coulna.toml gives lna_core, trim_mirror and gain_device their layout keys, so rf, stab and every other bench simulate the three extracted together, and rows gain_max, nf, s11, gain_range and nf_typical are judged on that run at every corner.

Changes after the review
------------------------

The first cut on transistors showed one more case that changed the plan. It was checked against the same questions as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - The weak-inversion pbias driver had its drain on pbias, so every copy followed the supply (irep rose 27 % from 1.08 to 1.32 V at ss_cold). The bias_core spread over corners was 0.59 to 1.51 of typical against the 2.37 to 1 of the trim, and ss_cold ran past code 63 to the fallback code, with stage 1 at 1.17 mA. With cascoded drivers the spread is 0.654 to 1.391, which still left ss_cold 1.7 sigma of mismatch from code 63.
     - blocks first_stage_current
     - The pbias and pcas drivers are cascoded from a bias taken off pcore. The trim base is 40 units instead of 46, so the trim spans 40 to 103 units (2.58 to 1), and the resistor is set so that tt trips near code 21. Rounding now costs up to 1.25 % instead of 1.1 %.
     - Row first_stage_current at ss_cold with 10 samples, and the trim bench's trip_code at every corner and at ff, 85 C and 1.32 V.
   * - 14
     - Every steering switch that turns on dumps its gate charge into pcas, whose generator ran at the core current, and the drivers opened the old path before the new one closed. After the MSB step vrep read 2.6 % high half a period after the next trial at ff_cold, more than one LSB, and the transient's code ended one or two LSB low.
     - risks first_stage_current
     - The pcas generator runs at 12 times the core current (about 60 uA more at tt), and the switch drivers pull up weakly and down strongly, so each step makes the new path before it breaks the old one.
     - The project's row cal_code_agreement, now at every corner with 10 samples, and row first_stage_current.

Revision of the trim mirror and the reference input
---------------------------------------------------

Two cases from the first cut changed the calibration path before the trim mirror was drawn. The revised plan was then read by one reviewer who had no part in it and was given only the specification and the plan. The reviewer worked by hand calculation and ran no simulation. Findings 17 to 23 are that review's, each with what the simulated circuit shows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 15
     - The microcontroller's reference reaches iref over a route, with its source's output capacitance. With the pin switched straight onto vref, that capacitance made the comparator's kickback unequal on its two inputs. The transient's code ended 1 LSB low with 0.5 to 1 pF on the pin and 2 LSB low with 3 pF (cal at tt and ff_cold), and the first-stage error at ff_cold went from -1.47 % to -4.43 %.
     - risks first_stage_current and cal_code_agreement
     - The comparator sees the reference and replica nodes through two equal sections of 20 kohm rppd and 0.5 pF cap_cmim, so its kickback is common mode whatever loads the pin. The bench reference carries 3 pF on the pin, the largest load stated in the datasheet.
     - The project's row cal_code_agreement at every corner with 10 samples, and row first_stage_current, both with 3 pF on the pin.
   * - 16
     - The first-cut trim mirror held 23,514 unit fingers of 0.15 x 8 um and 37,616 cascode and switch fingers. Magic's extraction keeps every finger as a device, so every whole-circuit transient would simulate about 61,000 PSP devices.
     - blocks the extracted rows within CI's time
     - The unit finger is 3.75 x 8 um in every copy and in the pbias diode, and the copies are 1, 8 (plus a half unit) and 1 fingers per unit. The replica runs at 250 uA, 25 times iref, and R_ref and R_rep are the same five rppd units in series and in parallel. The drawn mirror is simulated from the project's own extraction, with Magic's parallel fingers merged into summed width and finger count.
     - The trim bench's ratio and trip figures, row cal_code_agreement, and the time of one cal transient in the README.
   * - 17
     - Each code step pumps the switch gates' charge into pcas, 5 to 9 pC on the large bits. If pcas were fed by the 5-finger cascode copy, it would jump by 0.25 V and push the units into triode before the decision.
     - risks first_stage_current (not seen in simulation)
     - pcas comes from bias_core's generator at 12 times the core current, not from the cascode copy, and the switch drivers make before they break (finding 14). The large bits' gate area is unchanged by the revision, and the replica and second copy add 25 % to it.
     - Row cal_code_agreement at every corner with 10 samples.
   * - 18
     - Dumped units keep flowing after the search, which would take the supply power at tt to 10.0 to 10.7 mW.
     - blocks power if the dumps stay on (not the case)
     - The dump switches conduct only while rep_en is high, so an unselected unit is cut at done. The replica's 250 uA runs on into its shunt switch and costs 0.3 mW.
     - Row power at tt (8.12 mW in a cal run at tt with 3 pF on the pin).
   * - 19
     - A switch in R_rep's leg would add its on-resistance to 1.2 kohm, 1 % for every 12 ohm.
     - risks first_stage_current if so placed
     - The replica switch (100/0.13) sits between the copy's cascode and the resistor node, in series with a current source, and vrep is taken at the resistor's top.
     - The trim bench's ratio figures.
   * - 20
     - About 3,000 PSP devices in every whole-circuit transient would take one cal run to 180 s or more.
     - risks CI's time
     - Parallel fingers are merged into summed width and finger count (not m, whose copies share one mismatch draw). The kit scales threshold and mobility mismatch with the total area, so the merged device keeps the statistics of its fingers.
     - The time of one cal transient in the README.
   * - 21
     - The pbias node (about 380 pF of unit gates) needs several microseconds after power-up, and nothing stated the delay from supply to rst_n.
     - risks first_stage_current
     - The benches ramp the supply in 1 us and release rst_n 1.2 us after the ramp, which the datasheet states as the least delay. The boost in bias_core pulls pbias down while the copy is short.
     - Row cal_code_agreement and row first_stage_current at every corner.
   * - 22
     - The R_ref to R_rep ratio has sigma 0.24 %, not 0.1 %, for five units of 1 x 22.8 um each (about 0.26 % for the 1 x 19.4 um units as built). Rounding with B = 40 costs up to 1.22 %.
     - minor
     - The budget is recomputed at 4.40 % (4.41 % with the shorter units) against 5 %.
     - Row first_stage_current with 10 samples at every corner.
   * - 23
     - bias_core's pbias diode now drives 27 wide fingers, and its current must be booked.
     - minor
     - The pbias diode keeps the width it had (101 um against 102 um), so bias_core's currents are unchanged (196 uA at tt in the trim bench).
     - The trim bench's ibias_core_ua.

Review of the views on the drawn core
-------------------------------------

A review of the first views of the drawn core (the schematics, the datasheet and the gain table of all eight steps) found the cases below. Each was changed in the design or its views, and the last column names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 24
     - The gain steps were uneven over the corners. After the trim search, the drop from step 6 to step 7 was 0.76 dB at ff_cold and 4.7 dB at ss_hot, while tt stepped by 2.2 to 2.8 dB. The ladder's current was (vdd less tap 6) over one resistor, so the tap span followed the supply and not the temperature, which the gain device's on-resistance needs (about 0.205 V at ff_cold and 0.26 V at the hot corners from tap 1 to tap 6).
     - a receiver's gain control expects even steps
     - The ladder string is fed by a PMOS peaking current source (MPEAK and MFEED, 80/1) whose drop resistor is three quarters rsil, so the string current barely follows the supply and rises with temperature about as T^0.5. The span is the current times the string's rppd resistance, so the resistor corner cancels. The steps are 1.8 to 3.3 dB at every corner of the specification and 2.0 to 2.7 dB at ff_hot_high.
     - The steps bench and its rows steps_min, steps_max and steps_s11 at every corner, and ``make crossings``.
   * - 25
     - At ff, 85 C and 1.32 V with fast passives (ff_hot_high), 16 mismatch samples of the cal bench gave +0.26 to +3.51 % (mean +1.8 %, sigma 1.0 %), so 3 sigma about the mean reached about 4.8 % against 5 %. The coil model's series resistance had no temperature coefficient, while the rsil ballast under M1's diode, which copies the Ls resistance, has one, so M1 ran high when hot and low when cold.
     - risks first_stage_current at a crossing
     - The coil's series resistor carries the TopMetal2 coefficient of 3800 ppm/K from the kit's process specification (rev. 1.2, section 2.13), close to the rsil ballast's own (about 3100 ppm/K), so the ballast now tracks the coil within about 700 ppm/K. At ff_hot_high 20 samples gave -1.69 to +2.14 % (mean +0.24 %, sigma 1.17 %, 3.75 % for 3 sigma about the mean).
     - ``make first-stage`` (20 samples at every corner of the specification and at ff_hot_high, outside CI), and row first_stage_current at every corner.
   * - 26
     - Every xschem sheet was a grid of symbols joined only by net labels, with no wire, typed out by two scripts. Rendered, lna_core showed no circuit.
     - a designer cannot read the cells
     - lna_core, gain_device, gain_ladder, bias_core and the comparator are wired schematics with the signal from left to right, the supplies at the top and bottom and a size reason beside each device. Only trim_mirror, a regular array, is still typed out by xschem/bias_cells.py. Netgen found the four redrawn cells' netlists equal to the old ones (a unique match, with the same devices, nets and sizes), and their text is the same line for line.
     - LVS of lna_core and gain_device in their own sign-off runs, and every bench on the netlists.

Review of the landing with every row met
----------------------------------------

A review of the landing in which every row of the specification was met on the drawn core measured its CI time, its noise contributions and its trim codes. Each case below was changed in the design, and the last column names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 27
     - A fresh clone's CI took 270 CPU minutes (49.7 minutes on 8 cores), about 2.3 hours on 2 cores against CI's 120 minutes. Each of the 44 cal transients took about 204 s, with every finger of lna_core and gain_device written by Magic as a device of its own and the transient at reltol 1e-4 with a 2 ns step ceiling.
     - blocks CI on the smallest machine
     - lna_core and gain_device are simulated from build/merged/, where layout/merge_fingers.py joins only the fingers of one drawn transistor, so M1 and its diode keep 8 devices each with their own mismatch draw. The cal transient runs at the default reltol with a 20 ns step ceiling, and its operating points keep reltol 1e-4. The codes of the 10 tt samples are unchanged and one cal run takes about 66 s of CPU. Row 30 is the numerical fault that this speed-up exposed.
     - Rows first_stage_current and cal_code_agreement with 10 samples at every corner, rows m1_instances and m1_diode_instances, tools/cpu_table.py on the sign-off folder, and CI's wall time in the README.
   * - 28
     - NF at step 0 was 3.02 dB at tt and 4.22 dB at ss_hot, 0.28 dB inside the limit, while the gain ran 8 dB over it. About 40 % of the added noise entered after M1: Rq1 damped tank 1 to about 260 ohm (16 % of the added noise), Ld1's loss gave 11 % and a 2 mA stage 2 made the gain up again.
     - risks nf
     - Rq1 is removed and tank 1 is an 8 nH coil with Ct1, loaded by the coil's loss alone. Stage 2 runs at about 0.75 mA (3:1 with its diode), Cex is 11.5 um a side for the match, and the gain ladder is respaced with a seventh tap for step 7. Supply power after calibration falls with stage 2.
     - Project rows nf_aim (3.5 dB at every corner), nf_aim_typical (2.5 dB at tt), gain_aim, s11_aim, range_aim and power_aim, and ``make noise-table`` for the contributions.
   * - 29
     - With 40 fixed units the trim spanned 2.58 to 1, against the 2.35 to 1 that bias_core's spread over the corners needs before mismatch. ss_cold tripped at codes 54 to 61 and ff_hot_high at 3 to 7, so a larger mismatch draw reaches code 63 and the typical code runs the first stage far low.
     - blocks first_stage_current
     - 30 fixed units (30 to 93, 3.1 to 1) with bias_core's resistor shortened to 35.5 um so the unit current re-centres the range, and the cascode-bias generator widened to 28 unit fingers so the second LNA copy keeps its law at code 63. Rounding costs at most 0.96 % at the corners of the specification.
     - Project row cal_code_headroom (the transient's code at least 4 from either end, 10 samples at every corner), row first_stage_current, and the cal bench at ff_hot_high in ``make crossings``.
   * - 30
     - With the transient sped up as in row 27, 10 of the 44 cal transients of a sign-off run stopped with "timestep too small" at the first clock edges after reset and gave no figure (tt, ss_hot and ff_cold). Newton's iterates on the comparator's latch ran to NaN across a decision taken in a long step, and ngspice's shorter retries started from them.
     - blocks first_stage_current, cal_code_agreement, cal_code_headroom and cal_cycles
     - The microcontroller's clock is eight sources in series, one 2 ns ramp with a breakpoint every 0.25 ns, and the cal transient runs with chgtol 1e-16 C, well under the few fC that the comparator's output latch moves, keeping the default reltol and the 20 ns ceiling. chgtol 1e-15 still stopped one sample at the fast hot crossing. The codes of the runs that finished before are unchanged and the first-stage error moved by at most 0.0001 %.
     - Rows first_stage_current, cal_code_agreement, cal_code_headroom and cal_cycles, which give no value for a run that stops, and the crossing rows first_stage_current_fast_hot and cal_code_headroom_fast_hot of ``make crossings``.

Findings on the gain-step calibration
-------------------------------------

The plan of the gain-step calibration was reviewed before design work in the same way, by reading and hand calculation with small checks on gain_ladder, lna_core and gain_device.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 31
     - With phase B at the full tone and phase A 2k dB down, rf_out at balance fell 2 dB a step, 12 dB lower at step 7 than at step 1, and with the 6.6 dB spread of step-0 gain over corners the detector would work from 7 mV (0.27 mV/dB) to 513 mV, where the gain device conducts 46 % less than in small signal.
     - blocks the step error
     - Phase A holds setting 7 (14 dB) for every step and phase B takes setting 7 - k, so every balance is at one amplitude. The atten bench prints it (balance_mv).
     - The logic bench's check of the drive lines in each phase, the detector bench at 25 and 65 mV at rf_out at every corner, and row step_error.
   * - 32
     - 64 uniform taps could not reach 0.15 dB a code, and their span missed steps 1 and 7 at three corners and at a crossing.
     - blocks
     - gain_dac has 256 codes of 0.7 to 1 mV over 10 to 300 mV of tap voltage, which the device's measured drop needs (all targets lie between about 0.27 and 0.54 V), with at most 0.11 dB a code near a target.
     - Rows step_error and gain_code_headroom (every code at least 2 from either end) at every corner, and the codes printed by the steps bench.
   * - 33
     - The comparator's offset alone (sigma 1.2 mV) was 0.9 to 1.1 dB at 3 sigma behind a follower detector, and a common-source detector put vdet near 0.9 V, where the PMOS pair cannot decide at ss_cold.
     - blocks
     - power_detector has a common-source rf stage and a second detector stage into an rc load, then C_az and two auto-zeroed stages with output offset storage to a reference at a quarter of vdd, in front of the second comparator. The detector changes by 9 to 40 mV/dB at 25 to 65 mV.
     - Row detector_decisions (a step of 0.1 dB up and down at both amplitudes) at every corner, without mismatch samples in CI.
   * - 34
     - Codes held from start-up drift with temperature, about -17 mdB/K at step 7, so codes found at -40 C give -1.0 to -2.1 dB at 85 C, and the step-7 drop moves by 0.4 dB across the band.
     - risks the step error in use
     - The gain dac's string current comes from the peaking source, and a rising gcal while done is high re-runs the gain calibration alone. The best built cell still misses by up to 1.72 dB.
     - Row step_error_cross_temperature, unmet and in signoff/pending with the attempts in doc/failures.rst; the logic bench's re-run case. The band edges are not simulated (signoff/pending).
   * - 35
     - Without a tone each decision is the sign of offset and noise, so most parts keep random codes with gcal_ok high, and only codes 0 and 63 were caught.
     - risks
     - A tone check of four decisions before the searches and a check with the tone off after them, each in both orders with about 6 dB of margin; on any failure the typical codes and gcal_ok low.
     - The logic bench's cases of a missing tone (gcmp stuck low and high), a late tone, random decisions with five fixed seeds and an on-channel signal, each ending with gcal_ok low and the typical codes.
