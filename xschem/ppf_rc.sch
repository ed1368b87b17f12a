v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 ppf_rc.sch  --  one four-phase RC polyphase stage
============================================================} -760 -600 0 0 0.35 0.35 {font=monospace}
T {---- ports -------------------} -760 -440 0 0 0.3 0.3 {font=monospace}
C {devices/ipin.sym} -660 -380 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -660 -340 0 0 {name=p2 lab=qp}
C {devices/ipin.sym} -660 -300 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -660 -260 0 0 {name=p4 lab=qn}
C {devices/opin.sym} -560 -380 0 0 {name=p5 lab=oip}
C {devices/opin.sym} -560 -340 0 0 {name=p6 lab=oqp}
C {devices/opin.sym} -560 -300 0 0 {name=p7 lab=oin}
C {devices/opin.sym} -560 -260 0 0 {name=p8 lab=oqn}
C {devices/iopin.sym} -700 -200 0 0 {name=p9 lab=vss}
T {---- defaults ----------------} -760 -100 0 0 0.3 0.3 {font=monospace}
C {devices/code_shown.sym} -740 -20 0 0 {name=defaults only_toplevel=false value=".param r=1000 c=10p nr=4 nc=4"}
T {Defaults only. Every instance sets r, c, nr
and nc, with c/nc at 1.8 pF or less so a
unit stays within the 30 um MIM limit.} -740 40 0 0 0.25 0.25 {}
T {---- resistors -------------------------------} -320 -440 0 0 0.3 0.3 {font=monospace}
T {Kit model with Weff = W - 0.001: head 345.83 ohm.um
over Weff + 0.1558, body 325 ohm/sq (30 C, tc1 514 ppm/K)
times (L + 0.247)/Weff. L is solved for nr*r at 27 C.} -320 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -260 0 0 {name=R1 W=5.73 L="'(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247'" model=res_high_po spiceprefix=X mult=nr}
N 0 -290 0 -310 {lab=ip}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l10 lab=ip}
N 0 -230 0 -210 {lab=oip}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l11 lab=oip}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l12 lab=vss}
T {nr units of nr*r,
W 5.73 for head
matching} -250 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R2 W=5.73 L="'(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247'" model=res_high_po spiceprefix=X mult=nr}
N 0 -110 0 -130 {lab=qp}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l13 lab=qp}
N 0 -50 0 -30 {lab=oqp}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l14 lab=oqp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l15 lab=vss}
T {nr units of nr*r,
W 5.73 for head
matching} -250 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R3 W=5.73 L="'(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247'" model=res_high_po spiceprefix=X mult=nr}
N 0 70 0 50 {lab=in}
C {devices/lab_pin.sym} 0 50 0 1 {name=l16 lab=in}
N 0 130 0 150 {lab=oin}
C {devices/lab_pin.sym} 0 150 0 1 {name=l17 lab=oin}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=vss}
T {nr units of nr*r,
W 5.73 for head
matching} -250 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R4 W=5.73 L="'(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247'" model=res_high_po spiceprefix=X mult=nr}
N 0 250 0 230 {lab=qn}
C {devices/lab_pin.sym} 0 230 0 1 {name=l19 lab=qn}
N 0 310 0 330 {lab=oqn}
C {devices/lab_pin.sym} 0 330 0 1 {name=l20 lab=oqn}
C {devices/lab_pin.sym} -20 280 0 0 {name=l21 lab=vss}
T {nr units of nr*r,
W 5.73 for head
matching} -250 250 0 0 0.22 0.22 {}
T {---- capacitors ------------------------------} 1040 -440 0 0 0.3 0.3 {font=monospace}
T {Square units of 2 fF/um2 over (W + 0.15)(L + 0.15),
side solved from c/nc.} 1040 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -260 0 0 {name=C1 model=cap_mim_m3_1 W="'sqrt(c/(nc*2e-15)) - 0.15'" L="'sqrt(c/(nc*2e-15)) - 0.15'" MF=nc spiceprefix=X}
N 1560 -290 1560 -310 {lab=qp}
C {devices/lab_pin.sym} 1560 -310 0 1 {name=l22 lab=qp}
N 1560 -230 1560 -210 {lab=oip}
C {devices/lab_pin.sym} 1560 -210 0 1 {name=l23 lab=oip}
T {nc square units
of c/nc} 1960 -280 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -80 0 0 {name=C2 model=cap_mim_m3_1 W="'sqrt(c/(nc*2e-15)) - 0.15'" L="'sqrt(c/(nc*2e-15)) - 0.15'" MF=nc spiceprefix=X}
N 1560 -110 1560 -130 {lab=in}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l24 lab=in}
N 1560 -50 1560 -30 {lab=oqp}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l25 lab=oqp}
T {nc square units
of c/nc} 1960 -100 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 100 0 0 {name=C3 model=cap_mim_m3_1 W="'sqrt(c/(nc*2e-15)) - 0.15'" L="'sqrt(c/(nc*2e-15)) - 0.15'" MF=nc spiceprefix=X}
N 1560 70 1560 50 {lab=qn}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l26 lab=qn}
N 1560 130 1560 150 {lab=oin}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l27 lab=oin}
T {nc square units
of c/nc} 1960 80 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 280 0 0 {name=C4 model=cap_mim_m3_1 W="'sqrt(c/(nc*2e-15)) - 0.15'" L="'sqrt(c/(nc*2e-15)) - 0.15'" MF=nc spiceprefix=X}
N 1560 250 1560 230 {lab=ip}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l28 lab=ip}
N 1560 310 1560 330 {lab=oqn}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l29 lab=oqn}
T {nc square units
of c/nc} 1960 260 0 0 0.22 0.22 {}
