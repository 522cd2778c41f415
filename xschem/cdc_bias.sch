v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd}
N -20 -300 -40 -300 {lab=vpb}
N 20 -270 20 -250 {lab=vpb}
N 20 -300 40 -300 {lab=vdd}
N 20 -130 20 -150 {lab=vpb}
N -20 -100 -40 -100 {lab=vnb}
N 20 -70 20 -50 {lab=nk}
N 20 -100 40 -100 {lab=vss}
N 20 70 20 50 {lab=nk}
N -20 100 -40 100 {lab=vnb}
N 20 130 20 150 {lab=ns}
N 20 100 40 100 {lab=vss}
N 520 -330 520 -350 {lab=vdd}
N 480 -300 460 -300 {lab=vpb}
N 520 -270 520 -250 {lab=vnb}
N 520 -300 540 -300 {lab=vdd}
N 520 -130 520 -150 {lab=vnb}
N 480 -100 460 -100 {lab=vnb}
N 520 -70 520 -50 {lab=vss}
N 520 -100 540 -100 {lab=vss}
N 0 270 0 250 {lab=ns}
N 0 330 0 350 {lab=nr1}
N -20 300 -40 300 {lab=vss}
N 0 390 0 370 {lab=nr1}
N 0 450 0 470 {lab=nr2}
N -20 420 -40 420 {lab=vss}
N 0 510 0 490 {lab=nr2}
N 0 570 0 590 {lab=nr3}
N -20 540 -40 540 {lab=vss}
N 0 630 0 610 {lab=nr3}
N 0 690 0 710 {lab=vss}
N -20 660 -40 660 {lab=vss}
N 1020 -330 1020 -350 {lab=vdd}
N 980 -300 960 -300 {lab=vpt}
N 1020 -270 1020 -250 {lab=vpt}
N 1020 -300 1040 -300 {lab=vdd}
N 1020 -130 1020 -150 {lab=vpt}
N 980 -100 960 -100 {lab=vnb}
N 1020 -70 1020 -50 {lab=nc}
N 1020 -100 1040 -100 {lab=vss}
N 1020 70 1020 50 {lab=nc}
N 980 100 960 100 {lab=vnb}
N 1020 130 1020 150 {lab=vss}
N 1020 100 1040 100 {lab=vss}
N 1520 -330 1520 -350 {lab=vdd}
N 1480 -300 1460 -300 {lab=vpb}
N 1520 -270 1520 -250 {lab=x}
N 1520 -300 1540 -300 {lab=vdd}
N 1520 -130 1520 -150 {lab=x}
N 1480 -100 1460 -100 {lab=vss}
N 1520 -70 1520 -50 {lab=vss}
N 1520 -100 1540 -100 {lab=vss}
N 1520 70 1520 50 {lab=x}
N 1520 130 1520 150 {lab=vss}
N 2120 -330 2120 -350 {lab=vdd}
N 2080 -300 2060 -300 {lab=x}
N 2120 -270 2120 -250 {lab=y}
N 2120 -300 2140 -300 {lab=vdd}
N 2120 -130 2120 -150 {lab=y}
N 2080 -100 2060 -100 {lab=x}
N 2120 -70 2120 -50 {lab=vss}
N 2120 -100 2140 -100 {lab=vss}
N 2120 70 2120 50 {lab=vpb}
N 2080 100 2060 100 {lab=y}
N 2120 130 2120 150 {lab=vss}
N 2120 100 2140 100 {lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -540 0 0 {name=p3 lab=vpb}
C {opin.sym} -400 -510 0 0 {name=p4 lab=vpt}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vnb}
T {core} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=10 W=0.56 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -350 1 1 {name=l1 lab=vdd}
C {lab_pin.sym} -40 -300 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} 20 -250 3 1 {name=l3 lab=vpb}
C {lab_pin.sym} 40 -300 0 1 {name=l4 lab=vdd}
T {160 separate units of W 0.56 L 10, as the core draws its mirror units: fingers of one device model stronger} 110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 1 1 {name=l5 lab=vpb}
C {lab_pin.sym} -40 -100 0 0 {name=l6 lab=vnb}
C {lab_pin.sym} 20 -50 3 1 {name=l7 lab=nk}
C {lab_pin.sym} 40 -100 0 1 {name=l8 lab=vss}
T {lvt W 8 L 0.5 cascode on vnb: MN2 drain near 0.2 V whatever vdd} 110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2 L=2 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 1 1 {name=l9 lab=nk}
C {lab_pin.sym} -40 100 0 0 {name=l10 lab=vnb}
C {lab_pin.sym} 20 150 3 1 {name=l11 lab=ns}
C {lab_pin.sym} 40 100 0 1 {name=l12 lab=vss}
T {8 fingers of MN1: K = 8 sets UT ln 8 across the resistors} 110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MP2 L=10 W=0.56 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -350 1 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 -300 0 0 {name=l14 lab=vpb}
C {lab_pin.sym} 520 -250 3 1 {name=l15 lab=vnb}
C {lab_pin.sym} 540 -300 0 1 {name=l16 lab=vdd}
T {same as MP1: 1:1 mirror of the core} 610 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -150 1 1 {name=l17 lab=vnb}
C {lab_pin.sym} 460 -100 0 0 {name=l18 lab=vnb}
C {lab_pin.sym} 520 -50 3 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l20 lab=vss}
T {W 1 L 2: the vnb unit, weak inversion} 610 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R1 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 250 1 1 {name=l21 lab=ns}
C {lab_pin.sym} 0 350 3 1 {name=l22 lab=nr1}
C {lab_pin.sym} -40 300 0 0 {name=l23 lab=vss}
T {L 122: four in series put 18 nA on vpb at tt, mid-way in the corner spread} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 420 0 0 {name=R2 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 1 1 {name=l24 lab=nr1}
C {lab_pin.sym} 0 470 3 1 {name=l25 lab=nr2}
C {lab_pin.sym} -40 420 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 540 0 0 {name=R3 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 1 1 {name=l27 lab=nr2}
C {lab_pin.sym} 0 590 3 1 {name=l28 lab=nr3}
C {lab_pin.sym} -40 540 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 660 0 0 {name=R4 L=122 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 1 1 {name=l30 lab=nr3}
C {lab_pin.sym} 0 710 3 1 {name=l31 lab=vss}
C {lab_pin.sym} -40 660 0 0 {name=l32 lab=vss}
T {vpt leg} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -350 1 1 {name=l33 lab=vdd}
C {lab_pin.sym} 960 -300 0 0 {name=l34 lab=vpt}
C {lab_pin.sym} 1020 -250 3 1 {name=l35 lab=vpt}
C {lab_pin.sym} 1040 -300 0 1 {name=l36 lab=vdd}
T {W 1 L 1: vpt unit at 50 nA} 1110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MN4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -150 1 1 {name=l37 lab=vpt}
C {lab_pin.sym} 960 -100 0 0 {name=l38 lab=vnb}
C {lab_pin.sym} 1020 -50 3 1 {name=l39 lab=nc}
C {lab_pin.sym} 1040 -100 0 1 {name=l40 lab=vss}
T {lvt W 8 L 0.5 cascode on vnb: MN3 drain stays low whatever vdd} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN3 L=2 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 1 1 {name=l41 lab=nc}
C {lab_pin.sym} 960 100 0 0 {name=l42 lab=vnb}
C {lab_pin.sym} 1020 150 3 1 {name=l43 lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l44 lab=vss}
T {W 2.2 L 2: MN1 copy for the 50 nA of MP3} 1110 80 0 0 0.2 0.2 {}
T {start-up} 1500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MS2 L=10 W=0.56 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -350 1 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1460 -300 0 0 {name=l46 lab=vpb}
C {lab_pin.sym} 1520 -250 3 1 {name=l47 lab=x}
C {lab_pin.sym} 1540 -300 0 1 {name=l48 lab=vdd}
T {5 units, L 10: lifts x once the loop runs} 1610 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=MS3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -150 1 1 {name=l49 lab=x}
C {lab_pin.sym} 1460 -100 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1520 -50 3 1 {name=l51 lab=vss}
C {lab_pin.sym} 1540 -100 0 1 {name=l52 lab=vss}
T {lvt W 2 L 0.35, held off: its leakage pulls x low in the zero-current state} 1610 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 100 0 0 {name=CS model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 50 1 1 {name=l53 lab=x}
C {lab_pin.sym} 1520 150 3 1 {name=l54 lab=vss}
T {6 x 6: holds x low through the supply ramp} 1580 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -350 1 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2060 -300 0 0 {name=l56 lab=x}
C {lab_pin.sym} 2120 -250 3 1 {name=l57 lab=y}
C {lab_pin.sym} 2140 -300 0 1 {name=l58 lab=vdd}
T {W 0.42 L 1: y = not x, no current once x is at vdd} 2210 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -150 1 1 {name=l59 lab=y}
C {lab_pin.sym} 2060 -100 0 0 {name=l60 lab=x}
C {lab_pin.sym} 2120 -50 3 1 {name=l61 lab=vss}
C {lab_pin.sym} 2140 -100 0 1 {name=l62 lab=vss}
T {same size as MS4} 2210 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 1 1 {name=l63 lab=vpb}
C {lab_pin.sym} 2060 100 0 0 {name=l64 lab=y}
C {lab_pin.sym} 2120 150 3 1 {name=l65 lab=vss}
C {lab_pin.sym} 2140 100 0 1 {name=l66 lab=vss}
T {W 0.42 L 1: pulls vpb down hard while the loop is off} 2210 80 0 0 0.2 0.2 {}
