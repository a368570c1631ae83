* MUDIF integrator 1, photodiode node
.subckt mudif_int1 vdd vss p n ap an bp bn vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb
* no integrating capacitor: the photodiode and its dummy, 2 pF each, with the core's own load set tau1
* pair C is parked on a grounded rail, so its gates still load the floating gates and draw nothing
xcore vdd vss vss p n ap an bp bn vss vss vbpi vfgi vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_intcore
.ends mudif_int1
