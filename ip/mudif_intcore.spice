* MUDIF floating-gate integrator core
.subckt mudif_intcore vdd vss inp inn oap oan obp obn ocp ocn vbp vbpc vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb

* input pair, 3-input floating gates (own node, other node, control)
* gm/ID 16.5 at 12 uA, L = 2 for gds under 0.2 uS (tools/gmid nfet_01v8 L=2)
xmip inp fgip vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 12 uA at gm/ID 16.5
xmin inn fgin vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 12 uA at gm/ID 16.5
* own and cross coupling 0.4 each of the 1.24 pF gate, so g_cm = 0.81 gm
xcownp fgip inp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.50 pF, own coupling 0.4
xcownn fgin inn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.50 pF, own coupling 0.4
* cross is own plus three Q-compensation units of 12 fF (1% of the gate each)
* three units cancel about 6 uS of node loading (stab bench, gnet)
xcxp fgip inn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.50 pF, cross equal to own
xcxn fgin inp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.50 pF, cross equal to own
xcq1p fgip inn sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcq2p fgip inn sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcq3p fgip inn sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcq1n fgin inp sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcq2n fgin inp sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcq3n fgin inp sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF Q unit
xcctlip fgip vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground
xcctlin fgin vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground

* input pair sources, six unit pfets (2 uA each at code 4)
* gm/ID 4 at L = 4 keeps their noise and gds low (tools/gmid pfet_01v8_lvt L=4)
xmsip inp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ six 2 uA units, gm/ID 4
xmsin inn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ six 2 uA units, gm/ID 4

* output floating gates, own node and control
* W = 4 gives gm/ID 10.5 at 8 uA, so g_me = 0.75 gm = 63 uS
xmoap oap fgop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmoan oan fgon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmobp obp fgop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmobn obn fgon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmoc1p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmoc1n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmoc2p ocp fgop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmoc2n ocn fgon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmosp vs fgop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
xmosn vs fgon vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at gm/ID 10.5
* k_o = 0.75 against five gates of about 40 fF each
xcop fgop inp sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ 0.63 pF, k_o 0.75
xcon fgon inn sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ 0.63 pF, k_o 0.75
xcctlop fgop vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground
xcctlon fgon vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground

* CMFF mirror on shared floating gates, diode by coupling to the sense node
* gm/ID 5.5 at 8 uA keeps its noise low and V_dsat at 0.3 V
xmdp vs fgmp vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ 8 uA at gm/ID 5.9
xmdn vs fgmn vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ 8 uA at gm/ID 5.9
xmcap oap fgmp vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcan oan fgmn vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcbp obp fgmp vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcbn obn fgmn vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcc1p ocp fgmp vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcc1n ocn fgmn vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcc2p ocp fgmp vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
xmcc2n ocn fgmn vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32 $ copy of the diode, 8 uA
* k_m = 0.7 against five gates of about 15 fF
xcmp fgmp vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.20 pF, k_m 0.7
xcmn fgmn vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.20 pF, k_m 0.7
xcctlmp fgmp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground
xcctlmn fgmn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF control input to ground

* output drain sources, 2 I_B2 per drain
xmsap oap vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA for the output device and its copy
xmsan oan vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA for the output device and its copy
xmsbp obp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA for the output device and its copy
xmsbn obn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA for the output device and its copy
xmsc1p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA, pair C; off where vbpc is vdd
xmsc1n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA, pair C; off where vbpc is vdd
xmsc2p ocp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA, pair C; off where vbpc is vdd
xmsc2n ocn vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 16 uA, pair C; off where vbpc is vdd
* sense node source feeds two sense copies and two diodes
xmss vs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 32 uA for two sense copies and two diodes

* floating-gate reset pairs, lvt for overdrive at ss and -20 C
xrip fgip fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
xrin fgin fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
xrop fgop fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
xron fgon fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
* vfgm sits near 0.9 V, so its pairs are transmission gates
xrmp fgmp fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
xrmn fgmn fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.5 um for little leakage off
xrmpp fgmp fgrstb vfgm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet half for the 0.9 V level
xrmpn fgmn fgrstb vfgm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet half for the 0.9 V level

* clamps to vcm, 100 Ohm so 20 uA drops under 2 mV
xkp inp clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xkn inn clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide for a small drop at 20 uA
xks vs clamp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense node carries no photocurrent
* pfet halves hold the nodes when vcm is high at ff
xkpp inp clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half for a high vcm at ff
xkpn inn clampb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half for a high vcm at ff

* wire loads, estimated
* MIM bottom plates (15% of the plate) land on the nodes
cbpp inp vss 160f
cbpn inn vss 160f
cbps vs vss 35f
cwp inp vss 20f
cwn inn vss 20f
cws vs vss 10f
cwfip fgip vss 4f
cwfin fgin vss 4f
cwfop fgop vss 4f
cwfon fgon vss 4f
cwfmp fgmp vss 3f
cwfmn fgmn vss 3f
cwoap oap vss 10f
cwoan oan vss 10f
cwobp obp vss 10f
cwobn obn vss 10f
cwocp ocp vss 10f
cwocn ocn vss 10f
.ends mudif_intcore
