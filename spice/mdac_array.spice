* ==============================================================================
* mdac_array.spice    Stage 2-6 capacitor array and switches
* ==============================================================================
* Written by tools/mdac_arrays.py; edit the generator, not this file.
* Caps are minimum MIM units (1.15 um square, 2.17 fF) so ratios hold over
* the cap corners. The middle nodes of the pairs and of the three-quarter
* unit have no DC path, so the simulation options carry rshunt.

.include gates.spice

.subckt mdac_array vdd vss sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi pse pa hi lo rdy

* ------------------------------------------------------------------------------
* Decision and DAC drive
* ------------------------------------------------------------------------------
xdrive pa hi lo rdy xp xpb xn xnb yp ypb yn ynb vdd vss dacdrive

* ------------------------------------------------------------------------------
* Side p
* ------------------------------------------------------------------------------
* Cs half A, 19 units
xcap0 sump sap cap_cmim w=1.15u l=1.15u
xcap1 sump sap cap_cmim w=1.15u l=1.15u
xcap2 sump sap cap_cmim w=1.15u l=1.15u
xcap3 sump sap cap_cmim w=1.15u l=1.15u
xcap4 sump sap cap_cmim w=1.15u l=1.15u
xcap5 sump sap cap_cmim w=1.15u l=1.15u
xcap6 sump sap cap_cmim w=1.15u l=1.15u
xcap7 sump sap cap_cmim w=1.15u l=1.15u
xcap8 sump sap cap_cmim w=1.15u l=1.15u
xcap9 sump sap cap_cmim w=1.15u l=1.15u
xcap10 sump sap cap_cmim w=1.15u l=1.15u
xcap11 sump sap cap_cmim w=1.15u l=1.15u
xcap12 sump sap cap_cmim w=1.15u l=1.15u
xcap13 sump sap cap_cmim w=1.15u l=1.15u
xcap14 sump sap cap_cmim w=1.15u l=1.15u
xcap15 sump sap cap_cmim w=1.15u l=1.15u
xcap16 sump sap cap_cmim w=1.15u l=1.15u
xcap17 sump sap cap_cmim w=1.15u l=1.15u
xcap18 sump sap cap_cmim w=1.15u l=1.15u
* Cs half B, 18 units
xcbp0 sump sbp cap_cmim w=1.15u l=1.15u
xcbp1 sump sbp cap_cmim w=1.15u l=1.15u
xcbp2 sump sbp cap_cmim w=1.15u l=1.15u
xcbp3 sump sbp cap_cmim w=1.15u l=1.15u
xcbp4 sump sbp cap_cmim w=1.15u l=1.15u
xcbp5 sump sbp cap_cmim w=1.15u l=1.15u
xcbp6 sump sbp cap_cmim w=1.15u l=1.15u
xcbp7 sump sbp cap_cmim w=1.15u l=1.15u
xcbp8 sump sbp cap_cmim w=1.15u l=1.15u
xcbp9 sump sbp cap_cmim w=1.15u l=1.15u
xcbp10 sump sbp cap_cmim w=1.15u l=1.15u
xcbp11 sump sbp cap_cmim w=1.15u l=1.15u
xcbp12 sump sbp cap_cmim w=1.15u l=1.15u
xcbp13 sump sbp cap_cmim w=1.15u l=1.15u
xcbp14 sump sbp cap_cmim w=1.15u l=1.15u
xcbp15 sump sbp cap_cmim w=1.15u l=1.15u
xcbp16 sump sbp cap_cmim w=1.15u l=1.15u
xcbp17 sump sbp cap_cmim w=1.15u l=1.15u
* Cf, 37 units
xcfp0 sump sfp cap_cmim w=1.15u l=1.15u
xcfp1 sump sfp cap_cmim w=1.15u l=1.15u
xcfp2 sump sfp cap_cmim w=1.15u l=1.15u
xcfp3 sump sfp cap_cmim w=1.15u l=1.15u
xcfp4 sump sfp cap_cmim w=1.15u l=1.15u
xcfp5 sump sfp cap_cmim w=1.15u l=1.15u
xcfp6 sump sfp cap_cmim w=1.15u l=1.15u
xcfp7 sump sfp cap_cmim w=1.15u l=1.15u
xcfp8 sump sfp cap_cmim w=1.15u l=1.15u
xcfp9 sump sfp cap_cmim w=1.15u l=1.15u
xcfp10 sump sfp cap_cmim w=1.15u l=1.15u
xcfp11 sump sfp cap_cmim w=1.15u l=1.15u
xcfp12 sump sfp cap_cmim w=1.15u l=1.15u
xcfp13 sump sfp cap_cmim w=1.15u l=1.15u
xcfp14 sump sfp cap_cmim w=1.15u l=1.15u
xcfp15 sump sfp cap_cmim w=1.15u l=1.15u
xcfp16 sump sfp cap_cmim w=1.15u l=1.15u
xcfp17 sump sfp cap_cmim w=1.15u l=1.15u
xcfp18 sump sfp cap_cmim w=1.15u l=1.15u
xcfp19 sump sfp cap_cmim w=1.15u l=1.15u
xcfp20 sump sfp cap_cmim w=1.15u l=1.15u
xcfp21 sump sfp cap_cmim w=1.15u l=1.15u
xcfp22 sump sfp cap_cmim w=1.15u l=1.15u
xcfp23 sump sfp cap_cmim w=1.15u l=1.15u
xcfp24 sump sfp cap_cmim w=1.15u l=1.15u
xcfp25 sump sfp cap_cmim w=1.15u l=1.15u
xcfp26 sump sfp cap_cmim w=1.15u l=1.15u
xcfp27 sump sfp cap_cmim w=1.15u l=1.15u
xcfp28 sump sfp cap_cmim w=1.15u l=1.15u
xcfp29 sump sfp cap_cmim w=1.15u l=1.15u
xcfp30 sump sfp cap_cmim w=1.15u l=1.15u
xcfp31 sump sfp cap_cmim w=1.15u l=1.15u
xcfp32 sump sfp cap_cmim w=1.15u l=1.15u
xcfp33 sump sfp cap_cmim w=1.15u l=1.15u
xcfp34 sump sfp cap_cmim w=1.15u l=1.15u
xcfp35 sump sfp cap_cmim w=1.15u l=1.15u
xcfp36 sump sfp cap_cmim w=1.15u l=1.15u
* Links to half B and Cf on the boosted gate
xmlbp sap gp sbp vss sg13_lv_nmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmlfp sap gp sfp vss sg13_lv_nmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
* DAC, half A high unless D opposes this side
xmahip sap ynb vrefp vdd sg13_lv_pmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmalop sap xn vrefn vss sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}
* DAC, half B low unless D favours this side
xmbhip sbp xpb vrefp vdd sg13_lv_pmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmblop sbp yp vrefn vss sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}
* Top-plate reset
xmtopp sump pse vcmi vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Wire estimates
xcwsump sump vss cparasitic c=10f
xcwsap  sap  vss cparasitic c=8f
xcwsbp  sbp  vss cparasitic c=8f
xcwsfp  sfp  vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Side n
* ------------------------------------------------------------------------------
* Cs half A, 19 units
xcan0 sumn san cap_cmim w=1.15u l=1.15u
xcan1 sumn san cap_cmim w=1.15u l=1.15u
xcan2 sumn san cap_cmim w=1.15u l=1.15u
xcan3 sumn san cap_cmim w=1.15u l=1.15u
xcan4 sumn san cap_cmim w=1.15u l=1.15u
xcan5 sumn san cap_cmim w=1.15u l=1.15u
xcan6 sumn san cap_cmim w=1.15u l=1.15u
xcan7 sumn san cap_cmim w=1.15u l=1.15u
xcan8 sumn san cap_cmim w=1.15u l=1.15u
xcan9 sumn san cap_cmim w=1.15u l=1.15u
xcan10 sumn san cap_cmim w=1.15u l=1.15u
xcan11 sumn san cap_cmim w=1.15u l=1.15u
xcan12 sumn san cap_cmim w=1.15u l=1.15u
xcan13 sumn san cap_cmim w=1.15u l=1.15u
xcan14 sumn san cap_cmim w=1.15u l=1.15u
xcan15 sumn san cap_cmim w=1.15u l=1.15u
xcan16 sumn san cap_cmim w=1.15u l=1.15u
xcan17 sumn san cap_cmim w=1.15u l=1.15u
xcan18 sumn san cap_cmim w=1.15u l=1.15u
* Cs half B, 18 units
xcbn0 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn1 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn2 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn3 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn4 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn5 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn6 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn7 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn8 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn9 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn10 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn11 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn12 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn13 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn14 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn15 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn16 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn17 sumn sbn cap_cmim w=1.15u l=1.15u
* Cf, 37 units
xcfn0 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn1 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn2 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn3 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn4 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn5 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn6 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn7 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn8 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn9 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn10 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn11 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn12 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn13 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn14 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn15 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn16 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn17 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn18 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn19 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn20 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn21 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn22 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn23 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn24 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn25 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn26 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn27 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn28 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn29 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn30 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn31 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn32 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn33 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn34 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn35 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn36 sumn sfn cap_cmim w=1.15u l=1.15u
* Links to half B and Cf on the boosted gate
xmlbn san gn sbn vss sg13_lv_nmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmlfn san gn sfn vss sg13_lv_nmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
* DAC, half A high unless D opposes this side
xmahin san ypb vrefp vdd sg13_lv_pmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmalon san xp vrefn vss sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}
* DAC, half B low unless D favours this side
xmbhin sbn xnb vrefp vdd sg13_lv_pmos w=3u l=0.13u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
xmblon sbn yn vrefn vss sg13_lv_nmos w=1.5u l=0.13u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}
* Top-plate reset
xmtopn sumn pse vcmi vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Wire estimates
xcwsumn sumn vss cparasitic c=10f
xcwsan  san  vss cparasitic c=8f
xcwsbn  sbn  vss cparasitic c=8f
xcwsfn  sfn  vss cparasitic c=10f

.ends mdac_array
