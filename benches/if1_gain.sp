if1_gain: IF1 amplifier gain at 188 MHz in the loaded chain
* ==============================================================================
*  if1_gain.sp  --  IF1 amplifier gain, LO held static
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 0  ft1 = 188meg
.param vt2   = 0  ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* LO_I- and LO_Q- held high, so the mixer and the IF2 side load the filter as
* in operation and the DC path to the IF2 coupling capacitors is closed.

.control
set num_threads=1
ac lin 1 188meg 188meg
let vin     = v(if1_p) - v(if1_n)
let vout    = v(xdut.a_p) - v(xdut.a_n)
let gain_db = db(mag(vout) / mag(vin))
print gain_db
.endc

.end
