mixer_core_gain: conversion gain of the four mixer core outputs at 10 MHz
* ==============================================================================
*  mixer_core_gain.sp  --  mixer core alone, gain and its spread
* ==============================================================================

.param vdd  = 1.8
.param vtone = 10m  ftone = 188meg  seq = 1

* ---- IF1 source: four phases, 300 ohm each -------------------------------------
* The IF1 filter's outputs have about 300 ohm of source impedance. seq = 1 gives
* Q+ lagging I+ by 90 degrees, seq = -1 the other sequence.
vi1p  si1p  0  sin(0 {vtone}  {ftone} 0 0 0)
vq1p  sq1p  0  sin(0 {vtone}  {ftone} 0 0 {-90*seq})
vi1n  si1n  0  sin(0 {-vtone} {ftone} 0 0 0)
vq1n  sq1n  0  sin(0 {-vtone} {ftone} 0 0 {-90*seq})
ri1p  si1p  i1p  300
rq1p  sq1p  q1p  300
ri1n  si1n  i1n  300
rq1n  sq1n  q1n  300

* ---- four-phase LO: 178 MHz, 100 ps edges, 50 ohm ------------------------------
.param tlo   = {1/178e6}
.param tedge = 100p
.param tq    = {tlo/4}
vlo_ip  llo_ip  0  pulse(0      {vdd} 0              {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qp  llo_qp  0  pulse(0      {vdd} {tq}           {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_in  llo_in  0  pulse(0      {vdd} {tlo/2}        {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qn  llo_qn  0  pulse(0      {vdd} {tlo/2+tq}     {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_ip  llo_ip  lo_ip  50
rlo_qp  llo_qp  lo_qp  50
rlo_in  llo_in  lo_in  50
rlo_qn  llo_qn  lo_qn  50

xdut  i1p q1p i1n q1n  lo_ip lo_qp lo_in lo_qn  i2p q2p i2n q2n  0  mixer_core

* ---- IF2 side: coupling capacitor into the next stage's gate bias --------------
* 14.4 pF in series with 10 kohm and 1.6 pF of gate, per phase
cc_i2p  i2p  gi2p  14.4p
cc_q2p  q2p  gq2p  14.4p
cc_i2n  i2n  gi2n  14.4p
cc_q2n  q2n  gq2n  14.4p
rb_i2p  gi2p  0  10k
rb_q2p  gq2p  0  10k
rb_i2n  gi2n  0  10k
rb_q2n  gq2n  0  10k
cg_i2p  gi2p  0  1.6p
cg_q2p  gq2p  0  1.6p
cg_i2n  gi2n  0  1.6p
cg_q2n  gq2n  0  1.6p

* ---- 10 MHz amplitude of each output over 1 us to 1.5 us -----------------------
* Every tone sits on a 2 MHz grid, so the 0.5 us window holds whole cycles of all
* of them.
.control
set num_threads=1
save v(i2p) v(q2p) v(i2n) v(q2n)
tran 0.1n 1.5u 1u
linearize
let cw = cos(2*pi*10e6*time)
let sw = sin(2*pi*10e6*time)
let a_i2p = 2*sqrt(mean(v(i2p)*cw)^2 + mean(v(i2p)*sw)^2)
let a_q2p = 2*sqrt(mean(v(q2p)*cw)^2 + mean(v(q2p)*sw)^2)
let a_i2n = 2*sqrt(mean(v(i2n)*cw)^2 + mean(v(i2n)*sw)^2)
let a_q2n = 2*sqrt(mean(v(q2n)*cw)^2 + mean(v(q2n)*sw)^2)
let g_i2p = db(a_i2p/10m)
let g_q2p = db(a_q2p/10m)
let g_i2n = db(a_i2n/10m)
let g_q2n = db(a_q2n/10m)
let gain_db   = (g_i2p + g_q2p + g_i2n + g_q2n)/4
let gains = vector(4)
let gains[0] = g_i2p
let gains[1] = g_q2p
let gains[2] = g_i2n
let gains[3] = g_q2n
let spread_db = vecmax(gains) - vecmin(gains)
print g_i2p
print g_q2p
print g_i2n
print g_q2n
print gain_db
print spread_db
.endc

.end
