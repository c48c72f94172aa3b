ota1_ac  DC gain of ota1 read in place inside the stage-1 cell
* ==============================================================================
* ota1_ac.sp    Stage-1 OTA gain from the summing nodes
* ==============================================================================
* The cell stays in its amplify phase with the decision forced to D = 0. For
* the AC run the summing nodes are driven through 1 F, so the loop is broken
* there and the feedback capacitors load the outputs as they do in the cell.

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

* The bias cell's stage-1 output, 5 uA into the amplifier's diode
ibias    ib          0      5u
rbias    ib          0      100meg

* ------------------------------------------------------------------------------
* Phases, 10 MHz, 100 ps edges through 50 ohm, amplify (p2) first
* ------------------------------------------------------------------------------
* The operating point and the AC run take the sources at time zero, which is
* the middle of the amplify phase.
vp2      p2_board    0      pulse({supply} 0 48n 100p 100p 50.9n {tclk})
vp2b     p2b_board   0      pulse(0 {supply} 48n 100p 100p 50.9n {tclk})
vp1      p1_board    0      pulse(0 {supply} 49.5n 100p 100p 47.9n {tclk})
vp1b     p1b_board   0      pulse({supply} 0 49.5n 100p 100p 47.9n {tclk})
vp1e     p1e_board   0      pulse(0 {supply} 49.5n 100p 100p 47.4n {tclk})
vp1eb    p1eb_board  0      pulse({supply} 0 49.5n 100p 100p 47.4n {tclk})
rp2      p2_board    p2     50
rp2b     p2b_board   p2b    50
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
* Device under test, loops joined, and its stage-2 load
* ------------------------------------------------------------------------------
xdut     vdd 0 vinp vinn outp outn outp outn cmc cmc sump sumn gfp gfn
+        vrefp vrefn vcm vcmi ib trim4 trim3 trim2 trim1 trim0 test1 test0
+        p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl mdac1_core
xloadp   outp        0      cap_cmim w=11u l=11u          $ stage 2 and its sub-ADC
xloadn   outn        0      cap_cmim w=11u l=11u

* ------------------------------------------------------------------------------
* Summing-node drive, 1 F in the AC run only
* ------------------------------------------------------------------------------
cacp     sump        acp    1e-18
cacn     sumn        acn    1e-18
vacp     acp         0      dc 0 ac 0.5 180
vacn     acn         0      dc 0 ac 0.5

* ------------------------------------------------------------------------------
* Holds of the capacitor-only nodes, 1 Tohm each
* ------------------------------------------------------------------------------
* rshunt gives every node 1 Tohm to ground, which the middle nodes of the
* series trim pairs need. The operating point at ss_cold once failed after
* gmin and source stepping with the default iteration limits.
.option rshunt = 1e12 itl1=500 itl6=200
rhsp     sump        hsum   1e12
rhsn     sumn        hsum   1e12
vhsum    hsum        0      {vcmi}
rhgp     gfp         hgatep 1e12
rhgn     gfn         hgaten 1e12
vhgatep  hgatep      0      {supply + vcm}
vhgaten  hgaten      0      {supply + vcm}
rhcm     cmc         hcm    1e12
vhcm     hcm         0      {supply - 0.4}
ilsump   0           sump   dc 0
ilsumn   0           sumn   dc 0
ilgatep  0           gfp    dc 0
ilgaten  0           gfn    dc 0
ilcm     0           cmc    dc 0

.control
set num_threads=1
save v(xdut.xota.vcr) v(outp) v(outn) v(sump) v(sumn) v(gfp) v(gfn) v(cmc) v(vcm)
+ v(hsum) v(hgatep) v(hgaten) v(hcm) vsupply#branch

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
* then a secant step until the outputs sit at vcm
alter rhsp = 1e6
alter rhsn = 1e6
alter rhgp = 1e6
alter rhgn = 1e6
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
repeat 1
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
let hold = v(cmc) + 1e3 * (v(hcm) - v(cmc))
set hold_cm = "$&hold"
alter rhsp = 1e9
alter rhsn = 1e9
alter rhgp = 1e9
alter rhgn = 1e9
alter rhcm = 1e9
alter vhsum dc = $hold_sum
alter vhgatep dc = $hold_gatep
alter vhgaten dc = $hold_gaten
alter vhcm dc = $hold_cm

* clocked transient, one and a half cycles, ends late in the amplify phase
tran 0.5n 145n
let last = length(time) - 1
let value = (v(sump)[last] + v(sumn)[last]) / 2
set target_sum = "$&value"
let value = v(gfp)[last]
set target_gatep = "$&value"
let value = v(gfn)[last]
set target_gaten = "$&value"
let value = v(cmc)[last]
set target_cm = "$&value"
let value = (v(outp)[last] + v(outn)[last]) / 2
set target_out = "$&value"

* leakage currents at the transient's node voltages, read across 1 Mohm
* with the nodes first near and then on their targets
alter rhsp = 1e6
alter rhsn = 1e6
alter rhgp = 1e6
alter rhgn = 1e6
alter rhcm = 1e6
alter vhsum dc = $target_sum
alter vhgatep dc = $target_gatep
alter vhgaten dc = $target_gaten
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
let hold = 2 * $target_cm - v(cmc)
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
let current = (v(hcm) - v(cmc)) / 1e6
let offset = max(min(current * 1e12, 0.5), -0.5)
let hold = $target_cm + offset
set hold_cm = "$&hold"
let current = current - offset / 1e12
set current_cm = "$&current"
alter rhsp = 1e12
alter rhsn = 1e12
alter rhgp = 1e12
alter rhgn = 1e12
alter rhcm = 1e12
alter vhsum dc = $hold_sum
alter vhgatep dc = $hold_gatep
alter vhgaten dc = $hold_gaten
alter vhcm dc = $hold_cm
alter ilsump dc = $current_sum
alter ilsumn dc = $current_sum
alter ilgatep dc = $current_gatep
alter ilgaten dc = $current_gaten
alter ilcm dc = $current_cm
op
let error_sum = abs((v(sump) + v(sumn)) / 2 - $target_sum)
let error_gatep = abs(v(gfp) - $target_gatep)
let error_gaten = abs(v(gfn) - $target_gaten)
let error_cm = abs(v(cmc) - $target_cm)
let op_error_mv = 1000 * max(max(max(error_sum, error_gatep), error_gaten), error_cm)
let out_cm = (v(outp) + v(outn)) / 2
let out_diff_mv = 1000 * (v(outp) - v(outn))
let idd_ma = -1000 * i(vsupply)
echo "op_error_mv = $&op_error_mv"
echo "idd_ma = $&idd_ma"
echo "operating point: summing nodes $&v(sump) V, gates $&v(gfp) V and $&v(gfn) V, control $&v(cmc) V, outputs $&out_cm V, $&out_diff_mv mV apart"
echo "transient: summing nodes $target_sum V, gates $target_gatep V and $target_gaten V, control $target_cm V, outputs $target_out V"

* open loop from the summing nodes, driven through 1 F
alter cacp = 1
alter cacn = 1
ac dec 20 1 10G
let gain = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
meas ac dc_gain_db find gain at=10
meas ac gbw_hz when gain=0
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
.endc

.end
