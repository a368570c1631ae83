* MUDIF integrator 1, photodiode node
.subckt mudif_int1 vdd vss p n ap an bp bn vbp vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb
* no integrating capacitor: the photodiode and its dummy, 2 pF each, with the core's own load set tau1
* pair C is parked: source off, drains grounded, so its gates still load the floating gates
xcore vdd vss p n ap an bp bn vss vss vbp vdd vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb mudif_intcore
.ends mudif_int1
