* ==============================================================================
* subadc.spice    1.5-bit sub-ADC with sampled thresholds about VCM
* ==============================================================================
* Each comparator sees Vin minus its threshold on two capacitors whose top
* plates were reset to vcm while their bottom plates sat on the ladder taps.
* Its reference pair stays at vcm, so the input common mode cannot scale the
* threshold through the ratio of the pairs' gm (design review R5).
* The bottom plates stop tracking when the early phase falls, together with
* the stage's own top-plate switch. The decision then rests on held charge,
* which matters because the residue at the input collapses once the previous
* stage leaves its amplify phase.

.include gates.spice

* ------------------------------------------------------------------------------
* One comparator with its sampled threshold
* ------------------------------------------------------------------------------
.subckt sampled_comparator vdd vss vinp vinn thp thn vcm pe peb pr prb clk outp outn rdy
xcp     topp botp cap_cmim w=4.4u l=4.4u                 $ 30 fF, 2.5 times the comparator input
xcn     topn botn cap_cmim w=4.4u l=4.4u
xtrackp vinp botp pe peb vdd vss tgate wn=1u wp=4u       $ 3 ns at ss_cold mid-rail
xtrackn vinn botn pe peb vdd vss tgate wn=1u wp=4u
* Half-size dummies on the held plates take back the channel charge that the
* track switches leave there. Without them the held difference grew by about
* half the input at the latch (tt), which pulled both thresholds towards zero.
xdumpn  botp peb botp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdumpp  botp pe  botp vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdumnn  botn peb botn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdumnp  botn pe  botn vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthp    thp  botp pr prb vdd vss tgate wn=0.5u wp=2u     $ whole amplify phase to settle
xthn    thn  botn pr prb vdd vss tgate wn=0.5u wp=2u
xresetp vcm  topp pr prb vdd vss tgate wn=0.5u wp=2u
xresetn vcm  topn pr prb vdd vss tgate wn=0.5u wp=2u
xcore   vdd vss topp topn vcm vcm clk outp outn rdy comparator
.ends sampled_comparator

* ------------------------------------------------------------------------------
* Sub-ADC, thresholds +-VREF/4
* ------------------------------------------------------------------------------
.subckt subadc vdd vss vinp vinn vcm t3 t5 pe peb pr prb clk hi lo rdy
xhigh  vdd vss vinp vinn t5 t3 vcm pe peb pr prb clk hi  hib rdyhi sampled_comparator
xlow   vdd vss vinp vinn t3 t5 vcm pe peb pr prb clk lob lo  rdylo sampled_comparator
xrdyn  rdyhi rdylo rdyb vdd vss nand2 wn=0.6u wp=0.6u
xrdy   rdyb  rdy        vdd vss inv   wn=0.6u wp=2.4u
.ends subadc
