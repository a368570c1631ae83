* MUDIF integrator 2, inductor node
.subckt mudif_int2 vdd vss p n ap an bp bn vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb
* pair C is parked on a grounded rail
xcore vdd vss vss p n ap an bp bn vss vss vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_intcore

* integrating capacitors, tau2 = 40.8 ns with the core's own node capacitance
xcip p vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.90 pF integrating capacitor
xcin n vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.90 pF integrating capacitor
.ends mudif_int2
