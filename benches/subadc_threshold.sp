subadc_threshold: sub-ADC thresholds at input common modes of VCM - 50 mV and VCM + 50 mV
* ==============================================================================
* subadc_threshold.sp    Sub-ADC thresholds at both input common modes
* ==============================================================================
* The stage-1 sub-ADC runs on the clock generator's phases and the ladder's
* taps. The differential input ramps slowly through each threshold, 8 mV a
* conversion over +-64 mV, in four windows: the high and the low threshold at
* VCM - 50 mV, then both at VCM + 50 mV. Each threshold is the midpoint of the
* last input sampled on one side and the first sampled on the other.

.include ../spice/gates.spice
.include ../spice/subadc.spice

.param vsup   = {vdd}
.param half   = {vdd/2}
.param period = 100n
.param first  = 2n
.param window = {17*period}
.param ramp   = {16*period}
.param slope  = {8m/period}
.param side   = 64m
.param ideal  = 125m
.param cmlow  = {vcm - 50m}
.param cmhigh = {vcm + 50m}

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
* Input, four ramp windows, each held one conversion before it ramps
* ------------------------------------------------------------------------------
.param a0 = {ideal - side}
.param a1 = {-ideal - side}
vinp_src vinp_board 0 pwl(
+ 0                       {cmlow  + a0/2}
+ {first + period}         {cmlow  + a0/2}   {first + window}          {cmlow  + (a0 + slope*ramp)/2}
+ {first + window + 0.2n} {cmlow  + a1/2}
+ {first + window + period}   {cmlow  + a1/2}   {first + 2*window}  {cmlow  + (a1 + slope*ramp)/2}
+ {first + 2*window + 0.2n} {cmhigh + a0/2}
+ {first + 2*window + period} {cmhigh + a0/2} {first + 3*window}  {cmhigh + (a0 + slope*ramp)/2}
+ {first + 3*window + 0.2n} {cmhigh + a1/2}
+ {first + 3*window + period} {cmhigh + a1/2} {first + 4*window}  {cmhigh + (a1 + slope*ramp)/2})
vinn_src vinn_board 0 pwl(
+ 0                       {cmlow  - a0/2}
+ {first + period}         {cmlow  - a0/2}   {first + window}          {cmlow  - (a0 + slope*ramp)/2}
+ {first + window + 0.2n} {cmlow  - a1/2}
+ {first + window + period}   {cmlow  - a1/2}   {first + 2*window}  {cmlow  - (a1 + slope*ramp)/2}
+ {first + 2*window + 0.2n} {cmhigh - a0/2}
+ {first + 2*window + period} {cmhigh - a0/2} {first + 3*window}  {cmhigh - (a0 + slope*ramp)/2}
+ {first + 3*window + 0.2n} {cmhigh - a1/2}
+ {first + 3*window + period} {cmhigh - a1/2} {first + 4*window}  {cmhigh - (a1 + slope*ramp)/2})
rinp     vinp_board vinp 100
rinn     vinn_board vinn 100

* stage-1 sampling network seen from the input, 0.44 pF a side
xcsp     vinp 0 cap_cmim w=17u l=17u
xcsn     vinn 0 cap_cmim w=17u l=17u

* ------------------------------------------------------------------------------
* Device under test, loaded by the decoder's gates and wiring
* ------------------------------------------------------------------------------
xdut     vdd 0 vinp vinn vcm t3 t5 p1e p1eb p2 p2b l1 hi lo rdy subadc
xchi     hi  0 cparasitic c=10f
xclo     lo  0 cparasitic c=10f
xcrdy    rdy 0 cparasitic c=10f

.option reltol=1e-3

.control
set num_threads=1
save v(vdd) v(vinp) v(vinn) v(hi) v(lo)
tran 0.5n 6.802u 0 1n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
let vdiff = v(vinp) - v(vinn)

* each decision flips once in its window, after the held conversion
let w = 0
while w < 4
  let start = 2n + w * 1.7u + 150n
  if w % 2 = 0
    meas tran flip when v(hi)=$&half rise=1 td=$&start
  else
    meas tran flip when v(lo)=$&half fall=1 td=$&start
  end
  let cycle = floor((flip - 2n - 50n) / 100n)
  let sampled_at = 2n + cycle * 100n + 51n
  let previous_at = sampled_at - 100n
  meas tran after find vdiff at=$&sampled_at
  meas tran before find vdiff at=$&previous_at
  let threshold = 1000 * (after + before) / 2
  if w = 0
    let thr_high_low_cm_mv = threshold
  end
  if w = 1
    let thr_low_low_cm_mv = threshold
  end
  if w = 2
    let thr_high_high_cm_mv = threshold
  end
  if w = 3
    let thr_low_high_cm_mv = threshold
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
