.. ==============================================================================
.. datasheet.rst    vetra-mdac datasheet
.. ==============================================================================

=====================
vetra-mdac datasheet
=====================

1. Description
==============

vetra-mdac is an 8-bit, 10 MS/s pipelined ADC macro on IHP SG13G2 for a
general-purpose microcontroller. It is built from six 1.5-bit flip-around MDAC
stages and a 2-bit flash, and SystemVerilog logic aligns and corrects the
stage digits. The stage-1 interstage gain is trimmed in production by a 5-bit
binary bank on its sampling capacitor, and the tester reads the gain from
output codes with the stage-1 decision forced through TEST[1:0].

2. Ports
========

The macro has the ports listed below. Analog levels come from the bench and
stay fixed over supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Description
   * - VINP, VINN
     - in
     - 1.0 Vpp differential input, common mode VCM +- 50 mV
   * - CLK
     - in
     - sample clock, 10 MHz, duty 45 to 55 %
   * - RST_N
     - in
     - active-low reset of the logic, held low until VDD is in range
   * - VREFP, VREFN
     - in
     - DAC references, 0.85 V and 0.35 V
   * - VCM
     - in
     - 0.6 V, signal and OTA output common mode
   * - VCMI
     - in
     - 0.30 V, OTA input common mode
   * - IBIAS
     - in
     - 10 uA bias current into the macro
   * - TRIM[4:0]
     - in
     - stage-1 gain trim word, static, power-on default 10000
   * - TEST[1:0]
     - in
     - 00 normal, 01 forces D1 = -1, 10 forces D1 = 0, 11 forces D1 = +1
   * - DOUT[7:0]
     - out
     - corrected code, offset binary
   * - DVALID
     - out
     - high while DOUT holds a valid conversion
   * - VDD, VSS
     - supply
     - 1.2 V +- 10 %

3. Operation
============

3.1 Conversion
--------------

Stage 1 samples the input on the CLK falling edge, when its top-plate switch
opens on p1e, and amplifies while CLK is low. Each later stage samples the
previous residue in the phase in which that stage amplifies. DOUT holds
conversion n from the fifth CLK rising edge after its sampling edge, counting
the edge half a period after sampling as the first. DVALID rises on the 17th
rising edge after RST_N rises, so it stays low for at least 16 cycles.

3.2 Stage circuits
------------------

Every switch that carries the signal mid-rail is an NMOS on a bootstrapped
gate, because a transmission gate at 1.08 V and ss_cold passes tens of
kilohms around VCM. Cs is split in two halves. For D = 0 one half goes to
VREFP and the other to VREFN, so the DAC needs no switch to VCM. The DAC holds
the D = 0 pattern until the comparators are ready, so it never acts on the
previous decision.

The stage-1 amplifier is a two-stage OTA with a PMOS input pair, a cascoded
first stage and its compensation capacitors returned to the first stage's
cascode sources. It is held reset whenever p2 is low. Two NMOS switches, one
across the first-stage outputs and one across the outputs, share a gate that a
bootstrap lifts one supply above VCMI, so the amplifier never runs open loop in
the non-overlap and each amplify phase starts from a residue near zero.

Each sub-ADC comparator sees Vin minus its threshold on two 30 fF capacitors
whose top plates were reset to VCM, and its reference pair sits at VCM. The
input common mode therefore cannot scale the threshold. The bottom plates stop
tracking when the stage's early phase falls, so the decision rests on held
charge while the previous stage leaves its amplify phase.

3.3 Trim
--------

The residue of stage 1 is Vout = (2 + e)k Vin - (1 + e)k D Vref with
k = 1/(1 + 1/(beta A0)). The bank adds 1 to 16 series pairs of minimum MIM
units to Cs, so every step is one pair (1.08 fF) against a Cf of 187 units and
a three-quarter unit, which centres the span of the drawn cell. With TEST
forcing D = 0 and then D = +1 on one input, the
difference of the two residues is J Vref with J = (1 + e)k, and the trim word
is the one that brings J nearest to 1. The word is chosen at 27 C and 1.2 V
and then held over temperature and supply.

3.4 Test mode and trim procedure
--------------------------------

TEST[1:0] forces the stage-1 decision in the stage-1 decoder, so the DAC and
the digit sent to the logic carry the same decision, while the later stages
convert as usual. The tester applies 64 static input levels spaced 63/64 LSB
apart, centred on VREF/4 and all between 0 and VREF/2. At each level it reads
DOUT with TEST = 10, which forces D1 = 0, and with TEST = 11, which forces
D1 = +1. The mean of the first code less the second over the 64 levels,
divided by 64, is the reading of J - 1, and a positive reading means that J
lies above 1. Because the levels step by 63/64 LSB, each lands 1/64 LSB
further along a code step than the one before, so the reading resolves a
sixty-fourth of a code near J = 1.

J rises with the trim word. The search starts at the power-on word 16 and
moves 8, 4, 2 and then 1 word in the direction that each reading's sign
gives. The two neighbours of the last word are then read, and the word whose
reading lies nearest zero is chosen. If that word's reading points toward a
neighbour not yet read, that neighbour is read as well, so a trim reads five
to seven words of 128 conversions each. The word is chosen at 27 C and
1.2 V and then held over temperature and supply. The procedure is
python/vetra/trim.py, and mdac1_trim runs the same search on the residues of
the stage-1 transistor netlist.

Away from J = 1 the reading is not linear in J, because the levels cover a
code step evenly only while the stage-1 gain is 2. The sign stays right over
J - 1 of +-2 %, which is all that the search needs before its last steps
(vetra-mdac design failures, section 1.23).

3.5 Real-number model
---------------------

The real-number model (model/) is written in SystemVerilog and runs in
Icarus Verilog. It takes all of its values from one parameter file, which
block simulations of the same netlists write at the same corner and seed,
and it refuses a file with a missing, unknown, repeated or non-numeric key.
Each of the six stages computes its residue target from the feedback factor,
the loop gain and the capacitor error, as (2 + e) k Vin - (1 + e) k D Vref.
The amplifier starts each amplify phase at zero, slews while it is far from
the target and then settles with the loop's measured time constant for the
amplify time that the clock generator leaves at the chosen rate. Each stage
adds normally distributed noise to its sampled input, with an rms value
estimated from kT/C and from ngspice's .noise analysis of the amplifier, and
a seed chosen for the run. The sub-ADC and flash comparators carry their
simulated offsets, and stage 1 takes its trim word and its forced decision as
the macro does. The decisions pass through rtl/correction.sv on the same
clock edges as in the transistor runs, so DOUT and DVALID come from the real
logic, and the model also sums the digits itself as a check on the logic.

The block runs (python/vetra/blocks.py) read each amplifier's DC gain in
place, the loop's integrator crossing and its slew, the capacitors of every
stage from short AC runs at the seed's mismatch, the offsets of all fifteen
comparators from one deck, and the amplify time from the clock generator at
10 and 20 MHz. Converter transients are too slow to serve as parameter runs.

4. Electrical characteristics
=============================

4.1 Rows of the specification
-----------------------------

The table below gives every row of the sign-off run that CI made on a clean
clone of this release (`signoff run signoff/adc.toml`, corners tt, ss_cold,
ss_hot and ff_hot, five mismatch seeds where a row asks for them), with its
worst, least and greatest figure and the corner where the worst falls.
tools/results_rst.py wrote it from that run's table. The netlist column says
what each bench simulates. Extraction means the drawn stage-1 cell's
extracted netlist, with every other block from its schematic, and model
means the real-number model with parameters from block runs of those same
netlists at the same corner and seed. Signoff reports any run that holds a
schematic leaf as on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Least
     - Greatest
     - Unit
     - Where
     - Netlist
     - Status
   * - Stage-1 interstage gain error from 2 after trim (s1_gain_trimmed)
     - at least -0.25, at most 0.25
     - -0.0898
     - -0.0898
     - -0.04828
     - %
     - ss_hot
     - extraction, stage 2 schematic
     - met on the schematic
   * - Untrimmed stage-1 gain error inside the trim range (margin) (s1_untrimmed_inside_range)
     - at least 0
     - 1.6218
     - 1.6218
     - 1.9574
     - %
     - ss_hot sample 3
     - extraction, stage 2 schematic
     - met on the schematic
   * - Trim range, code 0 to code 31 (at least +-2 %) (s1_trim_span)
     - at least 4
     - 4.0071
     - 4.0071
     - 4.0259
     - %
     - ff_hot sample 2
     - extraction, stage 2 schematic
     - met on the schematic
   * - Trim step, span over 31 codes (s1_trim_step)
     - at most 0.13
     - 0.12987
     - 0.12926
     - 0.12987
     - %
     - ss_hot sample 1
     - extraction, stage 2 schematic
     - met on the schematic
   * - Stage-1 OTA DC gain (ota1_dc_gain)
     - at least 66
     - 69.811
     - 69.811
     - 76.651
     - dB
     - ss_hot
     - extraction
     - met
   * - Stage-1 differential loop phase margin, amplify configuration (s1_loop_pm)
     - at least 60
     - 61.4
     - 61.4
     - 76.558
     - deg
     - ff_hot
     - extraction
     - met on the schematic
   * - Stage-1 residue error 20 ns after a full-scale step (s1_settling)
     - at most 0.1
     - 0.013184
     - 0.0035139
     - 0.013184
     - %
     - ff_hot
     - extraction, stage 2 schematic
     - met on the schematic
   * - Stage-1 common-mode loop phase margin, amplify configuration (s1_cm_loop_pm)
     - at least 45
     - 100.45
     - 100.45
     - 109.19
     - deg
     - ss_cold
     - extraction
     - met on the schematic
   * - Stage 2-6 differential loop phase margin, amplify configuration (backend_loop_pm)
     - at least 60
     - 73.353
     - 73.353
     - 94.232
     - deg
     - ff_hot
     - schematic
     - met on the schematic
   * - Stage 2-6 common-mode loop phase margin, amplify configuration (backend_cm_loop_pm)
     - at least 45
     - 103.7
     - 103.7
     - 111.37
     - deg
     - ss_cold
     - schematic
     - met on the schematic
   * - Stage-1 residue error in the tenth cycle after power-up (s1_startup)
     - at most 0.1
     - 0
     - 0
     - 0
     - %
     - tt
     - extraction, stage 2 schematic
     - met on the schematic
   * - Largest code error of a short ramp from power-up, transistors (adc_codes_corners)
     - at most 1
     - 0
     - 0
     - 0
     - LSB
     - tt
     - extraction of stage 1, schematics
     - met on the schematic
   * - Largest code error of a 32-point ramp, transistors (adc_codes_typical)
     - at most 1
     - 0
     - 0
     - 0
     - LSB
     - tt
     - extraction of stage 1, schematics
     - met on the schematic
   * - Model against transistors on every code of the 32-point ramp (model_agreement)
     - at most 1
     - 0
     - 0
     - 0
     - LSB
     - tt
     - model and transistors
     - met on the schematic
   * - Supply power at 10 MS/s, bench references excluded (supply_power)
     - at most 2.5
     - 1.6829
     - 1.6829
     - 1.6829
     - mW
     - tt
     - extraction of stage 1, schematics
     - met on the schematic
   * - SNDR, -1 dBFS sine near Nyquist, 10 MS/s, after trim, model (sndr)
     - at least 46
     - 47.496
     - 47.496
     - 48.381
     - dB
     - ff_hot sample 5
     - model
     - met on the schematic
   * - SNDR, -1 dBFS sine near Nyquist, 20 MS/s, after trim, model (sndr_20msps)
     - at least 47
     - 48.026
     - 48.026
     - 48.282
     - dB
     - ff_hot
     - model
     - met on the schematic (stretch)
   * - Self-checking and reset benches of the correction logic, failures (logic_bench)
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - RTL
     - met
   * - Worst setup slack, slow and fast corners, 5 % derate (logic_setup_slack)
     - at least 0
     - 9.6478
     - 9.6478
     - 9.6478
     - ns
     - tt
     - routed logic
     - met
   * - Worst hold slack, slow and fast corners, 5 % derate (logic_hold_slack)
     - at least 0
     - 0.1115
     - 0.1115
     - 0.1115
     - ns
     - tt
     - routed logic
     - met
   * - Detailed-route violations of the correction logic (logic_route)
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - routed logic
     - met
   * - p1 width at 45 % duty, at least 0.45 T - 2 ns (design review R8) (clock_p1_width)
     - at least 43
     - 43.051
     - 43.051
     - 43.828
     - ns
     - ss_cold
     - schematic
     - met on the schematic
   * - p2 width at 55 % duty, at least 0.45 T - 2 ns (design review R8) (clock_p2_width)
     - at least 43
     - 43.195
     - 43.195
     - 43.901
     - ns
     - ss_cold
     - schematic
     - met on the schematic
   * - Non-overlap from p1 to p2 (clock_nonoverlap)
     - at least 1, at most 2
     - 1.8768
     - 1.1355
     - 1.8768
     - ns
     - ss_cold
     - schematic
     - met on the schematic
   * - p1e falls ahead of p1 (clock_early)
     - at least 0.3, at most 0.6
     - 0.30422
     - 0.30422
     - 0.5866
     - ns
     - ff_hot
     - schematic
     - met on the schematic
   * - Comparator latch after its own stage's p1e falls (clock_latch)
     - at least 0.2
     - 0.25755
     - 0.25755
     - 0.4722
     - ns
     - ff_hot
     - schematic
     - met on the schematic
   * - Comparator decision at 1 mV overdrive, including its SR latch (comparator_decision)
     - at most 1
     - 1.177
     - 0.36825
     - 1.177
     - ns
     - ss_cold
     - schematic
     - missed on the schematic
   * - Largest voltage across gate, drain and source pairs in the bootstrap (bootstrap_stress)
     - at most 1.32
     - 1.6281
     - 1.4906
     - 1.6281
     - V
     - ff_hot
     - schematic
     - missed on the schematic
   * - Largest on-resistance of the bootstrapped switch over the input range (bootstrap_ron)
     - at most 100
     - 81.19
     - 50.779
     - 81.19
     - ohm
     - ss_hot
     - schematic
     - met on the schematic
   * - Largest sub-ADC threshold error at input common modes VCM - 50 mV and VCM + 50 mV (design review R5) (subadc_threshold)
     - at most 60
     - 29.998
     - 22
     - 29.998
     - mV
     - ss_cold
     - schematic
     - met on the schematic
   * - SNDR, -1 dBFS sine near Nyquist, 10 MS/s, after trim, model, typical corner without mismatch (sndr_typical)
     - at least 46
     - 48.148
     - 48.148
     - 48.148
     - dB
     - tt
     - model
     - met on the schematic

The rows comparator_decision and bootstrap_stress are missed after three
attempts each and stand in the pending list (section 5).

4.2 Converter and model
-----------------------

The 32-point ramp of the whole converter at tt gave the ideal code for every
input, and the same converter at each corner gave the ideal code for each of
its four judged inputs from power-up, with the input common mode alternating
between VCM - 50 mV and VCM + 50 mV. The model, with parameters from block
runs at tt, gave the transistors' code on every one of the 32 inputs.

The trim procedure on the model's forced-code readings chose word 17 at
every corner and seed but at ss_hot and ff_hot, where seeds chose 17 or 18.
mdac1_trim chose word 17 on the transistors at every corner. With the word
held at the corner's own supply and temperature, the model's SNDR for a
-1 dBFS sine near Nyquist lies between 47.50 and 48.38 dB at
10 MS/s over the 20 runs, and between 47.54 and 48.36 dB at
20 MS/s, where the stretch row at the four corners without mismatch reads
48.03 to 48.28 dB. An ideal 8-bit model gives 48.75 dB on the same record. The plots
below are doc/sndr_corners.png, doc/spectrum.png and doc/trim_gain.png,
written by tools/datasheet_plots.py from the model_sndr runs of the sign-off
run. The spectrum is that of the worst corner and seed, and the gain against
the trim word follows from the parameters that seed 1's block runs gave at
each corner.

.. image:: sndr_corners.png
   :width: 48 %

.. image:: spectrum.png
   :width: 48 %

.. image:: trim_gain.png
   :width: 48 %

4.3 Stage-1 settling on the extraction
--------------------------------------

The plot below is doc/settling.png, written by tools/datasheet_plots.py from
the mdac1_settle runs of the sign-off run on the extraction of the drawn
cell. It shows the residue's distance from its final value after the DAC
connects for a full-scale step, at each corner. At 20 ns the residue lies
0.0035 to 0.013 % of full scale from its final value over the four corners,
against the 0.1 % of the specification's row.

.. image:: settling.png
   :width: 48 %

4.4 Power
---------

The supply power at 10 MS/s and tt is split below. adc_ramp read the analog
supply current over its 32 conversions, ota1_ac read the stage-1 amplifier's
current, and logic_flow gave the correction logic's power at the typical
Liberty corner and 10 MHz, which adc_ramp adds because the logic runs in
Icarus.

.. list-table::
   :header-rows: 1

   * - Item
     - Power (mW)
     - Run
   * - Stage-1 amplifier
     - 0.608
     - ota1_ac at tt, 1.2 V times its supply current
   * - Stages 2 to 6, sub-ADCs, flash, clock generator, bias and switches
     - 1.035
     - adc_ramp at tt less the stage-1 amplifier
   * - Analog in all
     - 1.643
     - adc_ramp at tt
   * - Correction logic
     - 0.040
     - logic_flow, typical corner, 10 MHz
   * - Total
     - 1.683
     - adc_ramp at tt (power_mw)

4.5 Stage 1 drawn
-----------------

The stage-1 MDAC is drawn as one cell, mdac1_core, by layout/mdac1_core.py
from the kit's PCells. It holds ota1, the common-centroid array with its trim
bank and dummy ring, the bootstrapped and bottom-plate switches, the amplifier
reset and the decoder, in 78 486 um2. The picture below is doc/layout.png,
rendered by tools/layout_png.py from the GDS that make layout writes.

.. image:: layout.png
   :width: 45 %

The couplings that the extraction puts on the summing nodes were read by make
couplings on this release. Each bit node of the bank couples to the summing
node by 0.0092 fF or less a pair, a net that moves with the decision by
0.0072 fF or less, an output by 0.0017 fF, and a clocked net differs between
the two sides by 0.021 fF or less. No floating metal couples to either
summing node.

4.6 Trim range at every carry
-----------------------------

make range-carries read the stage-1 gain at codes 0, 7, 8, 15, 16, 23, 24 and
31 over the 50 mismatch seeds of design review R1, at tt on the extraction of
this release. Every seed met the three range rows. The table gives the spread
over the seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Mean
   * - Span, code 0 to code 31 (%)
     - 4.0086
     - 4.0271
     - 4.0183
   * - Step, span over 31 codes (%)
     - 0.12931
     - 0.12991
     - 0.12962
   * - Untrimmed gain inside the range, margin (%)
     - 1.6077
     - 1.9320
     - 1.78
   * - Step into code 8 (%)
     - 0.1374
     - 0.1459
     - 0.1428
   * - Step into code 16 (%)
     - 0.1015
     - 0.1136
     - 0.1080
   * - Step into code 24 (%)
     - 0.1376
     - 0.1461
     - 0.1428

The span's sigma over the 50 seeds is 0.0037 %, within the capacitors' own
0.005 %. The carries into 8 and 24 step by about 1.10 times the mean step,
and the carry into 16 by about 0.83 times, so a trimmed part can sit up to
0.073 % from J = 1 next to those carries, past the half step of 0.065 % that
the gain budget of vetra-mdac architecture, section 5, carries.

4.7 Memory of the previous residue
----------------------------------

make memory converted one input of -150 mV at code 16 with the decision
forced to 0 after residues near each end of the range, after itself, and
after conversions at codes 31 and 0, on the extraction of this release. The
table gives the change of its residue in % of the change of the residue
before it (memory), and its largest shift after a change of word in % of its
own residue.

.. list-table::
   :header-rows: 1

   * - Corner
     - Memory (%)
     - After a word change (%)
   * - tt
     - 0.00035
     - 0.00051
   * - ss_cold
     - 0.00003
     - 0.00043
   * - ss_hot
     - 0.00016
     - 0.00014
   * - ff_hot
     - 0.00022
     - 0.00050

At ss_cold the run stopped once on a timestep too small during the supply
ramp and ran again at trtol 7, as every stage-1 deck does.

4.8 Range crossings
-------------------

Each block's shortest bench ran once, outside CI, at the crossings of the
specification's ranges that the kit's corners leave out (make crossings, on
the schematic netlists of this release). The crossings are ss at 1.08 V and
-40 C (ss_cold_low), ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ff at
1.32 V and -40 C, sf and fs at 1.2 V, and the passives against the
transistors (res and cap bcs with ss, wcs with ff). The table, made by
tools/crossings_table.py from that run, gives every figure. The comparator's
decision at ss_cold_low and the bootstrap's stress at every crossing miss
their rows, as they do at the corners, and stand in the pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - sf
     - fs
     - ss_passives_fast
     - ff_passives_slow
   * - ota1_dc_gain (dB)
     - 78.69
     - 80.16
     - 71.21
     - 80.35
     - 72.45
     - 78.47
     - 71.79
     - 72.72
   * - s1_loop_pm (deg)
     - 85.56
     - 84.91
     - 72.91
     - 76.55
     - 79.16
     - 80.18
     - 76.43
     - 79.42
   * - s1_cm_loop_pm (deg)
     - 100.9
     - 105.2
     - 112.7
     - 110
     - 109.3
     - 108.7
     - 108.5
     - 109.8
   * - backend_loop_pm (deg)
     - 94.23
     - 91.08
     - 72.42
     - 86.48
     - 86.49
     - 86.84
     - 78.25
     - 80.67
   * - backend_cm_loop_pm (deg)
     - 103.7
     - 112.2
     - 111.7
     - 110.6
     - 110.8
     - 110.4
     - 108.3
     - 113.5
   * - comparator_decision (ns)
     - 1.177
     - 0.6547
     - 0.5206
     - 0.3758
     - 0.5715
     - 0.5515
     - 0.9101
     - 0.3717
   * - clock_p1_width (ns)
     - 43.05
     - 43.53
     - 43.67
     - 43.87
     - 43.54
     - 43.64
     - 43.4
     - 43.58
   * - clock_p2_width (ns)
     - 43.19
     - 43.61
     - 43.77
     - 43.94
     - 43.64
     - 43.72
     - 43.55
     - 43.65
   * - clock_nonoverlap (ns)
     - 1.877
     - 1.432
     - 1.278
     - 1.097
     - 1.407
     - 1.319
     - 1.525
     - 1.388
   * - clock_early (ns)
     - 0.5866
     - 0.3982
     - 0.3418
     - 0.3076
     - 0.3767
     - 0.3641
     - 0.4293
     - 0.3686
   * - clock_latch (ns)
     - 0.4722
     - 0.3435
     - 0.2971
     - 0.2556
     - 0.3255
     - 0.3202
     - 0.3846
     - 0.3022
   * - bootstrap_stress (V)
     - 1.522
     - 1.722
     - 1.366
     - 1.67
     - 1.548
     - 1.527
     - 1.462
     - 1.633
   * - bootstrap_ron (ohm)
     - 76.37
     - 43.95
     - 71.41
     - 42.62
     - 57.42
     - 53.99
     - 87.95
     - 48.77
   * - subadc_threshold (mV)
     - 30
     - 34
     - 22
     - 30
     - 34
     - 30
     - 22
     - 26

5. Limits of this release
=========================

The items below are open. The first two stand in the pending list with their
reasons after three attempts each.

- The comparator decides in 1.18 ns at ss_cold for 1 mV of overdrive against
  a 1.0 ns budget.
- The bootstrapped switch puts up to 1.63 V across a device at a clock edge
  against 1.32 V.
- On the extraction, ota1's DC gain at ss_hot is 69.8 dB, 0.2 dB under the
  design target of 70 dB, and the stage-1 loop's margin at ff_hot is 61.4
  degrees against the design target of 70. Both meet the specification's
  rows, and the settling row that they serve is met at every corner.
- The model's comparator offsets at ss_cold carry up to 18 mV of uncertainty
  from the block runs (vetra-mdac design failures, section 1.24), which the
  redundancy absorbs.
- Only the stage-1 MDAC is drawn. Stages 2 to 6, the sub-ADCs, the flash,
  the clock generator and the bias are simulated from their schematics.
