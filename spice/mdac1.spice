* ==============================================================================
* mdac1.spice    Stage-1 MDAC, drawn cell with its loops joined
* ==============================================================================

.subckt mdac1 vdd vss vinp vinn outp outn vrefp vrefn vcm vcmi ib
+ trim4 trim3 trim2 trim1 trim0 test1 test0 p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl
xcore vdd vss vinp vinn outp outn outp outn cmfb cmfb sump sumn gfp gfn
+ vrefp vrefn vcm vcmi ib trim4 trim3 trim2 trim1 trim0 test1 test0
+ p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl mdac1_core
.ends mdac1
