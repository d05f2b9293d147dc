# Coulna

Coulna is a 2.44 GHz variable-gain low-noise amplifier for the radio of a wireless microcontroller, in IHP SG13G2 at 1.2 V. A two-stage cascode amplifier with inductive source degeneration drives the gates of the mixer's switch pair. At power-up a SAR search trims the first-stage bias against the microcontroller's 10 µA reference, so that gain and noise figure hold at every corner without a worst-case current. Gain is stepped by an auxiliary transistor that loads the first-stage tank through a DC block, so no bias point moves and the cascode keeps the input match.

```
 iref ─[ref switch]─ R_ref ──────────┐ vref
                                     ├──► comparator (StrongARM + NOR latch) ──cmp──┐
 bias_core ─pbias─► trim_mirror ─irep─ R_rep ─┘ vrep                               │
 (beta multiplier)   │ 6-bit, rounded ◄────── trim[5:0] ──────── coulna_ctrl ◄──────┘
                     ├─ilna1─► diode + ballast ──► M1 gate         (SAR, gain decode)
                     └─ilna2─► diode ───────────► M3 gate    clk rst_n gain[2:0] done cal_ok
 rf_in ─ Lg ─► M1/M2 (Ls) ─ tank 1 ─► M3/M4 ─ tank 2 ─► rf_out ─► mixer switch gates
                            │
                            C0 ─ M_vg ◄─ vctrl ◄─ gain_ladder ◄─ gsel[7:0]
```

## Results

RESULTS

## Sign-off

Coulna needs `signoff`, the sign-off command of this workplace, installed on the PATH. `signoff run signoff/coulna.toml` runs every bench of signoff/coulna.toml at the four corners of the specification and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and planted fault that is not met or not built yet, with its reason.

The test command is

```
make test
```

It netlists the xschem cells, builds the logic's d_cosim library with Verilator, lints and synthesises the logic, runs the unit tests of the project's own measurement scripts, and then runs `signoff run signoff/coulna.toml`. `.ci/run` installs the Debian packages that the build uses, prints signoff/pending and calls `make test`.

CALTIME

## Tools

ngspice 45 with XSPICE d_cosim, xschem, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME, Python 3 with NumPy, and the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2.

## Contents

| folder | contents |
|---|---|
| xschem/ | the leaf cells; most are typed out by the generators beside them (lna_cells.py, bias_cells.py), which each schematic names |
| spice/ | the levels above the cells in hand-written SPICE: coil, coulna_analog, coulna_ctrl (d_cosim), coulna |
| rtl/ | coulna_ctrl and its d_cosim wrapper |
| model/ | the real-number model of coulna_analog |
| benches/ | ngspice decks and the command benches' scripts |
| flow/ | the OpenROAD flow configuration and script for coulna_ctrl |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests of the project's own measurements, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures |
