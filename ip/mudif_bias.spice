* MUDIF bias, trim and levels
.subckt mudif_bias vdd vss en enb fgrst fgrstb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm vcmsense

* constant-gm core
* xnb sits at the density of the output floating gates (tools/gmid nfet_01v8 L=2, 2 uA/um,
* gm/ID 10), so their gm follows 1/R. The core pfets run at half the unit density to keep
* xna out of triode at ss and -20 C.
xpa pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpb vn pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnb vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna4 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim string, tap k gives R4 * 1.079^(4 - k)
* The first segment carries most of R, so the contact heads of the short ones matter
* little. Each segment is 325 Ohm/um plus 380 Ohm of heads at w = 1 um.
xr7 rs t7 vss sky130_fd_pr__res_high_po w=1 l=22.2
xr6 t7 t6 vss sky130_fd_pr__res_high_po w=1 l=0.76
xr5 t6 t5 vss sky130_fd_pr__res_high_po w=1 l=0.92
xr4 t5 t4 vss sky130_fd_pr__res_high_po w=1 l=1.1
xr3 t4 t3 vss sky130_fd_pr__res_high_po w=1 l=1.28
xr2 t3 t2 vss sky130_fd_pr__res_high_po w=1 l=1.46
xr1 t2 t1 vss sky130_fd_pr__res_high_po w=1 l=1.66
xr0 t1 t0 vss sky130_fd_pr__res_high_po w=1 l=1.91

* trim complements
xi0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap select tree
* Three switches of about 40 Ohm each lie in series with R, 1% of it at code 7.
xs2h h1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2l h0 trim2b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1a q3 trim1 h1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1b q2 trim1b h1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1c q1 trim1 h0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1d q0 trim1b h0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0a t7 trim0 q3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0b t6 trim0b q3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0c t5 trim0 q2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0d t4 trim0b q2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0e t3 trim0 q1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0f t2 trim0b q1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0g t1 trim0 q0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0h t0 trim0b q0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* The weak pull-up loses to xsun once vn passes about 0.4 V, so the kick stops by itself
* and draws only its leakage afterwards.
xsuq supu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuw su vn supu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsun su vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuo su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsuk pcore su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down of the core
xoffp pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp distribution, 8 units (16 uA)
xnd1 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xoffb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost gates, on while fgrst is high
* Each boost branch adds a diode and its source at the same density as the static one,
* so the level does not move when the boost stops. The nfet boost devices repeat the
* static one, because a multi-finger device of narrow fingers runs up to 7% denser.
xgnn gbn fgrst vn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnp gbn fgrstb vn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgno gbn fgrstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgpn gbp fgrst vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpp gbp fgrstb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpo gbp fgrst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp boost, 40 units more
xndb1 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb2 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb3 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb4 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb5 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb6 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb7 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb8 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb9 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb10 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdb dbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsdb dbp fgrst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vfgi replica, input pair density 0.6 uA/um (tools/gmid nfet_01v8 L=2, gm/ID 16)
xsi vfgi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xri vfgi vfgi vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsib bi gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrib bi vfgi vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xwib bi fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib vfgi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vfgo replica, output floating-gate density 2 uA/um (gm/ID 10)
xso vfgo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro vfgo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsob bo gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrob1 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrob2 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrob3 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrob4 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrob5 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrob6 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwob bo fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlob vfgo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vfgm replica, CMFF density 5.8 uA/um (gm/ID 5.9)
* vfgm is near 0.9 V, so the boost switch is a transmission gate
xsm vfgm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrm vfgm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xsmb bm gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrmb1 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrmb2 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrmb3 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrmb4 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrmb5 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xrmb6 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.4 as=0.4 pd=3.32 ps=3.32
xwmbn bm fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwmbp bm fgrstb vfgm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlmb vfgm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm reference, 0.4 vdd
xvt vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1 vtop vd1 vss sky130_fd_pr__res_high_po w=0.5 l=115
xv2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.5 l=115
xv3 vd2 vref vss sky130_fd_pr__res_high_po w=0.5 l=115
xv4 vref vd3 vss sky130_fd_pr__res_high_po w=0.5 l=115
xv5 vd3 vbot vss sky130_fd_pr__res_high_po w=0.5 l=115
xvb vbot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvref vref vss 20f

* vcm amplifier, pfet pair into an nfet mirror
* vcmsense is taken at the far end of the vcm route, where the clamps draw their current.
* The tail grows thirteenfold while fgrst is high, so the amplifier can slew the Miller capacitor.
xat atail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xatb atail gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa1 ad vcmsense atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 ao vref atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xam1 ad ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2 ao ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaoff ao enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Miller compensation with a nulling resistor
xcc vcm cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz cz ao vss sky130_fd_pr__res_high_po w=1 l=10

* vcm output stage
* Awake it idles at 4 uA. While fgrst is high the pull-up adds 120 uA, so vcm charges the
* clamped nodes in about 90 ns and can source and sink 60 uA.
xon vcm ao vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xop vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopb vcm gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xoffc vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm pre-charge follower
* Its gate sits one replica V_GS above vref, so it charges the clamped nodes fast from ground
* and fades to 4 uA as vcm reaches vref. xfs returns the replica current that xfd pushes
* into the divider.
xfp gf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd gf gf vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs vref vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xff vdd gf vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo gf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vcm decoupling, keeps the loop stable with the clamps open
xcd vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire loads, estimated
cwpcore pcore vss 10f
cwvn vn vss 20f
cwrs rs vss 10f
cwgbn gbn vss 10f
cwgbp gbp vss 30f
cwvcmi vcm vss 20f
* MIM bottom plate of xcc on cz, 15% of 0.5 pF
cbpcz cz vss 80f
.ends mudif_bias
