* ==============================================================================
* mdac1_core.spice    Stage-1 MDAC drawn as one cell
* ==============================================================================
* Every switch that carries the signal mid-rail is an NMOS on a bootstrapped
* gate. A transmission gate at 1.08 V and ss_cold passes 48 kohm at 0.55 V.
* The loop nodes that a bench breaks or holds are separate pins, and the
* wrapper mdac1 joins them: the amplifier outputs (outp, outn) apart from the
* feedback side (loopp, loopn), the CMFB sense node (cms) apart from its
* control node (cmc), the summing nodes and the feedback switches' boosted
* gates (gfp, gfn).

.include ota1.spice
.include bootstrap.spice
.include mdac1_array.spice

.subckt mdac1_core vdd vss vinp vinn outp outn loopp loopn cms cmc sump sumn gfp gfn
+ vrefp vrefn vcm vcmi ib trim4 trim3 trim2 trim1 trim0 test1 test0
+ p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl

* ------------------------------------------------------------------------------
* Sampling and feedback switches
* ------------------------------------------------------------------------------
* The feedback bootstraps carry no links, so their boost capacitors are small
* and kick the amplifier's outputs less when they turn on.
xboot_inp vdd vss vinp  sap gp  p1 p1b bootstrap
xboot_inn vdd vss vinn  san gn  p1 p1b bootstrap
xboot_fbp vdd vss loopp sfp gfp p2 p2b bootstrap wswitch=12u side=12u
xboot_fbn vdd vss loopn sfn gfn p2 p2b bootstrap wswitch=12u side=12u

* ------------------------------------------------------------------------------
* Array with its decision logic, and amplifier
* ------------------------------------------------------------------------------
* The amplifier holds itself reset whenever p2 is low, so it never runs open
* loop in the non-overlap before the amplify phase.
xarray vdd vss sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi
+ trim4 trim3 trim2 trim1 trim0 test1 test0 p1e p2 hi lo rdy dh dl mdac1_array
xota vdd vss sumn sump outp outn vcm vcmi ib p2 p2b p1 p1b cms cmc ota1

.ends mdac1_core
