* MUDIF switch drivers
.subckt mudif_drv vdd vss bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2

* Every pfet here is drawn at L = 0.2 um. At 0.15 um it leaks about 25 nA/um at
* ff and 85 C, which would put this block alone over the power-down budget.

* bias_en input and split
xen1n en_a bias_en_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF on the 1 kOhm line
xen1p en_a bias_en_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xen2n en_bt en_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one predriver only
xen2p en_bt en_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pass gate delay
xengn en_a vdd en_bc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate stands in for one inversion
xengp en_bc vss en_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the inverter it matches

* en predrivers
xen3tn en_ct en_bt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout about 5 into the driver
xen3tp en_ct en_bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 5 into the driver
xen3cn en_cc en_bc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of the true side
xen3cp en_cc en_bc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of the true side

* en drivers
xen4tn en en_ct vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1.4 ns fall into 0.55 pF at tt
xen4tp en en_ct vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rise equal to fall at tt
xen4cn enb en_cc vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ twin of the true side
xen4cp enb en_cc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of the true side

* en output cross-couple
* The weak latch speeds whichever output lags, so the pair crosses within
* 0.35 ns at ss and ff, where the pfet to nfet strength ratio moves by 1.7.
xenotn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the driver
xenotp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a seventh of the driver
xenocn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the driver
xenocp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a seventh of the driver

* fg_rst input and split
xfg1n fg_a fg_rst_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF on the 1 kOhm line
xfg1p fg_a fg_rst_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xfg2n fg_bt fg_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one predriver only
xfg2p fg_bt fg_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pass gate delay
xfggn fg_a vdd fg_bc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate stands in for one inversion
xfggp fg_bc vss fg_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the inverter it matches

* fgrst predrivers
xfg3tn fg_ct fg_bt vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout about 6 into the driver
xfg3tp fg_ct fg_bt vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fanout about 6 into the driver
xfg3cn fg_cc fg_bc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ twin of the true side
xfg3cp fg_cc fg_bc vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ twin of the true side

* fgrst drivers
xfg4tn fgrst fg_ct vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 1.4 ns fall into 1.1 pF at tt
xfg4tp fgrst fg_ct vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ rise equal to fall at tt
xfg4cn fgrstb fg_cc vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ twin of the true side
xfg4cp fgrstb fg_cc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of the true side

* fgrst output cross-couple
xfgotn fgrstb fgrst vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a fifth of the driver
xfgotp fgrstb fgrst vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ a seventh of the driver
xfgocn fgrst fgrstb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a fifth of the driver
xfgocp fgrst fgrstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ a seventh of the driver

* clamp input and split
xcl1n cl_a clamp_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF on the 1 kOhm line
xcl1p cl_a clamp_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xcl2n cl_bt cl_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one predriver only
xcl2p cl_bt cl_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pass gate delay
xclgn cl_a vdd cl_bc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate stands in for one inversion
xclgp cl_bc vss cl_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the inverter it matches

* clamp predrivers
xcl3tn cl_ct cl_bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 6 into the driver
xcl3tp cl_ct cl_bt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout about 6 into the driver
xcl3cn cl_cc cl_bc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of the true side
xcl3cp cl_cc cl_bc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of the true side

* clamp drivers
xcl4tn clamp cl_ct vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.35 ns fall into 1.6 pF at tt
xcl4tp clamp cl_ct vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ rise equal to fall at tt
xcl4cn clampb cl_cc vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of the true side
xcl4cp clampb cl_cc vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twin of the true side

* clamp output cross-couple
xclotn clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of the driver
xclotp clampb clamp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a seventh of the driver
xclocn clamp clampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of the driver
xclocp clamp clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a seventh of the driver

* trim buffers
xtr0an tr0_a trim0_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the code is static
xtr0ap tr0_a trim0_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xtr0bn trim0 tr0_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 ns into 70 fF
xtr0bp trim0 tr0_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 ns into 70 fF
xtr1an tr1_a trim1_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the code is static
xtr1ap tr1_a trim1_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xtr1bn trim1 tr1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 ns into 70 fF
xtr1bp trim1 tr1_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 ns into 70 fF
xtr2an tr2_a trim2_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the code is static
xtr2ap tr2_a trim2_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xtr2bn trim2 tr2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 ns into 70 fF
xtr2bp trim2 tr2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 ns into 70 fF

* Estimated routes
* The reset and clamp lines run past all three integrators.
cwen en vss 50f
cwenb enb vss 50f
cwfgrst fgrst vss 100f
cwfgrstb fgrstb vss 100f
cwclamp clamp vss 100f
cwclampb clampb vss 100f
cwtrim0 trim0 vss 20f
cwtrim1 trim1 vss 20f
cwtrim2 trim2 vss 20f
.ends mudif_drv
