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
 iref 10 uA --> alrim_bias (replica servo, sleep switches) --> vbp (inverter), vbn (follower), detector and comparator bias
                                                                                       |
      +--------------------------------- det <-- alrim_detector <----------------------+
      |                                   |
      +--> alrim_comparator x2 <-- hold <-- alrim_trackhold
              | better, worse                   ^ track
 clk 20 MHz --> alrim_cal (SystemVerilog, under d_cosim) --> code[3:0], strobe, track, fast, cal_en, done, asleep
 rst_n, sleep, gain_lo -->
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

Asserting sleep after calibration opens every bias leg and keeps the
calibrated code, and a wake repeats only the bias wait.

## Results

Figures at the five corners, on the extracted core with the other cells as
schematics, from `signoff run signoff/alrim.toml` in the `.ci/run` on a clean
clone at commit 66d6775, but for the two phase margins, which come from
`signoff sim signoff/alrim.toml stab` at commit f19b780, on the same circuits,
with each crossing's phase read from DC. Every locked row is met. The
project's own row for the bias's replica servo is missed at tt, ss_cold and
ff_cold and is listed in `signoff/pending`. The run at 66d6775 had one
failure, the faults check's refusal of a fault patch whose opening lines had
been lost, and those lines were restored with no change to any circuit. Rows
marked "own" are the project's own, beyond the specification. IIP3 comes from
the Verilog-A model, whose parameters the model bench takes from the extracted
core at each corner. The schematic was not rerun with this design, and no
schematic figures are given. The datasheet (`doc/datasheet.rst`) has the full
table, the calibration's internal figures, the bias, the bank's centring with
the pad, sleep, and the logic's benches and flow.

| Figure | Limit | Source | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| Gain at 403.5 MHz, calibrated code (dB) | at least 18 (stretch 24) | extracted, `cal` | 22.72 | 22.46 | 23.71 | 22.80 | 21.71 |
| Gain at the reset code 8, uncalibrated (dB) | no limit | extracted, `cal` | 22.78 | 22.53 | 23.61 | 22.73 | 21.65 |
| Worst S11 over 401 to 406 MHz, calibrated (dB) | at most -10 | extracted, `cal` | -16.1 | -15.9 | -16.6 | -21.7 | -19.4 |
| Worst S11, uncalibrated (dB) | no limit | extracted, `cal` | -19.6 | -13.3 | -11.2 | -14.5 | -13.7 |
| Noise figure at 403.5 MHz, calibrated (dB) | at most 3.5 (stretch 2.5) | extracted, `cal` | 2.48 | 2.98 | 2.09 | 2.23 | 3.19 |
| Noise figure, uncalibrated (dB) | no limit | extracted, `cal` | 2.52 | 2.83 | 1.95 | 2.33 | 3.33 |
| Code chosen (first, last) | no limit | extracted, `cal` | 9 (7, 11) | 7 (5, 9) | 6 (5, 7) | 10 (8, 13) | 11 (8, 15) |
| Shortfall against the best swept code (dB) | at most 0.5 | extracted, `cal` | 0.052 | 0.068 | 0.024 | 0.006 | 0.076 |
| Whole circuit from power-up, tone gain (dB) | at least 18 | extracted, `system` | 22.66 | 22.39 | 23.62 | 22.79 | 21.65 |
| Calibration done after 90 percent supply (us) | at most 4 | extracted, `system` | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| Bias settled within 2 percent (ns) | at most 1000 | extracted, `system` | 590 | 590 | 430 | 590 | 350 |
| Receive current from vdd after calibration (mA) | at most 0.6 at tt | extracted, `system` | 0.539 | 0.525 | 0.528 | 0.550 | 0.527 |
| Receive current after power-up, code 8 (mA) | 0.503 to 0.555 (own) | extracted, `current` | 0.526 | 0.516 | 0.517 | 0.535 | 0.516 |
| IIP3, tones at 401 and 402 MHz, code of highest gain (dBm) | at least -15 | model, `model` | -5.03 | -6.65 | -7.64 | -5.47 | -6.59 |
| Model's gain less the transistors' at that code (dB) | within 1 | model against extracted, `model` | 0.149 | 0.083 | 0.007 | 0.200 | 0.176 |
| Phase margin, worst of 16 codes (deg) | at least 45 | extracted, `stab` at f19b780 | 75.9 | 75.7 | 75.8 | 75.8 | 75.2 |
| Phase margin of the bias's replica servo (deg) | at least 45 (own) | extracted, `stab` at f19b780 | 42.8, missed | 47.9 | 43.9, missed | 38.4, missed | 45.4 |
| Current from vdd asleep, reference apart (nA) | at most 1000 (own) | extracted, `sleep` | 13.8 | 18.8 | 0.5 | 25.8 | 18.8 |
| Tone gain 1 us after a wake against its settled value (dB) | at most 0.5 (own) | extracted, `wake` | 0.019 | 0.046 | 0.236 | 0.045 | 0.055 |

On 30 fixed-seed mismatch samples at tt the receive current's mean plus three
sigma is 0.557 mA (at most 0.6 mA, own), and on 8 samples the calibration's
shortfall is 0.000 to 0.052 dB (at most 0.5 dB). Asleep at ff, 85 C and
1.32 V, the current from vdd is 0.84 uA (at most 1 uA, own), and the
reference's 10 uA flows into its own diode. With a reference that arrives
3 us after the supply, the receive current settles within 1 percent in
2.72 us at tt and 4.22 us at ss_cold (at most 6 us, own). From power-up with
sleep high, the whole circuit calibrates to code 9 at tt, as without sleep,
sleeps at done and reads 22.67 dB 1.1 us after the wake (`system_sleep`).
The low-gain mode is not built (see `signoff/pending`).

The logic's rows, from the same run, see no analog corner:

| Figure | Specification | Result |
|---|---|---|
| Failed checks of the self-checking testbench | 0 | 0 of 25072 |
| Outputs unknown after reset in Icarus | 0 | 0 |
| Worst setup slack of the routed alrim_cal, slow and fast corners (ns) | at least 0 | 3.816 |
| Worst hold slack, slow and fast corners (ns) | at least 0 | 0.121 |
| Router DRC and antenna violations | 0 | 0 |

Every locked row is met at every corner, and the six planted faults are
caught. The design's own open items, with their reasons, are printed by every
`signoff run` and kept in `signoff/pending`.

## Use

The project needs these tools on the machine: `signoff` (the project's
sign-off command), ngspice 45 with its d_cosim support for Icarus, xschem,
Icarus Verilog 13, OpenVAF, Magic and Netgen, KLayout's Python module under
`$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys,
tcllib, gnuplot (for `make plots`, which installs Debian's gnuplot-nox when it is missing), and the IHP SG13G2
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

Compile the Verilog-A model, or run the transistors' two-tone transients at
ff_cold and ss_cold beside the model's (by hand, outside CI):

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
