MUDIF supply current, asleep then awake, dark input
.include ../ip/mudif_int1.spice
.include ../ip/mudif_int2.spice
.include ../ip/mudif_int3.spice
.include ../ip/mudif_filter.spice
.include ../ip/mudif_top.spice
.param vdd=1.5

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in mudif_top

* photodiode dark, matched dummy
idarkp 0 inp dc 1n
cpd inp 0 2p
idarkn 0 inn dc 1n
cdummy inn 0 2p
cnextp outp 0 0.5p
cnextn outn 0 0.5p

* sequencer levels through 1 kOhm, enable at 3 us
vbias_en bias_en_src 0 pwl(0 0 3u 0 3.001u {vdd})
rbias_en bias_en_src bias_en_in 1k
vfg_rst fg_rst_src 0 pwl(0 {vdd} 3.36u {vdd} 3.361u 0)
rfg_rst fg_rst_src fg_rst_in 1k
vclamp clamp_src 0 pwl(0 {vdd} 3.38u {vdd} 3.381u 0)
rclamp clamp_src clamp_in 1k

* code 4
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0_in 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1_in 1k
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2_in 1k

.control
set num_threads=1
save i(vdd) v(outp) v(outn)
tran 2n 7u
meas tran asleep avg i(vdd) from=2u to=3u
meas tran awake avg i(vdd) from=6u to=7u
let ipd_ua = -asleep * 1e6
let idd_ua = -awake * 1e6
print ipd_ua idd_ua
.endc
.end
