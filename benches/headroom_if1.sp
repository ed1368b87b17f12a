headroom_if1: IF1 input devices at the peak of two -20 dBm tones
* ==============================================================================
*  headroom_if1.sp  --  IF1 input device saturation margin
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 44.72m   ft1 = 187meg
.param vt2   = 44.72m   ft2 = 189meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* -20 dBm per tone is 89.4 mV peak EMF, half on each side. The two tones beat
* at 2 MHz, so the 1 us window holds both peaks of the envelope.

.control
set num_threads=1
save v(xdut.xif1.mid_p) v(xdut.xif1.mid_n) v(xdut.ncas) v(xdut.xbias.casfoot)
+ @m.xdut.xif1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xif1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 2u 1u 0.1n
let margin_p = v(xdut.xif1.mid_p) - @m.xdut.xif1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = v(xdut.xif1.mid_n) - @m.xdut.xif1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_p_min min margin_p
meas tran margin_n_min min margin_n
meas tran vds_min_p min v(xdut.xif1.mid_p)
meas tran ncas_mean avg v(xdut.ncas)
meas tran casfoot_mean avg v(xdut.xbias.casfoot)
let min_vds_margin_mv = 1e3 * min(margin_p_min, margin_n_min)
let vds_min_mv = 1e3 * vds_min_p
let ncas_v = ncas_mean
let casfoot_v = casfoot_mean
print min_vds_margin_mv vds_min_mv ncas_v casfoot_v
.endc

.end
