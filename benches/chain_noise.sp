chain_noise: input-referred noise at 10 MHz, switches held static
* ==============================================================================
*  chain_noise.sp  --  static-switch noise estimate of the whole chain
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 14.142m   ft1 = 188meg
.param vt2   = 0         ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* ngspice has no periodic noise analysis, so the output noise is taken by
* .noise in each of the four states with two adjacent LO phases on, and
* referred to the input through the conversion gain of the transient run.
* Each state is also read at the I output of the IF2 filter, where the passive
* network's own noise is compared with the signal before the IF2 amplifier.

.control
set num_threads=1
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(xdut.f_ip) v(xdut.f_in)
tran 0.1n 3u 0 0.1n
linearize
let vin     = v(if1_p) - v(if1_n)
let vout    = v(if2_p) - v(if2_n)
let vfilter = v(xdut.f_ip) - v(xdut.f_in)
set wr_singlescale
set wr_vecnames
wrdata chain_noise.dat vin vout vfilter

alterparam on_ip = 1
alterparam on_qp = 1
alterparam on_in = 0
alterparam on_qn = 0
reset
noise v(if2_p, if2_n) vt1p lin 1 10meg 10meg 1
print all > noise_ip_qp
noise v(xdut.f_ip, xdut.f_in) vt1p lin 1 10meg 10meg 1
print all > filter_ip_qp

alterparam on_ip = 0
alterparam on_in = 1
reset
noise v(if2_p, if2_n) vt1p lin 1 10meg 10meg 1
print all > noise_qp_in
noise v(xdut.f_ip, xdut.f_in) vt1p lin 1 10meg 10meg 1
print all > filter_qp_in

alterparam on_qp = 0
alterparam on_qn = 1
reset
noise v(if2_p, if2_n) vt1p lin 1 10meg 10meg 1
print all > noise_in_qn
noise v(xdut.f_ip, xdut.f_in) vt1p lin 1 10meg 10meg 1
print all > filter_in_qn

alterparam on_in = 0
alterparam on_ip = 1
reset
noise v(if2_p, if2_n) vt1p lin 1 10meg 10meg 1
print all > noise_qn_ip
noise v(xdut.f_ip, xdut.f_in) vt1p lin 1 10meg 10meg 1
print all > filter_qn_ip
.endc

.end
