* ==============================================================================
*  wurquadmix.spice  --  188 MHz to 10 MHz double-quadrature downconverter
* ==============================================================================

.include ppf_if1.spice

.subckt wurquadmix if1_p if1_n lo_ip lo_qp lo_in lo_qn if2_p if2_n vdda vddlo vss

* ---- bias ----------------------------------------------------------------------
xbias  vdda vss nbias ncas ngate  bias_gm

* ---- IF1 amplifier and filter --------------------------------------------------
xif1   vdda vss nbias ncas if1_p if1_n  a_p a_n  if1_amp
xppf1  a_p a_n  i1_p q1_p i1_n q1_n  vss  ppf_if1

* ---- LO drivers ----------------------------------------------------------------
xlo_ip  vddlo vss  lo_ip  g_ip  lo_drv
xlo_qp  vddlo vss  lo_qp  g_qp  lo_drv
xlo_in  vddlo vss  lo_in  g_in  lo_drv
xlo_qn  vddlo vss  lo_qn  g_qn  lo_drv

* ---- mixer, IF2 pre-amplifiers and IF2 filter ----------------------------------
xmix   i1_p q1_p i1_n q1_n  g_ip g_qp g_in g_qn  m_ip m_qp m_in m_qn  vss  mixer_core
xpre   vdda vss nbias ngate  m_ip m_qp m_in m_qn  p_ip p_qp p_in p_qn  if2_pre
xppf2  p_ip p_qp p_in p_qn  f_ip f_qp f_in f_qn  vss  ppf_if2

* ---- IF2 amplifier and matched termination -------------------------------------
xif2   vdda vss nbias ngate  f_ip f_in  if2_p if2_n  if2_amp
xterm  vdda vss nbias ngate  f_qp f_qn  if2_term

* ---- wire loads ----------------------------------------------------------------
* 1 fF plus 0.1 fF/um of planned route: bias lines 500 um, LO 200 um,
* block to block 100 um, filter to IF2 amplifiers 200 um
* (the pre-amplifier outputs count as block to block). The MIM bottom plates
* (12.4 aF/um2 of Metal3, left out by the kit's cap_mim_m3_1) add 89 fF of the
* if1_amp coupling capacitors at its inputs, 14 fF of IF1 stage 2 at i1, and
* 89 fF of the if2_amp and if2_term coupling capacitors at f. The drawn blocks
* (mixer_core, if2_pre, ppf_if2) carry their own in the extraction, and the
* 12 fF of if2_term's load copy stays inside it.
cw_if1p   if1_p  vss  89f
cw_if1n   if1_n  vss  89f
cw_nbias  nbias  vss  51f
cw_ncas   ncas   vss  51f
cw_ngate  ngate  vss  51f
cw_ap     a_p    vss  11f
cw_an     a_n    vss  11f
cw_i1p    i1_p   vss  25f
cw_q1p    q1_p   vss  25f
cw_i1n    i1_n   vss  25f
cw_q1n    q1_n   vss  25f
cw_gip    g_ip   vss  21f
cw_gqp    g_qp   vss  21f
cw_gin    g_in   vss  21f
cw_gqn    g_qn   vss  21f
cw_mip    m_ip   vss  11f
cw_mqp    m_qp   vss  11f
cw_min    m_in   vss  11f
cw_mqn    m_qn   vss  11f
cw_pip    p_ip   vss  11f
cw_pqp    p_qp   vss  11f
cw_pin    p_in   vss  11f
cw_pqn    p_qn   vss  11f
cw_fip    f_ip   vss  110f
cw_fqp    f_qp   vss  110f
cw_fin    f_in   vss  110f
cw_fqn    f_qn   vss  110f

.ends wurquadmix
