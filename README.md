# ALRIM

ALRIM is the MedRadio receive low-noise amplifier (401 to 406 MHz) of an
implant-grade wireless microcontroller on IHP SG13G2, built in sg13_lv
devices. It takes the antenna's 50 ohm through an off-chip 109 nH coil and
drives the gates of the mixer's transconductor (200 fF) from a source
follower. A current-reuse NMOS/PMOS inverter with rppd feedback sits behind a
series RLC match whose capacitor is an on-chip 4-bit cap_cmim bank, and a
power-up calibration tunes the bank to the peak of a 403.5 MHz tone.

```
 antenna    off chip        pad, ESD    alrim_core                      alrim_buffer
 50 ohm --[109 nH, Q 30]-----+--[bank b3..b0]--+--gate--[inverter]--out--[follower]--+-- rf_out
                           rf_in               +--[Rf rppd]---------+                  |  200 fF
                                                replica --rep--+    |                  |
 iref 10 uA --> alrim_bias (replica servo) --> vbp (inverter), vbn (follower), detector and comparator bias
                                                                                       |
      +--------------------------------- det <-- alrim_detector <----------------------+
      |                                   |
      +--> alrim_comparator x2 <-- hold <-- alrim_trackhold
              | better, worse                   ^ track
 clk 20 MHz --> alrim_cal (SystemVerilog, under d_cosim) --> code[3:0], strobe, track, fast, cal_en, done
 rst_n      -->
```

The bank and the coil are split on purpose. The match's centre frequency
follows the MIM corners (plus or minus 10 percent on every cap_cmim) and the
inverter's gm, so the series capacitor is on chip and tunable: a fixed
1.1 pF beside four binary bits of 216 fF units. The 109 nH coil stays off
chip as a lumped model (9.2 ohm in series, a Q of 30), because an on-chip
spiral of that value would be far larger than the rest of the IP and far below
that Q, and its loss adds directly to the noise figure.

rf_in is bonded: every bench puts the kit's 2 kV ESD pair and 50 fF of pad
there, and the bank is centred for a pad of 0 to 150 fF. The inverter's
current is set by a six-finger replica of its PMOS beside it, whose drain a
servo in alrim_bias holds at the inverter's output, so the receive current
stays within 2 percent of its typical value over the corners.

The core (inverter, replica, feedback resistor and bank) is drawn by a Magic
script, `layout/alrim_core.tcl`, and every row is taken on its extraction.

## Results

Figures at the five corners, on the extracted core (the other cells as
schematics) from `signoff run signoff/alrim.toml --release` at commit f746595,
whose last line was `SIGNOFF PASS`, and on the schematic from the runs of
`make schematic` (cal and stab at commit 94d3858, system at f3631e2, the same
circuits). The bank is centred for the extracted core, so the bare schematic,
which has no wire loads, sits near the top of the bank and misses S11 and the
noise figure at ss_hot_bcs. The schematic's noise figures were read with the
antenna's noise at 317 K, before the fix in the design notes, and read about
0.05 to 0.2 dB low. IIP3 comes from the Verilog-A model, whose parameters the
model bench takes from the extracted core at each corner. The datasheet
(`doc/datasheet.rst`) has the full table, the calibration's internal figures,
the logic's benches and flow, and the technique's expressions against
simulation.

| Figure | Specification | Source | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| Gain at 403.5 MHz, calibrated code (dB) | at least 18 | extracted, `cal` | 23.48 | 22.91 | 23.73 | 24.03 | 21.92 |
| Gain at 403.5 MHz, calibrated code (dB) | at least 18 | schematic, `cal` | 24.49 | 24.03 | 24.81 | 24.78 | 22.41 |
| Gain at the reset code 8, uncalibrated (dB) |  | extracted, `cal` | 23.52 | 22.83 | 23.57 | 24.07 | 21.83 |
| Gain at the reset code 8, uncalibrated (dB) |  | schematic, `cal` | 24.01 | 23.76 | 24.68 | 24.16 | 21.44 |
| Worst S11 over 401 to 406 MHz, calibrated (dB) | at most -10 | extracted, `cal` | -22.2 | -19.9 | -22.0 | -21.3 | -26.5 |
| Worst S11 over 401 to 406 MHz, calibrated (dB) | at most -10 | schematic, `cal` | -20.1 | -20.7 | -24.3 | -14.0 | -9.1 |
| Worst S11, uncalibrated (dB) |  | extracted, `cal` | -19.2 | -13.9 | -12.0 | -24.2 | -13.5 |
| Worst S11, uncalibrated (dB) |  | schematic, `cal` | -8.9 | -11.1 | -13.8 | -7.4 | -5.1 |
| Noise figure at 403.5 MHz, calibrated (dB) | at most 3.5 (stretch 2.5) | extracted, `cal` | 2.50 | 2.96 | 2.16 | 2.13 | 3.34 |
| Noise figure at 403.5 MHz, calibrated (dB) | at most 3.5 (stretch 2.5) | schematic, `cal` | 2.44 | 2.86 | 2.02 | 2.18 | 3.52 |
| Noise figure, uncalibrated (dB) |  | extracted, `cal` | 2.45 | 2.87 | 2.03 | 2.15 | 3.47 |
| Noise figure, uncalibrated (dB) |  | schematic, `cal` | 2.68 | 3.07 | 2.18 | 2.36 | 3.89 |
| Code chosen (first, last) |  | extracted, `cal` | 7 (6, 9) | 6 (5, 7) | 5 (3, 8) | 9 (8, 10) | 11 (8, 15) |
| Code chosen (first, last) |  | schematic, `cal` | 14 (13, 15) | 12 (9, 15) | 12 (9, 15) | 13 (12, 15) | 14 (13, 15) |
| Shortfall against the best swept code (dB) | at most 0.5 | extracted, `cal` | 0.036 | 0.008 | 0.000 | 0.047 | 0.023 |
| Shortfall against the best swept code (dB) | at most 0.5 | schematic, `cal` | 0.000 | 0.006 | 0.009 | 0.050 | 0.083 |
| Whole circuit from power-up, tone gain (dB) | at least 18 | extracted, `system` | 23.41 | 22.82 | 23.64 | 23.96 | 21.85 |
| Whole circuit from power-up, tone gain (dB) | at least 18 | schematic, `system` | 24.42 | 23.94 | 24.71 | 24.74 | 22.38 |
| Calibration done after 90 percent supply (us) | at most 4 | extracted, `system` | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| Calibration done after 90 percent supply (us) | at most 4 | schematic, `system` | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| Core bias settled within 2 percent (ns) | at most 1000 | extracted, `system` | 90 | 170 | 150 | 50 | 130 |
| Core bias settled within 2 percent (ns) | at most 1000 | schematic, `system` | 90 | 150 | 150 | 50 | 130 |
| Receive current from vdd (mA) | at most 0.6 at tt | extracted, `system` | 0.560 | 0.493 | 0.476 | 0.648 | 0.493 |
| Receive current from vdd (mA) | at most 0.6 at tt | schematic, `system` | 0.561 | 0.494 | 0.476 | 0.649 | 0.493 |
| IIP3 at the code of highest gain (dBm) | at least -15 | model, `model` | -10.52 | -11.02 | -10.84 | -11.10 | -9.97 |
| Model's gain less the transistors' (dB) | within 1 | model against extracted, `model` | 0.029 | 0.010 | 0.021 | 0.005 | 0.016 |
| Phase margin, worst of 16 codes (deg) | at least 45 | extracted, `stab` | 82.3 | 81.6 | 79.4 | 83.2 | 81.1 |
| Phase margin, worst of 16 codes (deg) | at least 45 | schematic, `stab` | 82.1 | 81.3 | 79.3 | 83.0 | 80.9 |

The logic's rows, from the same run, see no analog corner:

| Figure | Specification | Result |
|---|---|---|
| Failed checks of the self-checking testbench | 0 | 0 of 11074 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Worst setup slack of the routed alrim_cal, slow and fast corners (ns) | at least 0 | 3.745 |
| Worst hold slack, slow and fast corners (ns) | at least 0 | 0.181 |
| Router DRC and antenna violations | 0 | 0 |

Every locked row is met at every corner, and the four planted faults are
caught. The design's own open items, with their reasons, are printed by every
`signoff run` and kept in `signoff/pending`.

## Use

The project needs these tools on the machine: `signoff` (the project's
sign-off command), ngspice 45 with its d_cosim support for Icarus, xschem,
Icarus Verilog 13, OpenVAF, Magic and Netgen, KLayout's Python module under
`$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys,
tcllib, ImageMagick (`magick`, for `make plots` only), and the IHP SG13G2
kit in `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the list of open
items.

Run the whole circuit at tt from power-up and print its results:

    make tt

Run the tests: the unit tests, the logic's Icarus self-test, the layout
rule script and the kit's antenna rules on the drawn core, and `signoff run`
on every configuration in `signoff/`, then the open items:

    make test

Run the logic's testbench and reset test, or take alrim_cal through the stock
OpenROAD flow into `build/flow`:

    make logic-bench
    make flow

Compile the Verilog-A model, or run the transistors' two-tone transient at
ff_cold beside the model's (by hand, outside CI):

    make model
    make twotone

Evaluate the technique's expressions against the extracted core at tt, or
redraw the datasheet's curves from fresh runs:

    make technique
    make plots

Draw the core (`build/layout/alrim_core.gds`), measure its two layout rules,
run the kit's antenna rules on it, or plot it:

    make layout
    make rules
    make antenna
    make layout-plot

Run the schematic's own figures, the shortest benches at the crossings of
the corners, or the calibration at ss_hot_bcs with the core's wire
resistance extracted too (all by hand, outside CI):

    make schematic
    make crossings
    make rc

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols) and the xschem setup |
| `layout/` | the Magic script that draws alrim_core, its GDS fix-up and the antenna deck |
| `src/spice/` | hand-written levels: `alrim_lna`, `alrim_logic`, `alrim` |
| `src/rtl/` | the calibration state machine and its cosimulation wrapper |
| `src/model/` | the Verilog-A model of the receive path |
| `flow/` | the OpenROAD flow's configuration and constraints for alrim_cal |
| `benches/` | ngspice decks, the calibration, model, logic and two-tone benches, the logic's testbenches, and the configurations run by hand |
| `scripts/` | netlisting, logic build, symbols, measurement and model procedures, the flow script, layout rules, marker count and plot, test runner |
| `tests/` | unit tests, their cases and the planted faults |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes |
