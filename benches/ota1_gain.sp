ota1_gain  DC gain of ota1 read in place inside the drawn stage-1 cell
* ==============================================================================
* ota1_gain.sp    Stage-1 OTA gain from the summing nodes, in the cell
* ==============================================================================
* The cell sits in its amplify phase with static phases. The summing nodes
* are driven through 1 F, so the loop is broken there, and a 10 Gohm and
* 1 Gohm divider from each output back to its summing node sets the DC point.

.param vcmi = 0.30

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vsupply  vdd_board   0      {vdd}
rsupply  vdd_board   vdd    0.5
vrefp    vrefp_board 0      {vrefp}
rrefp    vrefp_board vrefp  2
vrefn    vrefn_board 0      {vrefn}
rrefn    vrefn_board vrefn  2
vcm      vcm_board   0      {vcm}
rcm      vcm_board   vcm    10
vcmi     vcmi_board  0      {vcmi}
rcmi     vcmi_board  vcmi   10

* The bias cell's stage-1 output, 5 uA out of the amplifier's diode
ibias    ib          0      5u

* ------------------------------------------------------------------------------
* Amplify phase held, decision forced to D = 0, trim word 10000
* ------------------------------------------------------------------------------
rp2      vdd         p2     1k
rp2b     p2b         0      1k
rp1      p1          0      1k
rp1b     vdd         p1b    1k
rp1e     p1e         0      1k
rp1eb    vdd         p1eb   1k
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
* Device under test and its stage-2 load
* ------------------------------------------------------------------------------
xdut     vdd 0 vinp vinn outp outn outp outn cms cmc sump sumn gfp gfn
+        vrefp vrefn vcm vcmi ib trim4 trim3 trim2 trim1 trim0 test1 test0
+        p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl mdac1_core
xloadp   outp        0      cap_cmim w=11u l=11u          $ stage 2 and its sub-ADC
xloadn   outn        0      cap_cmim w=11u l=11u

* ------------------------------------------------------------------------------
* DC point and AC drive of the summing nodes
* ------------------------------------------------------------------------------
rfbp     outp        sump   10g
rfbn     outn        sumn   10g
rcmp     sump        vcmi   1g
rcmn     sumn        vcmi   1g
cacp     sump        acp    1
cacn     sumn        acn    1
vacp     acp         0      dc 0 ac 0.5
vacn     acn         0      dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Hold of the common-mode control node
* ------------------------------------------------------------------------------
* 1 Gohm outweighs the open switches' leakage, so the hold sets the control
* node itself and the bisection stays within the supply.
rhcm     cmc         hcm    1g
vhcm     hcm         0      0.75

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(cmc) v(vcm)

* bisection on the control node's hold until the outputs sit at vcm
set lo = 0.2
set hi = 1.2
repeat 14
  let mid = ($lo + $hi) / 2
  alter vhcm dc = $&mid
  op
  if (v(outp) + v(outn)) / 2 > v(vcm)
    set lo = $&mid
  else
    set hi = $&mid
  end
end
let mid = ($lo + $hi) / 2
alter vhcm dc = $&mid
op
let out_cm = (v(outp) + v(outn)) / 2
let out_cm_error_mv = 1000 * abs(out_cm - v(vcm))
let sum_cm = (v(sump) + v(sumn)) / 2
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "operating point: control $&v(cmc) V, outputs $&out_cm V, summing nodes $&sum_cm V"

ac dec 10 1 10G
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=10
meas ac gbw_hz when gain=0
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
.endc

.end
