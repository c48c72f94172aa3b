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
0.09 V, and the residue missed 0.1 % at 20 ns. A transmission gate across the
outputs while the stage sampled brought tt from 0.22 % to 0.09 %, but it
barely loads the amplifier near mid-rail, so the residue still sat at -0.11 V
(tt) and -0.30 V (ss_cold) while sampling. In the non-overlap before p2 the
open-loop amplifier then turned the 40 to 57 mV that the released switches
left on the summing nodes into a residue of about -0.48 V, and a positive
full-scale residue slewed about 1 V (0.287 % at ss_hot, 0.266 % at ss_cold).
The transmission gate is gone. Two 10 um NMOS switches, across the first-stage
outputs and across the outputs, now hold the amplifier reset whenever p2 is
low, on a gate that a bootstrap cell keeps one supply above VCMI. While reset,
the amplifier's gain from a 50 mV input is 0.05 at ss_cold. mdac1_settle now
reads 0.0017 % (tt), 0.0058 % (ss_cold), 0.0141 % (ss_hot) and 0.0005 %
(ff_hot), with the residue within 1.6 mV of zero when the DAC connects.

1.6 Trim span below 4 %
-----------------------

mdac1_range read a span of 3.92 % at tt. A hand-run transient at tt that read
codes 0, 31, 0, 31 and 16 in turn gave gains of 1.95496 and 1.95341 for the
two readings of code 0, and 2.03360 for both readings of code 31. The second
pair gives a span of 4.01 %. Four warm-up conversions in place of two did not
mend it: the sign-off run in CI read 3.90 to 3.96 % at every corner. Code 0
read first keeps the higher gain, so the bank carries a memory of the earlier
word rather than a settling error. Since then the amplifier is held reset
whenever p2 is low (section 1.5), so every amplify phase starts from zero, and
the stage-1 decks integrate with gear at reltol 5e-4 in place of trap at 1e-3.
Which of the two removed the memory was not separated. mdac1_memory on the
extraction reads a memory of 0.00003 to 0.00035 % of the previous residue,
and 0.00014 to 0.00051 % after a change of trim word, at the four corners, and the
span's sigma over five seeds is 0.0036 to 0.0041 %, within the capacitors'
0.005 %. The span itself is centred in section 1.18.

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

The third attempt looked for time outside the regeneration, in the readout
and the tail, in comparator_decide at ss_cold. Reading inverters of twice the
width gave 1.21 ns, ready gates of twice the width 1.20 ns, both with a 12 um
tail 1.19 ns, latch devices of 4 um 1.21 ns, and 4 um latch devices with a
16 um tail 1.19 ns. None beat the 1.18 ns of the design as it stands, because
the regeneration of the core sets the time and only larger input devices
shorten it, which loads the sampled thresholds.

The comparator stays as it was, and after three attempts the row stays open
in the pending list with its best figure.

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

1.13 Reset bootstrap on the first-stage output
----------------------------------------------

The first reset drive was a bootstrap cell tracking one first-stage output.
The cell grounds its input for a moment as it turns off, so at the rise of p2
it pulled the first-stage common mode from 0.42 to 0.25 V, the output common
mode rose to 0.73 V and the residue stalled for about 1 ns (0.039 % and a
3.1 ns tail at ss_hot). One cell on one side also left the sides unequal by
1 mV. The cell now tracks VCMI, which no signal uses, and the tail at ss_hot
is 2.04 ns.

1.14 Loop slower than its unity-gain frequency
----------------------------------------------

At ss_cold mdac1_loop read 97 MHz and 89 degrees, yet a 1 mV step at the held
operating point decayed with 2.85 ns, the 2.7 ns the residue's tail showed.
The 4.2 kohm nulling resistor put the zero below the second pole. Halving it
gave 1.3 ns, but 65 degrees at tt and 59 degrees at ff_hot. The compensation
capacitors now return through 390 ohm to the cascode sources and the second
stage carries 1.5 times its current, which gives tails of 1.44 to 2.05 ns and
72 to 85 degrees over the corners. The two-pole estimate from the unity-gain
frequency and margin came out up to twice too fast, because the compensation
zero flatters both. mdac1_loop therefore also prints the one-pole estimate from
the loop's integrator crossing, which agrees with the transient tail within
about 20 %.

1.15 Stage-1 OTA gain at ff_hot
-------------------------------

With the faster loop, ota1's DC gain fell to 65 dB at ff_hot. The first
stage's output sits at 0.32 V there, which cannot keep both the NMOS cascode
and the sinks saturated, and the input pair was in triode. Longer
second-stage and sink devices (L of 1.2 and 1.6 um) gave 63.7 and 63.1 dB,
because these NMOS reach an intrinsic gain of only 25 to 45 even at 3.2 um.
The PMOS cascode's bulk on its source gave 63.7 dB, and L = 0.5 um gave
70.8 dB at ff_hot but 66.1 dB at ss_hot. A weak-inversion NMOS cascode of
96/1 um gave 68.7 dB, and a 48 um PMOS cascode with it gives 72.6 dB, which
was kept. ota1 draws 0.446 mA at tt, up from 0.32 mA.

1.16 Stage-1 benches after the cell was gathered
------------------------------------------------

Once the stage-1 MDAC became one listed cell, ota1_ac and mdac1_loop stopped
with an unknown subcircuit ota1, because they instantiated the cell's parts.
Both now instantiate mdac1_core. On the whole cell, the operating point of
mdac1_loop at ss_cold failed after gmin and source stepping, and more Newton
iterations (itl1 and itl6) mend it. The transient that sets the holds failed
its operating point at sf through 1 Tohm holds, so it holds through 1 Gohm
and the final operating point through 1 Tohm. The feedback gates leak about
340 pA at tt, so one leakage step left 11.6 mV on them at ff_hot, and two
steps with one hold a gate leave 0.2 to 0.6 mV. The CMFB did not settle in
2.5 cycles from the replica's reference (outputs at 0.640 V at ff_hot), so a
secant step to outputs at VCM starts it.

1.17 Drawing the stage-1 cell
-----------------------------

Each fault below was met while drawing mdac1_core and reading its extraction.

* Metal5 shields inside the trim bank loaded every pair's middle node with
  0.69 fF to VSS. The bank has no shields inside, and its plates alternate
  a b b a, so a bit plate faces only bit plates and a summing-node plate only
  summing-node plates.
* Tracks beside the bank plates coupled bit 4 to the summing node by 2.68 fF,
  because the extractor counts fringe from an edge to the nearest shape on its
  own layer. Bank wiring now runs as column lines under plates of its own
  kind, fenced by VSS guards, with the tracks in channels under Metal4
  shields, and the Metal4 via landings carry guards of their own.
* Magic merged vias of two nets 0.22 um apart, which KLayout's DRC passed, so
  LVS saw shorts. Vias of different nets are kept further apart.
* The kit's cmim cell insets its TopMetal1 on large capacitors, so the top
  strap missed it and the capacitor was open. The strap runs 1.2 um into it.
* The ntap1 cell draws nBuLay, which broke NBL.c between wells on different
  nets. The cell draws its own n-tap without it.
* Shields in the main rows loaded Cf's bottom plates to 850 fF and the summing
  node to 559 fF, and the Cs and Cf tracks coupled by 352 fF. The main rows
  have no shields, and the Cf track runs at the other edge of each channel
  (356 fF and 392 fF).
* The first extraction read 57.9 degrees at ff_hot against 72.5 on the
  schematic. Port labels on the nets' own tracks in place of risers, CMFB
  switches beside their capacitors and tracks 0.7 um apart give 62.6 degrees.
  A 0.35 um gap between devices cut the loop gain at 1 kHz by 17 dB on the
  extraction, for a cause not found, so the gap is 0.7 um.
* With 12 um fingers in ota1's first stage, the extraction's operating point
  in ota1_ac failed at ss_cold. The fingers are 6 um.
* The middle node of a bank pair carries 0.28 to 0.44 fF on the extraction,
  against the 0.02 fF of vetra-mdac architecture, section 4. Shields, a Metal4
  shield in the bank channels, a wider Metal5 strip and wider TopMetal1 shapes
  each raised it or left it. Growing the outer bank plates by 1 um cut the
  drift of the bank against Cf over the MIM corners instead. The span rows on
  the extraction at ss_cold and ff_hot, whose MIM corners differ, show what
  remains.
* mdac1_settle read the DAC's connection on a node inside the drawn cell,
  which has another name on the flat extraction, so it gave no figure there.
  It reads p2 and the sub-ADC's ready instead.
* On the first extraction mdac1_trim at tt chose word 24 and read a gain
  error of +1.02 %, and adc_run read codes 1 LSB off, because charges that
  the summing nodes took from other nets broke the relation G - 1 = J that
  the trim reads. The largest were 4.70 fF from the DAC drive xpb to sump,
  2.19 fF from outn to sumn, 12.2 fF against 1.66 fF from the reset
  bootstrap's boost plate, unequal CMFB plates, and pieces of floating metal
  of about 0.6 fF each. The summing nodes now rise in Metal4 corridors
  between vss fences that no other riser enters, and every dummy is tied to
  vss. tools/sum_coupling.py reads 0.0072 fF or less from a decision net,
  0.0017 fF from an output, no floating metal, and 0.021 fF between the sides
  for a clocked net, and mdac1_trim at tt chose word 15 and read -0.033 %.

1.18 Trim span on the extraction
--------------------------------

With Cf of 193 units, which centred the span on the schematic, the extraction
read 3.873 to 3.895 % at tt, ss_cold and ff_hot (nine runs), 3.2 % under the
schematic, because the middle node of every bank pair carries 0.1 to 0.8 fF
of wiring to vss. Cf of 187 units, with Cs 179, read 4.008 and 4.017 % at tt
and moved the span exactly as its ratio, but one unit of Cf moves the span by
0.021 %, so whole units leave it outside 4.000 to 4.030 % at ff_hot or
ss_cold. A three-quarter unit of Cf (one unit in series with three) now takes
the two bank dominoes beside bit 0, which were vss dummies. With Cf of 186
units it read 4.035 to 4.048 %, since the pairs beside those dominoes lost
their load to vss and the bank grew by 0.55 %. Cf of 187 units and three
quarters, with Cs of 179, reads 4.007 to 4.027 % over the four corners and
five seeds.

1.19 Supply ramp at ss_cold, seed 3
-----------------------------------

With Cf of 187 units and three quarters, mdac1_range at ss_cold with seed 3
stopped at 56.7 ns of the 100 ns supply ramp on a timestep too small at node
vdd, with trtol at 15. trtol of 10 or 7 passes it. At ss_cold seed 1 the
three read the same span within 0.0001 %, and trtol of 10 costs 10 % more
time, so the stage-1 decks run at trtol 10. mdac1_memory with no mismatch
then stopped the same way at 56.9 ns at trtol 10. Ramps of 70, 150 and
200 ns passed it, and so did chgtol of 1e-16, at 2.3 times the time. The
event is numerical and moves with the ramp, so a stage-1 deck that stops on a
timestep too small runs once more at trtol 7, which passed both, and its log
says so. To keep CI's time, they warm up
on two conversions in place of four, since mdac1_memory on the extraction
reads a memory of 0.0006 % or less at every corner, and at ss_cold seed 1 the
span moved by 0.0008 % and the run took 22 % less time.


1.20 Unequal carry steps of the trim bank
-----------------------------------------

Over the 50 seeds of make range-carries on the extraction, the carries into
codes 8 and 24 step by 0.137 to 0.146 % and the carry into 16 by 0.102 to
0.114 %, against a mean step of 0.1296 %. The pairs' middle nodes carry
unequal loads to vss (0.1 fF inside the bank rows, up to 0.8 fF at their
ends), so the bits do not weigh exactly 1, 2, 4, 8 and 16 pairs. A trimmed
part can sit 0.073 % from J = 1 beside those carries, against the half step
of 0.065 % in the gain budget. Nothing is changed yet, since mdac1_trim's
trimmed error stays within 0.1 % at every corner, inside the 0.25 % row.


1.21 Loop bench at ss_hot on the extraction
-------------------------------------------

With the drawn cell of Cf 187 units and three quarters, mdac1_loop at ss_hot
failed its last operating point and so gave no phase margin, which also left
the planted fault ota1_miller_digit without a run to compare against. The
open switches at 85 C leak 0.09 nA from the summing nodes and 0.21 nA from the
boosted gates, and the holds carried that leakage through 1 Tohm from sources
of 91 to 215 V, which gmin and source stepping could not reach. A current
source beside each hold now carries the part of the leakage that would move
its source more than 0.5 V from the wanted voltage, which is the same circuit
in part in its Norton form. Sources on the wanted voltage with all the
leakage in current sources also passed ss_hot, but stopped mdac_loop's
operating point at ss_cold, so the split keeps every corner at which the
plain holds converged on its old circuit. The operating point then lies
0.32 mV from the transient at ss_hot, and the loop reads
72.2 degrees at 66 MHz. ota1_ac and mdac_loop use the same holds.

On the extraction, ota1's DC gain reads 74.1, 76.7, 69.8 and 70.7 dB at tt,
ss_cold, ss_hot and ff_hot, so ss_hot stays 0.2 dB under the 70 dB design
target while it meets the specification's 66 dB, and the loop's margin at
ff_hot reads 61.4 degrees against the 70 degrees of the design target and the
specification's 60. The settling row, which both serve, is met at every
corner on the extraction.


1.22 Planted compensation fault on the drawn cell
-------------------------------------------------

The planted fault ota1_miller_digit patched only the schematic of ota1, and
once the drawn cell's extraction stood in for that schematic, mdac1_loop
simulated the same circuit with and without the fault, so the fault caught
nothing. The patch now shrinks the compensation capacitors in the layout
script's device table as well, as a designer who carried the slip into the
drawing would, and the fault rebuilds the cell before its run. The drawn cell
then still matches its schematic.


1.23 Forced-code reading away from the null
-------------------------------------------

The trim procedure reads J - 1 as the mean difference of the codes of 64
levels with the stage-1 decision forced to 0 and to +1, divided by 64. The
levels sit 63/64 LSB apart, so each one lands 1/64 LSB further along a code
step than the one before only while the stage-1 gain is 2. With the model
and no noise, a Cs error of +2 % read 0.95 code in place of 1.28, and -2 %
read -1.34. Over 8000 planted cases of the procedure's tests, the chosen
word was never more than one word from the best, but its J could lie up to
0.42 of a step (0.11 % of J) further from 1 than the best word's. Near the
null the gain is within about 1/(2 beta A0) of 2 and the reading is exact to
1/4096, and the sign held over J - 1 of +-2 %, so the search still ends on
the null. The fault lies in reading far from the null, which the search
needs only for its sign. Nothing is changed, and mdac1_trim, which reads J
from residues, checks the gain of the word it finds and of the words read
nearest J - 1 of +-0.07 %.


1.24 Block runs of the model
----------------------------

The first block runs cost 9 core-minutes a corner, 7.7 of them in one deck
of the fifteen comparators on two clock generators, against the 1.2 of the
CPU budget. The comparators now run a successive approximation of six
decisions in one transient, on bench sources that copy the clock
generator's edges and loads at the corner, and a short deck of the clock
generator alone gives the phases. Plain 100 ps sources read -4 mV where the
generator gives -13.5 mV, so the edges must be copied. The trim condition
measures only the loop and copies the capacitors from the corner. The set
then costs 1.0 to 1.5 core-minutes a run.

At ss_cold the check that each comparator's input followed the plan of its
printed decisions stopped every run, first by up to 0.9 mV and, at seed 4
and without mismatch, by 6 and 18 mV. The in-deck integrator that moves the
input reads the comparator's output during a window, and at ss_cold that
window can catch the output before it settles. The offset is now the
input's own last position, a departure of more than 32 mV stops the run, and
the offsets at ss_cold carry that uncertainty, which the redundancy of
125 mV absorbs. With mismatch, the stage 2-6 feedback
factor read as loop gain over amplifier gain at 10 kHz came out between
0.19 and 0.56 and once gave a negative parasitic, which stopped the model.
It is read at 1 MHz, where the compensation sets both gains. The stage 2-6
DC gain still reads 75 to 91 dB with mismatch against 74 dB without, which
moves k by less than 0.1 % and is not explained yet. The slew of stages 2
to 6 first read 1.2 V/ns, which was the feedthrough of p2's edge, and is now
read after it.

The sub-ADC thresholds of the block runs sit about 14 mV inside their
nominal values at tt, where subadc_threshold reads about 28 mV. The two
benches differ in input load, input waveform and clock loads, and the cause
of the gap is not found yet. Both stay far inside the redundancy of 125 mV.


1.25 CPU time with the model
----------------------------

With model_sndr's 24 runs, each running two decks at once, the clean-clone
CI run took 273.5 CPU minutes on 8 cores, against 160.9 before the model and
the 200 of the budget. The block runs then ran one deck at a time, so that
the bench adds no process beyond signoff's own jobs, and the run took 230.9
CPU minutes, of which model_sndr's runs took 1.1 to 1.8 core-minutes each.
The comparator deck of the block runs then took abstol 1e-9, vntol 1e-4,
KLU and trtol 10, which took 38 % off its time at tt with the same fifteen
offsets, and the stage-1 decks took KLU, which read the same spans at ff_hot
and ss_cold over five seeds.
The clean-clone run with both changes took 216.2 CPU minutes, still 16 over
the budget.

The converter decks then took a largest step of 1 ns in place of 0.2 ns,
which KLU allows. adc_run at tt, run by signoff sim, took 444 s of CPU in
place of 634 s and read the same codes, all four corners read their ideal codes, and a step of 2 ns
stopped in the supply ramp. subadc_threshold now finds each threshold by a
successive approximation of six steps on four sub-ADCs at once, which takes
0.8 us of simulated time in place of a 3.4 us ramp, and resolves a
threshold within 2 mV in place of 4 mV. Its longest run in CI took 0.7
minutes in place of 1.9.

The stage-1 decks did not get faster. Their steps crowd at the clock edges,
about 165 accepted steps at each, and a quarter of all steps are rejected.
On mdac1_range's deck at tt without mismatch, run by hand, a largest step of
5 ns, or abstol 1e-9 with vntol 1e-4, took 95 to 100 % of the time, and
chgtol 1e-13 stopped on a timestep too small. mdac1_range without its two
warm-up conversions, by signoff sim without mismatch, read a span of 3.77 %
at ss_cold against 4.02 % with them. A largest step of 0.5 ns in
mdac1_settle, by signoff sim without mismatch, moved its figure at ff_hot
from 0.0132 to 0.0184 % and was not taken.

The clean-clone run with these changes took 134.7 CPU minutes in 19 minutes
of wall time. The benches that were not changed also took 0.56 to 0.82 times
their minutes of the run before, 0.68 times in all, so much of the drop is
the machine's load. At the load of the run before, the changed benches would
have saved about 22 core-minutes, which leaves about 194. A second
clean-clone run, after a change that moved no figure, took 161.5 CPU
minutes in 22 minutes, with every row as before.
