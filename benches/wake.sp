MUDIF wake from sleep with 20 uA present, sequencer co-simulated
.include ../ip/mudif_int1.spice
.include ../ip/mudif_int2.spice
.include ../ip/mudif_int3.spice
.include ../ip/mudif_filter.spice
.include ../ip/mudif_top.spice
.include seq_cosim.spice
.param vdd=1.5

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn bias_en fg_rst clamp trim0 trim1 trim2 mudif_top
xseq vdd 0 clk rst_n enable trim_in2 trim_in1 trim_in0 bias_en fg_rst clamp ready trim2 trim1 trim0 seq_cosim

* photodiode at full scale before enable, matched dummy
ipd 0 inp dc 20u
idarkp 0 inp dc 1n
cpd inp 0 2p
idarkn 0 inn dc 1n
cdummy inn 0 2p
cnextp outp 0 0.5p
cnextn outn 0 0.5p

* 50 MHz clock, power-on reset, enable at 0.5 us, code 4, each through 100 Ohm
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 100
vrst rst_n_src 0 pwl(0 0 60n 0 60.2n {vdd})
rrst rst_n_src rst_n 100
venable enable_src 0 pwl(0 0 500n 0 501n {vdd})
renable enable_src enable 100
vtrim2 trim_in2_src 0 {vdd}
rtrim2 trim_in2_src trim_in2 100
vtrim1 trim_in1_src 0 0
rtrim1 trim_in1_src trim_in1 100
vtrim0 trim_in0_src 0 0
rtrim0 trim_in0_src trim_in0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(enable) v(outp) v(outn) v(xdut.vfgi) v(xdut.vfgo) v(xdut.vfgm) v(xdut.vcm) v(xdut.fgrst) v(xdut.clamp) v(ready)
save @m.xdut.xfilter.xint1.xcore.xmcap.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xint1.xcore.xmcan.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xfilter.xint1.xcore.xmcbp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xint1.xcore.xmcbn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xfilter.xint3.xcore.xmcc1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xint3.xcore.xmcc1n.msky130_fd_pr__nfet_01v8[id]
tran 1n 5u 0 2n
let output = v(outp) - v(outn)
let enable_pin = v(enable)
wrdata wake.txt enable_pin output

* level errors at the fall of fgrst, against their settled values
meas tran fgrst_fall when v(xdut.fgrst)=0.75 fall=1
meas tran fgi_fall find v(xdut.vfgi) at=fgrst_fall
meas tran fgo_fall find v(xdut.vfgo) at=fgrst_fall
meas tran fgm_fall find v(xdut.vfgm) at=fgrst_fall
meas tran fgi_end find v(xdut.vfgi) at=4.9u
meas tran fgo_end find v(xdut.vfgo) at=4.9u
meas tran fgm_end find v(xdut.vfgm) at=4.9u
let level_error_fgi_mv = (fgi_fall - fgi_end) * 1e3
let level_error_fgo_mv = (fgo_fall - fgo_end) * 1e3
let level_error_fgm_mv = (fgm_fall - fgm_end) * 1e3

* vcm excursion over the last 200 ns of reset
meas tran vcm_end find v(xdut.vcm) at=4.9u
meas tran vcm_high max v(xdut.vcm) from={fgrst_fall - 200n} to=fgrst_fall
meas tran vcm_low min v(xdut.vcm) from={fgrst_fall - 200n} to=fgrst_fall
let vcm_above = abs(vcm_high - vcm_end)
let vcm_below = abs(vcm_low - vcm_end)
compose excursions values $&vcm_above $&vcm_below
let vcm_excursion_mv = vecmax(excursions) * 1e3

* least CMFF copy current once settled
meas tran copy_a1p find @m.xdut.xfilter.xint1.xcore.xmcap.msky130_fd_pr__nfet_01v8[id] at=4.9u
meas tran copy_a1n find @m.xdut.xfilter.xint1.xcore.xmcan.msky130_fd_pr__nfet_01v8[id] at=4.9u
meas tran copy_b1p find @m.xdut.xfilter.xint1.xcore.xmcbp.msky130_fd_pr__nfet_01v8[id] at=4.9u
meas tran copy_b1n find @m.xdut.xfilter.xint1.xcore.xmcbn.msky130_fd_pr__nfet_01v8[id] at=4.9u
meas tran copy_c3p find @m.xdut.xfilter.xint3.xcore.xmcc1p.msky130_fd_pr__nfet_01v8[id] at=4.9u
meas tran copy_c3n find @m.xdut.xfilter.xint3.xcore.xmcc1n.msky130_fd_pr__nfet_01v8[id] at=4.9u
compose copies values $&copy_a1p $&copy_a1n $&copy_b1p $&copy_b1n $&copy_c3p $&copy_c3n
let least_copy_ua = vecmin(copies) * 1e6

* output polarity and level: current into inp must give a positive output
meas tran output_end find output at=4.9u
let output_mv = output_end * 1e3
meas tran ready_rise when v(ready)=0.75 rise=1
let ready_us = (ready_rise - 500n) * 1e6
print level_error_fgi_mv level_error_fgo_mv level_error_fgm_mv vcm_excursion_mv least_copy_ua output_mv ready_us
.endc
.end
