* ==============================================================================
*  ppf_if1.spice  --  two-stage IF1 polyphase filter
* ==============================================================================
.subckt ppf_if1 inp inn oip oqp oin oqn vss

* ---- stage 1: real to four-phase ---------------------------------------------
* I+ and Q+ share the positive input, I- and Q- the negative one.
* Pole 200 MHz: 400 ohm as 10 units of 4 kohm, 1.99 pF as 3 MIM units.
* The IF1 followers swing less signal current into 400 ohm, which sets the
* IF1 amplifier's intercept.
x1  inp inp inn inn  a_ip a_qp a_in a_qn  vss  ppf_rc  r=400  c=1.989p  nr=10  nc=3

* ---- stage 2 -------------------------------------------------------------------
* Pole 170 MHz, so the two poles straddle the 163 to 193 MHz IF1 band.
x2  a_ip a_qp a_in a_qn  oip oqp oin oqn  vss  ppf_rc  r=400  c=2.341p  nr=10  nc=3

* ---- wire loads ----------------------------------------------------------------
* 1 fF plus 0.1 fF/um over a 60 um route between the stages, plus stage 1's
* MIM bottom plates (12 fF). Stage 2's 14 fF sits in the top cell.
cw_ip  a_ip  vss  19f
cw_qp  a_qp  vss  19f
cw_in  a_in  vss  19f
cw_qn  a_qn  vss  19f

.ends ppf_if1
