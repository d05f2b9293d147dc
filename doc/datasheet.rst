Coulna datasheet
================

Coulna is a 2.44 GHz variable-gain low-noise amplifier in IHP SG13G2 for a 1.08 to 1.32 V supply and -40 to 85 C. It drives the gates of a passive mixer's switch pair. At power-up it trims its first-stage current against the microcontroller's 10 µA reference and then releases the reference. Eight gain steps load the first-stage tank through a DC block, so the input match and every bias point stay where they are. When asked, the same start-up sequence then calibrates each gain step against a tone from the microcontroller's synthesizer, so that step k sits 2k dB below step 0.

Every figure below is simulated in ngspice 45 with the kit's models. lna_core, trim_mirror and gain_device are simulated from their extracted layouts, and the other cells from their schematics with junction areas. The figures of the real-number model are marked as such.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rf_in
     - input
     - 50 ohm RF input, DC-blocked inside
   * - rf_out
     - output
     - tank 2, drives the gates of the mixer switch pair
   * - iref
     - input
     - 10 µA sourced by the microcontroller from before rst_n rises until it sees done; the pin is opened at done. The source and its route may load the pin with up to 3 pF
   * - clk
     - input
     - 1 MHz, CMOS levels
   * - rst_n
     - input
     - low holds the search in reset, and its release starts calibration
   * - gain[2:0]
     - input
     - gain step, 0 is maximum and 7 minimum
   * - done
     - output
     - high once the trim is held and iref may be released
   * - cal_ok
     - output
     - high with done when the search ended inside the code range
   * - trim[5:0]
     - output
     - the held code, for readback
   * - tone
     - input
     - 2.44 GHz CMOS tone from the microcontroller's synthesizer, running from before rst_n rises until gcal_done when gcal is high
   * - gcal
     - input
     - high at the release of rst_n to ask for the gain calibration; a rising edge while done is high runs the gain calibration alone, without iref; sampled on the rising edge of clk with no synchronizer, so change it near a falling edge of clk
   * - gcal_done
     - output
     - high once the seven gain codes are held; with gcal low it rises with done
   * - gcal_ok
     - output
     - high with gcal_done when both tone checks passed and no search ended at code 0 or 255; otherwise every step holds its typical code

Operation
---------

The microcontroller powers the supply, starts clk, turns iref on and releases rst_n. coulna_ctrl waits two rising edges for the bias and the reference node to settle and sets the MSB trial on the third edge. The comparator fires on each falling edge, half a period after the trim changed. A bit is kept when cmp is high, which means the replica current is below the reference. The MSB is decided on the fifth edge and the last bit on the tenth, where done rises. At done the reference and replica switches open, the comparator clock stops and the code holds until the next reset. A search that ends at code 0 or 63 means a missing or wrong reference, so cal_ok stays low and the trim takes the typical code 22.

The trim sets B + code units of the bias_core current in three copies, with B = 30, so the code spans 30 to 93 units (3.1 to 1) against the 2.35 to 1 that bias_core's spread over the corners needs. bias_core's resistor (rppd, 35.5 um) sets the unit current so that the range is centred on the corners. Every copy is made of one unit finger (sg13_lv_pmos, 3.75 by 8 um), which the pbias diode also uses. The replica copy has one finger per unit and runs at 25 times iref at the trip point. It feeds R_rep, which is the same five rppd units as R_ref but in parallel instead of in series, so vrep equals vref when the replica is 25 times the reference. The first LNA copy has eight fingers per unit and an extra half unit, so that the search rounds to the nearest code, and feeds M1's diode at 200 times iref. The second copy has one finger per unit and feeds the stage-2 diode. During the search every unselected unit is steered into a dump node held near the output's voltage, so a code step does not kick pbias, and at done the dump switches open. The comparator sees the reference and replica nodes through two equal sections of 20 kohm and 0.5 pF, so its kickback is common mode whatever loads the iref pin.

rst_n must stay low for at least 1.2 us after the supply has reached its level, which gives bias_core and the 380 pF of unit gates on pbias time to settle. The benches ramp the supply in 1 us and release rst_n 1.2 us later.

The gain step sets the gate of the gain device, which shunts tank 1 through a cap_cmim DC block, from gain_dac. Step 0 ties the gate to vss, and steps 1 to 7 take an 8-bit code each: the calibrated code when the last gain calibration passed, and otherwise the controller's typical code.

Amplifier
---------

Stage 1 is M1 (eight instances of 17.5/0.35 um in 7 fingers) with Lg (6.2 nH) and Ls (1.4 nH), the cascode M2 and tank 1. Tank 1 is an 8 nH coil with Ct1 (12.4 um square) and the capacitance of the drain, the gain device and the stage-2 input. It is loaded by the coil's own loss and by no damping resistor, so most of the gain is made in stage 1 and the noise of the later stages is referred to the input through it. Cex (11.5 um square, about 0.2 pF) sits between M1's gate and source and sets the input's real part with Ls. Stage 2 is M3 (three instances of 10/0.13 um) with the cascode M4 (30/0.13 um) and tank 2 (5 nH with its damping rppd), and it runs at about 0.75 mA, three times the current of its diode. The coils are lumped models with Q = 10 at 2.44 GHz outside the drawn core.

``make noise-table`` runs the noise deck (benches/noise.sp, with the port resistor noiseless) at tt and ss_hot on the extracted core and benches/noise_table.py groups ngspice's noise summary by part. ngspice prints each contribution as an rms value, so the shares below are of the squared contributions and add up to the added noise (F - 1). The run was made outside CI on the tree of commit a61f28e (``make noise-table``), with lna_core and gain_device simulated from their merged extraction, and gave NF 2.11 dB at tt and 2.93 dB at ss_hot, the same as the rf bench.

.. list-table::
   :header-rows: 1

   * - Part
     - tt (%)
     - ss_hot (%)
   * - Lg coil loss
     - 32.2
     - 30.4
   * - M1
     - 43.0
     - 43.5
   * - Ld1 coil loss
     - 7.4
     - 9.2
   * - M2
     - 6.2
     - 6.4
   * - M3
     - 2.1
     - 2.1
   * - Ls coil loss
     - 5.1
     - 4.7
   * - every other device (Ld2, Rq2, Rg1, M4, the gain device and the bias parts)
     - 4.1
     - 3.8

Before this design tank 1 was a 4 nH coil damped by a 444 ohm rppd and stage 2 ran at 2 mA. The damping resistor then gave 16 % of the added noise and Ld1 11 %, and NF was 3.02 dB at tt and 4.22 dB at ss_hot (sign-off run of commit ea64a4d).

The noise figure at step 0 over the band at tt and ss_hot is plotted below from ``make plots`` on commit 42e79bf, the earlier design with tank 1 damped (3.02 dB at tt then, 2.12 dB now).

.. image:: noise_figure.png

Performance
-----------

The figures are from the sign-off run ``signoff run signoff/coulna.toml`` in ``.ci/run`` on a fresh clone of commit 17980b2, which ended in SIGNOFF OPEN with only rows of signoff/pending failing (the gain calibration's step_error_cross_temperature, attenuator_error, attenuator_drive_error and tone_supply_leak), with the three drawn cells simulated from their merged extraction and the other cells on their schematics. The corners are those of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, slow passives), ss_cold (1.08 V, -40 C, slow passives) and ff_cold (1.32 V, -40 C, fast passives). Each RF figure follows a trim search in operating points at the corner, and the whole-circuit figures follow the calibration in one transient, with 3 pF on the iref pin. The model figures compare the real-number model, fitted at the corner from block runs on the same extracted cells, with the transistors of the same run. All 44 cal transients of that run (the nominal run and 10 mismatch samples at each corner) finished.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 2.44 GHz, step 0, extracted (dB)
     - at least 18 (21, project's own)
     - 33.27
     - 31.56
     - 39.60
     - 33.07
   * - NF at step 0, extracted (dB)
     - at most 4.5 (3.5 at tt, stretch; project's own 3.5, and 2.5 at tt)
     - 2.12
     - 2.94
     - 1.37
     - 1.38
   * - S11, 2.40 to 2.48 GHz, worst of step 0 and gain code 255, extracted (dB)
     - at most -8
     - -14.42
     - -15.79
     - -15.83
     - -13.69
   * - Gain range, step 0 less gain code 255 (below step 7, which no step drives), extracted (dB)
     - at least 10 (15, project's own)
     - 19.84
     - 18.62
     - 20.56
     - 17.77
   * - S11 at every calibrated gain step, extracted (dB)
     - at most -8 (-12, project's own)
     - -14.42
     - -15.79
     - -15.83
     - -13.69
   * - Drop in gain from one calibrated step to the next, extracted (dB)
     - 1 to 4 (project's own)
     - 1.97 to 2.07
     - 1.96 to 2.05
     - 1.95 to 2.07
     - 1.95 to 2.06
   * - First-stage current against 200 x iref, 10 mismatch samples (%)
     - within 5
     - -2.00 to +0.45
     - -2.30 to +0.63
     - -2.13 to +0.87
     - -1.38 to +2.04
   * - Calibration, rising clock edges to done
     - at most 12
     - 10
     - 10
     - 10
     - 10
   * - Transient code less operating-point code, 10 samples (LSB)
     - within 1 (project's own)
     - -1 to 0
     - -1 to 0
     - -1 to 0
     - -1 to 0
   * - Transient code's distance from either end, 10 samples
     - at least 4 (project's own)
     - 22
     - 26
     - 9
     - 24
   * - Gain in one transient after calibration (dB)
     - at least 18
     - 32.94
     - 31.39
     - 39.39
     - 32.95
   * - Least mu, 0.1 to 20 GHz
     - at least 1
     - 1.0196
     - 1.0143
     - 1.0140
     - 1.0260
   * - Bias start-up, 1 us supply ramp (us)
     - at most 2
     - 0.60
     - 0.98
     - 1.07
     - 0.05
   * - Model gain less transistor gain, step 0 (dB)
     - within 1
     - +0.02
     - -0.00
     - +0.18
     - +0.02
   * - Model less transistors, worst of the eight steps (dB)
     - within 1 (project's own)
     - -0.05
     - -0.07
     - +0.18
     - +0.04
   * - Model's own gain, step 0 (dB)
     - at least 18 (project's own)
     - 33.29
     - 31.56
     - 39.78
     - 33.09

At tt the supply power after calibration is 6.63 mW against the specification's 10 mW and the project's 7.0 mW. IIP3 at minimum gain (gain_dac at its last code, 255) is -14.85 dBm, which misses the specification's stretch goal of -8 dBm, from a two-tone transient at -25 dBm per tone. It was +1.06 dBm before tank 1 lost its damping resistor and -12.16 dBm at the last tap of the gain ladder that gain_dac replaced, because d1 carries about 11 dB more signal at minimum gain while the gain device sits in moderate inversion. Start-up with a 100 us ramp settles before the supply reaches 95 % at every corner. The first-stage current is read from the Ls coil in the cal bench, 15 to 16 us after power-up, against the reference current measured while it was lent.

The coils are lumped models with Q = 10 at 2.44 GHz and 27 C. Their series resistance carries the TopMetal2 sheet-resistance coefficient of 3800 ppm/K from the kit's process specification (rev. 1.2, section 2.13), so gain and NF are lower at the hot corners and higher at the cold ones than with a resistance that holds its value.

Gain steps
----------

gain_dac drives the gate of the gain device from an 8-bit code. Sixteen equal rppd segments of 3.43 kohm above a 3 kohm bottom resistor carry about 4 uA from a copy of a PMOS peaking current source, with taps from 10 to 300 mV. Two 4-level NMOS trees pick taps c and c + 1 of the coarse code gcode[7:4], a 4-bit fine chain of 30 kohm units in two complementary binary halves divides that segment, and a PMOS follower (172/0.48, its well on vctrl) lifts the selected level onto vctrl. Every code step is monotonic and the 2 to 14 dB targets lie between about 0.27 and 0.54 V, where a code moves the gain by at most 0.11 dB. gzero ties vctrl to vss through a 1/0.13 pull-down for step 0. The cell has 89 MOS and 51 resistors and draws 15 to 23 uA at the four corners. xschem/gain_dac.py types out its sheet.

The steps bench repeats the controller's search in operating points and single-frequency AC on the whole analog circuit. For each step k an 8-bit search keeps a bit while the gain from the rf port at 2.44 GHz is still above step 0's less 2k dB, and the step is then measured at its code. The search stands in for the tone, the attenuator and the detector, which have benches of their own below. The table gives the gain (dB) at each calibrated step on the extracted core, and the code found, from the sign-off run named under Performance, with each step's error against 2k dB in brackets. The calibrated steps at the crossings are not simulated yet (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Gain (dB), code and error (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Step 0 (target 0 dB below step 0)
     - 33.27
     - 31.56
     - 39.60
     - 33.07
   * - Step 1 (target 2 dB below step 0)
     - 31.30 (code 34, -0.03)
     - 29.60 (code 47, -0.04)
     - 37.63 (code 50, -0.03)
     - 31.09 (code 52, -0.03)
   * - Step 2 (target 4 dB below step 0)
     - 29.32 (code 69, -0.05)
     - 27.57 (code 85, -0.02)
     - 35.60 (code 82, -0.01)
     - 29.14 (code 84, -0.07)
   * - Step 3 (target 6 dB below step 0)
     - 27.31 (code 94, -0.05)
     - 25.59 (code 111, -0.04)
     - 33.65 (code 104, -0.05)
     - 27.16 (code 108, -0.09)
   * - Step 4 (target 8 dB below step 0)
     - 25.35 (code 115, -0.08)
     - 23.62 (code 133, -0.06)
     - 31.69 (code 123, -0.10)
     - 25.12 (code 130, -0.06)
   * - Step 5 (target 10 dB below step 0)
     - 23.27 (code 136, -0.01)
     - 21.62 (code 154, -0.06)
     - 29.62 (code 142, -0.02)
     - 23.15 (code 151, -0.09)
   * - Step 6 (target 12 dB below step 0)
     - 21.31 (code 156, -0.04)
     - 19.61 (code 175, -0.05)
     - 27.65 (code 160, -0.05)
     - 21.10 (code 174, -0.03)
   * - Step 7 (target 14 dB below step 0)
     - 19.33 (code 177, -0.07)
     - 17.56 (code 197, -0.00)
     - 25.65 (code 179, -0.06)
     - 19.12 (code 198, -0.05)
   * - S11 worst of the eight steps (dB)
     - -14.42
     - -15.79
     - -15.83
     - -13.69

Step 7 sits 14 dB below step 0 after a passed gain calibration. With gcal low, or after a failed calibration, it holds the typical code 177, and the range from step 0 is then smaller than the gain range under Performance, which is taken at gain code 255. Step 0 less step 7 at code 177 is 13.93 dB at tt, 12.16 dB at ss_hot, 13.74 dB at ss_cold and 12.23 dB at ff_cold, from the model bench's transistor run on the extracted core (the rf bench's circuit and trim search, step 7 at the typical code) in the sign-off run in ``.ci/run`` on a fresh clone of commit 9deed9b.

Gain-step calibration
---------------------

With gcal high at the release of rst_n, coulna calibrates its seven gain steps after the bias search. tone_injector couples the tone onto lg_in, the amplifier's input node beside the signal path, through a capacitive attenuator of eight settings 2 dB apart. power_detector senses rf_out through a 3.6 um cap_cmim and feeds a second instance of the comparator through a two-stage preamplifier that is zeroed in phase A, with output offset storage, so that its outputs sit at a common reference at the end of the zero phase. gain_dac sets each step's code.

Each decision of a search takes two clock periods. In phase A the amplifier is at step 0 and the tone arrives at setting 7 (14 dB), and az zeroes the preamplifier for the first half of the period. In phase B the amplifier is at step k with the trial code and the tone arrives at setting 7 - k. The comparator fires in the middle of phase B, 500 ns after the change, and gcmp is high when rf_out was larger in phase B, so the bit is kept and the gain falls further at the next trial. At balance rf_out carries the same amplitude in both phases and at every step, so the detector's law and gain drop out and the step is set by the ratio of two attenuator settings.

.. list-table::
   :header-rows: 1

   * - Periods after done (gcal high at reset release)
     - Phase
     - What is decided
   * - 1 to 2
     - settling, tone off, step 0
     - nothing; the detector and the first stage settle
   * - 3 to 10
     - tone check, 4 decisions
     - tone off against the tone at setting 7 on step 3's typical code (about 6 dB below balance), in both orders; each must give the expected sign
   * - 11 to 122
     - seven searches of 8 bits, MSB first
     - phase B at step k with the trial code and setting 7 - k against phase A at step 0 with setting 7
   * - 123 to 130
     - check with the tone off, 4 decisions
     - the same as the tone check, with step 7 at its found code, so an on-channel signal fails it
   * - 130
     - gcal_done
     - gcal_ok high and the found codes held when every check decision was right and no code ended at 0 or 255; otherwise the typical codes

gcal_done rises at the 140th rising edge after the release of rst_n. A rising gcal while done is high runs the same sequence alone, without iref, and leaves the trim, done and the reference enables as they are. A change of gain[2:0] during a search does not disturb it, and gcode follows gain again after gcal_done. The logic bench checks the normal run, gcal low, a missing tone (gcmp stuck low and high), a late tone, random comparator decisions with five fixed seeds, a search that ends at code 255, reset in mid-search, a gain change during the search, a re-run and an on-channel signal, each against the expected codes, gcal_done and gcal_ok.

tone_injector keeps each of its eight unit capacitors on the attenuator's output node x and drives the unit's bottom plate either with the tone or from vss, so the load on x never changes and each setting is the ratio of driven to total capacitance: 100 fF driven at setting 0 and 19.95 fF at setting 7. Seven drive lines from coulna_ctrl, a thermometer of the setting, take units off the tone. Each unit's driver is a nand and an inverter sized with its unit, so the edges of all units arrive together, and the drivers run from their own rail behind about 50 ohm and 40 pF. A 195 fF fixed shunt holds x near 0.2 V, and a 40 fF capacitor couples x to lg_in through a 4/0.13 switch, which opens with the tone off. xschem/tone_injector.py types out its sheet.

The sign-off run named under Performance gives, at the four corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Worst step error after calibration (dB)
     - within 0.3
     - -0.08
     - -0.06
     - -0.10
     - -0.09
   * - Worst step error with the codes of the other temperature end (dB)
     - within 0.5
     - +0.95
     - -1.73
     - +1.56
     - -1.58
   * - Least distance of a code from either end
     - at least 2
     - 34
     - 47
     - 50
     - 52
   * - Attenuator in AC into the amplifier, worst setting (dB)
     - within 0.1
     - -0.091
     - -0.119
     - -0.096
     - -0.091
   * - Attenuator drivers in transient into 25 ohm, worst setting (dB)
     - within 0.1
     - -0.44
     - -0.77
     - -0.54
     - -0.28
   * - Tone through vdd at rf_out against balance (dB)
     - at most -39
     - -40.1
     - -44.3
     - -42.4
     - -34.0
   * - Tone at rf_out at balance (mV)
     - 
     - 31.2
     - 25.4
     - 65.1
     - 30.4
   * - Wrong detector decisions, 0.1 dB up and down at 25 and 65 mV
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Calibration cells' current after calibration (uA)
     - at most 50
     - 20.8
     - 18.3
     - 15.1
     - 22.8

The step error of the table is the search's own, from the rf port. The attenuator, the detector and the injection path add to it in use: the detector bench decides a step of 0.1 dB up and down correctly at 25 and 65 mV at rf_out at every corner, but the atten bench shows the settings up to 0.12 dB short of 2 dB a step into the amplifier in AC (ss_hot), up to 0.77 dB short from the drivers in transient, where the drivers' rail sags by an amount that follows the setting, and the tone through vdd at -34 dB of balance at ff_cold against the project's -39 dB, so the calibrated steps would be wrong by about that much in use (rows attenuator_error, attenuator_drive_error and tone_supply_leak, listed in signoff/pending; doc/failures.rst, "Drivers' rail sag"). Codes found at one end of the temperature range miss their steps at the other by about 1 to 1.7 dB, against the project's 0.5 dB (listed in signoff/pending). The step error at 2.40 and 2.48 GHz, the calibrated steps at the crossings and the largest on-channel signal that the calibration tolerates have not been simulated, and a whole-circuit transient of step 1's search with the tone (``make gain-search``) has not been run to its end: with the tone on, its step falls to about 2.3 ps, some 18 hours of CPU for the search. Every figure of this section is from transistors: the extracted lna_core, trim_mirror and gain_device and the schematics of the other cells, which are not drawn yet. The real-number model does not cover the gain calibration.

Real-number model
-----------------

model/coulna_model.sv is a real-number model of coulna_analog for the microcontroller's chip simulations. It takes every parameter from a file named by ``+coulna_parameters=FILE`` and stops without one, or when a parameter is missing, doubled, unknown or not a number. The model bench fits one file for each corner from block runs of the extracted cells (model/parameters/tt.txt, ss_hot.txt, ss_cold.txt and ff_cold.txt, generated by benches/model.sh), and the sign-off holds each committed file equal to the one fitted in CI. The model covers the calibration, the first-stage current and the gain at all eight steps. Its figures are in the table above. The planted tank 1 fault draws Ct1 22.4 um a side where 12.4 um is meant, which tunes tank 1 near 1.75 GHz. On a patched copy it took the transistors' gain to 13.31 dB and the model's own gain to 13.23 dB at ss_hot (rf and model benches on the rebalanced core), and the sign-off run fails gain_max and model_gain_max with it, so the model's figure follows a circuit fault.

Layout
------

The LNA core, the trim mirror and the gain device are drawn in Magic Tcl (layout/), one script for each cell, and every bench simulates their extraction with wiring capacitance. The other cells are simulated from their schematics with junction areas, and the wires of the level above (from the cells to the coils and from rf_out to the mixer) carry estimated loads in spice/coulna_analog.spice. Each drawn cell has a configuration of its own in signoff/ with zero errors in the kit's DRC deck, an LVS match and one row on the cell alone at every corner, and the project's own scripts measure the substrate-tie distance (LU.b) and the wide-metal spacing on each GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
     - Own row
   * - lna_core
     - 247.6 x 209.2
     - M1 and its diode, 8 instances each, interdigitated in one common-centroid row between shorted dummies, inside a substrate-tie ring, with equal source buses to s1 and to the ballast
     - gain at least 18 dB and S11 at most -8 dB with the coils and bench bias currents
   * - trim_mirror
     - 267.9 x 474.5
     - the unit fingers in 49 rows, 24 point-mirrored pairs of rows about a centre row, so each copy and bit is point-symmetric about the centre, with dummies round the array and R_ref and R_rep units interdigitated between dummies
     - first LNA copy over the replica within 1 % of its ratio at the trip code
   * - gain_device
     - 44.1 x 63.0
     - none needed
     - series resistance at step 7 at most 40 ohm, parallel resistance at step 0 at least 20 kohm

Magic's extraction lists every finger as a device (2,843 transistors in trim_mirror, 206 in lna_core and 16 in gain_device). Every bench simulates the project's own extraction instead (build/merged/, made by mk/merged.mk), in which layout/merge_fingers.py merges Magic's parallel fingers into one device of summed width, finger count and junction areas. In lna_core and gain_device it joins only the fingers of one drawn transistor, found as one diffusion region of the flat layout, so lna_core keeps 32 transistors with M1 and its diode 8 each, and each instance keeps its own mismatch draw. In trim_mirror it joins every finger between the same nets (118 transistors). The kit scales threshold and mobility mismatch with the device's whole area, so a merged device keeps the statistics of its fingers. The kit divides the outer fringe capacitance per width by the finger count, so a finger written as a device of its own carries the fringe of a whole one-finger transistor, about 15 % more gate capacitance on M1. The merged netlist gives each transistor its finger count, as the schematic does.

Magic writes the body of every rppd and rsil as a net of its own that touches neither terminal, because the kit's extraction rules make the resistor layer a conductor with area and perimeter capacitance while the device's terminals are the contact heads. signoff ties each such net to ground through 1e15 ohm, so the body's capacitance to the substrate and its neighbours is lost to the real nets. The drawing is not at fault, since every resistor of the kit's generator shows it. The capacitance lost per resistor, read from Magic's extraction of each cell (build/magic_extracted/), is below. In the circuit about half of it would load each terminal.

.. list-table::
   :header-rows: 1

   * - Cell
     - Resistor
     - Terminals
     - Body capacitance (fF)
   * - lna_core
     - Rg1, Rg3 (rppd, 0.5 by 38 um)
     - ilna1 to g1, ilna2 to g3
     - 5.2, 5.3
   * - lna_core
     - Rq2 (rppd, 2 by 2.3 um)
     - rf_out to vdd
     - 1.0
   * - lna_core
     - Rbal (rsil, 20 by 4.8 um)
     - ballast to vss
     - 13.1
   * - gain_device
     - Rgate (rppd, 0.5 by 19 um)
     - vctrl to the gate
     - 3.1
   * - gain_device
     - Rdc, two halves (rppd, 0.5 by 48 um)
     - the M_vg drain to vss
     - 7.8, 8.0
   * - trim_mirror
     - R_ref and R_rep units and their two dummies (rppd, 1 by 19.4 um)
     - the reference and replica nodes
     - 4.4 to 4.5 each
   * - trim_mirror
     - Riref, Rirep (rppd, 1 by 76.7 um)
     - the reference and replica nodes to the comparator inputs
     - 16.7, 16.8

The only RF nets among these are g1 (about 2.6 fF against some 0.55 pF on the node), rf_out (0.5 fF) and the gain device's drain node (about 8 fF behind the 2 pF block), each under 1 % of its net. No bench has been run with the body capacitance put back on the terminals.

The layouts below are drawn by layout/plot_layout.py from the built GDS (``make layout-plots``).

.. image:: lna_core_layout.png

.. image:: trim_mirror_layout.png

.. image:: gain_device_layout.png

Calibration
-----------

The power-up calibration at tt, from the nominal cal run in ``make plots`` on commit 42e79bf (whole circuit, extracted cells, no mismatch, the earlier design with B = 40): the SAR search sets one bit a clock, the replica node vrep is compared with vref, and M1's current settles at 2 mA once done rises.

.. image:: calibration.png


``make first-stage`` runs the cal bench with 20 mismatch samples at every corner of the specification and at ff_hot_high (ff, 85 C, 1.32 V, fast passives), outside CI, and benches/first_stage.py gives the statistics below, on the extracted core. The table is from ``make first-stage FIRST_STAGE_JOBS=5`` on a fresh clone of commit a61f28e, where all 100 runs finished. The 10 samples of each corner in the sign-off run are in the Performance table, and those at ff_hot_high in the crossings section. Every sample is within the specification's 5 %, and 3 sigma about the mean is within 3.2 % at every corner. The codes ended 7 to 9 at ff_hot_high and 24 to 27 at ff_cold, and every transient code was within 1 of its operating-point search.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (%)
     - Greatest (%)
     - Mean (%)
     - Sigma (%)
     - abs(mean) + 3 sigma (%)
   * - tt
     - -1.96
     - +1.07
     - -0.48
     - 0.86
     - 3.05
   * - ss_hot
     - -2.27
     - +0.67
     - -0.54
     - 0.72
     - 2.70
   * - ss_cold
     - -2.12
     - +0.88
     - -0.81
     - 0.71
     - 2.93
   * - ff_cold
     - -1.65
     - +2.06
     - -0.01
     - 1.04
     - 3.11
   * - ff_hot_high
     - -1.51
     - +1.84
     - +0.27
     - 0.90
     - 2.97

The plot below is from the earlier design (``make plots`` on commit 42e79bf) and has not been drawn again.

.. image:: first_stage.png


Calibration temperature
-----------------------

The code is found once, at power-up, and the bias then follows the temperature of the part. The rf bench searches a second time at the other end of the temperature range (85 C for ss_cold, -40 C for the other corners) and holds that code at the corner's temperature. The stage-1 current then moves as below, and gain and NF stay within their limits (sign-off run of commit 17980b2, extracted core; the stage-1 current is printed by the rf bench in its log).

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Used at
     - Stage-1 current (mA)
     - Change
     - Gain, step 0 (dB)
     - NF (dB)
   * - tt, -40 C
     - tt, 27 C
     - 2.49
     - +24 %
     - 35.00
     - 2.01
   * - ss, 1.08 V, -40 C
     - ss_hot, 85 C
     - 2.82
     - +43 %
     - 33.70
     - 2.80
   * - ss, 1.08 V, 85 C
     - ss_cold, -40 C
     - 1.39
     - -30 %
     - 36.39
     - 1.53
   * - ff, 1.32 V, 85 C
     - ff_cold, -40 C
     - 1.41
     - -30 %
     - 29.85
     - 1.57

The least mu over the same cases is 1.0139 (ss_cold).

Corners between the specification's
-----------------------------------

The crossings below were run before gain_dac, tone_injector and power_detector joined the design, and have not been run again on it.

``make crossings`` runs the shortest bench of each analog block (start, trim, cmp, rf, steps and stab) at five corners that lie between the specification's: ff_hot_low (fast transistors and passives, 1.08 V, 85 C), ss_bcs_hot (slow transistors with fast passives, 1.08 V, 85 C), ff_wcs_cold (fast transistors with slow passives, 1.32 V, -40 C), ff_hot_high (fast transistors and passives, 1.32 V, 85 C) and ss_hot_high (slow transistors and passives, 1.32 V, 85 C). It also runs the cal bench with 10 mismatch samples at ff_hot_high, where the search trips lowest in the code range, against two rows of its own: the first-stage current within 5 % and every code at least 4 from either end. The slow and cold crossing is the specification's own ss_cold corner. The figures below are from ``make crossings`` outside CI on the tree of commit a61f28e, with lna_core, trim_mirror and gain_device simulated from their merged extraction. Every figure meets the specification's limits and the project's step rows; the gain range at ff_hot_high misses the project's own 15 dB aim, which is held at the specification's corners only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_hot_high
     - ss_hot_high
   * - Gain at step 0 (dB)
     - 27.36
     - 27.54
     - 39.32
     - 27.80
     - 32.01
   * - NF at step 0 (dB)
     - 2.98
     - 2.96
     - 1.37
     - 2.94
     - 2.89
   * - S11, worst of steps 0 and 7 (dB)
     - -13.21
     - -12.19
     - -16.75
     - -13.17
     - -15.83
   * - Gain range (dB)
     - 15.42
     - 15.96
     - 17.81
     - 14.43 (project aim 15, missed)
     - 15.34
   * - Drop from one step to the next (dB)
     - 1.91 to 2.41
     - 1.78 to 2.48
     - 2.46 to 2.74
     - 1.76 to 2.41
     - 1.92 to 2.56
   * - Least mu
     - 1.0238
     - 1.0219
     - 1.0176
     - 1.0258
     - 1.0164
   * - Start-up, 1 us ramp (us)
     - 0.15
     - 0.89
     - 0.02
     - 0.04
     - 0.76
   * - Trip code (trim bench)
     - 12.7
     - 20.6
     - 37.6
     - 8.1
     - 19.2
   * - Comparator errors, decisions and reset half-period
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

At ff_hot_high the 10 mismatch samples of the cal bench all finished and ended at codes 7 to 9, at least 7 from the bottom of the range (row cal_code_headroom_fast_hot met), with the first-stage current -1.51 to +1.34 % from its target (row first_stage_current_fast_hot met).

Misses at the crossings: runs of the steps bench on commit 65a339f, with the ladder of that commit, gave a top step (6 to 7) of 4.50 dB at ff with slow passives, 1.32 V and -40 C (ff_wcs_cold), and 4.01 dB at ss, 1.32 V and 85 C, over the project's 4 dB. On the present design, whose ladder was respaced with the amplifier, the largest step is 2.74 dB at ff_wcs_cold and 2.56 dB at ss_hot_high (with slow passives; the passives of the earlier run are not recorded). The gain range at ff_hot_high (14.43 dB) stays under the project's 15 dB aim.

Known residuals
---------------

The trim spans 30 to 93 units of the bias_core current. Over the 44 cal transients of the sign-off run the search ends at codes 22 to 54, at least 9 codes from either end, and ff at 85 C and 1.32 V with fast passives ends at codes 7 to 9 (crossing run). A part that reaches either end runs at the typical code 22 with cal_ok low. The rounding error is half a unit over 30 + code, at most 0.96 % at the corners of the specification and about 1.4 % at ff_hot_high.

The rsil ballast under the M1 diode (about 3100 ppm/K) follows the coil resistance that it copies (3800 ppm/K) within about 700 ppm/K, so a small systematic part of the first-stage error remains at the temperature extremes.

The transient's code is 0 or 1 LSB below an operating-point search of the same instance, and never above it, over the 44 cal transients of the sign-off run. The comparator then decides a few tenths of an LSB on the low side, which the rows allow but no row measures.

The cascode-bias generator of the trim mirror is 28 unit fingers wide, so the second LNA copy keeps its law within the model bench's 2 % up to code 63 at ss_hot, where the larger unit current of B = 30 had taken it 3.6 % low with 20 fingers.

The least mu lies at the top of the analysis range, near 20 GHz, where both ports are nearly lossless reactances. Its margin is 1.4 % at the slow corners.

The noise figure is from .noise with the coils' loss noise, and ngspice's devices are silent in transient, so the whole-circuit transient says nothing about noise.
