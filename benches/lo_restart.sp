lo_restart: 10 MHz output settling after the LO restarts on a discharged mixer side
* ==============================================================================
*  lo_restart.sp  --  LO restart from a discharged mixer side
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 14.142m   ft1 = 188meg
.param vt2   = 0         ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* ---- mixer side discharged -----------------------------------------------------
* After a long LO stop the mixer side has leaked to 0 V, so the switch outputs
* and the stage-1 outputs start there. The operating point is solved with these
* nodes held, so the if2_pre coupling capacitors start charged to the full step.
* The IF1 side is left to the followers. The transient runs without uic, so every
* other node starts from its operating point.
.ic v(xdut.xmix.mixer_ip)=0  v(xdut.xmix.mixer_qp)=0
+   v(xdut.xmix.mixer_in)=0  v(xdut.xmix.mixer_qn)=0
+   v(xdut.m_ip)=0  v(xdut.m_qp)=0  v(xdut.m_in)=0  v(xdut.m_qn)=0

* ---- transient with the LO running from t = 0 ----------------------------------
* 8 us leaves 6 us to settle ahead of the 2 us that sets the final amplitude.
.control
set num_threads=1
save v(if2_p) v(if2_n) v(xdut.xpre.gate_ip) v(xdut.xpre.gate_in) v(xdut.m_ip)
tran 0.1n 8u 0 0.1n
linearize
let vout  = v(if2_p) - v(if2_n)
let gcm   = (v(xdut.xpre.gate_ip) + v(xdut.xpre.gate_in)) / 2
let vmix  = v(xdut.m_ip)
set wr_singlescale
set wr_vecnames
wrdata lo_restart.dat vout gcm vmix
.endc

.end
