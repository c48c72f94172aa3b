.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

==========================
vetra-mdac design failures
==========================

1. Failures
===========

Each failure met while building the converter is listed below with its cause
and its fix.

1.1 Mid-rail transmission gates
-------------------------------

A transmission gate of 2 um and 4 um at 1.08 V and ss_cold measured 48 kohm at
0.55 V in a DC sweep, against 1.4 kohm at 0.3 V. The NMOS and PMOS thresholds
together exceed the supply there, so neither device conducts well around VCM.
Every switch that carries the signal mid-rail is therefore an NMOS on a
bootstrapped gate, and the DAC reaches D = 0 without a switch to VCM (the Cs
halves go to VREFP and VREFN).

1.2 Minimum MIM unit under the least area
-----------------------------------------

A unit of 1.14 um square has 1.2996 um2, under the kit's least MIM area of
1.3 um2. The unit is 1.15 um square.

1.3 Back-end decisions taken on a collapsing residue
----------------------------------------------------

The first stage 2 to 6 sub-ADC compared the previous residue directly, with a
two-pair comparator whose reference pair sat on the ladder taps. In a stage-1
and stage-2 transient at tt, stage 2 decided D = 0 for a residue of -0.40 V.
Its latch clock rises just as the previous stage leaves its amplify phase, and
the residue moved by 0.15 V during the regeneration. The output common mode
of 0.47 V against the taps at 0.6 V also scaled its threshold. Every sub-ADC
and the flash now hold Vin minus the threshold on capacitors whose bottom
plates stop tracking on the early phase, with the reference pair at VCM. The
same converter then gave the ideal code for all six inputs of hand-run ramp
tests at tt, ss_cold, ss_hot and ff_hot.

1.4 Output common mode below VCM
--------------------------------

The SC CMFB refreshed its capacitors to V(ib), while the CMFB devices needed a
gate voltage 53 to 66 mV lower to carry their share of the second-stage
current. The outputs settled near 0.54 V and took more than ten cycles to get
there after power-up. A replica of the second stage now makes the refresh
reference, the refresh runs in both phases, and the output common mode lies
within 20 mV of VCM at every corner by the fifth cycle.

1.5 Amplifier railed while sampling
-----------------------------------

While stage 1 samples, its amplifier inputs sit at VCMI and its outputs are
free, so they railed (-0.75 V differential at tt). At the start of the amplify
phase the summing nodes were kicked to -0.04 V and the output common mode to
0.09 V, and the residue missed 0.1 % at 20 ns. The outputs are now shorted
through a transmission gate while the stage samples. The error at tt fell
from 0.22 % to 0.09 %. The slow corners still miss, as listed in the pending
list.

1.6 Trim span below 4 %
-----------------------

mdac1_range read a span of 3.92 % at tt. A hand-run transient at tt that read
codes 0, 31, 0, 31 and 16 in turn gave gains of 1.95496 and 1.95341 for the
two readings of code 0, and 2.03360 for both readings of code 31. The second
pair gives a span of 4.01 %. Four warm-up conversions in place of two did not
mend it: the sign-off run in CI read 3.90 to 3.96 % at every corner. Code 0
read first keeps the higher gain, so the bank carries a memory of the earlier
word rather than a settling error. Its cause is not found, and the row stands
in the pending list.

1.7 Operating point of the whole converter
------------------------------------------

The DC operating point of the whole converter did not converge in 7.5 minutes
(gmin and source stepping failed, then the transient fallback gave nan). The
converter benches start from a supply ramp with every node at 0 V.

1.8 Bootstrap terminal stress
-----------------------------

The bootstrapped switch puts 1.49 to 1.63 V across some gate, drain and source
pairs at the clock edges (bootstrap_stress at all four corners), against the
1.32 V of the supply's upper limit. A version with a delayed, wider bottom
switch, a 1 um top switch and a weak pull-down under the cascode reached
1.334 V at ff_hot, but on the feedback switches it held the amplifier output
low during the release delay, and mdac1_settle at tt rose to 3.48 %. The cell
stays as it was, and the row stands in the pending list.

A third attempt read the waveforms of bootstrap_stress at ff_hot. The worst
pair, 1.63 V, is the clock against the bottom plate of the boost capacitor
(xmstart). When the top plate joins the gate, the charge it shares drags the
floating bottom plate to -0.31 V before the input device catches it, and the
control node follows it to -0.25 V. Boost capacitors of 30 um and 40 um in
place of 22 um did not help (1.64 V both), because the dip comes before the
input device conducts, not from the ratio. Driving the cell from the clock
generator's own p1 and p1b, which are one inverter apart, gave 1.58 V, and
showed that the clock nets themselves pass the rails by 35 mV at ff_hot. At
ff_hot the supply is 1.32 V, equal to the row's limit, so no cell driven by
these clocks can meet the row there. The cell stays as it was, and the row
stands in the pending list after its third recorded attempt.

1.9 Comparator decision time at ss_cold
---------------------------------------

The StrongARM with its SR latch decides in 1.18 ns at ss_cold for 1 mV of
overdrive (comparator_decide), against the 1.0 ns budget. About 0.6 ns is
regeneration with both latch devices near threshold at 1.08 V and -40 C. The
latch clock rises at least 0.8 ns before p2, so the DAC still connects within
0.4 ns of the amplify phase.

The second attempt split the 1.18 ns at ss_cold from the waveforms: 0.78 ns
from the latch clock to the first reading inverter, and 0.37 ns through the SR
latch and the two levels of the ready logic. Three changes were tried in
comparator_decide at ss_cold, and none was kept.

* Twice the input pairs (12 um), tail (16 um) and latch devices (4 um) gave
  1.08 ns, with twice the input capacitance on the sampled thresholds.
* A NAND latch fed straight from the core saved one gate but loaded the core
  unevenly by the previous decision. The 1 mV sign test then failed.
* A double-tail comparator with the same input devices took 1.49 to 1.56 ns,
  because its first stage must pull its outputs below the NMOS threshold at
  1.08 V before the latch starts.

The comparator stays as it was, and the row stands in the pending list.

1.10 DVALID never rose after power-up
-------------------------------------

In adc_run the clock started when the supply ramp ended and RST_N rose at the
same time. DOUT carried the right codes, but DVALID stayed low for the whole
2.6 us run. RST_N was low from the start without a falling edge, and no clock
edge came while it was low, so the co-simulated reset registers were never
reset and the hold counter stayed unknown. A run with one clock edge inside
the reset gave DVALID at the 17th edge. adc_run now holds RST_N through the
first clock edge after the ramp.

1.11 Stage-1 operating point at ss_cold
---------------------------------------

The stage-1 benches start from a DC operating point. For mismatch seeds 4 and
5 at ss_cold, gmin and source stepping failed and the transient fallback
stopped with a timestep too small at node vdd, so mdac1_range gave no figure.
The converter decks already start from a supply ramp with every node at
0 V. The stage-1 benches are to do the same, with the warm-up checked against
the gains read from an operating point.

1.12 Sub-ADC thresholds pulled towards zero
-------------------------------------------

The sub-ADC threshold bench read thresholds of +-85 mV at VCM - 50 mV and
+-93 mV at VCM + 50 mV at tt, and +-77 mV and +-109 mV at ss_cold, against
+-125 mV. The waveforms showed the cause. When the early phase falls, the
track switch leaves its channel charge on a bottom plate whose top plate
floats, so the held difference grew by about half the input (99 mV became
148 mV at tt). Half-size dummy switches on the held plates now take most of
that charge back, and the thresholds read +-93 and +-101 mV at tt, +-85 and
+-117 mV at ss_cold. The rest depends on the input level and stays. Plain
bottom-plate sampling would need the threshold switches to settle mid-rail
within the non-overlap, which the transmission gates cannot do at ss_cold
(section 1.1). The error stays inside the redundancy of +-125 mV, and the
project's row holds it to half of that.

