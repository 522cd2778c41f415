v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -480 0 0 {name=p2 lab=vaon}
C {iopin.sym} 40 -440 0 0 {name=p3 lab=vss}
C {ipin.sym} 40 -400 0 0 {name=p4 lab=vnb}
C {ipin.sym} 40 -360 0 0 {name=p5 lab=in}
C {opin.sym} 40 -320 0 0 {name=p6 lab=out}
T {complement for steering} 60 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -160 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 140 -190 140 -210 {lab=vdd}
C {lab_pin.sym} 140 -210 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 140 -130 140 -110 {lab=inb}
C {lab_pin.sym} 140 -110 1 0 {name=l2 sig_type=std_logic lab=inb}
N 100 -160 60 -160 {lab=in}
C {lab_pin.sym} 60 -160 0 0 {name=l3 sig_type=std_logic lab=in}
N 140 -160 170 -160 {lab=vdd}
C {lab_pin.sym} 170 -160 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {L 0.35 W 0.42: domain minimum, drives two small gates} 190 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 -30 140 -50 {lab=inb}
C {lab_pin.sym} 140 -50 3 0 {name=l5 sig_type=std_logic lab=inb}
N 140 30 140 50 {lab=vss}
C {lab_pin.sym} 140 50 1 0 {name=l6 sig_type=std_logic lab=vss}
N 100 0 60 0 {lab=in}
C {lab_pin.sym} 60 0 0 0 {name=l7 sig_type=std_logic lab=in}
N 140 0 170 0 {lab=vss}
C {lab_pin.sym} 170 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {L 0.35 W 0.42: domain minimum} 190 -10 0 0 0.2 0.2 {}
T {steered sink} 560 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -160 0 0 {name=M3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 -190 640 -210 {lab=mirror}
C {lab_pin.sym} 640 -210 3 0 {name=l9 sig_type=std_logic lab=mirror}
N 640 -130 640 -110 {lab=tail}
C {lab_pin.sym} 640 -110 1 0 {name=l10 sig_type=std_logic lab=tail}
N 600 -160 560 -160 {lab=inb}
C {lab_pin.sym} 560 -160 0 0 {name=l11 sig_type=std_logic lab=inb}
N 640 -160 670 -160 {lab=vss}
C {lab_pin.sym} 670 -160 2 0 {name=l12 sig_type=std_logic lab=vss}
T {W 0.42 L 0.35: passes 20 nA at vdd 0.9 V, ss, 0 C} 690 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 -30 640 -50 {lab=level}
C {lab_pin.sym} 640 -50 3 0 {name=l13 sig_type=std_logic lab=level}
N 640 30 640 50 {lab=tail}
C {lab_pin.sym} 640 50 1 0 {name=l14 sig_type=std_logic lab=tail}
N 600 0 560 0 {lab=in}
C {lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=in}
N 640 0 670 0 {lab=vss}
C {lab_pin.sym} 670 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {W 0.42 L 0.35: same as M3} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 130 640 110 {lab=tail}
C {lab_pin.sym} 640 110 3 0 {name=l17 sig_type=std_logic lab=tail}
N 640 190 640 210 {lab=vss}
C {lab_pin.sym} 640 210 1 0 {name=l18 sig_type=std_logic lab=vss}
N 600 160 560 160 {lab=vnb}
C {lab_pin.sym} 560 160 0 0 {name=l19 sig_type=std_logic lab=vnb}
N 640 160 670 160 {lab=vss}
C {lab_pin.sym} 670 160 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W 1 L 2: the vnb unit, 20 nA} 690 150 0 0 0.2 0.2 {}
T {mirror and output in vaon} 1100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -160 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1180 -190 1180 -210 {lab=vaon}
C {lab_pin.sym} 1180 -210 3 0 {name=l21 sig_type=std_logic lab=vaon}
N 1180 -130 1180 -110 {lab=mirror}
C {lab_pin.sym} 1180 -110 1 0 {name=l22 sig_type=std_logic lab=mirror}
N 1140 -160 1100 -160 {lab=mirror}
C {lab_pin.sym} 1100 -160 0 0 {name=l23 sig_type=std_logic lab=mirror}
N 1180 -160 1210 -160 {lab=vaon}
C {lab_pin.sym} 1210 -160 2 0 {name=l24 sig_type=std_logic lab=vaon}
T {W 0.42 L 0.5: small gate, mirror line moves fast at 20 nA} 1230 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1180 -30 1180 -50 {lab=vaon}
C {lab_pin.sym} 1180 -50 3 0 {name=l25 sig_type=std_logic lab=vaon}
N 1180 30 1180 50 {lab=level}
C {lab_pin.sym} 1180 50 1 0 {name=l26 sig_type=std_logic lab=level}
N 1140 0 1100 0 {lab=mirror}
C {lab_pin.sym} 1100 0 0 0 {name=l27 sig_type=std_logic lab=mirror}
N 1180 0 1210 0 {lab=vaon}
C {lab_pin.sym} 1210 0 2 0 {name=l28 sig_type=std_logic lab=vaon}
T {W 0.84 L 0.5: twice M6, level rises at 40 nA} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 160 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1180 130 1180 110 {lab=vaon}
C {lab_pin.sym} 1180 110 3 0 {name=l29 sig_type=std_logic lab=vaon}
N 1180 190 1180 210 {lab=out}
C {lab_pin.sym} 1180 210 1 0 {name=l30 sig_type=std_logic lab=out}
N 1140 160 1100 160 {lab=level}
C {lab_pin.sym} 1100 160 0 0 {name=l31 sig_type=std_logic lab=level}
N 1180 160 1210 160 {lab=vaon}
C {lab_pin.sym} 1210 160 2 0 {name=l32 sig_type=std_logic lab=vaon}
T {W 0.42 L 0.35: little load on level and little crowbar current} 1230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 320 0 0 {name=M9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 290 1180 270 {lab=out}
C {lab_pin.sym} 1180 270 3 0 {name=l33 sig_type=std_logic lab=out}
N 1180 350 1180 370 {lab=vss}
C {lab_pin.sym} 1180 370 1 0 {name=l34 sig_type=std_logic lab=vss}
N 1140 320 1100 320 {lab=level}
C {lab_pin.sym} 1100 320 0 0 {name=l35 sig_type=std_logic lab=level}
N 1180 320 1210 320 {lab=vss}
C {lab_pin.sym} 1210 320 2 0 {name=l36 sig_type=std_logic lab=vss}
T {W 0.42 L 0.35: as M8} 1230 310 0 0 0.2 0.2 {}
