lo_edges: LO edges, duty and quadrature at the pins and the switch gates
* ==============================================================================
*  lo_edges.sp  --  LO edges, duty and quadrature at the switch gates
* ==============================================================================

.param vdd   = 1.8
.param vt1   = 0   ft1 = 188meg
.param vt2   = 0   ft2 = 169meg
.param on_ip = 0  on_qp = 0  on_in = 1  on_qn = 1
.param qdeg  = 91  start = 0

.include fixture.spice

* 62 ns holds 11 LO periods. The figures are read over the last 8, and the
* 1 ps step resolves a 50 ps edge to 2%. The IF1 filter output i1_p gives the
* DC level of the switch sources and drains, with both tones at zero.
.control
set num_threads=1
save v(xdut.g_ip) v(xdut.g_qp) v(xdut.g_in) v(xdut.g_qn)
+ v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(vddlo) i(vddlo) v(xdut.i1_p)
tran 1p 62n 0 1p
linearize
let gate_ip = v(xdut.g_ip)
let gate_qp = v(xdut.g_qp)
let gate_in = v(xdut.g_in)
let gate_qn = v(xdut.g_qn)
let pin_ip  = v(lo_ip)
let pin_qp  = v(lo_qp)
let pin_in  = v(lo_in)
let pin_qn  = v(lo_qn)
let supply  = v(vddlo)
let iddlo   = -i(vddlo)
let level   = v(xdut.i1_p)
set wr_singlescale
set wr_vecnames
wrdata lo_edges.dat gate_ip gate_qp gate_in gate_qn pin_ip pin_qp pin_in pin_qn supply iddlo level
.endc

.end
