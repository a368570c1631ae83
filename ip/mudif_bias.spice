* MUDIF bias, trim and levels
.subckt mudif_bias vdd vss en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vnd vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm vcmsense

* constant-gm core
* xnb runs at 8 uA and gm/ID 8.1, near the output devices' 6.5, so their gm follows 1/R. A
* twin at the output devices' own density tracked the cutoff worse at 85 C, not better.
* The core pfets run at 1 uA/um and L = 2 um to keep xna out of triode at ss and -20 C, and
* carry little gate capacitance, so the core settles within about 50 ns of its kick.
xpa pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 uA at 1 uA/um, L = 2 um for a fast core
xpb vn pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 uA at 1 uA/um, L = 2 um for a fast core
xnb vn vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 uA, the output device
xna1 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ K = 4 copies of xnb
xna2 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ K = 4 copies of xnb
xna3 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ K = 4 copies of xnb
xna4 pcore vn rs vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ K = 4 copies of xnb

* trim string, tap k gives R4 * 1.117^(4 - k) with the switches
* A step of 11.7% in R moves the cutoff of the extracted core by about 8.5% a code, so the
* locked corners choose codes 1 to 6. Each segment is
* 325 Ohm/um plus 380 Ohm of heads at w = 1 um, and the tree adds about 120 Ohm.
xr7 rs t7 vss sky130_fd_pr__res_high_po w=1 l=26.96 $ 9.14 kOhm, most of R at code 7
xr6 t7 t6 vss sky130_fd_pr__res_high_po w=1 l=2.18 $ 1.09 kOhm, one 11.7% step
xr5 t6 t5 vss sky130_fd_pr__res_high_po w=1 l=2.56 $ 1.21 kOhm, one 11.7% step
xr4 t5 t4 vss sky130_fd_pr__res_high_po w=1 l=3.00 $ 1.35 kOhm, one 11.7% step
xr3 t4 t3 vss sky130_fd_pr__res_high_po w=1 l=3.49 $ 1.51 kOhm, one 11.7% step
xr2 t3 t2 vss sky130_fd_pr__res_high_po w=1 l=4.04 $ 1.69 kOhm, one 11.7% step
xr1 t2 t1 vss sky130_fd_pr__res_high_po w=1 l=4.64 $ 1.89 kOhm, one 11.7% step
xr0 t1 t0 vss sky130_fd_pr__res_high_po w=1 l=5.32 $ 2.11 kOhm, one 11.7% step

* trim complements
xi0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xi1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point
xi2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static code
xi2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near-symmetric trip point

* tap select tree
* Three switches of about 40 Ohm each lie in series with R, 1.5% of it at code 7.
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

* distribution diode
* Every copy hangs on vnd, not on the core. With the copies on vn, the core settled with a
* 53 ns time constant at tt and the levels still moved by several mV at the fall of fgrst.
xpc vnd pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 16 uA, twice xpb
xnbd1 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb
xnbd2 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb
xoffnd vnd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vnd to ground asleep

* vbp distribution, four 2 uA units
xnd vbp vnd ndf0 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA
xfnd0 ndf0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 2 uA units
xoffb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls vbp to vdd asleep

* reset boosts, on until clamp falls
* The boosts stay on for one cycle after fgrst falls, so the levels are still held when
* the gates are sampled, and stop only once every gate is isolated. Each boost copy sits on
* vnd with its own foot switch, and every static copy has a twin foot, so the densities
* match with the boosts on or off.
xgnn gbn clamp vnd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the boost gate switch
xgnp gbn clampb vnd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet half of the boost gate switch
xgno gbn clampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the boost sinks off
xgpn gbp clamp vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half of the boost gate switch, long for low leakage
xgpp gbp clampb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet half of the boost gate switch
xgpo gbp clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost sources off

* vbp boost, 80 uA more, so vbp settles within the reset window at ss and -20 C
xndb1 vbp vnd ndf1 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb1 ndf1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb2 vbp vnd ndf2 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb2 ndf2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb3 vbp vnd ndf3 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb3 ndf3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb4 vbp vnd ndf4 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb4 ndf4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb5 vbp vnd ndf5 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb5 ndf5 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb6 vbp vnd ndf6 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb6 ndf6 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb7 vbp vnd ndf7 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb7 ndf7 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb8 vbp vnd ndf8 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb8 ndf8 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb9 vbp vnd ndf9 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb9 ndf9 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xndb10 vbp vnd ndf10 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfndb10 ndf10 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpdb dbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 units, matches ten xndb
xsdb dbp clamp vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost diode in reset

* replica bias, 1 uA/um at L = 2 um
* The replicas and their boosts take their current from vbr, whose pfets keep V_SD down to
* about 0.25 V, because the nfet levels reach about 1.0 V at ss and a vbp source would enter triode.
xnr vbr vnd nrf0 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA
xfnr0 nrf0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xpr vbr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA at 1 uA/um
xoffr vbr en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls vbr to vdd asleep
* vbr boost, 80 uA more
xnrb1 rbd vnd nrf1 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb1 nrf1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb2 rbd vnd nrf2 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb2 nrf2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb3 rbd vnd nrf3 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb3 nrf3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb4 rbd vnd nrf4 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb4 nrf4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb5 rbd vnd nrf5 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb5 nrf5 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb6 rbd vnd nrf6 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb6 nrf6 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb7 rbd vnd nrf7 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb7 nrf7 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb8 rbd vnd nrf8 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb8 nrf8 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb9 rbd vnd nrf9 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb9 nrf9 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xnrb10 rbd vnd nrf10 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA in reset
xfnrb10 nrf10 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xprb rbd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 units, matches ten xnrb
xsrb rbd clamp vbr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost diode in reset
* gated replica bias for the boost sources
* The switch is long, because a minimum-length one leaks 0.3 uA into vbr at ff and 85 C
* once the boosts are off.
xgrn gbr clamp vbr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet half
xgrp gbr clampb vbr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet half
xgro gbr clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost sources off

* vfgi1 replica, half an int1 input device at half its current, four boosts for 2 pF of gates
xsi1 vfgi1 vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 9 uA
xri1 vfgi1 vfgi1 i1f0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ half an input device
xfi10 i1f0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xsi1b1 vfgi1 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ boost source
xri1b1 vfgi1 vfgi1 i1f1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi11 i1f1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi1b2 vfgi1 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ boost source
xri1b2 vfgi1 vfgi1 i1f2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi12 i1f2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi1b3 vfgi1 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ boost source
xri1b3 vfgi1 vfgi1 i1f3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi13 i1f3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi1b4 vfgi1 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ boost source
xri1b4 vfgi1 vfgi1 i1f4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi14 i1f4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xli1 vfgi1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vfgi2 replica for int2 and int3, half an input device at 2.5 uA, eight boosts for 3.5 pF of gates
xsi2 vfgi2 vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 2.5 uA
xri2 vfgi2 vfgi2 i2f0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ half an input device
xfi20 i2f0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xsi2b1 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b1 vfgi2 vfgi2 i2f1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi21 i2f1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b2 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b2 vfgi2 vfgi2 i2f2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi22 i2f2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b3 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b3 vfgi2 vfgi2 i2f3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi23 i2f3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b4 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b4 vfgi2 vfgi2 i2f4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi24 i2f4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b5 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b5 vfgi2 vfgi2 i2f5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi25 i2f5 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b6 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b6 vfgi2 vfgi2 i2f6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi26 i2f6 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b7 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b7 vfgi2 vfgi2 i2f7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi27 i2f7 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsi2b8 vfgi2 gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ boost source
xri2b8 vfgi2 vfgi2 i2f8 vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=6.58 ps=6.58 $ boost replica
xfi28 i2f8 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xli2 vfgi2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vfgo replica, four fifths of an output device at 8 uA, eighteen boosts for 12 pF of gates
xso vfgo vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA
xro vfgo vfgo of0 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ an output device's density
xfo0 of0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xsob1 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob1 vfgo vfgo of1 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo1 of1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob2 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob2 vfgo vfgo of2 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo2 of2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob3 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob3 vfgo vfgo of3 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo3 of3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob4 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob4 vfgo vfgo of4 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo4 of4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob5 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob5 vfgo vfgo of5 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo5 of5 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob6 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob6 vfgo vfgo of6 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo6 of6 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob7 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob7 vfgo vfgo of7 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo7 of7 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob8 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob8 vfgo vfgo of8 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo8 of8 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob9 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob9 vfgo vfgo of9 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo9 of9 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob10 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob10 vfgo vfgo of10 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo10 of10 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob11 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob11 vfgo vfgo of11 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo11 of11 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob12 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob12 vfgo vfgo of12 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo12 of12 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob13 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob13 vfgo vfgo of13 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo13 of13 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob14 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob14 vfgo vfgo of14 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo14 of14 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob15 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob15 vfgo vfgo of15 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo15 of15 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob16 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob16 vfgo vfgo of16 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo16 of16 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob17 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob17 vfgo vfgo of17 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo17 of17 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xsob18 vfgo gbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost source
xrob18 vfgo vfgo of18 vss sky130_fd_pr__nfet_01v8 w=2.56 l=3 ad=0.74 as=0.74 pd=5.7 ps=5.7 $ boost replica
xfo18 of18 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xlo vfgo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the level to ground asleep

* vfgmp replica, four fifths of a CMFF copy at 8 uA, sixteen boosts for 8 pF of gates
* The level comes down from vdd at wake, so each branch is a pfet diode with an nfet sink
* copied from vnd, and each boost repeats the static branch with feet on clamp and clampb.
xpm0 mp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ foot, the twin of each boost foot
xrm vfgmp vfgmp mp0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four fifths of a CMFF copy
xsm vfgmp vnd mf0 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA
xfm0 mf0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xpm1 mp1 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb1 vfgmp vfgmp mp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb1 vfgmp vnd mf1 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm1 mf1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm2 mp2 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb2 vfgmp vfgmp mp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb2 vfgmp vnd mf2 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm2 mf2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm3 mp3 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb3 vfgmp vfgmp mp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb3 vfgmp vnd mf3 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm3 mf3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm4 mp4 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb4 vfgmp vfgmp mp4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb4 vfgmp vnd mf4 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm4 mf4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm5 mp5 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb5 vfgmp vfgmp mp5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb5 vfgmp vnd mf5 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm5 mf5 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm6 mp6 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb6 vfgmp vfgmp mp6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb6 vfgmp vnd mf6 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm6 mf6 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm7 mp7 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb7 vfgmp vfgmp mp7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb7 vfgmp vnd mf7 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm7 mf7 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm8 mp8 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb8 vfgmp vfgmp mp8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb8 vfgmp vnd mf8 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm8 mf8 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm9 mp9 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb9 vfgmp vfgmp mp9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb9 vfgmp vnd mf9 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm9 mf9 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm10 mp10 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb10 vfgmp vfgmp mp10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb10 vfgmp vnd mf10 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm10 mf10 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm11 mp11 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb11 vfgmp vfgmp mp11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb11 vfgmp vnd mf11 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm11 mf11 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm12 mp12 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb12 vfgmp vfgmp mp12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb12 vfgmp vnd mf12 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm12 mf12 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm13 mp13 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb13 vfgmp vfgmp mp13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb13 vfgmp vnd mf13 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm13 mf13 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm14 mp14 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb14 vfgmp vfgmp mp14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb14 vfgmp vnd mf14 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm14 mf14 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm15 mp15 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb15 vfgmp vfgmp mp15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb15 vfgmp vnd mf15 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm15 mf15 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpm16 mp16 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xrmb16 vfgmp vfgmp mp16 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost replica
xsmb16 vfgmp vnd mf16 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfm16 mf16 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xlm vfgmp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the level at vdd asleep, so no copy conducts

* vbpi2, the source line of int2 and int3, at a source's density at 5 uA, four boosts
xpp20 pp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ foot, the twin of each boost foot
xdp2 vbpi2 vbpi2 pp0 vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ 8 uA at a source's density at 5 uA
xsp2 vbpi2 vnd p2f0 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xnb, 8 uA
xfp20 p2f0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ foot, the twin of each boost foot
xpp21 pp1 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xdp2b1 vbpi2 vbpi2 pp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ boost replica
xsp2b1 vbpi2 vnd p2f1 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfp21 p2f1 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpp22 pp2 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xdp2b2 vbpi2 vbpi2 pp2 vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ boost replica
xsp2b2 vbpi2 vnd p2f2 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfp22 p2f2 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpp23 pp3 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xdp2b3 vbpi2 vbpi2 pp3 vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ boost replica
xsp2b3 vbpi2 vnd p2f3 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfp23 p2f3 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xpp24 pp4 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost foot
xdp2b4 vbpi2 vbpi2 pp4 vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ boost replica
xsp2b4 vbpi2 vnd p2f4 vss sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ boost sink
xfp24 p2f4 clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost foot
xlp2 vbpi2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the line to vdd asleep

* vcm reference, 0.444 vdd
* The output devices' V_dsat at 85 C and the top codes sets the bottom of the node window,
* and the copies' V_SD,sat its top, so vcm sits above 0.4 vdd.
xvt vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ divider switch, about 1 kOhm, 0.3% of the divider
xv1 vtop vd1 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv3 vd2 vd3 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv4 vd3 vd4 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv5 vd4 vref vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv6 vref vd5 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv7 vd5 vd6 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv8 vd6 vd7 vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider
xv9 vd7 vss vss sky130_fd_pr__res_high_po w=0.5 l=64 $ 41.7 kOhm unit, 4 uA in the divider

* vcm tail bias
* The pair sits at vcm, so at ss, -20 C and 1.425 V only about 0.2 V is left for the tail.
* Its diode runs far below the density of vbr to keep V_SD,sat under 0.15 V. xtnb adds
* five times the awake current while clamp is high, for slew rate in reset.
xtn ptb vnd vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=2.5 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ narrowest copy of xnb, 1.4 uA awake
xtnb ptb gbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2.5 ad=0.75 as=0.75 pd=6.78 ps=6.78 $ five xtn, reset only
xtd ptb ptb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.04 uA/um awake, 0.2 uA/um in reset at tt
xtoff ptb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ptb to vdd asleep

* vcm amplifier, pfet pair into an nfet mirror
* vcmsense is taken at the far end of the vcm route, where the clamps draw their current.
xat atail ptb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of xtd, 1.4 uA awake, 8.5 uA in reset
xa1 ad vcmsense atail atail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 uA/um in reset at tt, V_SG 0.67 V at ss and -20 C
xa2 ao vref atail atail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 uA/um in reset at tt, V_SG 0.67 V at ss and -20 C
xam1 ad ad vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ V_GS near that of xon in both states
xam2 ao ad vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ V_GS near that of xon in both states
xaoff ao enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the stage off asleep

* Miller compensation with a nulling resistor
* Rz is well above 1/gm of the reset sink, so its zero lands near 10 MHz in reset and
* cancels most of the clamped load's pole. Awake it still lies above 1/gm of xon.
xcc cz vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, 14 MHz crossing in reset at tt
xrz ao cz vss sky130_fd_pr__res_high_po w=1 l=97 $ 32 kOhm, twice 1/gm of xon awake

* vcm output stage
* While clamp is high xonb joins xon and the pull-up grows eightyfold. Both sinks run
* near the density of the mirror in each state, so vcm holds the same offset in reset
* and awake.
xon vcm ao vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ sinks the 4.4 uA awake pull-up
xonb vcm gon vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 16 xon, sinks the pull-up and the early reset surge
xgn gon clamp ao vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half of the switch, a few kOhm into 0.1 pF
xgp gon clampb ao vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half, carries the switch while ao is high
xgo gon clampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xonb off awake
xop vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 4 uA awake
xopb vcm gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=2 nf=5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 0.35 mA in reset at tt, keeps xonb conducting while sourcing 60 uA
xoffc vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vcm to ground asleep, 20 mV with 20 uA of photocurrent

* wire loads, estimated
cwpcore pcore vss 10f
cwvn vn vss 20f
cwvnd vnd vss 20f
cwrs rs vss 10f
cwgbn gbn vss 10f
cwgbp gbp vss 30f
cwgbr gbr vss 30f
cwvbr vbr vss 20f
cwvcmi vcm vss 20f
cwvref vref vss 20f
cwptb ptb vss 10f
* n-well of the pair on atail
cwatail atail vss 40f
cwao ao vss 10f
cwgon gon vss 10f
* MIM bottom plate of xcc on vcm, 15% of 0.5 pF
cbpcc vcm vss 75f
.ends mudif_bias
