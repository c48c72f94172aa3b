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
units to Cs, so every step is one pair (1.08 fF) against a Cf of 193 units and
a quarter unit. With TEST forcing D = 0 and then D = +1 on one input, the
difference of the two residues is J Vref with J = (1 + e)k, and the trim word
is the one that brings J nearest to 1. The word is chosen at 27 C and 1.2 V
and then held over temperature and supply.

4. Results
==========

The figures below come from the sign-off run of this release
(`signoff run signoff/adc.toml` in CI, schematic netlists with junction areas
and wire estimates, the kit's corners tt, ss_cold, ss_hot and ff_hot, and five
mismatch seeds where a row asks for them). The table gives the worst value of
each row over its corners and seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Stage-1 interstage gain error from 2 after trim
     - at least -0.25, at most 0.25
     - -0.10238
     - %
     - ff_hot
     - met on the schematic
   * - Untrimmed stage-1 gain error inside the trim range (margin)
     - at least 0
     - 
     - %
     - 
     - not measured
   * - Trim range, code 0 to code 31 (at least +-2 %)
     - at least 4
     - 
     - %
     - 
     - not measured
   * - Trim step, span over 31 codes
     - at most 0.13
     - 
     - %
     - 
     - not measured
   * - Stage-1 OTA DC gain
     - at least 66
     - 67.246
     - dB
     - ff_hot
     - met on the schematic
   * - Stage-1 differential loop phase margin, amplify configuration
     - at least 60
     - 73.132
     - deg
     - ff_hot
     - met on the schematic
   * - Stage-1 residue error 20 ns after a full-scale step
     - at most 0.1
     - 0.28698
     - %
     - ss_hot
     - missed on the schematic
   * - Stage-1 common-mode loop phase margin, amplify configuration
     - at least 45
     - 102.92
     - deg
     - ss_cold
     - met on the schematic
   * - Stage 2-6 differential loop phase margin, amplify configuration
     - at least 60
     - 73.981
     - deg
     - ff_hot
     - met on the schematic
   * - Stage 2-6 common-mode loop phase margin, amplify configuration
     - at least 45
     - 103.87
     - deg
     - ss_cold
     - met on the schematic
   * - Stage-1 residue error in the tenth cycle after power-up
     - at most 0.1
     - 0.00084
     - %
     - ss_cold
     - met on the schematic
   * - Largest code error of a short ramp from power-up, transistors
     - at most 1
     - 0
     - LSB
     - tt
     - met on the schematic
   * - Largest code error of a 32-point ramp, transistors
     - at most 1
     - 0
     - LSB
     - tt
     - met on the schematic
   * - Model against transistors on every code of the 32-point ramp
     - at most 1
     - 
     - LSB
     - 
     - not measured
   * - Supply power at 10 MS/s, bench references excluded
     - at most 2.5
     - 1.4722
     - mW
     - tt
     - met on the schematic
   * - SNDR, -1 dBFS sine near Nyquist, 10 MS/s, after trim, model
     - at least 46
     - 
     - dB
     - 
     - not measured
   * - SNDR, -1 dBFS sine near Nyquist, 20 MS/s, after trim, model
     - at least 47
     - 
     - dB
     - 
     - not measured (stretch)
   * - Self-checking and reset benches of the correction logic, failures
     - at most 0
     - 0
     - 
     - tt
     - met
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0
     - 9.6478
     - ns
     - tt
     - met
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0
     - 0.1115
     - ns
     - tt
     - met
   * - Detailed-route violations of the correction logic
     - at most 0
     - 0
     - 
     - tt
     - met
   * - p1 width at 45 % duty, at least 0.45 T - 2 ns (design review R8)
     - at least 43
     - 43.051
     - ns
     - ss_cold
     - met on the schematic
   * - p2 width at 55 % duty, at least 0.45 T - 2 ns (design review R8)
     - at least 43
     - 43.197
     - ns
     - ss_cold
     - met on the schematic
   * - Non-overlap from p1 to p2
     - at least 1, at most 2
     - 1.8762
     - ns
     - ss_cold
     - met on the schematic
   * - p1e falls ahead of p1
     - at least 0.3, at most 0.6
     - 0.30421
     - ns
     - ff_hot
     - met on the schematic
   * - Comparator latch after its own stage's p1e falls
     - at least 0.2
     - 0.25753
     - ns
     - ff_hot
     - met on the schematic
   * - Comparator decision at 1 mV overdrive, including its SR latch
     - at most 1
     - 1.177
     - ns
     - ss_cold
     - missed on the schematic
   * - Largest voltage across gate, drain and source pairs in the bootstrap
     - at most 1.32
     - 1.6281
     - V
     - ff_hot
     - missed on the schematic
   * - Largest on-resistance of the bootstrapped switch over the input range
     - at most 100
     - 81.19
     - ohm
     - ss_hot
     - met on the schematic

The 32-point ramp of the whole converter at tt gave the ideal code for every
input, and the same converter at each corner gave the ideal code for each of
its eight judged inputs from power-up, with the input common mode alternating
between VCM - 50 mV and VCM + 50 mV. Supply power includes 0.05 mW for the
correction logic, which is its budget. The flow's estimate in logic_flow was
0.040 mW at 10 MHz with the timer's default activity.

5. Limits of this release
=========================

This release is a first cut in schematic form. The items below are open and
stand in the pending list.

- Stage-1 settling misses 0.1 % at 20 ns at ss_hot and ss_cold.
- The trim span reads 3.90 to 3.96 % against at least 4 %. In a hand-run
  transient at tt, code 0 gained 0.08 % less when read after code 31 than
  when read first, so the bank keeps a memory of earlier words, and its cause
  is open.
- The comparator decides in 1.18 ns at ss_cold against a 1.0 ns budget.
- The bootstrapped switch puts up to 1.63 V across a device at a clock edge.
- The real-number model, the production trim procedure on codes, and the
  layout with its extracted rows are not built.
- The loop benches drive the array switches from bench gates held at
  VCM + VDD in place of the bootstrap cells.
- adc_run needs about 27 clock cycles from power-up, 19 minutes in CI, which
  is over the 15 minutes planned for one run.
- mdac1_range gives no figure at ss_cold for mismatch seeds 4 and 5, whose
  stage-1 operating point does not converge.
