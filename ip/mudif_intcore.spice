* MUDIF floating-gate integrator core
.subckt mudif_intcore vdd vss vddc inp inn oap oan obp obn ocp ocn vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb

* input pair, 3-input floating gates (own node, other node, control)
* Strong inversion keeps the pair's gm, and so its noise on the node, near 90 uS at int1's
* 18 uA; L = 4 um keeps its gds under 1 uS and gives 20 um2 against flicker.
xmip inp fgip vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 18 uA in int1 at gm/ID 5, 5 uA in int2 and int3
xmin inn fgin vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 18 uA in int1 at gm/ID 5, 5 uA in int2 and int3
* own and cross coupling, 41 units each, k_own = k_cross = 0.4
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
xcoip39 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip40 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoip41 fgip inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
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
xcoin39 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin40 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
xcoin41 fgin inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ own unit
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
xcxp39 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp40 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxp41 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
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
xcxn39 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn40 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
xcxn41 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ cross unit
* Q-compensation units, the own unit's size
* Two units leave each node's net conductance within -0.9 to +0.3 uS a side at the locked
* corners' codes; a third left ss_hot's cutoff where it was and raised the ripple at tt.
xcqp1 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqp2 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqn1 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqn2 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
* control input to ground
xckip1 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckip2 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin1 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin2 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* input sources on their own gate line
* int1's run at 2 uA/um, gm/ID 3.9 at L = 4 um; its loop lowers them by the photocurrent's
* common mode.
xmsip inp vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 18 uA in int1, 5 uA in int2 and int3
xmsin inn vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 18 uA in int1, 5 uA in int2 and int3

* output floating gates, own node and control
* gm/ID 6.5 at L = 3 um is the compromise between two failures. At full scale a device swings
* +-5 uA, so the gm of its two sides differs and int1's common mode leaks into the signal; a
* lower gm/ID holds that down, but at 85 C and the top codes it left the devices too little
* V_DS and too much loss, and the cutoff drifted out of its limit.
xmoap oap fgop vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmoan oan fgon vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmobp obp fgop vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmobn obn fgon vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmoc1p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmoc1n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmoc2p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmoc2n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=3 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 10 uA at gm/ID 6.5, 65 uS
xmosp vs fgop vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=3 ad=0.46 as=0.46 pd=4.18 ps=4.18 $ sense copy, half an output device
xmosn vs fgon vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=3 ad=0.46 as=0.46 pd=4.18 ps=4.18 $ sense copy, half an output device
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
xcop21 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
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
xcon21 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit, 75.6 fF
xckop1 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckop2 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon1 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon2 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* CMFF mirror, pfets on one floating gate coupled to the sense node
* Each copy is its drain's only source: it gives I_B2 plus the sensed common mode, and the
* output device takes I_B2 plus its own side's signal. 2 uA/um at L = 4 um is gm/ID 3.9. The
* sense copies and diodes run at half the current, which keeps the mirror's gain at one.
xmdp vs fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ diode by coupling, half a copy
xmdn vs fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ diode by coupling, half a copy
xmcap oap fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode
xmcan oan fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode
xmcbp obp fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode
xmcbn obn fgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode
xmcc1p ocp fgm vddc vddc sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode, on pair C's rail
xmcc1n ocn fgm vddc vddc sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode, on pair C's rail
xmcc2p ocp fgm vddc vddc sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode, on pair C's rail
xmcc2n ocn fgm vddc vddc sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy, twice a diode, on pair C's rail
xcm1 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm2 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm3 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm4 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm5 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm6 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm7 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm8 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm9 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm10 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm11 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm12 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm13 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm14 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm15 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm16 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm17 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm18 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm19 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xcm20 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit, 75.6 fF
xckm1 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckm2 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* floating-gate reset, transmission gates to each level
* Each pfet half has its well on the level that it passes, which removes its body effect.
xrip fgip fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half
xrin fgin fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half
xripp fgip fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, carries the level near 1 V
xrinp fgin fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, carries the level near 1 V
xrop fgop fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half
xron fgon fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half
xropp fgop fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half
xronp fgon fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half
* The mirror's gate sleeps at vdd, which only the pfet half passes.
xrm fgm fgrst vfgmp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half, the level near 0.5 V
xrmp fgm fgrstb vfgmp vfgmp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half, vdd asleep

* clamps to vcm
xkp inp clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xkn inn clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xks vs clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense node
xkpp inp clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half
xkpn inn clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half

.ends mudif_intcore
