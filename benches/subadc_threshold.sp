subadc_threshold: sub-ADC thresholds at input common modes of VCM - 50 mV and VCM + 50 mV
* ==============================================================================
* subadc_threshold.sp    Sub-ADC thresholds at both input common modes
* ==============================================================================
* Four stage-1 sub-ADCs run on the clock generator's phases and share the
* ladder's taps, one for each threshold at each input common mode. Each input
* starts at its nominal threshold and follows a successive approximation: after
* every decision it moves towards the threshold by the next of six steps, 64 mV
* down to 2 mV, so it ends within 2 mV of the threshold over +-126 mV. The
* threshold is the input's last position. Two conversions warm up first.

.include ../spice/gates.spice
.include ../spice/subadc.spice

.param vsup   = {vdd}
.param period = 100n
.param first  = 2n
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
* Steps of the approximation
* ------------------------------------------------------------------------------
* A conversion samples when CLK falls, 50 ns into its period, and its SR
* latch holds the decision until the next one. The input moves in a 30 ns
* window from 60 ns, by a step that changes 10 ns into each period.
.param window = 30n
vwindow  window 0 pulse(0 1 {first + 60n} 100p 100p {window - 100p} {period})
vsize    size 0 pwl(0 0
+ {first + 2*period + 10n} 0      {first + 2*period + 10.1n} {64m/window}
+ {first + 3*period + 10n} {64m/window} {first + 3*period + 10.1n} {32m/window}
+ {first + 4*period + 10n} {32m/window} {first + 4*period + 10.1n} {16m/window}
+ {first + 5*period + 10n} {16m/window} {first + 5*period + 10.1n} {8m/window}
+ {first + 6*period + 10n} {8m/window}  {first + 6*period + 10.1n} {4m/window}
+ {first + 7*period + 10n} {4m/window}  {first + 7*period + 10.1n} {2m/window})

* ------------------------------------------------------------------------------
* Inputs that follow their decisions
* ------------------------------------------------------------------------------
* sense is +1 where a high decision means the input lies above the threshold
* and -1 where it means below.
.subckt search_input inp inn moved decision window size common=0 centre=0 sense=1 half=0.6
bmove    0 moved i = v(window) * v(size) * (v(decision) > {half} ? -1 : 1) * {sense}
cmoved   moved 0 1
binp     inp_board 0 v = {common} + ({centre} + v(moved)) / 2
binn     inn_board 0 v = {common} - ({centre} + v(moved)) / 2
rinp     inp_board inp 100
rinn     inn_board inn 100
* stage-1 sampling network seen from the input, 0.44 pF a side
xcsp     inp 0 cap_cmim w=17u l=17u
xcsn     inn 0 cap_cmim w=17u l=17u
.ends search_input

xinhl    vinphl vinnhl movedhl hihl window size search_input common={cmlow}  centre={ideal}  sense=1  half={vsup/2}
xinll    vinpll vinnll movedll loll window size search_input common={cmlow}  centre={-ideal} sense=-1 half={vsup/2}
xinhh    vinphh vinnhh movedhh hihh window size search_input common={cmhigh} centre={ideal}  sense=1  half={vsup/2}
xinlh    vinplh vinnlh movedlh lolh window size search_input common={cmhigh} centre={-ideal} sense=-1 half={vsup/2}

* ------------------------------------------------------------------------------
* Devices under test, loaded by the decoder's gates and wiring
* ------------------------------------------------------------------------------
xduthl   vdd 0 vinphl vinnhl vcm t3 t5 p1e p1eb p2 p2b l1 hihl lohl rdyhl subadc
xdutll   vdd 0 vinpll vinnll vcm t3 t5 p1e p1eb p2 p2b l1 hill loll rdyll subadc
xduthh   vdd 0 vinphh vinnhh vcm t3 t5 p1e p1eb p2 p2b l1 hihh lohh rdyhh subadc
xdutlh   vdd 0 vinplh vinnlh vcm t3 t5 p1e p1eb p2 p2b l1 hilh lolh rdylh subadc
xchihl   hihl 0 cparasitic c=10f
xclohl   lohl 0 cparasitic c=10f
xcrdyhl  rdyhl 0 cparasitic c=10f
xchill   hill 0 cparasitic c=10f
xcloll   loll 0 cparasitic c=10f
xcrdyll  rdyll 0 cparasitic c=10f
xchihh   hihh 0 cparasitic c=10f
xclohh   lohh 0 cparasitic c=10f
xcrdyhh  rdyhh 0 cparasitic c=10f
xchilh   hilh 0 cparasitic c=10f
xclolh   lolh 0 cparasitic c=10f
xcrdylh  rdylh 0 cparasitic c=10f

.option reltol=1e-3

.control
set num_threads=1
save v(vdd) v(clk) v(l1) v(hihl) v(loll) v(hihh) v(lolh) v(movedhl) v(movedll) v(movedhh) v(movedlh)
tran 0.5n 800n 0 1n uic

* each decision at VCM - 50 mV and the input it was made on
let half = v(vdd)[length(v(vdd)) - 1] / 2
let n = 0
while n < 8
  let sampled = 2n + n * 100n + 50n
  let held = sampled + 9n
  meas tran latch_at when v(l1)=$&half rise=1 td=$&sampled
  meas tran high_held find v(hihl) at=$&held
  meas tran low_held find v(loll) at=$&held
  meas tran high_input find v(movedhl) at=$&sampled
  meas tran low_input find v(movedll) at=$&sampled
  let high_bit = high_held gt half
  let low_bit = low_held gt half
  let latch_ns = (latch_at - sampled) * 1e9
  let high_mv = 1000 * (0.125 + high_input)
  let low_mv = 1000 * (-0.125 + low_input)
  echo "conversion $&n: l1 rises $&latch_ns ns after CLK falls, hi at $&high_mv mV reads $&high_bit, lo at $&low_mv mV reads $&low_bit"
  let n = n + 1
end

let thr_high_low_cm_mv = 1000 * (0.125 + v(movedhl)[length(time) - 1])
let thr_low_low_cm_mv = 1000 * (-0.125 + v(movedll)[length(time) - 1])
let thr_high_high_cm_mv = 1000 * (0.125 + v(movedhh)[length(time) - 1])
let thr_low_high_cm_mv = 1000 * (-0.125 + v(movedlh)[length(time) - 1])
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
