* MUDIF floating-gate integrator core
.subckt mudif_intcore vdd vss inp inn oap oan obp obn ocp ocn vbp vbpc vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb

* input pair, 3-input floating gates (own node, other node, control)
xmip inp fgip vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 uA at gm/ID 16
xmin inn fgin vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 uA at gm/ID 16
* own and cross coupling, 38 units each of 6.1 fF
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
* Q-compensation units, 1% of the gate each
xcqp1 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqp2 fgip inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqn1 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
xcqn2 fgin inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ Q unit
* control input to ground
xckip1 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckip2 fgip vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin1 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckin2 fgin vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* input pair sources
xmsip inp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 2 uA units
xmsin inn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 2 uA units

* output floating gates, own node and control
xmoap oap fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmoan oan fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmobp obp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmobn obn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmoc1p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmoc1n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmoc2p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmoc2n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA at gm/ID 6.6
xmosp vs fgop vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense copy
xmosn vs fgon vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense copy
xcop1 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop2 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop3 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop4 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop5 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop6 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop7 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop8 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop9 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop10 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop11 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop12 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop13 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop14 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop15 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop16 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop17 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop18 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop19 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcop20 fgop inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon1 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon2 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon3 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon4 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon5 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon6 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon7 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon8 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon9 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon10 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon11 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon12 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon13 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon14 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon15 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon16 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon17 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon18 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon19 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xcon20 fgon inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ output coupling unit
xckop1 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckop2 fgop vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon1 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckon2 fgon vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* CMFF mirror on one floating gate, diodes by coupling to the sense node
xmdp vs fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ diode
xmdn vs fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ diode
xmcap oap fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcan oan fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcbp obp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcbn obn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcc1p ocp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcc1n ocn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcc2p ocp fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xmcc2n ocn fgm vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=6 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ copy
xcm1 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm2 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm3 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm4 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm5 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm6 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm7 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm8 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm9 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm10 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm11 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm12 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm13 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm14 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm15 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm16 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm17 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm18 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm19 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm20 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm21 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm22 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm23 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm24 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm25 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm26 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm27 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm28 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm29 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm30 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm31 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm32 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm33 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm34 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm35 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm36 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm37 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm38 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm39 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xcm40 fgm vs sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ CMFF coupling unit
xckm1 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit
xckm2 fgm vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ control unit

* output drain sources, 2 I_B2 per drain
xmsap oap vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units
xmsan oan vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units
xmsbp obp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units
xmsbn obn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units
xmsc1p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units, pair C
xmsc1n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units, pair C
xmsc2p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units, pair C
xmsc2n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight units, pair C
xmss vs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ sixteen units

* floating-gate reset, transmission gates to each level
xrip fgip fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half
xrin fgin fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half
xripp fgip fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, well at the level
xrinp fgin fgrstb vfgi vfgi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, well at the level
xrop fgop fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half
xron fgon fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half
xropp fgop fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half, well at the level
xronp fgon fgrstb vfgo vfgo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half, well at the level
xrm fgm fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half
xrmp fgm fgrstb vfgm vfgm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet half, well at the level

* clamps to vcm
xkp inp clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xkn inn clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xks vs clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense node
xkpp inp clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half
xkpn inn clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half

.ends mudif_intcore
