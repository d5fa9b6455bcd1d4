Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked cases by hand at the worst corner and reported nine faults, each
with its failing case. The plan was fixed for every one of them and no
requirement was eased. The table keeps each finding, its fix and the run that
covers it. "Run now" means that a bench of this project prints the figure in
every ``signoff run``, and "run by hand" names a make target outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - At 27 dB of gain an IIP3 of -15 dBm needs 1.26 V of output intercept.
       A class-A follower of 100 uA into 220 fF cuts off above 179 mV, so
       IIP3 comes out near -20 dBm.
     - high
     - Gain window of 19.5 to 22.5 dB over the corners, a buffer that stays
       linear, and the model's cubic term taken from a large-signal run of
       core and buffer.
     - Run now: ``cal.gain_db`` at every corner, and ``model.iip3_dbm`` (the
       iip3 row) at every corner from the model whose cubic term comes from a
       large-signal run of core and buffer into 200 fF. ``make twotone`` runs
       the transistors' two-tone transient at ff_cold and is recorded in the
       design notes beside the model's figure.
   * - DR2
     - With a loaded Q of 2.8 the codes near the peak differ by under
       0.02 dB, so a one-sided search keeps a code with 30 ohm of leftover
       reactance and S11 at 406 MHz of -9.7 dB.
     - high
     - Two decisions a code, first and last kept, their midpoint applied.
     - Run now: ``cal`` prints first, last, the chosen code and S11 at 401
       and 406 MHz at every corner and mismatch sample, and the ``logic``
       bench has a flat symmetric peak at code 9, whose chosen code must lie
       within one code of it, and whose first, last and midpoint are checked
       against the testbench's own reference.
   * - DR3
     - An ideal peak detector gives 9 mV/dB at 18 dB, about 6 for a MOS
       detector, and ripple of 0.7 to 1 mV eats the threshold.
     - high
     - Detector with its own gain (at least 15 mV/dB at 18 dB) and two-pole
       filtering to 0.1 mV of ripple.
     - Run now: ``cal`` prints the detector slope from the forced sweep.
       Run by hand: ``detector`` prints ripple, and has no row, so
       ``signoff run`` does not run it.
   * - DR4
     - Comparator input devices of 0.57 pF kick a floating 1 pF hold down by
       90 mV at the strobe, so every code wins and the sweep ratchets to 15.
     - high
     - Preamplifier of gain about 4 ahead of the latch, threshold set in the
       preamplifier or latch, two matched comparators.
     - Run now: the 8-sample mismatch run of ``cal``. Run by hand:
       ``comparator`` steps det minus hold by 0.5 mV and prints both trip
       points and the kickback, and has no row, so ``signoff run`` does not
       run it.
   * - DR5
     - At 27 dB rf_out carries 224 mV, which needs 131 uA of peak current
       against a 100 uA sink, so the detector reads a compressed envelope.
     - medium
     - A buffer that does not cut off at the peak it carries.
     - Run now: ``cal`` prints tone gain against AC gain at the chosen code;
       ``system`` prints the inverter PMOS's least drain-source voltage and
       the follower's least drain current.
   * - DR6
     - A 12 pF coupling capacitor and 27 kohm of bias resistor settle a
       0.1 V start error to 2% in 1.6 us, against 1 us.
     - medium
     - A switch across the bias resistor while fast is high.
     - Run now: ``startup_ns`` of ``system`` at every corner. The crossings
       were not run with ``system``.
   * - DR7
     - An off bank bit floats to about 0.45 V and kicks the gate by 40 mV
       when it first turns on, so det(8) is stored with the spike.
     - medium
     - A high-value pull-down on each bit's middle node, time constant under
       100 ns.
     - Built (80 ns). Run now: ``cal`` prints the largest gate step within
       20 ns of each bank edge (``gate_step_mv``) and det at each strobe
       against det of the same code held to the end of its forced step
       (``strobe_det_error_mv``).
   * - DR8
     - After a new reset, hold still keeps the best det, no code is stored and
       done rises with the reset code.
     - medium
     - Code 0 is always tracked and stored.
     - Run now: ``system`` pulses rst_n again after done and prints both
       codes, which agree at every corner, and the ``logic`` bench has a reset
       after done that must choose the same code twice.
   * - DR9
     - A 20 kohm pull-down at rf_in and 358 K at ss_hot give a noise figure
       of 3.6 to 3.9 dB.
     - medium
     - At least 200 kohm from rf_in to vss, the inverter sized for its gm at
       85 C, noise figure budgeted at ss_hot.
     - Run now: ``cal`` at every corner on the extracted core, whose
       small-signal logs list each element's noise contribution
       (``onoise_`` lines).

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run outside CI at corners
and crossings that its lock did not hold. The most serious finding was a fifth
corner, ss_hot_bcs (ss, 85 C, 1.08 V, bcs passives), which is now locked. The
table keeps each finding with its fix and the run that covers it. The figures
come from the ``signoff run signoff/alrim.toml`` named in the datasheet, on the
extracted core, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ss_hot_bcs the noise figure was 3.57 dB at the chosen code against
       3.5 dB, with gain of 18.57 dB and a detector slope of 13.4 mV/dB, under
       the plan's 19.5 dB and 15 mV/dB.
     - high
     - The buffer's load rose from 350 to about 650 ohm and the feedback
       resistor from 7.5 to 13.5 kohm, so the inverter gives about 3 dB more
       ahead of the buffer. The detector's input coupling was cut to 23 fF to
       keep det below its top at the new gain. The IIP3 trade is in the
       design notes.
     - Run now: ``cal`` prints gain, noise figure, the detector slope and
       each element's noise (``ac`` logs) at every corner.
   * - R2
     - The best code of the forced sweep lay at an end of the bank at four
       corners and crossings.
     - high
     - Units of 216 fF with 15 um of switch a unit, the fixed capacitor
       1.63 pF and the shunt capacitor 0.73 pF, centred on the extracted core.
       Every capacitor has its top plate on the gate.
     - Run now: ``cal`` prints ``best_swept_code``, ``best_ac_code`` and the
       worst in-band S11 of every code. The crossings: run by hand (design
       notes).
   * - R3
     - Hold ended 32.6, 4.4 and 0.4 mV short of det at the first three tracks,
       and at ff, 85 C, 1.08 V with wcs passives code 0 was judged 48 mV low.
     - high
     - Hold tracks det for the last four cycles of a longer bias wait, with
       code 0 already applied, and the detector's output buffer runs at
       three times the current.
     - Run now: ``cal`` prints ``track_hold_error_mv`` (hold less det at the
       end of every track, the pretrack included) and
       ``strobe_det_error_mv``.
   * - R4
     - Code 0 was judged 0.675 us after the supply reached 90 percent, with
       det 2.9 mV low and rising.
     - medium
     - Code 0 goes on with cal_en, fast falls after eight cycles and code 0 is
       judged at 1.1 us. Bit 3's gate resistor is 100 kohm, so its switch is
       on within the 100 ns before the strobe. det is still up to 0.7 mV off
       its settled value at the bank's largest step and at code 0 after three
       recorded attempts, so the item stays open.
     - Run now: ``strobe_det_error_mv`` and ``gate_step_mv`` of ``cal``.
       Open in ``signoff/pending``.
   * - R5
     - After a second reset the code moved by one or two codes at three
       corners.
     - medium
     - The fixes of R3 and R4. Both calibrations of ``system`` now choose the
       same code at every corner.
     - Run now: ``code_first`` and ``code_second`` of ``system``.
   * - R6
     - The comparator's random offset was 3.3 mV at three sigma against 2 mV.
     - medium
     - The latch's pairs were resized together, with a current-limiting tail
       and weak resets. Two recorded attempts reach 1.95 to 2.37 mV, so the
       item stays open.
     - Run by hand: ``comparator`` on 8 mismatch samples (its design page).
       Open in ``signoff/pending``.
   * - R7
     - The follower's least current (DR5) and the DR7 figures were not
       printed, and a comment gave a stale replica ratio.
     - low
     - ``system`` prints ``follower_min_ua``, and ``cal`` prints
       ``gate_step_mv`` and det at each strobe against det of the same code
       held to the end of its forced step. The comment now says 26.
     - Run now.
   * - R8
     - On mismatch samples the small-signal decks were other netlists with
       other mismatch draws.
     - medium
     - On a mismatch sample ``cal`` prints only the figures of its own
       transient and runs no small-signal deck.
     - Run now: the mismatch row of ``cal``.

Review of the revised plan
--------------------------

The revised plan (fifth corner, gain window, noise budgets, hold acquisition
from any start, bank within codes 1 to 14) was read by one reviewer with no
part in it. Its findings and their covering runs:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - RP1
     - Every bank bit that is on loads rf_in with its pull-down, 43.5 kohm at
       code 11 at ss_hot_bcs, 4.2 percent of the output noise power.
     - high
     - Each pull-down keeps its 80 ns with its unit and now has an NMOS
       switch in series, driven from the bit's inverse, which opens it while
       the bit is on (design notes, "Bank for the bonded input").
     - Run now: the per-element noise in ``cal``'s small-signal logs at
       every corner.
   * - RP2
     - Codes were judged before the core's bias had settled.
     - medium
     - As R4.
     - Run now: ``strobe_det_error_mv`` and ``gate_step_mv`` of ``cal``.
   * - RP3
     - Five corners may push CI past 30 minutes.
     - high
     - The two configurations run side by side in ``make test``, mismatch
       samples of ``cal`` run no small-signal decks, and the circuit fault is
       aimed at a row that runs at tt alone.
     - The CI time recorded in the design notes (21 min 39 s at commit
       88e193b).
   * - RP4
     - A fault planted in alrim_core's schematic reaches no bench once the
       core is drawn.
     - medium
     - The circuit fault is planted in alrim_bias, which stays a schematic.
     - Run now: the faults check of ``signoff run signoff/alrim.toml``.
   * - RP5
     - ss_hot_bcs missed the plan's gain floor and detector slope.
     - medium
     - As R1.
     - Run now: ``cal`` prints gain and slope at every corner.

Review of the technique's expressions
-------------------------------------

The first cut's comparison of the technique's input-resistance expression
with simulation was read against the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The bare expression R_in = (R_F + r_o1||r_o2)/(1 + g_m (r_o1||r_o2))
       read 36 percent low at 1 MHz and 38 percent high at 403.5 MHz against
       the simulated resistance at the gate. The PMOS gate is AC coupled,
       the gate-drain overlap carries a Miller current and the buffer's load
       lies beside r_o, and the paper's noise factor has no coil or buffer.
     - medium
     - ``scripts/technique.tcl`` shows the expression as published and with
       each term that this design adds, and a noise factor derived for this
       circuit, each beside the simulated value.
     - Run now: ``tests/technique.test`` in ``make test``. Run by hand:
       the ``technique`` bench and ``make technique``, which have no row, so
       ``signoff run`` does not run them.
   * - T2
     - The antenna resistor was given temp=16.85 for 290 K, but ngspice 45
       takes a resistor's temp as an offset from tnom, so the antenna made
       its noise at 317 K and every noise figure read low (2.29 against
       2.45 dB at tt, code 8).
     - high
     - The antenna is noiseless in every noise run, and its 290 K noise is
       put in as 4kT0Rs through the gain from its EMF.
     - Run now: ``cal.nf_db`` at every corner, read from ``cal``'s own
       small-signal decks (``benches/ac.sp``). Run by hand: the ``technique``
       bench, which reads the same noise figure by its own route and has no
       row.

Review of the signed-off design
-------------------------------

The design that met every locked row was read and run outside CI: every
netlist and bench, the layout with the kit's KLayout decks, simulations at
new seeds and crossings, and the plan's section on the part as the
microcontroller meets it. R17 and R18 are now built. R15, R16 and R19 stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R9
     - The power-up benches held iref at 10 uA from t = 0. With iref ramped
       with vdd, det was still settling at the strobes, and calibration
       chose code 8 against a best of 5 at ss_cold (S11 -12.0 dB).
     - high
     - Every power-up bench ramps iref with vdd (``benches/powerup.inc``).
       A transmission gate shorts vbn's filter while fast is high. The
       start-up search watches vbp, vbn and the follower's sink beside the
       PMOS gate, and the bias settles within the bias wait.
     - Run now: ``system.startup_ns`` (startup row) and ``cal.code_error``
       (the cal_code row, the chosen code within one code of the best swept
       code) at every corner.
   * - R10
     - With the kit's ESD pair and 50 fF of pad at rf_in the best code moved
       from 8 to 4 at tt, and only codes 2 to 5 met -10 dB at ss_cold.
     - high
     - The pad and ESD pair are in every bench through one include
       (``benches/pad.inc``). The fixed capacitor went from 1.63 to 1.1 pF,
       the gate shunt from 0.73 to 0.55 pF and the feedback resistor from
       13.5 to 16.6 kohm, centred on the extracted core.
     - Run now: the bank_centre row (best code within 2 to 13 at every
       corner) and the bank_pad row (within 1 to 14 with 0 and 150 fF of pad
       at tt, ss_cold and ss_hot_bcs) of ``bank``; ``cal`` prints the best
       code and the codes that meet -10 dB. Run by hand: the crossings
       (design notes).
   * - R11
     - Each switch reached rf_in through single Via2 to Via4 cuts and long
       thin runs, about 50 ohm for bit 3 and 68 ohm for bit 0.
     - high
     - Each unit's switch sits beside it, with via arrays at every change of
       layer and wide runs, and the inverter's sources and the shunt
       capacitor are strapped to wide vss and vdd tracks. The extracted
       network gives 4.87, 3.09, 2.13 and 1.65 ohm for bits 0 to 3, so bits
       0 to 2 stay over 2 ohm, and the noise figure with wire resistance is
       0.16 dB over the capacitance-only one against 0.1 dB. Both are open in
       ``signoff/pending``.
     - The figures in ``layout/alrim_core.tcl``. Run by hand: ``make rc``,
       the calibration at ss_hot_bcs with the core's wire resistance
       extracted (design notes).
   * - R12
     - The inverter NMOS gate broke the kit's antenna rule Ant.b (ratio 498
       against 200), and signoff runs no antenna rules on drawn blocks.
     - high
     - The dummies are tied to vss and a TopMetal2 jumper joins the gate
       mesh to the inverter. The kit's antenna rules run unchanged through
       ``layout/antenna.drc`` and find no marker. signoff takes no own deck
       in a configuration of kind analog, so the item is listed as a tool
       item in ``signoff/pending``.
     - Run now: ``make antenna`` in ``make test``, and fault_antenna of
       ``signoff/alrim_core.toml``, whose test runs the same deck on a clean
       copy and on a copy with the jumper removed.
   * - R13
     - The inverter PMOS was 200.1 um in the layout and 200 um in the
       schematic.
     - medium
     - 32 fingers of 6.25 um in both.
     - Run now: lvs of ``signoff/alrim_core.toml``.
   * - R14
     - The replica was one 7.7 um finger at another drain voltage than the
       inverter, so the receive current moved from 0.476 to 0.648 mA over the
       corners and reached about 0.64 mA at three sigma.
     - medium
     - Six fingers of the inverter's geometry beside it in alrim_core, fed
       50 uA from alrim_bias, with a servo that holds the replica's drain at
       the inverter's output. The follower's sink was raised to 200 uA for
       IIP3 at ss_cold and the inverter lowered to about 265 uA.
     - Run now: rx_current_spread (within 5 percent of tt at every corner)
       and rx_current_mismatch (mean plus three sigma of 30 samples under
       0.6 mA) of ``current``, servo_stability of ``stab``, and the noise
       figure at ss_hot_bcs in ``cal``.
   * - R15
     - The calibration's decisions are judged without noise, and a hand
       estimate puts det less hold near 2.4 mV at three sigma.
     - medium
     - Later work: .noise of det and the preamplifier at tt and ss_hot_bcs,
       in the calibration budget.
     - Open in ``signoff/pending``.
   * - R16
     - The detector, comparator, ac and technique benches have no row, so
       ``signoff run`` never runs them, and this table called them "Run now".
     - medium
     - This table now says "Run by hand" for them. Rows of the project's own
       for the comparator, detector, hold and technique are later work.
     - Open in ``signoff/pending``.
   * - R17
     - A power-up or reset while asleep would calibrate a dead amplifier.
     - high
     - alrim_cal keeps the amplifier awake (asleep low, normal gain) from
       reset until done, and a sleep raised before done takes effect one
       clock after it. A wake repeats the bias wait and keeps the code.
     - Run now: the logic bench's cases of power-up asleep, reset while
       asleep, sleep during the sweep, wake and sleep during the wake, each
       against the code of the same run without sleep, and
       sleep_sequence_code and sleep_sequence_gain of ``system_sleep``, the
       whole circuit from power-up with sleep high.
   * - R18
     - Asleep, the mirrors would still draw the reference.
     - high
     - Every mirror leg of alrim_bias and alrim_buffer is opened by a series
       switch, vbp is held at vdd and vbn at vss, and the reference flows
       into its own diode. The core needs no switch, because its PMOS and
       replica are off with vbp at vdd.
     - Run now: sleep_current of ``sleep`` at every corner and
       sleep_current_hot at ff, 85 C, 1.32 V, with the reference's current
       printed apart.
   * - R19
     - A low-gain mode that only loses ahead of the gate cannot reach an
       IIP3 of -5 dBm.
     - high
     - Not built. The planned bypass switch carries the match's whole loop
       current and costs 0.14 dB of noise figure at ss_hot_bcs even at
       600 um, and forms without it cannot keep the match at the calibrated
       code.
     - Open in ``signoff/pending``, with three recorded attempts in the
       design notes.

Review of the bonded and biased design
--------------------------------------

The design with the pad and ESD at rf_in, the replica servo and the redrawn
core was read as netlists and noise logs, run from a clean clone with an
empty HOME, checked with the kit's KLayout decks, and run at new seeds and
crossings. R21 and R23's drawing of the other blocks are later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R20
     - ``.ci/run`` failed where no UTF-8 locale is set, because
       ``layout/antenna.drc`` read the kit's antenna deck in the default
       encoding.
     - high
     - The deck is read as UTF-8, and ``.ci/run`` sets C.UTF-8 itself.
     - ``.ci/run`` on a clean clone under ``env -i`` with only PATH and
       PDK_ROOT and an empty HOME.
   * - R21
     - The detector's slope is 13.8 mV/dB at ss_hot_bcs, under the plan's
       15 mV/dB.
     - medium
     - Later work: a row of the project's own for the slope at every corner
       and on the samples.
     - Open in ``signoff/pending``.
   * - R22
     - The power-up order that calibration assumes was not stated, and a
       reference arriving after the bias wait leaves the current low for
       microseconds.
     - low
     - The datasheet states that iref must be within 1 percent of 10 uA
       before rst_n rises, with the settle time from a late reference.
     - Run now: late_reference_settle of ``late_reference`` at tt and
       ss_cold, with the reference arriving 3 us after the supply.
   * - R23
     - The noise figure's margin at ss_hot_bcs is spent by the buffer and
       the resistors.
     - medium
     - The sleep switches sit outside the signal path, and the low-gain
       bypass switch was not built because of its 0.14 dB or more. The drawing of
       the buffer and the bias is later work.
     - Run now: the nf row at ss_hot_bcs in ``cal``.
   * - R24
     - Two rows of ``signoff/pending`` asked the kit notes for changes that
       they already carry.
     - low
     - Both rows were removed.
     - ``signoff/pending``.
   * - R25
     - The plan asked for an own antenna deck in a configuration of kind
       analog, which signoff does not take.
     - low
     - The kit's deck runs through ``make antenna`` in ``make test`` and as
       fault_antenna's own test, with the tool item listed.
     - Run now: ``make antenna`` and fault_antenna.
   * - R26
     - The model's IIP3 was 5 dB optimistic at ff_cold and 4 dB pessimistic
       at ss_cold, because its cubic term came from two single-tone gains.
     - medium
     - The model bench reads k3 from a two-tone of the transistors at -40
       and -35 dBm a tone and fails unless the products rise 2.5 to 3.5 dB a
       dB. The model's IIP3 then lies within 0.6 dB of the transistors' at
       ff_cold (-5.47 against -6.02 to -5.69 dBm) and ss_cold (-7.64 against
       -7.30 to -7.95 dBm).
     - Run by hand: ``make twotone`` at ff_cold and ss_cold beside the
       model, recorded in the design notes.
   * - R27
     - Broken at rep, the servo's return ratio starts in antiphase, and
       the deck, reading from that start, printed 180 less the margin.
     - medium
     - Broken at vbp, every crossing read from DC; misses listed.
     - Run now: servo_stability of ``stab``.
