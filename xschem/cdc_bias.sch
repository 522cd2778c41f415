v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -290 20 -270 {lab=vdd}
N 470 -290 470 -270 {lab=vdd}
N 920 -290 920 -270 {lab=vdd}
N 1420 -290 1420 -270 {lab=vdd}
N 1720 -290 1720 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -270 40 -240 {lab=vdd}
N 20 -270 40 -270 {lab=vdd}
N 470 -240 490 -240 {lab=vdd}
N 490 -270 490 -240 {lab=vdd}
N 470 -270 490 -270 {lab=vdd}
N 920 -240 940 -240 {lab=vdd}
N 940 -270 940 -240 {lab=vdd}
N 920 -270 940 -270 {lab=vdd}
N 1420 -240 1440 -240 {lab=vdd}
N 1440 -270 1440 -240 {lab=vdd}
N 1420 -270 1440 -270 {lab=vdd}
N 1720 -240 1740 -240 {lab=vdd}
N 1740 -270 1740 -240 {lab=vdd}
N 1720 -270 1740 -270 {lab=vdd}
N 0 -100 0 -80 {lab=vss}
N 0 20 0 40 {lab=vss}
N 470 30 470 50 {lab=vss}
N 0 90 0 110 {lab=vss}
N 0 210 0 230 {lab=vss}
N 0 330 0 350 {lab=vss}
N 0 450 0 470 {lab=vss}
N 20 480 20 500 {lab=vss}
N 940 -100 940 -80 {lab=vss}
N 920 30 920 50 {lab=vss}
N 1420 -30 1420 -10 {lab=vss}
N 1720 -30 1720 -10 {lab=vss}
N 1920 -30 1920 -10 {lab=vss}
N 1380 -60 1380 -40 {lab=vss}
N 1500 -30 1500 -10 {lab=vss}
N 0 -120 20 -120 {lab=vss}
N 0 -120 0 -100 {lab=vss}
N 0 0 20 0 {lab=vss}
N 0 0 0 20 {lab=vss}
N 470 0 490 0 {lab=vss}
N 490 0 490 30 {lab=vss}
N 470 30 490 30 {lab=vss}
N 920 -120 940 -120 {lab=vss}
N 940 -120 940 -100 {lab=vss}
N 920 0 940 0 {lab=vss}
N 940 0 940 30 {lab=vss}
N 920 30 940 30 {lab=vss}
N 1420 -60 1440 -60 {lab=vss}
N 1440 -60 1440 -30 {lab=vss}
N 1420 -30 1440 -30 {lab=vss}
N 1720 -60 1740 -60 {lab=vss}
N 1740 -60 1740 -30 {lab=vss}
N 1720 -30 1740 -30 {lab=vss}
N 1920 -60 1940 -60 {lab=vss}
N 1940 -60 1940 -30 {lab=vss}
N 1920 -30 1940 -30 {lab=vss}
N 20 -210 20 -180 {lab=vpb}
N 20 -180 20 -150 {lab=vpb}
N -20 -240 -20 -180 {lab=vpb}
N -20 -180 20 -180 {lab=vpb}
N 20 -180 270 -180 {lab=vpb}
N 270 -240 270 -180 {lab=vpb}
N 270 -240 430 -240 {lab=vpb}
N 270 -330 270 -240 {lab=vpb}
N 270 -380 270 -330 {lab=vpb}
N 1350 -240 1380 -240 {lab=vpb}
N 1350 -330 1350 -240 {lab=vpb}
N 1920 -330 1920 -90 {lab=vpb}
N 270 -330 1350 -330 {lab=vpb}
N 1350 -330 1920 -330 {lab=vpb}
N 920 -210 920 -180 {lab=vpt}
N 920 -180 920 -150 {lab=vpt}
N 880 -240 880 -180 {lab=vpt}
N 880 -180 920 -180 {lab=vpt}
N 920 -180 1060 -180 {lab=vpt}
N 470 -210 470 -60 {lab=vnb}
N 470 -60 470 -30 {lab=vnb}
N 430 -60 430 0 {lab=vnb}
N 100 -60 430 -60 {lab=vnb}
N 430 -60 470 -60 {lab=vnb}
N 470 -60 840 -60 {lab=vnb}
N 60 -120 100 -120 {lab=vnb}
N 100 -120 100 -60 {lab=vnb}
N 100 -60 100 0 {lab=vnb}
N 60 0 100 0 {lab=vnb}
N 840 -120 880 -120 {lab=vnb}
N 840 -120 840 -60 {lab=vnb}
N 840 -60 840 0 {lab=vnb}
N 840 0 880 0 {lab=vnb}
N 840 0 840 80 {lab=vnb}
N 20 -90 20 -30 {lab=nk}
N 20 30 20 60 {lab=ns}
N 20 120 20 180 {lab=nr1}
N 20 240 20 300 {lab=nr2}
N 20 360 20 420 {lab=nr3}
N 920 -90 920 -30 {lab=nc}
N 1420 -210 1420 -150 {lab=x}
N 1420 -150 1420 -90 {lab=x}
N 1420 -150 1500 -150 {lab=x}
N 1500 -150 1680 -150 {lab=x}
N 1500 -150 1500 -90 {lab=x}
N 1680 -240 1680 -150 {lab=x}
N 1680 -150 1680 -60 {lab=x}
N 1720 -210 1720 -150 {lab=y}
N 1720 -150 1720 -90 {lab=y}
N 1720 -150 1840 -150 {lab=y}
N 1840 -150 1840 -60 {lab=y}
N 1840 -60 1880 -60 {lab=y}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {opin.sym} 270 -380 0 0 {name=p3 lab=vpb}
C {opin.sym} 1060 -180 0 0 {name=p4 lab=vpt}
C {opin.sym} 840 80 0 0 {name=p5 lab=vnb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MP1 L=6 W=36 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -120 0 1 {name=MN5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 1 {name=MN2 L=2 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -240 0 0 {name=MP2 L=6 W=36 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 90 0 0 {name=R1 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 210 0 0 {name=R2 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 330 0 0 {name=R3 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 450 0 0 {name=R4 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -240 0 0 {name=MP3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -120 0 0 {name=MN4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN3 L=2 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -240 0 0 {name=MS2 L=10 W=0.56 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -60 0 0 {name=MS3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -60 0 0 {name=CS model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -240 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -60 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {core} -100 -480 0 0 0.3 0.3 {}
T {vpt leg} 800 -480 0 0 0.3 0.3 {}
T {start-up} 1300 -480 0 0 0.3 0.3 {}
T {four devices of W 36 L 6,
160 units of the core's
mirror geometry, so the
ratio holds at every
corner} 125 -268 0 0 0.16 0.16 {}
T {lvt W 8 L 0.5 cascode on
vnb: MN2 drain near 0.2
V whatever vdd} 155 -148 0 0 0.16 0.16 {}
T {8 fingers of MN1: K = 8
sets UT ln 8 across the
resistors} 155 -28 0 0 0.16 0.16 {}
T {same as MP1: 1:1 mirror
of the core} 575 -268 0 0 0.16 0.16 {}
T {W 1 L 2: the vnb unit,
weak inversion} 575 -28 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -290 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -80 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 40 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -290 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 50 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 110 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 230 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 350 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 470 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l10 sig_type=std_logic lab=vss}
T {R1 to R4: L 122, four in series
put 18 nA on vpb at tt, mid-way
in the corner spread} 180 80 0 0 0.16 0.16 {}
T {W 1 L 1: vpt unit at 50
nA} 1025 -268 0 0 0.16 0.16 {}
T {lvt W 8 L 0.5 cascode on
vnb: MN3 drain stays low
whatever vdd} 1025 -148 0 0 0.16 0.16 {}
T {W 2.2 L 2: MN1 copy for
the 50 nA of MP3} 1025 -28 0 0 0.16 0.16 {}
C {lab_pin.sym} 920 -290 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -80 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 50 2 0 {name=l13 sig_type=std_logic lab=vss}
T {5 units, L 10: lifts x
once the loop runs} 1525 -268 0 0 0.16 0.16 {}
T {lvt W 2 L 0.35, held
off: its leakage pulls x
low in the zero-current
state} 1340 20 0 0 0.16 0.16 {}
T {6 x 6: holds x low
through the supply
ramp} 1520 10 0 0 0.16 0.16 {}
T {W 0.42 L 1: y = not x,
no current once x is at
vdd} 1825 -268 0 0 0.16 0.16 {}
T {same size as MS4} 1700 20 0 0 0.16 0.16 {}
T {W 0.42 L 1: pulls vpb
down hard while the loop
is off} 2025 -88 0 0 0.16 0.16 {}
C {lab_pin.sym} 1420 -290 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -10 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -290 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -10 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -10 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -40 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -10 2 0 {name=l20 sig_type=std_logic lab=vss}
