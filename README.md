<!-- ======================================================================== -->
<!-- README.md    vetra-mdac pipelined ADC macro                              -->
<!-- ======================================================================== -->

# vetra-mdac

## 1 Design

vetra-mdac is an 8-bit, 10 MS/s pipelined ADC macro for a general-purpose
microcontroller on IHP SG13G2. Six 1.5-bit flip-around MDAC stages and a 2-bit
flash resolve 6 + 2 bits, and digital redundancy absorbs sub-ADC offsets up to
VREF/4. Stage 1 samples the input through bootstrapped switches with
bottom-plate sampling and carries a 5-bit binary trim bank on its sampling
capacitor. In test mode the tester forces the stage-1 decision, so the
stage-1 gain can be read from output codes and trimmed in production, with no
analog test pad.

```
 VINP,VINN ──▶ MDAC1 ──res1──▶ MDAC ──▶ … ──▶ MDAC ──res6──▶ FLASH2
 (100 ohm)     │  ▲            (stages 2-6)                    │
               │  TRIM[4:0]     SUBADC per stage               │
            SUBADC1 ◀ TEST[1:0] (forced decision)              │
               │ d1             │ d2..d6                       │ th2..th0
               └────────────────┴──▶ CORRECTION (SystemVerilog) ◀┘
                                       │ DOUT[7:0], DVALID
 CLK ──▶ CLKGEN ──▶ p1, p1e, p2, p2e, l1, l2           RST_N ──▶ CORRECTION
 IBIAS ──▶ BIAS ──▶ OTA bias     VREFP, VREFN, VCM, VCMI ──▶ DACs, LADDER
```

Every block is a hand-written SPICE subcircuit under `spice/` on sg13_lv
devices, cap_cmim and rppd. The correction logic is `rtl/correction.sv`, and in
the transistor runs it acts inside ngspice through d_cosim with Icarus. The
datasheet is `doc/datasheet.rst`.

## 2 Results

The table below is `spec/table.md` of the sign-off run `signoff run signoff/adc.toml` that CI made on a clean clone of this release. The stage-1 rows (gain, trim range, OTA gain, loop margins, settling and start-up) are from the extraction of the drawn cell `mdac1_core`, 78 486 um2, with every other block from its schematic, and the converter rows are from that extraction and the schematics together. The SNDR rows are from the real-number model with parameters from block runs of the same netlists at the same corner and seed. Signoff reports any run that holds a schematic leaf as on the schematic. The two missed rows stand in `signoff/pending` after three attempts each, and the verdict of that run was SIGNOFF OPEN. `signoff run signoff/mdac1.toml` on the drawn cell ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 interstage gain error from 2 after trim | at least -0.25, at most 0.25 | -0.0898 | % | ss_hot | -0.0898 | -0.04828 | met on the schematic |
| Untrimmed stage-1 gain error inside the trim range (margin) | at least 0 | 1.6218 | % | ss_hot sample 3 | 1.6218 | 1.9574 | met on the schematic |
| Trim range, code 0 to code 31 (at least +-2 %) | at least 4 | 4.0071 | % | ff_hot sample 2 | 4.0071 | 4.0259 | met on the schematic |
| Trim step, span over 31 codes | at most 0.13 | 0.12987 | % | ss_hot sample 1 | 0.12926 | 0.12987 | met on the schematic |
| Stage-1 OTA DC gain | at least 66 | 69.811 | dB | ss_hot | 69.811 | 76.651 | met |
| Stage-1 differential loop phase margin, amplify configuration | at least 60 | 61.4 | deg | ff_hot | 61.4 | 76.558 | met on the schematic |
| Stage-1 residue error 20 ns after a full-scale step | at most 0.1 | 0.013184 | % | ff_hot | 0.0035139 | 0.013184 | met on the schematic |
| Stage-1 common-mode loop phase margin, amplify configuration | at least 45 | 100.45 | deg | ss_cold | 100.45 | 109.19 | met on the schematic |
| Stage 2-6 differential loop phase margin, amplify configuration | at least 60 | 73.353 | deg | ff_hot | 73.353 | 94.232 | met on the schematic |
| Stage 2-6 common-mode loop phase margin, amplify configuration | at least 45 | 103.7 | deg | ss_cold | 103.7 | 111.37 | met on the schematic |
| Stage-1 residue error in the tenth cycle after power-up | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Largest code error of a short ramp from power-up, transistors | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Largest code error of a 32-point ramp, transistors | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Model against transistors on every code of the 32-point ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Supply power at 10 MS/s, bench references excluded | at most 2.5 | 1.6829 | mW | tt | 1.6829 | 1.6829 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, 10 MS/s, after trim, model | at least 46 | 47.496 | dB | ff_hot sample 5 | 47.496 | 48.381 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, 20 MS/s, after trim, model | at least 47 | 48.026 | dB | ff_hot | 48.026 | 48.282 | met on the schematic (stretch) |
| Self-checking and reset benches of the correction logic, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 9.6478 | ns | tt | 9.6478 | 9.6478 | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.1115 | ns | tt | 0.1115 | 0.1115 | met |
| Detailed-route violations of the correction logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| p1 width at 45 % duty, at least 0.45 T - 2 ns (design review R8) | at least 43 | 43.051 | ns | ss_cold | 43.051 | 43.828 | met on the schematic |
| p2 width at 55 % duty, at least 0.45 T - 2 ns (design review R8) | at least 43 | 43.195 | ns | ss_cold | 43.195 | 43.901 | met on the schematic |
| Non-overlap from p1 to p2 | at least 1, at most 2 | 1.8768 | ns | ss_cold | 1.1355 | 1.8768 | met on the schematic |
| p1e falls ahead of p1 | at least 0.3, at most 0.6 | 0.30422 | ns | ff_hot | 0.30422 | 0.5866 | met on the schematic |
| Comparator latch after its own stage's p1e falls | at least 0.2 | 0.25755 | ns | ff_hot | 0.25755 | 0.4722 | met on the schematic |
| Comparator decision at 1 mV overdrive, including its SR latch | at most 1 | 1.177 | ns | ss_cold | 0.36825 | 1.177 | missed on the schematic |
| Largest voltage across gate, drain and source pairs in the bootstrap | at most 1.32 | 1.6281 | V | ff_hot | 1.4906 | 1.6281 | missed on the schematic |
| Largest on-resistance of the bootstrapped switch over the input range | at most 100 | 81.19 | ohm | ss_hot | 50.779 | 81.19 | met on the schematic |
| Largest sub-ADC threshold error at input common modes VCM - 50 mV and VCM + 50 mV (design review R5) | at most 60 | 29.998 | mV | ss_cold | 22 | 29.998 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, 10 MS/s, after trim, model, typical corner without mismatch | at least 46 | 48.148 | dB | tt | 48.148 | 48.148 | met on the schematic |

## 3 Tools

The project needs the sign-off command `signoff`, which judges every row of the
specification at its corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`. It also needs ngspice 45 with the IHP SG13G2 kit
under `PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD-flow-scripts in
`FLOW_HOME`, and Python 3 with pytest and numpy, which the Makefile installs. The
stage-1 layout is drawn by a Python that carries KLayout's `klayout` module,
taken from `PYTHON_EXE` (or `KLAYOUT_PYTHON`).

## 4 Use

The converter is run at the typical corner, and its codes printed, by

    make sim

The tests, then `signoff run` on every configuration in `signoff/`, are run by

    make test

`.ci/run` installs what is missing, runs `make test`, prints the pending list
and the minutes of every bench.

The real-number model of the converter (`model/`) is built into
`build/model/converter.vvp` by `make model`. `python/vetra/blocks.py` runs the
block simulations that give it its parameters at a corner and seed,
`python/vetra/model.py` writes and reads its parameter file and runs it on a
list of inputs, `python/vetra/trim.py` is the production trim procedure on
forced-code readings, and `python/vetra/spectrum.py` makes the coherent sine
and reads the SNDR of its codes. The bench `model_sndr` puts them together,
and `adc_ramp` runs the model beside the transistors on the same 32 inputs.
After a sign-off run, `make plots` writes the datasheet's plots into `doc/`
and its results table into `build/results.rst`.

The stage-1 cell `mdac1_core` is drawn from the kit's PCells into
`build/gds/mdac1_core.gds` by `make layout` (`layout/mdac1_core.py`), and
`make test` draws it before the sign-off. `signoff/mdac1.toml` checks it on its
own: DRC, LVS, extraction, the OTA's gain read in place and a planted layout
fault. The trim bank's bit-to-summing-node couplings, and every other
coupling on the summing nodes grouped by what the other net does, are printed
from the extraction by

    signoff extract signoff/mdac1.toml
    python3 tools/bank_coupling.py build/extracted/mdac1_core.spice
    python3 tools/sum_coupling.py build/extracted/mdac1_core.spice

Each exits non-zero past its bound: 0.01 fF a bank pair, 0.02 fF from a net
that moves with the decision or from unnamed metal, 0.1 fF from an output or
input, and 0.1 fF between the two sides for a clocked net. `doc/layout.png` is
rendered by `tools/layout_png.py`.

## 5 Bench minutes

The minutes of every bench in the same run are listed below, from `tools/bench_minutes.py`. They are wall minutes, and the runs share 8 cores, so each took longer than it would alone. The whole of `.ci/run` took 22 minutes of wall time and 161.5 CPU minutes, within the 200 core-minutes of the CPU budget. model_sndr's 24 runs took 1.09 to 1.79 core-minutes each. An earlier clean-clone run of the same benches, before a change that moved no figure, took 134.7 CPU minutes, so this machine's load moves the figure by about a fifth (vetra-mdac design failures, section 1.25).

```
Bench               Runs  Longest    Total
adc_ramp               1      9.3      9.3
adc_run                4      7.5     28.6
bootstrap_stress       4      0.2      0.9
clockgen_phases        4      0.5      1.7
comparator_decide      4      0.1      0.3
logic_flow             1      1.1      1.1
logic_sim              1      0.0      0.0
mdac1_loop             4      1.0      3.1
mdac1_range           20      2.1     39.6
mdac1_settle           4      1.6      6.2
mdac1_startup          4      2.4      8.9
mdac1_trim             4      3.4     13.1
mdac_loop              4      0.2      0.9
model_sndr            24      1.9     35.6
ota1_ac                4      0.4      1.4
subadc_threshold       4      0.9      3.4
All                   91      9.3    154.1
```
