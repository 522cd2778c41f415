v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -830 0 -810 {lab=vdd}
N 280 -20 280 0 {lab=vdd}
N 680 -20 680 0 {lab=vdd}
N 1080 -20 1080 0 {lab=vdd}
N 1480 -20 1480 0 {lab=vdd}
N -280 390 -280 410 {lab=vdd}
N -280 410 -250 410 {lab=vdd}
N -250 410 -250 440 {lab=vdd}
N -250 440 -250 470 {lab=vdd}
N -280 470 -250 470 {lab=vdd}
N -280 440 -250 440 {lab=vdd}
N -40 -780 -40 -760 {lab=vss}
N -40 -660 -40 -640 {lab=vss}
N -40 -540 -40 -520 {lab=vss}
N -40 -420 -40 -400 {lab=vss}
N -40 -300 -40 -280 {lab=vss}
N -40 -180 -40 -160 {lab=vss}
N -40 -60 -40 -40 {lab=vss}
N -40 60 -40 80 {lab=vss}
N -40 180 -40 200 {lab=vss}
N -40 300 -40 320 {lab=vss}
N -40 420 -40 440 {lab=vss}
N -40 540 -40 560 {lab=vss}
N 0 570 0 590 {lab=vss}
N 320 270 320 290 {lab=vss}
N 520 270 520 290 {lab=vss}
N 720 270 720 290 {lab=vss}
N 920 270 920 290 {lab=vss}
N 1120 270 1120 290 {lab=vss}
N 1320 270 1320 290 {lab=vss}
N 1520 270 1520 290 {lab=vss}
N 1720 270 1720 290 {lab=vss}
N -40 -780 -20 -780 {lab=vss}
N -40 -660 -20 -660 {lab=vss}
N -40 -540 -20 -540 {lab=vss}
N -40 -420 -20 -420 {lab=vss}
N -40 -300 -20 -300 {lab=vss}
N -40 -180 -20 -180 {lab=vss}
N -40 -60 -20 -60 {lab=vss}
N -40 60 -20 60 {lab=vss}
N -40 180 -20 180 {lab=vss}
N -40 300 -20 300 {lab=vss}
N -40 420 -20 420 {lab=vss}
N -40 540 -20 540 {lab=vss}
N 320 210 350 210 {lab=vss}
N 350 210 350 240 {lab=vss}
N 350 240 350 270 {lab=vss}
N 320 270 350 270 {lab=vss}
N 320 240 350 240 {lab=vss}
N 520 210 550 210 {lab=vss}
N 550 210 550 240 {lab=vss}
N 550 240 550 270 {lab=vss}
N 520 270 550 270 {lab=vss}
N 520 240 550 240 {lab=vss}
N 720 210 750 210 {lab=vss}
N 750 210 750 240 {lab=vss}
N 750 240 750 270 {lab=vss}
N 720 270 750 270 {lab=vss}
N 720 240 750 240 {lab=vss}
N 920 210 950 210 {lab=vss}
N 950 210 950 240 {lab=vss}
N 950 240 950 270 {lab=vss}
N 920 270 950 270 {lab=vss}
N 920 240 950 240 {lab=vss}
N 1120 210 1150 210 {lab=vss}
N 1150 210 1150 240 {lab=vss}
N 1150 240 1150 270 {lab=vss}
N 1120 270 1150 270 {lab=vss}
N 1120 240 1150 240 {lab=vss}
N 1320 210 1350 210 {lab=vss}
N 1350 210 1350 240 {lab=vss}
N 1350 240 1350 270 {lab=vss}
N 1320 270 1350 270 {lab=vss}
N 1320 240 1350 240 {lab=vss}
N 1520 210 1550 210 {lab=vss}
N 1550 210 1550 240 {lab=vss}
N 1550 240 1550 270 {lab=vss}
N 1520 270 1550 270 {lab=vss}
N 1520 240 1550 240 {lab=vss}
N 1720 210 1750 210 {lab=vss}
N 1750 210 1750 240 {lab=vss}
N 1750 240 1750 270 {lab=vss}
N 1720 270 1750 270 {lab=vss}
N 1720 240 1750 240 {lab=vss}
N 0 90 0 120 {lab=vth}
N 0 120 0 150 {lab=vth}
N 320 -30 350 -30 {lab=vth}
N 350 -30 350 0 {lab=vth}
N 350 0 350 30 {lab=vth}
N 320 30 350 30 {lab=vth}
N 320 0 350 0 {lab=vth}
N 320 30 320 120 {lab=vth}
N 720 -30 750 -30 {lab=vth}
N 750 -30 750 0 {lab=vth}
N 750 0 750 30 {lab=vth}
N 720 30 750 30 {lab=vth}
N 720 0 750 0 {lab=vth}
N 720 30 720 120 {lab=vth}
N 1120 -30 1150 -30 {lab=vth}
N 1150 -30 1150 0 {lab=vth}
N 1150 0 1150 30 {lab=vth}
N 1120 30 1150 30 {lab=vth}
N 1120 0 1150 0 {lab=vth}
N 1120 30 1120 120 {lab=vth}
N 1520 -30 1550 -30 {lab=vth}
N 1550 -30 1550 0 {lab=vth}
N 1550 0 1550 30 {lab=vth}
N 1520 30 1550 30 {lab=vth}
N 1520 0 1550 0 {lab=vth}
N 1520 30 1520 120 {lab=vth}
N 280 120 280 240 {lab=vth}
N 480 120 480 240 {lab=vth}
N 680 120 680 240 {lab=vth}
N 880 120 880 240 {lab=vth}
N 1080 120 1080 240 {lab=vth}
N 1280 120 1280 240 {lab=vth}
N 1480 120 1480 240 {lab=vth}
N 1680 120 1680 240 {lab=vth}
N 0 120 280 120 {lab=vth}
N 280 120 320 120 {lab=vth}
N 320 120 480 120 {lab=vth}
N 480 120 680 120 {lab=vth}
N 680 120 720 120 {lab=vth}
N 720 120 880 120 {lab=vth}
N 880 120 1080 120 {lab=vth}
N 1080 120 1120 120 {lab=vth}
N 1120 120 1280 120 {lab=vth}
N 1280 120 1480 120 {lab=vth}
N 1480 120 1520 120 {lab=vth}
N 1520 120 1680 120 {lab=vth}
N 1680 120 2000 120 {lab=vth}
N 2000 0 2000 120 {lab=vth}
N 0 210 0 240 {lab=vcas}
N 0 240 0 270 {lab=vcas}
N -340 240 0 240 {lab=vcas}
N -420 240 -340 240 {lab=vcas}
N -340 240 -340 440 {lab=vcas}
N -340 440 -320 440 {lab=vcas}
N 0 -750 0 -690 {lab=n11}
N 0 -630 0 -570 {lab=n10}
N 0 -510 0 -450 {lab=n9}
N 0 -390 0 -330 {lab=n8}
N 0 -270 0 -210 {lab=n7}
N 0 -150 0 -90 {lab=n6}
N 0 -30 0 30 {lab=n5}
N 0 330 0 390 {lab=n2}
N 0 450 0 510 {lab=n1}
C {iopin.sym} -500 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -770 0 0 {name=p2 lab=vss}
C {opin.sym} 2000 0 0 0 {name=p3 lab=vth}
C {opin.sym} -420 240 0 0 {name=p4 lab=vcas}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -780 0 0 {name=R12 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -660 0 0 {name=R11 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -540 0 0 {name=R10 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -420 0 0 {name=R9 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -300 0 0 {name=R8 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -180 0 0 {name=R7 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -60 0 0 {name=R6 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 60 0 0 {name=R5 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 180 0 0 {name=R4 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=R3 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 420 0 0 {name=R2 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 540 0 0 {name=R1 L=48 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MC1 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MC2 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MC3 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC4 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MC5 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 240 0 0 {name=MC6 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=MC7 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MC8 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=MC9 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MC10 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MC11 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 240 0 0 {name=MC12 L=10 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 440 0 0 {name=MC13 L=10 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider} -100 -900 0 0 0.3 0.3 {}
C {lab_pin.sym} -40 -760 2 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -640 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -520 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -400 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -280 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -160 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -40 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 80 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 200 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 320 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 440 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 560 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -830 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 590 2 0 {name=l14 sig_type=std_logic lab=vss}
T {R1 to R12: 12 equal segments of L 48,
4.25 Mohm: 0.5 uA at 1.8 V with res low} 170 -800 0 0 0.2 0.2 {}
T {vth = vdd/3, 0.94 Mohm seen at the tap} 170 85 0 0 0.2 0.2 {}
T {vcas = vdd/4} -300 205 0 0 0.2 0.2 {}
T {vth decoupling} 300 -300 0 0 0.3 0.3 {}
T {split 1:2 between vdd and vss as the divider is, so vth starts at vdd/3 during the supply ramp.
Every device is in accumulation (gate above its well), near full cox from vdd 0.9 V, 0 C up.} 300 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -20 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {W 180 L 10, 1800 um2, about 13 pF:
twelve hold a 25 fC reset kick
near 0.16 mV} 430 -25 0 0 0.16 0.16 {}
C {lab_pin.sym} 680 -20 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {as MC1} 830 -25 0 0 0.16 0.16 {}
C {lab_pin.sym} 1080 -20 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {as MC1} 1230 -25 0 0 0.16 0.16 {}
C {lab_pin.sym} 1480 -20 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {as MC1} 1630 -25 0 0 0.16 0.16 {}
C {lab_pin.sym} 320 290 2 0 {name=l19 sig_type=std_logic lab=vss}
T {as MC1, gate on vth
and well on vss: the
two thirds to ground} 310 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 520 290 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as MC5} 510 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 720 290 2 0 {name=l21 sig_type=std_logic lab=vss}
T {as MC5} 710 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 920 290 2 0 {name=l22 sig_type=std_logic lab=vss}
T {as MC5} 910 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 1120 290 2 0 {name=l23 sig_type=std_logic lab=vss}
T {as MC5} 1110 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 290 2 0 {name=l24 sig_type=std_logic lab=vss}
T {as MC5} 1310 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 290 2 0 {name=l25 sig_type=std_logic lab=vss}
T {as MC5} 1510 295 0 0 0.16 0.16 {}
C {lab_pin.sym} 1720 290 2 0 {name=l26 sig_type=std_logic lab=vss}
T {as MC5} 1710 295 0 0 0.16 0.16 {}
T {vcas decoupling} -700 340 0 0 0.3 0.3 {}
C {lab_pin.sym} -280 390 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {W 40 L 10, 400 um2, about 3 pF:
damps kicks on the cascode gates} -700 420 0 0 0.16 0.16 {}
