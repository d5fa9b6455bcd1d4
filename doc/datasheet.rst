ALRIM datasheet
===============

ALRIM is a MedRadio receive low-noise amplifier for 401 to 406 MHz on IHP
SG13G2, built in sg13_lv devices. It runs from 1.08 to 1.32 V at -20 to 85 C,
takes a 50 ohm antenna through an off-chip 109 nH coil, and drives the 200 fF
gate load of the mixer's transconductor. A power-up calibration of 3.3 us
tunes its input match to the band.

Block diagram
-------------

::

     antenna    off chip            pad, ESD   alrim_core                      alrim_buffer
     50 ohm --[109 nH, Q 30]--------+--[bank b3..b0]--+--gate--[inverter]--out--[follower]--+-- rf_out
                                  rf_in               +--[Rf rppd]---------+                  |  200 fF
                                                       replica --rep--+    |                  |
     iref 10 uA --> alrim_bias (replica servo, sleep switches) --> vbp (inverter), vbn (follower), detector and comparator bias
                                                                                              |
          +--------------------------------- det <-- alrim_detector <-------------------------+
          |                                   |
          +--> alrim_comparator x2 <-- hold <-- alrim_trackhold
                  | better, worse                   ^ track
     clk 20 MHz --> alrim_cal (SystemVerilog, under d_cosim) --> code[3:0], strobe, track, fast, cal_en, done, asleep
     rst_n, sleep, gain_lo -->

Signal path
-----------

The input is a series RLC match: the off-chip coil, the bond pad with the
kit's 2 kV ESD pair, an on-chip capacitor bank, and the input of a
current-reuse inverter with a 0.55 pF shunt capacitor. The match raises the
voltage at the inverter's gates above half the source's open-circuit voltage
by its loaded Q.

The inverter is an NMOS of 140/0.13 um and a PMOS of 200/0.13 um (32 fingers
of 6.25 um), both in weak inversion, sharing about 265 uA. The PMOS gate is
AC coupled through 2.5 pF and biased from vbp through 27 kohm, which a switch
shorts while fast is high. An rppd feedback resistor of about 16.6 kohm from
the output to the NMOS gate sets the input resistance and holds the NMOS at
the current that the PMOS carries. The inverter's load is the buffer's
gate-bias resistor of about 650 ohm behind an 8 pF coupling capacitor. The
buffer is an NMOS source follower of 60/0.13 um on a sink of 20 fingers of
the bias diode, 200 uA. Its least drain current while the tone is on is
98 to 125 uA in ``system`` (``.ci/run`` at commit 66d6775), so it
never cuts off.

Bias
----

The inverter's current is set by a replica of its PMOS: six fingers of the
same 6.25 um geometry, placed beside it in alrim_core in the same n-well.
alrim_bias sinks 50 uA (five fingers of the 1 um reference diode) from the
replica's drain (rep), and a servo drives vbp until rep sits at the
inverter's output. The replica then sees the inverter PMOS's gate-source and
drain-source voltages, and the inverter carries 32/6 of its current at
every corner and supply. The servo is an NMOS pair of 10/1 um on a 4.6 uA
tail with a PMOS mirror load and 2 pF from vbp to vdd. It reads the output
through 200 kohm, which keeps the tone off it.

The follower's sink is mirrored from the same diode through a 200 kohm and
2 pF filter (vbn), which a transmission gate shorts while fast is high, so
that the sink settles within the bias wait. Every mirror leg is made of
fingers of the diode's own width. The reference current ramps with the
supply at power-up, as the microcontroller's does.

Every mirror leg also has a series switch that opens it while asleep, and
vbp and vbn are then held at vdd and vss. The servo's NMOS pair cannot start
from the state that a long sleep leaves, with the core's output and the
replica's drain near vss, so while fast is high and cal_en low (a wake or a
reset) a transmission gate ties vbp to rep and makes the replica a diode on
its 50 uA sink. The tie stays open during calibration's bias wait, where the
servo starts by itself.

.. list-table::
   :header-rows: 1

   * - Figure (``.ci/run`` at commit 66d6775, extracted core)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - Receive current after power-up at code 8, ``current`` (mA)
     - 0.503 to 0.555 (own)
     - 0.526
     - 0.516
     - 0.517
     - 0.535
     - 0.516
   * - Replica's drain less the inverter's output, ``current`` (mV)
     - no limit
     - 1.01
     - 0.37
     - -0.55
     - 1.01
     - 0.37
   * - Servo's phase margin, ``stab`` at commit f19b780 (deg)
     - at least 45 (own)
     - 42.8, missed
     - 47.9
     - 43.9, missed
     - 38.4, missed
     - 45.4
   * - Bias settled after 90 percent supply, ``system`` (ns)
     - at most 1000
     - 590
     - 590
     - 430
     - 590
     - 350

On 30 fixed-seed mismatch samples at tt, in the same run, the receive current has a mean of
0.527 mA and a sigma of 0.0101 mA, so its mean plus three sigma is 0.557 mA
(at most 0.6 mA, a row of the project's own).

Input as bonded
---------------

rf_in reaches the coil through a bond pad and ESD protection. Every bench
puts the kit's diodevdd_2kv to vdd and diodevss_2kv to vss (about 30 fF each
at 0 V) and 50 fF of pad at rf_in (``benches/pad.inc``). The kit's bondpad
model is empty, so the pad is an estimated load (``cparasitic``) like the
wire loads. The bank is centred for them, and for a pad of 0 to 150 fF.

.. list-table::
   :header-rows: 1

   * - Code of highest small-signal gain (``bank``, extracted, ``.ci/run`` at commit 66d6775)
     - Limit (the project's own)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - with 50 fF of pad
     - 2 to 13
     - 8
     - 8
     - 6
     - 12
     - 12
   * - with no pad
     - 1 to 14 at tt, ss_cold, ss_hot_bcs
     - 9
     - 
     - 8
     - 
     - 12
   * - with 150 fF of pad
     - 1 to 14 at tt, ss_cold, ss_hot_bcs
     - 6
     - 
     - 4
     - 
     - 8
   * - codes that meet -10 dB of S11, 50 fF of pad
     - no limit
     - 8
     - 6
     - 5
     - 9
     - 9

Why the bank is on chip and the coil off chip
---------------------------------------------

The match's centre frequency follows the MIM capacitance (plus or minus
10 percent between the kit's capacitor corners, on the series and the shunt
capacitors alike), the inverter's input capacitance and the pad. The series
capacitor is therefore a 4-bit binary bank of 216 fF cap_cmim units, each bit
switched by an sg13_lv NMOS (15 um a unit) on the rf_in side, beside a fixed
1.1 pF. Every capacitor has its top plate on the gate. Each bit's middle node
has a high-value pull-down (80 ns with its units) through an NMOS switch that
is off while the bit is on, so that an on bit adds no pull-down noise at
rf_in. At the reset code 8 the worst S11 over the band lies between -19.6
and -11.2 dB across the corners (``cal`` in the ``.ci/run`` at commit
66d6775).

The 109 nH coil stays off chip as a lumped model with a Q of 30 (9.2 ohm in
series). An on-chip spiral of that value would be far larger than the rest of
the IP, and its Q would be far lower, so its loss would add directly to the
noise figure.

Calibration
-----------

At power-up the bench injects a -30 dBm tone at 403.5 MHz. While rst_n is low
the bank holds code 8 and the fast-settle switch shorts the PMOS gate's bias
resistor. After rst_n rises the state machine powers the calibration blocks
up, applies code 0 and waits 16 clock cycles. fast falls after eight of them,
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
   * - bias wait with code 0 (fast high for the first 8 cycles, hold tracking for the last 4)
     - 16
     - 0.91 us
   * - codes 0 to 15, 3 cycles each
     - 48
     - 3.31 us
   * - midpoint applied, done
     - 0
     - 3.31 us

Calibration logic
-----------------

alrim_cal (``src/rtl/alrim_cal.sv``) is synthesisable SystemVerilog and runs
under d_cosim in the ``cal`` and ``system`` benches. Its own benches are
digital and carry no analog corner.

The ``logic`` bench (``benches/logic.tcl``) compiles two testbenches with
Icarus. The self-checking testbench places alrim_cal beside a model of the
analog, in which det is a table of the code, hold follows det while track is
high, and the two comparators decide 2 ns after each strobe with a 3 mV
threshold and an offset of their own. A reference written in the testbench
from the sequence above gives the chosen code, first and last, and every
output is checked at every clock edge, with done due within 4 us of the
release. The cases are a flat symmetric peak, a sharp peak, a peak at code 0
and at code 15, a monotonic rise and fall, steps smaller than the threshold,
a reset during the sweep and a reset after done. Six more cases cover the
modes: power-up with sleep high, a reset while asleep, sleep raised during the
sweep, a wake after done, sleep raised again during the wake's bias wait, and
gain_lo held high through reset and calibration and moved after done. The
analog model decides neither better nor worse while the amplifier is asleep,
so a calibration of a sleeping amplifier would end on code 7 (first 0, last
15) and fail the check. The reset test starts with
every signal unknown, applies reset while the clock is still unknown, runs a
calibration, a second reset and a second calibration, and counts every output
bit that is unknown at any clock edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Result
   * - Failed checks of the self-checking testbench (``logic.failures``)
     - 0
     - 0 of 25072
   * - Outputs unknown after reset (``logic.unknown_outputs``)
     - 0
     - 0 over 351 sampled edges

The results are from the ``logic`` bench of ``signoff run
signoff/alrim.toml`` in the ``.ci/run`` at commit 66d6775.

alrim_cal also goes through the stock OpenROAD flow on the ihp-sg13g2
platform with sg13g2_stdcell (``scripts/flow.tcl``, ``make flow``, and the
``flow`` bench). Synthesis reads the SystemVerilog through slang, and the flow
repairs both Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and
-40 C) with a hold margin of 0.1 ns, on a 100 um core in a 140 um die. The
constraints are a 50 ns clock with a 5 percent early and late derate,
comparator decisions arriving 5 to 20 ns after the rising edge and captured at
the falling edge, 10 ns of every cycle kept at each output for the kit buffer
into the analog with a 10 fF load, and rst_n not timed against the clock.
sleep and gain_lo pass two flip-flops each and are timed on a virtual clock
of their own, asynchronous to clk. Each
corner is then timed alone on the routed block with the flow's extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Result
   * - Worst setup slack, slow and fast corners (ns)
     - at least 0
     - 3.816 (slow, better to last[3])
   * - Worst hold slack, slow and fast corners (ns)
     - at least 0
     - 0.121 (fast, gain_lo's synchronizer)
   * - Router DRC and antenna violations
     - 0
     - 0
   * - Cells after routing, without fill
     - no limit
     - 181 (30 flip-flops), 2914 um2

The results are from the ``flow`` bench of the same run. The detailed router skips the LEF58_ENCLOSURE rules of the
contacts and vias (warning DRT-0349), so its count does not cover via
enclosure, and no KLayout DRC was run on the block.

Sleep
-----

An implant listens for a few percent of the time, so ALRIM has a sleep that
keeps its calibrated code. Asserting sleep (high) after done opens every
mirror leg of alrim_bias and alrim_buffer with a series switch, holds vbp at
vdd and vbn at vss, and leaves the reference current flowing into its own
diode. The core needs no switch of its own, because its PMOS and the replica
are off with vbp at vdd, and the calibration blocks are already off with
cal_en low. alrim_cal keeps the code on vddd through sleep and does not
recalibrate on waking.

::

    clk     _|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_
    sleep   ___/--------------------\________________________________
    asleep  _________/--------------------\__________________________
    fast    ______________________________/------ 8 cycles ------\___
    code    ======================== kept ===========================
    done    ---------------------------------------------------------

sleep passes two flip-flops, so asleep follows it two to three clock cycles
later. On waking, fast is high for the 8 cycles of the bias wait, as at
power-up. While fast is high the replica is tied to vbp as a diode on its
50 uA sink and the filters of vbn and the PMOS gate are shorted, so that the
servo starts from the state that a long sleep leaves, with the core's output
and the replica's drain near vss. A sleep asserted during reset or during the
calibration takes effect one clock cycle after done, because a calibration
of a sleeping amplifier would judge a dead detector. A new rst_n pulse always
recalibrates, asleep or not.

.. list-table::
   :header-rows: 1

   * - Figure (``.ci/run`` at commit 66d6775, extracted core)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - Current from vdd asleep, ``sleep`` (nA)
     - at most 1000 (own)
     - 13.8
     - 18.8
     - 0.5
     - 25.8
     - 18.8
   * - Reference current into its diode asleep, ``sleep`` (uA)
     - no limit
     - 10.06
     - 10.04
     - 10.05
     - 10.08
     - 10.04
   * - Code of highest gain used by ``wake``
     - no limit
     - 8
     - 8
     - 6
     - 12
     - 12
   * - Tone gain 1 us after sleep falls, ``wake`` (dB)
     - no limit
     - 22.73
     - 22.39
     - 23.36
     - 22.74
     - 21.68
   * - The same less its settled value, ``wake`` (dB)
     - at most 0.5 (own)
     - 0.019
     - 0.046
     - 0.236
     - 0.045
     - 0.055

The current asleep is taken from the operating point with sleep asserted,
which is the state that a long sleep leaves, with the reference fed from a
supply of its own. At ff, 85 C and 1.32 V it is 0.84 uA (at most 1 uA, own):
0.73 uA in the core, bias and buffer and 0.11 uA in the calibration blocks,
which the bench reads through a 0 V source of their own (``signoff sim
signoff/alrim.toml sleep --corner ff_cold --at temp=85`` on the circuits of
commit 0da1158, extracted core, with that source added to the bench). The
wake bench
starts from the same operating point at the code of highest small-signal
gain, releases sleep, drives fast for 8 clock cycles as alrim_cal does, and
compares the -30 dBm tone's gain over the 60 periods that end 1 us later with
its gain at 3.2 us. On the whole circuit from power-up with sleep high
(``system_sleep``, tt), calibration chooses code 9, as it does without sleep,
done rises 3.31 us after the supply, and the gain 1.1 us after the wake is
22.67 dB.

Power-up order
--------------

The calibration assumes that iref is within 1 percent of 10 uA before rst_n
rises. A reference that arrives after the bias wait leaves the receive
current low for microseconds, and the codes are then judged on a moving bias.

.. list-table::
   :header-rows: 1

   * - Reference arriving 3 us after the supply (``late_reference``, ``.ci/run`` at commit 66d6775)
     - tt
     - ss_cold
   * - Receive current 0.5 us after the reference (mA)
     - 0.271
     - 0.162
   * - Receive current 2 us after the reference (mA)
     - 0.509
     - 0.459
   * - Settled receive current (mA)
     - 0.526
     - 0.517
   * - Time to within 1 percent of it, at most 6 us (own) (us)
     - 2.72
     - 4.22

A reference that comes late therefore needs about 5 us before rst_n is
released.

Low gain
--------

The gain_lo input is carried through alrim_cal, which holds the normal gain
during calibration and drives lo only after done, but the core has no
low-gain divider, so lo drives no device and gain_lo has no effect on the
receive path. The design notes give the three attempts and the reason, and
the item stands in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - in
     - bond pad behind the off-chip coil, with the kit's 2 kV ESD pair and 200 kohm to vss on chip
   * - rf_out
     - out
     - buffer output, 200 fF load
   * - iref
     - in
     - 10 uA reference current, ramping with vdd at power-up
   * - clk
     - in
     - 20 MHz clock, through a kit buffer
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sleep
     - in
     - high asleep, asynchronous, takes effect after done
   * - gain_lo
     - in
     - low-gain request, asynchronous; the core has no low-gain divider yet, so it has no effect
   * - done
     - out
     - high once calibration has finished, and through sleep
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

alrim_core (the inverter, its replica, its feedback resistor and the bank) is
drawn by ``layout/alrim_core.tcl``, a Magic script that places the kit's
device generators from one table of sizes that matches the schematic. It
measures 33152 um2 and passes the kit's DRC, LVS in netgen and extraction in
``signoff run signoff/alrim_core.toml``.

.. image:: alrim_core_layout.png

The bank's 15 units sit in a common-centroid array of two rows inside a ring
of dummy units, whose plates are tied to vss. Each unit's share of its bit's
switch sits beside it in a channel between the rows, and the sources run
straight into a 6 um rf_in bus on Metal1 to Metal5. Every change of layer on
rf_in, the gate, the middle nodes and the switches is a via array. The
resistance from rf_in through each bit to the inverter's gates, from a solve
of the resistor network that signoff extracts with wire resistance, is 4.87,
3.09, 2.13 and 1.65 ohm for bits 0 to 3, the switch fingers' own metal
included. The plan's 2 ohm holds for bit 3 only, and the item is open in
``signoff/pending``. A TopMetal2 jumper joins the gate mesh to the
inverter, so the bank's TopMetal1 does not count toward the inverter gates'
antenna ratio. The replica's six fingers sit beside the inverter PMOS's 32 in
one n-well. Each bit's pull-down resistor, its switch and its inverter sit in
a field beside the bank.

Two of the project's own checks run on the core's GDS in ``make test``:
``make rules`` measures LU.b and the wide-metal spacing, and ``make antenna``
runs the kit's antenna rules (``layout/antenna.drc``), which find no marker.
signoff's drawn checks leave antennas out and take no own deck in a
configuration of this kind, so the antenna check is the project's.

Performance
-----------

The rows are taken on the extracted core at the code that calibration chose
at each corner, with the other cells as schematics with their estimated wire
loads. Every figure below comes from ``signoff run signoff/alrim.toml`` in the
``.ci/run`` on a clean clone at commit 66d6775, but for the two phase margins,
which come from ``signoff sim signoff/alrim.toml stab`` at commit f19b780, on the
same circuits, with each crossing's phase read from DC (see Stability). Every
locked row is met. The project's own row for the bias's replica servo is
missed at tt, ss_cold and ff_cold and is listed in ``signoff/pending``. The
run at 66d6775 had one failure, the faults check's refusal of a fault patch
whose opening lines had been lost, and no circuit has changed since they were
restored. The receive current is bounded at tt only and is printed at every
corner. The calibration's mismatch row on 8 fixed-seed samples at tt reads a
shortfall of 0.000 to 0.052 dB (at most 0.5 dB).
On a mismatch sample ``cal`` prints only the figures of its own transient.
The plan's budgets are marked "plan", the specification's rows have their
limits, and rows of the project's own are marked "own". The schematic was not
rerun with this design, and no schematic figures are given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source, bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - Gain at 403.5 MHz, calibrated code (dB)
     - at least 18 (stretch 24)
     - extracted, ``cal``
     - 22.71
     - 22.46
     - 23.71
     - 22.80
     - 21.71
   * - Gain at the reset code 8, uncalibrated (dB)
     - no limit
     - extracted, ``cal``
     - 22.78
     - 22.53
     - 23.61
     - 22.73
     - 21.65
   * - Worst S11 over 401 to 406 MHz, calibrated (dB)
     - at most -10
     - extracted, ``cal``
     - -16.1
     - -15.9
     - -16.6
     - -21.7
     - -19.4
   * - Worst S11, uncalibrated (dB)
     - no limit
     - extracted, ``cal``
     - -19.6
     - -13.3
     - -11.2
     - -14.5
     - -13.7
   * - Noise figure at 403.5 MHz, calibrated (dB)
     - at most 3.5 (stretch 2.5)
     - extracted, ``cal``
     - 2.48
     - 2.98
     - 2.09
     - 2.23
     - 3.19
   * - Noise figure, uncalibrated (dB)
     - no limit
     - extracted, ``cal``
     - 2.52
     - 2.83
     - 1.95
     - 2.33
     - 3.33
   * - Code chosen (first, last)
     - no limit
     - extracted, ``cal``
     - 9 (7, 11)
     - 7 (5, 9)
     - 6 (5, 7)
     - 10 (8, 13)
     - 11 (8, 15)
   * - Best code of the forced sweep (tone)
     - no limit
     - extracted, ``cal``
     - 8
     - 6
     - 5
     - 9
     - 12
   * - Chosen code less the best swept code, either way
     - at most 1 (own)
     - extracted, ``cal``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Best code by small-signal gain
     - no limit
     - extracted, ``cal``
     - 8
     - 8
     - 6
     - 12
     - 12
   * - Codes that meet -10 dB of S11
     - no limit
     - extracted, ``cal``
     - 8
     - 6
     - 5
     - 9
     - 9
   * - Shortfall against the best swept code (dB)
     - at most 0.5
     - extracted, ``cal``
     - 0.052
     - 0.068
     - 0.024
     - 0.006
     - 0.076
   * - Detector slope from the forced sweep (mV/dB)
     - plan: at least 15
     - extracted, ``cal``
     - 22.0
     - 22.2
     - 21.1
     - 20.8
     - 13.7
   * - Tone gain less small-signal gain (dB)
     - plan: within 0.2
     - extracted, ``cal``
     - -0.08
     - -0.11
     - -0.12
     - -0.04
     - -0.09
   * - Worst det at a strobe against det settled (mV)
     - plan: within 0.1
     - extracted, ``cal``
     - -1.19
     - -4.21
     - -5.85
     - -0.24
     - -0.33
   * - Worst hold less det at the end of a track (mV)
     - plan: within 0.1
     - extracted, ``cal``
     - -0.013
     - -0.058
     - -0.088
     - -0.007
     - -0.012
   * - Whole circuit from power-up, tone gain (dB)
     - at least 18
     - extracted, ``system``
     - 22.66
     - 22.39
     - 23.62
     - 22.79
     - 21.65
   * - Code of the first and second calibration
     - no limit
     - extracted, ``system``
     - 9, 9
     - 7, 7
     - 6, 6
     - 10, 10
     - 11, 11
   * - Calibration done after 90 percent supply (us)
     - at most 4
     - extracted, ``system``
     - 3.31
     - 3.31
     - 3.31
     - 3.31
     - 3.31
   * - Bias settled within 2 percent (ns)
     - at most 1000
     - extracted, ``system``
     - 590
     - 590
     - 430
     - 590
     - 350
   * - Receive current from vdd after calibration (mA)
     - at most 0.6 at tt
     - extracted, ``system``
     - 0.539
     - 0.525
     - 0.528
     - 0.550
     - 0.527
   * - Receive current after power-up, code 8 (mA)
     - 0.503 to 0.555 (own)
     - extracted, ``current``
     - 0.526
     - 0.516
     - 0.517
     - 0.535
     - 0.516
   * - Follower's least drain current (uA)
     - no limit
     - extracted, ``system``
     - 118
     - 113
     - 98
     - 125
     - 120
   * - Inverter PMOS's least drain-source voltage (V)
     - no limit
     - extracted, ``system``
     - 0.622
     - 0.490
     - 0.405
     - 0.762
     - 0.503
   * - IIP3, tones at 401 and 402 MHz, code of highest gain (dBm)
     - at least -15
     - model, ``model``
     - -5.03
     - -6.65
     - -7.64
     - -5.47
     - -6.59
   * - Model's gain less the transistors' at that code (dB)
     - within 1
     - model against extracted, ``model``
     - 0.149
     - 0.083
     - 0.007
     - 0.200
     - 0.176
   * - Code of highest gain, small signal
     - no limit
     - extracted, ``model``
     - 8
     - 8
     - 6
     - 12
     - 12
   * - Phase margin, worst of 16 codes (deg)
     - at least 45
     - extracted, ``stab`` at f19b780
     - 75.9
     - 75.7
     - 75.8
     - 75.8
     - 75.2
   * - Phase margin of the bias's replica servo (deg)
     - at least 45 (own)
     - extracted, ``stab`` at f19b780
     - 42.8, missed
     - 47.9
     - 43.9, missed
     - 38.4, missed
     - 45.4

The model's IIP3 is lowest at ss_cold, where the inverter's gm, and so the
gain ahead of the follower, is highest with the current held. The transistors'
two-tone transient (``make twotone``) was not rerun with this design. It gave
-11.16 dBm against the model's -11.10 dBm at ff_cold for the earlier design
(design notes, "Model against the transistors' two tones").

Behavioural model
-----------------

``src/model/alrim_lna.va`` is a Verilog-A model of the receive path, compiled
by OpenVAF (``make model``) and loaded by every simulation of
``signoff/alrim.toml``. It holds only continuous-time terms. Its ports are the
source's EMF, the antenna node and rf_out, and the 200 fF load stays outside
it.

.. list-table::
   :header-rows: 1

   * - Element
     - Model
     - Parameters
   * - antenna and coil
     - 50 ohm, then 109 nH in series with 9.2 ohm
     - rs, lcoil, rcoil
   * - bank
     - cbase from rf_in to the gate, beside a branch of code times cstep in
       series with rstep over code
     - code, cbase, cstep, rstep
   * - rf_in to ground
     - conductance and capacitance (switch junctions, wiring, pull-down)
     - gin, cin
   * - gate node
     - conductance and capacitance to ground, as the feedback amplifier loads
       the gate
     - ggate, cgate
   * - inverter
     - current gm (v + k3 v^3) into gout and cout
     - gm, k3, gout, cout
   * - buffer
     - gain abuf behind rbuf into the external load
     - abuf, rbuf

The ``model`` bench (``benches/model.tcl``) takes the parameters at each corner
from block simulations of the transistors, with the extracted core:

* an operating point and an AC run at 403.5 MHz at every code give the
  phasors at ant, rf_in, the gate, out and rf_out. gin, cin, ggate and cgate
  come from a least-squares fit of the input current over the 16 codes, and
  the bank's admittance at each code then gives cbase and cstep (its
  capacitance against the code) and rstep (its conductance against the code);
* an AC run with out held by 1 uF gives gm from the current into the hold, and
  the gain from the gate to out at the code of highest gain then gives gout
  and cout;
* the transfer from out to rf_out gives abuf and rbuf;
* a two-tone transient at the code of highest gain, with tones of -40 and
  -35 dBm available at 401 and 402 MHz, gives k3 from the third-order
  products at rf_out against the tones at the gate, so the cubic term covers
  core and buffer together. The bench fails unless the products rise by 2.5
  to 3.5 dB per dB of tone between the two levels (``im3_slope``).

The model then runs an AC sweep of the 16 codes and a two-tone transient at
401 and 402 MHz (-31 dBm available per tone) at the code of highest gain. The
bench prints ``gain_error_db`` (the model's gain against the transistors' at
403.5 MHz at that code), ``iip3_dbm`` (referred to the available power of one
tone, the worse of the products at 400 and 403 MHz), the gain and S11 of both
at every code, and every parameter. The extraction's procedures are in
``scripts/model.tcl`` and their tests in ``tests/model.test``.

Parameters at tt from the model bench of ``signoff run signoff/alrim.toml``
in the ``.ci/run`` at commit 66d6775 (extracted core):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - cbase
     - 1338 fF
     - gm
     - 10.11 mS
   * - cstep
     - 290.9 fF
     - k3
     - -2.77 V\ :sup:`-2`
   * - rstep
     - 0 ohm
     - gout
     - 2.24 mS
   * - gin
     - 39.2 uS
     - cout
     - 378 fF
   * - cin
     - 163.8 fF
     - abuf
     - 0.840
   * - ggate
     - 0.94 mS
     - rbuf
     - 143 ohm
   * - cgate
     - 1889 fF
     -
     -

gin now includes the ESD pair, the pad and the off bits' pull-downs at rf_in,
and rstep comes out at zero in this fit. At that run the model's gain lies
within 0.36 dB of the transistors' at every code (0.15 dB at code 8, the code
of highest gain) and its S11 within 1.1 dB.

``make twotone`` runs the transistors' two-tone bench, with the extracted
core, beside the model bench at ff_cold and ss_cold, outside CI. The model's
IIP3 lies within 0.6 dB of the transistors' at both corners (-5.47 against
-6.02 to -5.69 dBm at ff_cold, code 12, and -7.64 against -7.30 to -7.95 dBm
at ss_cold, code 6, at commit b807a19). The iip3 row is the model's figure,
and the transistors' figures are those of the two-tone bench (design notes,
"Model against the transistors' two tones").

Technique against simulation
----------------------------

The technique that ALRIM builds on is the current-reuse inverter with
resistive feedback of Design of a MedRadio-Band Low-Power Low-Noise Amplifier
for Medical Devices (in Korean, title in translation). ``make technique`` runs
the ``technique`` bench (``benches/technique.sp``) at tt on the extracted core
and evaluates the paper's expressions on its figures with
``scripts/technique.tcl``. The bench holds nodes with 1 F through a source,
which shorts or drives them in AC and leaves the operating point alone, and
reads:

* gm as the drain current into the held output per gate volt at 1 MHz, split
  between NMOS and PMOS by the phase of the coupled PMOS gate;
* r_o1||r_o2 as the drain current per output volt with the gate held, less
  the PMOS gm acting through its coupled gate;
* R_F as the gate voltage over the feedback port's current, output held;
* C_gd from the current into the held gate per output volt at 403.5 MHz;
* the resistance at the gate with the gate driven and the output free, less
  the bank's current, read whole by holding rf_in and the bank's middle nodes;
* each element's noise from ``.noise``, grouped by the nets of its device.

The paper's equation (1) gives R_in = (R_F + r_o)/(1 + g_m r_o), with
g_m = g_mn + g_mp and r_o = r_o1||r_o2. This design adds the coupling k of
the AC-coupled PMOS gate, the Miller current of C_gd, the buffer's load beside
r_o, and the output capacitance. With Y_f = 1/R_F + jωC_gd and
G_L = 1/r_o + jωC_out + Y_buffer, the admittance at the gate is
Y_in = Y_f (G_L + g_mn + k g_mp)/(G_L + Y_f).

.. list-table:: Resistance at the gate at tt (ohm), extracted core
   :header-rows: 1

   * - Expression
     - 1 MHz
     - Error
     - 403.5 MHz
     - Error
   * - equation (1) as published
     - 996
     - -20.7 %
     - 996
     - -13.9 %
   * - with the PMOS gate's coupling
     - 1239
     - -1.4 %
     - 1089
     - -5.9 %
   * - and the Miller current of C_gd
     - 1238
     - -1.5 %
     - 372
     - -67.9 %
   * - and the buffer's load beside r_o
     - 1252
     - -0.3 %
     - 1457
     - +25.9 %
   * - and the output capacitance
     - 1252
     - -0.3 %
     - 1209
     - +4.5 %
   * - simulated
     - 1256
     -
     - 1157
     -

The figures behind it are g_mn 5.37 mS, g_mp 5.26 mS, r_o1||r_o2 1635 ohm,
R_F 16.7 kohm, C_gd 132 fF, C_out 127 fF, k of 0.592 at -10.4 degrees at
1 MHz and 0.820 at 3.2 degrees at 403.5 MHz, and a buffer load of 671 ohm
behind 8.0 pF. The Miller and load terms pull in opposite directions and come
close only together. At the five corners the published expression is 18 to
22 percent low at 1 MHz and 2 to 25 percent low at 403.5 MHz, and the full
expression within -0.3 to -0.5 percent and +3.6 to +6.1 percent.

The paper's noise factor, its equation (7), has no term for the coil's loss
or the buffer, so the noise factor is derived for this circuit. With the
gate's short-circuit current per volt of EMF Y_e, the admittance at the gate
with the output held Y_g, and the current drawn from the held output per gate
volt Y_21 (about g_mn + k g_mp - Y_f), the noise factor is

.. math::

   F = 1 + \frac{T}{T_0}\frac{r_L}{R_s}
         + \frac{T}{T_0}\frac{|Y_g + Y_{21}|^2}{R_F R_s |Y_{21} Y_e|^2}
         + \frac{(S_n + S_p)|Y_g|^2}{4kT_0 R_s |Y_{21} Y_e|^2}
         + \frac{T}{T_0}\frac{|Z_b \parallel (Z_c + Z_{core})|^2}{R_L R_s |A_b|^2}
         + \frac{S_f + S_s}{g_{mf}^2\, 4kT_0 R_s |A_b|^2}

Its terms are the coil's loss r_L, the feedback resistor, the two channels
(drain noise S_n and S_p with gate and output held), the buffer's load
resistor R_L, and the follower and its sink. A_b is the follower gate's
voltage per volt of EMF, Z_c the coupling capacitor, Z_b the load beside the
follower gate's capacitance and Z_core the core's own output impedance. The
load resistor drives the follower gate directly as well as through the output
node, and leaving that path out reads its term 25 percent low. For an ideal
series match (Y_g + Y_21)/(Y_21 Y_e) is about the source impedance seen from
the gate, near 190 ohm, so R_F's noise is scaled by |Z_s|²/(R_F R_s) rather
than by R_s/R_F.

.. list-table:: Noise factor at tt, 403.5 MHz, code 8, extracted core
   :header-rows: 1

   * - Term
     - Derived
     - Simulated
     - Error
   * - coil loss
     - 0.1904
     - 0.1904
     - 0.0 %
   * - feedback resistor
     - 0.0640
     - 0.0641
     - 0.0 %
   * - NMOS channel
     - 0.1062
     - 0.1068
     - -0.6 %
   * - PMOS channel
     - 0.1738
     - 0.1750
     - -0.7 %
   * - buffer's load resistor
     - 0.0521
     - 0.0522
     - -0.2 %
   * - follower and sink
     - 0.0894
     - 0.0934
     - -4.3 %
   * - the rest (simulated only)
     - 0.1031
     - 0.1031
     -
   * - noise figure (dB)
     - 2.502
     - 2.517
     - -0.014 dB

The channels' noise corresponds to 4kTγg_m with γ of 0.72 (NMOS) and 1.20
(PMOS). "The rest" is the input network, the PMOS bias and its replica, the
bias block, the core's wiring, the kit drivers and the detector. At the five
corners the derived noise figure lies within 0.012 to 0.017 dB of
``.noise``. The figures come from the ``technique`` bench run with ``signoff
sim`` at tt and at the five corners, each read by ``scripts/technique.tcl``
as ``make technique`` does, on the extracted core of commit 46a28ff.
``signoff run`` does not run the technique bench, because no row reads it.

Curves
------

The curves are drawn by gnuplot from the runs that ``make plots`` makes, on
the extracted core with the other cells as schematics, at commit 7dfe669.
Gain, S11 and the noise figure come from ``signoff sim benches/hand.toml
curves --corner tt,ss_hot_bcs``, which sweeps 380 to 430 MHz at codes 0, 4, 8,
12 and 15 and at the code of highest gain at 403.5 MHz (8 at tt, 12 at
ss_hot_bcs). The calibration transient comes from ``signoff sim
signoff/alrim.toml cal --corner tt``. ``scripts/plot_tables.tcl`` collects
each figure's curves from the run folders into tables with named columns under
``build/plots``, and ``scripts/gain_s11.gp``, ``scripts/noise_figure.gp`` and
``scripts/calibration.gp`` draw them. A missing table, an empty curve or a
gnuplot error stops ``make plots`` before any image in ``doc`` is replaced.
ss_hot_bcs is the corner of lowest gain and highest noise figure.

.. image:: gain_s11_tt.png

.. image:: gain_s11_ss_hot_bcs.png

.. image:: noise_figure.png

The calibration transient shows det and hold from power-up, and the bank
code. After done the bench reads the chosen, first and last codes back and
then forces every code in turn (shaded), which gives the sweep that the
shortfall is measured against.

.. image:: calibration.png

Stability
---------

The stab deck breaks the feedback loop between the core's output and the
feedback resistor with a Tian probe, with the 50 ohm source behind the coil,
the pad and the ESD pair in place, and takes the worst phase margin of the 16
codes. At the reset code it breaks the bias's replica servo where vbp leaves
alrim_bias for the core, which both of the servo's paths pass: through the
replica to rep, and through the inverter to out, which the servo reads
through 200 kohm. Both loops are swept from 1 Hz, and the phase of each unity
crossing is read from 0 degrees, a negative loop's phase at DC. A loop more
than 1 degree from 0 at 1 Hz, or with no unity crossing, prints no figure. The
deck runs on the extracted core in both configurations.

The core's loop has a worst margin of 75.2 degrees at the five corners
(ss_hot_bcs) and 75.2 to 76.4 degrees at the crossings. The servo has 51.2 to
57.2 dB of return ratio at DC at the five corners (49.6 to 54.6 dB at the
crossings) and one unity crossing, at 25 to 56 MHz. Its margin is 38.4 to 47.9
degrees at the five corners and 39.1 to 57.7 degrees at the crossings: under
the project's own 45 degrees at tt, ss_cold and ff_cold, and at the
ss_cold_bcs, sf_typ and fs_typ crossings, and positive everywhere. The row
stands in ``signoff/pending``. These figures come from ``signoff sim
signoff/alrim.toml stab`` and ``signoff sim benches/crossings.toml stab`` at
commit f19b780, on the extracted core.

Crossings
---------

The shortest benches were run by hand outside CI (``make crossings``) at ff,
85 C, 1.08 V with typical and with wcs passives, at ss, -20 C, 1.08 V with bcs
passives, and at sf and fs at 27 C and 1.2 V, with the pad and the ramped
reference. The design notes keep their figures.

Open items
----------

Every part of the specification is built, and every locked row is met at
every corner on the extracted core. ``signoff/pending`` lists the design's
own open items with their reasons: the replica servo's phase margin against
the project's own 45 degrees, det's settling at the strobe within the plan's
0.1 mV, the noise figure with the core's wire resistance, the
schematic's centring, the comparator's random offset against the plan's
2 mV, the time of one calibration transient against the aim of 5 minutes,
the antenna deck that signoff cannot take, the unmet stretch rows, the
low-gain mode, which is not built, and the later work on decision noise, the
calibration's own rows and the drawing of the other blocks.
