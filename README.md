# Coulna

```
tools/demo.sh    # the whole circuit at tt calibrates itself, then amplifies; prints code, cal_ok, first-stage current and gain
tools/test.sh    # every test and the whole sign-off
```

Both commands work in a fresh clone, also with an empty HOME. Each installs the Debian packages and Python modules that it uses (apt-get, so it runs as root) and needs the workplace's tools on the PATH (signoff, ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys). In a fresh clone of commit 0ec5fbf, `env HOME= tools/demo.sh` took 6 minutes 40 seconds on one core, building the netlists, the three layouts and their extraction before the 13 us transient. It printed `top_code=23, top_cal_ok=1, top_first_stage_ma=1.9596, gain_db=29.303`. `tools/test.sh` is what CI runs (`.ci/run` calls it). Its time is given under Sign-off. The demo's figures above are from the earlier design and have not been taken again.

Coulna is a 2.44 GHz variable-gain low-noise amplifier for the radio of a wireless microcontroller, in IHP SG13G2 at 1.2 V. A two-stage cascode amplifier with inductive source degeneration drives the gates of the mixer's switch pair. At power-up a SAR search trims the first-stage bias against the microcontroller's 10 µA reference, so that gain and noise figure hold at every corner without a worst-case current. Gain is stepped by an auxiliary transistor that loads the first-stage tank through a DC block, so no bias point moves and the cascode keeps the input match. With gcal high, the start-up sequence then calibrates each gain step against a 2.44 GHz tone from the microcontroller's synthesizer: a capacitive attenuator injects it at the amplifier's input, a power detector with an auto-zeroed preamplifier and a second comparator weighs rf_out between step 0 and step k, and an 8-bit search per step sets the gain device's gate through a segmented string (gain_dac).

```
 iref ─[ref switch]─ R_ref ─ 20k/0.5p ─┐ vref
                                       ├──► comparator (StrongARM + NOR latch) ──cmp──┐
 bias_core ─pbias─► trim_mirror ─irep─ R_rep ─ 20k/0.5p ─┘ vrep                      │
 (beta multiplier)   │ 6-bit, rounded ◄────── trim[5:0] ──────── coulna_ctrl ◄─────────┘
                     ├─ilna1─► diode + ballast ──► M1 gate         (SAR, gain decode)
                     └─ilna2─► diode ───────────► M3 gate    clk rst_n gain[2:0] gcal done cal_ok gcal_done gcal_ok
 rf_in ─ Lg ─► M1/M2 (Ls) ─ tank 1 ─► M3/M4 ─ tank 2 ─► rf_out ─► mixer switch gates
   ▲ lg_in                  │                               │
 tone ─► tone_injector         C0 ─ M_vg ◄─ vctrl ◄─ gain_dac ◄─ gzero, gcode[7:0]
   (8 settings, 2 dB) ◄── drive[7:1]           power_detector ─► comparator 2 ─gcmp─► coulna_ctrl
```

The LNA core, the trim mirror and the gain device are drawn in Magic Tcl (layout/) and every bench simulates their extraction. The replica runs at 25 times iref into R_rep, which is the same five rppd units as R_ref but in parallel, and the comparator sees both nodes through equal RC sections so that a load on the iref pin (up to 3 pF) leaves its kickback common mode.

## Results

Every figure below comes from the sign-off run `signoff run signoff/coulna.toml` in `.ci/run` on a fresh clone of commit 17980b2, which ended in SIGNOFF OPEN: every row passed except four project rows of the gain calibration, each listed in signoff/pending. Every bench simulates lna_core, trim_mirror and gain_device from their merged extraction, and bias_core, the comparator, gain_dac, tone_injector, power_detector and the kit's buffers from their schematics with junction areas. signoff labels such a row "met on the schematic", because some cells have no layout. The worst corner is given for each row, and doc/datasheet.rst has every corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain at 2.44 GHz, step 0, extracted core | at least 18 dB | 31.56 dB | ss_hot |
| NF at step 0, extracted core | at most 4.5 dB | 2.94 dB | ss_hot |
| S11, 2.40 to 2.48 GHz, worst of step 0 and gain code 255, extracted core | at most -8 dB | -13.69 dB | ff_cold |
| Gain range, step 0 less gain code 255 (below step 7, which no step drives), extracted core | at least 10 dB | 17.77 dB | ff_cold |
| First-stage current after calibration, 10 mismatch samples | within 5 % | -2.30 to +2.04 % | ss_hot sample 7 |
| Calibration cycles | at most 12 | 10 | every corner |
| Supply power after calibration | at most 10 mW | 6.63 mW | tt |
| NF at typical, extracted core (stretch) | at most 3.5 dB | 2.12 dB | tt |
| IIP3 at minimum gain, gain code 255 (stretch) | at least -8 dBm | -14.85 dBm, missed | tt |
| Gain in one transient after calibration, whole circuit | at least 18 dB | 31.39 dB (32.94 dB at tt) | ss_hot |
| Least mu, 0.1 to 20 GHz, steps 0 and 7 | at least 1 | 1.0140 | ss_cold |
| Bias start-up after the supply ramp | at most 2 us | 1.07 us | ss_cold, 1 us ramp |
| Model gain less transistor gain, step 0 | within 1 dB | +0.18 dB | ss_cold |
| Logic bench failures, reset test unknown outputs | 0 | 0, 0 | |
| Flow slack, routing and antenna violations | at least 0 ns, 0 | 0.077 ns, 0 | |

The project adds rows of its own:

| Row | Limit | Worst | Where |
|---|---|---|---|
| NF at step 0 | at most 3.5 dB, and 2.5 dB at tt | 2.94 dB, 2.12 dB at tt | ss_hot |
| Gain at step 0 | at least 21 dB | 31.56 dB | ss_hot |
| S11 at every calibrated gain step | at most -12 dB (and -8 dB) | -13.69 dB | ff_cold |
| Gain range, step 0 less gain code 255 (below step 7, which no step drives) | at least 15 dB | 17.77 dB | ff_cold |
| Supply power after calibration | at most 7.0 mW | 6.63 mW | tt |
| Drop in gain from one calibrated step to the next | 1 to 4 dB | 1.95 to 2.07 dB | |
| Step error after the gain calibration's search, from the rf port | within 0.3 dB | -0.10 dB | ss_cold |
| Step error with the codes found at the other end of the temperature range | within 0.5 dB | -1.73 dB, **unmet** | ss_hot |
| Gain codes' distance from either end of 0 to 255 | at least 2 | 34 | tt, step 1 |
| Attenuator in AC into the amplifier, against 2 dB a setting | within 0.1 dB | -0.119 dB, **unmet** | ss_hot |
| Attenuator's drivers in transient into 25 ohm, against 2 dB a setting | within 0.1 dB | -0.77 dB, **unmet** | ss_hot |
| Tone through vdd at rf_out, against balance | at most -39 dB | -34.0 dB, **unmet** | ff_cold |
| Wrong decisions of the detector, 0.1 dB up and down at 25 and 65 mV | 0 | 0 | every corner |
| Calibration cells' current after calibration | at most 50 uA | 22.8 uA | ff_cold |
| Model less transistors at the step where they differ most | within 1 dB | +0.18 dB | ss_cold, step 0 |
| The model's own maximum-step gain | at least 18 dB | 31.56 dB | ss_hot |
| Transient code less operating-point code, 10 samples, 3 pF on iref | within 1 LSB | -1 to 0 | every corner |
| Transient code's distance from either end of the range, 10 samples | at least 4 | 9 | ss_cold sample 7 |
| M1 and its diode as separate transistors in the simulated netlist | at least 8 | 8 and 8 | |
| Comparator decisions and output in its reset half-period | 0 errors | 0, 0 | every corner |
| Gain, NF and mu with the code found at the other end of the temperature range | 18 dB, 4.5 dB, 1 | 29.85 dB (ff_cold), 2.80 dB (ss_hot), 1.0139 (ss_cold) | |
| LU.b and wide-metal spacing on each drawn cell (benches/rules.py) | 0 | 0 | |

All 44 cal transients (the nominal run and 10 mismatch samples at each corner) finished. `signoff run` on signoff/lna_core.toml, signoff/trim_mirror.toml and signoff/gain_device.toml ended in SIGNOFF PASS, each with zero DRC errors, an LVS match and its own row met at every corner. The six planted faults each failed their row: a trim reset left out of the logic (logic_reset), tank 1's capacitor Ct1 drawn 22.4 um a side where 12.4 um is meant (gain_max, and in a second entry the model's own gain, model_gain_max), the start-up injector wired to the wrong node (startup), a gap in the substrate-tie ring round M1 (lna_core_lub), and gain_dac's RSET typed as 10 kohm where 100 kohm is meant (calibration_cells_idle). The committed model parameter files (model/parameters/) equalled the ones fitted in the run. signoff noted that an operating point of the detector bench converged only by ngspice's transient fallback.

`make first-stage` (outside CI) runs the cal bench with 20 mismatch samples at the four corners and at ff_hot_high, and `make plots` draws the datasheet's curves (doc/*.png) from the benches' own output, installing matplotlib into a virtual environment under build/.

## Not built or not tested yet

- `.ci/run` takes more than the project's 180 CPU minutes (below), listed in signoff/pending; the cells of the gain calibration carry about half of each cal transient's cost while they idle.
- The gain-step calibration is built on transistors, but four of its project rows are unmet and stand in signoff/pending: codes found at one end of the temperature range miss their steps at the other (row step_error_cross_temperature), and the attenuator's settings fall short of 2 dB a step, most of all from the drivers' rail (rows attenuator_error, attenuator_drive_error and tone_supply_leak). signoff/pending also lists what is not built: the calibration in the real-number model, the drawing of tone_injector, power_detector and gain_dac, the end of the whole-circuit transient of one step's search with the tone (`make gain-search`, some 18 hours of CPU), and the step table at the crossings, at 2.40 and 2.48 GHz and with an on-channel signal.
- The detector bench runs without mismatch samples in CI. The gain device's large-signal error at balance is not simulated: at tt tank 1 carries about 22 mV at the balance level, above the 15 mV that the plan allowed at ss_cold, because the rebalanced amplifier makes most of its gain in stage 1.
- The steps bench's search is judged from the rf port with an ideal 2 dB a step, and the attenuator and the detector are held to their own rows, so the step error in use is the sum of the three.
- xschem/gain_dac.sch and xschem/tone_injector.sch are generated by their scripts, which type out their instance arrays and driver columns, and have not been rendered and looked at in xschem.
- IIP3 at minimum gain misses the specification's stretch goal of -8 dBm (-14.85 dBm at tt) since tank 1 lost its damping resistor. Stretch rows gate nothing, so it is printed as a note by the sign-off and is not in signoff/pending.
- `make plots` has not been run on this design, so the datasheet's curves are from an earlier design and say so. `make first-stage` was run on commit a61f28e.
- xschem/trim_mirror.sch is generated by xschem/trim_mirror.py as a wired sheet of instance arrays. Its netlist matches the layout in LVS, but the sheet has not been rendered and looked at in xschem.
- The arithmetic written inside the decks (the noise figure from the input-referred noise, mu from the S-parameters, S11 from the port voltage, the edge count and the code read-back of the cal deck) has no test of its own. The new decks' arithmetic (the fundamental by correlation in the atten bench, the step error and the code margin in the steps bench, the detector bench's decisions and slopes) has no test of its own either. The scripts benches/iip3.py, benches/top.py, benches/instances.py, benches/rules.py, benches/noise_table.py, benches/model/fit.py, layout/finish_gds.py, layout/merge_fingers.py and tools/cpu_table.py have unit tests in tests/, and the generated sheets of gain_dac and tone_injector are compared with their scripts' output.
- The trim bench (the mirror's ratio and steps on its own) and the ctrl bench (coulna_ctrl in d_cosim against a fixed comparator pattern, the enables and the gain code lines) have no row, so the sign-off does not run them and says so in a note; `make crossings` runs the trim bench, and the logic bench covers the controller's sequences.
- The comparator's noise is not simulated, because ngspice devices are silent in transient. Its offset is found in 0.25 mV steps by the cmp bench, and no row holds it.
- The mismatch of the drawn trim mirror is simulated on the merged extraction, whose devices draw threshold and mobility mismatch for their whole area, so a gradient across the drawn array is not simulated.

## Sign-off

Coulna needs `signoff`, the sign-off command of this workplace, installed on the PATH. `signoff run signoff/coulna.toml` runs every bench of signoff/coulna.toml at the four corners of the specification and holds each figure to its limit. signoff/lna_core.toml, signoff/trim_mirror.toml and signoff/gain_device.toml hold each drawn cell to zero DRC errors in the kit's deck, an LVS match and one row of its own at every corner. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and planted fault that is not met or not built yet, with its reason.

The test command is

```
tools/test.sh
```

It sets up the machine as above and calls `make test`.

It netlists the xschem cells, draws the three layouts with Magic, extracts them and merges their parallel fingers, builds the logic's d_cosim library with Verilator, lints and synthesises the logic, runs the unit tests of the project's own scripts, fits the model's parameter files at the four corners with the model bench, and then runs `signoff run` on the three cells' configurations and on signoff/coulna.toml. tools/test.sh installs the Debian packages that the build uses, prints signoff/pending and calls `make test`, and `.ci/run` calls tools/test.sh.

Magic's extraction lists every finger as a device (2,843 transistors in trim_mirror, 206 in lna_core and 16 in gain_device). Every bench simulates build/merged/ instead, where layout/merge_fingers.py merges parallel fingers into one device of summed width, finger count and junction areas: every finger between the same nets in trim_mirror (118 transistors), and only the fingers of one drawn transistor in lna_core (32, with M1 and its diode 8 each) and gain_device (1). The cal transient runs on the trapezoidal method at the default reltol with a 20 ns step ceiling and chgtol 1e-16 C, and its operating points at reltol 1e-4; the top transient takes the same numerics up to its tone. The detector bench runs on the trapezoidal method at a 40 ps step, and the trim search's operating points go to gmin stepping at once (doc/failures.rst, "CI over its CPU budget with the calibration cells"). The microcontroller's clock edge is eight sources in series, one 2 ns ramp with a breakpoint every 0.25 ns: with one source and the default chgtol, some mismatch samples stopped with "timestep too small" at the first clock edges (doc/failures.rst, "Samples stopped at the first clock edges after reset"). On commit 65a339f, before these changes, one cal run at tt took 202 s of CPU. With the merge and the transient's numerics it took 66 s, with the same codes over the 10 tt samples and the first-stage error within 0.0001 % (ngspice's own CPU time, hand runs and `signoff sim`, described in doc/failures.rst). The finer chgtol that lets every sample finish raised it to about 83 s (60.6 CPU minutes over the 44 cal runs of the sign-off run of commit a61f28e).

`.ci/run` in a fresh clone of commit 17980b2 with ../shared beside it and an empty HOME took 36.2 minutes wall and 239.5 CPU minutes on 8 cores (`/usr/bin/time`: 14,271 s user and 101 s system), with nothing else running. That is over the project's limit of 180 CPU minutes, and signoff/pending lists it (ci_cpu_time): on 2 cores the same work needs at least 120 minutes wall, an estimate and not a measurement, which is all of CI's 120. The run of commit b8792b0 before it, with the same benches, took 232.8 CPU minutes and 35.8 minutes wall. The benches' share, from `python3 tools/cpu_table.py build/signoff/coulna --untimed trim,logic,flow,model,rules,instances` on the folder of the run of 17980b2 (ngspice's CPU time in each run log, fault reruns included):

| runs of | bench | runs | CPU minutes |
|---|---|---|---|
| . | atten | 4 | 5.8 |
| . | cal | 44 | 124.7 |
| . | cmp | 4 | 1.6 |
| . | detector | 4 | 17.6 |
| . | idle | 4 | 0.1 |
| . | iip3 | 1 | 7.2 |
| . | rf | 4 | 2.6 |
| . | stab | 4 | 3.0 |
| . | start | 8 | 1.4 |
| . | steps | 4 | 20.3 |
| . | top | 4 | 24.1 |
| faults/dac_set_resistor_digit/run | idle | 4 | 0.1 |
| faults/startup_gate_sense/run | start | 8 | 1.6 |
| faults/tank1_capacitor_digit/run | rf | 4 | 2.8 |
| all | | 101 | 212.8 |

The rest, about 27 CPU minutes, is the build, the unit tests, the model fit before the sign-off and the model bench in it (each about 70 s a corner, and again for the planted tank fault), the three cells' DRC, LVS and extraction, the logic bench and the flow. The 44 cal transients take half of the whole: each takes about 140 s of CPU alone and 160 to 170 s with eight runs side by side, against 83 s on commit a61f28e before the gain calibration's cells joined coulna_analog. Hand runs of the tt cal deck with gain_dac left out took 32 s less and with tone_injector, power_detector and the second comparator left out 44 s less, so the cells that idle through the bias calibration carry about half of its cost (doc/failures.rst, "CI over its CPU budget with the calibration cells").

## Tools

ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME, Python 3 with NumPy, and the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2.

## Contents

| folder | contents |
|---|---|
| xschem/ | the leaf cells, drawn as wired schematics; the sheets of trim_mirror, gain_dac and tone_injector are generated by their scripts, which type out their instance arrays and driver columns |
| layout/ | one Magic Tcl script for each drawn cell, the GDS finishing step, the finger merge of the extractions and the layout plots |
| spice/ | the levels above the cells in hand-written SPICE: coil, coulna_analog, coulna_ctrl (d_cosim), coulna |
| rtl/ | coulna_ctrl and its d_cosim wrapper |
| model/ | the real-number model of coulna_analog |
| benches/ | ngspice decks and the command benches' scripts |
| flow/ | the OpenROAD flow configuration and script for coulna_ctrl |
| signoff/ | the sign-off configurations (coulna and one for each drawn cell), the corners, the cells that coulna's configurations share (cells.toml), the copy of the locked limits and the pending list |
| tests/ | unit tests of the project's own measurements, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, layout plots |
