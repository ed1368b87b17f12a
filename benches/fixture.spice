* ==============================================================================
*  fixture.spice  --  chain testbench: sources, LO, supplies and load
* ==============================================================================
* The including deck sets the tones (vt1 ft1 vt2 ft2, amplitude per side),
* the static LO state for .op, .ac and .noise (on_ip on_qp on_in on_qn, 0 or
* 1), the lag of LO_Q behind LO_I (qdeg) and the LO start state (start).

.include ../spice/wurquadmix.spice

xdut  if1_p if1_n  lo_ip lo_qp lo_in lo_qn  if2_p if2_n  vdda vddlo 0  wurquadmix

* ---- supplies ------------------------------------------------------------------
vdda   vdda   0  {vdd}
vddlo  vddlo  0  {vdd}

* ---- IF1 source: 100 ohm differential, two tones per side ----------------------
vt1p  s1p  0     dc 0  ac 0.5      sin(0 {vt1}  {ft1})
vt2p  sp   s1p   dc 0              sin(0 {vt2}  {ft2})
vt1n  s1n  0     dc 0  ac 0.5 180  sin(0 {-vt1} {ft1})
vt2n  sn   s1n   dc 0              sin(0 {-vt2} {ft2})
rsp   sp   if1_p  50
rsn   sn   if1_n  50

* ---- four-phase LO: 178 MHz, 50% duty, 100 ps edges, 50 ohm -------------------
* Two adjacent phases are on from t = 0, as in operation: LO_I- and LO_Q- with
* start = 0, LO_I+ and LO_Q+ with start = 1. Swapping LO_Q+ and LO_Q- is the
* same as qdeg = 271.
.param tlo    = {1/178e6}
.param tedge  = 100p
.param tq     = {tlo/2+qdeg/360*tlo}
.param lo_on  = {vdd*start}
.param lo_off = {vdd*(1-start)}
vlo_ip  llo_ip  0  dc {vdd*on_ip}  pulse({lo_on}  {lo_off} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_in  llo_in  0  dc {vdd*on_in}  pulse({lo_off} {lo_on}  {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qp  llo_qp  0  dc {vdd*on_qp}  pulse({lo_on}  {lo_off} {tq}    {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qn  llo_qn  0  dc {vdd*on_qn}  pulse({lo_off} {lo_on}  {tq}    {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_ip  llo_ip  lo_ip  50
rlo_in  llo_in  lo_in  50
rlo_qp  llo_qp  lo_qp  50
rlo_qn  llo_qn  lo_qn  50

* ---- IF2 load ------------------------------------------------------------------
rload  if2_p  if2_n  10k
cload  if2_p  if2_n  2p
