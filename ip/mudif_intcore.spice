* MUDIF floating-gate integrator core
.subckt mudif_intcore vdd vss inp inn oap oan obp obn ocp ocn vbp vbpc vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb

* input pair, 3-input floating gates (own node, other node, control)
* At 8 uA, g_cm = 0.8 gm keeps int1's CMFF copies at 3 uA or more at 20 uA over the locked
* corners (wake bench); 18 um2 of gate sets the flicker, and the couplings put about five
* times its 0.09 pF on each node.
xmip inp fgip vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 uA at gm/ID 17, 145 uS
xmin inn fgin vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 uA at gm/ID 17, 145 uS
* own and cross coupling, 38 units each of 7.2 fF, k_own = k_cross = 0.4 of the 0.68 pF gate
* (schematic; the extracted core adds about 60 fF to each gate)
xcoip1 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip2 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip3 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip4 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip5 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip6 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip7 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip8 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip9 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip10 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip11 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip12 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip13 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip14 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip15 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip16 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip17 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip18 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip19 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip20 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip21 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip22 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip23 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip24 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip25 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip26 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip27 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip28 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip29 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip30 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip31 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip32 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip33 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip34 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip35 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip36 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip37 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip38 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin1 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin2 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin3 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin4 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin5 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin6 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin7 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin8 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin9 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin10 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin11 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin12 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin13 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin14 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin15 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin16 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin17 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin18 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin19 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin20 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin21 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin22 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin23 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin24 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin25 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin26 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin27 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin28 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin29 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin30 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin31 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin32 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin33 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin34 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin35 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin36 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin37 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin38 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcxp1 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp2 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp3 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp4 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp5 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp6 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp7 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp8 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp9 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp10 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp11 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp12 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp13 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp14 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp15 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp16 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp17 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp18 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp19 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp20 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp21 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp22 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp23 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp24 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp25 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp26 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp27 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp28 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp29 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp30 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp31 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp32 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp33 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp34 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp35 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp36 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp37 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp38 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn1 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn2 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn3 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn4 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn5 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn6 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn7 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn8 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn9 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn10 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn11 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn12 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn13 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn14 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn15 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn16 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn17 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn18 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn19 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn20 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn21 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn22 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn23 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn24 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn25 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn26 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn27 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn28 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn29 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn30 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn31 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn32 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn33 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn34 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn35 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn36 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn37 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn38 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
* Q-compensation units, 1.1% of the gate each
* Two units leave the nodes about 1.5 uS negative at tt. One unit gave more ripple at every
* corner tried, and three gave 1.25 dB at ff_cold with 20 uA (cutoff bench, extracted core).
xcqp1 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit, the own unit's size
xcqp2 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit, the own unit's size
xcqn1 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit, the own unit's size
xcqn2 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit, the own unit's size
* control input to ground
xckip1 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckip2 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin1 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin2 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* input pair sources
xmsip inp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 2 uA units at gm/ID 4
xmsin inn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 2 uA units at gm/ID 4

* output floating gates, own node and control
* W/L = 1.2 puts g_me = 0.85 gm at 8 uA where the extracted node needs it at code 4, so the
* supply stays in budget; I_B2 = 8 uA carries the +-5 uA a device swings at 20 uA.
xmoap oap fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmoan oan fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmobp obp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmobn obn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmoc1p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmoc1n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmoc2p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmoc2n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 8.1, 66 uS
xmosp vs fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense copy, the output device's twin
xmosn vs fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense copy, the output device's twin
xcop1 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop2 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop3 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop4 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop5 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop6 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop7 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop8 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop9 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop10 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop11 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop12 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop13 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop14 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop15 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop16 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop17 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop18 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop19 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcop20 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon1 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon2 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon3 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon4 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon5 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon6 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon7 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon8 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon9 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon10 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon11 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon12 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon13 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon14 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon15 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon16 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon17 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon18 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon19 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xcon20 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xckop1 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckop2 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon1 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon2 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* CMFF mirror on one floating gate, diodes by coupling to the sense node
* gm/ID 5 and W = 3.3 um keep V_dsat near 0.32 V at tt and 0.41 V at ss, 85 C and code 6,
* where the copies sit on the lowest nodes; L = 6 um gives each 20 um2 against flicker.
xmdp vs fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ diode, 8.8 uA at gm/ID 5.1
xmdn vs fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ diode, 8.8 uA at gm/ID 5.1
xmcap oap fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcan oan fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcbp obp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcbn obn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcc1p ocp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcc1n ocn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcc2p ocp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xmcc2n ocn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy, the diode's twin
xcm1 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm2 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm3 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm4 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm5 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm6 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm7 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm8 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm9 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm10 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm11 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm12 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm13 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm14 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm15 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm16 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm17 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm18 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm19 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm20 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm21 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm22 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm23 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm24 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm25 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm26 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm27 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm28 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm29 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm30 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm31 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm32 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm33 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm34 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm35 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm36 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm37 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm38 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm39 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xcm40 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, k_m = 0.72 with forty
xckm1 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckm2 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* output drain sources, 2 I_B2 per drain
* gm/ID 4 at L = 4 um keeps their share of the noise under 10% and their gds at 0.33 uS.
xmsap oap vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units
xmsan oan vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units
xmsbp obp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units
xmsbn obn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units
xmsc1p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units, pair C, off where vbpc is vdd
xmsc1n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units, pair C, off where vbpc is vdd
xmsc2p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units, pair C, off where vbpc is vdd
xmsc2n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units, pair C, off where vbpc is vdd
xmss vs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ sixteen units, two sense copies and two diodes

* floating-gate reset, transmission gates to each level
* Each pfet's well sits on its level, which removes its body effect: at ss, -20 C and
* 1.425 V the input gates' pair stays under 18 kOhm from 0.5 to 1 V, where an nfet alone
* reaches 100 kOhm at 0.7 V. The output and CMFF gates carry three and six times the
* capacitance, so their pairs are two and four times wider.
xrip fgip fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half, about 0.7 pF to settle
xrin fgin fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half, about 0.7 pF to settle
xripp fgip fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, well at the level
xrinp fgin fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, well at the level
xrop fgop fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half, 1.8 pF
xron fgon fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half, 1.8 pF
xropp fgop fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half, well at the level
xronp fgon fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half, well at the level
xrm fgm fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half, 4.2 pF
xrmp fgm fgrstb vfgm vfgm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet half, well at the level

* clamps to vcm
xkp inp clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xkn inn clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xks vs clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense node
xkpp inp clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half
xkpn inn clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half

.ends mudif_intcore
