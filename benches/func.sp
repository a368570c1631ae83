MUDIF selectivity, 10 uA DC with 1 MHz and 20 MHz tones, sequencer co-simulated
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

* photodiode: 10 uA DC and two 2 uA tones, sensed by a 0 V source; matched dummy
ipd 0 pdsense dc 10u sin(10u 2u 1meg 0 0 0)
itone 0 pdsense dc 0 sin(0 2u 20meg 0 0 0)
vpdsense pdsense inp 0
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
save v(outp) v(outn) i(vpdsense)
tran 0.5n 6u 0 1n
let output = v(outp) - v(outn)
let photocurrent = i(vpdsense)
wrdata func.txt output photocurrent
.endc
.end
