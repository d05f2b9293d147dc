# Coulna

```
tools/demo.sh    # the whole circuit at tt calibrates itself, then amplifies; prints code, cal_ok, first-stage current and gain
tools/test.sh    # every test and the whole sign-off
```

Both commands work in a fresh clone, also with an empty HOME. Each installs the Debian packages and Python modules that it uses (apt-get, so it runs as root) and needs the workplace's tools on the PATH (signoff, ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys). In a fresh clone of commit 0ec5fbf, `env HOME= tools/demo.sh` took 6 minutes 40 seconds on one core, building the netlists, the three layouts and their extraction before the 13 us transient. It printed `top_code=23, top_cal_ok=1, top_first_stage_ma=1.9596, gain_db=29.303`. `tools/test.sh` is what CI runs (`.ci/run` calls it), and took 39.5 minutes on 8 cores in CI on commit ea64a4d.

Coulna is a 2.44 GHz variable-gain low-noise amplifier for the radio of a wireless microcontroller, in IHP SG13G2 at 1.2 V. A two-stage cascode amplifier with inductive source degeneration drives the gates of the mixer's switch pair. At power-up a SAR search trims the first-stage bias against the microcontroller's 10 µA reference, so that gain and noise figure hold at every corner without a worst-case current. Gain is stepped by an auxiliary transistor that loads the first-stage tank through a DC block, so no bias point moves and the cascode keeps the input match.

```
 iref ─[ref switch]─ R_ref ─ 20k/0.5p ─┐ vref
                                       ├──► comparator (StrongARM + NOR latch) ──cmp──┐
 bias_core ─pbias─► trim_mirror ─irep─ R_rep ─ 20k/0.5p ─┘ vrep                      │
 (beta multiplier)   │ 6-bit, rounded ◄────── trim[5:0] ──────── coulna_ctrl ◄─────────┘
                     ├─ilna1─► diode + ballast ──► M1 gate         (SAR, gain decode)
                     └─ilna2─► diode ───────────► M3 gate    clk rst_n gain[2:0] done cal_ok
 rf_in ─ Lg ─► M1/M2 (Ls) ─ tank 1 ─► M3/M4 ─ tank 2 ─► rf_out ─► mixer switch gates
                            │
                            C0 ─ M_vg ◄─ vctrl ◄─ gain_ladder ◄─ gsel[7:0]
```

The LNA core, the trim mirror and the gain device are drawn in Magic Tcl (layout/) and every bench simulates their extraction. The replica runs at 25 times iref into R_rep, which is the same five rppd units as R_ref but in parallel, and the comparator sees both nodes through equal RC sections so that a load on the iref pin (up to 3 pF) leaves its kickback common mode.

## Results

Every figure below comes from the sign-off run `signoff run signoff/coulna.toml` in `.ci/run` on a fresh clone of commit ea64a4d, in which every bench simulates lna_core, trim_mirror and gain_device extracted together from their layouts, and bias_core, the comparator, the gain ladder and the kit's buffers from their schematics with junction areas. signoff labels such a row "met on the schematic", because some cells have no layout. The worst corner is given for each row, and doc/datasheet.rst has every corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain at 2.44 GHz, step 0, extracted core | at least 18 dB | 26.26 dB | ss_hot |
| NF at step 0, extracted core | at most 4.5 dB | 4.22 dB | ss_hot |
| S11, 2.40 to 2.48 GHz, steps 0 and 7, extracted core | at most -8 dB | -14.85 dB | ss_hot |
| Gain range, extracted core | at least 10 dB | 17.35 dB | ff_cold |
| First-stage current after calibration, 10 mismatch samples | within 5 % | -1.70 % | tt, one of 10 samples |
| Calibration cycles | at most 12 | 10 | every corner |
| Supply power after calibration | at most 10 mW | 8.18 mW | tt |
| NF at typical, extracted core (stretch) | at most 3.5 dB | 3.02 dB | tt |
| IIP3 at step 7 (stretch) | at least -8 dBm | +1.06 dBm | tt |
| Gain in one transient after calibration, whole circuit | at least 18 dB | 25.93 dB (29.30 dB at tt) | ss_hot |
| Least mu, 0.1 to 20 GHz, steps 0 and 7 | at least 1 | 1.0126 | ss_cold |
| Bias start-up after the supply ramp | at most 2 us | 1.09 us | ss_hot, 1 us ramp |
| Model gain less transistor gain, step 0 | within 1 dB | +0.14 dB | ff_cold |
| Logic bench failures, reset test unknown outputs | 0 | 0, 0 | |
| Flow slack, routing and antenna violations | at least 0 ns, 0 | 0.124 ns, 0 | |

The project adds rows of its own, all met in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| S11 at every gain step | at most -8 dB | -14.85 dB | ss_hot |
| Drop in gain from one step to the next | 1 to 4 dB | 1.81 to 3.27 dB | ss_hot |
| Model less transistors at the step where they differ most | within 1 dB | +0.14 dB | ff_cold, step 0 |
| The model's own maximum-step gain | at least 18 dB | 26.22 dB | ss_hot |
| Transient code less operating-point code, 10 samples, 3 pF on iref | within 1 LSB | -1 to 0 | every corner |
| M1 and its diode as separate fingers in the simulated netlist | at least 8 | 56 and 56 | |
| Comparator decisions and output in its reset half-period | 0 errors | 0, 0 | every corner |
| Gain, NF and mu with the code found at the other end of the temperature range | 18 dB, 4.5 dB, 1 | 28.05 dB (ff_cold), 3.89 dB (ss_hot), 1.0123 (ss_cold) | |
| LU.b and wide-metal spacing on each drawn cell (benches/rules.py) | 0 | 0 | |

The run ended in SIGNOFF PASS, as did `signoff run` on signoff/lna_core.toml, signoff/trim_mirror.toml and signoff/gain_device.toml, each with zero DRC errors, an LVS match and its own row met at every corner. The five planted faults each failed their row: a trim reset left out of the logic (logic_reset), the tank 1 damping resistor a decade low (gain_max, and in a second entry the model's own gain, model_gain_max), the start-up injector wired to the wrong node (startup), and a gap in the substrate-tie ring round M1 (lna_core_lub). The committed model parameter files (model/parameters/) equalled the ones fitted in the run.

`make first-stage` (outside CI, about two hours on two cores) runs the cal bench with 20 mismatch samples at the four corners and at ff_hot_high, and `make plots` draws the datasheet's curves (doc/*.png) from the benches' own output, installing matplotlib into a virtual environment under build/.

## Not built or not tested yet

- trim_mirror's schematic is still typed out by xschem/bias_cells.py as a grid of labelled symbols. It is a regular array, and the drawn layout and its LVS define the simulated mirror.
- The arithmetic written inside the decks (the noise figure from the input-referred noise, mu from the S-parameters, S11 from the port voltage, the edge count and the code read-back of the cal deck) has no test of its own. The scripts benches/iip3.py, benches/top.py, benches/instances.py, benches/rules.py, benches/model/fit.py, layout/finish_gds.py and layout/merge_fingers.py have unit tests in tests/.
- The comparator's noise is not simulated, because ngspice devices are silent in transient. Its offset is found in 0.25 mV steps by the cmp bench, and no row holds it.
- The mismatch of the drawn trim mirror is simulated on the merged extraction, whose devices draw threshold and mobility mismatch for their whole area, so a gradient across the drawn array is not simulated.

## Sign-off

Coulna needs `signoff`, the sign-off command of this workplace, installed on the PATH. `signoff run signoff/coulna.toml` runs every bench of signoff/coulna.toml at the four corners of the specification and holds each figure to its limit. signoff/lna_core.toml, signoff/trim_mirror.toml and signoff/gain_device.toml hold each drawn cell to zero DRC errors in the kit's deck, an LVS match and one row of its own at every corner. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and planted fault that is not met or not built yet, with its reason.

The test command is

```
tools/test.sh
```

It sets up the machine as above and calls `make test`.

It netlists the xschem cells, draws the three layouts with Magic, extracts trim_mirror and merges its parallel fingers, builds the logic's d_cosim library with Verilator, lints and synthesises the logic, runs the unit tests of the project's own scripts, fits the model's parameter files at the four corners with the model bench, and then runs `signoff run` on the three cells' configurations and on signoff/coulna.toml. tools/test.sh installs the Debian packages that the build uses, prints signoff/pending and calls `make test`, and `.ci/run` calls tools/test.sh.

The trim mirror is drawn with 1,039 unit fingers (3.75 by 8 um) and 1,860 further PMOS fingers (cascodes, switches and 171 dummies), and Magic's extraction lists 3,049 devices. A netlist of the resized mirror with every finger as its own device (2,860 devices) took 18.8 s for one operating point and 1,399 s for the 20 us cal transient at ss_cold on one core, against 1.0 s and 105 s with one device for each group of parallel fingers. These were measured with `ngspice -b` on the deck that `signoff sim signoff/coulna.toml cal --corner ss_cold` writes, reduced to one `op` and one `tran`, with the schematic of lna_core and other jobs running on the machine. trim_mirror is therefore simulated from build/merged/trim_mirror.spice, Magic's extraction with its parallel fingers merged by layout/merge_fingers.py into 118 transistors of summed width and finger count.

With lna_core extracted finger by finger, one cal run (transient and operating-point search) took 4.3 minutes at ss_cold in an earlier sign-off run (commit cf349eb), with all 8 cores busy. `.ci/run` in a fresh clone of commit ea64a4d took 39.5 minutes on 8 cores (2,368 s wall, 223 CPU minutes), with other simulations sharing the machine, so a 2-core machine needs about 2 hours, more than CI allows there.

## Tools

ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME, Python 3 with NumPy, and the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2.

## Contents

| folder | contents |
|---|---|
| xschem/ | the leaf cells, drawn as wired schematics, except trim_mirror, whose regular array is typed out by bias_cells.py (with typeout.py) |
| layout/ | one Magic Tcl script for each drawn cell, the GDS finishing step, the finger merge of the trim mirror's extraction and the layout plots |
| spice/ | the levels above the cells in hand-written SPICE: coil, coulna_analog, coulna_ctrl (d_cosim), coulna |
| rtl/ | coulna_ctrl and its d_cosim wrapper |
| model/ | the real-number model of coulna_analog |
| benches/ | ngspice decks and the command benches' scripts |
| flow/ | the OpenROAD flow configuration and script for coulna_ctrl |
| signoff/ | the sign-off configurations (coulna and one for each drawn cell), the corners, the copy of the locked limits and the pending list |
| tests/ | unit tests of the project's own measurements, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, layout plots |
