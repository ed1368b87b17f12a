v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 if2_amp.sch  --  IF2 amplifier with source followers
==============================================================} -40 -1240 0 0 0.45 0.45 {}
C {devices/iopin.sym} -40 -1080 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -40 -1040 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -1000 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -40 -960 0 0 {name=p4 lab=ngate}
C {devices/ipin.sym} -40 -920 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -40 -880 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -40 -840 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -40 -800 0 0 {name=p8 lab=outn}
T {---- inp side, drives outn -----------------------------------} 260 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -780 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {14.5 pF coupling, large against the
millered gate, so little signal is lost,
bottom plate on the driven input} 410 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 320 -560 0 0 {name=R1
W=0.35
L=106.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l5 sig_type=std_logic lab=vss}
T {100 kohm from ngate, 1.45 us. Its noise
current falls as the resistance grows.} 430 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=M1
L=0.5
W=400
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l6 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l9 sig_type=std_logic lab=gate_p}
T {half the tail current, 0.25 mA
W 400 for input noise, flicker included} 1150 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -780 0 0 {name=R3
W=5.73
L=34.02
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l11 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 kohm for the output gain
and the follower headroom} 1130 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -580 0 0 {name=M3
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -610 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -580 0 0 {name=l16 sig_type=std_logic lab=load_p}
T {0.14 mA, low output resistance} 1850 -592 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -380 0 0 {name=M5
L=0.5
W=35
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l20 sig_type=std_logic lab=nbias}
T {3.5 x M1 of bias_gm for 0.14 mA} 1850 -392 0 0 0.3 0.3 {}
T {---- inn side, drives outp -----------------------------------} 2460 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -780 2 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -810 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2500 -750 0 0 {name=l22 sig_type=std_logic lab=gate_n}
T {14.5 pF coupling, large against the
millered gate, so little signal is lost,
bottom plate on the driven input} 2610 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -560 0 0 {name=R2
W=0.35
L=106.57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -590 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2520 -530 0 0 {name=l24 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2500 -560 0 0 {name=l25 sig_type=std_logic lab=vss}
T {100 kohm from ngate, 1.45 us. Its noise
current falls as the resistance grows.} 2630 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=M2
L=0.5
W=400
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l26 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3220 -380 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 -380 0 0 {name=l29 sig_type=std_logic lab=gate_n}
T {half the tail current, 0.25 mA
W 400 for input noise, flicker included} 3350 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -780 0 0 {name=R4
W=5.73
L=34.02
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3220 -810 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 -750 0 0 {name=l31 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 3200 -780 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 kohm for the output gain
and the follower headroom} 3330 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -580 0 0 {name=M4
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -610 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 -550 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3920 -580 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -580 0 0 {name=l36 sig_type=std_logic lab=load_n}
T {0.14 mA, low output resistance} 4050 -592 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -380 0 0 {name=M6
L=0.5
W=35
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -410 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3920 -350 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -380 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -380 0 0 {name=l40 sig_type=std_logic lab=nbias}
T {3.5 x M1 of bias_gm for 0.14 mA} 4050 -392 0 0 0.3 0.3 {}
T {---- tail ---------------------------------------------------} 1700 -120 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M7
L=0.5
W=130
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l44 sig_type=std_logic lab=nbias}
T {5.2 x M1 of bias_gm, 0.51 mA.
One tail, so common mode on the
gates does not reach the gain.} 1950 48 0 0 0.3 0.3 {}
