* The cells of bench chain_tone
* mixer_core, extracted by the project
* mixer_core
.subckt mixer_core i1p q1p i1n q1n lo_ip lo_qp lo_in lo_qn i2p q2p i2n q2n vss
.ends
* bias_gm
.subckt bias_gm vdda vss nbias ncas ngate
.ends
