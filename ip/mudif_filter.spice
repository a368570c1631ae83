* MUDIF third-order leapfrog lowpass
.subckt mudif_filter vdd vss inp inn outp outn vbpi1 vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm fgrst fgrstb clamp clampb

* int1: A crossed into int2, B uncrossed onto itself; its sources follow the common-mode loop
xint1 vdd vss inp inn n2 p2 inp inn vbpi1 vfgi1 vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_int1

* int2: A crossed into int3, B uncrossed into int1
xint2 vdd vss p2 n2 n3 p3 inp inn vbpi2 vfgi2 vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_int2

* int3: A uncrossed into int2, B uncrossed onto itself, C crossed into the load
xint3 vdd vss p3 n3 p2 n2 p3 n3 outn outp vbpi2 vfgi2 vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_int3
.ends mudif_filter
