MUDIF floating-gate hold, one integrator with its bias
.include ../ip/mudif_int1.spice
.param vdd=1.5

vdd vdd 0 {vdd}
xdrv vdd 0 bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 mudif_drv
xbias vdd 0 en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm vcm mudif_bias
* pairs A and B both terminate on the own node, so the integrator is lossy and holds a DC point
xint vdd 0 p n p n p n vbp vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb mudif_int1

* DC input of 10 uA on the photodiode node
ipd 0 p dc 10u
cpd p 0 2p
idarkn 0 n dc 1n
cdummy n 0 2p

* sequencer levels through 1 kOhm
vbias_en bias_en_src 0 pwl(0 0 100n 0 101n {vdd})
rbias_en bias_en_src bias_en_in 1k
vfg_rst fg_rst_src 0 pwl(0 {vdd} 460n {vdd} 461n 0)
rfg_rst fg_rst_src fg_rst_in 1k
vclamp clamp_src 0 pwl(0 {vdd} 480n {vdd} 481n 0)
rclamp clamp_src clamp_in 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0_in 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1_in 1k
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2_in 1k

.control
set num_threads=1
save v(p) v(n) v(xint.xcore.fgip) v(xint.xcore.fgop) v(xint.xcore.fgmp)
save @m.xint.xcore.xrip.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint.xcore.xrin.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xint.xcore.xrop.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint.xcore.xron.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xint.xcore.xrmp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint.xcore.xrmn.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xint.xcore.xrmpp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xint.xcore.xrmpn.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 101.5u 0 20n

* charge through each reset switch over the 100 us hold (the drain is the gate side)
meas tran q_ip integ @m.xint.xcore.xrip.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_in integ @m.xint.xcore.xrin.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_op integ @m.xint.xcore.xrop.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_on integ @m.xint.xcore.xron.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_mpn integ @m.xint.xcore.xrmp.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_mnn integ @m.xint.xcore.xrmn.msky130_fd_pr__nfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_mpp integ @m.xint.xcore.xrmpp.msky130_fd_pr__pfet_01v8_lvt[id] from=1.5u to=101.5u
meas tran q_mnp integ @m.xint.xcore.xrmpn.msky130_fd_pr__pfet_01v8_lvt[id] from=1.5u to=101.5u

* total capacitance of each floating gate, from the plates and the gates at the end of the run
let c_i = @c.xint.xcore.xcownp.c1[capacitance] + @c.xint.xcore.xcxp.c1[capacitance] + 3 * @c.xint.xcore.xcq1p.c1[capacitance] + @c.xint.xcore.xcctlip.c1[capacitance] + 4e-15 + @m.xint.xcore.xmip.msky130_fd_pr__nfet_01v8[cgg]
let c_o = @c.xint.xcore.xcop.c1[capacitance] + @c.xint.xcore.xcctlop.c1[capacitance] + 4e-15 + 5 * @m.xint.xcore.xmoap.msky130_fd_pr__nfet_01v8[cgg]
let c_m = @c.xint.xcore.xcmp.c1[capacitance] + @c.xint.xcore.xcctlmp.c1[capacitance] + 3e-15 + 5 * @m.xint.xcore.xmdp.msky130_fd_pr__nfet_01v8[cgg]

* droop of each gate in mV
let droop_ip_mv = abs(q_ip) / c_i * 1e3
let droop_in_mv = abs(q_in) / c_i * 1e3
let droop_op_mv = abs(q_op) / c_o * 1e3
let droop_on_mv = abs(q_on) / c_o * 1e3
let droop_mp_mv = abs(q_mpn + q_mpp) / c_m * 1e3
let droop_mn_mv = abs(q_mnn + q_mnp) / c_m * 1e3
compose droops values $&droop_ip_mv $&droop_in_mv $&droop_op_mv $&droop_on_mv $&droop_mp_mv $&droop_mn_mv
let droop_mv = vecmax(droops)

* node and gate drift over the same 100 us
meas tran node_start find v(p) at=1.5u
meas tran node_end find v(p) at=101.5u
meas tran gate_start find v(xint.xcore.fgip) at=1.5u
meas tran gate_end find v(xint.xcore.fgip) at=101.5u
let node_drift_mv = (node_end - node_start) * 1e3
let gate_drift_mv = (gate_end - gate_start) * 1e3
let c_i_ff = c_i * 1e15
let c_o_ff = c_o * 1e15
let c_m_ff = c_m * 1e15
print droop_ip_mv droop_in_mv droop_op_mv droop_on_mv droop_mp_mv droop_mn_mv droop_mv
print node_drift_mv gate_drift_mv c_i_ff c_o_ff c_m_ff
.endc
.end
