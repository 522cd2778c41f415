v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -330 0 -350 {lab=vdd}
N 0 -270 0 -250 {lab=n11}
N -20 -300 -40 -300 {lab=vss}
N 0 -210 0 -230 {lab=n11}
N 0 -150 0 -130 {lab=n10}
N -20 -180 -40 -180 {lab=vss}
N 0 -90 0 -110 {lab=n10}
N 0 -30 0 -10 {lab=n9}
N -20 -60 -40 -60 {lab=vss}
N 0 30 0 10 {lab=n9}
N 0 90 0 110 {lab=n8}
N -20 60 -40 60 {lab=vss}
N 0 150 0 130 {lab=n8}
N 0 210 0 230 {lab=n7}
N -20 180 -40 180 {lab=vss}
N 0 270 0 250 {lab=n7}
N 0 330 0 350 {lab=n6}
N -20 300 -40 300 {lab=vss}
N 0 390 0 370 {lab=n6}
N 0 450 0 470 {lab=n5}
N -20 420 -40 420 {lab=vss}
N 0 510 0 490 {lab=n5}
N 0 570 0 590 {lab=vth}
N -20 540 -40 540 {lab=vss}
N 0 630 0 610 {lab=vth}
N 0 690 0 710 {lab=vcas}
N -20 660 -40 660 {lab=vss}
N 0 750 0 730 {lab=vcas}
N 0 810 0 830 {lab=n2}
N -20 780 -40 780 {lab=vss}
N 0 870 0 850 {lab=n2}
N 0 930 0 950 {lab=n1}
N -20 900 -40 900 {lab=vss}
N 0 990 0 970 {lab=n1}
N 0 1050 0 1070 {lab=vss}
N -20 1020 -40 1020 {lab=vss}
N 620 -310 620 -330 {lab=vth}
N 580 -280 560 -280 {lab=vdd}
N 620 -250 620 -230 {lab=vth}
N 620 -280 640 -280 {lab=vth}
N 1220 -310 1220 -330 {lab=vth}
N 1180 -280 1160 -280 {lab=vdd}
N 1220 -250 1220 -230 {lab=vth}
N 1220 -280 1240 -280 {lab=vth}
N 620 -130 620 -150 {lab=vth}
N 580 -100 560 -100 {lab=vdd}
N 620 -70 620 -50 {lab=vth}
N 620 -100 640 -100 {lab=vth}
N 1220 -130 1220 -150 {lab=vth}
N 1180 -100 1160 -100 {lab=vdd}
N 1220 -70 1220 -50 {lab=vth}
N 1220 -100 1240 -100 {lab=vth}
N 620 50 620 30 {lab=vss}
N 580 80 560 80 {lab=vth}
N 620 110 620 130 {lab=vss}
N 620 80 640 80 {lab=vss}
N 1220 50 1220 30 {lab=vss}
N 1180 80 1160 80 {lab=vth}
N 1220 110 1220 130 {lab=vss}
N 1220 80 1240 80 {lab=vss}
N 620 230 620 210 {lab=vss}
N 580 260 560 260 {lab=vth}
N 620 290 620 310 {lab=vss}
N 620 260 640 260 {lab=vss}
N 1220 230 1220 210 {lab=vss}
N 1180 260 1160 260 {lab=vth}
N 1220 290 1220 310 {lab=vss}
N 1220 260 1240 260 {lab=vss}
N 620 410 620 390 {lab=vss}
N 580 440 560 440 {lab=vth}
N 620 470 620 490 {lab=vss}
N 620 440 640 440 {lab=vss}
N 1220 410 1220 390 {lab=vss}
N 1180 440 1160 440 {lab=vth}
N 1220 470 1220 490 {lab=vss}
N 1220 440 1240 440 {lab=vss}
N 620 590 620 570 {lab=vss}
N 580 620 560 620 {lab=vth}
N 620 650 620 670 {lab=vss}
N 620 620 640 620 {lab=vss}
N 1220 590 1220 570 {lab=vss}
N 1180 620 1160 620 {lab=vth}
N 1220 650 1220 670 {lab=vss}
N 1220 620 1240 620 {lab=vss}
N 620 970 620 950 {lab=vdd}
N 580 1000 560 1000 {lab=vcas}
N 620 1030 620 1050 {lab=vdd}
N 620 1000 640 1000 {lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -540 0 0 {name=p3 lab=vth}
C {opin.sym} -400 -510 0 0 {name=p4 lab=vcas}
T {divider} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -300 0 0 {name=R12 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -350 1 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -250 3 1 {name=l2 lab=n11}
C {lab_pin.sym} -40 -300 0 0 {name=l3 lab=vss}
T {12 equal segments of L 48, 4.25 Mohm: 0.5 uA at 1.8 V with res low} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -180 0 0 {name=R11 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 1 1 {name=l4 lab=n11}
C {lab_pin.sym} 0 -130 3 1 {name=l5 lab=n10}
C {lab_pin.sym} -40 -180 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -60 0 0 {name=R10 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 1 1 {name=l7 lab=n10}
C {lab_pin.sym} 0 -10 3 1 {name=l8 lab=n9}
C {lab_pin.sym} -40 -60 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 60 0 0 {name=R9 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 1 1 {name=l10 lab=n9}
C {lab_pin.sym} 0 110 3 1 {name=l11 lab=n8}
C {lab_pin.sym} -40 60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 180 0 0 {name=R8 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 1 1 {name=l13 lab=n8}
C {lab_pin.sym} 0 230 3 1 {name=l14 lab=n7}
C {lab_pin.sym} -40 180 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R7 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 250 1 1 {name=l16 lab=n7}
C {lab_pin.sym} 0 350 3 1 {name=l17 lab=n6}
C {lab_pin.sym} -40 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 420 0 0 {name=R6 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 1 1 {name=l19 lab=n6}
C {lab_pin.sym} 0 470 3 1 {name=l20 lab=n5}
C {lab_pin.sym} -40 420 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 540 0 0 {name=R5 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 1 1 {name=l22 lab=n5}
C {lab_pin.sym} 0 590 3 1 {name=l23 lab=vth}
C {lab_pin.sym} -40 540 0 0 {name=l24 lab=vss}
T {vth = vdd/3, 0.94 Mohm seen at the tap} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 660 0 0 {name=R4 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 1 1 {name=l25 lab=vth}
C {lab_pin.sym} 0 710 3 1 {name=l26 lab=vcas}
C {lab_pin.sym} -40 660 0 0 {name=l27 lab=vss}
T {vcas = vdd/4} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 780 0 0 {name=R3 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 730 1 1 {name=l28 lab=vcas}
C {lab_pin.sym} 0 830 3 1 {name=l29 lab=n2}
C {lab_pin.sym} -40 780 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=R2 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 1 1 {name=l31 lab=n2}
C {lab_pin.sym} 0 950 3 1 {name=l32 lab=n1}
C {lab_pin.sym} -40 900 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1020 0 0 {name=R1 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 1 1 {name=l34 lab=n1}
C {lab_pin.sym} 0 1070 3 1 {name=l35 lab=vss}
C {lab_pin.sym} -40 1020 0 0 {name=l36 lab=vss}
T {vth decoupling} 600 -420 0 0 0.3 0.3 {}
T {split 1:2 between vdd and vss as the divider is, so vth starts at vdd/3 during the supply ramp} 600 -390 0 0 0.2 0.2 {}
T {every device in accumulation (gate above its well), near full cox from vdd 0.9 V, 0 C up} 600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=MC1 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 1 1 {name=l37 lab=vth}
C {lab_pin.sym} 560 -280 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 620 -230 3 1 {name=l39 lab=vth}
C {lab_pin.sym} 640 -280 0 1 {name=l40 lab=vth}
T {W 180 L 10, 1800 um2, about 13 pF: twelve hold a 25 fC reset kick near 0.16 mV} 710 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MC2 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 1 1 {name=l41 lab=vth}
C {lab_pin.sym} 1160 -280 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -230 3 1 {name=l43 lab=vth}
C {lab_pin.sym} 1240 -280 0 1 {name=l44 lab=vth}
T {as MC1} 1310 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MC3 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 1 1 {name=l45 lab=vth}
C {lab_pin.sym} 560 -100 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -50 3 1 {name=l47 lab=vth}
C {lab_pin.sym} 640 -100 0 1 {name=l48 lab=vth}
T {as MC1} 710 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MC4 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 1 1 {name=l49 lab=vth}
C {lab_pin.sym} 1160 -100 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -50 3 1 {name=l51 lab=vth}
C {lab_pin.sym} 1240 -100 0 1 {name=l52 lab=vth}
T {as MC1} 1310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MC5 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 1 1 {name=l53 lab=vss}
C {lab_pin.sym} 560 80 0 0 {name=l54 lab=vth}
C {lab_pin.sym} 620 130 3 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 80 0 1 {name=l56 lab=vss}
T {as MC1, gate on vth and well on vss: the two thirds to ground} 710 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MC6 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 1 1 {name=l57 lab=vss}
C {lab_pin.sym} 1160 80 0 0 {name=l58 lab=vth}
C {lab_pin.sym} 1220 130 3 1 {name=l59 lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l60 lab=vss}
T {as MC5} 1310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MC7 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 1 1 {name=l61 lab=vss}
C {lab_pin.sym} 560 260 0 0 {name=l62 lab=vth}
C {lab_pin.sym} 620 310 3 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l64 lab=vss}
T {as MC5} 710 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MC8 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 1 1 {name=l65 lab=vss}
C {lab_pin.sym} 1160 260 0 0 {name=l66 lab=vth}
C {lab_pin.sym} 1220 310 3 1 {name=l67 lab=vss}
C {lab_pin.sym} 1240 260 0 1 {name=l68 lab=vss}
T {as MC5} 1310 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MC9 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 1 1 {name=l69 lab=vss}
C {lab_pin.sym} 560 440 0 0 {name=l70 lab=vth}
C {lab_pin.sym} 620 490 3 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l72 lab=vss}
T {as MC5} 710 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MC10 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 1 1 {name=l73 lab=vss}
C {lab_pin.sym} 1160 440 0 0 {name=l74 lab=vth}
C {lab_pin.sym} 1220 490 3 1 {name=l75 lab=vss}
C {lab_pin.sym} 1240 440 0 1 {name=l76 lab=vss}
T {as MC5} 1310 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=MC11 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 1 1 {name=l77 lab=vss}
C {lab_pin.sym} 560 620 0 0 {name=l78 lab=vth}
C {lab_pin.sym} 620 670 3 1 {name=l79 lab=vss}
C {lab_pin.sym} 640 620 0 1 {name=l80 lab=vss}
T {as MC5} 710 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=MC12 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 1 1 {name=l81 lab=vss}
C {lab_pin.sym} 1160 620 0 0 {name=l82 lab=vth}
C {lab_pin.sym} 1220 670 3 1 {name=l83 lab=vss}
C {lab_pin.sym} 1240 620 0 1 {name=l84 lab=vss}
T {as MC5} 1310 600 0 0 0.2 0.2 {}
T {vcas decoupling} 600 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MC13 L=10 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 950 1 1 {name=l85 lab=vdd}
C {lab_pin.sym} 560 1000 0 0 {name=l86 lab=vcas}
C {lab_pin.sym} 620 1050 3 1 {name=l87 lab=vdd}
C {lab_pin.sym} 640 1000 0 1 {name=l88 lab=vdd}
T {W 40 L 10, 400 um2, about 3 pF: damps kicks on the cascode gates} 710 980 0 0 0.2 0.2 {}
