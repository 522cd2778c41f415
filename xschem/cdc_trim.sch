v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=vdd}
N -20 0 -40 0 {lab=vpb}
N 20 30 20 50 {lab=units0}
N 20 0 40 0 {lab=vdd}
N 2320 -30 2320 -50 {lab=units0}
N 2280 0 2260 0 {lab=gate0}
N 2320 30 2320 50 {lab=isum}
N 2320 0 2340 0 {lab=units0}
N 3020 -30 3020 -50 {lab=vdd}
N 2980 0 2960 0 {lab=t0}
N 3020 30 3020 50 {lab=inverted0}
N 3020 0 3040 0 {lab=vdd}
N 3020 130 3020 110 {lab=inverted0}
N 2980 160 2960 160 {lab=t0}
N 3020 190 3020 210 {lab=vss}
N 3020 160 3040 160 {lab=vss}
N 3520 -30 3520 -50 {lab=vdd}
N 3480 0 3460 0 {lab=inverted0}
N 3520 30 3520 50 {lab=restored0}
N 3520 0 3540 0 {lab=vdd}
N 3520 130 3520 110 {lab=restored0}
N 3480 160 3460 160 {lab=inverted0}
N 3520 190 3520 210 {lab=vss}
N 3520 160 3540 160 {lab=vss}
N 4020 -30 4020 -50 {lab=vdd}
N 3980 0 3960 0 {lab=restored0}
N 4020 30 4020 50 {lab=gate0}
N 4020 0 4040 0 {lab=vdd}
N 4020 130 4020 110 {lab=gate0}
N 3980 160 3960 160 {lab=restored0}
N 4020 190 4020 210 {lab=vss}
N 4020 160 4040 160 {lab=vss}
N 20 870 20 850 {lab=vdd}
N -20 900 -40 900 {lab=vpb}
N 20 930 20 950 {lab=units1}
N 20 900 40 900 {lab=vdd}
N 280 870 280 850 {lab=vdd}
N 240 900 220 900 {lab=vpb}
N 280 930 280 950 {lab=units1}
N 280 900 300 900 {lab=vdd}
N 2320 870 2320 850 {lab=units1}
N 2280 900 2260 900 {lab=gate1}
N 2320 930 2320 950 {lab=isum}
N 2320 900 2340 900 {lab=units1}
N 3020 870 3020 850 {lab=vdd}
N 2980 900 2960 900 {lab=t1}
N 3020 930 3020 950 {lab=inverted1}
N 3020 900 3040 900 {lab=vdd}
N 3020 1030 3020 1010 {lab=inverted1}
N 2980 1060 2960 1060 {lab=t1}
N 3020 1090 3020 1110 {lab=vss}
N 3020 1060 3040 1060 {lab=vss}
N 3520 870 3520 850 {lab=vdd}
N 3480 900 3460 900 {lab=inverted1}
N 3520 930 3520 950 {lab=restored1}
N 3520 900 3540 900 {lab=vdd}
N 3520 1030 3520 1010 {lab=restored1}
N 3480 1060 3460 1060 {lab=inverted1}
N 3520 1090 3520 1110 {lab=vss}
N 3520 1060 3540 1060 {lab=vss}
N 4020 870 4020 850 {lab=vdd}
N 3980 900 3960 900 {lab=restored1}
N 4020 930 4020 950 {lab=gate1}
N 4020 900 4040 900 {lab=vdd}
N 4020 1030 4020 1010 {lab=gate1}
N 3980 1060 3960 1060 {lab=restored1}
N 4020 1090 4020 1110 {lab=vss}
N 4020 1060 4040 1060 {lab=vss}
N 20 1770 20 1750 {lab=vdd}
N -20 1800 -40 1800 {lab=vpb}
N 20 1830 20 1850 {lab=units2}
N 20 1800 40 1800 {lab=vdd}
N 280 1770 280 1750 {lab=vdd}
N 240 1800 220 1800 {lab=vpb}
N 280 1830 280 1850 {lab=units2}
N 280 1800 300 1800 {lab=vdd}
N 540 1770 540 1750 {lab=vdd}
N 500 1800 480 1800 {lab=vpb}
N 540 1830 540 1850 {lab=units2}
N 540 1800 560 1800 {lab=vdd}
N 800 1770 800 1750 {lab=vdd}
N 760 1800 740 1800 {lab=vpb}
N 800 1830 800 1850 {lab=units2}
N 800 1800 820 1800 {lab=vdd}
N 2320 1770 2320 1750 {lab=units2}
N 2280 1800 2260 1800 {lab=gate2}
N 2320 1830 2320 1850 {lab=isum}
N 2320 1800 2340 1800 {lab=units2}
N 3020 1770 3020 1750 {lab=vdd}
N 2980 1800 2960 1800 {lab=t2}
N 3020 1830 3020 1850 {lab=inverted2}
N 3020 1800 3040 1800 {lab=vdd}
N 3020 1930 3020 1910 {lab=inverted2}
N 2980 1960 2960 1960 {lab=t2}
N 3020 1990 3020 2010 {lab=vss}
N 3020 1960 3040 1960 {lab=vss}
N 3520 1770 3520 1750 {lab=vdd}
N 3480 1800 3460 1800 {lab=inverted2}
N 3520 1830 3520 1850 {lab=restored2}
N 3520 1800 3540 1800 {lab=vdd}
N 3520 1930 3520 1910 {lab=restored2}
N 3480 1960 3460 1960 {lab=inverted2}
N 3520 1990 3520 2010 {lab=vss}
N 3520 1960 3540 1960 {lab=vss}
N 4020 1770 4020 1750 {lab=vdd}
N 3980 1800 3960 1800 {lab=restored2}
N 4020 1830 4020 1850 {lab=gate2}
N 4020 1800 4040 1800 {lab=vdd}
N 4020 1930 4020 1910 {lab=gate2}
N 3980 1960 3960 1960 {lab=restored2}
N 4020 1990 4020 2010 {lab=vss}
N 4020 1960 4040 1960 {lab=vss}
N 20 2670 20 2650 {lab=vdd}
N -20 2700 -40 2700 {lab=vpb}
N 20 2730 20 2750 {lab=units3}
N 20 2700 40 2700 {lab=vdd}
N 280 2670 280 2650 {lab=vdd}
N 240 2700 220 2700 {lab=vpb}
N 280 2730 280 2750 {lab=units3}
N 280 2700 300 2700 {lab=vdd}
N 540 2670 540 2650 {lab=vdd}
N 500 2700 480 2700 {lab=vpb}
N 540 2730 540 2750 {lab=units3}
N 540 2700 560 2700 {lab=vdd}
N 800 2670 800 2650 {lab=vdd}
N 760 2700 740 2700 {lab=vpb}
N 800 2730 800 2750 {lab=units3}
N 800 2700 820 2700 {lab=vdd}
N 1060 2670 1060 2650 {lab=vdd}
N 1020 2700 1000 2700 {lab=vpb}
N 1060 2730 1060 2750 {lab=units3}
N 1060 2700 1080 2700 {lab=vdd}
N 1320 2670 1320 2650 {lab=vdd}
N 1280 2700 1260 2700 {lab=vpb}
N 1320 2730 1320 2750 {lab=units3}
N 1320 2700 1340 2700 {lab=vdd}
N 1580 2670 1580 2650 {lab=vdd}
N 1540 2700 1520 2700 {lab=vpb}
N 1580 2730 1580 2750 {lab=units3}
N 1580 2700 1600 2700 {lab=vdd}
N 1840 2670 1840 2650 {lab=vdd}
N 1800 2700 1780 2700 {lab=vpb}
N 1840 2730 1840 2750 {lab=units3}
N 1840 2700 1860 2700 {lab=vdd}
N 2320 2670 2320 2650 {lab=units3}
N 2280 2700 2260 2700 {lab=gate3}
N 2320 2730 2320 2750 {lab=isum}
N 2320 2700 2340 2700 {lab=units3}
N 3020 2670 3020 2650 {lab=vdd}
N 2980 2700 2960 2700 {lab=t3}
N 3020 2730 3020 2750 {lab=inverted3}
N 3020 2700 3040 2700 {lab=vdd}
N 3020 2830 3020 2810 {lab=inverted3}
N 2980 2860 2960 2860 {lab=t3}
N 3020 2890 3020 2910 {lab=vss}
N 3020 2860 3040 2860 {lab=vss}
N 3520 2670 3520 2650 {lab=vdd}
N 3480 2700 3460 2700 {lab=inverted3}
N 3520 2730 3520 2750 {lab=restored3}
N 3520 2700 3540 2700 {lab=vdd}
N 3520 2830 3520 2810 {lab=restored3}
N 3480 2860 3460 2860 {lab=inverted3}
N 3520 2890 3520 2910 {lab=vss}
N 3520 2860 3540 2860 {lab=vss}
N 4020 2670 4020 2650 {lab=vdd}
N 3980 2700 3960 2700 {lab=restored3}
N 4020 2730 4020 2750 {lab=gate3}
N 4020 2700 4040 2700 {lab=vdd}
N 4020 2830 4020 2810 {lab=gate3}
N 3980 2860 3960 2860 {lab=restored3}
N 4020 2890 4020 2910 {lab=vss}
N 4020 2860 4040 2860 {lab=vss}
N 20 3570 20 3550 {lab=vdd}
N -20 3600 -40 3600 {lab=vpb}
N 20 3630 20 3650 {lab=units4}
N 20 3600 40 3600 {lab=vdd}
N 280 3570 280 3550 {lab=vdd}
N 240 3600 220 3600 {lab=vpb}
N 280 3630 280 3650 {lab=units4}
N 280 3600 300 3600 {lab=vdd}
N 540 3570 540 3550 {lab=vdd}
N 500 3600 480 3600 {lab=vpb}
N 540 3630 540 3650 {lab=units4}
N 540 3600 560 3600 {lab=vdd}
N 800 3570 800 3550 {lab=vdd}
N 760 3600 740 3600 {lab=vpb}
N 800 3630 800 3650 {lab=units4}
N 800 3600 820 3600 {lab=vdd}
N 1060 3570 1060 3550 {lab=vdd}
N 1020 3600 1000 3600 {lab=vpb}
N 1060 3630 1060 3650 {lab=units4}
N 1060 3600 1080 3600 {lab=vdd}
N 1320 3570 1320 3550 {lab=vdd}
N 1280 3600 1260 3600 {lab=vpb}
N 1320 3630 1320 3650 {lab=units4}
N 1320 3600 1340 3600 {lab=vdd}
N 1580 3570 1580 3550 {lab=vdd}
N 1540 3600 1520 3600 {lab=vpb}
N 1580 3630 1580 3650 {lab=units4}
N 1580 3600 1600 3600 {lab=vdd}
N 1840 3570 1840 3550 {lab=vdd}
N 1800 3600 1780 3600 {lab=vpb}
N 1840 3630 1840 3650 {lab=units4}
N 1840 3600 1860 3600 {lab=vdd}
N 20 3730 20 3710 {lab=vdd}
N -20 3760 -40 3760 {lab=vpb}
N 20 3790 20 3810 {lab=units4}
N 20 3760 40 3760 {lab=vdd}
N 280 3730 280 3710 {lab=vdd}
N 240 3760 220 3760 {lab=vpb}
N 280 3790 280 3810 {lab=units4}
N 280 3760 300 3760 {lab=vdd}
N 540 3730 540 3710 {lab=vdd}
N 500 3760 480 3760 {lab=vpb}
N 540 3790 540 3810 {lab=units4}
N 540 3760 560 3760 {lab=vdd}
N 800 3730 800 3710 {lab=vdd}
N 760 3760 740 3760 {lab=vpb}
N 800 3790 800 3810 {lab=units4}
N 800 3760 820 3760 {lab=vdd}
N 1060 3730 1060 3710 {lab=vdd}
N 1020 3760 1000 3760 {lab=vpb}
N 1060 3790 1060 3810 {lab=units4}
N 1060 3760 1080 3760 {lab=vdd}
N 1320 3730 1320 3710 {lab=vdd}
N 1280 3760 1260 3760 {lab=vpb}
N 1320 3790 1320 3810 {lab=units4}
N 1320 3760 1340 3760 {lab=vdd}
N 1580 3730 1580 3710 {lab=vdd}
N 1540 3760 1520 3760 {lab=vpb}
N 1580 3790 1580 3810 {lab=units4}
N 1580 3760 1600 3760 {lab=vdd}
N 1840 3730 1840 3710 {lab=vdd}
N 1800 3760 1780 3760 {lab=vpb}
N 1840 3790 1840 3810 {lab=units4}
N 1840 3760 1860 3760 {lab=vdd}
N 2320 3570 2320 3550 {lab=units4}
N 2280 3600 2260 3600 {lab=gate4}
N 2320 3630 2320 3650 {lab=isum}
N 2320 3600 2340 3600 {lab=units4}
N 3020 3570 3020 3550 {lab=vdd}
N 2980 3600 2960 3600 {lab=t4}
N 3020 3630 3020 3650 {lab=inverted4}
N 3020 3600 3040 3600 {lab=vdd}
N 3020 3730 3020 3710 {lab=inverted4}
N 2980 3760 2960 3760 {lab=t4}
N 3020 3790 3020 3810 {lab=vss}
N 3020 3760 3040 3760 {lab=vss}
N 3520 3570 3520 3550 {lab=vdd}
N 3480 3600 3460 3600 {lab=inverted4}
N 3520 3630 3520 3650 {lab=restored4}
N 3520 3600 3540 3600 {lab=vdd}
N 3520 3730 3520 3710 {lab=restored4}
N 3480 3760 3460 3760 {lab=inverted4}
N 3520 3790 3520 3810 {lab=vss}
N 3520 3760 3540 3760 {lab=vss}
N 4020 3570 4020 3550 {lab=vdd}
N 3980 3600 3960 3600 {lab=restored4}
N 4020 3630 4020 3650 {lab=gate4}
N 4020 3600 4040 3600 {lab=vdd}
N 4020 3730 4020 3710 {lab=gate4}
N 3980 3760 3960 3760 {lab=restored4}
N 4020 3790 4020 3810 {lab=vss}
N 4020 3760 4040 3760 {lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vpb}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=isum}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=t0}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=t3}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=t4}
T {bit 0, 1 unit} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU0_0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 0.56 L 10: the mirror unit, 125 pA} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MS0 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.5 L 0.35, body on its source: 7 mV on at vdd 0.9 V, ss, 0 C} 2410 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MA0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42 L 0.35: vdd-supplied input stage} 3110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MA0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42 L 0.35: minimum in the vdd domain} 3110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MB0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second of the pair: full vdd levels} 3610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MB0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MC0P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch polarity: gate low adds the bit} 4110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MC0N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 1, 2 units} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MU1_0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as bit 0, each unit its own device} 110 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 900 0 0 {name=MU1_1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MS1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1: width doubles with the bit, same drop} 2410 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=MA1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1060 0 0 {name=MA1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MB1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1060 0 0 {name=MB1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=MC1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1060 0 0 {name=MC1N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 2, 4 units} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MU2_0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as bit 0, each unit its own device} 110 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1800 0 0 {name=MU2_1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1800 0 0 {name=MU2_2 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1800 0 0 {name=MU2_3 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1800 0 0 {name=MS2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 2: width doubles with the bit, same drop} 2410 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 0 {name=MA2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1960 0 0 {name=MA2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1800 0 0 {name=MB2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1960 0 0 {name=MB2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1800 0 0 {name=MC2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1960 0 0 {name=MC2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 3, 8 units} 0 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MU3_0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as bit 0, each unit its own device} 110 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2700 0 0 {name=MU3_1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2700 0 0 {name=MU3_2 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2700 0 0 {name=MU3_3 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2700 0 0 {name=MU3_4 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2700 0 0 {name=MU3_5 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2700 0 0 {name=MU3_6 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2700 0 0 {name=MU3_7 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2700 0 0 {name=MS3 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4: width doubles with the bit, same drop} 2410 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2700 0 0 {name=MA3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2860 0 0 {name=MA3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2700 0 0 {name=MB3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2860 0 0 {name=MB3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2700 0 0 {name=MC3P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2860 0 0 {name=MC3N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 4, 16 units} 0 3480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=MU4_0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as bit 0, each unit its own device} 110 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3600 0 0 {name=MU4_1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3600 0 0 {name=MU4_2 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3600 0 0 {name=MU4_3 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3600 0 0 {name=MU4_4 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3600 0 0 {name=MU4_5 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 3600 0 0 {name=MU4_6 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 3600 0 0 {name=MU4_7 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3760 0 0 {name=MU4_8 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3760 0 0 {name=MU4_9 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3760 0 0 {name=MU4_10 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3760 0 0 {name=MU4_11 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3760 0 0 {name=MU4_12 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3760 0 0 {name=MU4_13 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 3760 0 0 {name=MU4_14 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 3760 0 0 {name=MU4_15 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3600 0 0 {name=MS4 L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 8 in four fingers: 2 nA at 28 mV, vdd 0.9 V, ss, 0 C} 2410 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3600 0 0 {name=MA4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3760 0 0 {name=MA4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3600 0 0 {name=MB4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 3760 0 0 {name=MB4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 3600 0 0 {name=MC4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3760 0 0 {name=MC4N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 1 1 {name=l1 lab=vdd}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} 20 50 3 1 {name=l3 lab=units0}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 2320 -50 1 1 {name=l5 lab=units0}
C {lab_pin.sym} 2260 0 0 0 {name=l6 lab=gate0}
C {lab_pin.sym} 2320 50 3 1 {name=l7 lab=isum}
C {lab_pin.sym} 2340 0 0 1 {name=l8 lab=units0}
C {lab_pin.sym} 3020 -50 1 1 {name=l9 lab=vdd}
C {lab_pin.sym} 2960 0 0 0 {name=l10 lab=t0}
C {lab_pin.sym} 3020 50 3 1 {name=l11 lab=inverted0}
C {lab_pin.sym} 3040 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 3020 110 1 1 {name=l13 lab=inverted0}
C {lab_pin.sym} 2960 160 0 0 {name=l14 lab=t0}
C {lab_pin.sym} 3020 210 3 1 {name=l15 lab=vss}
C {lab_pin.sym} 3040 160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 3520 -50 1 1 {name=l17 lab=vdd}
C {lab_pin.sym} 3460 0 0 0 {name=l18 lab=inverted0}
C {lab_pin.sym} 3520 50 3 1 {name=l19 lab=restored0}
C {lab_pin.sym} 3540 0 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 3520 110 1 1 {name=l21 lab=restored0}
C {lab_pin.sym} 3460 160 0 0 {name=l22 lab=inverted0}
C {lab_pin.sym} 3520 210 3 1 {name=l23 lab=vss}
C {lab_pin.sym} 3540 160 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 4020 -50 1 1 {name=l25 lab=vdd}
C {lab_pin.sym} 3960 0 0 0 {name=l26 lab=restored0}
C {lab_pin.sym} 4020 50 3 1 {name=l27 lab=gate0}
C {lab_pin.sym} 4040 0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 4020 110 1 1 {name=l29 lab=gate0}
C {lab_pin.sym} 3960 160 0 0 {name=l30 lab=restored0}
C {lab_pin.sym} 4020 210 3 1 {name=l31 lab=vss}
C {lab_pin.sym} 4040 160 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 850 1 1 {name=l33 lab=vdd}
C {lab_pin.sym} -40 900 0 0 {name=l34 lab=vpb}
C {lab_pin.sym} 20 950 3 1 {name=l35 lab=units1}
C {lab_pin.sym} 40 900 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 280 850 1 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l38 lab=vpb}
C {lab_pin.sym} 280 950 3 1 {name=l39 lab=units1}
C {lab_pin.sym} 300 900 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2320 850 1 1 {name=l41 lab=units1}
C {lab_pin.sym} 2260 900 0 0 {name=l42 lab=gate1}
C {lab_pin.sym} 2320 950 3 1 {name=l43 lab=isum}
C {lab_pin.sym} 2340 900 0 1 {name=l44 lab=units1}
C {lab_pin.sym} 3020 850 1 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2960 900 0 0 {name=l46 lab=t1}
C {lab_pin.sym} 3020 950 3 1 {name=l47 lab=inverted1}
C {lab_pin.sym} 3040 900 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 3020 1010 1 1 {name=l49 lab=inverted1}
C {lab_pin.sym} 2960 1060 0 0 {name=l50 lab=t1}
C {lab_pin.sym} 3020 1110 3 1 {name=l51 lab=vss}
C {lab_pin.sym} 3040 1060 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3520 850 1 1 {name=l53 lab=vdd}
C {lab_pin.sym} 3460 900 0 0 {name=l54 lab=inverted1}
C {lab_pin.sym} 3520 950 3 1 {name=l55 lab=restored1}
C {lab_pin.sym} 3540 900 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 3520 1010 1 1 {name=l57 lab=restored1}
C {lab_pin.sym} 3460 1060 0 0 {name=l58 lab=inverted1}
C {lab_pin.sym} 3520 1110 3 1 {name=l59 lab=vss}
C {lab_pin.sym} 3540 1060 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 4020 850 1 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3960 900 0 0 {name=l62 lab=restored1}
C {lab_pin.sym} 4020 950 3 1 {name=l63 lab=gate1}
C {lab_pin.sym} 4040 900 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 4020 1010 1 1 {name=l65 lab=gate1}
C {lab_pin.sym} 3960 1060 0 0 {name=l66 lab=restored1}
C {lab_pin.sym} 4020 1110 3 1 {name=l67 lab=vss}
C {lab_pin.sym} 4040 1060 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 20 1750 1 1 {name=l69 lab=vdd}
C {lab_pin.sym} -40 1800 0 0 {name=l70 lab=vpb}
C {lab_pin.sym} 20 1850 3 1 {name=l71 lab=units2}
C {lab_pin.sym} 40 1800 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 280 1750 1 1 {name=l73 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l74 lab=vpb}
C {lab_pin.sym} 280 1850 3 1 {name=l75 lab=units2}
C {lab_pin.sym} 300 1800 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 540 1750 1 1 {name=l77 lab=vdd}
C {lab_pin.sym} 480 1800 0 0 {name=l78 lab=vpb}
C {lab_pin.sym} 540 1850 3 1 {name=l79 lab=units2}
C {lab_pin.sym} 560 1800 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 800 1750 1 1 {name=l81 lab=vdd}
C {lab_pin.sym} 740 1800 0 0 {name=l82 lab=vpb}
C {lab_pin.sym} 800 1850 3 1 {name=l83 lab=units2}
C {lab_pin.sym} 820 1800 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2320 1750 1 1 {name=l85 lab=units2}
C {lab_pin.sym} 2260 1800 0 0 {name=l86 lab=gate2}
C {lab_pin.sym} 2320 1850 3 1 {name=l87 lab=isum}
C {lab_pin.sym} 2340 1800 0 1 {name=l88 lab=units2}
C {lab_pin.sym} 3020 1750 1 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2960 1800 0 0 {name=l90 lab=t2}
C {lab_pin.sym} 3020 1850 3 1 {name=l91 lab=inverted2}
C {lab_pin.sym} 3040 1800 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 3020 1910 1 1 {name=l93 lab=inverted2}
C {lab_pin.sym} 2960 1960 0 0 {name=l94 lab=t2}
C {lab_pin.sym} 3020 2010 3 1 {name=l95 lab=vss}
C {lab_pin.sym} 3040 1960 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 3520 1750 1 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3460 1800 0 0 {name=l98 lab=inverted2}
C {lab_pin.sym} 3520 1850 3 1 {name=l99 lab=restored2}
C {lab_pin.sym} 3540 1800 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 3520 1910 1 1 {name=l101 lab=restored2}
C {lab_pin.sym} 3460 1960 0 0 {name=l102 lab=inverted2}
C {lab_pin.sym} 3520 2010 3 1 {name=l103 lab=vss}
C {lab_pin.sym} 3540 1960 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 4020 1750 1 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3960 1800 0 0 {name=l106 lab=restored2}
C {lab_pin.sym} 4020 1850 3 1 {name=l107 lab=gate2}
C {lab_pin.sym} 4040 1800 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 4020 1910 1 1 {name=l109 lab=gate2}
C {lab_pin.sym} 3960 1960 0 0 {name=l110 lab=restored2}
C {lab_pin.sym} 4020 2010 3 1 {name=l111 lab=vss}
C {lab_pin.sym} 4040 1960 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 20 2650 1 1 {name=l113 lab=vdd}
C {lab_pin.sym} -40 2700 0 0 {name=l114 lab=vpb}
C {lab_pin.sym} 20 2750 3 1 {name=l115 lab=units3}
C {lab_pin.sym} 40 2700 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 280 2650 1 1 {name=l117 lab=vdd}
C {lab_pin.sym} 220 2700 0 0 {name=l118 lab=vpb}
C {lab_pin.sym} 280 2750 3 1 {name=l119 lab=units3}
C {lab_pin.sym} 300 2700 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 540 2650 1 1 {name=l121 lab=vdd}
C {lab_pin.sym} 480 2700 0 0 {name=l122 lab=vpb}
C {lab_pin.sym} 540 2750 3 1 {name=l123 lab=units3}
C {lab_pin.sym} 560 2700 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 800 2650 1 1 {name=l125 lab=vdd}
C {lab_pin.sym} 740 2700 0 0 {name=l126 lab=vpb}
C {lab_pin.sym} 800 2750 3 1 {name=l127 lab=units3}
C {lab_pin.sym} 820 2700 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1060 2650 1 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1000 2700 0 0 {name=l130 lab=vpb}
C {lab_pin.sym} 1060 2750 3 1 {name=l131 lab=units3}
C {lab_pin.sym} 1080 2700 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1320 2650 1 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1260 2700 0 0 {name=l134 lab=vpb}
C {lab_pin.sym} 1320 2750 3 1 {name=l135 lab=units3}
C {lab_pin.sym} 1340 2700 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1580 2650 1 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1520 2700 0 0 {name=l138 lab=vpb}
C {lab_pin.sym} 1580 2750 3 1 {name=l139 lab=units3}
C {lab_pin.sym} 1600 2700 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1840 2650 1 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1780 2700 0 0 {name=l142 lab=vpb}
C {lab_pin.sym} 1840 2750 3 1 {name=l143 lab=units3}
C {lab_pin.sym} 1860 2700 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2320 2650 1 1 {name=l145 lab=units3}
C {lab_pin.sym} 2260 2700 0 0 {name=l146 lab=gate3}
C {lab_pin.sym} 2320 2750 3 1 {name=l147 lab=isum}
C {lab_pin.sym} 2340 2700 0 1 {name=l148 lab=units3}
C {lab_pin.sym} 3020 2650 1 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2960 2700 0 0 {name=l150 lab=t3}
C {lab_pin.sym} 3020 2750 3 1 {name=l151 lab=inverted3}
C {lab_pin.sym} 3040 2700 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 3020 2810 1 1 {name=l153 lab=inverted3}
C {lab_pin.sym} 2960 2860 0 0 {name=l154 lab=t3}
C {lab_pin.sym} 3020 2910 3 1 {name=l155 lab=vss}
C {lab_pin.sym} 3040 2860 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 3520 2650 1 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3460 2700 0 0 {name=l158 lab=inverted3}
C {lab_pin.sym} 3520 2750 3 1 {name=l159 lab=restored3}
C {lab_pin.sym} 3540 2700 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 3520 2810 1 1 {name=l161 lab=restored3}
C {lab_pin.sym} 3460 2860 0 0 {name=l162 lab=inverted3}
C {lab_pin.sym} 3520 2910 3 1 {name=l163 lab=vss}
C {lab_pin.sym} 3540 2860 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 4020 2650 1 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3960 2700 0 0 {name=l166 lab=restored3}
C {lab_pin.sym} 4020 2750 3 1 {name=l167 lab=gate3}
C {lab_pin.sym} 4040 2700 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 4020 2810 1 1 {name=l169 lab=gate3}
C {lab_pin.sym} 3960 2860 0 0 {name=l170 lab=restored3}
C {lab_pin.sym} 4020 2910 3 1 {name=l171 lab=vss}
C {lab_pin.sym} 4040 2860 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 20 3550 1 1 {name=l173 lab=vdd}
C {lab_pin.sym} -40 3600 0 0 {name=l174 lab=vpb}
C {lab_pin.sym} 20 3650 3 1 {name=l175 lab=units4}
C {lab_pin.sym} 40 3600 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 280 3550 1 1 {name=l177 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l178 lab=vpb}
C {lab_pin.sym} 280 3650 3 1 {name=l179 lab=units4}
C {lab_pin.sym} 300 3600 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 540 3550 1 1 {name=l181 lab=vdd}
C {lab_pin.sym} 480 3600 0 0 {name=l182 lab=vpb}
C {lab_pin.sym} 540 3650 3 1 {name=l183 lab=units4}
C {lab_pin.sym} 560 3600 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 800 3550 1 1 {name=l185 lab=vdd}
C {lab_pin.sym} 740 3600 0 0 {name=l186 lab=vpb}
C {lab_pin.sym} 800 3650 3 1 {name=l187 lab=units4}
C {lab_pin.sym} 820 3600 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1060 3550 1 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1000 3600 0 0 {name=l190 lab=vpb}
C {lab_pin.sym} 1060 3650 3 1 {name=l191 lab=units4}
C {lab_pin.sym} 1080 3600 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1320 3550 1 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1260 3600 0 0 {name=l194 lab=vpb}
C {lab_pin.sym} 1320 3650 3 1 {name=l195 lab=units4}
C {lab_pin.sym} 1340 3600 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1580 3550 1 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1520 3600 0 0 {name=l198 lab=vpb}
C {lab_pin.sym} 1580 3650 3 1 {name=l199 lab=units4}
C {lab_pin.sym} 1600 3600 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1840 3550 1 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1780 3600 0 0 {name=l202 lab=vpb}
C {lab_pin.sym} 1840 3650 3 1 {name=l203 lab=units4}
C {lab_pin.sym} 1860 3600 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 20 3710 1 1 {name=l205 lab=vdd}
C {lab_pin.sym} -40 3760 0 0 {name=l206 lab=vpb}
C {lab_pin.sym} 20 3810 3 1 {name=l207 lab=units4}
C {lab_pin.sym} 40 3760 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 280 3710 1 1 {name=l209 lab=vdd}
C {lab_pin.sym} 220 3760 0 0 {name=l210 lab=vpb}
C {lab_pin.sym} 280 3810 3 1 {name=l211 lab=units4}
C {lab_pin.sym} 300 3760 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 540 3710 1 1 {name=l213 lab=vdd}
C {lab_pin.sym} 480 3760 0 0 {name=l214 lab=vpb}
C {lab_pin.sym} 540 3810 3 1 {name=l215 lab=units4}
C {lab_pin.sym} 560 3760 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 800 3710 1 1 {name=l217 lab=vdd}
C {lab_pin.sym} 740 3760 0 0 {name=l218 lab=vpb}
C {lab_pin.sym} 800 3810 3 1 {name=l219 lab=units4}
C {lab_pin.sym} 820 3760 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 1060 3710 1 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1000 3760 0 0 {name=l222 lab=vpb}
C {lab_pin.sym} 1060 3810 3 1 {name=l223 lab=units4}
C {lab_pin.sym} 1080 3760 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1320 3710 1 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1260 3760 0 0 {name=l226 lab=vpb}
C {lab_pin.sym} 1320 3810 3 1 {name=l227 lab=units4}
C {lab_pin.sym} 1340 3760 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 1580 3710 1 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1520 3760 0 0 {name=l230 lab=vpb}
C {lab_pin.sym} 1580 3810 3 1 {name=l231 lab=units4}
C {lab_pin.sym} 1600 3760 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 1840 3710 1 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1780 3760 0 0 {name=l234 lab=vpb}
C {lab_pin.sym} 1840 3810 3 1 {name=l235 lab=units4}
C {lab_pin.sym} 1860 3760 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 2320 3550 1 1 {name=l237 lab=units4}
C {lab_pin.sym} 2260 3600 0 0 {name=l238 lab=gate4}
C {lab_pin.sym} 2320 3650 3 1 {name=l239 lab=isum}
C {lab_pin.sym} 2340 3600 0 1 {name=l240 lab=units4}
C {lab_pin.sym} 3020 3550 1 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2960 3600 0 0 {name=l242 lab=t4}
C {lab_pin.sym} 3020 3650 3 1 {name=l243 lab=inverted4}
C {lab_pin.sym} 3040 3600 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 3020 3710 1 1 {name=l245 lab=inverted4}
C {lab_pin.sym} 2960 3760 0 0 {name=l246 lab=t4}
C {lab_pin.sym} 3020 3810 3 1 {name=l247 lab=vss}
C {lab_pin.sym} 3040 3760 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 3520 3550 1 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3460 3600 0 0 {name=l250 lab=inverted4}
C {lab_pin.sym} 3520 3650 3 1 {name=l251 lab=restored4}
C {lab_pin.sym} 3540 3600 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 3520 3710 1 1 {name=l253 lab=restored4}
C {lab_pin.sym} 3460 3760 0 0 {name=l254 lab=inverted4}
C {lab_pin.sym} 3520 3810 3 1 {name=l255 lab=vss}
C {lab_pin.sym} 3540 3760 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 4020 3550 1 1 {name=l257 lab=vdd}
C {lab_pin.sym} 3960 3600 0 0 {name=l258 lab=restored4}
C {lab_pin.sym} 4020 3650 3 1 {name=l259 lab=gate4}
C {lab_pin.sym} 4040 3600 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 4020 3710 1 1 {name=l261 lab=gate4}
C {lab_pin.sym} 3960 3760 0 0 {name=l262 lab=restored4}
C {lab_pin.sym} 4020 3810 3 1 {name=l263 lab=vss}
C {lab_pin.sym} 4040 3760 0 1 {name=l264 lab=vss}
