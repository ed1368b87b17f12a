v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 ppf_if2.sch  --  IF2 polyphase filter, stages 2 to 5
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
T {Stage 1 (19.5 MHz, 500 ohm) sits in mixer_core. Resistance
rises toward the output and the poles fall, so the
highest pole comes first. No wire loads: the
extraction carries them.} -760 -120 0 0 0.25 0.25 {}
T {Resistor units: L solved for the unit's value at 27 C
from the kit model, head 345.83 ohm.um over
Weff + 0.1558, body 324.50 ohm/sq over Weff = 5.729.
W 5.73, the widest unit, for head matching.
Capacitor units: square, 2 fF/um2 over (W + 0.15)^2.} -760 20 0 0 0.25 0.25 {}
T {---- stage 2 ----------------------------------------} -320 -440 0 0 0.3 0.3 {font=monospace}
T {700 ohm, 17.49 pF: pole at 13.0 MHz} -320 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -260 0 0 {name=R1 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=4}
N 0 -290 0 -310 {lab=ip}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l1 lab=ip}
N 0 -230 0 -210 {lab=b_ip}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l2 lab=b_ip}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l3 lab=vss}
T {700 ohm as 4 x 2.8 k:
an even count, and more
area than 3 x 2.1 k} 140 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R2 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=4}
N 0 -110 0 -130 {lab=qp}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l4 lab=qp}
N 0 -50 0 -30 {lab=b_qp}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 lab=b_qp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=vss}
T {700 ohm as 4 x 2.8 k:
an even count, and more
area than 3 x 2.1 k} 140 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R3 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=4}
N 0 70 0 50 {lab=in}
C {devices/lab_pin.sym} 0 50 0 1 {name=l7 lab=in}
N 0 130 0 150 {lab=b_in}
C {devices/lab_pin.sym} 0 150 0 1 {name=l8 lab=b_in}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 lab=vss}
T {700 ohm as 4 x 2.8 k:
an even count, and more
area than 3 x 2.1 k} 140 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R4 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=4}
N 0 250 0 230 {lab=qn}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 lab=qn}
N 0 310 0 330 {lab=b_qn}
C {devices/lab_pin.sym} 0 330 0 1 {name=l11 lab=b_qn}
C {devices/lab_pin.sym} -20 280 0 0 {name=l12 lab=vss}
T {700 ohm as 4 x 2.8 k:
an even count, and more
area than 3 x 2.1 k} 140 250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -260 0 0 {name=C1 model=cap_mim_m3_1 W=26.85 L=26.85 MF=12 spiceprefix=X}
N 740 -290 740 -310 {lab=qp}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l13 lab=qp}
N 740 -230 740 -210 {lab=b_ip}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l14 lab=b_ip}
T {17.49 pF as 12 units
of 26.85 um, one 8 x 6
grid with stages 3 to 5} 880 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -80 0 0 {name=C2 model=cap_mim_m3_1 W=26.85 L=26.85 MF=12 spiceprefix=X}
N 740 -110 740 -130 {lab=in}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l15 lab=in}
N 740 -50 740 -30 {lab=b_qp}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l16 lab=b_qp}
T {17.49 pF as 12 units
of 26.85 um, one 8 x 6
grid with stages 3 to 5} 880 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 100 0 0 {name=C3 model=cap_mim_m3_1 W=26.85 L=26.85 MF=12 spiceprefix=X}
N 740 70 740 50 {lab=qn}
C {devices/lab_pin.sym} 740 50 0 1 {name=l17 lab=qn}
N 740 130 740 150 {lab=b_in}
C {devices/lab_pin.sym} 740 150 0 1 {name=l18 lab=b_in}
T {17.49 pF as 12 units
of 26.85 um, one 8 x 6
grid with stages 3 to 5} 880 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 280 0 0 {name=C4 model=cap_mim_m3_1 W=26.85 L=26.85 MF=12 spiceprefix=X}
N 740 250 740 230 {lab=ip}
C {devices/lab_pin.sym} 740 230 0 1 {name=l19 lab=ip}
N 740 310 740 330 {lab=b_qn}
C {devices/lab_pin.sym} 740 330 0 1 {name=l20 lab=b_qn}
T {17.49 pF as 12 units
of 26.85 um, one 8 x 6
grid with stages 3 to 5} 880 250 0 0 0.22 0.22 {}
T {---- stage 3 ----------------------------------------} 1580 -440 0 0 0.3 0.3 {font=monospace}
T {1000 ohm, 18.72 pF: pole at 8.50 MHz} 1580 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -260 0 0 {name=R5 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=2}
N 1900 -290 1900 -310 {lab=b_ip}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l21 lab=b_ip}
N 1900 -230 1900 -210 {lab=c_ip}
C {devices/lab_pin.sym} 1900 -210 0 1 {name=l22 lab=c_ip}
C {devices/lab_pin.sym} 1880 -260 0 0 {name=l23 lab=vss}
T {1 kohm as 2 x 2 k,
the mixer_core unit} 2040 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -80 0 0 {name=R6 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=2}
N 1900 -110 1900 -130 {lab=b_qp}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l24 lab=b_qp}
N 1900 -50 1900 -30 {lab=c_qp}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l25 lab=c_qp}
C {devices/lab_pin.sym} 1880 -80 0 0 {name=l26 lab=vss}
T {1 kohm as 2 x 2 k,
the mixer_core unit} 2040 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 1900 100 0 0 {name=R7 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=2}
N 1900 70 1900 50 {lab=b_in}
C {devices/lab_pin.sym} 1900 50 0 1 {name=l27 lab=b_in}
N 1900 130 1900 150 {lab=c_in}
C {devices/lab_pin.sym} 1900 150 0 1 {name=l28 lab=c_in}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l29 lab=vss}
T {1 kohm as 2 x 2 k,
the mixer_core unit} 2040 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 1900 280 0 0 {name=R8 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=2}
N 1900 250 1900 230 {lab=b_qn}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l30 lab=b_qn}
N 1900 310 1900 330 {lab=c_qn}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l31 lab=c_qn}
C {devices/lab_pin.sym} 1880 280 0 0 {name=l32 lab=vss}
T {1 kohm as 2 x 2 k,
the mixer_core unit} 2040 250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -260 0 0 {name=C5 model=cap_mim_m3_1 W=27.78 L=27.78 MF=12 spiceprefix=X}
N 2640 -290 2640 -310 {lab=b_qp}
C {devices/lab_pin.sym} 2640 -310 0 1 {name=l33 lab=b_qp}
N 2640 -230 2640 -210 {lab=c_ip}
C {devices/lab_pin.sym} 2640 -210 0 1 {name=l34 lab=c_ip}
T {18.72 pF as 12 units
of 27.78 um, as 10 units
would pass 30 um} 2780 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -80 0 0 {name=C6 model=cap_mim_m3_1 W=27.78 L=27.78 MF=12 spiceprefix=X}
N 2640 -110 2640 -130 {lab=b_in}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l35 lab=b_in}
N 2640 -50 2640 -30 {lab=c_qp}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l36 lab=c_qp}
T {18.72 pF as 12 units
of 27.78 um, as 10 units
would pass 30 um} 2780 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 100 0 0 {name=C7 model=cap_mim_m3_1 W=27.78 L=27.78 MF=12 spiceprefix=X}
N 2640 70 2640 50 {lab=b_qn}
C {devices/lab_pin.sym} 2640 50 0 1 {name=l37 lab=b_qn}
N 2640 130 2640 150 {lab=c_in}
C {devices/lab_pin.sym} 2640 150 0 1 {name=l38 lab=c_in}
T {18.72 pF as 12 units
of 27.78 um, as 10 units
would pass 30 um} 2780 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 280 0 0 {name=C8 model=cap_mim_m3_1 W=27.78 L=27.78 MF=12 spiceprefix=X}
N 2640 250 2640 230 {lab=b_ip}
C {devices/lab_pin.sym} 2640 230 0 1 {name=l39 lab=b_ip}
N 2640 310 2640 330 {lab=c_qn}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l40 lab=c_qn}
T {18.72 pF as 12 units
of 27.78 um, as 10 units
would pass 30 um} 2780 250 0 0 0.22 0.22 {}
T {---- stage 4 ----------------------------------------} 3480 -440 0 0 0.3 0.3 {font=monospace}
T {1400 ohm, 20.67 pF: pole at 5.50 MHz} 3480 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -260 0 0 {name=R9 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=2}
N 3800 -290 3800 -310 {lab=c_ip}
C {devices/lab_pin.sym} 3800 -310 0 1 {name=l41 lab=c_ip}
N 3800 -230 3800 -210 {lab=d_ip}
C {devices/lab_pin.sym} 3800 -210 0 1 {name=l42 lab=d_ip}
C {devices/lab_pin.sym} 3780 -260 0 0 {name=l43 lab=vss}
T {1.4 kohm as 2 x 2.8 k,
the stage-2 unit} 3940 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -80 0 0 {name=R10 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=2}
N 3800 -110 3800 -130 {lab=c_qp}
C {devices/lab_pin.sym} 3800 -130 0 1 {name=l44 lab=c_qp}
N 3800 -50 3800 -30 {lab=d_qp}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l45 lab=d_qp}
C {devices/lab_pin.sym} 3780 -80 0 0 {name=l46 lab=vss}
T {1.4 kohm as 2 x 2.8 k,
the stage-2 unit} 3940 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 3800 100 0 0 {name=R11 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=2}
N 3800 70 3800 50 {lab=c_in}
C {devices/lab_pin.sym} 3800 50 0 1 {name=l47 lab=c_in}
N 3800 130 3800 150 {lab=d_in}
C {devices/lab_pin.sym} 3800 150 0 1 {name=l48 lab=d_in}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l49 lab=vss}
T {1.4 kohm as 2 x 2.8 k,
the stage-2 unit} 3940 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 3800 280 0 0 {name=R12 W=5.73 L=48.15 model=res_high_po spiceprefix=X mult=2}
N 3800 250 3800 230 {lab=c_qn}
C {devices/lab_pin.sym} 3800 230 0 1 {name=l50 lab=c_qn}
N 3800 310 3800 330 {lab=d_qn}
C {devices/lab_pin.sym} 3800 330 0 1 {name=l51 lab=d_qn}
C {devices/lab_pin.sym} 3780 280 0 0 {name=l52 lab=vss}
T {1.4 kohm as 2 x 2.8 k,
the stage-2 unit} 3940 250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4540 -260 0 0 {name=C9 model=cap_mim_m3_1 W=29.20 L=29.20 MF=12 spiceprefix=X}
N 4540 -290 4540 -310 {lab=c_qp}
C {devices/lab_pin.sym} 4540 -310 0 1 {name=l53 lab=c_qp}
N 4540 -230 4540 -210 {lab=d_ip}
C {devices/lab_pin.sym} 4540 -210 0 1 {name=l54 lab=d_ip}
T {20.67 pF as 12 units
of 29.20 um} 4680 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4540 -80 0 0 {name=C10 model=cap_mim_m3_1 W=29.20 L=29.20 MF=12 spiceprefix=X}
N 4540 -110 4540 -130 {lab=c_in}
C {devices/lab_pin.sym} 4540 -130 0 1 {name=l55 lab=c_in}
N 4540 -50 4540 -30 {lab=d_qp}
C {devices/lab_pin.sym} 4540 -30 0 1 {name=l56 lab=d_qp}
T {20.67 pF as 12 units
of 29.20 um} 4680 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4540 100 0 0 {name=C11 model=cap_mim_m3_1 W=29.20 L=29.20 MF=12 spiceprefix=X}
N 4540 70 4540 50 {lab=c_qn}
C {devices/lab_pin.sym} 4540 50 0 1 {name=l57 lab=c_qn}
N 4540 130 4540 150 {lab=d_in}
C {devices/lab_pin.sym} 4540 150 0 1 {name=l58 lab=d_in}
T {20.67 pF as 12 units
of 29.20 um} 4680 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4540 280 0 0 {name=C12 model=cap_mim_m3_1 W=29.20 L=29.20 MF=12 spiceprefix=X}
N 4540 250 4540 230 {lab=c_ip}
C {devices/lab_pin.sym} 4540 230 0 1 {name=l59 lab=c_ip}
N 4540 310 4540 330 {lab=d_qn}
C {devices/lab_pin.sym} 4540 330 0 1 {name=l60 lab=d_qn}
T {20.67 pF as 12 units
of 29.20 um} 4680 250 0 0 0.22 0.22 {}
T {---- stage 5 ----------------------------------------} 5380 -440 0 0 0.3 0.3 {font=monospace}
T {2000 ohm, 21.51 pF: pole at 3.70 MHz} 5380 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5700 -260 0 0 {name=R13 W=5.73 L=69.335 model=res_high_po spiceprefix=X mult=2}
N 5700 -290 5700 -310 {lab=d_ip}
C {devices/lab_pin.sym} 5700 -310 0 1 {name=l61 lab=d_ip}
N 5700 -230 5700 -210 {lab=oip}
C {devices/lab_pin.sym} 5700 -210 0 1 {name=l62 lab=oip}
C {devices/lab_pin.sym} 5680 -260 0 0 {name=l63 lab=vss}
T {2 kohm as 2 x 4 k} 5840 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 5700 -80 0 0 {name=R14 W=5.73 L=69.335 model=res_high_po spiceprefix=X mult=2}
N 5700 -110 5700 -130 {lab=d_qp}
C {devices/lab_pin.sym} 5700 -130 0 1 {name=l64 lab=d_qp}
N 5700 -50 5700 -30 {lab=oqp}
C {devices/lab_pin.sym} 5700 -30 0 1 {name=l65 lab=oqp}
C {devices/lab_pin.sym} 5680 -80 0 0 {name=l66 lab=vss}
T {2 kohm as 2 x 4 k} 5840 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 5700 100 0 0 {name=R15 W=5.73 L=69.335 model=res_high_po spiceprefix=X mult=2}
N 5700 70 5700 50 {lab=d_in}
C {devices/lab_pin.sym} 5700 50 0 1 {name=l67 lab=d_in}
N 5700 130 5700 150 {lab=oin}
C {devices/lab_pin.sym} 5700 150 0 1 {name=l68 lab=oin}
C {devices/lab_pin.sym} 5680 100 0 0 {name=l69 lab=vss}
T {2 kohm as 2 x 4 k} 5840 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 5700 280 0 0 {name=R16 W=5.73 L=69.335 model=res_high_po spiceprefix=X mult=2}
N 5700 250 5700 230 {lab=d_qn}
C {devices/lab_pin.sym} 5700 230 0 1 {name=l70 lab=d_qn}
N 5700 310 5700 330 {lab=oqn}
C {devices/lab_pin.sym} 5700 330 0 1 {name=l71 lab=oqn}
C {devices/lab_pin.sym} 5680 280 0 0 {name=l72 lab=vss}
T {2 kohm as 2 x 4 k} 5840 250 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6440 -260 0 0 {name=C13 model=cap_mim_m3_1 W=29.79 L=29.79 MF=12 spiceprefix=X}
N 6440 -290 6440 -310 {lab=d_qp}
C {devices/lab_pin.sym} 6440 -310 0 1 {name=l73 lab=d_qp}
N 6440 -230 6440 -210 {lab=oip}
C {devices/lab_pin.sym} 6440 -210 0 1 {name=l74 lab=oip}
T {21.51 pF as 12 units
of 29.79 um} 6580 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6440 -80 0 0 {name=C14 model=cap_mim_m3_1 W=29.79 L=29.79 MF=12 spiceprefix=X}
N 6440 -110 6440 -130 {lab=d_in}
C {devices/lab_pin.sym} 6440 -130 0 1 {name=l75 lab=d_in}
N 6440 -50 6440 -30 {lab=oqp}
C {devices/lab_pin.sym} 6440 -30 0 1 {name=l76 lab=oqp}
T {21.51 pF as 12 units
of 29.79 um} 6580 -110 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6440 100 0 0 {name=C15 model=cap_mim_m3_1 W=29.79 L=29.79 MF=12 spiceprefix=X}
N 6440 70 6440 50 {lab=d_qn}
C {devices/lab_pin.sym} 6440 50 0 1 {name=l77 lab=d_qn}
N 6440 130 6440 150 {lab=oin}
C {devices/lab_pin.sym} 6440 150 0 1 {name=l78 lab=oin}
T {21.51 pF as 12 units
of 29.79 um} 6580 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6440 280 0 0 {name=C16 model=cap_mim_m3_1 W=29.79 L=29.79 MF=12 spiceprefix=X}
N 6440 250 6440 230 {lab=d_ip}
C {devices/lab_pin.sym} 6440 230 0 1 {name=l79 lab=d_ip}
N 6440 310 6440 330 {lab=oqn}
C {devices/lab_pin.sym} 6440 330 0 1 {name=l80 lab=oqn}
T {21.51 pF as 12 units
of 29.79 um} 6580 250 0 0 0.22 0.22 {}
