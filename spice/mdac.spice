* ==============================================================================
* mdac.spice    Stage 2-6 flip-around MDAC
* ==============================================================================
* ps is the sampling phase and pa the amplifying one, so odd and even stages
* take p1 and p2 in opposite order.

.include gates.spice

.subckt mdac vdd vss vinp vinn outp outn vrefp vrefn vcm vcmi ib
+ ps psb pse pseb pa pab hi lo rdy

* ------------------------------------------------------------------------------
* Sampling and feedback switches
* ------------------------------------------------------------------------------
xboot_inp vdd vss vinp sap gp  ps psb bootstrap wswitch=4u side=11u
xboot_inn vdd vss vinn san gn  ps psb bootstrap wswitch=4u side=11u
xboot_fbp vdd vss outp sfp gfp pa pab bootstrap wswitch=4u side=7u
xboot_fbn vdd vss outn sfn gfn pa pab bootstrap wswitch=4u side=7u

* ------------------------------------------------------------------------------
* Array with its DAC drive, and amplifier
* ------------------------------------------------------------------------------
xarray vdd vss sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi
+ pse pa hi lo rdy mdac_array
xota   vdd vss sumn sump outp outn vcm ib pa pab ps psb cmfb cmfb ota

* ------------------------------------------------------------------------------
* Output reset while sampling
* ------------------------------------------------------------------------------
xreset outp outn ps psb vdd vss tgate wn=2u wp=4u

.ends mdac
