* mdac1_startup: stage-1 residue in the tenth cycle after power-up
* ==============================================================================
* mdac1_startup.sp    Stage-1 residue after a supply ramp
* ==============================================================================
* Every node starts at 0 V (uic) and VDD ramps in 200 ns. The clock starts
* when the ramp ends. The residue of the tenth conversion is compared with
* that of the fourteenth, in % of the 0.5 V residue full scale. Residues
* are read 2 ns before the end of each amplify phase (CLK rising).

.include ../spice/subadc.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
.include stage1_fixture.spice

.param vcmi   = 0.3
.option reltol=1e-3 method=trap
.param period = 100n
.param first  = 202n

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vsupply vdd_source 0 pwl(0 0 200n {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 2n
vrefp_source vrefp_board 0 {vrefp}
rrefp vrefp_board vrefp 2
crefp vrefp 0 1n
vrefn_source vrefn_board 0 {vrefn}
rrefn vrefn_board vrefn 2
crefn vrefn 0 1n
vcm_source vcm_board 0 {vcm}
rcm vcm_board vcm 10
ccm vcm 0 1n
vcmi_source vcmi_board 0 {vcmi}
rcmi vcmi_board vcmi 10
ccmi vcmi 0 1n
vbias_board ibias_board 0 {vdd}
ibias_source ibias_board ibias 10u
rbias_shunt ibias 0 100meg

* ------------------------------------------------------------------------------
* Clock, input and static pins
* ------------------------------------------------------------------------------
vclock_source clk_board 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rclock clk_board clk 50
vinp_source vinp_board 0 0.825
vinn_source vinn_board 0 0.375
rinp vinp_board vinp 100
rinn vinn_board vinn 100
vtrim4 trim4_board 0 pwl(0 0 200n {vdd})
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
save v(o1p) v(o1n)
* A largest step of 1 ns, in place of the print step, took 45 % less time
* and read the same residues at tt and ss_cold.
tran 0.2n 1610n 0 1n uic
let residue = v(o1p) - v(o1n)
meas tran tenth      find residue at=1200n
meas tran fourteenth find residue at=1600n
let error_pct = 100 * abs(tenth - fourteenth) / 0.5
print tenth fourteenth error_pct
.endc
.end
