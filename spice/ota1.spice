* ==============================================================================
* ota1.spice    Stage-1 two-stage cascode-compensated OTA with SC CMFB
* ==============================================================================
* ng fingers: each diffusion strip is W/ng by 0.34 um (area W/ng*0.34u, perimeter
* 2*(W/ng+0.34u)); the drain takes the inner strips and the source the rest.

.include bootstrap.spice

.subckt ota1 vdd vss inp inn outp outn vcm vcmi ib pa pab ps psb cms cmc

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmb0     ib     ib     vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ 5 uA reference diode
xmb1     vbnc   ib     vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u                  $ 5 uA into cascode bias
xmb2     vbnc   vbnc   nb     vss   sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u                 $ cascode replica, density of xmncp
xmb3     nb     vbnc   vss    vss   sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                  $ triode, sets sink headroom

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xmt      tail   ib     vdd    vdd   sg13_lv_pmos w=96u l=1u ng=12 as=19.04p ad=16.32p ps=116.8u pd=100.1u              $ 60 uA tail
xmip     dp     inp    tail   tail  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u               $ weak inversion pair
xmin     dn     inn    tail   tail  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmcp     o1p    vss    dp     vdd   sg13_lv_pmos w=48u l=0.3u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u              $ gate at ground, wide so the pair keeps its headroom at ff_hot
xmcn     o1n    vss    dn     vdd   sg13_lv_pmos w=48u l=0.3u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u
xmncp    o1p    vbnc   sp     vss   sg13_lv_nmos w=96u l=1u ng=4 as=24.48p ad=16.32p ps=146u pd=97.36u                 $ sink cascode in weak inversion, for the sinks' headroom at ff_hot
xmncn    o1n    vbnc   sn     vss   sg13_lv_nmos w=96u l=1u ng=4 as=24.48p ad=16.32p ps=146u pd=97.36u

* Sinks split in halves driven by both outputs, so they sense only the
* common mode and set it to the sink gate voltage, which mirrors into stage 2
xmspa    sp     o1p    vss    vss   sg13_lv_nmos w=4.375u l=0.8u ng=5 as=0.8925p ad=0.8925p ps=7.29u pd=7.29u          $ common-mode sense, fingers as wide as xm5
xmspb    sp     o1n    vss    vss   sg13_lv_nmos w=4.375u l=0.8u ng=5 as=0.8925p ad=0.8925p ps=7.29u pd=7.29u
xmsna    sn     o1p    vss    vss   sg13_lv_nmos w=4.375u l=0.8u ng=5 as=0.8925p ad=0.8925p ps=7.29u pd=7.29u
xmsnb    sn     o1n    vss    vss   sg13_lv_nmos w=4.375u l=0.8u ng=5 as=0.8925p ad=0.8925p ps=7.29u pd=7.29u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xm5p     outp   o1p    vss    vss   sg13_lv_nmos w=42u l=0.8u ng=32 as=7.586p ad=7.14p ps=56.19u pd=52.88u             $ 182 uA, mirrors sink, 32 fingers for a 1/16 copy
xm5n     outn   o1n    vss    vss   sg13_lv_nmos w=42u l=0.8u ng=32 as=7.586p ad=7.14p ps=56.19u pd=52.88u
xm6p     outp   ib     vdd    vdd   sg13_lv_pmos w=192u l=1u ng=16 as=36.72p ad=32.64p ps=222.1u pd=197.4u             $ 120 uA fixed
xm6n     outn   ib     vdd    vdd   sg13_lv_pmos w=192u l=1u ng=16 as=36.72p ad=32.64p ps=222.1u pd=197.4u
xm7p     outp   cmc    vdd    vdd   sg13_lv_pmos w=33u l=0.5u ng=16 as=6.311p ad=5.61p ps=43.24u pd=38.44u             $ 62 uA, 16 narrow fingers for a light control node
xm7n     outn   cmc    vdd    vdd   sg13_lv_pmos w=33u l=0.5u ng=16 as=6.311p ad=5.61p ps=43.24u pd=38.44u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* The capacitors return to the cascode sources, not to the first-stage
* outputs. On the outputs with a 4 kohm nulling resistor, their zero sat below
* the second pole, so the loop gain crossed unity slowly and the residue
* settled with 2.7 ns at ss_cold where the 99 MHz crossing promised 1.6 ns.
xrzp     sp     zp     vss   rppd w=0.5u l=0.5u                                                                        $ 390 ohm, damps the cascode source
xrzn     sn     zn     vss   rppd w=0.5u l=0.5u
xccp     zp     outp   cap_cmim w=14u l=14u                                                                            $ bottom plate on the output
xccn     zn     outn   cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Refresh reference
* ------------------------------------------------------------------------------
* A scaled copy of the second stage with its controlled device as a diode.
* Its drain is the gate voltage at which the controlled devices carry the
* difference between the mirrored sink current and the fixed load, so the
* refresh charges the control node to the value that puts the outputs at vcm.
xmr5a    vcr    o1p    vss    vss   sg13_lv_nmos w=1.3125u l=0.8u ng=1 as=0.4463p ad=0.4463p ps=3.305u pd=3.305u       $ 1/16 of stage 2, one finger on each side
xmr5b    vcr    o1n    vss    vss   sg13_lv_nmos w=1.3125u l=0.8u ng=1 as=0.4463p ad=0.4463p ps=3.305u pd=3.305u
xmr6     vcr    ib     vdd    vdd   sg13_lv_pmos w=12.75u l=1u ng=1 as=4.335p ad=4.335p ps=26.18u pd=26.18u            $ copy of the fixed load, 6 % wide for the drain voltage of xmr5
xmr7     vcr    vcr    vdd    vdd   sg13_lv_pmos w=2.0625u l=0.5u ng=1 as=0.7013p ad=0.7013p ps=4.805u pd=4.805u       $ one finger of xm7

* ------------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The sense node cms and the control node cmc are joined by the stage
* wrapper, so a loop bench can break the common-mode loop between them.
xcmp     cms    outp   cap_cmim w=6.2u l=6.2u        $ sense
xcmn     cms    outn   cap_cmim w=6.2u l=6.2u
* Two refresh sets take turns, so the sense node is refreshed in both phases
xcrp     rbp    rap    cap_cmim w=6.2u l=6.2u        $ refresh, charged while sampling
xcrn     rbn    ran    cap_cmim w=6.2u l=6.2u
xcrp2    rdp    rcp    cap_cmim w=6.2u l=6.2u        $ refresh, charged while amplifying
xcrn2    rdn    rcn    cap_cmim w=6.2u l=6.2u
xsapn    rap    ps     vcm    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ refresh to references
xsapp    rap    psb    vcm    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsann    ran    ps     vcm    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsanp    ran    psb    vcm    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbpn    rbp    ps     vcr    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbpp    rbp    psb    vcr    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbnn    rbn    ps     vcr    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbnp    rbn    psb    vcr    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsopn    rap    pa     outp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ share with sense
xsopp    rap    pab    outp   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsonn    ran    pa     outn   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsonp    ran    pab    outn   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscpn    rbp    pa     cms    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscpp    rbp    pab    cms    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscnn    rbn    pa     cms    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscnp    rbn    pab    cms    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscp2n   rcp    pa     vcm    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ second set, opposite phases
xscp2p   rcp    pab    vcm    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscn2n   rcn    pa     vcm    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscn2p   rcn    pab    vcm    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdp2n   rdp    pa     vcr    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdp2p   rdp    pab    vcr    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdn2n   rdn    pa     vcr    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdn2p   rdn    pab    vcr    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsop2n   rcp    ps     outp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsop2p   rcp    psb    outp   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xson2n   rcn    ps     outn   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xson2p   rcn    psb    outn   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssp2n   rdp    ps     cms    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssp2p   rdp    psb    cms    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssn2n   rdn    ps     cms    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssn2p   rdn    psb    cms    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Reset, from the end of the amplify phase until it starts again
* ------------------------------------------------------------------------------
* A plain NMOS passes about 10 kohm near the first-stage level at ss_cold, so
* both switches take a gate boosted by the supply above vcmi. The bootstrap
* tracks vcmi, not the first-stage outputs, because its turn-off grounds its
* input for a moment, which would pull the first stage down as p2 starts.
xboost   vdd    vss    vcmi   vcmi  reset  pab  pa  bootstrap wswitch=0.5u side=14u                                          $ drives the gate only
xmrs     o1p    reset  o1n    vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                $ first stage
xmro     outp   reset  outn   vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                $ outputs

.ends ota1
