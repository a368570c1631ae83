* MUDIF integrator 3, output node
.subckt mudif_int3 vdd vss p n ap an bp bn cp cn vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb
* pair C drives the load at twice the unit, its copies on vdd
xcore vdd vss vdd p n ap an bp bn cp cn vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_intcore

* integrating capacitors, tau3 = tau1 = 59.3 ns, the photodiode's 2 pF of int1
xcip p vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2.0 pF integrating capacitor
xcin n vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2.0 pF integrating capacitor
.ends mudif_int3
