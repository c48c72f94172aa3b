mdac1_settle  stage-1 residue 20 ns after a full-scale step
* ==============================================================================
* mdac1_settle.sp    Stage-1 settling after a full-scale input step
* ==============================================================================
* Every node starts at 0 V (uic) and the supply ramps in 100 ns. The input
* steps from -0.49 V to +0.49 V for the fifth conversion, whose amplify phase
* is held for 170 ns. The run up to the read 20 ns after the DAC connects is
* the same as with a free-running clock, and the held phase gives the final
* value. benches/settle_figures.py reads the figures from settle.txt. The DAC
* is taken to connect when p2 and the sub-ADC's ready are both high, since the
* drive node inside the drawn cell has no name on its extraction. The gates
* after them add 0.1 to 0.2 ns, so the read comes that much early.

.include ../spice/subadc.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
.include stage1_fixture.spice

.param vcmi   = 0.3
.option reltol=1e-3 method=trap

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param ramp   = 100n
.param edge   = 100p
.param half   = 50n
.param c0     = 102n
.param c1     = {c0 + 100n}
.param c2     = {c0 + 200n}
.param c3     = {c0 + 300n}
.param c4     = {c0 + 400n}
.param change = {c4 + 5n}

* ------------------------------------------------------------------------------
* Supply, references and bias, rising with the supply
* ------------------------------------------------------------------------------
vsupply      vdd_source  0     pwl(0 0 {ramp} {vdd})
rsupply      vdd_source  vdd   0.5
csupply      vdd         0     2n
vrefp_source vrefp_board 0     pwl(0 0 {ramp} {vrefp})
rrefp        vrefp_board vrefp 2
crefp        vrefp       0     1n
vrefn_source vrefn_board 0     pwl(0 0 {ramp} {vrefn})
rrefn        vrefn_board vrefn 2
crefn        vrefn       0     1n
vcm_source   vcm_board   0     pwl(0 0 {ramp} {vcm})
rcm          vcm_board   vcm   10
ccm          vcm         0     1n
vcmi_source  vcmi_board  0     pwl(0 0 {ramp} {vcmi})
rcmi         vcmi_board  vcmi  10
ccmi         vcmi        0     1n
vbias_board  ibias_board 0     pwl(0 0 {ramp} {vdd})
ibias_source ibias_board ibias 10u
rbias_shunt  ibias       0     100meg

* ------------------------------------------------------------------------------
* Clock, five conversions, the last amplify phase held
* ------------------------------------------------------------------------------
vclock_source clk_board 0 pwl(0 0 {c0} 0 {c0+edge} {vdd} {c0+half} {vdd} {c0+half+edge} 0
+ {c1} 0 {c1+edge} {vdd} {c1+half} {vdd} {c1+half+edge} 0
+ {c2} 0 {c2+edge} {vdd} {c2+half} {vdd} {c2+half+edge} 0
+ {c3} 0 {c3+edge} {vdd} {c3+half} {vdd} {c3+half+edge} 0
+ {c4} 0 {c4+edge} {vdd} {c4+half} {vdd} {c4+half+edge} 0)
rclock clk_board clk 50

* ------------------------------------------------------------------------------
* Input and static pins
* ------------------------------------------------------------------------------
vinp_source vinp_board 0 pwl(0 0 {ramp} 0.355 {change} 0.355 {change+0.2n} 0.845)
vinn_source vinn_board 0 pwl(0 0 {ramp} 0.845 {change} 0.845 {change+0.2n} 0.355)
rinp vinp_board vinp 100
rinn vinn_board vinn 100
vtrim4 trim4_board 0 pwl(0 0 {ramp} {vdd})
rtrim4 trim4_board trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rtest1 test1 0 1k
rtest0 test0 0 1k

xstage vdd 0 vinp vinn clk vrefp vrefn vcm vcmi ibias
+ trim4 trim3 trim2 trim1 trim0 test1 test0 o1p o1n d1h d1l stage1_fixture

.control
set num_threads=1
save v(o1p) v(o1n) v(xstage.xmdac1.sump) v(xstage.xmdac1.sumn) v(xstage.p2)
+ v(xstage.rdy1)
* ends 175 ns after c4 + half
tran 0.2n 727n uic
wrdata settle.txt v(o1p) v(o1n) v(xstage.xmdac1.sump) v(xstage.xmdac1.sumn) v(xstage.p2)
+ v(xstage.rdy1)
.endc
.end
