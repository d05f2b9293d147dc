Coulna datasheet
================

Coulna is a 2.44 GHz variable-gain low-noise amplifier in IHP SG13G2 for a 1.08 to 1.32 V supply and -40 to 85 C. It drives the gates of a passive mixer's switch pair. At power-up it trims its first-stage current against the microcontroller's 10 µA reference and then releases the reference. Eight gain steps load the first-stage tank through a DC block, so the input match and every bias point stay where they are.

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

Operation
---------

The microcontroller powers the supply, starts clk, turns iref on and releases rst_n. coulna_ctrl waits two rising edges for the bias and the reference node to settle and sets the MSB trial on the third edge. The comparator fires on each falling edge, half a period after the trim changed. A bit is kept when cmp is high, which means the replica current is below the reference. The MSB is decided on the fifth edge and the last bit on the tenth, where done rises. At done the reference and replica switches open, the comparator clock stops and the code holds until the next reset. A search that ends at code 0 or 63 means a missing or wrong reference, so cal_ok stays low and the trim takes the typical code 22.

The trim sets B + code units of the bias_core current in three copies, with B = 40. Every copy is made of one unit finger (sg13_lv_pmos, 3.75 by 8 um), which the pbias diode also uses. The replica copy has one finger per unit and runs at 25 times iref at the trip point. It feeds R_rep, which is the same five rppd units as R_ref but in parallel instead of in series, so vrep equals vref when the replica is 25 times the reference. The first LNA copy has eight fingers per unit and an extra half unit, so that the search rounds to the nearest code, and feeds M1's diode at 200 times iref. The second copy has one finger per unit and feeds the stage-2 diode. During the search every unselected unit is steered into a dump node held near the output's voltage, so a code step does not kick pbias, and at done the dump switches open. The comparator sees the reference and replica nodes through two equal sections of 20 kohm and 0.5 pF, so its kickback is common mode whatever loads the iref pin.

rst_n must stay low for at least 1.2 us after the supply has reached its level, which gives bias_core and the 380 pF of unit gates on pbias time to settle. The benches ramp the supply in 1 us and release rst_n 1.2 us later.

The gain step drives one of eight taps of the gain ladder onto the gate of the gain device, which shunts tank 1 through a cap_cmim DC block.

Performance
-----------

The figures are from the sign-off run ``signoff run signoff/coulna.toml`` in ``.ci/run`` on a fresh clone of commit ea64a4d, with the three drawn cells extracted together and the other cells on their schematics. The corners are those of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, slow passives), ss_cold (1.08 V, -40 C, slow passives) and ff_cold (1.32 V, -40 C, fast passives). Each RF figure follows a trim search in operating points at the corner, and the whole-circuit figures follow the calibration in one transient, with 3 pF on the iref pin. The model figures compare the real-number model, fitted at the corner from block runs on the same extracted cells, with the transistors of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 2.44 GHz, step 0, extracted (dB)
     - at least 18
     - 29.63
     - 26.26
     - 32.90
     - 31.68
   * - NF at step 0, extracted (dB)
     - at most 4.5 (3.5 at tt, stretch)
     - 3.02
     - 4.22
     - 2.02
     - 1.98
   * - S11, 2.40 to 2.48 GHz, worst of steps 0 and 7, extracted (dB)
     - at most -8
     - -17.20
     - -14.85
     - -15.38
     - -20.95
   * - Gain range, step 0 less step 7, extracted (dB)
     - at least 10
     - 17.99
     - 17.58
     - 19.43
     - 17.35
   * - S11 at every gain step, extracted (dB)
     - at most -8 (project's own)
     - -17.20
     - -14.85
     - -15.38
     - -20.95
   * - Drop in gain from one step to the next, extracted (dB)
     - 1 to 4 (project's own)
     - 2.29 to 2.99
     - 1.81 to 3.27
     - 2.38 to 3.12
     - 1.87 to 2.92
   * - First-stage current against 200 x iref, 10 mismatch samples (%)
     - within 5
     - -1.70 to 1.07
     - -1.29 to 0.32
     - -1.37 to 0.25
     - -1.22 to 1.41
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
   * - Gain in one transient after calibration (dB)
     - at least 18
     - 29.30
     - 25.93
     - 32.76
     - 31.41
   * - Least mu, 0.1 to 20 GHz
     - at least 1
     - 1.0176
     - 1.0130
     - 1.0126
     - 1.0230
   * - Bias start-up, 1 us supply ramp (us)
     - at most 2
     - 0.65
     - 1.09
     - 1.08
     - 0.06
   * - Model gain less transistor gain, step 0 (dB)
     - within 1
     - +0.05
     - -0.03
     - +0.09
     - +0.14
   * - Model less transistors, worst of the eight steps (dB)
     - within 1 (project's own)
     - +0.05
     - -0.09
     - +0.09
     - +0.14
   * - Model's own gain, step 0 (dB)
     - at least 18 (project's own)
     - 29.68
     - 26.22
     - 33.00
     - 31.82

At tt the supply power after calibration is 8.18 mW against 10 mW, and IIP3 at step 7 is +1.06 dBm against a stretch goal of -8 dBm, from a two-tone transient at -25 dBm per tone. Start-up with a 100 us ramp settles before the supply reaches 95 % at every corner. The first-stage current is read from the Ls coil in the cal bench, 17 to 20 us after power-up, against the reference current measured while it was lent.

The coils are lumped models with Q = 10 at 2.44 GHz and 27 C. Their series resistance carries the TopMetal2 sheet-resistance coefficient of 3800 ppm/K from the kit's process specification (rev. 1.2, section 2.13), so gain and NF are lower at the hot corners and higher at the cold ones than with a resistance that holds its value.

Gain steps
----------

The gain step drives one tap of the gain ladder onto the gate of the gain device. The ladder string is fed by a PMOS peaking current source whose drop resistor is mostly rsil, so its current barely follows the supply and rises with temperature, which is what the device's on-resistance needs for even steps. S11 moves by at most 0.81 dB over the eight steps (ss_cold) and by 0.18 to 0.75 dB at the other corners, because the gain device loads tank 1 and not the input. The table gives the steps bench's gain (dB) at 2.44 GHz at each step on the extracted core, from the sign-off run of commit ea64a4d. The plots are from the steps bench in ``make plots`` on the tree of commit 42e79bf, whose circuit and benches are those of ea64a4d, and show tt and ss_hot, the corner with the worst S11.

.. list-table::
   :header-rows: 1

   * - corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 29.63
     - 27.22
     - 24.71
     - 22.01
     - 19.02
     - 16.73
     - 14.21
     - 11.64
   * - ss_hot
     - 26.26
     - 24.44
     - 22.40
     - 19.98
     - 17.10
     - 14.75
     - 11.95
     - 8.68
   * - ss_cold
     - 32.90
     - 30.52
     - 27.70
     - 24.77
     - 21.66
     - 19.27
     - 16.54
     - 13.47
   * - ff_cold
     - 31.68
     - 28.76
     - 25.90
     - 23.12
     - 20.29
     - 18.26
     - 16.19
     - 14.32



.. image:: gain_steps.png

.. image:: s11_steps.png

The noise figure at step 0 over the band, extracted, at tt and ss_hot (rf bench in the same ``make plots`` run):

.. image:: noise_figure.png


Real-number model
-----------------

model/coulna_model.sv is a real-number model of coulna_analog for the microcontroller's chip simulations. It takes every parameter from a file named by ``+coulna_parameters=FILE`` and stops without one, or when a parameter is missing, doubled, unknown or not a number. The model bench fits one file for each corner from block runs of the extracted cells (model/parameters/tt.txt, ss_hot.txt, ss_cold.txt and ff_cold.txt, generated by benches/model.sh), and the sign-off holds each committed file equal to the one fitted in CI. The model covers the calibration, the first-stage current and the gain at all eight steps. Its figures are in the table above. The tank 1 damping fault, with the damping resistor a decade low, takes the model's own gain to 13.1 dB at ss_hot (model bench on a patched copy of commit 1cabc77), so the model's figure follows a circuit fault.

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
     - 267.9 x 500.9
     - 1,039 unit fingers in a 20 by 53 array, each copy and bit placed point-symmetric about the centre, dummies round the array, R_ref and R_rep units interdigitated between dummies
     - first LNA copy over the replica within 1 % of its ratio at the trip code
   * - gain_device
     - 44.1 x 63.0
     - none needed
     - series resistance at step 7 at most 40 ohm, parallel resistance at step 0 at least 20 kohm

Magic's extraction of trim_mirror lists every finger as a device (3,049 devices, ``signoff extract signoff/trim_mirror.toml trim_mirror -D merged=``), and a whole-circuit cal transient at ss_cold with every finger took about 13 times as long as with the fingers grouped (the timing runs that the README describes). trim_mirror is therefore simulated from the project's own extraction, in which layout/merge_fingers.py merges Magic's parallel fingers into one device of summed width and finger count (118 transistors). The kit scales threshold and mobility mismatch with the device's whole area, so the merged device keeps the statistics of its fingers. lna_core and gain_device are simulated from Magic's extraction as it stands.

The layouts below are drawn by layout/plot_layout.py from the built GDS (``make layout-plots``).

.. image:: lna_core_layout.png

.. image:: trim_mirror_layout.png

.. image:: gain_device_layout.png

Calibration
-----------

The power-up calibration at tt, from the nominal cal run in ``make plots`` on commit 42e79bf (whole circuit, extracted cells, no mismatch): the SAR search sets one bit a clock, the replica node vrep is compared with vref, and M1's current settles at 2 mA once done rises.

.. image:: calibration.png


``make first-stage`` runs the cal bench with 20 mismatch samples at every corner of the specification and at ff_hot_high (ff, 85 C, 1.32 V, fast passives), outside CI, and benches/first_stage.py gives the statistics below, on the extracted core. The four corners of the specification were run on commit fd868a8 with the coil coefficient of 42e79bf added, and ff_hot_high on the tree of 42e79bf. The changes between the two (the gain ladder, the model and the wired schematics, whose netlists are unchanged) do not touch the bias or calibration path. Every sample is within the specification's 5 %, and 3 sigma about the mean is within 4 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (%)
     - Greatest (%)
     - Mean (%)
     - Sigma (%)
     - abs(mean) + 3 sigma (%)
   * - tt
     - -1.70
     - +2.02
     - -0.15
     - 0.99
     - 3.14
   * - ss_hot
     - -2.05
     - +0.83
     - -0.33
     - 0.75
     - 2.57
   * - ss_cold
     - -2.29
     - +1.40
     - -0.46
     - 0.89
     - 3.12
   * - ff_cold
     - -2.16
     - +2.30
     - +0.01
     - 1.07
     - 3.22
   * - ff_hot_high
     - -1.69
     - +2.14
     - +0.24
     - 1.17
     - 3.75

.. image:: first_stage.png


Calibration temperature
-----------------------

The code is found once, at power-up, and the bias then follows the temperature of the part. The rf bench searches a second time at the other end of the temperature range (85 C for ss_cold, -40 C for the other corners) and holds that code at the corner's temperature. The stage-1 current then moves as below, and gain and NF stay within their limits (sign-off run of commit ea64a4d, extracted core; the stage-1 current is printed by the rf bench in its log).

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
     - 2.51
     - +25 %
     - 31.52
     - 2.80
   * - ss, 1.08 V, -40 C
     - ss_hot, 85 C
     - 2.90
     - +46 %
     - 28.72
     - 3.89
   * - ss, 1.08 V, 85 C
     - ss_cold, -40 C
     - 1.35
     - -32 %
     - 29.40
     - 2.39
   * - ff, 1.32 V, 85 C
     - ff_cold, -40 C
     - 1.40
     - -31 %
     - 28.05
     - 2.36

The least mu over the same cases is 1.0123 (ss_cold).

Corners between the specification's
-----------------------------------

``make crossings`` runs the shortest bench of each analog block (start, trim, cmp, rf and stab) at four corners that lie between the specification's: ff_hot_low (fast transistors and passives, 1.08 V, 85 C), ss_bcs_hot (slow transistors with fast passives, 1.08 V, 85 C), ff_wcs_cold (fast transistors with slow passives, 1.32 V, -40 C) and ff_hot_high (fast transistors and passives, 1.32 V, 85 C). It also runs the cal bench with 10 mismatch samples at ff_hot_high, where the search trips lowest in the code range. The slow and cold crossing is the specification's own ss_cold corner. The figures below are from that run on commit 9165ac3, with lna_core, trim_mirror and gain_device extracted, outside CI. It came before the coil resistance's temperature coefficient and the present gain ladder, and it has not been run again on this design, so the hot crossings' gain and NF are expected to be lower than given here. Every figure then met the specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_hot_high
   * - Gain at step 0 (dB)
     - 26.37
     - 26.59
     - 30.85
     - 26.82
   * - NF at step 0 (dB)
     - 3.85
     - 3.79
     - 2.32
     - 3.79
   * - S11, worst of steps 0 and 7 (dB)
     - -15.98
     - -16.72
     - -16.03
     - -16.55
   * - Gain range (dB)
     - 16.14
     - 16.12
     - 18.69
     - 16.24
   * - Least mu
     - 1.0214
     - 1.0195
     - 1.0158
     - 1.0231
   * - Start-up, 1 us ramp (us)
     - 0.18
     - 1.02
     - 0.01
     - 0.06
   * - Trip code (trim bench)
     - 10.4
     - 15.3
     - 41.0
     - 5.5
   * - Comparator errors, decisions and reset half-period
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

At ff_hot_high the 10 mismatch samples of the cal bench of that run ended at codes 4 to 7, with the first-stage current -0.83 to +3.05 % from its target (sigma 1.26 %). The present design's 20 samples at ff_hot_high are in the Calibration section. The steps bench at ff_hot_high (``signoff sim benches/crossings.toml steps --corner ff_hot_high``, with the present ladder but before the coil's temperature coefficient) gave steps of 1.99 to 2.70 dB. A small deck of the gain device on a model of tank 1 estimated a 4.3 dB top step at ff_wcs_cold, above the project's 4 dB, which the whole circuit has not been run to confirm.

Known residuals
---------------

The trim spans 40 to 103 units of the bias_core current, and the search finds code 23 at tt, 25 at ss_hot, 56 at ss_cold and 26 at ff_cold (rf bench, nominal). At ss_cold the 10 mismatch samples of the cal bench end at codes 54 to 61, so the top of the range is 2 codes from the highest sample. ff at 85 C and 1.32 V with fast passives trips at code 5.5 (crossing run below). A part that reaches either end runs at the typical code with cal_ok low.

The rsil ballast under the M1 diode (about 3100 ppm/K) follows the coil resistance that it copies (3800 ppm/K) within about 700 ppm/K, so a small systematic part of the first-stage error remains at the temperature extremes.

The transient's code is 0 or 1 LSB below an operating-point search of the same instance, and never above it, over the 40 samples of the sign-off run. The comparator then decides a few tenths of an LSB on the low side, which the rows allow but no row measures.

The second LNA copy runs about 2.3 % low at code 63 at ss_hot (model bench), where its output (the stage-2 diode at 0.71 V) leaves the unit and its switch 0.37 V at 1.08 V. The search never holds code 63.

The least mu lies at the top of the analysis range, near 20 GHz, where both ports are nearly lossless reactances. Its margin is 1.3 % at the slow corners.

The noise figure is from .noise with the coils' loss noise, and ngspice's devices are silent in transient, so the whole-circuit transient says nothing about noise.
