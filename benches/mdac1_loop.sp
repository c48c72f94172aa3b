mdac1_loop  loop gains of the stage-1 MDAC in its amplify configuration
* ==============================================================================
* mdac1_loop.sp    Stage-1 MDAC differential and common-mode loop gain
* ==============================================================================
* The cell stays in its amplify phase with the decision forced to D = 0. The
* differential loop is broken between the amplifier outputs and the feedback
* side, the common-mode loop between the CMFB sense and control nodes.
* benches/loop_figures.py adds the two-pole settling estimate.

.param vcmi   = 0.30
.param tclk   = 100n
.param supply = {vdd}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vsupply  vdd_board   0      {vdd}
rsupply  vdd_board   vdd    0.5
csupply  vdd         0      2n
vrefp    vrefp_board 0      {vrefp}
rrefp    vrefp_board vrefp  2
crefp    vrefp       0      1n
vrefn    vrefn_board 0      {vrefn}
rrefn    vrefn_board vrefn  2
crefn    vrefn       0      1n
vcm      vcm_board   0      {vcm}
rcm      vcm_board   vcm    10
ccm      vcm         0      1n
vcmi     vcmi_board  0      {vcmi}
rcmi     vcmi_board  vcmi   10
ccmi     vcmi        0      1n
ibias    vdd         ibias  10u
rbias    ibias       0      100meg
xbias    vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias

* Outputs for the OTAs that are not simulated are parked on the supply
vpark2   vdd    ib2    0
vpark3   vdd    ib3    0
vpark4   vdd    ib4    0
vpark5   vdd    ib5    0
vpark6   vdd    ib6    0

* ------------------------------------------------------------------------------
* Phases, 10 MHz, 100 ps edges through 50 ohm, amplify (p2) first
* ------------------------------------------------------------------------------
* The operating point and the AC runs take the sources at time zero, which is
* the middle of the amplify phase.
vp2      p2_board    0      pulse({supply} 0 48n 100p 100p 50.9n {tclk})
vp2b     p2b_board   0      pulse(0 {supply} 48n 100p 100p 50.9n {tclk})
vp2e     p2e_board   0      pulse({supply} 0 47.5n 100p 100p 51.4n {tclk})
vp1      p1_board    0      pulse(0 {supply} 49.5n 100p 100p 47.9n {tclk})
vp1b     p1b_board   0      pulse({supply} 0 49.5n 100p 100p 47.9n {tclk})
vp1e     p1e_board   0      pulse(0 {supply} 49.5n 100p 100p 47.4n {tclk})
vp1eb    p1eb_board  0      pulse({supply} 0 49.5n 100p 100p 47.4n {tclk})
rp2      p2_board    p2     50
rp2b     p2b_board   p2b    50
rp2e     p2e_board   p2e    50
rp1      p1_board    p1     50
rp1b     p1b_board   p1b    50
rp1e     p1e_board   p1e    50
rp1eb    p1eb_board  p1eb   50

* ------------------------------------------------------------------------------
* Input, trim word 10000 and test mode 10, which forces D = 0
* ------------------------------------------------------------------------------
rinp     vcm         vinp   100
rinn     vcm         vinn   100
rtrim4   vdd         trim4  1k
rtrim3   trim3       0      1k
rtrim2   trim2       0      1k
rtrim1   trim1       0      1k
rtrim0   trim0       0      1k
rtest1   vdd         test1  1k
rtest0   test0       0      1k
rhi      hi          0      1k
rlo      lo          0      1k
rrdy     rdy         0      1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut     vdd 0 vinp vinn outp outn lp ln cms cmc sump sumn gfp gfn
+        vrefp vrefn vcm vcmi ib1 trim4 trim3 trim2 trim1 trim0 test1 test0
+        p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl mdac1_core

* ------------------------------------------------------------------------------
* Loop breaks, 0 V in every analysis but AC
* ------------------------------------------------------------------------------
vinjp    lp     outp   dc 0 ac 0
vinjn    ln     outn   dc 0 ac 0 180
iinjp    0      lp     dc 0 ac 0
iinjn    0      ln     dc 0 ac 0 180
vinjc    cmc    cms    dc 0 ac 0
iinjc    0      cmc    dc 0 ac 0

* ------------------------------------------------------------------------------
* Stage-2 load, sampling on p2 through its bootstrapped switches
* ------------------------------------------------------------------------------
xboot2p  vdd 0 lp sap2 g2p p2 p2b bootstrap wswitch=4u side=11u
xboot2n  vdd 0 ln san2 g2n p2 p2b bootstrap wswitch=4u side=11u
xarray2  vdd 0 sap2 san2 sbp2 sbn2 sfp2 sfn2 g2p g2n sump2 sumn2 vrefp vrefn vcmi
+        p2e p1 0 0 0 mdac_array

* Stage-2 sub-ADC inputs, two comparator gates and wiring
xcsubp   lp     0      cap_cmim w=3.6u l=3.6u
xcsubn   ln     0      cap_cmim w=3.6u l=3.6u

* ------------------------------------------------------------------------------
* Holds of the capacitor-only nodes, 1 Tohm each
* ------------------------------------------------------------------------------
* rshunt gives every node 1 Tohm to ground, which the middle nodes of the
* series trim pairs need. The operating point at ss_cold once failed after
* gmin and source stepping with the default iteration limits.
.option rshunt = 1e12 itl1=500 itl6=200
rhsp     sump   hsum   1e12
rhsn     sumn   hsum   1e12
vhsum    hsum   0      {vcmi}
rhgp     gfp    hgatep 1e12
rhgn     gfn    hgaten 1e12
vhgatep  hgatep 0      {supply + vcm}
vhgaten  hgaten 0      {supply + vcm}
rhlp     g2p    hloadp 1e12
rhln     g2n    hloadn 1e12
vhloadp  hloadp 0      {supply + vcm}
vhloadn  hloadn 0      {supply + vcm}
rhcm     cms    hcm    1e12
vhcm     hcm    0      {supply - 0.4}
ilsump   0      sump   dc 0
ilsumn   0      sumn   dc 0
ilgatep  0      gfp    dc 0
ilgaten  0      gfn    dc 0
illoadp  0      g2p    dc 0
illoadn  0      g2n    dc 0
ilcm     0      cms    dc 0

.control
set num_threads=1
save v(xdut.xota.vcr) v(outp) v(outn) v(lp) v(ln) v(sump) v(sumn) v(gfp) v(gfn) v(g2p) v(g2n) v(cms) v(cmc)
+ v(vcm) v(hsum) v(hgatep) v(hgaten) v(hloadp) v(hloadn) v(hcm) i(vinjp) i(vinjn) i(vinjc)

* Leakage of the open switches outweighs 1 Tohm. Each hold is therefore made
* stiffer, the leakage current is read across it twice, the second time with
* the node on the wanted voltage, and the hold's source is then set to carry
* that current through 1 Tohm, so the operating point lands on the wanted
* voltage. The source moves at most 0.5 V from the wanted voltage and a
* current source beside the hold carries the rest, because sources of 90 to
* 215 V, which the leakage at ss_hot needs, stopped the extracted cell's
* operating point there, while sources on the wanted voltage alone stopped
* mdac_loop's at ss_cold.
* The summing nodes share one hold, so they stay equal.

* start: the CMFB control node on the reference that its refresh copies,
* then two secant steps until the outputs sit at vcm
alter rhsp = 1e6
alter rhsn = 1e6
alter rhgp = 1e6
alter rhgn = 1e6
alter rhlp = 1e6
alter rhln = 1e6
alter rhcm = 1e6
op
let control = v(xdut.xota.vcr)
set control = "$&control"
alter vhcm dc = $control
op
let offset = (v(outp) + v(outn)) / 2 - v(vcm)
set offset = "$&offset"
let step = $control + 0.01
set step = "$&step"
alter vhcm dc = $step
op
repeat 2
  let guess = (v(outp) + v(outn)) / 2 - v(vcm)
  let guess = $step - guess * ($step - $control) / (guess - $offset)
  let guess = max(min(guess, $step + 0.1), $step - 0.1)
  let offset = (v(outp) + v(outn)) / 2 - v(vcm)
  set offset = "$&offset"
  set control = "$step"
  set step = "$&guess"
  alter vhcm dc = $step
  op
end
* 1 Gohm holds during the transient, which is too short for them to act.
* Its operating point with 1 Tohm holds failed at sf.
let hold = (v(sump) + v(sumn)) / 2 + 1e3 * (v(hsum) - (v(sump) + v(sumn)) / 2)
set hold_sum = "$&hold"
let hold = v(gfp) + 1e3 * (v(hgatep) - v(gfp))
set hold_gatep = "$&hold"
let hold = v(gfn) + 1e3 * (v(hgaten) - v(gfn))
set hold_gaten = "$&hold"
let hold = v(g2p) + 1e3 * (v(hloadp) - v(g2p))
set hold_loadp = "$&hold"
let hold = v(g2n) + 1e3 * (v(hloadn) - v(g2n))
set hold_loadn = "$&hold"
let hold = v(cms) + 1e3 * (v(hcm) - v(cms))
set hold_cm = "$&hold"
alter rhsp = 1e9
alter rhsn = 1e9
alter rhgp = 1e9
alter rhgn = 1e9
alter rhlp = 1e9
alter rhln = 1e9
alter rhcm = 1e9
alter vhsum dc = $hold_sum
alter vhgatep dc = $hold_gatep
alter vhgaten dc = $hold_gaten
alter vhloadp dc = $hold_loadp
alter vhloadn dc = $hold_loadn
alter vhcm dc = $hold_cm

* clocked transient, two and a half cycles, ends late in the amplify phase
tran 0.5n 245n
let last = length(time) - 1
let value = (v(sump)[last] + v(sumn)[last]) / 2
set target_sum = "$&value"
let value = v(gfp)[last]
set target_gatep = "$&value"
let value = v(gfn)[last]
set target_gaten = "$&value"
let value = v(g2p)[last]
set target_loadp = "$&value"
let value = v(g2n)[last]
set target_loadn = "$&value"
let value = v(cms)[last]
set target_cm = "$&value"
let value = (v(outp)[last] + v(outn)[last]) / 2
set target_out = "$&value"

* leakage currents at the transient's node voltages, read across 1 Mohm
* with the nodes first near and then on their targets
alter rhsp = 1e6
alter rhsn = 1e6
alter rhgp = 1e6
alter rhgn = 1e6
alter rhlp = 1e6
alter rhln = 1e6
alter rhcm = 1e6
alter vhsum dc = $target_sum
alter vhgatep dc = $target_gatep
alter vhgaten dc = $target_gaten
alter vhloadp dc = $target_loadp
alter vhloadn dc = $target_loadn
alter vhcm dc = $target_cm
op
let hold = 2 * $target_sum - (v(sump) + v(sumn)) / 2
set hold_sum = "$&hold"
alter vhsum dc = $hold_sum
let hold = 2 * $target_gatep - v(gfp)
set hold_gatep = "$&hold"
alter vhgatep dc = $hold_gatep
let hold = 2 * $target_gaten - v(gfn)
set hold_gaten = "$&hold"
alter vhgaten dc = $hold_gaten
let hold = 2 * $target_loadp - v(g2p)
set hold_loadp = "$&hold"
alter vhloadp dc = $hold_loadp
let hold = 2 * $target_loadn - v(g2n)
set hold_loadn = "$&hold"
alter vhloadn dc = $hold_loadn
let hold = 2 * $target_cm - v(cms)
set hold_cm = "$&hold"
alter vhcm dc = $hold_cm
op
let current = (v(hsum) - (v(sump) + v(sumn)) / 2) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_sum + offset
set hold_sum = "$&hold"
let current = current - offset / 1e12
set current_sum = "$&current"
let current = (v(hgatep) - v(gfp)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_gatep + offset
set hold_gatep = "$&hold"
let current = current - offset / 1e12
set current_gatep = "$&current"
let current = (v(hgaten) - v(gfn)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_gaten + offset
set hold_gaten = "$&hold"
let current = current - offset / 1e12
set current_gaten = "$&current"
let current = (v(hloadp) - v(g2p)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_loadp + offset
set hold_loadp = "$&hold"
let current = current - offset / 1e12
set current_loadp = "$&current"
let current = (v(hloadn) - v(g2n)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_loadn + offset
set hold_loadn = "$&hold"
let current = current - offset / 1e12
set current_loadn = "$&current"
let current = (v(hcm) - v(cms)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_cm + offset
set hold_cm = "$&hold"
let current = current - offset / 1e12
set current_cm = "$&current"
alter rhsp = 1e12
alter rhsn = 1e12
alter rhgp = 1e12
alter rhgn = 1e12
alter rhlp = 1e12
alter rhln = 1e12
alter rhcm = 1e12
alter vhsum dc = $hold_sum
alter vhgatep dc = $hold_gatep
alter vhgaten dc = $hold_gaten
alter vhloadp dc = $hold_loadp
alter vhloadn dc = $hold_loadn
alter vhcm dc = $hold_cm
alter ilsump dc = $current_sum
alter ilsumn dc = $current_sum
alter ilgatep dc = $current_gatep
alter ilgaten dc = $current_gaten
alter illoadp dc = $current_loadp
alter illoadn dc = $current_loadn
alter ilcm dc = $current_cm
op
let error_sum = abs((v(sump) + v(sumn)) / 2 - $target_sum)
let error_gatep = abs(v(gfp) - $target_gatep)
let error_gaten = abs(v(gfn) - $target_gaten)
let error_loadp = abs(v(g2p) - $target_loadp)
let error_loadn = abs(v(g2n) - $target_loadn)
let error_cm = abs(v(cms) - $target_cm)
let op_error_mv = 1000 * max(max(max(max(max(error_sum, error_gatep), error_gaten), error_loadp), error_loadn), error_cm)
let out_cm = (v(outp) + v(outn)) / 2
echo "op_error_mv = $&op_error_mv"
echo "operating point: summing nodes $&v(sump) V, gates $&v(gfp) V and $&v(g2p) V, sense node $&v(cms) V, outputs $&out_cm V"
echo "transient: summing nodes $target_sum V, gates $target_gatep V and $target_loadp V, sense node $target_cm V, outputs $target_out V"

* differential loop, voltage then current injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 20 1k 10G
let tv = -(v(outp) - v(outn)) / (v(lp) - v(ln))
set voltage_plot = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10G
let ix = i(vinjp) - i(vinjn)
let ti = ix / (1 - ix)
let tv = {$voltage_plot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=last
meas ac loop_dc_db find loop_db at=1k
* Ten times the loop gain at 10 MHz is the crossing of the integrator alone.
* The compensation's zero lifts the real crossing above it, while the
* residue's tail follows the integrator.
meas ac loop_10meg_db find loop_db at=10meg
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_at_ugf
let integrator_mhz = 10 * exp(loop_10meg_db * ln(10) / 20)
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "integrator_mhz = $&integrator_mhz"

* common-mode loop, voltage then current injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 1k 10G
let tv = -v(cms) / v(cmc)
set voltage_plot = $curplot
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10G
let ix = i(vinjc)
let ti = ix / (1 - ix)
let tv = {$voltage_plot}.tv
let cm_gain = (tv * ti - 1) / (tv + ti + 2)
let cm_db = db(cm_gain)
let cm_deg = 180 / pi * cph(cm_gain)
meas ac cm_ugf_hz when cm_db=0 fall=last
meas ac cm_phase_at_ugf find cm_deg when cm_db=0 fall=last
let cm_ugf_mhz = cm_ugf_hz / 1e6
let cm_pm_deg = 180 + cm_phase_at_ugf
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
