MUDIF bias start-up from an unpowered supply
.include ../ip/mudif_int1.spice
.include ../ip/mudif_int2.spice
.include ../ip/mudif_int3.spice
.include ../ip/mudif_filter.spice
.include ../ip/mudif_top.spice
.param vdd=1.5

* supply ramps up asleep, enable rises at 1.5 us
vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in mudif_top

* photodiode dark, matched dummy
idarkp 0 inp dc 1n
cpd inp 0 2p
idarkn 0 inn dc 1n
cdummy inn 0 2p
cnextp outp 0 0.5p
cnextn outn 0 0.5p

* pins through 1 kOhm with 200 ps edges, reset held, code 4
vbias_en bias_en_src 0 pwl(0 0 1.5u 0 1.5002u {vdd})
rbias_en bias_en_src bias_en_in 1k
vfg_rst fg_rst_src 0 pwl(0 0 1u {vdd})
rfg_rst fg_rst_src fg_rst_in 1k
vclamp clamp_src 0 pwl(0 0 1u {vdd})
rclamp clamp_src clamp_in 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0_in 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1_in 1k
vtrim2 trim2_src 0 pwl(0 0 1u {vdd})
rtrim2 trim2_src trim2_in 1k

.control
set num_threads=1
save v(bias_en_in) @m.xdut.xbias.xnb.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 2.5u 0 1n

* reference current is the drain current of the core diode xnb
meas tran iref_asleep find @m.xdut.xbias.xnb.msky130_fd_pr__nfet_01v8[id] at=1.45u
meas tran iref_final find @m.xdut.xbias.xnb.msky130_fd_pr__nfet_01v8[id] at=2.45u
meas tran t_enable when v(bias_en_in)=0.75 rise=1
meas tran t_ref when @m.xdut.xbias.xnb.msky130_fd_pr__nfet_01v8[id]={0.95 * iref_final} rise=1 td=t_enable
let iref_ua = iref_final * 1e6
let iref_asleep_na = iref_asleep * 1e9
print iref_ua iref_asleep_na

* print the time only if the core left its zero-current state
if iref_ua > 1
  let t_ns = (t_ref - t_enable) * 1e9
  print t_ns
else
  echo "start-up failed: the reference current stayed under 1 uA"
end
.endc
.end
