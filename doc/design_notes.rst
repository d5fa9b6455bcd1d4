Design notes
============

Each note records a failure met while designing, its cause and its fix.
Figures are from the schematic, simulated with ``signoff sim`` or with the
same kit models in ngspice directly.

First sizing: gain too high, match too poor
-------------------------------------------

The first inverter (NMOS 140/0.13 um, PMOS 200/0.13 um, 7 kohm feedback) gave
26.8 dB of gain, S11 of -6.6 dB and a noise figure of 3.9 dB at tt with an
ideal series capacitor. The inverter alone gave 22 dB, because its output saw
only the 1 kohm of the two drain resistances, and the real part at the gate
was 117 ohm against the 41 ohm that the match needs. Smaller devices in
strong inversion lowered the gain but raised the noise figure above 5 dB.

The fix was a low load on the inverter output that is not a noise source of
its own at the input: the buffer's gate bias resistor (rppd, about 350 ohm to
vdd) behind an 8 pF coupling capacitor. No DC flows in it. The gain of the
inverter then follows gm times that resistor, near 13 dB, and a 1.2 pF shunt
capacitor at the gate sets the match's loaded Q near 3. With a 14 um rppd
feedback resistor this gave 21.7 dB and 2.2 dB with ideal bank and bias.

Noise of the kit buffers reaching the bank switches
---------------------------------------------------

With the bank bits driven straight from ``sg13g2_buf_2``, the noise summary
showed the output PMOS of the buffer on b3 as the second largest contributor
(11.5 percent of the output noise), coupled through the gate capacitance of
the 80 um switch. A 200 kohm rhigh resistor in series with each switch gate
filters it (time constant of a few ns against the 100 ns settling budget).

Replica ratio and the inverter current
--------------------------------------

A PMOS replica of one finger at 10 uA gave 440 uA in the inverter instead of
380 uA, because the inverter PMOS runs at about 0.75 V of drain-source voltage
against the diode's 0.45 V. The replica was widened to 7.7 um (ratio 26),
which gives 380 uA and 551 uA from vdd at tt with the calibration blocks off.

Bank range
----------

A first bank of 160 fF units put the match's optimum below code 0 at tt. With
70 fF units the optimum was beyond code 15. The wcs and bcs capacitor corners
move the optimum by about six codes each way, so the first cut's bank was
3.2 pF fixed plus 90 fF units, with the optimum near code 0 to 4 at ss_hot
and ss_cold and near code 12 to 15 at ff_cold. That left the ends of the bank
at four corners and crossings, and the note "Bank range and centring" below
gives the bank that replaced it.

Loop-gain probe sign
--------------------

The first version of the Tian probe took the current ratio with the wrong sign
and gave a unity-gain frequency 26 percent high on a test loop with a known
answer (a VCVS of gain 100 driving an RC through 1.1 kohm). With the ratio of
the probe current to the rest of the injected current taken as it is, the
probe matches the known loop gain at 1 MHz, 1 GHz and 10 GHz.

Length of the calibration transient
-----------------------------------

The first power-up deck (6.9 us, 50 ps steps, Gear, reltol 1e-4) had not
finished after 20 minutes at tt. The whole circuit has about 180 PSP devices,
and each Newton iteration took about 2 ms. Three causes were found by timing
1.2 us of the same deck:

* XSPICE sets trtol to 1 in any deck with the logic. ``set xtrtol=7`` in the
  ngspice start-up lines restores the usual 7 (245 s down to 176 s).
* A 100 ps step limit is enough at 403.5 MHz (176 s down to 137 s), and
  reltol 1e-3 in the transient decks only (137 s down to 80 s).
* With a 100 ps step Gear damps the match and reads the tone gain 0.4 dB
  under the small-signal gain. The trapezoidal rule at the same step reads it
  within 0.05 dB, and is no slower.

The forced sweep of the calibration bench was also cut from 3 to 2 clock
cycles a code. The two code pins that only copied the bank lines through kit
buffers were dropped, and the code pins now are the bank's drive lines.

Reading the swept gain
----------------------

Peak-to-peak and rms readings of the tone over a 15-period window scattered by
0.2 to 0.4 dB from code to code, in a pattern that repeated every third code.
The window start moves by a third of a period from one code to the next, and
at about 25 time points a period the trapezoid sums over uneven steps depend
on that phase. The bench now fits a sine of the tone's frequency, an offset
and a linear drift to the simulator's own time points of each window by least
squares. The swept gains at tt then lie on a smooth curve within about
0.03 dB.

One analysis per process with d_cosim
-------------------------------------

A second analysis in the same ngspice process ends with "This VVP simulation
has already run and can not be reused" and then hangs, and a control block
that does not end in ``quit`` runs the transient again. Every deck with the
logic runs one transient and quits, and the calibration bench runs its
small-signal decks in processes of their own, without the logic.

Fast-settle switch at ss_cold
-----------------------------

The first full run missed the start-up row at ss_hot (1210 ns) and ss_cold
(1730 ns) against 1000 ns. The PMOS gate of the inverter and vbp sit near
0.55 V at ss_cold, so the 1/2 um transmission gate across the bias resistor
barely conducted, and the gate error still was 4 mV when fast fell. A 4/8 um
gate, a 27 kohm bias resistor (the least that keeps its noise under 0.1 dB)
and a 2.5 pF coupling capacitor bring ss_cold to 610 ns. The larger switch
and smaller capacitor cost 0.15 dB of gain and 0.05 to 0.08 dB of noise
figure.

Hold pulled by the comparators
------------------------------

Each comparator's input pair (60/1 um PMOS) puts about 0.25 pF on det and on
hold, and the shared tail couples the two. With the comparators in place of
the first stand-in load, a 250 mV fall of det moved the 0.73 pF hold by
34 mV, so a floating hold follows det by about 15 percent and the comparators
see only 85 percent of each difference. The hold capacitor was raised to
2.9 pF and the switch to 9.6 um (dummy 4.8 um), which cuts the coupling to
about 4.5 percent (11 mV for the same fall). Acquisition in 20 ns then reads
0.115 mV at tt against the 0.1 mV budget.

Comparator offset
-----------------

Eight mismatch samples of the comparator bench at tt put the trip points of
the first cut between 1.0 and 5.5 mV (three sigma about 3.3 mV against the
2 mV budget). Shifting single gates by 10 mV showed the latch's cross-coupled
PMOS pair (2/0.2 um) as the largest part (about 1 mV sigma), then the NMOS pair
(0.6 mV) and the input pair (0.4 mV). A larger PMOS pair alone weakened the
regeneration so that some samples never decided, so the pairs were resized
together.

The latch's tail switch (0.5/1 um) now also limits the tail current, so the
latch's input pair integrates near weak inversion before the cross pairs
conduct. Referred to the input, the cross PMOS pair's weight fell from 0.2 to
0.06 and the NMOS pair's from 0.05 to 0.02. Decisions take 6 to 15 ns instead
of 1 to 2 ns, inside the 25 ns half clock. Two attempts were recorded, each on
the same 8 seeds with ``signoff sim signoff/alrim.toml comparator --corner tt
--samples 8``:

* Latch input pair 24 um wide and preamplifier loads 20 percent longer (gain
  4.5): three sigma 1.7 to 2.0 mV, but the settled kick onto a floating hold
  rose to 0.03 to 0.04 mV (peak 0.36 to 0.58 mV), because the latch's reset
  pulled the preamplifier outputs down by 0.23 V through the larger pair. The
  longer loads also left the cascodes only 0.12 V at ss_hot.
* Latch input pair 12/1 um, the first cut's loads, cross pairs 4/0.4 and
  2/0.8 um and weak resets (0.3/4 um) of the latch's middle nodes: three
  sigma 1.95 mV at 0.3 V common mode and 2.1 to 2.4 mV at 0.15 and 0.45 V,
  settled kick 0.004 to 0.008 mV (peak 0.13 to 0.17 mV). This is the design
  now.

Offset and kickback pull against each other. A third attempt needs more than
a resize, such as a latch reset that does not pull on the preamplifier
outputs, so the item stays open with the second attempt's figures. At ss_hot,
ss_cold and ss_hot_bcs the comparator bench reads a trip point of -8 mV at
0.45 V common mode, from a "better" decision at the first strobe 280 ns after
cal_en rises. The first cut's sizes make the same first decision in a
shortened copy of the deck, so it points to the bench's first strobe coming
before the bias has settled at that common mode, not to the latch. The bench
now reads its decisions from the second strobe on, and a rerun at ss_hot
(``signoff sim signoff/alrim.toml comparator --corner ss_hot``) reads trip
points of 3.5 to 4.0 mV at all three common modes, with one decision out of
order at 0.45 V. The calibration's own mismatch row held with a shortfall of at most 0.048 dB on
its 8 samples in the CI run at commit 301d83f.

Run times
---------

In the ``.ci/run`` on a clean clone at commit ac35efd (8 cores, ``signoff
run -j 8``, 16 long transients side by side), each calibration transient of
5.2 us took 220 to 309 s on one core (ss_hot was the longest), and each
power-up transient of 6.9 us took 272 to 381 s. The whole ``.ci/run`` took
10 min 55 s. Alone on the machine the tt transient took about 3 min.

With five corners, the extracted core, the longer sequence and the faults,
the ``.ci/run`` on a clean clone at commit 301d83f took 22 min 45 s with an
empty HOME. The two configurations ran side by side. The main configuration's
rows took 1050 s and its circuit fault 294 s more (one power-up transient at
tt in a copy of the project); the core's configuration took under a minute.
Each calibration transient of 6.55 us took 273 to 331 s with every core busy,
so 7 of the 13 missed the 5-minute aim, and each power-up transient of 7.3 us
took 305 to 353 s. Mismatch samples of ``cal`` run no small-signal decks and
finished in 273 to 331 s.

With the model bench, the logic bench, the flow and the two new faults, the
``.ci/run`` on a clean clone at commit 88e193b took 21 min 39 s with an empty
HOME, 114 checks passed and none failed, and both configurations ended in
SIGNOFF PASS. The main configuration's rows took 977 s and its three faults
299 s, and the core's configuration about a minute. Each calibration
transient took 285 to 319 s (9 of 13 over the 5-minute aim), each power-up
transient 299 to 331 s, and the model bench 42 to 48 s a corner.

Second calibration after a new reset
------------------------------------

The power-up deck pulses rst_n again after done. In the first cut both runs
chose code 8 at tt, but 5 and 3 at ss_hot, 3 and 2 at ss_cold and 12 and 10 at
ff_cold. The cause was the hold's acquisition (see the next notes): the first
tracks left hold tens of millivolts short of det, so the sweep's decisions
depended on the state that the first run left behind. With the hold pretracked
and the stronger detector buffer, both calibrations of ``system`` choose the
same code at all five corners.

Crossings of the corners
------------------------

The shortest bench of each analog block was run once by hand, outside CI, with
``make crossings`` (the configuration ``benches/crossings.toml``) on the
extracted core at five crossings that the specification's ranges allow: ff at
85 C and 1.08 V with typical passives (ff_hot_low) and with wcs passives
(ff_hot_low_wcs), ss at -20 C and 1.08 V with bcs passives (ss_cold_bcs), and
sf and fs at 27 C and 1.2 V. The power-up deck ``system`` was not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - Noise figure (dB)
     - Code (first, last)
     - Best swept code (small signal)
     - Shortfall (dB)
     - Detector slope (mV/dB)
   * - ff_hot_low
     - 22.76
     - -23.4
     - 2.80
     - 8 (5, 12)
     - 8 (8)
     - 0.000
     - 20.2
   * - ff_hot_low_wcs
     - 23.10
     - -20.7
     - 2.73
     - 5 (5, 6)
     - 5 (5)
     - 0.000
     - 24.8
   * - ss_cold_bcs
     - 22.78
     - -20.1
     - 2.21
     - 11 (9, 14)
     - 10 (10)
     - 0.045
     - 19.6
   * - sf_typ
     - 23.61
     - -21.0
     - 2.31
     - 7 (6, 9)
     - 6 (8)
     - 0.047
     - 23.5
   * - fs_typ
     - 23.44
     - -23.0
     - 2.34
     - 7 (6, 9)
     - 6 (8)
     - 0.030
     - 23.9

* ``cal``: every row that cal covers holds at the crossings, and the
  best code lies within codes 5 to 10. Hold ends every track within
  0.03 mV of det, and det at the strobe is within 0.62 mV of its settled
  value (the open item of the notes above).
* ``stab``: its figures from this run read each crossing's phase from the
  sweep's first point, not from DC, and are not given; the crossings with the
  bonded input below give the present design's margins.
* ``detector``: the hold's acquisition error after 20 ns is 0.009 to
  0.025 mV, ripple at most 0.055 mV and settling 63 to 71 ns. Its slope at
  the bench's fixed 79 mV point is 11.8 to 18.1 mV/dB, which is not the
  operating point any longer (see the detector note).
* ``comparator``: decisions take at most 12.2 ns. At ff_hot_low, ff_hot_low_wcs
  and sf_typ the bench read the first-strobe trip point of -8 mV at 0.45 V
  that the comparator note describes (these crossings were not rerun once the
  bench skipped its first strobe), and otherwise 2.5 to 4.5 mV. At the two
  ff crossings the settled kick onto a floating hold reaches 0.07 and 0.12 mV,
  against 0.01 mV or less at the other corners.

Drawing the core in Magic
-------------------------

The layout script met these failures on the way to a clean ``signoff run
signoff/alrim_core.toml``:

* In batch Magic, ``findlabel`` on a freshly loaded generator cell kept a
  stale box and gave wrong pin positions. The script now resets the box with
  ``box values 0 0 0 0`` after ``load``.
* A helper procedure named ``label`` replaced Magic's own command, which the
  kit's generators call. It is now ``port_label``.
* The shunt capacitor was once drawn with its plates swapped. The first
  cap_cmim terminal is the top plate, and every capacitor of the core now has
  the gate on its top plate and the middle nodes, rf_in, gp and vss on the
  bottom plates, as in the schematic.
* The rf_in pull-down and the bit 0 pull-down came out 0.5 and 0.75 um short,
  because Tcl divided two integers when a length was split into segments.
* EXTBlock added over neighbouring resistor segments left 0.12 um gaps
  (EXTB.b). The GDS fix-up closes gaps under 0.32 um.
* The kit's MOS generator put the guard ring too close to the gate when the
  contacts are on one side only (pSD.i, pSD.j), which ``set_y_to_guard``
  mends, and its gate via broke M2.b on 0.5 um fingers, so the small
  fast-settle devices take their own via above the contact row.
* A narrow Metal5 notch where the feedback resistor's lead met the NMOS gate
  row broke M5.a, and a reused variable name shorted the feedback resistor to
  gp in LVS.
* Listing alrim_bias, alrim_buffer and alrim_detector as cells of the core's
  configuration failed core_stability, because a listed cell with no layout
  is not measured in a configuration of kind analog. The stab deck's other
  cells now come in through ``[spice] include`` as schematics.

Measuring the layout rules
--------------------------

The rule script's wide-metal check first found no pair of two wide lines,
because a separation check of a layer against its own wide part shields the
pairs in KLayout's region API. The wide parts are now checked against each
other and the rest of the layer against the wide parts. Growing the substrate
ties by a Minkowski sum took 40 to 70 s for each radius on the kit's I/O cells,
and plain sizing plus a disk at each nearby tie corner gave the same area to
within 9 square database units in 15 random trials, in 0.75 s. An early crash
first exited with 1, the code of a violation, and now exits with 2.

Noise figure at ss_hot_bcs
--------------------------

The first cut gave 3.53 dB at the best code at ss_hot_bcs (ss, 85 C, 1.08 V,
bcs passives) against the 3.5 dB row. A sweep of all codes with the kit models
in ngspice directly put 17.8 percent of the output noise power in the buffer
(the follower, its sink and its 350 ohm gate-bias load), 14 percent in the
inverter, 8.4 percent in the feedback resistor, 9.2 percent in the coil and
about 4 percent in the bank's resistors and switches. The bcs rppd
(234 ohm a square against 260) lowers both the load and the inverter's gain.

The fix is more gain ahead of the buffer. The load went from 4/5 um to
4/10 um of rppd (about 650 ohm) and the feedback resistor from 14 to 26 um
(about 13.5 kohm), which keeps the match. The same kind of sweep gave 3.04 dB
at ss_hot_bcs on the schematic with the bank of the next note and the shunt
capacitor still at 28.3 um, and the inverter then carries the largest share
(MP 10.7 percent, MN 6.8 percent) with the buffer at 9.2 percent.

The gain at ff_cold rose from 21.1 to 24.0 dB (CI run at commit 301d83f). A two-tone transient of the
extracted core with the buffer into 200 fF, run by hand at ff_cold and code 8
with tones of -31 dBm each at 401 and 402 MHz, gave IM3 39.8 dB below the
tones, so IIP3 is -11.1 dBm at 23.9 dB of gain (the first cut: about -6.5 dBm
at 21 dB). The row is -15 dBm, so the 3 dB margin of the plan holds by 0.9 dB,
and the gain should not rise further.

Bank range and centring
-----------------------

Runs of all codes at ss_hot with only the capacitor corner moved to bcs moved
the best code from 2 to 14, while moving only the resistor corner changed the
gain and hardly the code. The MIM corner (plus or minus 10 percent on every
cap_cmim, the shunt capacitor included) sets the range that the bank must
cover. The units grew from 90 to 216 fF (12 um squares), the switches to 15 um
a unit in 7.5 um fingers, and the pull-downs keep their 80 ns with the unit.
Every capacitor now has its top plate on the gate, so that the bottom plates'
parasitics load rf_in and the middle nodes instead.

On the schematic, with no wire loads, the best codes at the five corners and
the crossings spanned 5 to 12 with a 33 um fixed capacitor. The first
extraction narrowed and lowered the span to codes 2 to 6: the gate carries
168 fF and rf_in 99 fF of wiring, and the gate couples to the bits' middle
nodes. Sweeps of the extracted netlist with the shunt and fixed capacitors
resized by hand gave the final values. A 22 um shunt capacitor (0.73 pF, down
from 1.2 pF) both centres the bank and improves the match, so that the best
code's S11 is under -18 dB at every corner and crossing.

Hold acquisition and the first codes
------------------------------------

In the first cut the hold started the sweep far from det, and det's 0.6 pF
shared its charge with the 2.9 pF hold at every track. Two changes were made:

* Code 0 goes on with cal_en at the start of the bias wait, the wait doubles
  to 16 cycles, and hold tracks det for its last four cycles. Code 0 is
  judged 1.0 us after the supply reaches 90 percent, and done rises at
  3.31 us.
* The detector's output buffer runs at 120 uA instead of 40 uA while cal_en
  is high (its tail, pair and mirror three times as wide). Acquisition in
  20 ns fell from 0.115 to 0.0125 mV at tt in the ``detector`` bench, and
  hold ends every track within 0.06 mV of det at every corner.

det at the strobe still differs from det of the same code at the end of its
forced step. Three recorded attempts at ss_hot, the worst corner for it:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 0 (mV)
     - Code 4 (mV)
     - Code 8 (mV)
   * - Pretrack and the longer wait
     - +0.73
     - -0.53
     - -2.68
   * - Bit 3's gate resistor 100 kohm, forced code 0 held 300 ns
     - +0.69
     - -0.52
     - -0.80
   * - fast falling after four cycles of the wait instead of eight
     - +0.53
     - -0.45
     - -0.66

The first row is from the full run after the layout was drawn, the others
from ``signoff sim signoff/alrim.toml cal --corner ss_hot``. The third run also
had the detector's smaller input coupling (next note), and the comparator was
being resized while the three runs were made, so they differ in it too. The
third attempt was taken back: in the full run that followed, the start-up row
failed at ss_hot (2130 ns) and ss_cold (1530 ns) against 1000 ns. The
likely cause is the PMOS gate's coupling capacitor still charging when fast
fell at the slow corners; the waveform was not examined further, and the
design keeps fast high for eight cycles. Bit 3's switch
(120 um) turned on through 250 kohm at the wcs sheet resistance, a time
constant of about 75 ns. A transient of the extracted core's 7 to 8 step at
ss_hot gave a gain error of -0.032 dB 100 ns after the step with 200 kohm and
-0.003 dB with 100 kohm, for 0.03 dB more noise figure at ss_hot_bcs. A
70 kohm resistor cost 0.06 dB and 50 kohm on bit 3 with 100 kohm on bit 2
0.12 dB, so bit 2 keeps its 200 kohm. The remaining error at code 0 decays
over about a microsecond across the first codes, which points to the
calibration blocks' own settling after cal_en rises. Its effect on the choice
is small (0.7 mV is about 0.03 dB at the detector's slope), and the item stays
open with these figures.

Detector slope at the new gain
------------------------------

With 3 dB more gain, rf_out carries 124 to 160 mV at the calibration tone, and
the detector neared the top of det (about 400 mV, set by 10 uA in 40 kohm).
The fitted slope of the forced sweep fell to 12.5 mV/dB at ss_cold. A scratch
run of the detector alone over 63 to 200 mV showed the slope above 15 mV/dB
only between about 80 and 140 mV at the corners. The input coupling C1 and its
replica C4 went from 5.2 to 3.9 um, which divides rf_out by about 0.7 into
the detector's gate and moves every corner into that range. The detector
bench's fixed 79 mV point is no longer the operating point, and its slope
there (11.8 to 18.1 mV/dB at the crossings) is not the figure that counts.

A circuit fault that stab cannot show
-------------------------------------

The circuit fault was first aimed at the stab deck, the shortest bench with a
row. Slips tried there all raised the phase margin: the buffer's load at ten
times its length (98 degrees at ff_cold), the buffer's coupling capacitor at a
tenth of its side (98 degrees) and the bias replica at ten times its width
(93 degrees), each read, as the deck then read, from the phase at 100 kHz and
not from DC. The loop keeps its margin because the inverter's output pole
dominates. The planted fault is the replica's dropped decimal point, which
raises the receive current to about 2.9 mA at tt, and it is aimed at the
receive-current row of ``system``, which runs at tt alone.

Start-up read during the sweep
------------------------------

After bit 3's gate resistor was lowered, the start-up row read 1530 and
2130 ns at ss_cold and ss_hot against 1000 ns, with fast high for four cycles
and again with eight. The deck searched for the last 10 ns window before 3 us
in which the PMOS gate's error exceeded 1 mV, and that window now fell on a
bank edge of the sweep (code 4 at 1.6 us, code 8 at 2.2 us). A rerun of the
power-up deck at ss_cold on the schematic, with the gate error averaged over
exactly four periods of the tone, showed the bias within 1 mV about 110 ns
after the supply reached 90 percent, 0.4 mV or less through the bias wait,
and single blips of 0.33 and 0.72 mV in the 10 ns after the edges of codes 4
and 8, where the bank steps the gate and the coupling capacitor carries the
step to the PMOS gate. The PMOS gate also carries the tone, 39 mV peak to
peak. The search now stops at the sweep's first code step (1.15 us), so a
bias that has not settled by then still reads over the row, and bank edges
no longer count as start-up.

Model against the transistors' two tones
----------------------------------------

The model's cubic term is read from two-tone transients of the transistors,
with the extracted core, at the code of highest gain of each corner. The
model bench runs tones of -40 and -35 dBm available at 401 and 402 MHz in
turn at a 50 ps step, leaves out the first 0.2 us while the bias settles on
the rectified tones, and fits the phasors at 400 to 403 MHz at the gate and
at rf_out over the next 1 us. Each product against its own tone gives
k3 = 4/3 (product / tone) / (a1 a2), where a1 and a2 are the tones at the
gate. At each level the side with the larger product is kept, as its
magnitude with the sign of its real part, and the two levels are combined as
the geometric mean of their magnitudes, which is the mean of their intercepts
in dB. The bench fails unless the larger product rises by 2.5 to 3.5 dB per
dB of tone between the two levels (``im3_slope``), so k3 is only taken where
the products are third order. The model's IIP3 (``iip3_dbm``) still comes
from its own two-tone transient at -31 dBm a tone.

The cubic term used to come from the gain at a single tone of -45 and of
-25 dBm at 403.5 MHz. That difference is not a third-order figure. At
ff_cold the two gains differ by 0.03 dB, which gives -0.95 per V2 where the
products give 3.11 per V2, and it put the model's IIP3 at -0.35 dBm. At
ss_cold it gives -9.39 per V2 where the products give -5.75 per V2. The
single-tone runs were printed beside the two-tone figure for a while and are
no longer run (see the run time with sleep below).

``make twotone`` runs the transistors' two-tone bench
(``benches/twotone.tcl``) and the model bench at ff_cold and ss_cold:

.. code-block:: sh

   signoff sim benches/hand.toml twotone --corner ff_cold,ss_cold -j 2 --samples 0 --out build/twotone
   signoff sim signoff/alrim.toml model --corner ff_cold,ss_cold -j 2 --out build/twotone_model

The two-tone bench reads three levels at a 20 ps step after 0.6 us of
settling. Every IIP3 below is referred to the available power of one tone.
The figures are from ``make twotone`` on the circuits of commit b807a19,
which no later commit changes; the target was not run again after its levels
were put side by side.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Source
     - Tones (dBm)
     - IM3 slope
     - IIP3 (dBm)
   * - ff_cold, 12
     - transistors, extracted core (two-tone bench)
     - -41, -38, -35
     - 2.89
     - -6.02, -5.83, -5.69
   * - ff_cold, 12
     - transistors, extracted core (model bench)
     - -40, -35
     - 2.91
     - -5.77, -5.54
   * - ff_cold, 12
     - model, k3 = 3.11 per V2
     - -31
     -
     - -5.47
   * - ss_cold, 6
     - transistors, extracted core (two-tone bench)
     - -41, -38, -35
     - 3.21
     - -7.30, -7.45, -7.95
   * - ss_cold, 6
     - transistors, extracted core (model bench)
     - -40, -35
     - 3.26
     - -7.22, -7.90
   * - ss_cold, 6
     - model, k3 = -5.75 per V2
     - -31
     -
     - -7.64

The model lies within 0.6 dB of every transistor reading at both corners.
At tt, ss_hot and ss_hot_bcs the model bench
(``signoff sim signoff/alrim.toml model --corner tt`` and so on) gives a
model IIP3 of -5.03, -6.65 and -6.59 dBm, with IM3 slopes of 3.10, 3.24 and
3.13 on the transistors. A run of the two-tone bench with tones of -45, -40
and -35 dBm gave -7.61 dBm at -45 dBm at ff_cold and -6.31 dBm at ss_cold,
1 dB or more off the other two levels, so the levels start at -41 dBm.

ngspice's floor was checked on both sides at ss_cold. The model's two-tone
with k3 set to 0 reads products at -187 dBV, against -60 dBV with
k3 = -9.39 per V2. On the transistors, a deck of the model bench's tones run
in ngspice with the model bench's ss_cold header reads products at -177 dBV
with tones of -70 dBm, where a cubic of the same intercept would give
-182 dBV, and at -92 dBV with tones of -40 dBm, so the products that set k3
lie more than 80 dB above the floor. In decks of the same form a 50 ps step moved
the intercept by less than 0.2 dB against 20 ps, and the intercept moved
by 0.1 dB or less between 0.2 and 0.4 us of settling.

A buffer fault that moves the model
-----------------------------------

The fault that moves a figure of the model is planted in alrim_buffer, which
stays a schematic. Its first form lost a digit of the follower's sink width,
and its second drew the sink 20 um long instead of 2 um. With the cubic term
taken from two tones, the second form made the model bench stop at tt: the
buffer then clips at -40 and -35 dBm a tone, the products rise 1.99 dB a dB,
and the bench refuses a cubic term from them, so the row failed without a
figure. Sinks 4 and 6 um long gave slopes of 3.61 and 3.66 at ss_cold, also
refused. The fault now gives the sink the five fingers of the replica's sink
instead of twenty, about 50 uA, which keeps the products third order (slopes
of 2.92 to 3.17) and moves the model's IIP3 to -28.35, -24.81 and -24.10 dBm
at ss_cold, tt and ff_cold against the -15 dBm row (``signoff sim
signoff/alrim.toml model`` on a patched copy at commit b807a19). The bench
takes about three minutes a corner.

Noise temperature of the antenna
--------------------------------

The antenna resistor of the small-signal decks was given temp=16.85 so that
it would make its noise at 290 K. A one-resistor deck at -20, 27 and 85 C
showed ngspice 45 placing it at 317 K at every circuit temperature, and at
313 K with temp=-10.15 and tnom=50, so the instance temp is an offset from
tnom. The source's noise was 9 percent high, so every noise figure read low:
2.29 dB instead of 2.45 dB at tt and code 8 on the extracted core (``ac``,
``signoff sim signoff/alrim.toml ac --corner tt`` before and after). The
antenna is now noiseless in ``ac.sp``, in the curves bench and in the
technique bench, and its 290 K noise is added as 4kT0Rs times the squared
gain from its EMF to rf_out. Earlier noise figures in these notes were read
with the antenna at 317 K.

Release run
-----------

``signoff run signoff/alrim.toml --release -j 8`` was run once, at commit
f746595, with every part of the specification built. Its last line was::

    SIGNOFF PASS alrim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

All 18 row checks passed at every corner and on the 8 mismatch samples, and
the three faults of the configuration were caught (fault_circuit by
rx_current, fault_circuit_model by iip3, fault_logic by logic_bench). The
rows took 840 s and the faults 308 s on 8 cores. The stretch rows of 24 dB of
gain and 2.5 dB of noise figure were missed, at 21.92 dB and 3.34 dB worst
(ss_hot_bcs). The design's own items in ``signoff/pending`` are not rows of
signoff and did not stop the release.

Clock uncertainty in the flow
-----------------------------

A first constraint file for the stock OpenROAD flow gave the 50 ns clock a
0.25 ns uncertainty. OpenSTA applies it to hold as well, so the clock-tree
step inserted 40 hold buffers into a block of about 160 cells at 20 MHz. The
uncertainty was removed, leaving the 5 percent derate and the flow's 0.1 ns
hold margin as the only margins, and repair then inserted no hold buffers.
The hold slack is 0.181 ns at the fast corner.

Replica beside the inverter
---------------------------

The bias's PMOS replica was one 7.7 um finger, diode-connected, so its
drain-source voltage was its own gate voltage, about 0.55 V, while the
inverter PMOS sees vdd less the NMOS gate voltage. At L = 0.13 um in weak
inversion that difference moved the inverter current from 270 to 445 uA over
the five corners (operating point on the schematic), and the single finger
gave 3.5 percent of current at one sigma on eight mismatch samples.

The replica is now six fingers of the inverter's own 6.25 um geometry in
alrim_core, beside the inverter PMOS, and alrim_bias sinks a mirrored current
from its drain. A small servo (an NMOS pair of 10/1 um on a 4.6 uA tail with a
PMOS mirror, 2 pF from vbp to vdd) drives vbp until the replica's drain sits at
the inverter's output, which it reads through 200 kohm so that the tone stays
off the servo. Broken at vbp, which both of its paths pass (through the
replica to rep, and through the inverter to out), the servo's loop has 51.2 to
57.2 dB of return ratio at DC, crosses unity at 32 to 55 MHz, and has 42.8,
47.9, 43.9, 38.4 and 45.4 degrees of phase margin at tt, ss_hot, ss_cold,
ff_cold and ss_hot_bcs, short of the project's own 45 degrees at three of
them (``signoff sim signoff/alrim.toml stab`` at commit f19b780, extracted
core). The circuit was not changed for it, and the row stands in
``signoff/pending``.

The first sinks were single fingers of 6 and 14 um on the 1 um reference
diode. Their narrow-width mismatch with the diode gave 13 percent more
current than the ratio in the replica's sink and 20 percent more in the
follower's, and more again at ss_cold. Both are now fingers of the diode's
own 1 um width, which brings every corner within 1.7 percent of tt.

Receive current and linearity
-----------------------------

With the current held, the inverter's gm rises by about 40 percent from
85 C to -20 C, and so does the gain. The model bench on the schematic then
read an IIP3 of -15.8 dBm at ss_cold, with the replica's sink at six units
and the follower's at 14, against the -15 dBm row. The follower dominated:
18 units of sink alone raised ss_cold to -13.0 dBm. The current budget (mean
plus three sigma under 0.6 mA at tt) does not allow both, so the replica's
sink went to five units (about 265 uA in the inverter) and the follower's to
20 units (200 uA). The model then read -11.1 dBm at ss_cold and -5.1 dBm at
ff_cold, and the noise figure at ss_hot_bcs rose from 3.20 to 3.31 dB at the
best code (both on the schematic).

Filter of vbn at ss_cold
------------------------

vbn's 200 kohm and 2 pF filter is shorted while fast is high, so that the
follower's sink settles within the bias wait. A 1 um NMOS switch alone left
vbn 31 mV low when fast fell at ss_cold in a power-up run of the receive path
alone, because its gate drive is only vddd less 0.6 V there, and vbn then
crept up with the filter's 0.8 us. A transmission gate of 2 um devices still
left 2 mV in the power-up deck, and one of 8 um devices leaves 0.3 mV. vbn is
then within 1 mV of its final value 310 ns after the supply reaches
90 percent at ss_cold (power-up deck on the schematic).

Bank for the bonded input
-------------------------

The kit's ESD pair (about 30 fF each at 0 V) and 50 fF of pad at rf_in moved
the best code of the 216 fF bank down by about four codes, and 0 and 150 fF of
pad moved it by about three codes each way. On the schematic with the pad the
best code spread from 6 at ss_cold to past 15 at ff_cold and ss_hot_bcs, so
units of 1.6 times the area (15.2 um, about 350 fF) with their switches and
pull-downs scaled were tried first.

The scaled pull-downs were then a noise source: bit 3's resistor alone was
7 percent of the output noise power at ss_hot_bcs on the schematic, because
an on bit's pull-down loads rf_in. An NMOS switch in series with each
pull-down, driven from the bit's own inverse, now opens it while the bit is
on, which brought the noise figure at ss_hot_bcs from 3.44 to 3.20 dB at
code 10 on the schematic. A first version with the switch and no resistor
made every off unit a 350 fF shunt at the gate and gave 5 to 6 dB of noise
figure, so the resistor stays in series.

The feedback resistor and the gate shunt were traded against the match
with estimated wire loads of the redrawn core at the gate and rf_in. A
21 kohm feedback resistor lowered the noise figure at ss_hot_bcs to 2.96 dB,
but with the 0.73 pF shunt the best S11 reached only -12.7 dB at ss_hot.
16.6 kohm with a 0.55 pF shunt gave at least -16.9 dB at the best code of
every corner on the schematic.

On the extracted core the larger units had the opposite fault. The redrawn
core's middle nodes carry 45 to 208 fF of wiring (bit 0 to bit 3), so an off
bit leaves that much shunt at the gate, and turning a bit on removes it while
it adds the bit's series capacitance. The two effects pull against each
other, and the steps of the larger units overshot: with a 1.1 pF fixed
capacitor the best codes lay within 1 to 8 and only two codes met -10 dB at
tt. Units of 216 fF with 15 um of switch a unit, their switched pull-downs
and the same 1.1 pF fixed capacitor put the best codes of the five corners
within 5 to 12, of the crossings within 8 to 9, and with 0 and 150 fF of pad
within 4 to 12, with the best S11 at least -14.6 dB in every case (scratch
sweeps of every code on the extracted core).

Stretch rows with the current held
----------------------------------

The stretch rows ask for 24 dB of gain and a noise figure of 2.5 dB at every
corner. Three attempts were recorded on the extracted core at commit 02f1959
with the same benches, the best code by small-signal gain at each corner,
and the model's IIP3 beside them (scratch copies of the schematics of the
other cells, ``signoff sim`` of a sweep of every code with .noise at the best
one, and of ``model``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain, worst to best (dB)
     - Noise figure, best to worst (dB)
     - IIP3, worst (dBm)
   * - 1: the design (buffer load 650 ohm)
     - 21.83 (ss_hot_bcs) to 23.75 (ss_cold)
     - 2.14 (ff_cold) to 3.08 (ss_hot_bcs)
     - -9.81 (ss_cold)
   * - 2: buffer load 810 ohm
     - 22.40 to 24.23
     - 2.12 to 3.01
     - -10.63 (ss_cold)
   * - 3: buffer load 970 ohm
     - 22.84 to 24.57
     - 2.19 to 3.19
     - -11.04 (ss_cold)

Each attempt keeps the 3 dB of margin on the IIP3 row, and none reaches
24 dB at ss_hot_bcs, tt or ss_hot, or 2.5 dB at ss_hot or ss_hot_bcs. Half
as much load again raises the gain by only 0.9 dB at tt, and it moves the
best code and the match at the hot corners, where the noise figure rises.
Earlier attempts on the schematic with a 21 kohm feedback resistor reached
2.96 dB at ss_hot_bcs. At 85 C with the coil's 0.73 dB the noise figure of 2.5 dB
leaves 1.8 dB for the amplifier, against 2.3 to 2.4 dB in these attempts,
so both stretch rows stay printed as unmet.

det at the strobe after a bank step
-----------------------------------

With the redrawn core and the ramped reference, det at the strobe of code 0
is within 0.2 mV of its settled value at every corner, so the bias settles
before the first decision. The codes at which a higher bit turns on read
lower: -5.75 mV at code 4 and -2.49 mV at code 8 at ss_cold, -4.20 and -2.86 mV at ss_hot, -1.05 and -1.19 mV at tt, and within 0.33 mV at ff_cold and ss_hot_bcs (``cal`` on the extracted core). At ss_cold det
dips by about 38 mV some 50 ns after the edge of code 4, where bits 0 and 1
turn off and bit 2 turns on through its gate resistor, and recovers with the
detector's two-pole filter, still 5 to 6 mV short at the strobe.

The servo of the bias reads the inverter's output, so a first guess was that
it carried the step into vbp. A scratch run at ss_cold with the servo's
reference held by transmission gates from the end of the bias wait to the end
of calibration read -6.46 mV at code 4 and -2.58 mV at code 8, no better, and
-8.56 mV at code 0, because the held reference lagged the output. It was not
kept. Calibration still lands within one code of the best swept code at every
corner, with a shortfall of at most 0.075 dB at the corners and on the
mismatch samples, and the item stays open in ``signoff/pending`` against the
plan's 0.1 mV.

Shared includes in command benches
----------------------------------

The pad's include names the project's root as ``$ROOT``, as every deck does.
The calibration and model benches write their own decks and run ngspice
themselves, where ``$ROOT`` was not set, and the first calibration run at
every corner failed with "Cannot read environmental variable ROOT". The
benches' shared runner now sets it to the project's root before each run.

Wire resistance of the drawn core
---------------------------------

Capacitance-only extraction is the sign-off, and the layout script counts the
input path's resistance by hand. A first run of the calibration at ss_hot_bcs
with the core's wire resistance extracted too (``make rc``) read a noise
figure of 3.98 dB against 3.18 dB capacitance-only, and 20.39 dB of gain
against 21.74 dB. The output noise was nearly the same, so the loss was in
gain. A solve of the extracted resistor network gave 36.8 ohm from the vss
port to the inverter NMOS's sources and 16.0 ohm from vdd to the PMOS's,
which degenerate their gm, and 50 to 80 ohm in series with the gate's shunt
capacitor to vss. The sources ran up single-cut via stacks onto 0.4 um
tracks, the vss port was labelled at the far end of the bank, and the shunt
capacitor reached vss through one via and a 0.6 um Metal4 path round the
bank.

The sources are now strapped along their tie and ring with via arrays onto
2 um vss and vdd tracks, vss is labelled beside the inverter, the shunt
capacitor's plate reaches a 3 um vss path through a via array, and the PMOS
gate's feed from its coupling capacitor is a 1.6 um line with via arrays
(23 ohm before). The network solve then gives 3.0 ohm to the NMOS sources
and 2.8 ohm to the PMOS sources, and a scratch AC run at ss_hot_bcs and
code 13 reads 3.24 dB with wire resistance against 3.08 dB without.
The calibration at ss_hot_bcs with wire resistance (``make rc``, at commit
46a28ff) then chose code 11, as the capacitance-only run did, and read a
noise figure of 3.34 dB against 3.18 dB and a gain of 21.53 dB against
21.73 dB. The 0.16 dB is over the plan's 0.1 dB, so the item stays open in
``signoff/pending``.

The same extraction's resistor network, solved by a scratch script with each
group of device terminals tied together, gives 4.87, 3.09, 2.13 and 1.65 ohm
from rf_in through bits 0 to 3 to the inverter's gates, the switch fingers'
own metal included. The first hand count, which left the fingers' metal out,
gave 1.1 to 1.4 ohm. Bits 0 to 2 are over the plan's 2 ohm, most of it
between rf_in and the small bits' switches and from their drains to their
plates, and stay open in ``signoff/pending``.

Crossings with the bonded input
-------------------------------

``make crossings`` was run again by hand, outside CI, on the extracted core of
commit 46a28ff with the pad, the ESD pair and the ramped reference, at the
same five crossings. It now runs ``bank`` and ``current`` as well. The
power-up deck ``system`` was not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - Noise figure (dB)
     - Code (first, last)
     - Best swept code (small signal)
     - Shortfall (dB)
     - Detector slope (mV/dB)
     - Receive current (mA)
   * - ff_hot_low
     - 21.69
     - -15.9
     - 3.05
     - 10 (7, 14)
     - 9 (8)
     - 0.048
     - 14.9
     - 0.519
   * - ff_hot_low_wcs
     - 21.96
     - -17.8
     - 3.08
     - 7 (5, 10)
     - 6 (8)
     - 0.033
     - 19.1
     - 0.519
   * - ss_cold_bcs
     - 23.02
     - -18.4
     - 2.20
     - 10 (8, 12)
     - 9 (9)
     - 0.038
     - 19.2
     - 0.524
   * - sf_typ
     - 22.91
     - -18.9
     - 2.49
     - 8 (7, 10)
     - 8 (8)
     - 0.000
     - 22.2
     - 0.528
   * - fs_typ
     - 22.71
     - -16.5
     - 2.48
     - 9 (6, 12)
     - 8 (8)
     - 0.039
     - 22.1
     - 0.530

* ``cal``: every row that cal covers holds at the crossings, and the chosen
  code is within one code of the best swept code. det at the strobe is
  within 0.87 to 4.76 mV of its settled value (the open item above), and hold
  ends every track within 0.03 mV of det. The detector slope at ff_hot_low is
  14.9 mV/dB, under the plan's 15 mV/dB.
* ``bank``: the best code by small-signal gain is 8 or 9, with 6 to 9 codes
  meeting -10 dB.
* ``current``: 0.519 to 0.530 mA, within 2 percent of tt's 0.529 mA.
* ``stab``, rerun alone at commit f19b780 (``signoff sim benches/crossings.toml
  stab``) with each crossing's phase read from DC and the servo broken at vbp:
  the worst phase margin of the 16 codes is 75.2 to 76.4 degrees, and the
  servo's 57.2, 57.7, 39.1, 42.2 and 43.5 degrees at ff_hot_low,
  ff_hot_low_wcs, ss_cold_bcs, sf_typ and fs_typ.
* ``detector``: ripple at most 0.055 mV and settling 63 to 71 ns.
* ``comparator``: decisions take at most 12.2 ns, the trip points lie within
  2.5 to 4.5 mV, and the settled kick onto a floating hold is at most
  0.12 mV (ff_hot_low_wcs).

Run time with the bonded input and the new rows
-----------------------------------------------

``.ci/run`` on a clean clone at commit 2755c2a, with an empty HOME and
shared/ beside it, passed with 115 checks and none failed in 28 min 50 s.
The main configuration's rows took 1495 s and its three faults 195 s, and
the core's configuration ran beside it. The margin to 30 minutes is about
one minute.

Sleep switches and the receive current
--------------------------------------

Every mirror leg of alrim_bias and alrim_buffer is opened by a series NMOS
while asleep. The first follower sink switch, 20 um at the sink's source,
took the receive current at tt from 0.529 to 0.517 mA, because each
millivolt across it comes off the sink's gate-source voltage. Moved to the
drain at rf_out, a 10 um switch sees only about 0.5 V of gate drive there,
and its drop of about 0.1 V still cost 8 uA through the sink's output
conductance. The switch now sits at the source again, 80 um wide with its
full gate drive, and the replica and servo-tail switches were widened to
8 and 2 um. The current bench then reads 0.526 mA at tt (``signoff sim
signoff/alrim.toml current --corner tt`` at commit 7713576).

Waking from a long sleep
------------------------

The wake bench starts from the operating point with sleep asserted, which is
where a long sleep leaves every node. In the first run the amplifier never
woke: 1 us after sleep fell, vbp was still at 1.19 V and the tone gain at tt
was -2.5 dB. Asleep, the inverter's PMOS and its replica are off, so the
core's output leaks down to about 60 mV and the replica's drain to vss once
its sink closes. Both inputs of the servo's NMOS pair are then below its
input range, the tail starves, and the servo holds vbp wherever it is. At
power-up the supply ramp and the reference arriving with it lift these nodes
capacitively, which is why the power-up benches never showed it.

The first fix tied vbp, while fast is high, to a PMOS diode of one 6.25 um
finger on a 10 uA mirror leg. It woke the amplifier at tt (0.09 dB from the
settled gain 1 us after sleep fell), but at ss_cold the diode left vbp at
0.65 V against about 0.55 V in operation, the replica stayed off when fast
fell, and the gain 1 us after the wake was -1.6 dB (1.0 dB short at ss_hot).
The second fix ties vbp to rep through a transmission gate while fast is
high, so the replica becomes a diode on its own 50 uA sink and sets vbp at
the inverter's current density at every corner. When fast falls, rep and the
output are near their working voltages and the servo takes over. The wake
bench then read 0.016, 0.051, 0.235, 0.044 and 0.058 dB at tt, ss_hot,
ss_cold, ff_cold and ss_hot_bcs against the 0.5 dB row (``signoff sim
signoff/alrim.toml wake`` at the five corners, commit adcfa8c).

The same tie broke the power-up start-up row. In the power-up deck at
commit adcfa8c the core's bias settled at 970 ns at tt (590 ns before),
because the servo must move vbp from the diode's value to its own once fast
falls, and vbn and the follower's sink had not settled at ss_cold by the
first code step (1050 ns against the 1000 ns row). The second cause was the
sleep switch that cuts vbn's filter from the reference diode: an NMOS whose
source sits at the diode's 0.62 V is nearly off at ss_cold with 1.08 V on its
gate, so vbn charged through the 200 kohm filter. The tie is now closed only
while fast is high and cal_en low, which is the wake and the reset, not the
calibration's bias wait, and the cut is a transmission gate. The power-up
deck then read 590, 430 and 350 ns at tt, ss_cold and ss_hot_bcs, and the
wake bench 0.019, 0.236 and 0.046 dB at tt, ss_cold and ss_hot (``signoff
sim signoff/alrim.toml system`` and ``wake`` at commit f41cc2a).

Low-gain divider and the noise figure
-------------------------------------

The low-gain mode is not built. Three attempts were made on the extracted core
at ss_hot_bcs and tt, with the new devices typed into a copy of its extracted
netlist and the ac bench's sweep and noise run in ngspice by hand. Without
any of them the code of highest small-signal gain at ss_hot_bcs is 12, with a
noise figure of 3.09 dB there.

1. The divider of the plan: a series capacitor and a shunt capacitor between
   the bank's node and the inverter's gates, bypassed in normal mode by an
   NMOS switch, with a second feedback resistor switched onto the bank's node
   in low gain to keep the real part of the match. With the switch's gate
   driven straight from its inverter, that inverter's channel noise reached
   the gates through the switch's gate capacitance and the noise figure was
   4.52 dB. Behind a 200 kohm gate resistor, as the bank's switches have,
   and with the shunt capacitor trimmed to keep code 12 the best, switches
   of 100, 200, 300, 400 and 600 um gave 3.67, 3.37, 3.29, 3.24 and
   3.23 dB. Wider ones move the best code down to 8 with their junctions.
   The switch carries the whole loop current of the match and sees about
   89 ohm of source resistance there, so each ohm of it costs about as much
   as an ohm of the coil, and even 600 um spends 0.14 dB of the margin.
2. A series capacitor of 8 to 15 pF kept in normal mode, with the shunt
   capacitor at the gates and the fixed capacitor enlarged to recentre the
   bank. The normal mode kept its noise figure (3.10 to 3.14 dB at code 12),
   because the series capacitor is part of the match and makes no noise. In
   low gain a shunt capacitor of 8 to 24 pF at the gates gave 10 to 26 dB less
   gain, but S11 of -0.6 to -2.6 dB.
3. An analysis with the admittances read from these runs, in place of a
   third netlist. At the matched code the bank's node is 40.8 - j135 ohm in
   series form. A large shunt at the gates turns the series capacitor of the
   second attempt into a plain 8 pF, whose 20 mS of susceptance caps the real
   part that the bank's node can show at 25 ohm, under the 40.8 ohm that the
   match needs. A series capacitor small enough to avoid that (about 4 pF)
   needs a bank three times as large to centre the normal mode. Without a
   series element, the loop current is set by the match, so 10 dB less at the
   gates leaves the gates' node under 45 ohm while the match needs 40.8 ohm of
   real part there, and the bank must lose about 1.2 pF at code 8 in low gain,
   more than the whole fixed capacitor.

The low-gain mode needs a change of the plan, for example a larger fixed
capacitor whose low-gain section is switched like a bank bit, or a code
offset applied in low gain. alrim_cal already carries gain_lo and lo, and lo
drives no device.

Run time with sleep and the two-tone model bench
------------------------------------------------

``.ci/run`` on a clean clone at commit 66d6775, with an empty HOME and only
PATH and PDK_ROOT set, took 27 min 17 s. The main configuration's rows took
1162 s and its four faults 452 s, with the core's configuration beside it.
Its one failure was the faults check's refusal of the replica fault's patch,
whose opening lines had been lost when the patch was rewritten for the sleep
switches' new context. The lines were restored, with no change to a circuit.
The model bench now runs a two-tone of the transistors at every corner and
takes about three minutes a corner against under one before, and the planted
model fault reruns it at every corner.

``.ci/run`` on a clean clone at commit 7130e56, which changed no circuit,
passed with every row met and the six faults caught (140 passed, 0 failed),
but took 38 min 58 s: the main configuration's rows took 1571 s and its
faults 736 s. Each calibration transient took 407 to 515 s, against 274 to
333 s at 66d6775, with every core busy in both runs. Two things made the rest
of the time:

* The whole-circuit sleep sequence (262 s) started last, at 1307 s, because
  its rows were the last of the file, and ran alone to the end. Its rows now
  come first among the project's own, so a run starts it before the short
  benches.
* The model fault reruns the model bench at the five corners two at a time,
  and each took 215 to 285 s: 19 s of small-signal sweep, 51 s of the
  single-tone runs that only printed the old cubic figure, and the two tone
  levels in turn (85 and 76 s at tt). The single-tone runs are gone and the
  two levels now run side by side, one thread each
  (``bench::simulate_together``). Run alone at tt, the bench takes 111 s and
  prints the same figures as before to the last digit (k3 -2.76942 per V2,
  IIP3 -5.03106 dBm); the transistors' two-tone bench runs its three levels
  the same way.

The first cut of ``bench::simulate_together`` opened each ngspice run as a
pipeline for reading while its output went to files, which Tcl refuses
("standard output was redirected"); its unit test failed on that, and the
runs are now opened for writing. With both changes, ``.ci/run`` on a clean
clone at commit 0da1158 took 27 min 48 s: the main configuration's rows took
1310 s and its faults 327 s, with the same figures as at 66d6775.
