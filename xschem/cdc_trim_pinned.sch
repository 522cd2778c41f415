v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 4820 -80 {lab=vdd}
N 20 260 4820 260 {lab=isum}
N 20 -30 20 -80 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N -20 0 -40 0 {lab=vpb}
N 20 30 20 130 {lab=u0}
N 20 160 40 160 {lab=u0}
N 40 160 40 100 {lab=u0}
N 20 100 40 100 {lab=u0}
N -20 160 -40 160 {lab=vss}
N 20 190 20 260 {lab=isum}
N 180 -30 180 -80 {lab=vdd}
N 180 0 200 0 {lab=vdd}
N 140 0 120 0 {lab=vpb}
N 180 30 180 130 {lab=u1}
N 180 160 200 160 {lab=u1}
N 200 160 200 100 {lab=u1}
N 180 100 200 100 {lab=u1}
N 140 160 120 160 {lab=vss}
N 180 190 180 260 {lab=isum}
N 340 -30 340 -80 {lab=vdd}
N 340 0 360 0 {lab=vdd}
N 300 0 280 0 {lab=vpb}
N 340 30 340 130 {lab=u2}
N 340 160 360 160 {lab=u2}
N 360 160 360 100 {lab=u2}
N 340 100 360 100 {lab=u2}
N 300 160 280 160 {lab=vss}
N 340 190 340 260 {lab=isum}
N 500 -30 500 -80 {lab=vdd}
N 500 0 520 0 {lab=vdd}
N 460 0 440 0 {lab=vpb}
N 500 30 500 130 {lab=u3}
N 500 160 520 160 {lab=u3}
N 520 160 520 100 {lab=u3}
N 500 100 520 100 {lab=u3}
N 460 160 440 160 {lab=vss}
N 500 190 500 260 {lab=isum}
N 660 -30 660 -80 {lab=vdd}
N 660 0 680 0 {lab=vdd}
N 620 0 600 0 {lab=vpb}
N 660 30 660 130 {lab=u4}
N 660 160 680 160 {lab=u4}
N 680 160 680 100 {lab=u4}
N 660 100 680 100 {lab=u4}
N 620 160 600 160 {lab=vss}
N 660 190 660 260 {lab=isum}
N 820 -30 820 -80 {lab=vdd}
N 820 0 840 0 {lab=vdd}
N 780 0 760 0 {lab=vpb}
N 820 30 820 130 {lab=u5}
N 820 160 840 160 {lab=u5}
N 840 160 840 100 {lab=u5}
N 820 100 840 100 {lab=u5}
N 780 160 760 160 {lab=vss}
N 820 190 820 260 {lab=isum}
N 980 -30 980 -80 {lab=vdd}
N 980 0 1000 0 {lab=vdd}
N 940 0 920 0 {lab=vpb}
N 980 30 980 130 {lab=u6}
N 980 160 1000 160 {lab=u6}
N 1000 160 1000 100 {lab=u6}
N 980 100 1000 100 {lab=u6}
N 940 160 920 160 {lab=vss}
N 980 190 980 260 {lab=isum}
N 1140 -30 1140 -80 {lab=vdd}
N 1140 0 1160 0 {lab=vdd}
N 1100 0 1080 0 {lab=vpb}
N 1140 30 1140 130 {lab=u7}
N 1140 160 1160 160 {lab=u7}
N 1160 160 1160 100 {lab=u7}
N 1140 100 1160 100 {lab=u7}
N 1100 160 1080 160 {lab=vss}
N 1140 190 1140 260 {lab=isum}
N 1300 -30 1300 -80 {lab=vdd}
N 1300 0 1320 0 {lab=vdd}
N 1260 0 1240 0 {lab=vpb}
N 1300 30 1300 130 {lab=u8}
N 1300 160 1320 160 {lab=u8}
N 1320 160 1320 100 {lab=u8}
N 1300 100 1320 100 {lab=u8}
N 1260 160 1240 160 {lab=vss}
N 1300 190 1300 260 {lab=isum}
N 1460 -30 1460 -80 {lab=vdd}
N 1460 0 1480 0 {lab=vdd}
N 1420 0 1400 0 {lab=vpb}
N 1460 30 1460 130 {lab=u9}
N 1460 160 1480 160 {lab=u9}
N 1480 160 1480 100 {lab=u9}
N 1460 100 1480 100 {lab=u9}
N 1420 160 1400 160 {lab=vss}
N 1460 190 1460 260 {lab=isum}
N 1620 -30 1620 -80 {lab=vdd}
N 1620 0 1640 0 {lab=vdd}
N 1580 0 1560 0 {lab=vpb}
N 1620 30 1620 130 {lab=u10}
N 1620 160 1640 160 {lab=u10}
N 1640 160 1640 100 {lab=u10}
N 1620 100 1640 100 {lab=u10}
N 1580 160 1560 160 {lab=vss}
N 1620 190 1620 260 {lab=isum}
N 1780 -30 1780 -80 {lab=vdd}
N 1780 0 1800 0 {lab=vdd}
N 1740 0 1720 0 {lab=vpb}
N 1780 30 1780 130 {lab=u11}
N 1780 160 1800 160 {lab=u11}
N 1800 160 1800 100 {lab=u11}
N 1780 100 1800 100 {lab=u11}
N 1740 160 1720 160 {lab=vss}
N 1780 190 1780 260 {lab=isum}
N 1940 -30 1940 -80 {lab=vdd}
N 1940 0 1960 0 {lab=vdd}
N 1900 0 1880 0 {lab=vpb}
N 1940 30 1940 130 {lab=u12}
N 1940 160 1960 160 {lab=u12}
N 1960 160 1960 100 {lab=u12}
N 1940 100 1960 100 {lab=u12}
N 1900 160 1880 160 {lab=vss}
N 1940 190 1940 260 {lab=isum}
N 2100 -30 2100 -80 {lab=vdd}
N 2100 0 2120 0 {lab=vdd}
N 2060 0 2040 0 {lab=vpb}
N 2100 30 2100 130 {lab=u13}
N 2100 160 2120 160 {lab=u13}
N 2120 160 2120 100 {lab=u13}
N 2100 100 2120 100 {lab=u13}
N 2060 160 2040 160 {lab=vss}
N 2100 190 2100 260 {lab=isum}
N 2260 -30 2260 -80 {lab=vdd}
N 2260 0 2280 0 {lab=vdd}
N 2220 0 2200 0 {lab=vpb}
N 2260 30 2260 130 {lab=u14}
N 2260 160 2280 160 {lab=u14}
N 2280 160 2280 100 {lab=u14}
N 2260 100 2280 100 {lab=u14}
N 2220 160 2200 160 {lab=vss}
N 2260 190 2260 260 {lab=isum}
N 2420 -30 2420 -80 {lab=vdd}
N 2420 0 2440 0 {lab=vdd}
N 2380 0 2360 0 {lab=vpb}
N 2420 30 2420 130 {lab=u15}
N 2420 160 2440 160 {lab=u15}
N 2440 160 2440 100 {lab=u15}
N 2420 100 2440 100 {lab=u15}
N 2380 160 2360 160 {lab=vss}
N 2420 190 2420 260 {lab=isum}
N 2580 -30 2580 -80 {lab=vdd}
N 2580 0 2600 0 {lab=vdd}
N 2540 0 2520 0 {lab=vpb}
N 2580 30 2580 130 {lab=u16}
N 2580 160 2600 160 {lab=u16}
N 2600 160 2600 100 {lab=u16}
N 2580 100 2600 100 {lab=u16}
N 2540 160 2520 160 {lab=vdd}
N 2580 190 2580 260 {lab=isum}
N 2740 -30 2740 -80 {lab=vdd}
N 2740 0 2760 0 {lab=vdd}
N 2700 0 2680 0 {lab=vpb}
N 2740 30 2740 130 {lab=u17}
N 2740 160 2760 160 {lab=u17}
N 2760 160 2760 100 {lab=u17}
N 2740 100 2760 100 {lab=u17}
N 2700 160 2680 160 {lab=vdd}
N 2740 190 2740 260 {lab=isum}
N 2900 -30 2900 -80 {lab=vdd}
N 2900 0 2920 0 {lab=vdd}
N 2860 0 2840 0 {lab=vpb}
N 2900 30 2900 130 {lab=u18}
N 2900 160 2920 160 {lab=u18}
N 2920 160 2920 100 {lab=u18}
N 2900 100 2920 100 {lab=u18}
N 2860 160 2840 160 {lab=vdd}
N 2900 190 2900 260 {lab=isum}
N 3060 -30 3060 -80 {lab=vdd}
N 3060 0 3080 0 {lab=vdd}
N 3020 0 3000 0 {lab=vpb}
N 3060 30 3060 130 {lab=u19}
N 3060 160 3080 160 {lab=u19}
N 3080 160 3080 100 {lab=u19}
N 3060 100 3080 100 {lab=u19}
N 3020 160 3000 160 {lab=vdd}
N 3060 190 3060 260 {lab=isum}
N 3220 -30 3220 -80 {lab=vdd}
N 3220 0 3240 0 {lab=vdd}
N 3180 0 3160 0 {lab=vpb}
N 3220 30 3220 130 {lab=u20}
N 3220 160 3240 160 {lab=u20}
N 3240 160 3240 100 {lab=u20}
N 3220 100 3240 100 {lab=u20}
N 3180 160 3160 160 {lab=vdd}
N 3220 190 3220 260 {lab=isum}
N 3380 -30 3380 -80 {lab=vdd}
N 3380 0 3400 0 {lab=vdd}
N 3340 0 3320 0 {lab=vpb}
N 3380 30 3380 130 {lab=u21}
N 3380 160 3400 160 {lab=u21}
N 3400 160 3400 100 {lab=u21}
N 3380 100 3400 100 {lab=u21}
N 3340 160 3320 160 {lab=vdd}
N 3380 190 3380 260 {lab=isum}
N 3540 -30 3540 -80 {lab=vdd}
N 3540 0 3560 0 {lab=vdd}
N 3500 0 3480 0 {lab=vpb}
N 3540 30 3540 130 {lab=u22}
N 3540 160 3560 160 {lab=u22}
N 3560 160 3560 100 {lab=u22}
N 3540 100 3560 100 {lab=u22}
N 3500 160 3480 160 {lab=vdd}
N 3540 190 3540 260 {lab=isum}
N 3700 -30 3700 -80 {lab=vdd}
N 3700 0 3720 0 {lab=vdd}
N 3660 0 3640 0 {lab=vpb}
N 3700 30 3700 130 {lab=u23}
N 3700 160 3720 160 {lab=u23}
N 3720 160 3720 100 {lab=u23}
N 3700 100 3720 100 {lab=u23}
N 3660 160 3640 160 {lab=vdd}
N 3700 190 3700 260 {lab=isum}
N 3860 -30 3860 -80 {lab=vdd}
N 3860 0 3880 0 {lab=vdd}
N 3820 0 3800 0 {lab=vpb}
N 3860 30 3860 130 {lab=u24}
N 3860 160 3880 160 {lab=u24}
N 3880 160 3880 100 {lab=u24}
N 3860 100 3880 100 {lab=u24}
N 3820 160 3800 160 {lab=vdd}
N 3860 190 3860 260 {lab=isum}
N 4020 -30 4020 -80 {lab=vdd}
N 4020 0 4040 0 {lab=vdd}
N 3980 0 3960 0 {lab=vpb}
N 4020 30 4020 130 {lab=u25}
N 4020 160 4040 160 {lab=u25}
N 4040 160 4040 100 {lab=u25}
N 4020 100 4040 100 {lab=u25}
N 3980 160 3960 160 {lab=vdd}
N 4020 190 4020 260 {lab=isum}
N 4180 -30 4180 -80 {lab=vdd}
N 4180 0 4200 0 {lab=vdd}
N 4140 0 4120 0 {lab=vpb}
N 4180 30 4180 130 {lab=u26}
N 4180 160 4200 160 {lab=u26}
N 4200 160 4200 100 {lab=u26}
N 4180 100 4200 100 {lab=u26}
N 4140 160 4120 160 {lab=vdd}
N 4180 190 4180 260 {lab=isum}
N 4340 -30 4340 -80 {lab=vdd}
N 4340 0 4360 0 {lab=vdd}
N 4300 0 4280 0 {lab=vpb}
N 4340 30 4340 130 {lab=u27}
N 4340 160 4360 160 {lab=u27}
N 4360 160 4360 100 {lab=u27}
N 4340 100 4360 100 {lab=u27}
N 4300 160 4280 160 {lab=vdd}
N 4340 190 4340 260 {lab=isum}
N 4500 -30 4500 -80 {lab=vdd}
N 4500 0 4520 0 {lab=vdd}
N 4460 0 4440 0 {lab=vpb}
N 4500 30 4500 130 {lab=u28}
N 4500 160 4520 160 {lab=u28}
N 4520 160 4520 100 {lab=u28}
N 4500 100 4520 100 {lab=u28}
N 4460 160 4440 160 {lab=vdd}
N 4500 190 4500 260 {lab=isum}
N 4660 -30 4660 -80 {lab=vdd}
N 4660 0 4680 0 {lab=vdd}
N 4620 0 4600 0 {lab=vpb}
N 4660 30 4660 130 {lab=u29}
N 4660 160 4680 160 {lab=u29}
N 4680 160 4680 100 {lab=u29}
N 4660 100 4680 100 {lab=u29}
N 4620 160 4600 160 {lab=vdd}
N 4660 190 4660 260 {lab=isum}
N 4820 -30 4820 -80 {lab=vdd}
N 4820 0 4840 0 {lab=vdd}
N 4780 0 4760 0 {lab=vpb}
N 4820 30 4820 130 {lab=u30}
N 4820 160 4840 160 {lab=u30}
N 4840 160 4840 100 {lab=u30}
N 4820 100 4840 100 {lab=u30}
N 4780 160 4760 160 {lab=vdd}
N 4820 190 4820 260 {lab=isum}
T {MU: W 0.56 L 10, the mirror unit, 1/160 of the reference oscillator, as in cdc_trim} 0 -200 0 0 0.2 0.2 {}
T {MS: W 0.5 L 0.5, well on its source, as in cdc_trim; units 0 to 15 on and 16 to 30 off, so isum carries code 16 with the same units and switches as the searched array} 0 -170 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vpb}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=isum}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l2 lab=isum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MS0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -40 0 0 0 {name=l4 lab=vpb}
C {lab_pin.sym} -40 160 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l6 lab=u0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MU1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 160 0 0 {name=MS1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vpb}
C {lab_pin.sym} 120 160 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 100 0 1 {name=l10 lab=u1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MU2 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 160 0 0 {name=MS2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vpb}
C {lab_pin.sym} 280 160 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l14 lab=u2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MU3 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 160 0 0 {name=MS3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=vpb}
C {lab_pin.sym} 440 160 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l18 lab=u3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MU4 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=MS4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l20 lab=vpb}
C {lab_pin.sym} 600 160 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l22 lab=u4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MU5 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MS5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l24 lab=vpb}
C {lab_pin.sym} 760 160 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l26 lab=u5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MU6 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=MS6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vpb}
C {lab_pin.sym} 920 160 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l30 lab=u6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MU7 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 160 0 0 {name=MS7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=vpb}
C {lab_pin.sym} 1080 160 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1160 100 0 1 {name=l34 lab=u7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MU8 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 160 0 0 {name=MS8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l36 lab=vpb}
C {lab_pin.sym} 1240 160 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l38 lab=u8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MU9 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=MS9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1400 0 0 0 {name=l40 lab=vpb}
C {lab_pin.sym} 1400 160 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l42 lab=u9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MU10 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=MS10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1560 0 0 0 {name=l44 lab=vpb}
C {lab_pin.sym} 1560 160 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1640 100 0 1 {name=l46 lab=u10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MU11 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 160 0 0 {name=MS11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l48 lab=vpb}
C {lab_pin.sym} 1720 160 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1800 100 0 1 {name=l50 lab=u11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MU12 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 160 0 0 {name=MS12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l52 lab=vpb}
C {lab_pin.sym} 1880 160 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1960 100 0 1 {name=l54 lab=u12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MU13 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 160 0 0 {name=MS13 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2040 0 0 0 {name=l56 lab=vpb}
C {lab_pin.sym} 2040 160 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l58 lab=u13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MU14 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 160 0 0 {name=MS14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2200 0 0 0 {name=l60 lab=vpb}
C {lab_pin.sym} 2200 160 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2280 100 0 1 {name=l62 lab=u14}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MU15 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=MS15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l64 lab=vpb}
C {lab_pin.sym} 2360 160 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2440 100 0 1 {name=l66 lab=u15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 0 0 0 {name=MU16 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 160 0 0 {name=MS16 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 0 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l68 lab=vpb}
C {lab_pin.sym} 2520 160 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2600 100 0 1 {name=l70 lab=u16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 0 0 0 {name=MU17 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 160 0 0 {name=MS17 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l72 lab=vpb}
C {lab_pin.sym} 2680 160 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2760 100 0 1 {name=l74 lab=u17}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 0 0 0 {name=MU18 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 160 0 0 {name=MS18 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2840 0 0 0 {name=l76 lab=vpb}
C {lab_pin.sym} 2840 160 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2920 100 0 1 {name=l78 lab=u18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 0 0 0 {name=MU19 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 160 0 0 {name=MS19 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 0 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3000 0 0 0 {name=l80 lab=vpb}
C {lab_pin.sym} 3000 160 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3080 100 0 1 {name=l82 lab=u19}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MU20 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 160 0 0 {name=MS20 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 0 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3160 0 0 0 {name=l84 lab=vpb}
C {lab_pin.sym} 3160 160 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 3240 100 0 1 {name=l86 lab=u20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=MU21 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3360 160 0 0 {name=MS21 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 0 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3320 0 0 0 {name=l88 lab=vpb}
C {lab_pin.sym} 3320 160 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3400 100 0 1 {name=l90 lab=u21}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 0 0 0 {name=MU22 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3520 160 0 0 {name=MS22 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 0 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l92 lab=vpb}
C {lab_pin.sym} 3480 160 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3560 100 0 1 {name=l94 lab=u22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 0 0 0 {name=MU23 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3680 160 0 0 {name=MS23 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 0 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3640 0 0 0 {name=l96 lab=vpb}
C {lab_pin.sym} 3640 160 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3720 100 0 1 {name=l98 lab=u23}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 0 0 0 {name=MU24 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 160 0 0 {name=MS24 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 0 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3800 0 0 0 {name=l100 lab=vpb}
C {lab_pin.sym} 3800 160 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 3880 100 0 1 {name=l102 lab=u24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MU25 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 160 0 0 {name=MS25 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 0 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3960 0 0 0 {name=l104 lab=vpb}
C {lab_pin.sym} 3960 160 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 4040 100 0 1 {name=l106 lab=u25}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 0 0 0 {name=MU26 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4160 160 0 0 {name=MS26 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 0 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 4120 0 0 0 {name=l108 lab=vpb}
C {lab_pin.sym} 4120 160 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 4200 100 0 1 {name=l110 lab=u26}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 0 0 0 {name=MU27 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4320 160 0 0 {name=MS27 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4360 0 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 4280 0 0 0 {name=l112 lab=vpb}
C {lab_pin.sym} 4280 160 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 4360 100 0 1 {name=l114 lab=u27}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 0 0 0 {name=MU28 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 160 0 0 {name=MS28 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 0 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 4440 0 0 0 {name=l116 lab=vpb}
C {lab_pin.sym} 4440 160 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 4520 100 0 1 {name=l118 lab=u28}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4640 0 0 0 {name=MU29 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4640 160 0 0 {name=MS29 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 0 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 4600 0 0 0 {name=l120 lab=vpb}
C {lab_pin.sym} 4600 160 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 4680 100 0 1 {name=l122 lab=u29}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MU30 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4800 160 0 0 {name=MS30 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4840 0 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 4760 0 0 0 {name=l124 lab=vpb}
C {lab_pin.sym} 4760 160 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 4840 100 0 1 {name=l126 lab=u30}
