headroom_if2: IF2 output follower sinks at the operating point
* ==============================================================================
*  headroom_if2.sp  --  IF2 follower current sink saturation margin
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 0  ft1 = 188meg
.param vt2   = 0  ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* Sinks of the if2_amp followers (M5, M6) and of their copies in if2_term,
* then the input pairs and tails of if2_pre and if2_amp, whose gates sit on ngate.

.control
set num_threads=1
op
let margin_amp_n  = v(if2_n) - @m.xdut.xif2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let margin_amp_p  = v(if2_p) - @m.xdut.xif2.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let margin_term_n = v(xdut.xterm.outn) - @m.xdut.xterm.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let margin_term_p = v(xdut.xterm.outp) - @m.xdut.xterm.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let min_vds_margin_mv = 1e3 * min(min(margin_amp_n, margin_amp_p), min(margin_term_n, margin_term_p))
let pre_pair_margin_mv = 1e3 * (v(xdut.p_in) - v(xdut.xpre.source_ip) - @m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let amp_pair_margin_mv = 1e3 * (v(xdut.xif2.load_p) - v(xdut.xif2.tail) - @m.xdut.xif2.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let pre_tail_margin_mv = 1e3 * (v(xdut.xpre.tail_i) - @m.xdut.xpre.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let amp_tail_margin_mv = 1e3 * (v(xdut.xif2.tail) - @m.xdut.xif2.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let out_v = v(if2_p)
let load_v = v(xdut.xif2.load_p)
let tail_v = v(xdut.xif2.tail)
let pre_out_v = v(xdut.p_ip)
let pre_tail_v = v(xdut.xpre.tail_i)
let ncas_v = v(xdut.ncas)
let ngate_v = v(xdut.ngate)
let nbias_v = v(xdut.nbias)
print min_vds_margin_mv pre_pair_margin_mv amp_pair_margin_mv pre_tail_margin_mv amp_tail_margin_mv out_v load_v tail_v pre_out_v pre_tail_v ncas_v ngate_v nbias_v
.endc

.end
