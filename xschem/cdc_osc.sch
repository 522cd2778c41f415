v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -110 120 -90 {lab=vdd}
N 480 -110 480 -90 {lab=vdd}
N 840 -100 840 -80 {lab=vdd}
N 840 20 840 40 {lab=vdd}
N 1300 -100 1300 -80 {lab=vdd}
N 1300 20 1300 40 {lab=vdd}
N 1820 -250 1820 -230 {lab=vdd}
N 2420 -110 2420 -90 {lab=vdd}
N 2720 -110 2720 -90 {lab=vdd}
N 3020 -110 3020 -90 {lab=vdd}
N 3320 -110 3320 -90 {lab=vdd}
N 3620 -110 3620 -90 {lab=vdd}
N 4320 -110 4320 -90 {lab=vdd}
N 3920 -230 3920 -210 {lab=vdd}
N 3940 -100 3940 -80 {lab=vdd}
N 4620 -110 4620 -90 {lab=vdd}
N 4920 -110 4920 -90 {lab=vdd}
N 5220 -110 5220 -90 {lab=vdd}
N 5520 -230 5520 -210 {lab=vdd}
N 5540 -100 5540 -80 {lab=vdd}
N 120 -60 140 -60 {lab=vdd}
N 140 -90 140 -60 {lab=vdd}
N 120 -90 140 -90 {lab=vdd}
N 480 -60 500 -60 {lab=vdd}
N 500 -90 500 -60 {lab=vdd}
N 480 -90 500 -90 {lab=vdd}
N 820 -60 840 -60 {lab=vdd}
N 840 -80 840 -60 {lab=vdd}
N 820 60 840 60 {lab=vdd}
N 840 40 840 60 {lab=vdd}
N 1300 -60 1320 -60 {lab=vdd}
N 1300 -80 1300 -60 {lab=vdd}
N 1300 60 1320 60 {lab=vdd}
N 1300 40 1300 60 {lab=vdd}
N 1820 -200 1840 -200 {lab=vdd}
N 1840 -230 1840 -200 {lab=vdd}
N 1820 -230 1840 -230 {lab=vdd}
N 2420 -60 2440 -60 {lab=vdd}
N 2440 -90 2440 -60 {lab=vdd}
N 2420 -90 2440 -90 {lab=vdd}
N 2720 -60 2740 -60 {lab=vdd}
N 2740 -90 2740 -60 {lab=vdd}
N 2720 -90 2740 -90 {lab=vdd}
N 3020 -60 3040 -60 {lab=vdd}
N 3040 -90 3040 -60 {lab=vdd}
N 3020 -90 3040 -90 {lab=vdd}
N 3320 -60 3340 -60 {lab=vdd}
N 3340 -90 3340 -60 {lab=vdd}
N 3320 -90 3340 -90 {lab=vdd}
N 3620 -60 3640 -60 {lab=vdd}
N 3640 -90 3640 -60 {lab=vdd}
N 3620 -90 3640 -90 {lab=vdd}
N 4320 -60 4340 -60 {lab=vdd}
N 4340 -90 4340 -60 {lab=vdd}
N 4320 -90 4340 -90 {lab=vdd}
N 3920 -180 3940 -180 {lab=vdd}
N 3940 -210 3940 -180 {lab=vdd}
N 3920 -210 3940 -210 {lab=vdd}
N 3920 -60 3940 -60 {lab=vdd}
N 3940 -80 3940 -60 {lab=vdd}
N 4620 -60 4640 -60 {lab=vdd}
N 4640 -90 4640 -60 {lab=vdd}
N 4620 -90 4640 -90 {lab=vdd}
N 4920 -60 4940 -60 {lab=vdd}
N 4940 -90 4940 -60 {lab=vdd}
N 4920 -90 4940 -90 {lab=vdd}
N 5220 -60 5240 -60 {lab=vdd}
N 5240 -90 5240 -60 {lab=vdd}
N 5220 -90 5240 -90 {lab=vdd}
N 5520 -180 5540 -180 {lab=vdd}
N 5540 -210 5540 -180 {lab=vdd}
N 5520 -210 5540 -210 {lab=vdd}
N 5520 -60 5540 -60 {lab=vdd}
N 5540 -80 5540 -60 {lab=vdd}
N 120 90 120 110 {lab=vss}
N 480 90 480 110 {lab=vss}
N 820 90 820 110 {lab=vss}
N 1720 90 1720 110 {lab=vss}
N 2120 90 2120 110 {lab=vss}
N 2420 90 2420 110 {lab=vss}
N 2720 90 2720 110 {lab=vss}
N 3020 90 3020 110 {lab=vss}
N 3320 90 3320 110 {lab=vss}
N 3620 90 3620 110 {lab=vss}
N 4320 90 4320 110 {lab=vss}
N 3920 90 3920 110 {lab=vss}
N 4100 90 4100 110 {lab=vss}
N 4620 90 4620 110 {lab=vss}
N 4760 90 4760 110 {lab=vss}
N 4920 90 4920 110 {lab=vss}
N 5220 90 5220 110 {lab=vss}
N 5520 90 5520 110 {lab=vss}
N 5700 90 5700 110 {lab=vss}
N 120 60 140 60 {lab=vss}
N 140 60 140 90 {lab=vss}
N 120 90 140 90 {lab=vss}
N 480 60 500 60 {lab=vss}
N 500 60 500 90 {lab=vss}
N 480 90 500 90 {lab=vss}
N 1700 60 1720 60 {lab=vss}
N 1700 60 1700 90 {lab=vss}
N 1700 90 1720 90 {lab=vss}
N 2120 60 2140 60 {lab=vss}
N 2140 60 2140 90 {lab=vss}
N 2120 90 2140 90 {lab=vss}
N 2420 60 2440 60 {lab=vss}
N 2440 60 2440 90 {lab=vss}
N 2420 90 2440 90 {lab=vss}
N 2720 60 2740 60 {lab=vss}
N 2740 60 2740 90 {lab=vss}
N 2720 90 2740 90 {lab=vss}
N 3020 60 3040 60 {lab=vss}
N 3040 60 3040 90 {lab=vss}
N 3020 90 3040 90 {lab=vss}
N 3320 60 3340 60 {lab=vss}
N 3340 60 3340 90 {lab=vss}
N 3320 90 3340 90 {lab=vss}
N 3620 60 3640 60 {lab=vss}
N 3640 60 3640 90 {lab=vss}
N 3620 90 3640 90 {lab=vss}
N 4320 60 4340 60 {lab=vss}
N 4340 60 4340 90 {lab=vss}
N 4320 90 4340 90 {lab=vss}
N 3920 60 3940 60 {lab=vss}
N 3940 60 3940 90 {lab=vss}
N 3920 90 3940 90 {lab=vss}
N 4080 60 4100 60 {lab=vss}
N 4080 60 4080 90 {lab=vss}
N 4080 90 4100 90 {lab=vss}
N 4620 60 4640 60 {lab=vss}
N 4640 60 4640 90 {lab=vss}
N 4620 90 4640 90 {lab=vss}
N 4920 60 4940 60 {lab=vss}
N 4940 60 4940 90 {lab=vss}
N 4920 90 4940 90 {lab=vss}
N 5220 60 5240 60 {lab=vss}
N 5240 60 5240 90 {lab=vss}
N 5220 90 5240 90 {lab=vss}
N 5520 60 5540 60 {lab=vss}
N 5540 60 5540 90 {lab=vss}
N 5520 90 5540 90 {lab=vss}
N 5680 60 5700 60 {lab=vss}
N 5680 60 5680 90 {lab=vss}
N 5680 90 5700 90 {lab=vss}
N 1760 -200 1780 -200 {lab=vpt}
N 2360 -60 2380 -60 {lab=vpt}
N 3260 -60 3280 -60 {lab=vpt}
N 4560 -60 4580 -60 {lab=vpt}
N 2160 -60 2180 -60 {lab=vth}
N 760 60 780 60 {lab=vcas}
N 1360 60 1380 60 {lab=vcas}
N 0 0 80 0 {lab=en}
N 80 -60 80 0 {lab=en}
N 80 0 80 60 {lab=en}
N 740 -130 820 -130 {lab=isum}
N 820 -130 820 -90 {lab=isum}
N 1320 -130 1320 -90 {lab=isum}
N 1320 90 1320 160 {lab=chg}
N 1320 160 1460 160 {lab=chg}
N 1600 -60 1680 -60 {lab=sns}
N 4320 -30 4320 0 {lab=rst}
N 4320 0 4320 30 {lab=rst}
N 4320 0 4450 0 {lab=rst}
N 4450 0 4560 0 {lab=rst}
N 4560 0 4560 60 {lab=rst}
N 4560 60 4580 60 {lab=rst}
N 4450 -160 4450 0 {lab=rst}
N 5520 -30 5520 0 {lab=out}
N 5520 0 5520 30 {lab=out}
N 5520 0 5700 0 {lab=out}
N 5700 0 5880 0 {lab=out}
N 5700 0 5700 30 {lab=out}
N 120 -30 120 0 {lab=disable}
N 120 0 120 30 {lab=disable}
N 120 0 300 0 {lab=disable}
N 300 0 440 0 {lab=disable}
N 440 -60 440 0 {lab=disable}
N 440 0 440 60 {lab=disable}
N 300 -300 300 0 {lab=disable}
N 300 0 300 400 {lab=disable}
N 1360 -60 1400 -60 {lab=disable}
N 1400 -300 1400 -60 {lab=disable}
N 3840 -180 3880 -180 {lab=disable}
N 3840 -300 3840 -180 {lab=disable}
N 4140 60 4180 60 {lab=disable}
N 4180 60 4180 400 {lab=disable}
N 5440 -180 5480 -180 {lab=disable}
N 5440 -300 5440 -180 {lab=disable}
N 5740 60 5780 60 {lab=disable}
N 5780 60 5780 400 {lab=disable}
N 300 -300 1400 -300 {lab=disable}
N 1400 -300 3840 -300 {lab=disable}
N 3840 -300 5440 -300 {lab=disable}
N 300 400 4180 400 {lab=disable}
N 4180 400 5780 400 {lab=disable}
N 480 -30 480 0 {lab=enable}
N 480 0 480 30 {lab=enable}
N 480 0 600 0 {lab=enable}
N 600 -60 600 0 {lab=enable}
N 600 -60 780 -60 {lab=enable}
N 820 -30 820 30 {lab=park}
N 1320 -30 1320 30 {lab=feed}
N 1820 -170 1820 -130 {lab=tail}
N 1720 -130 1820 -130 {lab=tail}
N 1820 -130 2120 -130 {lab=tail}
N 1720 -130 1720 -110 {lab=tail}
N 1720 -110 1720 -90 {lab=tail}
N 2120 -130 2120 -110 {lab=tail}
N 2120 -110 2120 -90 {lab=tail}
N 1720 -60 1760 -60 {lab=well_sns}
N 2080 -60 2120 -60 {lab=well_vth}
N 1720 -30 1720 0 {lab=mirror}
N 1720 0 1720 30 {lab=mirror}
N 1720 0 1800 0 {lab=mirror}
N 1800 0 1800 60 {lab=mirror}
N 1760 60 1800 60 {lab=mirror}
N 1800 60 2080 60 {lab=mirror}
N 2120 -30 2120 0 {lab=decision}
N 2120 0 2120 30 {lab=decision}
N 2120 0 2250 0 {lab=decision}
N 2250 0 2250 60 {lab=decision}
N 2250 60 2380 60 {lab=decision}
N 2420 -30 2420 0 {lab=decision_n}
N 2420 0 2420 30 {lab=decision_n}
N 2420 0 2680 0 {lab=decision_n}
N 2680 -60 2680 0 {lab=decision_n}
N 2680 0 2680 60 {lab=decision_n}
N 2720 -30 2720 0 {lab=fire}
N 2720 0 2720 30 {lab=fire}
N 2720 0 2900 0 {lab=fire}
N 2900 0 2980 0 {lab=fire}
N 2980 -60 2980 0 {lab=fire}
N 2980 0 2980 60 {lab=fire}
N 2900 0 2900 180 {lab=fire}
N 2900 180 3240 180 {lab=fire}
N 3240 60 3240 180 {lab=fire}
N 3240 60 3280 60 {lab=fire}
N 3020 -30 3020 0 {lab=fire_n}
N 3020 0 3020 30 {lab=fire_n}
N 3320 -30 3320 0 {lab=timer}
N 3320 0 3320 30 {lab=timer}
N 3320 0 3580 0 {lab=timer}
N 3580 -60 3580 0 {lab=timer}
N 3580 0 3580 60 {lab=timer}
N 3620 -30 3620 0 {lab=pulse}
N 3620 0 3620 30 {lab=pulse}
N 3620 0 3880 0 {lab=pulse}
N 3880 -60 3880 0 {lab=pulse}
N 3880 0 3880 60 {lab=pulse}
N 3920 -150 3920 -90 {lab=rst_stack}
N 3920 -30 3920 0 {lab=rst_n}
N 3920 0 3920 30 {lab=rst_n}
N 3920 0 4100 0 {lab=rst_n}
N 4100 0 4280 0 {lab=rst_n}
N 4100 0 4100 30 {lab=rst_n}
N 4280 -60 4280 0 {lab=rst_n}
N 4280 0 4280 60 {lab=rst_n}
N 4620 -30 4620 0 {lab=stretch}
N 4620 0 4620 30 {lab=stretch}
N 4620 0 4760 0 {lab=stretch}
N 4760 0 4880 0 {lab=stretch}
N 4760 0 4760 30 {lab=stretch}
N 4880 -60 4880 0 {lab=stretch}
N 4880 0 4880 60 {lab=stretch}
N 4920 -30 4920 0 {lab=stretched}
N 4920 0 4920 30 {lab=stretched}
N 4920 0 5180 0 {lab=stretched}
N 5180 -60 5180 0 {lab=stretched}
N 5180 0 5180 60 {lab=stretched}
N 5220 -30 5220 0 {lab=stretched_n}
N 5220 0 5220 30 {lab=stretched_n}
N 5220 0 5480 0 {lab=stretched_n}
N 5480 -60 5480 0 {lab=stretched_n}
N 5480 0 5480 60 {lab=stretched_n}
N 5520 -150 5520 -90 {lab=out_stack}
N 900 -250 900 -230 {lab=vdd}
N 900 -200 920 -200 {lab=vdd}
N 920 -230 920 -200 {lab=vdd}
N 900 -230 920 -230 {lab=vdd}
N 840 -200 860 -200 {lab=vpb}
N 900 -170 900 -130 {lab=isum}
N 1020 -250 1020 -230 {lab=vdd}
N 1020 -200 1040 -200 {lab=vdd}
N 1040 -230 1040 -200 {lab=vdd}
N 1020 -230 1040 -230 {lab=vdd}
N 960 -200 980 -200 {lab=vpb}
N 1020 -170 1020 -130 {lab=isum}
N 1140 -250 1140 -230 {lab=vdd}
N 1140 -200 1160 -200 {lab=vdd}
N 1160 -230 1160 -200 {lab=vdd}
N 1140 -230 1160 -230 {lab=vdd}
N 1080 -200 1100 -200 {lab=vpb}
N 1140 -170 1140 -130 {lab=isum}
N 1260 -250 1260 -230 {lab=vdd}
N 1260 -200 1280 -200 {lab=vdd}
N 1280 -230 1280 -200 {lab=vdd}
N 1260 -230 1280 -230 {lab=vdd}
N 1200 -200 1220 -200 {lab=vpb}
N 1260 -170 1260 -130 {lab=isum}
N 820 -130 900 -130 {lab=isum}
N 900 -130 1020 -130 {lab=isum}
N 1020 -130 1140 -130 {lab=isum}
N 1140 -130 1260 -130 {lab=isum}
N 1260 -130 1320 -130 {lab=isum}
N 1720 200 1720 220 {lab=vdd}
N 1720 250 1740 250 {lab=vdd}
N 1740 220 1740 250 {lab=vdd}
N 1720 220 1740 220 {lab=vdd}
N 1720 280 1720 320 {lab=well_sns}
N 1720 350 1740 350 {lab=well_sns}
N 1740 320 1740 350 {lab=well_sns}
N 1720 320 1740 320 {lab=well_sns}
N 1740 320 1780 320 {lab=well_sns}
N 2120 200 2120 220 {lab=vdd}
N 2100 250 2120 250 {lab=vdd}
N 2100 220 2100 250 {lab=vdd}
N 2100 220 2120 220 {lab=vdd}
N 2120 280 2120 320 {lab=well_vth}
N 2100 350 2120 350 {lab=well_vth}
N 2100 320 2100 350 {lab=well_vth}
N 2100 320 2120 320 {lab=well_vth}
N 2060 320 2100 320 {lab=well_vth}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vpb}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vpt}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vth}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=vcas}
C {ipin.sym} 0 0 0 0 {name=p7 lab=en}
C {iopin.sym} 740 -130 0 1 {name=p8 lab=isum}
C {iopin.sym} 1460 160 0 0 {name=p9 lab=chg}
C {ipin.sym} 1600 -60 0 0 {name=p10 lab=sns}
C {opin.sym} 4450 -160 3 0 {name=p11 lab=rst}
C {opin.sym} 5880 0 0 0 {name=p12 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MEN1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MEN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -60 0 0 {name=MEN3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 60 0 0 {name=MEN4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=MM1 L=6 W=32.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MM2 L=6 W=32.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -200 0 0 {name=MM3 L=6 W=32.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -200 0 0 {name=MM4 L=6 W=32.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -60 0 1 {name=MS L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 60 0 1 {name=MC L=3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MT L=2 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -60 0 1 {name=MI1 L=0.7 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=MI2 L=0.7 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 60 0 1 {name=MN1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 60 0 0 {name=MN2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -60 0 0 {name=MD1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 60 0 0 {name=MD2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -60 0 0 {name=MD3 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 60 0 0 {name=MD4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -60 0 0 {name=MD5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 60 0 0 {name=MD6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 60 0 0 {name=MTR L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -60 0 0 {name=MTI L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -60 0 0 {name=MPP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 60 0 0 {name=MPN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -180 0 0 {name=MRP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -60 0 0 {name=MRP2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4120 60 0 1 {name=MRN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 60 0 0 {name=MRN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -60 0 0 {name=MRP3 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 60 0 0 {name=MRN3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 60 0 0 {name=MO1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -60 0 0 {name=MO2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 60 0 0 {name=CO model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -60 0 0 {name=MO3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 60 0 0 {name=MO4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -60 0 0 {name=MO5 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 60 0 0 {name=MO6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -180 0 0 {name=MO7 L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 -60 0 0 {name=MO8 L=0.35 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 60 0 0 {name=MO9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5720 60 0 1 {name=MO10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MPARK L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=MDUMP L=3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {enable buffer} 20 -400 0 0 0.3 0.3 {}
T {charge and park paths} 740 -400 0 0 0.3 0.3 {}
T {comparator} 1650 -400 0 0 0.3 0.3 {}
T {decision stage} 2350 -400 0 0 0.3 0.3 {}
T {reset pulse} 3250 -400 0 0 0.3 0.3 {}
T {output pulse} 4550 -400 0 0 0.3 0.3 {}
T {lvt: switches at 0.9 v,
ss, 0 c} 225 -88 0 0 0.16 0.16 {}
T {domain minimum} 225 32 0 0 0.16 0.16 {}
T {as MEN1} 585 -88 0 0 0.16 0.16 {}
T {as MEN2} 585 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 120 -110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -110 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 110 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 110 2 0 {name=l4 sig_type=std_logic lab=vss}
T {as MS: takes the mirror
current while disabled, so
isum holds its level and
no enable kicks vpb} 925 -88 0 0 0.16 0.16 {}
T {copy of MC: park sits
where feed sits in a ramp} 925 32 0 0 0.16 0.16 {}
T {off while disabled,
millivolts at 20 na} 1455 -88 0 0 0.16 0.16 {}
T {two fingers share one
small drain on chg; l 3
for a gain near 140, so
isum stays off the ramp} 1455 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 840 -100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 20 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -100 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 20 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 60 0 0 {name=l11 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 110 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 60 2 0 {name=l13 sig_type=std_logic lab=vcas}
T {48 fingers w 2 l 2: the
current of 24 vpt units,
with the output resistance
and headroom of the trip
at 0.9 v} 1925 -228 0 0 0.16 0.16 {}
T {sns on the diode side
carries the tail; its well
follows sns through MF2,
so its gate charge hardly
moves as the pair steers} 1480 -235 0 0 0.16 0.16 {}
T {vth on the output side, w
28 l 0.7 in 7 um fingers:
19.6 um2, w/l 40 for a low
vsg at 0.9 v, ss, 0 c} 2255 -88 0 0 0.16 0.16 {}
T {lvt w/l 64: low diode
voltage, so MI2 leaves
triode early in the ramp,
16 um2 for offset} 1730 100 0 0 0.16 0.16 {}
T {as MN1} 2225 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 1820 -250 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -200 0 0 {name=l15 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 2180 -60 2 0 {name=l16 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1720 110 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 110 2 0 {name=l18 sig_type=std_logic lab=vss}
T {one vpt unit, 50 na load} 2525 -88 0 0 0.16 0.16 {}
T {pulls decision_n down as
decision rises through
balance, at any vdd} 2525 32 0 0 0.16 0.16 {}
T {logic size} 2825 -88 0 0 0.16 0.16 {}
T {logic size} 2825 32 0 0 0.16 0.16 {}
T {logic size, fire_n drives
no gate} 3125 -88 0 0 0.16 0.16 {}
T {logic size} 3125 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 2420 -110 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -60 0 0 {name=l20 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 2420 110 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -110 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -110 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 110 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 110 2 0 {name=l25 sig_type=std_logic lab=vss}
T {two vpt units, 100 na,
refill the gate load on
timer alone: pulse 110 ns
at ss, 0 c, 70 ns at ff,
70 c} 3425 -88 0 0 0.16 0.16 {}
T {empties timer while the
comparator fires} 3425 32 0 0 0.16 0.16 {}
T {weak pull-up: trip below
vdd/2 keeps the width flat
with vdd} 3725 -88 0 0 0.16 0.16 {}
T {strong pull-down} 3725 32 0 0 0.16 0.16 {}
T {two in series} 4025 -208 0 0 0.16 0.16 {}
T {two in series} 4025 -88 0 0 0.16 0.16 {}
T {logic size} 3940 100 0 0 0.16 0.16 {}
T {logic size} 4190 32 0 0 0.16 0.16 {}
T {drives the reset line into
the swap} 4425 -88 0 0 0.16 0.16 {}
T {drives the reset line into
the swap} 4425 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 3320 -110 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 -60 0 0 {name=l27 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 3320 110 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -110 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 -110 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 110 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 110 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 110 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -230 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -100 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 110 2 0 {name=l36 sig_type=std_logic lab=vss}
T {one vpt unit refills
stretch} 4725 -88 0 0 0.16 0.16 {}
T {empties stretch within
each reset pulse} 4725 32 0 0 0.16 0.16 {}
T {0.52 pf: out stays high
about 5 us, two clocks and
more at every corner} 4620 130 0 0 0.16 0.16 {}
T {long channel limits the
crowbar current on the
slow ramp} 5025 -88 0 0 0.16 0.16 {}
T {as MO3} 5025 32 0 0 0.16 0.16 {}
T {logic size} 5325 -88 0 0 0.16 0.16 {}
T {logic size} 5325 32 0 0 0.16 0.16 {}
T {two in series} 5625 -208 0 0 0.16 0.16 {}
T {two in series} 5625 -88 0 0 0.16 0.16 {}
T {logic size} 5540 100 0 0 0.16 0.16 {}
T {holds out low while
disabled} 5790 32 0 0 0.16 0.16 {}
C {lab_pin.sym} 4620 -110 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4560 -60 0 0 {name=l38 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 4620 110 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4760 110 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 -110 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -110 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 110 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 110 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 110 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 -230 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5540 -100 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 110 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -250 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -200 0 0 {name=l101 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1020 -250 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -200 0 0 {name=l103 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1140 -250 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l105 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1260 -250 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -200 0 0 {name=l107 sig_type=std_logic lab=vpb}
T {MM1 to MM4: 36 units each, W 32.4
L 6, each its own draw, the bias
diode's geometry so the ratio holds
at every corner; one common-centroid
row with B's} 860 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 250 0 0 {name=MFT2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=MF2 L=3.1 W=6.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 250 0 1 {name=MFT1 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 350 0 1 {name=MF1 L=3.1 W=6.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -60 2 0 {name=l49 sig_type=std_logic lab=well_sns}
C {lab_pin.sym} 2080 -60 0 0 {name=l50 sig_type=std_logic lab=well_vth}
C {lab_pin.sym} 1720 200 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 250 0 0 {name=l52 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 1680 350 0 0 {name=l53 sig_type=std_logic lab=sns}
C {lab_pin.sym} 1720 380 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 250 2 0 {name=l56 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 2160 350 2 0 {name=l57 sig_type=std_logic lab=vth}
C {lab_pin.sym} 2120 380 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 320 2 0 {name=l59 sig_type=std_logic lab=well_sns}
C {lab_pin.sym} 2060 320 0 0 {name=l60 sig_type=std_logic lab=well_vth}
T {four tail fingers, 100 na:
the well settles within the
reset} 1800 228 0 0 0.16 0.16 {}
T {follower of sns for MI2's
well, drawn as large as
the pair for offset} 1800 338 0 0 0.16 0.16 {}
T {as MFT2} 2230 238 0 0 0.16 0.16 {}
T {as MF2, on vth for MI1's
well} 2230 338 0 0 0.16 0.16 {}
