* MUDIF bias, trim and levels
.subckt mudif_bias vdd vss en enb fgrst fgrstb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm vcmsense

* constant-gm core
* xnb sits at the density of the output floating gates (tools/gmid nfet_01v8 L=2, 2 uA/um,
* gm/ID 10), so their gm follows 1/R. The core pfets run at half the unit density to keep
* xna out of triode at ss and -20 C.
xpa pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 uA at 1 uA/um, half the unit density for headroom
xpb vn pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 uA at 1 uA/um, half the unit density for headroom
xnb vn vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 8 uA, the output floating-gate density
xna1 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ K = 4 copies of xnb
xna2 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ K = 4 copies of xnb
xna3 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ K = 4 copies of xnb
xna4 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ K = 4 copies of xnb

* trim string, tap k gives R4 * 1.079^(4 - k)
* The first segment carries most of R, so the contact heads of the short ones matter
* little. Each segment is 325 Ohm/um plus 380 Ohm of heads at w = 1 um.
xr7 rs t7 vss sky130_fd_pr__res_high_po w=1 l=33.3 $ 7.6 kOhm, most of R
xr6 t7 t6 vss sky130_fd_pr__res_high_po w=1 l=1.14 $ one 7.9% trim step
xr5 t6 t5 vss sky130_fd_pr__res_high_po w=1 l=1.38 $ one 7.9% trim step
xr4 t5 t4 vss sky130_fd_pr__res_high_po w=1 l=1.65 $ one 7.9% trim step
xr3 t4 t3 vss sky130_fd_pr__res_high_po w=1 l=1.92 $ one 7.9% trim step
xr2 t3 t2 vss sky130_fd_pr__res_high_po w=1 l=2.19 $ one 7.9% trim step
xr1 t2 t1 vss sky130_fd_pr__res_high_po w=1 l=2.49 $ one 7.9% trim step
xr0 t1 t0 vss sky130_fd_pr__res_high_po w=1 l=2.865 $ one 7.9% trim step

* trim complements
xi0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xi1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xi2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point

* tap select tree
* Three switches of about 40 Ohm each lie in series with R, 1% of it at code 7.
xs2h h1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs2l h0 trim2b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs1a q3 trim1 h1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs1b q2 trim1b h1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs1c q1 trim1 h0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs1d q0 trim1b h0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0a t7 trim0 q3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0b t6 trim0b q3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0c t5 trim0 q2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0d t4 trim0b q2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0e t3 trim0 q1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0f t2 trim0b q1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0g t1 trim0 q0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on
xs0h t0 trim0b q0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 Ohm on

* start-up
* The weak pull-up loses to xsun once vn passes about 0.4 V, so the kick stops by itself
* and draws only its leakage afterwards.
xsuq supu enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable switch of the pull-up
xsuw su vn supu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, loses to xsun once vn rises
xsun su vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xsuw
xsuo su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the kick off while asleep
xsuk pcore su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls the core pfet gate down

* power-down of the core
xoffp pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pcore to vdd asleep
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vn to ground asleep

* vbp distribution, 8 units (16 uA)
xnd1 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each
xnd2 vbp vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight 2 uA units
xoffb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls vbp to vdd asleep

* boost gates, on while fgrst is high
* Each boost branch adds a diode and its source at the same density as the static one,
* so the level does not move when the boost stops. The nfet boost devices repeat the
* static one, because a multi-finger device of narrow fingers runs up to 7% denser.
xgnn gbn fgrst vn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the boost gate switch
xgnp gbn fgrstb vn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet half of the boost gate switch
xgno gbn fgrstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the vbp boost sink off
xgpn gbp fgrst vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the boost gate switch
xgpp gbp fgrstb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet half of the boost gate switch
xgpo gbp fgrst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost sources off

* vbp boost, 40 units more
xndb1 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb2 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb3 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb4 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb5 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb6 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb7 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb8 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb9 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xndb10 vbp gbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xnb, 8 uA each in reset
xpdb dbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 units, matches ten xndb
xsdb dbp fgrst vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost diode while fgrst is high

* vfgi replica, input pair density 0.6 uA/um (tools/gmid nfet_01v8 L=2, gm/ID 16)
xsi vfgi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 uA, three units
xri vfgi vfgi vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the input pair at half its current
xsib bi gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 48 uA boost, eight times xsi
xrib bi vfgi vss vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ eight times xri
xwib bi fgrst vfgi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost replica while fgrst is high
xlib vfgi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vfgo replica, output floating-gate density 2 uA/um (gm/ID 10)
xso vfgo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, four units
xro vfgo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ the output device at its current
xsob bo gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 uA boost, six times xso
xrob1 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xrob2 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xrob3 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xrob4 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xrob5 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xrob6 bo vfgo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of xro
xwob bo fgrst vfgo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost replica while fgrst is high
xlob vfgo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vfgm replica, CMFF density 5.8 uA/um (gm/ID 5.9)
* vfgm is near 0.9 V, so the boost switch is a transmission gate
xsm vfgm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, four units
xrm vfgm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ the CMFF device at its current
xsmb bm gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 uA boost, six times xsm
xrmb1 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xrmb2 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xrmb3 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xrmb4 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xrmb5 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xrmb6 bm vfgm vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.64 as=0.64 pd=5.18 ps=5.18 $ copy of xrm
xwmbn bm fgrst vfgm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half of the boost switch
xwmbp bm fgrstb vfgm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half of the boost switch
xlmb vfgm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vcm reference, 0.4 vdd
xvt vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider switch, under 1% of a unit
xv1 vtop vd1 vss sky130_fd_pr__res_high_po w=0.5 l=115 $ 75 kOhm unit, 4 uA in the divider
xv2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.5 l=115 $ 75 kOhm unit, 4 uA in the divider
xv3 vd2 vref vss sky130_fd_pr__res_high_po w=0.5 l=115 $ 75 kOhm unit, 4 uA in the divider
xv4 vref vd3 vss sky130_fd_pr__res_high_po w=0.5 l=115 $ 75 kOhm unit, 4 uA in the divider
xv5 vd3 vbot vss sky130_fd_pr__res_high_po w=0.5 l=115 $ 75 kOhm unit, 4 uA in the divider
xvb vbot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider switch, under 1% of a unit
cvref vref vss 20f $ wire load, estimated

* vcm amplifier, pfet pair into an nfet mirror
* vcmsense is taken at the far end of the vcm route, where the clamps draw their current.
* The tail grows thirteenfold while fgrst is high, so the amplifier can slew the Miller capacitor.
xat atail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA tail, two units
xatb atail gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 uA more in reset
xa1 ad vcmsense atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 um for offset, 2 uA each
xa2 ao vref atail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 um for offset, 2 uA each
xam1 ad ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror at 2 uA, L = 2 um
xam2 ao ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror at 2 uA, L = 2 um
xaoff ao enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the stage off asleep

* Miller compensation with a nulling resistor
xcc vcm cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF Miller capacitor
xrz cz ao vss sky130_fd_pr__res_high_po w=1 l=10 $ 10 kOhm, puts the zero in the left half-plane

* vcm output stage
* Awake it idles at 4 uA. While fgrst is high the pull-up adds 120 uA, so vcm charges the
* clamped nodes in about 90 ns and can source and sink 60 uA.
xon vcm ao vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sinks the reset pull-up and 60 uA more
xop vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA idle pull-up
xopb vcm gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 uA pull-up in reset
xoffc vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vcm to ground asleep

* vcm pre-charge follower
* Its gate sits one replica V_GS above vref, so it charges the clamped nodes fast from ground
* and fades to 4 uA as vcm reaches vref. xfs returns the replica current that xfd pushes
* into the divider.
xfp gf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA, one unit
xfd gf gf vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the follower at its fade-out current
xfs vref vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the 2 uA of xfd
xff vdd gf vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xfd, 4 uA at vcm = vref
xfo gf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the follower off asleep

* vcm decoupling, keeps the loop stable with the clamps open
xcd vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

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
