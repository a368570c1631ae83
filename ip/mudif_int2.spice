* MUDIF integrator 2, inductor node
.subckt mudif_int2 vdd vss p n ap an bp bn vbp vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb
xcore vdd vss p n ap an bp bn vss vss vbp vdd vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb mudif_intcore

* integrating capacitors, tau2 = 40.8 ns with the core's own node capacitance
* 0.9 pF gave the lowest worst-case ripple of five values from 0.70 to 1.13 pF with the
* extracted core (cutoff bench at tt, ss_hot and ff_cold).
xcip p vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.90 pF integrating capacitor
xcin n vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.90 pF integrating capacitor
* bottom plates on vss, top plates on the nodes
.ends mudif_int2
