bias_settle: step response of the bias_gm loop in the loaded chain
* ==============================================================================
*  bias_settle.sp  --  current step into the constant-gm loop
* ==============================================================================

.param vdd = 1.8

.include ../spice/wurquadmix.spice

xdut  if1_p if1_n  lo_ip lo_qp lo_in lo_qn  if2_p if2_n  vdda vddlo 0  wurquadmix

* ---- supplies, IF1 source, static LO and IF2 load ---------------------------
* LO_I- and LO_Q- are held high, so every block loads the bias lines as in
* operation without the LO ripple on nbias.
vdda   vdda   0  {vdd}
vddlo  vddlo  0  {vdd}
rsp    if1_p  0  50
rsn    if1_n  0  50
vlo_ip  llo_ip  0  0
vlo_qp  llo_qp  0  0
vlo_in  llo_in  0  {vdd}
vlo_qn  llo_qn  0  {vdd}
rlo_ip  llo_ip  lo_ip  50
rlo_qp  llo_qp  lo_qp  50
rlo_in  llo_in  lo_in  50
rlo_qn  llo_qn  lo_qn  50
rload  if2_p  if2_n  10k
cload  if2_p  if2_n  2p

* ---- step ----------------------------------------------------------------------
* 2 uA drawn from the PMOS mirror gate, about 2% of the reference branch, at 2 us.
istep  xdut.xbias.pgate  0  pwl(0 0 2u 0 2.001u 2u)

.control
set num_threads=1
save v(xdut.nbias) v(xdut.ncas) v(xdut.ngate)
tran 1n 12u 0 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata bias_settle.dat v(xdut.nbias) v(xdut.ncas) v(xdut.ngate)
.endc

.end
