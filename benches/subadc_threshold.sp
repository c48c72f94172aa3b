subadc_threshold: sub-ADC thresholds at input common modes of VCM - 50 mV and VCM + 50 mV
* ==============================================================================
* subadc_threshold.sp    Sub-ADC thresholds at both input common modes
* ==============================================================================
* Two stage-1 sub-ADCs run on the clock generator's phases and share the
* ladder's taps. The input of one ramps slowly through the high threshold, the
* input of the other through the low one, 8 mV a conversion over +-64 mV, in
* two windows: VCM - 50 mV, then VCM + 50 mV. Each threshold is the midpoint
* of the last input sampled on one side and the first sampled on the other.

.include ../spice/gates.spice
.include ../spice/subadc.spice

.param vsup   = {vdd}
.param period = 100n
.param first  = 2n
.param window = {17*period}
.param ramp   = {16*period}
.param slope  = {8m/period}
.param side   = 64m
.param ideal  = 125m
.param cmlow  = {vcm - 50m}
.param cmhigh = {vcm + 50m}
.param high0  = {ideal - side}
.param low0   = {-ideal - side}
.param rise   = {slope*ramp}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------
* The supply ramps from zero, since the clock generator's operating point
* does not converge at ss_cold.
vsupply  vdd_source 0   pwl(0 0 1n {vsup})
rsupply  vdd_source vdd 0.5
vrefp    vrefp_board 0  {vrefp}
rrefp    vrefp_board vrefp 2
xcrefp   vrefp 0 cap_cmim w=30u l=30u
vrefn    vrefn_board 0  {vrefn}
rrefn    vrefn_board vrefn 2
xcrefn   vrefn 0 cap_cmim w=30u l=30u
vcmsrc   vcm_board 0    {vcm}
rcm      vcm_board vcm  10
xccm     vcm 0 cap_cmim w=30u l=30u
vclock   clk_board 0    pulse(0 {vsup} {first} 100p 100p {period/2-100p} {period})
rclock   clk_board clk  50

xclock   vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 clockgen
xladder  0 vrefp vrefn t2 t3 t4 t5 t6 ladder

* ------------------------------------------------------------------------------
* Inputs, each window held one conversion before it ramps
* ------------------------------------------------------------------------------
.subckt ramp_input inp inn common=0 start=0 rise=0 window=0 period=0 first=0 cmlow=0 cmhigh=0
vinp_src inp_board 0 pwl(
+ 0                             {cmlow  + start/2}
+ {first + period}              {cmlow  + start/2}  {first + window}   {cmlow  + (start + rise)/2}
+ {first + window + 0.2n}       {cmhigh + start/2}
+ {first + window + period}     {cmhigh + start/2}  {first + 2*window} {cmhigh + (start + rise)/2})
vinn_src inn_board 0 pwl(
+ 0                             {cmlow  - start/2}
+ {first + period}              {cmlow  - start/2}  {first + window}   {cmlow  - (start + rise)/2}
+ {first + window + 0.2n}       {cmhigh - start/2}
+ {first + window + period}     {cmhigh - start/2}  {first + 2*window} {cmhigh - (start + rise)/2})
rinp     inp_board inp 100
rinn     inn_board inn 100
* stage-1 sampling network seen from the input, 0.44 pF a side
xcsp     inp 0 cap_cmim w=17u l=17u
xcsn     inn 0 cap_cmim w=17u l=17u
.ends ramp_input

xinhigh  vinph vinnh ramp_input start={high0} rise={rise} window={window} period={period}
+ first={first} cmlow={cmlow} cmhigh={cmhigh}
xinlow   vinpl vinnl ramp_input start={low0} rise={rise} window={window} period={period}
+ first={first} cmlow={cmlow} cmhigh={cmhigh}

* ------------------------------------------------------------------------------
* Devices under test, loaded by the decoder's gates and wiring
* ------------------------------------------------------------------------------
xduthigh vdd 0 vinph vinnh vcm t3 t5 p1e p1eb p2 p2b l1 hih loh rdyh subadc
xdutlow  vdd 0 vinpl vinnl vcm t3 t5 p1e p1eb p2 p2b l1 hil lol rdyl subadc
xchih    hih  0 cparasitic c=10f
xcloh    loh  0 cparasitic c=10f
xcrdyh   rdyh 0 cparasitic c=10f
xchil    hil  0 cparasitic c=10f
xclol    lol  0 cparasitic c=10f
xcrdyl   rdyl 0 cparasitic c=10f

.option reltol=1e-3

.control
set num_threads=1
save v(vdd) v(vinph) v(vinnh) v(vinpl) v(vinnl) v(hih) v(lol)
tran 0.5n 3.402u 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let high_in = v(vinph) - v(vinnh)
let low_in = v(vinpl) - v(vinnl)

* each decision flips once in its window, after the held conversion
let w = 0
while w < 2
  let start = 2n + w * 1.7u + 150n
  meas tran flip_high when v(hih)=$&half rise=1 td=$&start
  meas tran flip_low when v(lol)=$&half fall=1 td=$&start
  let sampled_high = 2n + floor((flip_high - 52n) / 100n) * 100n + 51n
  let sampled_low = 2n + floor((flip_low - 52n) / 100n) * 100n + 51n
  let before_high = sampled_high - 100n
  let before_low = sampled_low - 100n
  meas tran high_after find high_in at=$&sampled_high
  meas tran high_before find high_in at=$&before_high
  meas tran low_after find low_in at=$&sampled_low
  meas tran low_before find low_in at=$&before_low
  if w = 0
    let thr_high_low_cm_mv = 500 * (high_after + high_before)
    let thr_low_low_cm_mv = 500 * (low_after + low_before)
  else
    let thr_high_high_cm_mv = 500 * (high_after + high_before)
    let thr_low_high_cm_mv = 500 * (low_after + low_before)
  end
  let w = w + 1
end
let errors = vector(4)
let errors[0] = abs(thr_high_low_cm_mv - 125)
let errors[1] = abs(thr_low_low_cm_mv + 125)
let errors[2] = abs(thr_high_high_cm_mv - 125)
let errors[3] = abs(thr_low_high_cm_mv + 125)
let threshold_error_mv = maximum(errors)
echo "thr_high_low_cm_mv = $&thr_high_low_cm_mv"
echo "thr_low_low_cm_mv = $&thr_low_low_cm_mv"
echo "thr_high_high_cm_mv = $&thr_high_high_cm_mv"
echo "thr_low_high_cm_mv = $&thr_low_high_cm_mv"
echo "threshold_error_mv = $&threshold_error_mv"
.endc
.end
