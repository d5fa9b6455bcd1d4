# ALRIM

ALRIM is the MedRadio receive low-noise amplifier (401 to 406 MHz) of an
implant-grade wireless microcontroller on IHP SG13G2, built in sg13_lv
devices. It takes the antenna's 50 ohm through an off-chip 109 nH coil and
drives the gates of the mixer's transconductor (200 fF) from a source
follower. A current-reuse NMOS/PMOS inverter with rppd feedback sits behind a
series RLC match whose capacitor is an on-chip 4-bit cap_cmim bank, and a
power-up calibration tunes the bank to the peak of a 403.5 MHz tone.

```
 antenna    off chip           alrim_core                      alrim_buffer
 50 ohm --[109 nH, Q 30]--+--[bank b3..b0]--+--gate--[inverter]--out--[follower]--+-- rf_out
                        rf_in               +--[Rf rppd]---------+                  |  200 fF
 iref 10 uA --> alrim_bias --> vbp (inverter), vbn (follower), detector and comparator bias
                                                                                     |
      +--------------------------------- det <-- alrim_detector <--------------------+
      |                                   |
      +--> alrim_comparator x2 <-- hold <-- alrim_trackhold
              | better, worse                   ^ track
 clk 20 MHz --> alrim_cal (SystemVerilog, under d_cosim) --> code[3:0], strobe, track, fast, cal_en, done
 rst_n      -->
```

The bank and the coil are split on purpose. The match's centre frequency
follows the MIM corners (plus or minus 10 percent on every cap_cmim) and the
inverter's gm, so the series capacitor is on chip and tunable: a fixed
1.63 pF beside four binary bits of 216 fF units. The 109 nH coil stays off
chip as a lumped model (9.2 ohm in series, a Q of 30), because an on-chip
spiral of that value would be far larger than the rest of the IP and far below
that Q, and its loss adds directly to the noise figure.

The core (inverter, feedback resistor and bank) is drawn by a Magic script,
`layout/alrim_core.tcl`, and every row is taken on its extraction.

## Results

Figures at the five corners, on the extracted core (the other cells as
schematics) from one `signoff run signoff/alrim.toml` (@@RUN@@), and on the
schematic from `make schematic` on the same sources. The datasheet
(`doc/datasheet.rst`) has the full table and the calibration's internal
figures. No figure comes from the model yet.

@@MDTABLE@@

The full list of rows, with the ones not met yet, is printed by every
`signoff run` and kept in `signoff/pending`.

## Use

The project needs these tools on the machine: `signoff` (the project's
sign-off command), ngspice 45 with its d_cosim support for Icarus, xschem,
Icarus Verilog 13, Magic and Netgen, KLayout's Python module under
`$PYTHON_EXE`, and the IHP SG13G2 kit in `$PDK_ROOT`. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the list of open items.

Run the whole circuit at tt from power-up and print its results:

    make tt

Run the tests: the unit tests, the logic's Icarus self-test, the layout
rule script on the drawn core, and `signoff run` on every configuration in
`signoff/`, then the open items:

    make test

Draw the core (`build/layout/alrim_core.gds`), measure its two layout rules,
or plot it:

    make layout
    make rules
    make layout-plot

Run the schematic's own figures for the datasheet, or the shortest benches at
the crossings of the corners (both by hand, outside CI):

    make schematic
    make crossings

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols) and the xschem setup |
| `layout/` | the Magic script that draws alrim_core and its GDS fix-up |
| `src/spice/` | hand-written levels: `alrim_lna`, `alrim_logic`, `alrim` |
| `src/rtl/` | the calibration state machine and its cosimulation wrapper |
| `benches/` | ngspice decks, the calibration bench and the crossings' configuration |
| `scripts/` | netlisting, logic build, symbols, measurement procedures, layout rules and plot, test runner |
| `tests/` | unit tests, their cases and the planted faults |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes |
