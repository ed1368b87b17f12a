v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 if2_pre.sch  --  IF2 pre-amplifier, degenerated CS pair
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
T {14.5 pF with the 10 kohm bias, 145 ns,
settles the 0.5 V LO restart step,
bottom plate on the driven input} 410 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 320 -560 0 0 {name=R1
W=5.73
L=175.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l4 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l5 sig_type=std_logic lab=vss}
T {10 kohm from ngate, one wide unit:
at W 0.69 its 0.6% mismatch was a
leading image term} 430 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=M1
L=1
W=200
nf=40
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
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l6 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l7 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l9 sig_type=std_logic lab=gate_p}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 1150 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -780 0 0 {name=R3
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 1130 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -180 0 0 {name=R5
W=5.73
L=12.85
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l13 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l15 sig_type=std_logic lab=vss}
T {67 ohm as twelve 800 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C.
Longer units dilute the contact heads' mismatch.} 1130 -192 0 0 0.3 0.3 {}
T {---- inn side, drives outp -----------------------------------} 2460 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -780 2 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -810 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2500 -750 0 0 {name=l17 sig_type=std_logic lab=gate_n}
T {14.5 pF with the 10 kohm bias, 145 ns,
settles the 0.5 V LO restart step,
bottom plate on the driven input} 2610 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -560 0 0 {name=R2
W=5.73
L=175.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -590 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2520 -530 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2500 -560 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 kohm from ngate, one wide unit:
at W 0.69 its 0.6% mismatch was a
leading image term} 2630 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=M2
L=1
W=200
nf=40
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
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=l22 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 3220 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 -380 0 0 {name=l24 sig_type=std_logic lab=gate_n}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 3350 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -780 0 0 {name=R4
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3220 -810 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 -750 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3200 -780 0 0 {name=l27 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 3330 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -180 0 0 {name=R6
W=5.73
L=12.85
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 3220 -210 0 0 {name=l28 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 3220 -150 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3200 -180 0 0 {name=l30 sig_type=std_logic lab=vss}
T {67 ohm as twelve 800 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C.
Longer units dilute the contact heads' mismatch.} 3330 -192 0 0 0.3 0.3 {}
T {---- tail ---------------------------------------------------} 1700 -120 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M3
L=3
W=525
nf=105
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l34 sig_type=std_logic lab=nbias}
T {0.75 mA at tt. L = 3 for the I/Q gain match:
at a fixed current the tail's mismatch falls as 1/L,
about 0.09% sigma against 0.46% at L = 0.5.
One tail, so common mode on the
gates does not reach the gain.} 1950 48 0 0 0.3 0.3 {}
