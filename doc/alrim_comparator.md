# alrim_comparator

## Design

The comparator decides whether inp lies above inm by more than a designed threshold of 3 mV. The top level uses two copies: better (inp = det, inm = hold) and worse (inp = hold, inm = det). Each copy is a PMOS-input preamplifier with a gain of about 4, a PMOS-input StrongARM latch and an SR latch that holds out between strobes.

The preamplifier is a PMOS pair (M4, M5) on a 20 uA tail (M3), mirrored at twice the 10 uA that alrim_bias sinks from ib through the diode M1. The pair runs near weak inversion with its body on the tail, so that it keeps its tail current source in saturation at 0.45 V input and 1.08 V supply. Cascodes M6 and M7 have their gates on vss and feed the rppd loads R1 and R2 (about 18 kohm). The preamplifier outputs sit near 0.2 V, which suits the PMOS input pair of the latch.

The threshold is a load imbalance. R1, on the inp side, is 6.5 percent longer than R2, so the latch sees the two sides equal only when the inp side carries 6.5 percent less current. Referred to the input this is 0.065 times I/gm of the input pair, which follows temperature much as kT/q does and does not depend on the absolute value of the resistors. The input pair itself is matched.

The latch is precharged low while strobe_b is high (strobe low or cal_en low) and evaluates when strobe rises. Its set and reset outputs drive a NOR latch (q, qb) and out is qb inverted. The unused third input of the qb gate is a PMOS held on, so that set and reset see the same load.

The latch is sized for offset. The tail switch M14 (0.5/1 um) also limits the tail current, so the input pair M15 and M16 (12/1 um) charges mid_a and mid_b slowly and near weak inversion. The difference between the two sides is therefore built up before the cross-coupled PMOS pair M17 and M18 (4/0.4 um) conducts, and its offset reaches the latch input reduced by that integration gain. The NMOS pair M19 and M20 (2/0.8 um) is long so that it joins the regeneration late. Referred to the comparator input, a shift of one gate reaches it as 0.26 of the shift for M15, 0.06 for M17 and 0.02 for M19. These factors come from one comparator with ideal drive at tt and a 10 mV source in series with one gate, a deck that is not kept in the project. The price is a slower decision (about 9 ns at tt and 15 ns at ss_hot), which is well inside the 25 ns that the strobe stays high.

### Kickback

Each strobe edge swings the latch tail and the gates of M15 and M16 pull charge from the preamplifier outputs. The 0.4 pF cap_cmim on each output (C1, C2) limits that swing to a few tens of millivolts and the cascodes keep it off the drains of the input pair. The largest kick comes at the falling edge, when the latch is reset and amp_a and amp_b drop by about 0.13 V. The mid_a and mid_b resets (M21, M22, 0.3/4 um) are weak, so that this charge arrives over a few nanoseconds. The rising edge kicks less than with a fast tail, because the current-limited tail rises slowly. The input pair of the latch is not made larger than 12 um2, because the kick at reset grows with its gate area.

### Power-down

When cal_en is low, M2 pulls ib to vdd and turns the tail off, the strobe is gated off so that the latch stays precharged, and M30 holds q low, so out is low. The cell then draws only leakage.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp | in | positive input, 0.15 to 0.45 V |
| inm | in | negative input, 0.15 to 0.45 V |
| strobe | in | high evaluates, low precharges, from a kit buffer on vddd |
| cal_en | in | low powers the cell down and forces out low |
| ib | inout | 10 uA sunk by alrim_bias, zero while cal_en is low |
| out | out | high when inp is above inm by more than the threshold, held while strobe is low |
| vdd | inout | 1.08 to 1.32 V |
| vss | inout | ground |

## Requirements

| Quantity | Requirement |
|---|---|
| threshold, every corner and input common mode | 1 to 5 mV |
| random offset, three sigma | at most 2 mV |
| hold node moved by a strobe edge, 1 pF floating | at most 0.1 mV |
| strobe rising to out valid | within 25 ns (half a 20 MHz clock) |
| supply current with cal_en low | under 0.1 uA |
| preamplifier current | up to about 60 uA |

## Testbench

benches/comparator.sp instantiates the two copies as the top level does. det comes from a bench source through 10 kohm, and hold from the common mode through 10 kohm and alrim_trackhold (2.9 pF). The track-and-hold refreshes hold to the common mode during each code and opens 15 ns before the strobe, until 20 ns after the strobe falls. det is stepped while hold is refreshed, because a step of det pulls the floating hold through the input pairs. det minus hold runs from -8 mV to +8 mV in 0.5 mV steps at 150 ns a step, with one 50 ns strobe 100 ns into each step. strobe and cal_en come through sg13g2_buf_2 on vddd from sources with 100 ps edges behind 100 ohm, and out drives an adc_bridge. The sweep is run at a common mode of 0.3, 0.15 and 0.45 V, and every figure is printed once for each.

| Figure | Meaning |
|---|---|
| trip_better_mv | smallest det minus hold at which better is high 25 ns after the strobe |
| trip_worse_mv | smallest hold minus det at which worse is high |
| reversals | decisions out of order with the sweep, which occur only at the step nearest the threshold |
| kick_mv | largest move of the floating hold node across a strobe edge, read 45 ns after a rising edge and 18 ns after a falling edge |
| kick_peak_mv | largest excursion of hold within the same windows |
| delay_ns | strobe rising at the cell to out crossing mid supply, at the step where each output changes |
| off_ua | supply current of the larger of the two copies with cal_en low |
| on_ua | supply current of one copy while calibrating, strobe low |

The netlist is built and the bench run from the project root:

```
tclsh scripts/netlist.tcl alrim_comparator
signoff sim signoff/alrim.toml comparator --corner tt
signoff sim signoff/alrim.toml comparator --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs -j 2
signoff sim signoff/alrim.toml comparator --corner tt --samples 8 -j 2
```

A corner takes about 4 minutes on one core and a mismatch sample about 4.5 minutes.

benches/comparator_cells.sp drives the same two copies from alrim_detector and alrim_trackhold. A 403.5 MHz tone of 79 mV peak (behind 400 ohm and 200 fF, as in the detector bench) is applied while hold tracks det. The tone then steps in 21 steps of 0.4 percent from -4 to +4 percent of that amplitude while hold floats. det minus hold is measured over the 10 ns before each strobe, so the figures include droop and the pull of det on hold. trip_better_mv and trip_worse_mv are taken halfway between the last step that was not called and the first that was, and step_mv is the mean step of det minus hold.

## Results

Every figure below is from the schematic (estimated wire loads, no layout), simulated with benches/comparator.sp. The nominal corners come from `signoff sim signoff/alrim.toml comparator --corner tt` and `--corner ss_hot,ss_cold,ff_cold,ss_hot_bcs`. Figures are given as the range over the three common modes.

| Corner | trip_better_mv | trip_worse_mv | kick_mv | kick_peak_mv | delay_ns | off_ua | on_ua |
|---|---|---|---|---|---|---|---|
| tt | 3.0 to 3.5 | 3.0 to 4.0 | 0.004 to 0.008 | 0.13 to 0.17 | 8.5 to 8.8 | 0.004 | 29.7 to 30.3 |
| ss_hot | 3.5 (see below) | 3.5 to 4.0 | 0.007 to 0.010 | 0.085 to 0.104 | 12.9 to 15.0 | 0.003 | 28.3 to 29.0 |
| ss_cold | 3.0 (see below) | 2.5 to 3.0 | 0.003 to 0.004 | 0.067 to 0.083 | 10.8 to 11.8 | 0.002 | 27.5 to 28.6 |
| ff_cold | 2.0 to 2.5 | 3.0 to 4.0 | 0.006 to 0.016 | 0.20 to 0.26 | 6.3 to 6.8 | 0.009 | 31.2 to 31.7 |
| ss_hot_bcs | 3.5 (see below) | 3.5 to 4.5 | 0.002 to 0.005 | 0.11 to 0.13 | 13.1 to 13.8 | 0.003 | 28.3 to 29.0 |

At the three ss corners the 0.45 V common mode printed trip_better_mv = -8 with 22 to 25 reversals in these runs. There better was already high at the first strobe, 280 ns after cal_en rises, before the bias had settled, and every later decision was in order. The previous sizes gave the same first decision at ss_hot in the same deck cut to its first six strobes at 0.45 V, so the cause is not the latch sizes. The bench now reads its decisions from the second strobe on. Rerun at ss_hot (`signoff sim signoff/alrim.toml comparator --corner ss_hot`), it reads trip points of 3.5 to 4.0 mV at all three common modes, with one reversal at 0.45 V. The trip_better_mv entries above for the ss corners are those of 0.3 and 0.15 V. Every other decision at every corner was in order.

The previous sizes gave, at tt with the same bench, trip points of 2.5 to 3.0 mV (better) and 3.5 to 4.0 mV (worse), kick_mv of 0.001 to 0.005, kick_peak_mv of 0.17 to 0.21 and delay_ns of 1.1 to 1.2. The input pair of the preamplifier (M4, M5) and its loads are unchanged, so the gain, the designed threshold and the input capacitance are as before.

Eight mismatch samples at tt (`signoff sim signoff/alrim.toml comparator --corner tt --samples 8`) give 16 trip points at each common mode:

| Common mode | Trip points | Mean | Three sigma |
|---|---|---|---|
| 0.3 V | 2.0 to 4.5 mV | 3.34 mV | 1.95 mV |
| 0.15 V | 1.5 to 4.5 mV | 3.34 mV | 2.37 mV |
| 0.45 V | 2.0 to 4.5 mV | 3.25 mV | 2.12 mV |

Over all three common modes the run prints a sigma of 0.78 mV for trip_better_mv and 0.63 mV for trip_worse_mv. Every sample decided in order, and the longest delay was 10.1 ns. The 0.5 mV step of the sweep limits the resolution of these estimates. A run with 30 samples was not made.

## Limitations

Each input presents roughly 0.25 pF of gate capacitance, because the input pair is sized for offset. Through the common tail, a change of det moves a floating hold by about a quarter of the change when both copies load a 1 pF hold. This scales the difference that the comparators see by about 0.75 while hold floats. In the run with the real cells, hold rose by 3.9 mV (this pull and the droop together) while det rose by about 12.5 mV over the sweep. The hold capacitor was therefore raised from 0.73 pF to 2.9 pF, which cuts the pull to about 4.5 percent, and the detector bench now loads det and hold with both comparators.

The random offset is at the edge of its budget. Three sigma is 1.95 mV at 0.3 V but 2.1 to 2.4 mV at the other two common modes, where one sample (offset about -1 mV) sets the spread. From the gate-shift factors above and the kit's mismatch parameters, the input pair of the preamplifier contributes about 0.4 mV of sigma and the latch input pair about 0.24 mV. A larger latch input pair with a preamplifier gain of 4.5 (R1 and R2 20 percent longer) gave a three sigma of 1.7 to 2.0 mV on the same eight samples (the same mismatch command on that schematic), but its kick on a floating hold was 0.03 to 0.04 mV after the edge and 0.36 to 0.58 mV at its peak, because the reset kicks amp_a and amp_b harder and the longer preamplifier time constant settles later. Meeting the budget with margin needs either more preamplifier gain without losing the cascode headroom, or a latch whose reset does not pull on the preamplifier outputs.

Noise is not simulated. The trip points are resolved only to the 0.5 mV step of the sweep.
