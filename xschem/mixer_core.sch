v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 mixer_core.sch  --  double-quadrature passive mixer core
============================================================} -900 -1160 0 0 0.35 0.35 {font=monospace}
T {---- ports -------------------} -900 -1000 0 0 0.3 0.3 {font=monospace}
C {devices/ipin.sym} -800 -940 0 0 {name=p1 lab=i1p}
C {devices/ipin.sym} -800 -900 0 0 {name=p2 lab=q1p}
C {devices/ipin.sym} -800 -860 0 0 {name=p3 lab=i1n}
C {devices/ipin.sym} -800 -820 0 0 {name=p4 lab=q1n}
C {devices/ipin.sym} -800 -760 0 0 {name=p5 lab=lo_ip}
C {devices/ipin.sym} -800 -720 0 0 {name=p6 lab=lo_qp}
C {devices/ipin.sym} -800 -680 0 0 {name=p7 lab=lo_in}
C {devices/ipin.sym} -800 -640 0 0 {name=p8 lab=lo_qn}
C {devices/opin.sym} -680 -940 0 0 {name=p9 lab=i2p}
C {devices/opin.sym} -680 -900 0 0 {name=p10 lab=q2p}
C {devices/opin.sym} -680 -860 0 0 {name=p11 lab=i2n}
C {devices/opin.sym} -680 -820 0 0 {name=p12 lab=q2n}
C {devices/iopin.sym} -840 -580 0 0 {name=p13 lab=vss}
T {---- isolation resistors -----------------------------------------} -440 -1000 0 0 0.3 0.3 {font=monospace}
T {L 34.025 um sets 2 kohm per unit at 27 C by the kit head and body equations.} -440 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -360 -840 0 0 {name=R1 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N -360 -870 -360 -890 {lab=i1p}
C {devices/lab_pin.sym} -360 -890 0 1 {name=l14 lab=i1p}
N -360 -810 -360 -790 {lab=i1p_iquad}
C {devices/lab_pin.sym} -360 -790 0 1 {name=l15 lab=i1p_iquad}
C {devices/lab_pin.sym} -380 -840 0 0 {name=l16 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} -210 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 80 -840 0 0 {name=R2 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 80 -870 80 -890 {lab=q1p}
C {devices/lab_pin.sym} 80 -890 0 1 {name=l17 lab=q1p}
N 80 -810 80 -790 {lab=q1p_iquad}
C {devices/lab_pin.sym} 80 -790 0 1 {name=l18 lab=q1p_iquad}
C {devices/lab_pin.sym} 60 -840 0 0 {name=l19 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 230 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 520 -840 0 0 {name=R3 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 520 -870 520 -890 {lab=i1n}
C {devices/lab_pin.sym} 520 -890 0 1 {name=l20 lab=i1n}
N 520 -810 520 -790 {lab=i1n_iquad}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l21 lab=i1n_iquad}
C {devices/lab_pin.sym} 500 -840 0 0 {name=l22 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 670 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 960 -840 0 0 {name=R4 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 960 -870 960 -890 {lab=q1n}
C {devices/lab_pin.sym} 960 -890 0 1 {name=l23 lab=q1n}
N 960 -810 960 -790 {lab=q1n_iquad}
C {devices/lab_pin.sym} 960 -790 0 1 {name=l24 lab=q1n_iquad}
C {devices/lab_pin.sym} 940 -840 0 0 {name=l25 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 1110 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} -360 -660 0 0 {name=R5 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N -360 -690 -360 -710 {lab=i1p}
C {devices/lab_pin.sym} -360 -710 0 1 {name=l26 lab=i1p}
N -360 -630 -360 -610 {lab=i1p_qquad}
C {devices/lab_pin.sym} -360 -610 0 1 {name=l27 lab=i1p_qquad}
C {devices/lab_pin.sym} -380 -660 0 0 {name=l28 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} -210 -680 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 80 -660 0 0 {name=R6 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 80 -690 80 -710 {lab=q1p}
C {devices/lab_pin.sym} 80 -710 0 1 {name=l29 lab=q1p}
N 80 -630 80 -610 {lab=q1p_qquad}
C {devices/lab_pin.sym} 80 -610 0 1 {name=l30 lab=q1p_qquad}
C {devices/lab_pin.sym} 60 -660 0 0 {name=l31 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 230 -680 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 520 -660 0 0 {name=R7 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 520 -690 520 -710 {lab=i1n}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l32 lab=i1n}
N 520 -630 520 -610 {lab=i1n_qquad}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l33 lab=i1n_qquad}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l34 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 670 -680 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 960 -660 0 0 {name=R8 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 960 -690 960 -710 {lab=q1n}
C {devices/lab_pin.sym} 960 -710 0 1 {name=l35 lab=q1n}
N 960 -630 960 -610 {lab=q1n_qquad}
C {devices/lab_pin.sym} 960 -610 0 1 {name=l36 lab=q1n_qquad}
C {devices/lab_pin.sym} 940 -660 0 0 {name=l37 lab=vss}
T {500 ohm as 4 x 2k,
sigma near 0.1%} 1110 -680 0 0 0.22 0.22 {}
T {---- switches ----------------------------------------------------} -440 -560 0 0 0.3 0.3 {font=monospace}
T {Fingers of 7.5 um, an even count, so the outer strips belong to one terminal and can be shared in the array.} -440 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -400 0 0 {name=M1 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 -430 -360 -450 {lab=i1p_iquad}
C {devices/lab_pin.sym} -360 -450 0 1 {name=l38 lab=i1p_iquad}
N -360 -370 -360 -350 {lab=mixer_ip}
C {devices/lab_pin.sym} -360 -350 0 1 {name=l39 lab=mixer_ip}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l40 lab=lo_ip}
C {devices/lab_pin.sym} -360 -400 0 1 {name=l41 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} -230 -430 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -400 0 0 {name=M2 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -430 80 -450 {lab=i1n_iquad}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l42 lab=i1n_iquad}
N 80 -370 80 -350 {lab=mixer_ip}
C {devices/lab_pin.sym} 80 -350 0 1 {name=l43 lab=mixer_ip}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l44 lab=lo_in}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l45 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 210 -430 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M3 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -430 520 -450 {lab=q1p_iquad}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l46 lab=q1p_iquad}
N 520 -370 520 -350 {lab=mixer_ip}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l47 lab=mixer_ip}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l48 lab=lo_qp}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l49 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 650 -430 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -400 0 0 {name=M4 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 -430 960 -450 {lab=q1n_iquad}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l50 lab=q1n_iquad}
N 960 -370 960 -350 {lab=mixer_ip}
C {devices/lab_pin.sym} 960 -350 0 1 {name=l51 lab=mixer_ip}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l52 lab=lo_qn}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l53 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 1090 -430 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -200 0 0 {name=M5 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 -230 -360 -250 {lab=i1n_iquad}
C {devices/lab_pin.sym} -360 -250 0 1 {name=l54 lab=i1n_iquad}
N -360 -170 -360 -150 {lab=mixer_in}
C {devices/lab_pin.sym} -360 -150 0 1 {name=l55 lab=mixer_in}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l56 lab=lo_ip}
C {devices/lab_pin.sym} -360 -200 0 1 {name=l57 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} -230 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -200 0 0 {name=M6 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -230 80 -250 {lab=i1p_iquad}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l58 lab=i1p_iquad}
N 80 -170 80 -150 {lab=mixer_in}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l59 lab=mixer_in}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l60 lab=lo_in}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l61 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 210 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M7 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -230 520 -250 {lab=q1n_iquad}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l62 lab=q1n_iquad}
N 520 -170 520 -150 {lab=mixer_in}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l63 lab=mixer_in}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l64 lab=lo_qp}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l65 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 650 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=M8 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 -230 960 -250 {lab=q1p_iquad}
C {devices/lab_pin.sym} 960 -250 0 1 {name=l66 lab=q1p_iquad}
N 960 -170 960 -150 {lab=mixer_in}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l67 lab=mixer_in}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l68 lab=lo_qn}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l69 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 1090 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 0 0 0 {name=M9 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 -30 -360 -50 {lab=q1p_qquad}
C {devices/lab_pin.sym} -360 -50 0 1 {name=l70 lab=q1p_qquad}
N -360 30 -360 50 {lab=mixer_qp}
C {devices/lab_pin.sym} -360 50 0 1 {name=l71 lab=mixer_qp}
C {devices/lab_pin.sym} -400 0 0 0 {name=l72 lab=lo_ip}
C {devices/lab_pin.sym} -360 0 0 1 {name=l73 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} -230 -30 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 0 0 0 {name=M10 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -30 80 -50 {lab=q1n_qquad}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l74 lab=q1n_qquad}
N 80 30 80 50 {lab=mixer_qp}
C {devices/lab_pin.sym} 80 50 0 1 {name=l75 lab=mixer_qp}
C {devices/lab_pin.sym} 40 0 0 0 {name=l76 lab=lo_in}
C {devices/lab_pin.sym} 80 0 0 1 {name=l77 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 210 -30 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M11 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -30 520 -50 {lab=i1n_qquad}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l78 lab=i1n_qquad}
N 520 30 520 50 {lab=mixer_qp}
C {devices/lab_pin.sym} 520 50 0 1 {name=l79 lab=mixer_qp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l80 lab=lo_qp}
C {devices/lab_pin.sym} 520 0 0 1 {name=l81 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 650 -30 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M12 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 -30 960 -50 {lab=i1p_qquad}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l82 lab=i1p_qquad}
N 960 30 960 50 {lab=mixer_qp}
C {devices/lab_pin.sym} 960 50 0 1 {name=l83 lab=mixer_qp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l84 lab=lo_qn}
C {devices/lab_pin.sym} 960 0 0 1 {name=l85 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 1090 -30 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 200 0 0 {name=M13 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -360 170 -360 150 {lab=q1n_qquad}
C {devices/lab_pin.sym} -360 150 0 1 {name=l86 lab=q1n_qquad}
N -360 230 -360 250 {lab=mixer_qn}
C {devices/lab_pin.sym} -360 250 0 1 {name=l87 lab=mixer_qn}
C {devices/lab_pin.sym} -400 200 0 0 {name=l88 lab=lo_ip}
C {devices/lab_pin.sym} -360 200 0 1 {name=l89 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} -230 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 200 0 0 {name=M14 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 170 80 150 {lab=q1p_qquad}
C {devices/lab_pin.sym} 80 150 0 1 {name=l90 lab=q1p_qquad}
N 80 230 80 250 {lab=mixer_qn}
C {devices/lab_pin.sym} 80 250 0 1 {name=l91 lab=mixer_qn}
C {devices/lab_pin.sym} 40 200 0 0 {name=l92 lab=lo_in}
C {devices/lab_pin.sym} 80 200 0 1 {name=l93 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 210 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M15 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 170 520 150 {lab=i1p_qquad}
C {devices/lab_pin.sym} 520 150 0 1 {name=l94 lab=i1p_qquad}
N 520 230 520 250 {lab=mixer_qn}
C {devices/lab_pin.sym} 520 250 0 1 {name=l95 lab=mixer_qn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l96 lab=lo_qp}
C {devices/lab_pin.sym} 520 200 0 1 {name=l97 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 650 170 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=M16 L=0.15 W=150 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 170 960 150 {lab=i1n_qquad}
C {devices/lab_pin.sym} 960 150 0 1 {name=l98 lab=i1n_qquad}
N 960 230 960 250 {lab=mixer_qn}
C {devices/lab_pin.sym} 960 250 0 1 {name=l99 lab=mixer_qn}
C {devices/lab_pin.sym} 920 200 0 0 {name=l100 lab=lo_qn}
C {devices/lab_pin.sym} 960 200 0 1 {name=l101 lab=vss}
T {W 150: Ron 10 to 17 ohm,
2 to 3.4% of the
500 ohm padding} 1090 170 0 0 0.22 0.22 {}
T {---- IF2 polyphase stage 1 ---------------------------------------} -440 380 0 0 0.3 0.3 {font=monospace}
T {Pole 1/(2 pi 500 ohm 16.3 pF) = 19.5 MHz, the highest of the IF2 filter.} -440 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -360 540 0 0 {name=R9 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N -360 510 -360 490 {lab=mixer_ip}
C {devices/lab_pin.sym} -360 490 0 1 {name=l102 lab=mixer_ip}
N -360 570 -360 590 {lab=i2p}
C {devices/lab_pin.sym} -360 590 0 1 {name=l103 lab=i2p}
C {devices/lab_pin.sym} -380 540 0 0 {name=l104 lab=vss}
T {500 ohm as 4 x 2k} -210 520 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 80 540 0 0 {name=R10 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 80 510 80 490 {lab=mixer_qp}
C {devices/lab_pin.sym} 80 490 0 1 {name=l105 lab=mixer_qp}
N 80 570 80 590 {lab=q2p}
C {devices/lab_pin.sym} 80 590 0 1 {name=l106 lab=q2p}
C {devices/lab_pin.sym} 60 540 0 0 {name=l107 lab=vss}
T {500 ohm as 4 x 2k} 230 520 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 520 540 0 0 {name=R11 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 520 510 520 490 {lab=mixer_in}
C {devices/lab_pin.sym} 520 490 0 1 {name=l108 lab=mixer_in}
N 520 570 520 590 {lab=i2n}
C {devices/lab_pin.sym} 520 590 0 1 {name=l109 lab=i2n}
C {devices/lab_pin.sym} 500 540 0 0 {name=l110 lab=vss}
T {500 ohm as 4 x 2k} 670 520 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 960 540 0 0 {name=R12 W=5.73 L=34.025 model=res_high_po spiceprefix=X mult=4}
N 960 510 960 490 {lab=mixer_qn}
C {devices/lab_pin.sym} 960 490 0 1 {name=l111 lab=mixer_qn}
N 960 570 960 590 {lab=q2n}
C {devices/lab_pin.sym} 960 590 0 1 {name=l112 lab=q2n}
C {devices/lab_pin.sym} 940 540 0 0 {name=l113 lab=vss}
T {500 ohm as 4 x 2k} 1110 520 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 720 0 0 {name=C1 model=cap_mim_m3_1 W=29.94 L=29.94 MF=9 spiceprefix=X}
N -280 690 -280 670 {lab=mixer_qp}
C {devices/lab_pin.sym} -280 670 0 1 {name=l114 lab=mixer_qp}
N -280 750 -280 770 {lab=i2p}
C {devices/lab_pin.sym} -280 770 0 1 {name=l115 lab=i2p}
T {16.3 pF as 9 units
of 29.94 um, under
the 30 um limit} -130 690 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 720 0 0 {name=C2 model=cap_mim_m3_1 W=29.94 L=29.94 MF=9 spiceprefix=X}
N 160 690 160 670 {lab=mixer_in}
C {devices/lab_pin.sym} 160 670 0 1 {name=l116 lab=mixer_in}
N 160 750 160 770 {lab=q2p}
C {devices/lab_pin.sym} 160 770 0 1 {name=l117 lab=q2p}
T {16.3 pF as 9 units
of 29.94 um, under
the 30 um limit} 310 690 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=C3 model=cap_mim_m3_1 W=29.94 L=29.94 MF=9 spiceprefix=X}
N 600 690 600 670 {lab=mixer_qn}
C {devices/lab_pin.sym} 600 670 0 1 {name=l118 lab=mixer_qn}
N 600 750 600 770 {lab=i2n}
C {devices/lab_pin.sym} 600 770 0 1 {name=l119 lab=i2n}
T {16.3 pF as 9 units
of 29.94 um, under
the 30 um limit} 750 690 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 720 0 0 {name=C4 model=cap_mim_m3_1 W=29.94 L=29.94 MF=9 spiceprefix=X}
N 1040 690 1040 670 {lab=mixer_ip}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l120 lab=mixer_ip}
N 1040 750 1040 770 {lab=q2n}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l121 lab=q2n}
T {16.3 pF as 9 units
of 29.94 um, under
the 30 um limit} 1190 690 0 0 0.22 0.22 {}
T {---- hold capacitors ----------------------------------------------} -440 900 0 0 0.3 0.3 {font=monospace}
T {Each switch node carries 10 pF to vss. With the two 500 ohm isolation
resistors that are on at any instant it forms a 64 MHz pole, which keeps
the 4 x LO switching products off the IF2 amplifier.} -440 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1120 0 0 {name=C5 model=cap_mim_m3_1 W=28.72 L=28.72 MF=6 spiceprefix=X}
N -280 1090 -280 1070 {lab=mixer_ip}
C {devices/lab_pin.sym} -280 1070 0 1 {name=l200 lab=mixer_ip}
N -280 1150 -280 1170 {lab=vss}
C {devices/lab_pin.sym} -280 1170 0 1 {name=l201 lab=vss}
T {10 pF as 6 units
of 28.72 um} -130 1090 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1120 0 0 {name=C6 model=cap_mim_m3_1 W=28.72 L=28.72 MF=6 spiceprefix=X}
N 160 1090 160 1070 {lab=mixer_qp}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l202 lab=mixer_qp}
N 160 1150 160 1170 {lab=vss}
C {devices/lab_pin.sym} 160 1170 0 1 {name=l203 lab=vss}
T {10 pF as 6 units
of 28.72 um} 310 1090 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1120 0 0 {name=C7 model=cap_mim_m3_1 W=28.72 L=28.72 MF=6 spiceprefix=X}
N 600 1090 600 1070 {lab=mixer_in}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l204 lab=mixer_in}
N 600 1150 600 1170 {lab=vss}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l205 lab=vss}
T {10 pF as 6 units
of 28.72 um} 750 1090 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1120 0 0 {name=C8 model=cap_mim_m3_1 W=28.72 L=28.72 MF=6 spiceprefix=X}
N 1040 1090 1040 1070 {lab=mixer_qn}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l206 lab=mixer_qn}
N 1040 1150 1040 1170 {lab=vss}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l207 lab=vss}
T {10 pF as 6 units
of 28.72 um} 1190 1090 0 0 0.22 0.22 {}
