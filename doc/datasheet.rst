ALRIM datasheet
===============

ALRIM is a MedRadio receive low-noise amplifier for 401 to 406 MHz on IHP
SG13G2, built in sg13_lv devices. It runs from 1.08 to 1.32 V at -20 to 85 C,
takes a 50 ohm antenna through an off-chip 109 nH coil, and drives the 200 fF
gate load of the mixer's transconductor. A power-up calibration of 3.3 us
tunes its input match to the band.

Signal path
-----------

The input is a series RLC match: the off-chip coil, an on-chip capacitor bank,
and the input of a current-reuse inverter with a 0.73 pF shunt capacitor. The
match raises the voltage at the inverter's gates above half the source's
open-circuit voltage by its loaded Q.

The inverter is an NMOS of 140/0.13 um and a PMOS of 200/0.13 um, both in weak
inversion, sharing 380 uA. The PMOS gate is AC coupled through 2.5 pF and
biased from the replica voltage vbp through 27 kohm, which a switch shorts
while fast is high. An rppd feedback resistor of about 13.5 kohm from the
output to the NMOS gate sets the input resistance and holds the NMOS at the
current that the PMOS mirrors. The inverter's load is the buffer's gate-bias
resistor of about 650 ohm behind an 8 pF coupling capacitor, so the inverter
gives about 17 dB. The buffer is an NMOS source follower of 60/0.13 um on a
140 uA sink.

Why the bank is on chip and the coil off chip
---------------------------------------------

The match's centre frequency follows the MIM capacitance (plus or minus
10 percent between the kit's capacitor corners, on the series and the shunt
capacitors alike) and the inverter's input capacitance. At the fixed reset
code 8 the worst S11 over the band reaches -12.0 dB at ss_cold and -13.5 dB at
ss_hot_bcs, against -19.2 dB at tt. The series capacitor is therefore a 4-bit
binary bank of 216 fF cap_cmim units, each bit switched by an sg13_lv NMOS
(15 um a unit) on the rf_in side, beside a fixed 1.63 pF. Every capacitor has
its top plate on the gate. On the extracted core the best code lies between 5
and 12 at the five corners and the crossings, inside codes 1 to 14.

The 109 nH coil stays off chip as a lumped model with a Q of 30 (9.2 ohm in
series). An on-chip spiral of that value would be far larger than the rest of
the IP, and its Q would be far lower, so its loss would add directly to the
noise figure.

Calibration
-----------

At power-up the bench injects a -30 dBm tone at 403.5 MHz. While rst_n is low
the bank holds code 8 and the fast-settle switch shorts the PMOS gate's bias
resistor. After rst_n rises the state machine powers the calibration blocks
up, applies code 0 and waits 16 clock cycles. fast falls after four of them,
and the hold capacitor tracks det during the last four. The machine then
steps the bank through codes 0 to 15 at 3 cycles a code. In each code det
settles for 2 cycles and the two comparators decide in the third: "better"
when det is above hold by the threshold (3 mV), and "worse" when hold is above
det by the threshold. A better code is tracked into the hold capacitor, and
code 0 always is. first is the last code that raised hold and last is the last
code that was not worse. The midpoint of first and last is applied, the
calibration blocks power down and done rises.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles at 20 MHz
     - Ends after the supply reaches 90 percent
   * - rst_n released by the bench
     -
     - 0.1 us
   * - bias wait with code 0 (fast high for the first 4 cycles, hold tracking for the last 4)
     - 16
     - 0.91 us
   * - codes 0 to 15, 3 cycles each
     - 48
     - 3.31 us
   * - midpoint applied, done
     - 0
     - 3.31 us

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - in
     - pad behind the off-chip coil, 200 kohm to vss on chip
   * - rf_out
     - out
     - buffer output, 200 fF load
   * - iref
     - in
     - 10 uA reference current from the bench
   * - clk
     - in
     - 20 MHz clock, through a kit buffer
   * - rst_n
     - in
     - asynchronous reset, active low
   * - done
     - out
     - high once calibration has finished
   * - code3 to code0
     - out
     - the bank code in use (the bank's own drive lines)
   * - vdd, vss
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - logic supply and the kit buffers, same range as vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs

The source is 50 ohm at 290 K for the noise figure, the circuit is at the
corner's temperature, and gain is the buffer output over half the source's
open-circuit voltage.

Layout
------

alrim_core (the inverter, its feedback resistor and the bank) is drawn by
``layout/alrim_core.tcl``, a Magic script that places the kit's device
generators from one table of sizes that matches the schematic. It measures
about 36000 um2 and passes the kit's DRC, LVS in netgen and extraction in
``signoff run signoff/alrim_core.toml``.

.. image:: alrim_core_layout.png

The bank's 15 units sit in a common-centroid array of two rows inside a ring
of dummy units, with each bit's switch on its own bus beside the array. The
dummies have both plates on the gate. The inverter's fingers are interleaved
with all drains on one Metal2 strap. The feedback resistor is an rppd with
'bar 0', the long rhigh resistors are straight segments in series, rf_in is a
3 um Metal5 strap and the gate a Metal6 mesh over the units' top plates. The
project's own rule script (``make rules``) measures LU.b and the wide-metal
spacing on the core's GDS. The extraction adds 167 fF to the gate and 99 fF to
rf_in.

Performance
-----------

The rows are taken on the extracted core at the code that calibration chose
at each corner, with the other cells as schematics. Extracted figures come
from one ``signoff run signoff/alrim.toml`` (@@RUN@@), and schematic figures
from ``make schematic`` (``signoff sim`` of cal, system and stab with
``--schematic``) on the same sources. The receive current is bounded at tt
only and is printed at every corner. The calibration's mismatch row on 8
fixed-seed samples at tt reads a shortfall of @@MC@@ dB (at most 0.5 dB), on
the extracted core. On a mismatch sample ``cal`` prints only the figures of
its own transient. The plan's budgets are marked "plan"; the
specification's rows have their limits.

The bank is centred for the extracted core. The schematic carries no wire
loads, so without the core's wiring its best code sits near the top of the
bank, and at ss_hot_bcs even code 15 is short of the match: S11 reads -9.1 dB
and the noise figure 3.52 dB there on the schematic, against -26.5 dB and
3.14 dB on the extracted core. The schematic figures are shown for
comparison only.

@@TABLE@@

The IIP3 row and the model's gain against the transistors need the Verilog-A
model, which is not built yet, and stand in ``signoff/pending``. A two-tone
transient of the extracted core run by hand at ff_cold and code 8 (tones of
-31 dBm at 401 and 402 MHz) gave an IIP3 of -11.1 dBm at 23.9 dB of gain.

Stability
---------

The stab deck breaks the feedback loop between the core's output and the
feedback resistor with a Tian probe, with the coil and source in place, and
takes the worst phase margin of the 16 codes. It runs on the extracted core in
both configurations. The worst margin is @@PM@@ degrees, at ss_cold, and
79 to 84 degrees at the crossings.

Crossings
---------

The shortest benches were run by hand outside CI (``make crossings``) at ff,
85 C, 1.08 V with typical and with wcs passives, at ss, -20 C, 1.08 V with bcs
passives, and at sf and fs at 27 C and 1.2 V. The design notes keep their
figures.

Open items
----------

``signoff/pending`` lists every row and part that is not met or not built yet,
with its reason: the Verilog-A model and its rows, the logic bench, the reset
test and the flow, the technique script, two planted faults, det's settling
at the strobe within 0.1 mV, and the comparator's random offset.
