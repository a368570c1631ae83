* MUDIF input common-mode loop
.subckt mudif_cmloop vdd vss en enb fgrst fgrstb clamp vfgmp vbn inp inn vbpi

* common-mode sense, a floating gate coupled alike to both nodes
xcsp1 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp2 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp3 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp4 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp5 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp6 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp7 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsp8 fgc inp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn1 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn2 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn3 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn4 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn5 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn6 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn7 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
xcsn8 fgc inn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ sense unit
* reference gate, coupled to ground alike
xcr1 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr2 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr3 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr4 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr5 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr6 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr7 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr8 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr9 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr10 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr11 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr12 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr13 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr14 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr15 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
xcr16 fgr vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ reference unit
* Both gates are reset to vfgmp while fgrst is high, with the nodes clamped to vcm, so the
* sense gate then carries k_s times the nodes' common-mode shift. vfgmp sits one pfet V_SG
* below vdd, which keeps the pair and its tail in saturation at every corner.
xrc fgc fgrst vfgmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nfet half, 0.3 to 0.7 V
xrr fgr fgrst vfgmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the twin of xrc
xrcp fgc fgrstb vfgmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet half, vdd asleep
xrrp fgr fgrstb vfgmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the twin of xrcp

* tail bias, a low-density pfet diode, so the tail needs little V_SD
* A quarter-width copy of xnb carried 18% less than a quarter of its current and unbalanced the
* held second stage against its diode, so the copy is whole and the mirror halves it.
xtn ptl vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a copy of xnb, 8 uA
xtd ptl ptl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.25 uA/um
xtoff ptl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the diode off asleep

* first stage, pfet pair into an nfet mirror
xt tail ptl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half xtd, 4 uA
xm1 o1 fgc tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA at gm/ID 9, 32 um2 for offset
xm2 d2 fgr tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the twin of xm1
xl1 o1 d2 lf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, weak inversion for headroom
xl2 d2 d2 lf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xlf lf en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ foot of the mirror, 1 um for 4 uA like the second stage's

* sleep levels of the first stage
* Both outputs wait at vdd and come down at wake through the mirror, which at vdd sinks far
* more than the tail; from ground the tail alone took about 400 ns to charge them and the
* Miller capacitor.
xpo1 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds o1 at vdd asleep
xpd2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds d2 at vdd asleep

* hold at balance while clamp is high
* With o1 on the diode, the second stage carries four times the half tail, the dark value.
xh o1 clamp d2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near 0.5 V, ample overdrive

* second stage into the sources' replica
xx1 vbpi o1 xf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA dark
xx2 vbpi o1 xf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA dark
xx3 vbpi o1 xf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA dark
xx4 vbpi o1 xf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA dark
xxf xf en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ foot of the four units, off asleep while o1 sits at vdd
xd vbpi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA at 2 uA/um, the sources' density

* Miller compensation across the second stage
* A 1.2 MHz crossing cancelled most of the nodes' capacitive common-mode admittance between 1
* and 3 MHz, which let more of a single-ended photocurrent's common mode into the signal.
xcc vbpi o1 sky130_fd_pr__cap_mim_m3_1 w=37.4 l=37.4 $ 2.8 pF, about 0.3 MHz crossing
* MIM bottom plate on o1, 2% of the plate
cbpcc o1 vss 56f

* sleep
xoff vbpi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbpi to vdd asleep
.ends mudif_cmloop
