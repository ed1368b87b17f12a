* ==============================================================================
*  ppf_if2.spice  --  IF2 polyphase filter, stages 2 to 5
* ==============================================================================
* Stage 1 (19.5 MHz, 500 ohm) sits in mixer_core, and if2_pre drives stage 2
* from its 1.8 kohm loads. Resistance rises toward the output and the poles
* fall, so the highest pole comes first.

.subckt ppf_if2 ip qp in qn oip oqp oin oqn vss

* ---- stages --------------------------------------------------------------------
*   inputs                   outputs                        r       c
x2  ip   qp   in   qn    b_ip b_qp b_in b_qn  vss  ppf_rc  r=700   c=17.49p  nr=3  nc=10
x3  b_ip b_qp b_in b_qn  c_ip c_qp c_in c_qn  vss  ppf_rc  r=1000  c=18.72p  nr=2  nc=11
x4  c_ip c_qp c_in c_qn  d_ip d_qp d_in d_qn  vss  ppf_rc  r=1400  c=20.67p  nr=2  nc=12
x5  d_ip d_qp d_in d_qn  oip  oqp  oin  oqn   vss  ppf_rc  r=2000  c=21.51p  nr=2  nc=12

* ---- wire loads ----------------------------------------------------------------
* 1 fF plus 0.1 fF/um over a 150 um route between stages, plus the MIM
* bottom plates of the stage driving the node (12.4 aF/um2 of Metal3, which the
* kit's cap_mim_m3_1 leaves out): 107, 115 and 127 fF at stages 2, 3 and 4.
* Stage 5's 132 fF sits in the top cell.
cw_bip  b_ip  vss  123f
cw_bqp  b_qp  vss  123f
cw_bin  b_in  vss  123f
cw_bqn  b_qn  vss  123f
cw_cip  c_ip  vss  131f
cw_cqp  c_qp  vss  131f
cw_cin  c_in  vss  131f
cw_cqn  c_qn  vss  131f
cw_dip  d_ip  vss  143f
cw_dqp  d_qp  vss  143f
cw_din  d_in  vss  143f
cw_dqn  d_qn  vss  143f

.ends ppf_if2
