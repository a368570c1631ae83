reset switches of the core against their instance currents
.lib PDK_LIBRARY tt
.temp 85
* levels as the bias sets them, with the gate 40 mV either side
vfgrstb fgrstb 0 dc 1.5
vfg1 ffg1 0 dc 0.66
vsense1 ffg1 fg1 0
vlevel1 level1 0 dc 0.62
xsw1 fg1 0 level1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg2 ffg2 0 dc 0.66
vsense2 ffg2 fg2 0
vlevel2 level2 0 dc 0.62
xsw2 fg2 fgrstb level2 level2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg3 ffg3 0 dc 0.58
vsense3 ffg3 fg3 0
vlevel3 level3 0 dc 0.62
xsw3 fg3 0 level3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg4 ffg4 0 dc 0.58
vsense4 ffg4 fg4 0
vlevel4 level4 0 dc 0.62
xsw4 fg4 fgrstb level4 level4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg5 ffg5 0 dc 0.9
vsense5 ffg5 fg5 0
vlevel5 level5 0 dc 0.86
xsw5 fg5 0 level5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg6 ffg6 0 dc 0.9
vsense6 ffg6 fg6 0
vlevel6 level6 0 dc 0.86
xsw6 fg6 fgrstb level6 level6 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg7 ffg7 0 dc 0.82
vsense7 ffg7 fg7 0
vlevel7 level7 0 dc 0.86
xsw7 fg7 0 level7 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg8 ffg8 0 dc 0.82
vsense8 ffg8 fg8 0
vlevel8 level8 0 dc 0.86
xsw8 fg8 fgrstb level8 level8 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg9 ffg9 0 dc 1.05
vsense9 ffg9 fg9 0
vlevel9 level9 0 dc 1.01
xsw9 fg9 0 level9 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg10 ffg10 0 dc 1.05
vsense10 ffg10 fg10 0
vlevel10 level10 0 dc 1.01
xsw10 fg10 fgrstb level10 level10 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg11 ffg11 0 dc 0.97
vsense11 ffg11 fg11 0
vlevel11 level11 0 dc 1.01
xsw11 fg11 0 level11 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg12 ffg12 0 dc 0.97
vsense12 ffg12 fg12 0
vlevel12 level12 0 dc 1.01
xsw12 fg12 fgrstb level12 level12 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
set numdgt=12
op
print i(vsense1)
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense2)
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw2.msky130_fd_pr__pfet_01v8_lvt[isub]
print i(vsense3)
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw3.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense4)
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[isub]
print i(vsense5)
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw5.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense6)
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw6.msky130_fd_pr__pfet_01v8_lvt[isub]
print i(vsense7)
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw7.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense8)
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw8.msky130_fd_pr__pfet_01v8_lvt[isub]
print i(vsense9)
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw9.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense10)
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw10.msky130_fd_pr__pfet_01v8_lvt[isub]
print i(vsense11)
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[ibd]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[igidl]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[igd]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[igcd]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[igcs]
print @m.xsw11.msky130_fd_pr__nfet_01v8_lvt[isub]
print i(vsense12)
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[ibd]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[igidl]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[igd]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[igcd]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[igcs]
print @m.xsw12.msky130_fd_pr__pfet_01v8_lvt[isub]
.endc
.end
