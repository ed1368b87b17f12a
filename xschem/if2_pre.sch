v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 if2_pre.sch  --  I and Q IF2 pre-amplifiers, degenerated CS pairs
==============================================================} -40 -1240 0 0 0.45 0.45 {}
C {devices/iopin.sym} -40 -1080 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -40 -1040 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -1000 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -40 -960 0 0 {name=p4 lab=ngate}
C {devices/ipin.sym} -40 -920 0 0 {name=p5 lab=ip}
C {devices/ipin.sym} -40 -880 0 0 {name=p6 lab=qp}
C {devices/ipin.sym} -40 -840 0 0 {name=p7 lab=in}
C {devices/ipin.sym} -40 -800 0 0 {name=p8 lab=qn}
C {devices/opin.sym} -40 -760 0 0 {name=p9 lab=oip}
C {devices/opin.sym} -40 -720 0 0 {name=p10 lab=oqp}
C {devices/opin.sym} -40 -680 0 0 {name=p11 lab=oin}
C {devices/opin.sym} -40 -640 0 0 {name=p12 lab=oqn}
T {Element numbers follow the phase order ip, qp, in, qn: M1 to M4,
coupling C1 to C4, gate bias R1 to R4, loads R5 to R8 and
degeneration R9 to R12 each belong to the side of M1 to M4.
M5 and M6 are the I and Q tails.} -40 -560 0 0 0.3 0.3 {}
T {==== I half ====================================================} 260 -1040 0 0 0.45 0.45 {layer=4}
T {==== Q half ====================================================} 4860 -1040 0 0 0.45 0.45 {layer=4}
T {---- ip side, drives oin ------------------------------------} 260 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -780 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l1 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l2 sig_type=std_logic lab=gate_ip}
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
C {devices/lab_pin.sym} 320 -530 0 0 {name=l4 sig_type=std_logic lab=gate_ip}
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
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l6 sig_type=std_logic lab=oin}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l7 sig_type=std_logic lab=source_ip}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l9 sig_type=std_logic lab=gate_ip}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 1150 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -780 0 0 {name=R5
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l11 sig_type=std_logic lab=oin}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 1130 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -180 0 0 {name=R9
W=5.73
L=7.19
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l13 sig_type=std_logic lab=source_ip}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l14 sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l15 sig_type=std_logic lab=vss}
T {40 ohm as twelve 480 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C
with the drawn filter's wiring behind it.} 1130 -192 0 0 0.3 0.3 {}
T {---- in side, drives oip ------------------------------------} 2460 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -780 2 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -810 0 0 {name=l16 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2500 -750 0 0 {name=l17 sig_type=std_logic lab=gate_in}
T {14.5 pF with the 10 kohm bias, 145 ns,
settles the 0.5 V LO restart step,
bottom plate on the driven input} 2610 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -560 0 0 {name=R3
W=5.73
L=175.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -590 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2520 -530 0 0 {name=l19 sig_type=std_logic lab=gate_in}
C {devices/lab_pin.sym} 2500 -560 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 kohm from ngate, one wide unit:
at W 0.69 its 0.6% mismatch was a
leading image term} 2630 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=M3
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
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l21 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=l22 sig_type=std_logic lab=source_in}
C {devices/lab_pin.sym} 3220 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 -380 0 0 {name=l24 sig_type=std_logic lab=gate_in}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 3350 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -780 0 0 {name=R7
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3220 -810 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 -750 0 0 {name=l26 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 3200 -780 0 0 {name=l27 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 3330 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -180 0 0 {name=R11
W=5.73
L=7.19
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 3220 -210 0 0 {name=l28 sig_type=std_logic lab=source_in}
C {devices/lab_pin.sym} 3220 -150 0 0 {name=l29 sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 3200 -180 0 0 {name=l30 sig_type=std_logic lab=vss}
T {40 ohm as twelve 480 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C
with the drawn filter's wiring behind it.} 3330 -192 0 0 0.3 0.3 {}
T {---- qp side, drives oqn ------------------------------------} 4860 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -780 2 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -810 0 0 {name=l31 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 4900 -750 0 0 {name=l32 sig_type=std_logic lab=gate_qp}
T {14.5 pF with the 10 kohm bias, 145 ns,
settles the 0.5 V LO restart step,
bottom plate on the driven input} 5010 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4920 -560 0 0 {name=R2
W=5.73
L=175.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4920 -590 0 0 {name=l33 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4920 -530 0 0 {name=l34 sig_type=std_logic lab=gate_qp}
C {devices/lab_pin.sym} 4900 -560 0 0 {name=l35 sig_type=std_logic lab=vss}
T {10 kohm from ngate, one wide unit:
at W 0.69 its 0.6% mismatch was a
leading image term} 5030 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -380 0 0 {name=M2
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
C {devices/lab_pin.sym} 5620 -410 0 1 {name=l36 sig_type=std_logic lab=oqn}
C {devices/lab_pin.sym} 5620 -350 0 1 {name=l37 sig_type=std_logic lab=source_qp}
C {devices/lab_pin.sym} 5620 -380 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5580 -380 0 0 {name=l39 sig_type=std_logic lab=gate_qp}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 5750 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5620 -780 0 0 {name=R6
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 5620 -810 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5620 -750 0 0 {name=l41 sig_type=std_logic lab=oqn}
C {devices/lab_pin.sym} 5600 -780 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 5730 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5620 -180 0 0 {name=R10
W=5.73
L=7.19
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 5620 -210 0 0 {name=l43 sig_type=std_logic lab=source_qp}
C {devices/lab_pin.sym} 5620 -150 0 0 {name=l44 sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 5600 -180 0 0 {name=l45 sig_type=std_logic lab=vss}
T {40 ohm as twelve 480 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C
with the drawn filter's wiring behind it.} 5730 -192 0 0 0.3 0.3 {}
T {---- qn side, drives oqp ------------------------------------} 7060 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7100 -780 2 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 7100 -810 0 0 {name=l46 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 7100 -750 0 0 {name=l47 sig_type=std_logic lab=gate_qn}
T {14.5 pF with the 10 kohm bias, 145 ns,
settles the 0.5 V LO restart step,
bottom plate on the driven input} 7210 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 7120 -560 0 0 {name=R4
W=5.73
L=175.27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7120 -590 0 0 {name=l48 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 7120 -530 0 0 {name=l49 sig_type=std_logic lab=gate_qn}
C {devices/lab_pin.sym} 7100 -560 0 0 {name=l50 sig_type=std_logic lab=vss}
T {10 kohm from ngate, one wide unit:
at W 0.69 its 0.6% mismatch was a
leading image term} 7230 -572 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 -380 0 0 {name=M4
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
C {devices/lab_pin.sym} 7820 -410 0 1 {name=l51 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 7820 -350 0 1 {name=l52 sig_type=std_logic lab=source_qn}
C {devices/lab_pin.sym} 7820 -380 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7780 -380 0 0 {name=l54 sig_type=std_logic lab=gate_qn}
T {W L = 200 um2 for 0.5% I/Q gain match
L = 1 for flicker noise at 10 MHz} 7950 -392 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 7820 -780 0 0 {name=R8
W=5.73
L=62.27
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 7820 -810 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7820 -750 0 0 {name=l56 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 7800 -780 0 0 {name=l57 sig_type=std_logic lab=vss}
T {1.8 kohm, the source of IF2 stage 2,
two 3.6 kohm units, 714 um2 for the I/Q match} 7930 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 7820 -180 0 0 {name=R12
W=5.73
L=7.19
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 7820 -210 0 0 {name=l58 sig_type=std_logic lab=source_qn}
C {devices/lab_pin.sym} 7820 -150 0 0 {name=l59 sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 7800 -180 0 0 {name=l60 sig_type=std_logic lab=vss}
T {40 ohm as twelve 480 ohm units, degeneration
for the IIP3 share, light enough that the
gain holds the noise at ss, 1.62 V, 105 C
with the drawn filter's wiring behind it.} 7930 -192 0 0 0.3 0.3 {}
T {---- I tail ---------------------------------------------------} 1700 -120 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M5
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l61 sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l64 sig_type=std_logic lab=nbias}
T {0.75 mA at tt. L = 3 for the I/Q gain match:
at a fixed current the tail's mismatch falls as 1/L,
about 0.09% sigma against 0.46% at L = 0.5.
One tail per half, so common mode on the
gates does not reach the gain.} 1950 48 0 0 0.3 0.3 {}
T {---- Q tail ---------------------------------------------------} 6300 -120 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 6400 60 0 0 {name=M6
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
C {devices/lab_pin.sym} 6420 30 0 1 {name=l65 sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 6420 90 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 60 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6380 60 0 0 {name=l68 sig_type=std_logic lab=nbias}
T {0.75 mA at tt. L = 3 for the I/Q gain match:
at a fixed current the tail's mismatch falls as 1/L,
about 0.09% sigma against 0.46% at L = 0.5.
One tail per half, so common mode on the
gates does not reach the gain.} 6550 48 0 0 0.3 0.3 {}
