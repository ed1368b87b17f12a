core_sequence: image in the passing sequence at the mixer core outputs
* ==============================================================================
*  core_sequence.sp  --  mixer core fed a pure four-phase sequence
* ==============================================================================

.param vdd    = 1.8
.param level  = 0.59
.param vtone  = 20m
.param fw     = 188meg  fi = 169meg

* The IF1 filter stages and the LO drivers are parts of this bench, not cells of
* the configuration, so their schematic netlists are included here.

.include ../build/xschem/ppf_rc.spice
.include ../build/xschem/lo_drv.spice

* ---- IF1 side: pure sequence through the IF1 filter ----------------------------
* Both tones carry Q+ lagging I+ by 90 degrees, as the IF1 filter puts them out.
* The sources drive the two stages of ppf_if1 phase by phase, so the core sees
* the filter's own output impedance in both sequences and no sequence error.
vw_ip  sw_ip  0      sin({level} {vtone} {fw} 0 0 0)
vw_qp  sw_qp  0      sin({level} {vtone} {fw} 0 0 -90)
vw_in  sw_in  0      sin({level} {vtone} {fw} 0 0 -180)
vw_qn  sw_qn  0      sin({level} {vtone} {fw} 0 0 -270)
vi_ip  s_ip   sw_ip  sin(0 {vtone} {fi} 0 0 0)
vi_qp  s_qp   sw_qp  sin(0 {vtone} {fi} 0 0 -90)
vi_in  s_in   sw_in  sin(0 {vtone} {fi} 0 0 -180)
vi_qn  s_qn   sw_qn  sin(0 {vtone} {fi} 0 0 -270)

x1  s_ip s_qp s_in s_qn  a_ip a_qp a_in a_qn  0  ppf_rc  r=400  c=1.989p  nr=10  nc=3
x2  a_ip a_qp a_in a_qn  i1p  q1p  i1n  q1n   0  ppf_rc  r=400  c=2.341p  nr=10  nc=3
cw_aip  a_ip  0  19f
cw_aqp  a_qp  0  19f
cw_ain  a_in  0  19f
cw_aqn  a_qn  0  19f
cw_i1p  i1p   0  25f
cw_q1p  q1p   0  25f
cw_i1n  i1n   0  25f
cw_q1n  q1n   0  25f

* ---- LO: four-phase pins through the LO drivers --------------------------------
* As in the chain bench, but in exact quadrature, so that the figure is the core's.
.param tlo   = {1/178e6}
.param tedge = 100p
.param tq    = {tlo/2+tlo/4}
vddlo   vddlo   0  {vdd}
vlo_ip  llo_ip  0  pulse(0     {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_in  llo_in  0  pulse({vdd} 0     {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qp  llo_qp  0  pulse(0     {vdd} {tq}    {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qn  llo_qn  0  pulse({vdd} 0     {tq}    {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_ip  llo_ip  lo_ip  50
rlo_in  llo_in  lo_in  50
rlo_qp  llo_qp  lo_qp  50
rlo_qn  llo_qn  lo_qn  50
xlo_ip  vddlo 0  lo_ip  g_ip  lo_drv
xlo_qp  vddlo 0  lo_qp  g_qp  lo_drv
xlo_in  vddlo 0  lo_in  g_in  lo_drv
xlo_qn  vddlo 0  lo_qn  g_qn  lo_drv
cw_gip  g_ip  0  21f
cw_gqp  g_qp  0  21f
cw_gin  g_in  0  21f
cw_gqn  g_qn  0  21f

xdut  i1p q1p i1n q1n  g_ip g_qp g_in g_qn  i2p q2p i2n q2n  0  mixer_core

* ---- IF2 side: wiring and the if2_pre inputs -----------------------------------
cw_i2p  i2p   0     100f
cw_q2p  q2p   0     100f
cw_i2n  i2n   0     100f
cw_q2n  q2n   0     100f
cc_i2p  i2p   gi2p  14.4p
cc_q2p  q2p   gq2p  14.4p
cc_i2n  i2n   gi2n  14.4p
cc_q2n  q2n   gq2n  14.4p
rb_i2p  gi2p  0     10k
rb_q2p  gq2p  0     10k
rb_i2n  gi2n  0     10k
rb_q2n  gq2n  0     10k
cg_i2p  gi2p  0     1.6p
cg_q2p  gq2p  0     1.6p
cg_i2n  gi2n  0     1.6p
cg_q2n  gq2n  0     1.6p

* ---- 1 us window after 1 us of settling -----------------------------------------
.control
set num_threads=1
save v(i1p) v(q1p) v(i1n) v(q1n) v(i2p) v(q2p) v(i2n) v(q2n)
tran 0.1n 2u 0 0.1n
linearize
let in_i  = v(i1p) - v(i1n)
let in_q  = v(q1p) - v(q1n)
let out_i = v(i2p) - v(i2n)
let out_q = v(q2p) - v(q2n)
set wr_singlescale
set wr_vecnames
wrdata core_sequence.dat in_i in_q out_i out_q
.endc

.end
