v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 180 0 {lab=t0}
N 220 -110 220 -90 {lab=vdd}
N 220 -60 240 -60 {lab=vdd}
N 240 -90 240 -60 {lab=vdd}
N 220 -90 240 -90 {lab=vdd}
N 220 110 220 90 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 90 240 60 {lab=vss}
N 220 90 240 90 {lab=vss}
N 220 -30 220 0 {lab=inverted0}
N 220 0 220 30 {lab=inverted0}
N 180 -60 180 0 {lab=t0}
N 180 0 180 60 {lab=t0}
N 220 0 480 0 {lab=inverted0}
N 520 -110 520 -90 {lab=vdd}
N 520 -60 540 -60 {lab=vdd}
N 540 -90 540 -60 {lab=vdd}
N 520 -90 540 -90 {lab=vdd}
N 520 110 520 90 {lab=vss}
N 520 60 540 60 {lab=vss}
N 540 90 540 60 {lab=vss}
N 520 90 540 90 {lab=vss}
N 520 -30 520 0 {lab=restored0}
N 520 0 520 30 {lab=restored0}
N 480 -60 480 0 {lab=inverted0}
N 480 0 480 60 {lab=inverted0}
N 520 0 780 0 {lab=restored0}
N 820 -110 820 -90 {lab=vdd}
N 820 -60 840 -60 {lab=vdd}
N 840 -90 840 -60 {lab=vdd}
N 820 -90 840 -90 {lab=vdd}
N 820 110 820 90 {lab=vss}
N 820 60 840 60 {lab=vss}
N 840 90 840 60 {lab=vss}
N 820 90 840 90 {lab=vss}
N 820 -30 820 0 {lab=gate0}
N 820 0 820 30 {lab=gate0}
N 780 -60 780 0 {lab=restored0}
N 780 0 780 60 {lab=restored0}
N 820 0 1100 0 {lab=gate0}
N 1100 0 1180 0 {lab=gate0}
N 1220 -200 1220 -180 {lab=vdd}
N 1220 -150 1240 -150 {lab=vdd}
N 1240 -180 1240 -150 {lab=vdd}
N 1220 -180 1240 -180 {lab=vdd}
N 1160 -150 1180 -150 {lab=vpb}
N 1220 -120 1220 -30 {lab=unit0}
N 1220 0 1240 0 {lab=unit0}
N 1240 -30 1240 0 {lab=unit0}
N 1220 -30 1240 -30 {lab=unit0}
N 1220 30 1220 60 {lab=isum}
N 1220 60 1640 60 {lab=isum}
N 1640 -300 1640 60 {lab=isum}
N 0 420 180 420 {lab=t1}
N 220 310 220 330 {lab=vdd}
N 220 360 240 360 {lab=vdd}
N 240 330 240 360 {lab=vdd}
N 220 330 240 330 {lab=vdd}
N 220 530 220 510 {lab=vss}
N 220 480 240 480 {lab=vss}
N 240 510 240 480 {lab=vss}
N 220 510 240 510 {lab=vss}
N 220 390 220 420 {lab=inverted1}
N 220 420 220 450 {lab=inverted1}
N 180 360 180 420 {lab=t1}
N 180 420 180 480 {lab=t1}
N 220 420 480 420 {lab=inverted1}
N 520 310 520 330 {lab=vdd}
N 520 360 540 360 {lab=vdd}
N 540 330 540 360 {lab=vdd}
N 520 330 540 330 {lab=vdd}
N 520 530 520 510 {lab=vss}
N 520 480 540 480 {lab=vss}
N 540 510 540 480 {lab=vss}
N 520 510 540 510 {lab=vss}
N 520 390 520 420 {lab=restored1}
N 520 420 520 450 {lab=restored1}
N 480 360 480 420 {lab=inverted1}
N 480 420 480 480 {lab=inverted1}
N 520 420 780 420 {lab=restored1}
N 820 310 820 330 {lab=vdd}
N 820 360 840 360 {lab=vdd}
N 840 330 840 360 {lab=vdd}
N 820 330 840 330 {lab=vdd}
N 820 530 820 510 {lab=vss}
N 820 480 840 480 {lab=vss}
N 840 510 840 480 {lab=vss}
N 820 510 840 510 {lab=vss}
N 820 390 820 420 {lab=gate1}
N 820 420 820 450 {lab=gate1}
N 780 360 780 420 {lab=restored1}
N 780 420 780 480 {lab=restored1}
N 820 420 1100 420 {lab=gate1}
N 1100 420 1180 420 {lab=gate1}
N 1220 220 1220 240 {lab=vdd}
N 1220 270 1240 270 {lab=vdd}
N 1240 240 1240 270 {lab=vdd}
N 1220 240 1240 240 {lab=vdd}
N 1160 270 1180 270 {lab=vpb}
N 1220 300 1220 390 {lab=unit1}
N 1220 420 1240 420 {lab=unit1}
N 1240 390 1240 420 {lab=unit1}
N 1220 390 1240 390 {lab=unit1}
N 1220 450 1220 480 {lab=isum}
N 1220 480 1640 480 {lab=isum}
N 1640 60 1640 480 {lab=isum}
N 0 840 180 840 {lab=t2}
N 220 730 220 750 {lab=vdd}
N 220 780 240 780 {lab=vdd}
N 240 750 240 780 {lab=vdd}
N 220 750 240 750 {lab=vdd}
N 220 950 220 930 {lab=vss}
N 220 900 240 900 {lab=vss}
N 240 930 240 900 {lab=vss}
N 220 930 240 930 {lab=vss}
N 220 810 220 840 {lab=inverted2}
N 220 840 220 870 {lab=inverted2}
N 180 780 180 840 {lab=t2}
N 180 840 180 900 {lab=t2}
N 220 840 480 840 {lab=inverted2}
N 520 730 520 750 {lab=vdd}
N 520 780 540 780 {lab=vdd}
N 540 750 540 780 {lab=vdd}
N 520 750 540 750 {lab=vdd}
N 520 950 520 930 {lab=vss}
N 520 900 540 900 {lab=vss}
N 540 930 540 900 {lab=vss}
N 520 930 540 930 {lab=vss}
N 520 810 520 840 {lab=restored2}
N 520 840 520 870 {lab=restored2}
N 480 780 480 840 {lab=inverted2}
N 480 840 480 900 {lab=inverted2}
N 520 840 780 840 {lab=restored2}
N 820 730 820 750 {lab=vdd}
N 820 780 840 780 {lab=vdd}
N 840 750 840 780 {lab=vdd}
N 820 750 840 750 {lab=vdd}
N 820 950 820 930 {lab=vss}
N 820 900 840 900 {lab=vss}
N 840 930 840 900 {lab=vss}
N 820 930 840 930 {lab=vss}
N 820 810 820 840 {lab=gate2}
N 820 840 820 870 {lab=gate2}
N 780 780 780 840 {lab=restored2}
N 780 840 780 900 {lab=restored2}
N 820 840 1100 840 {lab=gate2}
N 1100 840 1180 840 {lab=gate2}
N 1220 640 1220 660 {lab=vdd}
N 1220 690 1240 690 {lab=vdd}
N 1240 660 1240 690 {lab=vdd}
N 1220 660 1240 660 {lab=vdd}
N 1160 690 1180 690 {lab=vpb}
N 1220 720 1220 810 {lab=unit2}
N 1220 840 1240 840 {lab=unit2}
N 1240 810 1240 840 {lab=unit2}
N 1220 810 1240 810 {lab=unit2}
N 1220 870 1220 900 {lab=isum}
N 1220 900 1640 900 {lab=isum}
N 1640 480 1640 900 {lab=isum}
N 0 1260 180 1260 {lab=t3}
N 220 1150 220 1170 {lab=vdd}
N 220 1200 240 1200 {lab=vdd}
N 240 1170 240 1200 {lab=vdd}
N 220 1170 240 1170 {lab=vdd}
N 220 1370 220 1350 {lab=vss}
N 220 1320 240 1320 {lab=vss}
N 240 1350 240 1320 {lab=vss}
N 220 1350 240 1350 {lab=vss}
N 220 1230 220 1260 {lab=inverted3}
N 220 1260 220 1290 {lab=inverted3}
N 180 1200 180 1260 {lab=t3}
N 180 1260 180 1320 {lab=t3}
N 220 1260 480 1260 {lab=inverted3}
N 520 1150 520 1170 {lab=vdd}
N 520 1200 540 1200 {lab=vdd}
N 540 1170 540 1200 {lab=vdd}
N 520 1170 540 1170 {lab=vdd}
N 520 1370 520 1350 {lab=vss}
N 520 1320 540 1320 {lab=vss}
N 540 1350 540 1320 {lab=vss}
N 520 1350 540 1350 {lab=vss}
N 520 1230 520 1260 {lab=restored3}
N 520 1260 520 1290 {lab=restored3}
N 480 1200 480 1260 {lab=inverted3}
N 480 1260 480 1320 {lab=inverted3}
N 520 1260 780 1260 {lab=restored3}
N 820 1150 820 1170 {lab=vdd}
N 820 1200 840 1200 {lab=vdd}
N 840 1170 840 1200 {lab=vdd}
N 820 1170 840 1170 {lab=vdd}
N 820 1370 820 1350 {lab=vss}
N 820 1320 840 1320 {lab=vss}
N 840 1350 840 1320 {lab=vss}
N 820 1350 840 1350 {lab=vss}
N 820 1230 820 1260 {lab=gate3}
N 820 1260 820 1290 {lab=gate3}
N 780 1200 780 1260 {lab=restored3}
N 780 1260 780 1320 {lab=restored3}
N 820 1260 1100 1260 {lab=gate3}
N 1100 1260 1180 1260 {lab=gate3}
N 1220 1060 1220 1080 {lab=vdd}
N 1220 1110 1240 1110 {lab=vdd}
N 1240 1080 1240 1110 {lab=vdd}
N 1220 1080 1240 1080 {lab=vdd}
N 1160 1110 1180 1110 {lab=vpb}
N 1220 1140 1220 1230 {lab=unit3}
N 1220 1260 1240 1260 {lab=unit3}
N 1240 1230 1240 1260 {lab=unit3}
N 1220 1230 1240 1230 {lab=unit3}
N 1220 1290 1220 1320 {lab=isum}
N 1220 1320 1640 1320 {lab=isum}
N 1640 900 1640 1320 {lab=isum}
N 0 1680 180 1680 {lab=t4}
N 220 1570 220 1590 {lab=vdd}
N 220 1620 240 1620 {lab=vdd}
N 240 1590 240 1620 {lab=vdd}
N 220 1590 240 1590 {lab=vdd}
N 220 1790 220 1770 {lab=vss}
N 220 1740 240 1740 {lab=vss}
N 240 1770 240 1740 {lab=vss}
N 220 1770 240 1770 {lab=vss}
N 220 1650 220 1680 {lab=inverted4}
N 220 1680 220 1710 {lab=inverted4}
N 180 1620 180 1680 {lab=t4}
N 180 1680 180 1740 {lab=t4}
N 220 1680 480 1680 {lab=inverted4}
N 520 1570 520 1590 {lab=vdd}
N 520 1620 540 1620 {lab=vdd}
N 540 1590 540 1620 {lab=vdd}
N 520 1590 540 1590 {lab=vdd}
N 520 1790 520 1770 {lab=vss}
N 520 1740 540 1740 {lab=vss}
N 540 1770 540 1740 {lab=vss}
N 520 1770 540 1770 {lab=vss}
N 520 1650 520 1680 {lab=restored4}
N 520 1680 520 1710 {lab=restored4}
N 480 1620 480 1680 {lab=inverted4}
N 480 1680 480 1740 {lab=inverted4}
N 520 1680 780 1680 {lab=restored4}
N 820 1570 820 1590 {lab=vdd}
N 820 1620 840 1620 {lab=vdd}
N 840 1590 840 1620 {lab=vdd}
N 820 1590 840 1590 {lab=vdd}
N 820 1790 820 1770 {lab=vss}
N 820 1740 840 1740 {lab=vss}
N 840 1770 840 1740 {lab=vss}
N 820 1770 840 1770 {lab=vss}
N 820 1650 820 1680 {lab=gate4}
N 820 1680 820 1710 {lab=gate4}
N 780 1620 780 1680 {lab=restored4}
N 780 1680 780 1740 {lab=restored4}
N 820 1680 1100 1680 {lab=gate4}
N 1100 1680 1180 1680 {lab=gate4}
N 1220 1480 1220 1500 {lab=vdd}
N 1220 1530 1240 1530 {lab=vdd}
N 1240 1500 1240 1530 {lab=vdd}
N 1220 1500 1240 1500 {lab=vdd}
N 1160 1530 1180 1530 {lab=vpb}
N 1220 1560 1220 1650 {lab=unit4}
N 1220 1680 1240 1680 {lab=unit4}
N 1240 1650 1240 1680 {lab=unit4}
N 1220 1650 1240 1650 {lab=unit4}
N 1220 1710 1220 1740 {lab=isum}
N 1220 1740 1640 1740 {lab=isum}
N 1640 1320 1640 1740 {lab=isum}
N 1640 -300 1700 -300 {lab=isum}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=vpb}
C {iopin.sym} 1700 -300 0 0 {name=p4 lab=isum}
C {ipin.sym} 0 0 0 0 {name=p5 lab=t0}
C {ipin.sym} 0 420 0 0 {name=p6 lab=t1}
C {ipin.sym} 0 840 0 0 {name=p7 lab=t2}
C {ipin.sym} 0 1260 0 0 {name=p8 lab=t3}
C {ipin.sym} 0 1680 0 0 {name=p9 lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MI0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MI0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 2 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MB0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -110 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MB0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 110 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MG0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MG0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l7 sig_type=std_logic lab=gate0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MU0 L=20 W=2.21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -150 0 0 {name=l9 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l10 sig_type=std_logic lab=unit0}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MI1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MI1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 360 0 0 {name=MB1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MB1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=MG1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MG1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 420 0 1 {name=l17 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 270 0 0 {name=MU1 L=20 W=6.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 270 0 0 {name=l19 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l20 sig_type=std_logic lab=unit1}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MI2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MI2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 780 0 0 {name=MB2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 730 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MB2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 950 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MG2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MG2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 840 0 1 {name=l27 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 690 0 0 {name=MU2 L=20 W=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 640 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 690 0 0 {name=l29 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l30 sig_type=std_logic lab=unit2}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MI3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MI3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MB3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1150 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1320 0 0 {name=MB3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MG3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1150 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MG3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1260 0 1 {name=l37 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1110 0 0 {name=MU3 L=20 W=26.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1060 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1110 0 0 {name=l39 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1260 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1230 0 1 {name=l40 sig_type=std_logic lab=unit3}
C {sky130_fd_pr/pfet_01v8.sym} 200 1620 0 0 {name=MI4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1740 0 0 {name=MI4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1620 0 0 {name=MB4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1740 0 0 {name=MB4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1790 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1620 0 0 {name=MG4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1740 0 0 {name=MG4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1790 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1680 0 1 {name=l47 sig_type=std_logic lab=gate4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1530 0 0 {name=MU4 L=18.2 W=47.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1480 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1530 0 0 {name=l49 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1680 0 0 {name=MS4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1650 0 1 {name=l50 sig_type=std_logic lab=unit4}
T {W 2.21 L 20: one unit; L at the
top of the kit's bin gives
the widest device, whose
weight moves least with
the corner} 1270 -190 0 0 0.16 0.16 {}
T {W 0.5 L 0.5 pfet_01v8, well on
the unit's node: standard vt and
L 0.5 keep five off switches
near 1 pa at ff, 70 c} 1270 10 0 0 0.16 0.16 {}
T {W 6.48 L 20: two units} 1270 230 0 0 0.16 0.16 {}
T {W 1 L 0.5: width doubles
with the bit, same drop} 1270 430 0 0 0.16 0.16 {}
T {W 13.32 L 20: four units} 1270 650 0 0 0.16 0.16 {}
T {W 2 L 0.5: width doubles
with the bit, same drop} 1270 850 0 0 0.16 0.16 {}
T {W 26.2 L 20: eight units} 1270 1070 0 0 0.16 0.16 {}
T {W 4 L 0.5: width doubles
with the bit, same drop} 1270 1270 0 0 0.16 0.16 {}
T {W 47.29 L 18.2: sixteen
units, 860 um2 for a
0.2 LSB sigma of the 15
to 16 step} 1270 1490 0 0 0.16 0.16 {}
T {W 8 L 0.5: width doubles
with the bit, same drop} 1270 1690 0 0 0.16 0.16 {}
T {bit inputs from the always-on domain} 0 -760 0 0 0.3 0.3 {}
T {units and switches} 1150 -760 0 0 0.3 0.3 {}
T {widths set without mismatch at ss, 0 c, where the narrow low bits weigh least:
every step there lies between 0.97 and 1.04 LSB, and the 15 to 16 step
reads 0.89 LSB at tt and 0.76 LSB at ff, 70 c} 1150 -700 0 0 0.16 0.16 {}
T {inverter pair from vdd, then
the switch driver: a high bit
turns its switch on; W 0.42
L 0.35, the domain minimum} 200 -180 0 0 0.16 0.16 {}
