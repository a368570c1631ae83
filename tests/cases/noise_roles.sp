noise of three parallel resistors in the channel's roles and an idle core device
.model gn nmos level=54 version=4.5 kf=1e-25
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b gn w=2u l=1u
.ends sky130_fd_pr__nfet_01v8
.subckt stub_core out
xmip out 0 0 0 sky130_fd_pr__nfet_01v8
.ends stub_core
.subckt stub_int out
xcore out stub_core
.ends stub_int
.subckt stub_filter out
xint1 out stub_int
.ends stub_filter
.subckt stub_bias out
r1 out 0 10k
.ends stub_bias
.subckt stub_load out
r1 out 0 20k
.ends stub_load
.subckt stub_top out
xfilter out stub_filter
xbias out stub_bias
xload out stub_load
.ends stub_top
i1 0 out dc 0 ac 1
xdut out stub_top
rtrim0 out 0 40k
c1 out 0 1p
.control
set num_threads=1
noise v(out) i1 dec 10 1k 10meg 1
setplot noise1
write noise_roles.raw
.endc
.end
