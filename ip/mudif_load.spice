* MUDIF output load
.subckt mudif_load vdd vss en enb outp outn vocm

* Output resistors
* res_high_po body is 325 ohm/sq at tt. With its two contact heads,
* w = 1.41 um and l = 42.2 um come to 10.0 kOhm.
xrp outp vocm vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm, wide for 0.26% matching
xrn outn vocm vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ twin of xrp

* vocm divider, 4 units over 4
* Half of vdd leaves pair C's output devices and their copies each about 0.1 V above
* saturation at 20 uA, 85 C, 1.425 V and code 6, where 0.4 vdd left the devices in triode.
xdivtop vdiv_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1% of the upper leg, L = 0.2 um for leakage
xru1 vdiv_top vdiv_1 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xru2 vdiv_1 vdiv_2 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xru3 vdiv_2 vdiv_3 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xru4 vdiv_3 vocm vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xrl1 vocm vdiv_4 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xrl2 vdiv_4 vdiv_5 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xrl3 vdiv_5 vdiv_6 vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xrl4 vdiv_6 vdiv_bot vss sky130_fd_pr__res_high_po w=0.35 l=18.1 $ 18.75 kOhm unit
xdivbot vdiv_bot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1% of the lower leg, keeps the ratio at 0.500

* Sleep pulldown
xsleep vocm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 4 pF within about 100 ns

* vocm decoupling
* The bottom plate (c1) sits on vss, so its parasitic to substrate carries no
* signal and needs no estimate here.
xcdec1 vocm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF unit
xcdec2 vocm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF unit
xcdec3 vocm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF unit
xcdec4 vocm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF unit
.ends mudif_load
