v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1120 0 1180 0 {lab=vdd}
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
N 1120 420 1180 420 {lab=vdd}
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
N 1120 840 1180 840 {lab=vdd}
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
N 1120 1260 1180 1260 {lab=vdd}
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
N 1120 1680 1180 1680 {lab=vss}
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
C {lab_pin.sym} 1120 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MU0 L=20 W=2.21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -200 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -150 0 0 {name=l3 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l4 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 1120 420 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 270 0 0 {name=MU1 L=20 W=6.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 270 0 0 {name=l7 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l8 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1120 840 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 690 0 0 {name=MU2 L=20 W=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 640 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 690 0 0 {name=l11 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l12 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1120 1260 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1110 0 0 {name=MU3 L=20 W=26.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1060 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1110 0 0 {name=l15 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1260 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1230 0 1 {name=l16 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1120 1680 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1530 0 0 {name=MU4 L=18.2 W=47.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1480 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1530 0 0 {name=l19 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1680 0 0 {name=MS4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1650 0 1 {name=l20 sig_type=std_logic lab=unit4}
T {W 2.21 L 20: as in cdc_trim} 1270 -190 0 0 0.16 0.16 {}
T {W 0.5 L 0.5: as in cdc_trim} 1270 10 0 0 0.16 0.16 {}
T {W 6.48 L 20: as in cdc_trim} 1270 230 0 0 0.16 0.16 {}
T {W 1 L 0.5: as in cdc_trim} 1270 430 0 0 0.16 0.16 {}
T {W 13.32 L 20: as in cdc_trim} 1270 650 0 0 0.16 0.16 {}
T {W 2 L 0.5: as in cdc_trim} 1270 850 0 0 0.16 0.16 {}
T {W 26.2 L 20: as in cdc_trim} 1270 1070 0 0 0.16 0.16 {}
T {W 4 L 0.5: as in cdc_trim} 1270 1270 0 0 0.16 0.16 {}
T {W 47.29 L 18.2: as in cdc_trim} 1270 1490 0 0 0.16 0.16 {}
T {W 8 L 0.5: as in cdc_trim} 1270 1690 0 0 0.16 0.16 {}
T {units and switches pinned at code 16} 1150 -760 0 0 0.3 0.3 {}
T {bit 4 on, bits 0 to 3 off:
the searched array's
devices at code 16, so
both summing nodes carry
the same structure} 700 -180 0 0 0.16 0.16 {}
