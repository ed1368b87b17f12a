chain_tone: wanted 188 MHz and image 169 MHz through the whole chain
* ==============================================================================
*  chain_tone.sp  --  image rejection, gain and supply current
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 14.142m   ft1 = 188meg
.param vt2   = 14.142m   ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* At the default tolerances the solver leaves a 9 MHz product about 61 dB under
* the wanted tone at ff_hot, which reads as image. reltol 3e-4 puts that floor
* below -72 dBc for about 1.4 times the CPU time.
.options reltol=3e-4

* -30 dBm per tone: 28.28 mV peak EMF across 100 ohm, half on each side.
* Both tones and the LO are on a 1 MHz grid, so the 1 us to 3 us window holds
* whole cycles of all of them.

.control
set num_threads=1
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) i(vdda) i(vddlo)
+ v(xdut.xif2.gate_p) v(xdut.xif2.gate_n) v(xdut.xterm.gate_p) v(xdut.xterm.gate_n)
+ v(xdut.xpre.gate_ip) v(xdut.xpre.gate_in) v(xdut.xpre.gate_qp) v(xdut.xpre.gate_qn)
+ v(xdut.m_ip) v(xdut.m_qp) v(xdut.m_in) v(xdut.m_qn)
+ v(xdut.f_ip) v(xdut.f_qp) v(xdut.f_in) v(xdut.f_qn) v(xdut.ncas)
tran 0.1n 3u 0 0.1n
linearize
let vin  = v(if1_p) - v(if1_n)
let vout = v(if2_p) - v(if2_n)
let idd  = -(i(vdda) + i(vddlo))
let gi   = v(xdut.xif2.gate_p) - v(xdut.xif2.gate_n)
let gq   = v(xdut.xterm.gate_p) - v(xdut.xterm.gate_n)
let gcm  = (v(xdut.xif2.gate_p) + v(xdut.xif2.gate_n)) / 2
let pcm_i = (v(xdut.xpre.gate_ip) + v(xdut.xpre.gate_in)) / 2
let pcm_q = (v(xdut.xpre.gate_qp) + v(xdut.xpre.gate_qn)) / 2
let mix_i    = v(xdut.m_ip) - v(xdut.m_in)
let mix_q    = v(xdut.m_qp) - v(xdut.m_qn)
let filter_i = v(xdut.f_ip) - v(xdut.f_in)
let filter_q = v(xdut.f_qp) - v(xdut.f_qn)
let ncas     = v(xdut.ncas)
set wr_singlescale
set wr_vecnames
wrdata chain_tone.dat vin vout idd gi gq gcm pcm_i pcm_q mix_i mix_q filter_i filter_q ncas
.endc

.end
