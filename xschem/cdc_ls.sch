v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -110 120 -90 {lab=vdd}
N 120 -60 140 -60 {lab=vdd}
N 140 -90 140 -60 {lab=vdd}
N 120 -90 140 -90 {lab=vdd}
N 520 -170 520 -150 {lab=vaon}
N 840 -170 840 -150 {lab=vaon}
N 1120 -110 1120 -90 {lab=vaon}
N 500 -120 520 -120 {lab=vaon}
N 500 -150 500 -120 {lab=vaon}
N 500 -150 520 -150 {lab=vaon}
N 840 -120 860 -120 {lab=vaon}
N 860 -150 860 -120 {lab=vaon}
N 840 -150 860 -150 {lab=vaon}
N 1120 -60 1140 -60 {lab=vaon}
N 1140 -90 1140 -60 {lab=vaon}
N 1120 -90 1140 -90 {lab=vaon}
N 120 90 120 110 {lab=vss}
N 540 80 540 100 {lab=vss}
N 820 80 820 100 {lab=vss}
N 680 230 680 250 {lab=vss}
N 1120 90 1120 110 {lab=vss}
N 120 60 140 60 {lab=vss}
N 140 60 140 90 {lab=vss}
N 120 90 140 90 {lab=vss}
N 520 60 540 60 {lab=vss}
N 540 60 540 80 {lab=vss}
N 820 60 840 60 {lab=vss}
N 820 60 820 80 {lab=vss}
N 680 200 700 200 {lab=vss}
N 700 200 700 230 {lab=vss}
N 680 230 700 230 {lab=vss}
N 1120 60 1140 60 {lab=vss}
N 1140 60 1140 90 {lab=vss}
N 1120 90 1140 90 {lab=vss}
N 560 200 640 200 {lab=vnb}
N -100 0 0 0 {lab=in}
N 0 0 80 0 {lab=in}
N 80 -60 80 0 {lab=in}
N 80 0 80 60 {lab=in}
N 0 0 0 320 {lab=in}
N 0 320 940 320 {lab=in}
N 940 60 940 320 {lab=in}
N 880 60 940 60 {lab=in}
N 1120 -30 1120 0 {lab=out}
N 1120 0 1120 30 {lab=out}
N 1120 0 1260 0 {lab=out}
N 120 -30 120 0 {lab=inb}
N 120 0 120 30 {lab=inb}
N 120 0 300 0 {lab=inb}
N 300 0 300 60 {lab=inb}
N 300 60 480 60 {lab=inb}
N 520 90 520 120 {lab=tail}
N 520 120 680 120 {lab=tail}
N 680 120 840 120 {lab=tail}
N 840 90 840 120 {lab=tail}
N 680 120 680 170 {lab=tail}
N 520 -90 520 -70 {lab=mirror}
N 520 -70 520 30 {lab=mirror}
N 560 -120 600 -120 {lab=mirror}
N 600 -120 800 -120 {lab=mirror}
N 600 -120 800 -120 {lab=mirror}
N 600 -120 600 -70 {lab=mirror}
N 520 -70 600 -70 {lab=mirror}
N 840 -90 840 0 {lab=level}
N 840 0 840 30 {lab=level}
N 840 0 1080 0 {lab=level}
N 1080 -60 1080 0 {lab=level}
N 1080 0 1080 60 {lab=level}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vaon}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vss}
C {ipin.sym} 560 200 0 0 {name=p4 lab=vnb}
C {ipin.sym} -100 0 0 0 {name=p5 lab=in}
C {opin.sym} 1260 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 60 0 1 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -120 0 1 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -120 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {complement for steering} 20 -300 0 0 0.3 0.3 {}
T {steered sink and mirror in vaon} 420 -300 0 0 0.3 0.3 {}
T {output in vaon} 1020 -300 0 0 0.3 0.3 {}
T {L 0.35 W 0.42: domain
minimum, drives two
small gates} 225 -88 0 0 0.16 0.16 {}
T {L 0.35 W 0.42: domain
minimum} 225 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 120 -110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 110 2 0 {name=l2 sig_type=std_logic lab=vss}
T {W 0.42 L 0.35: passes 20
nA at vdd 0.9 V, ss, 0 C} 625 32 0 0 0.16 0.16 {}
T {W 0.42 L 0.35: same as
M3} 960 130 0 0 0.16 0.16 {}
T {W 1 L 2: the vnb unit,
20 nA} 785 175 0 0 0.16 0.16 {}
T {W 0.42 L 0.5: small
gate, mirror line moves
fast at 20 nA} 260 -170 0 0 0.16 0.16 {}
T {W 0.84 L 0.5: twice M6,
level rises at 40 nA} 945 -145 0 0 0.16 0.16 {}
C {lab_pin.sym} 540 100 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 250 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -170 2 0 {name=l6 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 840 -170 2 0 {name=l7 sig_type=std_logic lab=vaon}
T {W 0.42 L 0.35: little
load on level and little
crowbar current} 1225 -88 0 0 0.16 0.16 {}
T {W 0.42 L 0.35: as M8} 1225 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 1120 -110 2 0 {name=l8 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 1120 110 2 0 {name=l9 sig_type=std_logic lab=vss}
