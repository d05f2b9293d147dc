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
     - Row first_stage_current with samples, and the project's rows m1_instances and m1_diode_instances (``instances`` bench), which fail when either device is a single instance or carries m.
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
     - Not built yet: no cell is drawn. It stands in signoff/pending.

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
