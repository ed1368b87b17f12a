v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 lo_drv.sch  --  tapered inverter chain for one LO phase
============================================================} -640 -640 0 0 0.35 0.35 {font=monospace}
T {---- ports -------------------} -640 -480 0 0 0.3 0.3 {font=monospace}
C {devices/iopin.sym} -580 -420 0 0 {name=p1 lab=vddlo}
C {devices/iopin.sym} -580 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -340 0 0 {name=p3 lab=in}
C {devices/opin.sym} -500 -300 0 0 {name=p4 lab=out}
T {---- inverters -------------------------------} -200 -480 0 0 0.3 0.3 {font=monospace}
C {devices/lab_pin.sym} -200 -420 0 0 {name=l5 lab=vddlo}
N -200 -420 -100 -420 {lab=vddlo}
N -100 -420 280 -420 {lab=vddlo}
N 280 -420 660 -420 {lab=vddlo}
N 660 -420 1040 -420 {lab=vddlo}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l6 lab=vss}
N -200 -20 -100 -20 {lab=vss}
N -100 -20 280 -20 {lab=vss}
N 280 -20 660 -20 {lab=vss}
N 660 -20 1040 -20 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MP1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -140 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 -330 -100 -420 {lab=vddlo}
N -100 -110 -100 -20 {lab=vss}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l7 lab=vddlo}
C {devices/lab_pin.sym} -100 -140 0 1 {name=l8 lab=vss}
N -140 -300 -140 -220 {lab=in}
N -140 -220 -140 -140 {lab=in}
N -100 -270 -100 -220 {lab=stage1}
N -100 -220 -100 -170 {lab=stage1}
N -200 -220 -140 -220 {lab=in}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l9 lab=in}
N -100 -220 90 -220 {lab=stage1}
N 90 -220 240 -220 {lab=stage1}
C {devices/lab_pin.sym} 90 -220 0 1 {name=l10 lab=stage1}
T {P 6: input near
10 fF for the
LO source} 10 -330 0 0 0.22 0.22 {}
T {N 2: P/N of 3
for even edges} 10 -170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=MP2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -330 280 -420 {lab=vddlo}
N 280 -110 280 -20 {lab=vss}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l11 lab=vddlo}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l12 lab=vss}
N 240 -300 240 -220 {lab=stage1}
N 240 -220 240 -140 {lab=stage1}
N 280 -270 280 -220 {lab=stage2}
N 280 -220 280 -170 {lab=stage2}
N 280 -220 470 -220 {lab=stage2}
N 470 -220 620 -220 {lab=stage2}
C {devices/lab_pin.sym} 470 -220 0 1 {name=l13 lab=stage2}
T {P 20: fanout 3.5} 390 -330 0 0 0.22 0.22 {}
T {N 8: fanout 3.5} 390 -170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MP3 L=0.15 W=90 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MN3 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -330 660 -420 {lab=vddlo}
N 660 -110 660 -20 {lab=vss}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l14 lab=vddlo}
C {devices/lab_pin.sym} 660 -140 0 1 {name=l15 lab=vss}
N 620 -300 620 -220 {lab=stage2}
N 620 -220 620 -140 {lab=stage2}
N 660 -270 660 -220 {lab=stage3}
N 660 -220 660 -170 {lab=stage3}
N 660 -220 850 -220 {lab=stage3}
N 850 -220 1000 -220 {lab=stage3}
C {devices/lab_pin.sym} 850 -220 0 1 {name=l16 lab=stage3}
T {P 90: fast rise
centres the duty
against stage 4} 770 -330 0 0 0.22 0.22 {}
T {N 24: fanout 4} 770 -170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MP4 L=0.15 W=260 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -140 0 0 {name=MN4 L=0.15 W=75 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1040 -330 1040 -420 {lab=vddlo}
N 1040 -110 1040 -20 {lab=vss}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l17 lab=vddlo}
C {devices/lab_pin.sym} 1040 -140 0 1 {name=l18 lab=vss}
N 1000 -300 1000 -220 {lab=stage3}
N 1000 -220 1000 -140 {lab=stage3}
N 1040 -270 1040 -220 {lab=out}
N 1040 -220 1040 -170 {lab=out}
N 1040 -220 1100 -220 {lab=out}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l19 lab=out}
T {P 260: 80 ps rise
at ss into about
1.2 pF of gates} 1150 -330 0 0 0.22 0.22 {}
T {N 75: 80 ps fall
at ss} 1150 -170 0 0 0.22 0.22 {}
