device_voltages: peak voltages across the mixer switches and the last LO driver stage
* ==============================================================================
*  device_voltages.sp  --  switch and LO driver terminal voltages
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 14.142m   ft1 = 188meg
.param vt2   = 14.142m   ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* The tones of chain_tone are applied. 62 ns holds 11 LO periods, the peaks are
* read over the last 8, and the 1 ps step resolves the edges' overshoot.
.control
set num_threads=1
save v(vddlo)
+ v(xdut.g_ip) v(xdut.g_qp) v(xdut.g_in) v(xdut.g_qn)
+ v(xdut.xlo_ip.stage3) v(xdut.xlo_qp.stage3) v(xdut.xlo_in.stage3) v(xdut.xlo_qn.stage3)
+ v(xdut.xmix.i1p_iquad) v(xdut.xmix.q1p_iquad) v(xdut.xmix.i1n_iquad) v(xdut.xmix.q1n_iquad)
+ v(xdut.xmix.i1p_qquad) v(xdut.xmix.q1p_qquad) v(xdut.xmix.i1n_qquad) v(xdut.xmix.q1n_qquad)
+ v(xdut.xmix.mixer_ip) v(xdut.xmix.mixer_qp) v(xdut.xmix.mixer_in) v(xdut.xmix.mixer_qn)
tran 1p 62n 0 1p
linearize
let supply  = v(vddlo)
let gate_ip = v(xdut.g_ip)
let gate_qp = v(xdut.g_qp)
let gate_in = v(xdut.g_in)
let gate_qn = v(xdut.g_qn)
let drive_ip = v(xdut.xlo_ip.stage3)
let drive_qp = v(xdut.xlo_qp.stage3)
let drive_in = v(xdut.xlo_in.stage3)
let drive_qn = v(xdut.xlo_qn.stage3)
let i1p_iquad = v(xdut.xmix.i1p_iquad)
let q1p_iquad = v(xdut.xmix.q1p_iquad)
let i1n_iquad = v(xdut.xmix.i1n_iquad)
let q1n_iquad = v(xdut.xmix.q1n_iquad)
let i1p_qquad = v(xdut.xmix.i1p_qquad)
let q1p_qquad = v(xdut.xmix.q1p_qquad)
let i1n_qquad = v(xdut.xmix.i1n_qquad)
let q1n_qquad = v(xdut.xmix.q1n_qquad)
let mixer_ip = v(xdut.xmix.mixer_ip)
let mixer_qp = v(xdut.xmix.mixer_qp)
let mixer_in = v(xdut.xmix.mixer_in)
let mixer_qn = v(xdut.xmix.mixer_qn)
set wr_singlescale
set wr_vecnames
wrdata device_voltages.dat supply gate_ip gate_qp gate_in gate_qn drive_ip drive_qp drive_in drive_qn
+ i1p_iquad q1p_iquad i1n_iquad q1n_iquad i1p_qquad q1p_qquad i1n_qquad q1n_qquad
+ mixer_ip mixer_qp mixer_in mixer_qn
.endc

.end
