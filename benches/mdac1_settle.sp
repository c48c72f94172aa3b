* mdac1_settle: stage-1 residue 20 ns after a full-scale step
* ==============================================================================
* mdac1_settle.sp    Stage-1 settling after a full-scale input step
* ==============================================================================
* The input steps from -0.49 V to +0.49 V between two conversions, so the
* residue swings across its whole range. The error is read 20 ns after the DAC
* connects and compared with the residue of a run whose amplify phase is four
* times longer. It is given in % of the 0.5 V residue full scale.

.include ../spice/subadc.spice
.include ../spice/mdac1.spice
.include ../spice/mdac.spice
.include stage1_fixture.spice

.param vcmi   = 0.3
.option reltol=1e-3 method=trap
.param period = 100n
.param first  = 2n

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vsupply vdd_source 0 {vdd}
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
vinp_source vinp_board 0 pwl(0 0.355 {first+2*period} 0.355 {first+2*period+0.2n} 0.845)
vinn_source vinn_board 0 pwl(0 0.845 {first+2*period} 0.845 {first+2*period+0.2n} 0.355)
rinp vinp_board vinp 100
rinn vinn_board vinn 100
vtrim4 trim4_board 0 {vdd}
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
save v(o1p) v(o1n) v(xstage.xmdac1.xcore.xarray.xp)
tran 0.2n 330n
meas tran dac_at when v(xstage.xmdac1.xcore.xarray.xp)=0.6 rise=1 td=240n
let residue = v(o1p) - v(o1n)
let early_at = dac_at + 20n
meas tran early find residue at=$&early_at
let end_at = dac_at + 40n
meas tran phase_end find residue at=$&end_at
set early_value = "$&early"
alterparam period = 400n
reset
tran 0.2n 1200n
meas tran dac_slow when v(xstage.xmdac1.xcore.xarray.xp)=0.6 rise=1 td=950n
let residue = v(o1p) - v(o1n)
let late_at = dac_slow + 150n
meas tran late find residue at=$&late_at
let error_pct = 100 * abs($early_value - late) / 0.5
print late error_pct
.endc
.end
