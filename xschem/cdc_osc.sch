v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=vdd}
N -20 -300 -40 -300 {lab=en}
N 20 -270 20 -250 {lab=disable}
N 20 -300 40 -300 {lab=vdd}
N 20 -170 20 -190 {lab=disable}
N -20 -140 -40 -140 {lab=en}
N 20 -110 20 -90 {lab=vss}
N 20 -140 40 -140 {lab=vss}
N 20 -10 20 -30 {lab=vdd}
N -20 20 -40 20 {lab=disable}
N 20 50 20 70 {lab=enable}
N 20 20 40 20 {lab=vdd}
N 20 150 20 130 {lab=enable}
N -20 180 -40 180 {lab=disable}
N 20 210 20 230 {lab=vss}
N 20 180 40 180 {lab=vss}
N 620 -330 620 -350 {lab=vdd}
N 580 -300 560 -300 {lab=vpb}
N 620 -270 620 -250 {lab=isum}
N 620 -300 640 -300 {lab=vdd}
N 620 -170 620 -190 {lab=isum}
N 580 -140 560 -140 {lab=disable}
N 620 -110 620 -90 {lab=feed}
N 620 -140 640 -140 {lab=vdd}
N 620 -10 620 -30 {lab=feed}
N 580 20 560 20 {lab=vcas}
N 620 50 620 70 {lab=chg}
N 620 20 640 20 {lab=vdd}
N 1220 -330 1220 -350 {lab=vdd}
N 1180 -300 1160 -300 {lab=vpt}
N 1220 -270 1220 -250 {lab=tail}
N 1220 -300 1240 -300 {lab=vdd}
N 1220 -170 1220 -190 {lab=tail}
N 1180 -140 1160 -140 {lab=vth}
N 1220 -110 1220 -90 {lab=decision}
N 1220 -140 1240 -140 {lab=tail}
N 1220 -10 1220 -30 {lab=tail}
N 1180 20 1160 20 {lab=sns}
N 1220 50 1220 70 {lab=mirror}
N 1220 20 1240 20 {lab=tail}
N 1220 150 1220 130 {lab=mirror}
N 1180 180 1160 180 {lab=mirror}
N 1220 210 1220 230 {lab=vss}
N 1220 180 1240 180 {lab=vss}
N 1220 310 1220 290 {lab=decision}
N 1180 340 1160 340 {lab=mirror}
N 1220 370 1220 390 {lab=vss}
N 1220 340 1240 340 {lab=vss}
N 1820 -330 1820 -350 {lab=vdd}
N 1780 -300 1760 -300 {lab=vpt}
N 1820 -270 1820 -250 {lab=decision_n}
N 1820 -300 1840 -300 {lab=vdd}
N 1820 -170 1820 -190 {lab=decision_n}
N 1780 -140 1760 -140 {lab=decision}
N 1820 -110 1820 -90 {lab=vss}
N 1820 -140 1840 -140 {lab=vss}
N 1820 -10 1820 -30 {lab=vdd}
N 1780 20 1760 20 {lab=decision_n}
N 1820 50 1820 70 {lab=fire}
N 1820 20 1840 20 {lab=vdd}
N 1820 150 1820 130 {lab=fire}
N 1780 180 1760 180 {lab=decision_n}
N 1820 210 1820 230 {lab=vss}
N 1820 180 1840 180 {lab=vss}
N 1820 310 1820 290 {lab=vdd}
N 1780 340 1760 340 {lab=fire}
N 1820 370 1820 390 {lab=fire_n}
N 1820 340 1840 340 {lab=vdd}
N 1820 470 1820 450 {lab=fire_n}
N 1780 500 1760 500 {lab=fire}
N 1820 530 1820 550 {lab=vss}
N 1820 500 1840 500 {lab=vss}
N 2420 -330 2420 -350 {lab=timer}
N 2380 -300 2360 -300 {lab=fire}
N 2420 -270 2420 -250 {lab=vss}
N 2420 -300 2440 -300 {lab=vss}
N 2420 -170 2420 -190 {lab=vdd}
N 2380 -140 2360 -140 {lab=vpt}
N 2420 -110 2420 -90 {lab=timer}
N 2420 -140 2440 -140 {lab=vdd}
N 2420 150 2420 130 {lab=vdd}
N 2380 180 2360 180 {lab=timer}
N 2420 210 2420 230 {lab=pulse}
N 2420 180 2440 180 {lab=vdd}
N 2420 310 2420 290 {lab=pulse}
N 2380 340 2360 340 {lab=timer}
N 2420 370 2420 390 {lab=vss}
N 2420 340 2440 340 {lab=vss}
N 2420 470 2420 450 {lab=vdd}
N 2380 500 2360 500 {lab=disable}
N 2420 530 2420 550 {lab=rst_stack}
N 2420 500 2440 500 {lab=vdd}
N 2420 630 2420 610 {lab=rst_stack}
N 2380 660 2360 660 {lab=pulse}
N 2420 690 2420 710 {lab=rst_n}
N 2420 660 2440 660 {lab=vdd}
N 2420 790 2420 770 {lab=rst_n}
N 2380 820 2360 820 {lab=disable}
N 2420 850 2420 870 {lab=vss}
N 2420 820 2440 820 {lab=vss}
N 2420 950 2420 930 {lab=rst_n}
N 2380 980 2360 980 {lab=pulse}
N 2420 1010 2420 1030 {lab=vss}
N 2420 980 2440 980 {lab=vss}
N 2420 1110 2420 1090 {lab=vdd}
N 2380 1140 2360 1140 {lab=rst_n}
N 2420 1170 2420 1190 {lab=rst}
N 2420 1140 2440 1140 {lab=vdd}
N 2420 1270 2420 1250 {lab=rst}
N 2380 1300 2360 1300 {lab=rst_n}
N 2420 1330 2420 1350 {lab=vss}
N 2420 1300 2440 1300 {lab=vss}
N 3020 -330 3020 -350 {lab=stretch}
N 2980 -300 2960 -300 {lab=rst}
N 3020 -270 3020 -250 {lab=vss}
N 3020 -300 3040 -300 {lab=vss}
N 3020 -170 3020 -190 {lab=vdd}
N 2980 -140 2960 -140 {lab=vpt}
N 3020 -110 3020 -90 {lab=stretch}
N 3020 -140 3040 -140 {lab=vdd}
N 3000 -10 3000 -30 {lab=stretch}
N 3000 50 3000 70 {lab=vss}
N 3020 150 3020 130 {lab=vdd}
N 2980 180 2960 180 {lab=stretch}
N 3020 210 3020 230 {lab=stretched}
N 3020 180 3040 180 {lab=vdd}
N 3020 310 3020 290 {lab=stretched}
N 2980 340 2960 340 {lab=stretch}
N 3020 370 3020 390 {lab=vss}
N 3020 340 3040 340 {lab=vss}
N 3020 470 3020 450 {lab=vdd}
N 2980 500 2960 500 {lab=stretched}
N 3020 530 3020 550 {lab=stretched_n}
N 3020 500 3040 500 {lab=vdd}
N 3020 630 3020 610 {lab=stretched_n}
N 2980 660 2960 660 {lab=stretched}
N 3020 690 3020 710 {lab=vss}
N 3020 660 3040 660 {lab=vss}
N 3020 790 3020 770 {lab=vdd}
N 2980 820 2960 820 {lab=disable}
N 3020 850 3020 870 {lab=out_stack}
N 3020 820 3040 820 {lab=vdd}
N 3020 950 3020 930 {lab=out_stack}
N 2980 980 2960 980 {lab=stretched_n}
N 3020 1010 3020 1030 {lab=out}
N 3020 980 3040 980 {lab=vdd}
N 3020 1110 3020 1090 {lab=out}
N 2980 1140 2960 1140 {lab=stretched_n}
N 3020 1170 3020 1190 {lab=vss}
N 3020 1140 3040 1140 {lab=vss}
N 3020 1270 3020 1250 {lab=out}
N 2980 1300 2960 1300 {lab=disable}
N 3020 1330 3020 1350 {lab=vss}
N 3020 1300 3040 1300 {lab=vss}
N 620 150 620 130 {lab=isum}
N 580 180 560 180 {lab=enable}
N 620 210 620 230 {lab=park}
N 620 180 640 180 {lab=vdd}
N 620 310 620 290 {lab=park}
N 580 340 560 340 {lab=vcas}
N 620 370 620 390 {lab=vss}
N 620 340 640 340 {lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vpb}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vpt}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vth}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=vcas}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=isum}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=chg}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=sns}
C {opin.sym} -400 -300 0 0 {name=p11 lab=rst}
C {opin.sym} -400 -270 0 0 {name=p12 lab=out}
T {enable buffer} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MEN1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -350 1 1 {name=l1 lab=vdd}
C {lab_pin.sym} -40 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -250 3 1 {name=l3 lab=disable}
C {lab_pin.sym} 40 -300 0 1 {name=l4 lab=vdd}
T {lvt: switches at 0.9 v, ss, 0 c} 110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MEN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 1 1 {name=l5 lab=disable}
C {lab_pin.sym} -40 -140 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -90 3 1 {name=l7 lab=vss}
C {lab_pin.sym} 40 -140 0 1 {name=l8 lab=vss}
T {domain minimum} 110 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 0 0 {name=MEN3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 1 1 {name=l9 lab=vdd}
C {lab_pin.sym} -40 20 0 0 {name=l10 lab=disable}
C {lab_pin.sym} 20 70 3 1 {name=l11 lab=enable}
C {lab_pin.sym} 40 20 0 1 {name=l12 lab=vdd}
T {as MEN1} 110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MEN4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 1 1 {name=l13 lab=enable}
C {lab_pin.sym} -40 180 0 0 {name=l14 lab=disable}
C {lab_pin.sym} 20 230 3 1 {name=l15 lab=vss}
C {lab_pin.sym} 40 180 0 1 {name=l16 lab=vss}
T {as MEN2} 110 160 0 0 0.2 0.2 {}
T {charge path} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MM L=10 W=0.56 nf=1 mult=144 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -350 1 1 {name=l17 lab=vdd}
C {lab_pin.sym} 560 -300 0 0 {name=l18 lab=vpb}
C {lab_pin.sym} 620 -250 3 1 {name=l19 lab=isum}
C {lab_pin.sym} 640 -300 0 1 {name=l20 lab=vdd}
T {144 separate units of w 0.56 l 10 at 125 pa, drawn apart in the array, as the vpb reference} 710 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -140 0 0 {name=MS L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -190 1 1 {name=l21 lab=isum}
C {lab_pin.sym} 560 -140 0 0 {name=l22 lab=disable}
C {lab_pin.sym} 620 -90 3 1 {name=l23 lab=feed}
C {lab_pin.sym} 640 -140 0 1 {name=l24 lab=vdd}
T {off while disabled, millivolts at 20 na} 710 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 20 0 0 {name=MC L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 1 1 {name=l25 lab=feed}
C {lab_pin.sym} 560 20 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 620 70 3 1 {name=l27 lab=chg}
C {lab_pin.sym} 640 20 0 1 {name=l28 lab=vdd}
T {two fingers share one small drain on chg} 710 0 0 0 0.2 0.2 {}
T {comparator} 1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MT L=1 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -350 1 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1160 -300 0 0 {name=l30 lab=vpt}
C {lab_pin.sym} 1220 -250 3 1 {name=l31 lab=tail}
C {lab_pin.sym} 1240 -300 0 1 {name=l32 lab=vdd}
T {24 fingers of the vpt unit: 1.2 ua, vdsat under 0.1 v} 1310 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -140 0 0 {name=MI1 L=1.4 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -190 1 1 {name=l33 lab=tail}
C {lab_pin.sym} 1160 -140 0 0 {name=l34 lab=vth}
C {lab_pin.sym} 1220 -90 3 1 {name=l35 lab=decision}
C {lab_pin.sym} 1240 -140 0 1 {name=l36 lab=tail}
T {vth on the output side, w 14 l 1.4: 19.6 um2, 3.1 mv offset sigma} 1310 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 20 0 0 {name=MI2 L=1.4 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 1 1 {name=l37 lab=tail}
C {lab_pin.sym} 1160 20 0 0 {name=l38 lab=sns}
C {lab_pin.sym} 1220 70 3 1 {name=l39 lab=mirror}
C {lab_pin.sym} 1240 20 0 1 {name=l40 lab=tail}
T {sns on the diode side carries the tail, so its source follows the ramp and its gate charge hardly moves} 1310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 180 0 0 {name=MN1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 1 1 {name=l41 lab=mirror}
C {lab_pin.sym} 1160 180 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1220 230 3 1 {name=l43 lab=vss}
C {lab_pin.sym} 1240 180 0 1 {name=l44 lab=vss}
T {lvt w/l 64: low diode voltage, so MI2 leaves triode early in the ramp, 16 um2 for offset} 1310 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 340 0 0 {name=MN2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 290 1 1 {name=l45 lab=decision}
C {lab_pin.sym} 1160 340 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1220 390 3 1 {name=l47 lab=vss}
C {lab_pin.sym} 1240 340 0 1 {name=l48 lab=vss}
T {as MN1} 1310 320 0 0 0.2 0.2 {}
T {decision stage} 1800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MD1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -350 1 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1760 -300 0 0 {name=l50 lab=vpt}
C {lab_pin.sym} 1820 -250 3 1 {name=l51 lab=decision_n}
C {lab_pin.sym} 1840 -300 0 1 {name=l52 lab=vdd}
T {one vpt unit, 50 na load} 1910 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -140 0 0 {name=MD2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -190 1 1 {name=l53 lab=decision_n}
C {lab_pin.sym} 1760 -140 0 0 {name=l54 lab=decision}
C {lab_pin.sym} 1820 -90 3 1 {name=l55 lab=vss}
C {lab_pin.sym} 1840 -140 0 1 {name=l56 lab=vss}
T {pulls decision_n down as decision rises through balance, at any vdd} 1910 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 20 0 0 {name=MD3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 1 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1760 20 0 0 {name=l58 lab=decision_n}
C {lab_pin.sym} 1820 70 3 1 {name=l59 lab=fire}
C {lab_pin.sym} 1840 20 0 1 {name=l60 lab=vdd}
T {logic size} 1910 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 180 0 0 {name=MD4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 130 1 1 {name=l61 lab=fire}
C {lab_pin.sym} 1760 180 0 0 {name=l62 lab=decision_n}
C {lab_pin.sym} 1820 230 3 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 180 0 1 {name=l64 lab=vss}
T {logic size} 1910 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 340 0 0 {name=MD5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 290 1 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1760 340 0 0 {name=l66 lab=fire}
C {lab_pin.sym} 1820 390 3 1 {name=l67 lab=fire_n}
C {lab_pin.sym} 1840 340 0 1 {name=l68 lab=vdd}
T {complement for the toggle} 1910 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MD6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 450 1 1 {name=l69 lab=fire_n}
C {lab_pin.sym} 1760 500 0 0 {name=l70 lab=fire}
C {lab_pin.sym} 1820 550 3 1 {name=l71 lab=vss}
C {lab_pin.sym} 1840 500 0 1 {name=l72 lab=vss}
T {logic size} 1910 480 0 0 0.2 0.2 {}
T {reset pulse} 2400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=MTR L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -350 1 1 {name=l73 lab=timer}
C {lab_pin.sym} 2360 -300 0 0 {name=l74 lab=fire}
C {lab_pin.sym} 2420 -250 3 1 {name=l75 lab=vss}
C {lab_pin.sym} 2440 -300 0 1 {name=l76 lab=vss}
T {empties timer while the comparator fires} 2510 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -140 0 0 {name=MTI L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -190 1 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2360 -140 0 0 {name=l78 lab=vpt}
C {lab_pin.sym} 2420 -90 3 1 {name=l79 lab=timer}
C {lab_pin.sym} 2440 -140 0 1 {name=l80 lab=vdd}
T {two vpt units, 100 na, refill the gate load on timer alone: pulse 110 ns at ss, 0 c, 70 ns at ff, 70 c} 2510 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 180 0 0 {name=MPP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 130 1 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2360 180 0 0 {name=l84 lab=timer}
C {lab_pin.sym} 2420 230 3 1 {name=l85 lab=pulse}
C {lab_pin.sym} 2440 180 0 1 {name=l86 lab=vdd}
T {weak pull-up: trip below vdd/2 keeps the width flat with vdd} 2510 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 340 0 0 {name=MPN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 290 1 1 {name=l87 lab=pulse}
C {lab_pin.sym} 2360 340 0 0 {name=l88 lab=timer}
C {lab_pin.sym} 2420 390 3 1 {name=l89 lab=vss}
C {lab_pin.sym} 2440 340 0 1 {name=l90 lab=vss}
T {strong pull-down} 2510 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 500 0 0 {name=MRP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 450 1 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2360 500 0 0 {name=l92 lab=disable}
C {lab_pin.sym} 2420 550 3 1 {name=l93 lab=rst_stack}
C {lab_pin.sym} 2440 500 0 1 {name=l94 lab=vdd}
T {two in series} 2510 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 660 0 0 {name=MRP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 610 1 1 {name=l95 lab=rst_stack}
C {lab_pin.sym} 2360 660 0 0 {name=l96 lab=pulse}
C {lab_pin.sym} 2420 710 3 1 {name=l97 lab=rst_n}
C {lab_pin.sym} 2440 660 0 1 {name=l98 lab=vdd}
T {two in series} 2510 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 820 0 0 {name=MRN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 770 1 1 {name=l99 lab=rst_n}
C {lab_pin.sym} 2360 820 0 0 {name=l100 lab=disable}
C {lab_pin.sym} 2420 870 3 1 {name=l101 lab=vss}
C {lab_pin.sym} 2440 820 0 1 {name=l102 lab=vss}
T {logic size} 2510 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 980 0 0 {name=MRN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 930 1 1 {name=l103 lab=rst_n}
C {lab_pin.sym} 2360 980 0 0 {name=l104 lab=pulse}
C {lab_pin.sym} 2420 1030 3 1 {name=l105 lab=vss}
C {lab_pin.sym} 2440 980 0 1 {name=l106 lab=vss}
T {logic size} 2510 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1140 0 0 {name=MRP3 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1090 1 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2360 1140 0 0 {name=l108 lab=rst_n}
C {lab_pin.sym} 2420 1190 3 1 {name=l109 lab=rst}
C {lab_pin.sym} 2440 1140 0 1 {name=l110 lab=vdd}
T {drives the reset line into the swap} 2510 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1300 0 0 {name=MRN3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1250 1 1 {name=l111 lab=rst}
C {lab_pin.sym} 2360 1300 0 0 {name=l112 lab=rst_n}
C {lab_pin.sym} 2420 1350 3 1 {name=l113 lab=vss}
C {lab_pin.sym} 2440 1300 0 1 {name=l114 lab=vss}
T {drives the reset line into the swap} 2510 1280 0 0 0.2 0.2 {}
T {output pulse} 3000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MO1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -350 1 1 {name=l115 lab=stretch}
C {lab_pin.sym} 2960 -300 0 0 {name=l116 lab=rst}
C {lab_pin.sym} 3020 -250 3 1 {name=l117 lab=vss}
C {lab_pin.sym} 3040 -300 0 1 {name=l118 lab=vss}
T {empties stretch within each reset pulse} 3110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -140 0 0 {name=MO2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -190 1 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2960 -140 0 0 {name=l120 lab=vpt}
C {lab_pin.sym} 3020 -90 3 1 {name=l121 lab=stretch}
C {lab_pin.sym} 3040 -140 0 1 {name=l122 lab=vdd}
T {one vpt unit refills stretch} 3110 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 20 0 0 {name=CO model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 1 1 {name=l123 lab=stretch}
C {lab_pin.sym} 3000 70 3 1 {name=l124 lab=vss}
T {0.52 pf: out stays high about 5 us, two clocks and more at every corner} 3110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 180 0 0 {name=MO3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 130 1 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2960 180 0 0 {name=l126 lab=stretch}
C {lab_pin.sym} 3020 230 3 1 {name=l127 lab=stretched}
C {lab_pin.sym} 3040 180 0 1 {name=l128 lab=vdd}
T {long channel limits the crowbar current on the slow ramp} 3110 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 340 0 0 {name=MO4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 290 1 1 {name=l129 lab=stretched}
C {lab_pin.sym} 2960 340 0 0 {name=l130 lab=stretch}
C {lab_pin.sym} 3020 390 3 1 {name=l131 lab=vss}
C {lab_pin.sym} 3040 340 0 1 {name=l132 lab=vss}
T {as MO3} 3110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 500 0 0 {name=MO5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 450 1 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2960 500 0 0 {name=l134 lab=stretched}
C {lab_pin.sym} 3020 550 3 1 {name=l135 lab=stretched_n}
C {lab_pin.sym} 3040 500 0 1 {name=l136 lab=vdd}
T {logic size} 3110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 660 0 0 {name=MO6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 610 1 1 {name=l137 lab=stretched_n}
C {lab_pin.sym} 2960 660 0 0 {name=l138 lab=stretched}
C {lab_pin.sym} 3020 710 3 1 {name=l139 lab=vss}
C {lab_pin.sym} 3040 660 0 1 {name=l140 lab=vss}
T {logic size} 3110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 820 0 0 {name=MO7 L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 770 1 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2960 820 0 0 {name=l142 lab=disable}
C {lab_pin.sym} 3020 870 3 1 {name=l143 lab=out_stack}
C {lab_pin.sym} 3040 820 0 1 {name=l144 lab=vdd}
T {two in series} 3110 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 980 0 0 {name=MO8 L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 930 1 1 {name=l145 lab=out_stack}
C {lab_pin.sym} 2960 980 0 0 {name=l146 lab=stretched_n}
C {lab_pin.sym} 3020 1030 3 1 {name=l147 lab=out}
C {lab_pin.sym} 3040 980 0 1 {name=l148 lab=vdd}
T {two in series} 3110 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1140 0 0 {name=MO9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1090 1 1 {name=l149 lab=out}
C {lab_pin.sym} 2960 1140 0 0 {name=l150 lab=stretched_n}
C {lab_pin.sym} 3020 1190 3 1 {name=l151 lab=vss}
C {lab_pin.sym} 3040 1140 0 1 {name=l152 lab=vss}
T {logic size} 3110 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1300 0 0 {name=MO10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1250 1 1 {name=l153 lab=out}
C {lab_pin.sym} 2960 1300 0 0 {name=l154 lab=disable}
C {lab_pin.sym} 3020 1350 3 1 {name=l155 lab=vss}
C {lab_pin.sym} 3040 1300 0 1 {name=l156 lab=vss}
T {holds out low while disabled} 3110 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 0 0 {name=MPARK L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 1 1 {name=l901 lab=isum}
C {lab_pin.sym} 560 180 0 0 {name=l902 lab=enable}
C {lab_pin.sym} 620 230 3 1 {name=l903 lab=park}
C {lab_pin.sym} 640 180 0 1 {name=l904 lab=vdd}
T {as MS: takes the mirror current while disabled, so isum holds its level and no enable kicks vpb} 710 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 340 0 0 {name=MDUMP L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 290 1 1 {name=l905 lab=park}
C {lab_pin.sym} 560 340 0 0 {name=l906 lab=vcas}
C {lab_pin.sym} 620 390 3 1 {name=l907 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l908 lab=vdd}
T {copy of MC: park sits where feed sits in a ramp} 710 320 0 0 0.2 0.2 {}
