node capacitance of a reset switch's drain and of a gate
.lib PDK_LIBRARY tt
* switch drains 30 mV either side of their level, and an input device's gate
vrail rail 0 dc 1.5
vfg1 fg1 0 dc 0.65 ac 1
vlevel1 level1 0 dc 0.62
xsw1 fg1 0 level1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg2 fg2 0 dc 0.59 ac 1
vlevel2 level2 0 dc 0.62
xsw2 fg2 0 level2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfg3 fg3 0 dc 0.89 ac 1
vlevel3 level3 0 dc 0.86
xsw3 fg3 rail level3 level3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg4 fg4 0 dc 0.83 ac 1
vlevel4 level4 0 dc 0.86
xsw4 fg4 rail level4 level4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfg5 fg5 0 dc 0.62 ac 1
vdrain5 drain5 0 dc 0.6
xgate5 drain5 fg5 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.control
set num_threads=1
set numdgt=12
op
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[css]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print @m.xsw1.msky130_fd_pr__nfet_01v8_lvt[capbd]
print @m.xsw2.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xsw2.msky130_fd_pr__nfet_01v8_lvt[css]
print @m.xsw2.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print @m.xsw2.msky130_fd_pr__nfet_01v8_lvt[capbd]
print @m.xsw3.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xsw3.msky130_fd_pr__pfet_01v8_lvt[css]
print @m.xsw3.msky130_fd_pr__pfet_01v8_lvt[cgdo]
print @m.xsw3.msky130_fd_pr__pfet_01v8_lvt[capbd]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[css]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[cgdo]
print @m.xsw4.msky130_fd_pr__pfet_01v8_lvt[capbd]
print @m.xgate5.msky130_fd_pr__nfet_01v8[cgg]
print @m.xgate5.msky130_fd_pr__nfet_01v8[cgso]
print @m.xgate5.msky130_fd_pr__nfet_01v8[cgdo]
print @m.xgate5.msky130_fd_pr__nfet_01v8[cgbo]
ac lin 1 1meg 1meg
let node1 = -imag(i(vfg1)) / (2 * pi * 1e6)
print node1
let node2 = -imag(i(vfg2)) / (2 * pi * 1e6)
print node2
let node3 = -imag(i(vfg3)) / (2 * pi * 1e6)
print node3
let node4 = -imag(i(vfg4)) / (2 * pi * 1e6)
print node4
let node5 = -imag(i(vfg5)) / (2 * pi * 1e6)
print node5
.endc
.end
