chain_2tone: two-tone intermodulation at 187 and 189 MHz
* ==============================================================================
*  chain_2tone.sp  --  two-tone IIP3 of the whole chain
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 14.142m   ft1 = 187meg
.param vt2   = 14.142m   ft2 = 189meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* IM3 lands at 7 and 13 MHz, about 55 dB under the tones, so the
* tolerances are tightened to keep the solver's error below it.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(sp) v(sn) v(xdut.a_p) v(xdut.a_n)
+ v(xdut.m_ip) v(xdut.m_in) v(xdut.p_ip) v(xdut.p_in)
tran 0.1n 3u 0 0.1n
linearize
let vin  = v(if1_p) - v(if1_n)
let vout = v(if2_p) - v(if2_n)
let vemf = v(sp) - v(sn)
let vif1 = v(xdut.a_p) - v(xdut.a_n)
let vmix = v(xdut.m_ip) - v(xdut.m_in)
let vpre = v(xdut.p_ip) - v(xdut.p_in)
set wr_singlescale
set wr_vecnames
wrdata chain_2tone.dat vin vout vemf vif1 vmix vpre
.endc

.end
