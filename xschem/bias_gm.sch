v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 bias_gm.sch  --  constant-gm reference, start-up and cascode bias
==============================================================} -40 -1240 0 0 0.45 0.45 {}
C {devices/iopin.sym} -40 -1080 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -40 -1040 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -40 -1000 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -40 -960 0 0 {name=p4 lab=ncas}
C {devices/opin.sym} -40 -920 0 0 {name=p5 lab=ngate}
T {---- reference core ------------------------------------------} 260 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=M3
L=1
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -780 0 0 {name=l4 sig_type=std_logic lab=pgate}
T {L = 1 holds gm x Rs within 3% over corners} 550 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -780 0 0 {name=M4
L=1
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -810 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 -780 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 -780 0 0 {name=l8 sig_type=std_logic lab=pgate}
T {copy of M3} 1250 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -580 0 0 {name=M2
L=0.5
W=100
nf=20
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
C {devices/lab_pin.sym} 420 -610 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l10 sig_type=std_logic lab=rsource}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l12 sig_type=std_logic lab=nbias}
T {4 x M1, so gm(M1) = 1/Rs} 550 -592 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 420 -400 0 0 {name=R1
W=5.73
L=11.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l13 sig_type=std_logic lab=rsource}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Rs of 0.71 kohm sets 97 uA at tt} 530 -412 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 0 {name=M1
L=0.5
W=25
nf=5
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
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l19 sig_type=std_logic lab=nbias}
T {nbias diode, 5 um fingers like every mirror
unit current 3.9 uA per um of W at tt} 1250 -592 0 0 0.3 0.3 {}
T {---- cascode gate --------------------------------------------} 1760 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -780 0 0 {name=M5
L=1
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -810 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1920 -780 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l23 sig_type=std_logic lab=pgate}
T {half of M3, 49 uA into the stack} 2050 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -580 0 0 {name=M6
L=0.5
W=15
nf=3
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
C {devices/lab_pin.sym} 1920 -610 0 1 {name=l24 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l25 sig_type=std_logic lab=casfoot}
C {devices/lab_pin.sym} 1920 -580 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -580 0 0 {name=l27 sig_type=std_logic lab=ncas}
T {density of the if1_amp cascodes} 2050 -592 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -400 0 0 {name=R2
W=0.69
L=18.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l28 sig_type=std_logic lab=casfoot}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {9.1 kohm keeps the if1_amp input devices 100 mV
out of triode on two -20 dBm tones at ss_cold} 2030 -412 0 0 0.3 0.3 {}
T {---- start-up ------------------------------------------------} 260 -200 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M7
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l32 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l34 sig_type=std_logic lab=vss}
T {L = 20 limits the standing start-up
current to 0.3 to 0.8 uA} 550 -72 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M8
L=0.5
W=5
nf=1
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l35 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 140 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 140 0 0 {name=l38 sig_type=std_logic lab=nbias}
T {one unit of 19 uA (tt) overpowers M7} 550 128 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=M9
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 1120 10 0 1 {name=l39 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l42 sig_type=std_logic lab=kick}
T {off once kick falls below nbias} 1250 28 0 0 0.3 0.3 {}
T {---- decoupling ----------------------------------------------} 1760 -200 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -90 0 0 {name=l43 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l44 sig_type=std_logic lab=vss}
T {14.5 pF holds ncas against the signal
coupled in through the cascodes} 2010 -72 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 140 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 110 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l46 sig_type=std_logic lab=vss}
T {14.5 pF, the same for the mirror gates} 2010 128 0 0 0.3 0.3 {}
T {---- IF2 gate bias --------------------------------------------} 2760 -920 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -780 0 0 {name=M10
L=1
W=180
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -810 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 -750 0 1 {name=l48 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2920 -780 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2880 -780 0 0 {name=l50 sig_type=std_logic lab=pgate}
T {1.8 x M5, 90 uA, so the line takes
the if2_pre coupling charge of an LO restart} 3050 -792 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -580 0 0 {name=M11
L=0.5
W=30
nf=6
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
C {devices/lab_pin.sym} 2920 -610 0 1 {name=l51 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l52 sig_type=std_logic lab=gatefoot}
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -580 0 0 {name=l54 sig_type=std_logic lab=ngate}
T {density of M6} 3050 -592 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2920 -400 0 0 {name=R3
W=0.69
L=51.96
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2920 -430 0 0 {name=l55 sig_type=std_logic lab=gatefoot}
C {devices/lab_pin.sym} 2920 -370 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 -400 0 0 {name=l57 sig_type=std_logic lab=vss}
T {6 x 25 kohm sets the IF2 gates 0.1 V under ncas,
so the if2_pre pair and tail both keep
150 mV or more out of triode at every corner} 3030 -412 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -60 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -90 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l59 sig_type=std_logic lab=vss}
T {14.5 pF, the I and Q gate resistors
of the IF2 cells meet on this line} 3010 -72 0 0 0.3 0.3 {}
