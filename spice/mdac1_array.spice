* ==============================================================================
* mdac1_array.spice    Stage-1 capacitor array, trim bank and switches
* ==============================================================================
* Written by tools/mdac_arrays.py; edit the generator, not this file.
* Caps are minimum MIM units (1.15 um square, 2.17 fF) so ratios hold over
* the cap corners. The middle nodes of the pairs and of the three-quarter
* unit have no DC path, so the simulation options carry rshunt.

.include gates.spice

.subckt mdac1_array vdd vss sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi trim4 trim3 trim2 trim1 trim0 test1 test0 p1e pa hi lo rdy dh dl

* ------------------------------------------------------------------------------
* Decision and DAC drive
* ------------------------------------------------------------------------------
* TEST 01 forces D = -1, 10 forces D = 0, 11 forces D = +1, each ready at once.
xnormal  test1 test0 normal vdd vss nor2
xhikeep  hi normal hikeepb vdd vss nand2
xhiforce test1 test0 hiforceb vdd vss nand2
xhi      hikeepb hiforceb dh vdd vss nand2
xtest1b  test1 test1b vdd vss inv
xlokeep  lo normal lokeepb vdd vss nand2
xloforce test1b test0 loforceb vdd vss nand2
xlo      lokeepb loforceb dl vdd vss nand2
xrdyb    rdy rdyb vdd vss inv
xrdy     rdyb normal ready vdd vss nand2
xdrive   pa dh dl ready xp xpb xn xnb yp ypb yn ynb vdd vss dacdrive

* ------------------------------------------------------------------------------
* Trim complements
* ------------------------------------------------------------------------------
xinvt0 trim0 trimb0 vdd vss inv
xinvt1 trim1 trimb1 vdd vss inv
xinvt2 trim2 trimb2 vdd vss inv
xinvt3 trim3 trimb3 vdd vss inv
xinvt4 trim4 trimb4 vdd vss inv

* ------------------------------------------------------------------------------
* Side p
* ------------------------------------------------------------------------------
* Cs half A, 89 units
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
xcap19 sump sap cap_cmim w=1.15u l=1.15u
xcap20 sump sap cap_cmim w=1.15u l=1.15u
xcap21 sump sap cap_cmim w=1.15u l=1.15u
xcap22 sump sap cap_cmim w=1.15u l=1.15u
xcap23 sump sap cap_cmim w=1.15u l=1.15u
xcap24 sump sap cap_cmim w=1.15u l=1.15u
xcap25 sump sap cap_cmim w=1.15u l=1.15u
xcap26 sump sap cap_cmim w=1.15u l=1.15u
xcap27 sump sap cap_cmim w=1.15u l=1.15u
xcap28 sump sap cap_cmim w=1.15u l=1.15u
xcap29 sump sap cap_cmim w=1.15u l=1.15u
xcap30 sump sap cap_cmim w=1.15u l=1.15u
xcap31 sump sap cap_cmim w=1.15u l=1.15u
xcap32 sump sap cap_cmim w=1.15u l=1.15u
xcap33 sump sap cap_cmim w=1.15u l=1.15u
xcap34 sump sap cap_cmim w=1.15u l=1.15u
xcap35 sump sap cap_cmim w=1.15u l=1.15u
xcap36 sump sap cap_cmim w=1.15u l=1.15u
xcap37 sump sap cap_cmim w=1.15u l=1.15u
xcap38 sump sap cap_cmim w=1.15u l=1.15u
xcap39 sump sap cap_cmim w=1.15u l=1.15u
xcap40 sump sap cap_cmim w=1.15u l=1.15u
xcap41 sump sap cap_cmim w=1.15u l=1.15u
xcap42 sump sap cap_cmim w=1.15u l=1.15u
xcap43 sump sap cap_cmim w=1.15u l=1.15u
xcap44 sump sap cap_cmim w=1.15u l=1.15u
xcap45 sump sap cap_cmim w=1.15u l=1.15u
xcap46 sump sap cap_cmim w=1.15u l=1.15u
xcap47 sump sap cap_cmim w=1.15u l=1.15u
xcap48 sump sap cap_cmim w=1.15u l=1.15u
xcap49 sump sap cap_cmim w=1.15u l=1.15u
xcap50 sump sap cap_cmim w=1.15u l=1.15u
xcap51 sump sap cap_cmim w=1.15u l=1.15u
xcap52 sump sap cap_cmim w=1.15u l=1.15u
xcap53 sump sap cap_cmim w=1.15u l=1.15u
xcap54 sump sap cap_cmim w=1.15u l=1.15u
xcap55 sump sap cap_cmim w=1.15u l=1.15u
xcap56 sump sap cap_cmim w=1.15u l=1.15u
xcap57 sump sap cap_cmim w=1.15u l=1.15u
xcap58 sump sap cap_cmim w=1.15u l=1.15u
xcap59 sump sap cap_cmim w=1.15u l=1.15u
xcap60 sump sap cap_cmim w=1.15u l=1.15u
xcap61 sump sap cap_cmim w=1.15u l=1.15u
xcap62 sump sap cap_cmim w=1.15u l=1.15u
xcap63 sump sap cap_cmim w=1.15u l=1.15u
xcap64 sump sap cap_cmim w=1.15u l=1.15u
xcap65 sump sap cap_cmim w=1.15u l=1.15u
xcap66 sump sap cap_cmim w=1.15u l=1.15u
xcap67 sump sap cap_cmim w=1.15u l=1.15u
xcap68 sump sap cap_cmim w=1.15u l=1.15u
xcap69 sump sap cap_cmim w=1.15u l=1.15u
xcap70 sump sap cap_cmim w=1.15u l=1.15u
xcap71 sump sap cap_cmim w=1.15u l=1.15u
xcap72 sump sap cap_cmim w=1.15u l=1.15u
xcap73 sump sap cap_cmim w=1.15u l=1.15u
xcap74 sump sap cap_cmim w=1.15u l=1.15u
xcap75 sump sap cap_cmim w=1.15u l=1.15u
xcap76 sump sap cap_cmim w=1.15u l=1.15u
xcap77 sump sap cap_cmim w=1.15u l=1.15u
xcap78 sump sap cap_cmim w=1.15u l=1.15u
xcap79 sump sap cap_cmim w=1.15u l=1.15u
xcap80 sump sap cap_cmim w=1.15u l=1.15u
xcap81 sump sap cap_cmim w=1.15u l=1.15u
xcap82 sump sap cap_cmim w=1.15u l=1.15u
xcap83 sump sap cap_cmim w=1.15u l=1.15u
xcap84 sump sap cap_cmim w=1.15u l=1.15u
xcap85 sump sap cap_cmim w=1.15u l=1.15u
xcap86 sump sap cap_cmim w=1.15u l=1.15u
xcap87 sump sap cap_cmim w=1.15u l=1.15u
xcap88 sump sap cap_cmim w=1.15u l=1.15u
* Cs half B, 90 units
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
xcbp18 sump sbp cap_cmim w=1.15u l=1.15u
xcbp19 sump sbp cap_cmim w=1.15u l=1.15u
xcbp20 sump sbp cap_cmim w=1.15u l=1.15u
xcbp21 sump sbp cap_cmim w=1.15u l=1.15u
xcbp22 sump sbp cap_cmim w=1.15u l=1.15u
xcbp23 sump sbp cap_cmim w=1.15u l=1.15u
xcbp24 sump sbp cap_cmim w=1.15u l=1.15u
xcbp25 sump sbp cap_cmim w=1.15u l=1.15u
xcbp26 sump sbp cap_cmim w=1.15u l=1.15u
xcbp27 sump sbp cap_cmim w=1.15u l=1.15u
xcbp28 sump sbp cap_cmim w=1.15u l=1.15u
xcbp29 sump sbp cap_cmim w=1.15u l=1.15u
xcbp30 sump sbp cap_cmim w=1.15u l=1.15u
xcbp31 sump sbp cap_cmim w=1.15u l=1.15u
xcbp32 sump sbp cap_cmim w=1.15u l=1.15u
xcbp33 sump sbp cap_cmim w=1.15u l=1.15u
xcbp34 sump sbp cap_cmim w=1.15u l=1.15u
xcbp35 sump sbp cap_cmim w=1.15u l=1.15u
xcbp36 sump sbp cap_cmim w=1.15u l=1.15u
xcbp37 sump sbp cap_cmim w=1.15u l=1.15u
xcbp38 sump sbp cap_cmim w=1.15u l=1.15u
xcbp39 sump sbp cap_cmim w=1.15u l=1.15u
xcbp40 sump sbp cap_cmim w=1.15u l=1.15u
xcbp41 sump sbp cap_cmim w=1.15u l=1.15u
xcbp42 sump sbp cap_cmim w=1.15u l=1.15u
xcbp43 sump sbp cap_cmim w=1.15u l=1.15u
xcbp44 sump sbp cap_cmim w=1.15u l=1.15u
xcbp45 sump sbp cap_cmim w=1.15u l=1.15u
xcbp46 sump sbp cap_cmim w=1.15u l=1.15u
xcbp47 sump sbp cap_cmim w=1.15u l=1.15u
xcbp48 sump sbp cap_cmim w=1.15u l=1.15u
xcbp49 sump sbp cap_cmim w=1.15u l=1.15u
xcbp50 sump sbp cap_cmim w=1.15u l=1.15u
xcbp51 sump sbp cap_cmim w=1.15u l=1.15u
xcbp52 sump sbp cap_cmim w=1.15u l=1.15u
xcbp53 sump sbp cap_cmim w=1.15u l=1.15u
xcbp54 sump sbp cap_cmim w=1.15u l=1.15u
xcbp55 sump sbp cap_cmim w=1.15u l=1.15u
xcbp56 sump sbp cap_cmim w=1.15u l=1.15u
xcbp57 sump sbp cap_cmim w=1.15u l=1.15u
xcbp58 sump sbp cap_cmim w=1.15u l=1.15u
xcbp59 sump sbp cap_cmim w=1.15u l=1.15u
xcbp60 sump sbp cap_cmim w=1.15u l=1.15u
xcbp61 sump sbp cap_cmim w=1.15u l=1.15u
xcbp62 sump sbp cap_cmim w=1.15u l=1.15u
xcbp63 sump sbp cap_cmim w=1.15u l=1.15u
xcbp64 sump sbp cap_cmim w=1.15u l=1.15u
xcbp65 sump sbp cap_cmim w=1.15u l=1.15u
xcbp66 sump sbp cap_cmim w=1.15u l=1.15u
xcbp67 sump sbp cap_cmim w=1.15u l=1.15u
xcbp68 sump sbp cap_cmim w=1.15u l=1.15u
xcbp69 sump sbp cap_cmim w=1.15u l=1.15u
xcbp70 sump sbp cap_cmim w=1.15u l=1.15u
xcbp71 sump sbp cap_cmim w=1.15u l=1.15u
xcbp72 sump sbp cap_cmim w=1.15u l=1.15u
xcbp73 sump sbp cap_cmim w=1.15u l=1.15u
xcbp74 sump sbp cap_cmim w=1.15u l=1.15u
xcbp75 sump sbp cap_cmim w=1.15u l=1.15u
xcbp76 sump sbp cap_cmim w=1.15u l=1.15u
xcbp77 sump sbp cap_cmim w=1.15u l=1.15u
xcbp78 sump sbp cap_cmim w=1.15u l=1.15u
xcbp79 sump sbp cap_cmim w=1.15u l=1.15u
xcbp80 sump sbp cap_cmim w=1.15u l=1.15u
xcbp81 sump sbp cap_cmim w=1.15u l=1.15u
xcbp82 sump sbp cap_cmim w=1.15u l=1.15u
xcbp83 sump sbp cap_cmim w=1.15u l=1.15u
xcbp84 sump sbp cap_cmim w=1.15u l=1.15u
xcbp85 sump sbp cap_cmim w=1.15u l=1.15u
xcbp86 sump sbp cap_cmim w=1.15u l=1.15u
xcbp87 sump sbp cap_cmim w=1.15u l=1.15u
xcbp88 sump sbp cap_cmim w=1.15u l=1.15u
xcbp89 sump sbp cap_cmim w=1.15u l=1.15u
* Cf, 187 units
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
xcfp37 sump sfp cap_cmim w=1.15u l=1.15u
xcfp38 sump sfp cap_cmim w=1.15u l=1.15u
xcfp39 sump sfp cap_cmim w=1.15u l=1.15u
xcfp40 sump sfp cap_cmim w=1.15u l=1.15u
xcfp41 sump sfp cap_cmim w=1.15u l=1.15u
xcfp42 sump sfp cap_cmim w=1.15u l=1.15u
xcfp43 sump sfp cap_cmim w=1.15u l=1.15u
xcfp44 sump sfp cap_cmim w=1.15u l=1.15u
xcfp45 sump sfp cap_cmim w=1.15u l=1.15u
xcfp46 sump sfp cap_cmim w=1.15u l=1.15u
xcfp47 sump sfp cap_cmim w=1.15u l=1.15u
xcfp48 sump sfp cap_cmim w=1.15u l=1.15u
xcfp49 sump sfp cap_cmim w=1.15u l=1.15u
xcfp50 sump sfp cap_cmim w=1.15u l=1.15u
xcfp51 sump sfp cap_cmim w=1.15u l=1.15u
xcfp52 sump sfp cap_cmim w=1.15u l=1.15u
xcfp53 sump sfp cap_cmim w=1.15u l=1.15u
xcfp54 sump sfp cap_cmim w=1.15u l=1.15u
xcfp55 sump sfp cap_cmim w=1.15u l=1.15u
xcfp56 sump sfp cap_cmim w=1.15u l=1.15u
xcfp57 sump sfp cap_cmim w=1.15u l=1.15u
xcfp58 sump sfp cap_cmim w=1.15u l=1.15u
xcfp59 sump sfp cap_cmim w=1.15u l=1.15u
xcfp60 sump sfp cap_cmim w=1.15u l=1.15u
xcfp61 sump sfp cap_cmim w=1.15u l=1.15u
xcfp62 sump sfp cap_cmim w=1.15u l=1.15u
xcfp63 sump sfp cap_cmim w=1.15u l=1.15u
xcfp64 sump sfp cap_cmim w=1.15u l=1.15u
xcfp65 sump sfp cap_cmim w=1.15u l=1.15u
xcfp66 sump sfp cap_cmim w=1.15u l=1.15u
xcfp67 sump sfp cap_cmim w=1.15u l=1.15u
xcfp68 sump sfp cap_cmim w=1.15u l=1.15u
xcfp69 sump sfp cap_cmim w=1.15u l=1.15u
xcfp70 sump sfp cap_cmim w=1.15u l=1.15u
xcfp71 sump sfp cap_cmim w=1.15u l=1.15u
xcfp72 sump sfp cap_cmim w=1.15u l=1.15u
xcfp73 sump sfp cap_cmim w=1.15u l=1.15u
xcfp74 sump sfp cap_cmim w=1.15u l=1.15u
xcfp75 sump sfp cap_cmim w=1.15u l=1.15u
xcfp76 sump sfp cap_cmim w=1.15u l=1.15u
xcfp77 sump sfp cap_cmim w=1.15u l=1.15u
xcfp78 sump sfp cap_cmim w=1.15u l=1.15u
xcfp79 sump sfp cap_cmim w=1.15u l=1.15u
xcfp80 sump sfp cap_cmim w=1.15u l=1.15u
xcfp81 sump sfp cap_cmim w=1.15u l=1.15u
xcfp82 sump sfp cap_cmim w=1.15u l=1.15u
xcfp83 sump sfp cap_cmim w=1.15u l=1.15u
xcfp84 sump sfp cap_cmim w=1.15u l=1.15u
xcfp85 sump sfp cap_cmim w=1.15u l=1.15u
xcfp86 sump sfp cap_cmim w=1.15u l=1.15u
xcfp87 sump sfp cap_cmim w=1.15u l=1.15u
xcfp88 sump sfp cap_cmim w=1.15u l=1.15u
xcfp89 sump sfp cap_cmim w=1.15u l=1.15u
xcfp90 sump sfp cap_cmim w=1.15u l=1.15u
xcfp91 sump sfp cap_cmim w=1.15u l=1.15u
xcfp92 sump sfp cap_cmim w=1.15u l=1.15u
xcfp93 sump sfp cap_cmim w=1.15u l=1.15u
xcfp94 sump sfp cap_cmim w=1.15u l=1.15u
xcfp95 sump sfp cap_cmim w=1.15u l=1.15u
xcfp96 sump sfp cap_cmim w=1.15u l=1.15u
xcfp97 sump sfp cap_cmim w=1.15u l=1.15u
xcfp98 sump sfp cap_cmim w=1.15u l=1.15u
xcfp99 sump sfp cap_cmim w=1.15u l=1.15u
xcfp100 sump sfp cap_cmim w=1.15u l=1.15u
xcfp101 sump sfp cap_cmim w=1.15u l=1.15u
xcfp102 sump sfp cap_cmim w=1.15u l=1.15u
xcfp103 sump sfp cap_cmim w=1.15u l=1.15u
xcfp104 sump sfp cap_cmim w=1.15u l=1.15u
xcfp105 sump sfp cap_cmim w=1.15u l=1.15u
xcfp106 sump sfp cap_cmim w=1.15u l=1.15u
xcfp107 sump sfp cap_cmim w=1.15u l=1.15u
xcfp108 sump sfp cap_cmim w=1.15u l=1.15u
xcfp109 sump sfp cap_cmim w=1.15u l=1.15u
xcfp110 sump sfp cap_cmim w=1.15u l=1.15u
xcfp111 sump sfp cap_cmim w=1.15u l=1.15u
xcfp112 sump sfp cap_cmim w=1.15u l=1.15u
xcfp113 sump sfp cap_cmim w=1.15u l=1.15u
xcfp114 sump sfp cap_cmim w=1.15u l=1.15u
xcfp115 sump sfp cap_cmim w=1.15u l=1.15u
xcfp116 sump sfp cap_cmim w=1.15u l=1.15u
xcfp117 sump sfp cap_cmim w=1.15u l=1.15u
xcfp118 sump sfp cap_cmim w=1.15u l=1.15u
xcfp119 sump sfp cap_cmim w=1.15u l=1.15u
xcfp120 sump sfp cap_cmim w=1.15u l=1.15u
xcfp121 sump sfp cap_cmim w=1.15u l=1.15u
xcfp122 sump sfp cap_cmim w=1.15u l=1.15u
xcfp123 sump sfp cap_cmim w=1.15u l=1.15u
xcfp124 sump sfp cap_cmim w=1.15u l=1.15u
xcfp125 sump sfp cap_cmim w=1.15u l=1.15u
xcfp126 sump sfp cap_cmim w=1.15u l=1.15u
xcfp127 sump sfp cap_cmim w=1.15u l=1.15u
xcfp128 sump sfp cap_cmim w=1.15u l=1.15u
xcfp129 sump sfp cap_cmim w=1.15u l=1.15u
xcfp130 sump sfp cap_cmim w=1.15u l=1.15u
xcfp131 sump sfp cap_cmim w=1.15u l=1.15u
xcfp132 sump sfp cap_cmim w=1.15u l=1.15u
xcfp133 sump sfp cap_cmim w=1.15u l=1.15u
xcfp134 sump sfp cap_cmim w=1.15u l=1.15u
xcfp135 sump sfp cap_cmim w=1.15u l=1.15u
xcfp136 sump sfp cap_cmim w=1.15u l=1.15u
xcfp137 sump sfp cap_cmim w=1.15u l=1.15u
xcfp138 sump sfp cap_cmim w=1.15u l=1.15u
xcfp139 sump sfp cap_cmim w=1.15u l=1.15u
xcfp140 sump sfp cap_cmim w=1.15u l=1.15u
xcfp141 sump sfp cap_cmim w=1.15u l=1.15u
xcfp142 sump sfp cap_cmim w=1.15u l=1.15u
xcfp143 sump sfp cap_cmim w=1.15u l=1.15u
xcfp144 sump sfp cap_cmim w=1.15u l=1.15u
xcfp145 sump sfp cap_cmim w=1.15u l=1.15u
xcfp146 sump sfp cap_cmim w=1.15u l=1.15u
xcfp147 sump sfp cap_cmim w=1.15u l=1.15u
xcfp148 sump sfp cap_cmim w=1.15u l=1.15u
xcfp149 sump sfp cap_cmim w=1.15u l=1.15u
xcfp150 sump sfp cap_cmim w=1.15u l=1.15u
xcfp151 sump sfp cap_cmim w=1.15u l=1.15u
xcfp152 sump sfp cap_cmim w=1.15u l=1.15u
xcfp153 sump sfp cap_cmim w=1.15u l=1.15u
xcfp154 sump sfp cap_cmim w=1.15u l=1.15u
xcfp155 sump sfp cap_cmim w=1.15u l=1.15u
xcfp156 sump sfp cap_cmim w=1.15u l=1.15u
xcfp157 sump sfp cap_cmim w=1.15u l=1.15u
xcfp158 sump sfp cap_cmim w=1.15u l=1.15u
xcfp159 sump sfp cap_cmim w=1.15u l=1.15u
xcfp160 sump sfp cap_cmim w=1.15u l=1.15u
xcfp161 sump sfp cap_cmim w=1.15u l=1.15u
xcfp162 sump sfp cap_cmim w=1.15u l=1.15u
xcfp163 sump sfp cap_cmim w=1.15u l=1.15u
xcfp164 sump sfp cap_cmim w=1.15u l=1.15u
xcfp165 sump sfp cap_cmim w=1.15u l=1.15u
xcfp166 sump sfp cap_cmim w=1.15u l=1.15u
xcfp167 sump sfp cap_cmim w=1.15u l=1.15u
xcfp168 sump sfp cap_cmim w=1.15u l=1.15u
xcfp169 sump sfp cap_cmim w=1.15u l=1.15u
xcfp170 sump sfp cap_cmim w=1.15u l=1.15u
xcfp171 sump sfp cap_cmim w=1.15u l=1.15u
xcfp172 sump sfp cap_cmim w=1.15u l=1.15u
xcfp173 sump sfp cap_cmim w=1.15u l=1.15u
xcfp174 sump sfp cap_cmim w=1.15u l=1.15u
xcfp175 sump sfp cap_cmim w=1.15u l=1.15u
xcfp176 sump sfp cap_cmim w=1.15u l=1.15u
xcfp177 sump sfp cap_cmim w=1.15u l=1.15u
xcfp178 sump sfp cap_cmim w=1.15u l=1.15u
xcfp179 sump sfp cap_cmim w=1.15u l=1.15u
xcfp180 sump sfp cap_cmim w=1.15u l=1.15u
xcfp181 sump sfp cap_cmim w=1.15u l=1.15u
xcfp182 sump sfp cap_cmim w=1.15u l=1.15u
xcfp183 sump sfp cap_cmim w=1.15u l=1.15u
xcfp184 sump sfp cap_cmim w=1.15u l=1.15u
xcfp185 sump sfp cap_cmim w=1.15u l=1.15u
xcfp186 sump sfp cap_cmim w=1.15u l=1.15u
* Cf trim, three quarters of a unit, one unit in series with three
xcqp0 qp1 sump cap_cmim w=1.15u l=1.15u
xcqp1 qp1 sfp cap_cmim w=1.15u l=1.15u
xcqp2 qp1 sfp cap_cmim w=1.15u l=1.15u
xcqp3 qp1 sfp cap_cmim w=1.15u l=1.15u
* Trim bit 0, 1 series pairs joined at their top plates
xctp0_0a mp0_0 tp0 cap_cmim w=1.15u l=1.15u
xctp0_0b mp0_0 sump cap_cmim w=1.15u l=1.15u
xtgp0 tp0 sap trim0 trimb0 vdd vss tgate wn=2u wp=4u
xmtop0 tp0 trimb0 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 1, 2 series pairs joined at their top plates
xctp1_0a mp1_0 tp1 cap_cmim w=1.15u l=1.15u
xctp1_0b mp1_0 sump cap_cmim w=1.15u l=1.15u
xctp1_1a mp1_1 tp1 cap_cmim w=1.15u l=1.15u
xctp1_1b mp1_1 sump cap_cmim w=1.15u l=1.15u
xtgp1 tp1 sap trim1 trimb1 vdd vss tgate wn=2u wp=4u
xmtop1 tp1 trimb1 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 2, 4 series pairs joined at their top plates
xctp2_0a mp2_0 tp2 cap_cmim w=1.15u l=1.15u
xctp2_0b mp2_0 sump cap_cmim w=1.15u l=1.15u
xctp2_1a mp2_1 tp2 cap_cmim w=1.15u l=1.15u
xctp2_1b mp2_1 sump cap_cmim w=1.15u l=1.15u
xctp2_2a mp2_2 tp2 cap_cmim w=1.15u l=1.15u
xctp2_2b mp2_2 sump cap_cmim w=1.15u l=1.15u
xctp2_3a mp2_3 tp2 cap_cmim w=1.15u l=1.15u
xctp2_3b mp2_3 sump cap_cmim w=1.15u l=1.15u
xtgp2 tp2 sap trim2 trimb2 vdd vss tgate wn=2u wp=4u
xmtop2 tp2 trimb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 3, 8 series pairs joined at their top plates
xctp3_0a mp3_0 tp3 cap_cmim w=1.15u l=1.15u
xctp3_0b mp3_0 sump cap_cmim w=1.15u l=1.15u
xctp3_1a mp3_1 tp3 cap_cmim w=1.15u l=1.15u
xctp3_1b mp3_1 sump cap_cmim w=1.15u l=1.15u
xctp3_2a mp3_2 tp3 cap_cmim w=1.15u l=1.15u
xctp3_2b mp3_2 sump cap_cmim w=1.15u l=1.15u
xctp3_3a mp3_3 tp3 cap_cmim w=1.15u l=1.15u
xctp3_3b mp3_3 sump cap_cmim w=1.15u l=1.15u
xctp3_4a mp3_4 tp3 cap_cmim w=1.15u l=1.15u
xctp3_4b mp3_4 sump cap_cmim w=1.15u l=1.15u
xctp3_5a mp3_5 tp3 cap_cmim w=1.15u l=1.15u
xctp3_5b mp3_5 sump cap_cmim w=1.15u l=1.15u
xctp3_6a mp3_6 tp3 cap_cmim w=1.15u l=1.15u
xctp3_6b mp3_6 sump cap_cmim w=1.15u l=1.15u
xctp3_7a mp3_7 tp3 cap_cmim w=1.15u l=1.15u
xctp3_7b mp3_7 sump cap_cmim w=1.15u l=1.15u
xtgp3 tp3 sap trim3 trimb3 vdd vss tgate wn=4u wp=8u
xmtop3 tp3 trimb3 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 4, 16 series pairs joined at their top plates
xctp4_0a mp4_0 tp4 cap_cmim w=1.15u l=1.15u
xctp4_0b mp4_0 sump cap_cmim w=1.15u l=1.15u
xctp4_1a mp4_1 tp4 cap_cmim w=1.15u l=1.15u
xctp4_1b mp4_1 sump cap_cmim w=1.15u l=1.15u
xctp4_2a mp4_2 tp4 cap_cmim w=1.15u l=1.15u
xctp4_2b mp4_2 sump cap_cmim w=1.15u l=1.15u
xctp4_3a mp4_3 tp4 cap_cmim w=1.15u l=1.15u
xctp4_3b mp4_3 sump cap_cmim w=1.15u l=1.15u
xctp4_4a mp4_4 tp4 cap_cmim w=1.15u l=1.15u
xctp4_4b mp4_4 sump cap_cmim w=1.15u l=1.15u
xctp4_5a mp4_5 tp4 cap_cmim w=1.15u l=1.15u
xctp4_5b mp4_5 sump cap_cmim w=1.15u l=1.15u
xctp4_6a mp4_6 tp4 cap_cmim w=1.15u l=1.15u
xctp4_6b mp4_6 sump cap_cmim w=1.15u l=1.15u
xctp4_7a mp4_7 tp4 cap_cmim w=1.15u l=1.15u
xctp4_7b mp4_7 sump cap_cmim w=1.15u l=1.15u
xctp4_8a mp4_8 tp4 cap_cmim w=1.15u l=1.15u
xctp4_8b mp4_8 sump cap_cmim w=1.15u l=1.15u
xctp4_9a mp4_9 tp4 cap_cmim w=1.15u l=1.15u
xctp4_9b mp4_9 sump cap_cmim w=1.15u l=1.15u
xctp4_10a mp4_10 tp4 cap_cmim w=1.15u l=1.15u
xctp4_10b mp4_10 sump cap_cmim w=1.15u l=1.15u
xctp4_11a mp4_11 tp4 cap_cmim w=1.15u l=1.15u
xctp4_11b mp4_11 sump cap_cmim w=1.15u l=1.15u
xctp4_12a mp4_12 tp4 cap_cmim w=1.15u l=1.15u
xctp4_12b mp4_12 sump cap_cmim w=1.15u l=1.15u
xctp4_13a mp4_13 tp4 cap_cmim w=1.15u l=1.15u
xctp4_13b mp4_13 sump cap_cmim w=1.15u l=1.15u
xctp4_14a mp4_14 tp4 cap_cmim w=1.15u l=1.15u
xctp4_14b mp4_14 sump cap_cmim w=1.15u l=1.15u
xctp4_15a mp4_15 tp4 cap_cmim w=1.15u l=1.15u
xctp4_15b mp4_15 sump cap_cmim w=1.15u l=1.15u
xtgp4 tp4 sap trim4 trimb4 vdd vss tgate wn=4u wp=8u
xmtop4 tp4 trimb4 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Links to half B and Cf on the boosted gate
xmlbp sap gp sbp vss sg13_lv_nmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmlfp sap gp sfp vss sg13_lv_nmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
* DAC, half A high unless D opposes this side
xmahip sap ynb vrefp vdd sg13_lv_pmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmalop sap xn vrefn vss sg13_lv_nmos w=6u l=0.13u as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}
* DAC, half B low unless D favours this side
xmbhip sbp xpb vrefp vdd sg13_lv_pmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmblop sbp yp vrefn vss sg13_lv_nmos w=6u l=0.13u as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}
* Top-plate reset
xmtopp sump p1e vcmi vss sg13_lv_nmos w=4u l=0.13u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}

* ------------------------------------------------------------------------------
* Side n
* ------------------------------------------------------------------------------
* Cs half A, 89 units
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
xcan19 sumn san cap_cmim w=1.15u l=1.15u
xcan20 sumn san cap_cmim w=1.15u l=1.15u
xcan21 sumn san cap_cmim w=1.15u l=1.15u
xcan22 sumn san cap_cmim w=1.15u l=1.15u
xcan23 sumn san cap_cmim w=1.15u l=1.15u
xcan24 sumn san cap_cmim w=1.15u l=1.15u
xcan25 sumn san cap_cmim w=1.15u l=1.15u
xcan26 sumn san cap_cmim w=1.15u l=1.15u
xcan27 sumn san cap_cmim w=1.15u l=1.15u
xcan28 sumn san cap_cmim w=1.15u l=1.15u
xcan29 sumn san cap_cmim w=1.15u l=1.15u
xcan30 sumn san cap_cmim w=1.15u l=1.15u
xcan31 sumn san cap_cmim w=1.15u l=1.15u
xcan32 sumn san cap_cmim w=1.15u l=1.15u
xcan33 sumn san cap_cmim w=1.15u l=1.15u
xcan34 sumn san cap_cmim w=1.15u l=1.15u
xcan35 sumn san cap_cmim w=1.15u l=1.15u
xcan36 sumn san cap_cmim w=1.15u l=1.15u
xcan37 sumn san cap_cmim w=1.15u l=1.15u
xcan38 sumn san cap_cmim w=1.15u l=1.15u
xcan39 sumn san cap_cmim w=1.15u l=1.15u
xcan40 sumn san cap_cmim w=1.15u l=1.15u
xcan41 sumn san cap_cmim w=1.15u l=1.15u
xcan42 sumn san cap_cmim w=1.15u l=1.15u
xcan43 sumn san cap_cmim w=1.15u l=1.15u
xcan44 sumn san cap_cmim w=1.15u l=1.15u
xcan45 sumn san cap_cmim w=1.15u l=1.15u
xcan46 sumn san cap_cmim w=1.15u l=1.15u
xcan47 sumn san cap_cmim w=1.15u l=1.15u
xcan48 sumn san cap_cmim w=1.15u l=1.15u
xcan49 sumn san cap_cmim w=1.15u l=1.15u
xcan50 sumn san cap_cmim w=1.15u l=1.15u
xcan51 sumn san cap_cmim w=1.15u l=1.15u
xcan52 sumn san cap_cmim w=1.15u l=1.15u
xcan53 sumn san cap_cmim w=1.15u l=1.15u
xcan54 sumn san cap_cmim w=1.15u l=1.15u
xcan55 sumn san cap_cmim w=1.15u l=1.15u
xcan56 sumn san cap_cmim w=1.15u l=1.15u
xcan57 sumn san cap_cmim w=1.15u l=1.15u
xcan58 sumn san cap_cmim w=1.15u l=1.15u
xcan59 sumn san cap_cmim w=1.15u l=1.15u
xcan60 sumn san cap_cmim w=1.15u l=1.15u
xcan61 sumn san cap_cmim w=1.15u l=1.15u
xcan62 sumn san cap_cmim w=1.15u l=1.15u
xcan63 sumn san cap_cmim w=1.15u l=1.15u
xcan64 sumn san cap_cmim w=1.15u l=1.15u
xcan65 sumn san cap_cmim w=1.15u l=1.15u
xcan66 sumn san cap_cmim w=1.15u l=1.15u
xcan67 sumn san cap_cmim w=1.15u l=1.15u
xcan68 sumn san cap_cmim w=1.15u l=1.15u
xcan69 sumn san cap_cmim w=1.15u l=1.15u
xcan70 sumn san cap_cmim w=1.15u l=1.15u
xcan71 sumn san cap_cmim w=1.15u l=1.15u
xcan72 sumn san cap_cmim w=1.15u l=1.15u
xcan73 sumn san cap_cmim w=1.15u l=1.15u
xcan74 sumn san cap_cmim w=1.15u l=1.15u
xcan75 sumn san cap_cmim w=1.15u l=1.15u
xcan76 sumn san cap_cmim w=1.15u l=1.15u
xcan77 sumn san cap_cmim w=1.15u l=1.15u
xcan78 sumn san cap_cmim w=1.15u l=1.15u
xcan79 sumn san cap_cmim w=1.15u l=1.15u
xcan80 sumn san cap_cmim w=1.15u l=1.15u
xcan81 sumn san cap_cmim w=1.15u l=1.15u
xcan82 sumn san cap_cmim w=1.15u l=1.15u
xcan83 sumn san cap_cmim w=1.15u l=1.15u
xcan84 sumn san cap_cmim w=1.15u l=1.15u
xcan85 sumn san cap_cmim w=1.15u l=1.15u
xcan86 sumn san cap_cmim w=1.15u l=1.15u
xcan87 sumn san cap_cmim w=1.15u l=1.15u
xcan88 sumn san cap_cmim w=1.15u l=1.15u
* Cs half B, 90 units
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
xcbn18 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn19 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn20 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn21 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn22 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn23 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn24 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn25 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn26 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn27 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn28 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn29 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn30 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn31 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn32 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn33 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn34 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn35 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn36 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn37 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn38 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn39 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn40 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn41 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn42 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn43 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn44 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn45 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn46 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn47 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn48 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn49 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn50 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn51 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn52 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn53 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn54 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn55 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn56 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn57 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn58 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn59 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn60 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn61 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn62 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn63 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn64 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn65 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn66 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn67 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn68 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn69 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn70 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn71 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn72 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn73 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn74 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn75 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn76 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn77 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn78 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn79 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn80 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn81 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn82 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn83 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn84 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn85 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn86 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn87 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn88 sumn sbn cap_cmim w=1.15u l=1.15u
xcbn89 sumn sbn cap_cmim w=1.15u l=1.15u
* Cf, 187 units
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
xcfn37 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn38 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn39 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn40 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn41 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn42 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn43 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn44 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn45 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn46 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn47 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn48 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn49 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn50 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn51 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn52 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn53 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn54 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn55 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn56 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn57 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn58 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn59 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn60 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn61 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn62 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn63 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn64 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn65 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn66 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn67 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn68 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn69 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn70 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn71 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn72 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn73 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn74 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn75 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn76 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn77 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn78 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn79 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn80 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn81 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn82 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn83 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn84 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn85 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn86 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn87 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn88 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn89 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn90 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn91 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn92 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn93 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn94 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn95 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn96 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn97 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn98 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn99 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn100 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn101 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn102 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn103 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn104 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn105 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn106 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn107 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn108 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn109 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn110 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn111 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn112 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn113 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn114 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn115 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn116 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn117 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn118 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn119 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn120 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn121 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn122 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn123 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn124 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn125 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn126 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn127 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn128 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn129 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn130 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn131 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn132 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn133 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn134 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn135 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn136 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn137 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn138 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn139 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn140 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn141 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn142 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn143 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn144 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn145 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn146 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn147 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn148 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn149 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn150 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn151 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn152 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn153 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn154 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn155 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn156 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn157 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn158 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn159 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn160 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn161 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn162 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn163 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn164 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn165 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn166 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn167 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn168 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn169 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn170 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn171 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn172 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn173 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn174 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn175 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn176 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn177 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn178 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn179 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn180 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn181 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn182 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn183 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn184 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn185 sumn sfn cap_cmim w=1.15u l=1.15u
xcfn186 sumn sfn cap_cmim w=1.15u l=1.15u
* Cf trim, three quarters of a unit, one unit in series with three
xcqn0 qn1 sumn cap_cmim w=1.15u l=1.15u
xcqn1 qn1 sfn cap_cmim w=1.15u l=1.15u
xcqn2 qn1 sfn cap_cmim w=1.15u l=1.15u
xcqn3 qn1 sfn cap_cmim w=1.15u l=1.15u
* Trim bit 0, 1 series pairs joined at their top plates
xctn0_0a mn0_0 tn0 cap_cmim w=1.15u l=1.15u
xctn0_0b mn0_0 sumn cap_cmim w=1.15u l=1.15u
xtgn0 tn0 san trim0 trimb0 vdd vss tgate wn=2u wp=4u
xmton0 tn0 trimb0 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 1, 2 series pairs joined at their top plates
xctn1_0a mn1_0 tn1 cap_cmim w=1.15u l=1.15u
xctn1_0b mn1_0 sumn cap_cmim w=1.15u l=1.15u
xctn1_1a mn1_1 tn1 cap_cmim w=1.15u l=1.15u
xctn1_1b mn1_1 sumn cap_cmim w=1.15u l=1.15u
xtgn1 tn1 san trim1 trimb1 vdd vss tgate wn=2u wp=4u
xmton1 tn1 trimb1 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 2, 4 series pairs joined at their top plates
xctn2_0a mn2_0 tn2 cap_cmim w=1.15u l=1.15u
xctn2_0b mn2_0 sumn cap_cmim w=1.15u l=1.15u
xctn2_1a mn2_1 tn2 cap_cmim w=1.15u l=1.15u
xctn2_1b mn2_1 sumn cap_cmim w=1.15u l=1.15u
xctn2_2a mn2_2 tn2 cap_cmim w=1.15u l=1.15u
xctn2_2b mn2_2 sumn cap_cmim w=1.15u l=1.15u
xctn2_3a mn2_3 tn2 cap_cmim w=1.15u l=1.15u
xctn2_3b mn2_3 sumn cap_cmim w=1.15u l=1.15u
xtgn2 tn2 san trim2 trimb2 vdd vss tgate wn=2u wp=4u
xmton2 tn2 trimb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 3, 8 series pairs joined at their top plates
xctn3_0a mn3_0 tn3 cap_cmim w=1.15u l=1.15u
xctn3_0b mn3_0 sumn cap_cmim w=1.15u l=1.15u
xctn3_1a mn3_1 tn3 cap_cmim w=1.15u l=1.15u
xctn3_1b mn3_1 sumn cap_cmim w=1.15u l=1.15u
xctn3_2a mn3_2 tn3 cap_cmim w=1.15u l=1.15u
xctn3_2b mn3_2 sumn cap_cmim w=1.15u l=1.15u
xctn3_3a mn3_3 tn3 cap_cmim w=1.15u l=1.15u
xctn3_3b mn3_3 sumn cap_cmim w=1.15u l=1.15u
xctn3_4a mn3_4 tn3 cap_cmim w=1.15u l=1.15u
xctn3_4b mn3_4 sumn cap_cmim w=1.15u l=1.15u
xctn3_5a mn3_5 tn3 cap_cmim w=1.15u l=1.15u
xctn3_5b mn3_5 sumn cap_cmim w=1.15u l=1.15u
xctn3_6a mn3_6 tn3 cap_cmim w=1.15u l=1.15u
xctn3_6b mn3_6 sumn cap_cmim w=1.15u l=1.15u
xctn3_7a mn3_7 tn3 cap_cmim w=1.15u l=1.15u
xctn3_7b mn3_7 sumn cap_cmim w=1.15u l=1.15u
xtgn3 tn3 san trim3 trimb3 vdd vss tgate wn=4u wp=8u
xmton3 tn3 trimb3 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Trim bit 4, 16 series pairs joined at their top plates
xctn4_0a mn4_0 tn4 cap_cmim w=1.15u l=1.15u
xctn4_0b mn4_0 sumn cap_cmim w=1.15u l=1.15u
xctn4_1a mn4_1 tn4 cap_cmim w=1.15u l=1.15u
xctn4_1b mn4_1 sumn cap_cmim w=1.15u l=1.15u
xctn4_2a mn4_2 tn4 cap_cmim w=1.15u l=1.15u
xctn4_2b mn4_2 sumn cap_cmim w=1.15u l=1.15u
xctn4_3a mn4_3 tn4 cap_cmim w=1.15u l=1.15u
xctn4_3b mn4_3 sumn cap_cmim w=1.15u l=1.15u
xctn4_4a mn4_4 tn4 cap_cmim w=1.15u l=1.15u
xctn4_4b mn4_4 sumn cap_cmim w=1.15u l=1.15u
xctn4_5a mn4_5 tn4 cap_cmim w=1.15u l=1.15u
xctn4_5b mn4_5 sumn cap_cmim w=1.15u l=1.15u
xctn4_6a mn4_6 tn4 cap_cmim w=1.15u l=1.15u
xctn4_6b mn4_6 sumn cap_cmim w=1.15u l=1.15u
xctn4_7a mn4_7 tn4 cap_cmim w=1.15u l=1.15u
xctn4_7b mn4_7 sumn cap_cmim w=1.15u l=1.15u
xctn4_8a mn4_8 tn4 cap_cmim w=1.15u l=1.15u
xctn4_8b mn4_8 sumn cap_cmim w=1.15u l=1.15u
xctn4_9a mn4_9 tn4 cap_cmim w=1.15u l=1.15u
xctn4_9b mn4_9 sumn cap_cmim w=1.15u l=1.15u
xctn4_10a mn4_10 tn4 cap_cmim w=1.15u l=1.15u
xctn4_10b mn4_10 sumn cap_cmim w=1.15u l=1.15u
xctn4_11a mn4_11 tn4 cap_cmim w=1.15u l=1.15u
xctn4_11b mn4_11 sumn cap_cmim w=1.15u l=1.15u
xctn4_12a mn4_12 tn4 cap_cmim w=1.15u l=1.15u
xctn4_12b mn4_12 sumn cap_cmim w=1.15u l=1.15u
xctn4_13a mn4_13 tn4 cap_cmim w=1.15u l=1.15u
xctn4_13b mn4_13 sumn cap_cmim w=1.15u l=1.15u
xctn4_14a mn4_14 tn4 cap_cmim w=1.15u l=1.15u
xctn4_14b mn4_14 sumn cap_cmim w=1.15u l=1.15u
xctn4_15a mn4_15 tn4 cap_cmim w=1.15u l=1.15u
xctn4_15b mn4_15 sumn cap_cmim w=1.15u l=1.15u
xtgn4 tn4 san trim4 trimb4 vdd vss tgate wn=4u wp=8u
xmton4 tn4 trimb4 vrefn vss sg13_lv_nmos w=1u l=0.13u as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
* Links to half B and Cf on the boosted gate
xmlbn san gn sbn vss sg13_lv_nmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmlfn san gn sfn vss sg13_lv_nmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
* DAC, half A high unless D opposes this side
xmahin san ypb vrefp vdd sg13_lv_pmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmalon san xp vrefn vss sg13_lv_nmos w=6u l=0.13u as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}
* DAC, half B low unless D favours this side
xmbhin sbn xnb vrefp vdd sg13_lv_pmos w=12u l=0.13u as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)}
xmblon sbn yn vrefn vss sg13_lv_nmos w=6u l=0.13u as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)}
* Top-plate reset
xmtopn sumn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}

.ends mdac1_array
