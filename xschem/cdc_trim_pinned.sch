v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -110 20 -90 {lab=vdd}
N 140 -110 140 -90 {lab=vdd}
N 260 -110 260 -90 {lab=vdd}
N 380 -110 380 -90 {lab=vdd}
N 500 -110 500 -90 {lab=vdd}
N 620 -110 620 -90 {lab=vdd}
N 740 -110 740 -90 {lab=vdd}
N 860 -110 860 -90 {lab=vdd}
N 980 -110 980 -90 {lab=vdd}
N 1100 -110 1100 -90 {lab=vdd}
N 1220 -110 1220 -90 {lab=vdd}
N 1340 -110 1340 -90 {lab=vdd}
N 1460 -110 1460 -90 {lab=vdd}
N 1580 -110 1580 -90 {lab=vdd}
N 1700 -110 1700 -90 {lab=vdd}
N 1820 -110 1820 -90 {lab=vdd}
N 1940 -110 1940 -90 {lab=vdd}
N 1880 40 1880 60 {lab=vdd}
N 2060 -110 2060 -90 {lab=vdd}
N 2000 40 2000 60 {lab=vdd}
N 2180 -110 2180 -90 {lab=vdd}
N 2120 40 2120 60 {lab=vdd}
N 2300 -110 2300 -90 {lab=vdd}
N 2240 40 2240 60 {lab=vdd}
N 2420 -110 2420 -90 {lab=vdd}
N 2360 40 2360 60 {lab=vdd}
N 2540 -110 2540 -90 {lab=vdd}
N 2480 40 2480 60 {lab=vdd}
N 2660 -110 2660 -90 {lab=vdd}
N 2600 40 2600 60 {lab=vdd}
N 2780 -110 2780 -90 {lab=vdd}
N 2720 40 2720 60 {lab=vdd}
N 2900 -110 2900 -90 {lab=vdd}
N 2840 40 2840 60 {lab=vdd}
N 3020 -110 3020 -90 {lab=vdd}
N 2960 40 2960 60 {lab=vdd}
N 3140 -110 3140 -90 {lab=vdd}
N 3080 40 3080 60 {lab=vdd}
N 3260 -110 3260 -90 {lab=vdd}
N 3200 40 3200 60 {lab=vdd}
N 3380 -110 3380 -90 {lab=vdd}
N 3320 40 3320 60 {lab=vdd}
N 3500 -110 3500 -90 {lab=vdd}
N 3440 40 3440 60 {lab=vdd}
N 3620 -110 3620 -90 {lab=vdd}
N 3560 40 3560 60 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -90 40 -60 {lab=vdd}
N 20 -90 40 -90 {lab=vdd}
N 140 -60 160 -60 {lab=vdd}
N 160 -90 160 -60 {lab=vdd}
N 140 -90 160 -90 {lab=vdd}
N 260 -60 280 -60 {lab=vdd}
N 280 -90 280 -60 {lab=vdd}
N 260 -90 280 -90 {lab=vdd}
N 380 -60 400 -60 {lab=vdd}
N 400 -90 400 -60 {lab=vdd}
N 380 -90 400 -90 {lab=vdd}
N 500 -60 520 -60 {lab=vdd}
N 520 -90 520 -60 {lab=vdd}
N 500 -90 520 -90 {lab=vdd}
N 620 -60 640 -60 {lab=vdd}
N 640 -90 640 -60 {lab=vdd}
N 620 -90 640 -90 {lab=vdd}
N 740 -60 760 -60 {lab=vdd}
N 760 -90 760 -60 {lab=vdd}
N 740 -90 760 -90 {lab=vdd}
N 860 -60 880 -60 {lab=vdd}
N 880 -90 880 -60 {lab=vdd}
N 860 -90 880 -90 {lab=vdd}
N 980 -60 1000 -60 {lab=vdd}
N 1000 -90 1000 -60 {lab=vdd}
N 980 -90 1000 -90 {lab=vdd}
N 1100 -60 1120 -60 {lab=vdd}
N 1120 -90 1120 -60 {lab=vdd}
N 1100 -90 1120 -90 {lab=vdd}
N 1220 -60 1240 -60 {lab=vdd}
N 1240 -90 1240 -60 {lab=vdd}
N 1220 -90 1240 -90 {lab=vdd}
N 1340 -60 1360 -60 {lab=vdd}
N 1360 -90 1360 -60 {lab=vdd}
N 1340 -90 1360 -90 {lab=vdd}
N 1460 -60 1480 -60 {lab=vdd}
N 1480 -90 1480 -60 {lab=vdd}
N 1460 -90 1480 -90 {lab=vdd}
N 1580 -60 1600 -60 {lab=vdd}
N 1600 -90 1600 -60 {lab=vdd}
N 1580 -90 1600 -90 {lab=vdd}
N 1700 -60 1720 -60 {lab=vdd}
N 1720 -90 1720 -60 {lab=vdd}
N 1700 -90 1720 -90 {lab=vdd}
N 1820 -60 1840 -60 {lab=vdd}
N 1840 -90 1840 -60 {lab=vdd}
N 1820 -90 1840 -90 {lab=vdd}
N 1940 -60 1960 -60 {lab=vdd}
N 1960 -90 1960 -60 {lab=vdd}
N 1940 -90 1960 -90 {lab=vdd}
N 1880 60 1900 60 {lab=vdd}
N 2060 -60 2080 -60 {lab=vdd}
N 2080 -90 2080 -60 {lab=vdd}
N 2060 -90 2080 -90 {lab=vdd}
N 2000 60 2020 60 {lab=vdd}
N 2180 -60 2200 -60 {lab=vdd}
N 2200 -90 2200 -60 {lab=vdd}
N 2180 -90 2200 -90 {lab=vdd}
N 2120 60 2140 60 {lab=vdd}
N 2300 -60 2320 -60 {lab=vdd}
N 2320 -90 2320 -60 {lab=vdd}
N 2300 -90 2320 -90 {lab=vdd}
N 2240 60 2260 60 {lab=vdd}
N 2420 -60 2440 -60 {lab=vdd}
N 2440 -90 2440 -60 {lab=vdd}
N 2420 -90 2440 -90 {lab=vdd}
N 2360 60 2380 60 {lab=vdd}
N 2540 -60 2560 -60 {lab=vdd}
N 2560 -90 2560 -60 {lab=vdd}
N 2540 -90 2560 -90 {lab=vdd}
N 2480 60 2500 60 {lab=vdd}
N 2660 -60 2680 -60 {lab=vdd}
N 2680 -90 2680 -60 {lab=vdd}
N 2660 -90 2680 -90 {lab=vdd}
N 2600 60 2620 60 {lab=vdd}
N 2780 -60 2800 -60 {lab=vdd}
N 2800 -90 2800 -60 {lab=vdd}
N 2780 -90 2800 -90 {lab=vdd}
N 2720 60 2740 60 {lab=vdd}
N 2900 -60 2920 -60 {lab=vdd}
N 2920 -90 2920 -60 {lab=vdd}
N 2900 -90 2920 -90 {lab=vdd}
N 2840 60 2860 60 {lab=vdd}
N 3020 -60 3040 -60 {lab=vdd}
N 3040 -90 3040 -60 {lab=vdd}
N 3020 -90 3040 -90 {lab=vdd}
N 2960 60 2980 60 {lab=vdd}
N 3140 -60 3160 -60 {lab=vdd}
N 3160 -90 3160 -60 {lab=vdd}
N 3140 -90 3160 -90 {lab=vdd}
N 3080 60 3100 60 {lab=vdd}
N 3260 -60 3280 -60 {lab=vdd}
N 3280 -90 3280 -60 {lab=vdd}
N 3260 -90 3280 -90 {lab=vdd}
N 3200 60 3220 60 {lab=vdd}
N 3380 -60 3400 -60 {lab=vdd}
N 3400 -90 3400 -60 {lab=vdd}
N 3380 -90 3400 -90 {lab=vdd}
N 3320 60 3340 60 {lab=vdd}
N 3500 -60 3520 -60 {lab=vdd}
N 3520 -90 3520 -60 {lab=vdd}
N 3500 -90 3520 -90 {lab=vdd}
N 3440 60 3460 60 {lab=vdd}
N 3620 -60 3640 -60 {lab=vdd}
N 3640 -90 3640 -60 {lab=vdd}
N 3620 -90 3640 -90 {lab=vdd}
N 3560 60 3580 60 {lab=vdd}
N -40 60 -40 80 {lab=vss}
N 80 60 80 80 {lab=vss}
N 200 60 200 80 {lab=vss}
N 320 60 320 80 {lab=vss}
N 440 60 440 80 {lab=vss}
N 560 60 560 80 {lab=vss}
N 680 60 680 80 {lab=vss}
N 800 60 800 80 {lab=vss}
N 920 60 920 80 {lab=vss}
N 1040 60 1040 80 {lab=vss}
N 1160 60 1160 80 {lab=vss}
N 1280 60 1280 80 {lab=vss}
N 1400 60 1400 80 {lab=vss}
N 1520 60 1520 80 {lab=vss}
N 1640 60 1640 80 {lab=vss}
N 1760 60 1760 80 {lab=vss}
N -40 60 -20 60 {lab=vss}
N 80 60 100 60 {lab=vss}
N 200 60 220 60 {lab=vss}
N 320 60 340 60 {lab=vss}
N 440 60 460 60 {lab=vss}
N 560 60 580 60 {lab=vss}
N 680 60 700 60 {lab=vss}
N 800 60 820 60 {lab=vss}
N 920 60 940 60 {lab=vss}
N 1040 60 1060 60 {lab=vss}
N 1160 60 1180 60 {lab=vss}
N 1280 60 1300 60 {lab=vss}
N 1400 60 1420 60 {lab=vss}
N 1520 60 1540 60 {lab=vss}
N 1640 60 1660 60 {lab=vss}
N 1760 60 1780 60 {lab=vss}
N -20 -130 -20 -60 {lab=vpb}
N 100 -130 100 -60 {lab=vpb}
N 220 -130 220 -60 {lab=vpb}
N 340 -130 340 -60 {lab=vpb}
N 460 -130 460 -60 {lab=vpb}
N 580 -130 580 -60 {lab=vpb}
N 700 -130 700 -60 {lab=vpb}
N 820 -130 820 -60 {lab=vpb}
N 940 -130 940 -60 {lab=vpb}
N 1060 -130 1060 -60 {lab=vpb}
N 1180 -130 1180 -60 {lab=vpb}
N 1300 -130 1300 -60 {lab=vpb}
N 1420 -130 1420 -60 {lab=vpb}
N 1540 -130 1540 -60 {lab=vpb}
N 1660 -130 1660 -60 {lab=vpb}
N 1780 -130 1780 -60 {lab=vpb}
N 1900 -130 1900 -60 {lab=vpb}
N 2020 -130 2020 -60 {lab=vpb}
N 2140 -130 2140 -60 {lab=vpb}
N 2260 -130 2260 -60 {lab=vpb}
N 2380 -130 2380 -60 {lab=vpb}
N 2500 -130 2500 -60 {lab=vpb}
N 2620 -130 2620 -60 {lab=vpb}
N 2740 -130 2740 -60 {lab=vpb}
N 2860 -130 2860 -60 {lab=vpb}
N 2980 -130 2980 -60 {lab=vpb}
N 3100 -130 3100 -60 {lab=vpb}
N 3220 -130 3220 -60 {lab=vpb}
N 3340 -130 3340 -60 {lab=vpb}
N 3460 -130 3460 -60 {lab=vpb}
N 3580 -130 3580 -60 {lab=vpb}
N -120 -130 -20 -130 {lab=vpb}
N -20 -130 100 -130 {lab=vpb}
N 100 -130 220 -130 {lab=vpb}
N 220 -130 340 -130 {lab=vpb}
N 340 -130 460 -130 {lab=vpb}
N 460 -130 580 -130 {lab=vpb}
N 580 -130 700 -130 {lab=vpb}
N 700 -130 820 -130 {lab=vpb}
N 820 -130 940 -130 {lab=vpb}
N 940 -130 1060 -130 {lab=vpb}
N 1060 -130 1180 -130 {lab=vpb}
N 1180 -130 1300 -130 {lab=vpb}
N 1300 -130 1420 -130 {lab=vpb}
N 1420 -130 1540 -130 {lab=vpb}
N 1540 -130 1660 -130 {lab=vpb}
N 1660 -130 1780 -130 {lab=vpb}
N 1780 -130 1900 -130 {lab=vpb}
N 1900 -130 2020 -130 {lab=vpb}
N 2020 -130 2140 -130 {lab=vpb}
N 2140 -130 2260 -130 {lab=vpb}
N 2260 -130 2380 -130 {lab=vpb}
N 2380 -130 2500 -130 {lab=vpb}
N 2500 -130 2620 -130 {lab=vpb}
N 2620 -130 2740 -130 {lab=vpb}
N 2740 -130 2860 -130 {lab=vpb}
N 2860 -130 2980 -130 {lab=vpb}
N 2980 -130 3100 -130 {lab=vpb}
N 3100 -130 3220 -130 {lab=vpb}
N 3220 -130 3340 -130 {lab=vpb}
N 3340 -130 3460 -130 {lab=vpb}
N 3460 -130 3580 -130 {lab=vpb}
N 20 90 20 130 {lab=isum}
N 140 90 140 130 {lab=isum}
N 260 90 260 130 {lab=isum}
N 380 90 380 130 {lab=isum}
N 500 90 500 130 {lab=isum}
N 620 90 620 130 {lab=isum}
N 740 90 740 130 {lab=isum}
N 860 90 860 130 {lab=isum}
N 980 90 980 130 {lab=isum}
N 1100 90 1100 130 {lab=isum}
N 1220 90 1220 130 {lab=isum}
N 1340 90 1340 130 {lab=isum}
N 1460 90 1460 130 {lab=isum}
N 1580 90 1580 130 {lab=isum}
N 1700 90 1700 130 {lab=isum}
N 1820 90 1820 130 {lab=isum}
N 1940 90 1940 130 {lab=isum}
N 2060 90 2060 130 {lab=isum}
N 2180 90 2180 130 {lab=isum}
N 2300 90 2300 130 {lab=isum}
N 2420 90 2420 130 {lab=isum}
N 2540 90 2540 130 {lab=isum}
N 2660 90 2660 130 {lab=isum}
N 2780 90 2780 130 {lab=isum}
N 2900 90 2900 130 {lab=isum}
N 3020 90 3020 130 {lab=isum}
N 3140 90 3140 130 {lab=isum}
N 3260 90 3260 130 {lab=isum}
N 3380 90 3380 130 {lab=isum}
N 3500 90 3500 130 {lab=isum}
N 3620 90 3620 130 {lab=isum}
N 20 130 140 130 {lab=isum}
N 140 130 260 130 {lab=isum}
N 260 130 380 130 {lab=isum}
N 380 130 500 130 {lab=isum}
N 500 130 620 130 {lab=isum}
N 620 130 740 130 {lab=isum}
N 740 130 860 130 {lab=isum}
N 860 130 980 130 {lab=isum}
N 980 130 1100 130 {lab=isum}
N 1100 130 1220 130 {lab=isum}
N 1220 130 1340 130 {lab=isum}
N 1340 130 1460 130 {lab=isum}
N 1460 130 1580 130 {lab=isum}
N 1580 130 1700 130 {lab=isum}
N 1700 130 1820 130 {lab=isum}
N 1820 130 1940 130 {lab=isum}
N 1940 130 2060 130 {lab=isum}
N 2060 130 2180 130 {lab=isum}
N 2180 130 2300 130 {lab=isum}
N 2300 130 2420 130 {lab=isum}
N 2420 130 2540 130 {lab=isum}
N 2540 130 2660 130 {lab=isum}
N 2660 130 2780 130 {lab=isum}
N 2780 130 2900 130 {lab=isum}
N 2900 130 3020 130 {lab=isum}
N 3020 130 3140 130 {lab=isum}
N 3140 130 3260 130 {lab=isum}
N 3260 130 3380 130 {lab=isum}
N 3380 130 3500 130 {lab=isum}
N 3500 130 3620 130 {lab=isum}
N 3620 130 3800 130 {lab=isum}
N 20 -30 20 30 {lab=u0}
N 20 60 40 60 {lab=u0}
N 40 30 40 60 {lab=u0}
N 20 30 40 30 {lab=u0}
N 140 -30 140 30 {lab=u1}
N 140 60 160 60 {lab=u1}
N 160 30 160 60 {lab=u1}
N 140 30 160 30 {lab=u1}
N 260 -30 260 30 {lab=u2}
N 260 60 280 60 {lab=u2}
N 280 30 280 60 {lab=u2}
N 260 30 280 30 {lab=u2}
N 380 -30 380 30 {lab=u3}
N 380 60 400 60 {lab=u3}
N 400 30 400 60 {lab=u3}
N 380 30 400 30 {lab=u3}
N 500 -30 500 30 {lab=u4}
N 500 60 520 60 {lab=u4}
N 520 30 520 60 {lab=u4}
N 500 30 520 30 {lab=u4}
N 620 -30 620 30 {lab=u5}
N 620 60 640 60 {lab=u5}
N 640 30 640 60 {lab=u5}
N 620 30 640 30 {lab=u5}
N 740 -30 740 30 {lab=u6}
N 740 60 760 60 {lab=u6}
N 760 30 760 60 {lab=u6}
N 740 30 760 30 {lab=u6}
N 860 -30 860 30 {lab=u7}
N 860 60 880 60 {lab=u7}
N 880 30 880 60 {lab=u7}
N 860 30 880 30 {lab=u7}
N 980 -30 980 30 {lab=u8}
N 980 60 1000 60 {lab=u8}
N 1000 30 1000 60 {lab=u8}
N 980 30 1000 30 {lab=u8}
N 1100 -30 1100 30 {lab=u9}
N 1100 60 1120 60 {lab=u9}
N 1120 30 1120 60 {lab=u9}
N 1100 30 1120 30 {lab=u9}
N 1220 -30 1220 30 {lab=u10}
N 1220 60 1240 60 {lab=u10}
N 1240 30 1240 60 {lab=u10}
N 1220 30 1240 30 {lab=u10}
N 1340 -30 1340 30 {lab=u11}
N 1340 60 1360 60 {lab=u11}
N 1360 30 1360 60 {lab=u11}
N 1340 30 1360 30 {lab=u11}
N 1460 -30 1460 30 {lab=u12}
N 1460 60 1480 60 {lab=u12}
N 1480 30 1480 60 {lab=u12}
N 1460 30 1480 30 {lab=u12}
N 1580 -30 1580 30 {lab=u13}
N 1580 60 1600 60 {lab=u13}
N 1600 30 1600 60 {lab=u13}
N 1580 30 1600 30 {lab=u13}
N 1700 -30 1700 30 {lab=u14}
N 1700 60 1720 60 {lab=u14}
N 1720 30 1720 60 {lab=u14}
N 1700 30 1720 30 {lab=u14}
N 1820 -30 1820 30 {lab=u15}
N 1820 60 1840 60 {lab=u15}
N 1840 30 1840 60 {lab=u15}
N 1820 30 1840 30 {lab=u15}
N 1940 -30 1940 30 {lab=u16}
N 1940 60 1960 60 {lab=u16}
N 1960 30 1960 60 {lab=u16}
N 1940 30 1960 30 {lab=u16}
N 2060 -30 2060 30 {lab=u17}
N 2060 60 2080 60 {lab=u17}
N 2080 30 2080 60 {lab=u17}
N 2060 30 2080 30 {lab=u17}
N 2180 -30 2180 30 {lab=u18}
N 2180 60 2200 60 {lab=u18}
N 2200 30 2200 60 {lab=u18}
N 2180 30 2200 30 {lab=u18}
N 2300 -30 2300 30 {lab=u19}
N 2300 60 2320 60 {lab=u19}
N 2320 30 2320 60 {lab=u19}
N 2300 30 2320 30 {lab=u19}
N 2420 -30 2420 30 {lab=u20}
N 2420 60 2440 60 {lab=u20}
N 2440 30 2440 60 {lab=u20}
N 2420 30 2440 30 {lab=u20}
N 2540 -30 2540 30 {lab=u21}
N 2540 60 2560 60 {lab=u21}
N 2560 30 2560 60 {lab=u21}
N 2540 30 2560 30 {lab=u21}
N 2660 -30 2660 30 {lab=u22}
N 2660 60 2680 60 {lab=u22}
N 2680 30 2680 60 {lab=u22}
N 2660 30 2680 30 {lab=u22}
N 2780 -30 2780 30 {lab=u23}
N 2780 60 2800 60 {lab=u23}
N 2800 30 2800 60 {lab=u23}
N 2780 30 2800 30 {lab=u23}
N 2900 -30 2900 30 {lab=u24}
N 2900 60 2920 60 {lab=u24}
N 2920 30 2920 60 {lab=u24}
N 2900 30 2920 30 {lab=u24}
N 3020 -30 3020 30 {lab=u25}
N 3020 60 3040 60 {lab=u25}
N 3040 30 3040 60 {lab=u25}
N 3020 30 3040 30 {lab=u25}
N 3140 -30 3140 30 {lab=u26}
N 3140 60 3160 60 {lab=u26}
N 3160 30 3160 60 {lab=u26}
N 3140 30 3160 30 {lab=u26}
N 3260 -30 3260 30 {lab=u27}
N 3260 60 3280 60 {lab=u27}
N 3280 30 3280 60 {lab=u27}
N 3260 30 3280 30 {lab=u27}
N 3380 -30 3380 30 {lab=u28}
N 3380 60 3400 60 {lab=u28}
N 3400 30 3400 60 {lab=u28}
N 3380 30 3400 30 {lab=u28}
N 3500 -30 3500 30 {lab=u29}
N 3500 60 3520 60 {lab=u29}
N 3520 30 3520 60 {lab=u29}
N 3500 30 3520 30 {lab=u29}
N 3620 -30 3620 30 {lab=u30}
N 3620 60 3640 60 {lab=u30}
N 3640 30 3640 60 {lab=u30}
N 3620 30 3640 30 {lab=u30}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -130 0 0 {name=p3 lab=vpb}
C {iopin.sym} 3800 130 0 0 {name=p4 lab=isum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MU0 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MS0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -60 0 0 {name=MU1 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 60 0 0 {name=MS1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -60 0 0 {name=MU2 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=MS2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -60 0 0 {name=MU3 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 60 0 0 {name=MS3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -60 0 0 {name=MU4 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 60 0 0 {name=MS4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MU5 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MS5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -60 0 0 {name=MU6 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 60 0 0 {name=MS6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -60 0 0 {name=MU7 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=MS7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -60 0 0 {name=MU8 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 60 0 0 {name=MS8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -60 0 0 {name=MU9 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 60 0 0 {name=MS9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -60 0 0 {name=MU10 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MS10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -60 0 0 {name=MU11 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 60 0 0 {name=MS11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -60 0 0 {name=MU12 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 60 0 0 {name=MS12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -60 0 0 {name=MU13 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=MS13 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -60 0 0 {name=MU14 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 60 0 0 {name=MS14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -60 0 0 {name=MU15 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=MS15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -60 0 0 {name=MU16 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 60 0 0 {name=MS16 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -60 0 0 {name=MU17 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 60 0 0 {name=MS17 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -60 0 0 {name=MU18 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 60 0 0 {name=MS18 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -60 0 0 {name=MU19 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 60 0 0 {name=MS19 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -60 0 0 {name=MU20 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 60 0 0 {name=MS20 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -60 0 0 {name=MU21 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 60 0 0 {name=MS21 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -60 0 0 {name=MU22 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 60 0 0 {name=MS22 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -60 0 0 {name=MU23 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 60 0 0 {name=MS23 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -60 0 0 {name=MU24 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 60 0 0 {name=MS24 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -60 0 0 {name=MU25 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 60 0 0 {name=MS25 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -60 0 0 {name=MU26 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 60 0 0 {name=MS26 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -60 0 0 {name=MU27 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 60 0 0 {name=MS27 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -60 0 0 {name=MU28 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3360 60 0 0 {name=MS28 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -60 0 0 {name=MU29 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 60 0 0 {name=MS29 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -60 0 0 {name=MU30 L=10 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3600 60 0 0 {name=MS30 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror units} 0 -330 0 0 0.3 0.3 {}
T {MU0 to MU30: W 0.56 L 10, the mirror unit, 1/160 of the reference oscillator, as in cdc_trim} 0 -280 0 0 0.2 0.2 {}
T {MS0 to MS30: W 0.5 L 0.5, well on its source, as in cdc_trim. Units 0 to 15 are on and 16 to 30 off, so isum carries code 16 with the same units and switches as the searched array} 0 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -110 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 80 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -110 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 80 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -110 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 80 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -110 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 80 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -110 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 80 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -110 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 80 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -110 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 80 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -110 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 80 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -110 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 80 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -110 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 80 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -110 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 80 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -110 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 80 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -110 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 80 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -110 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 80 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -110 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 80 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -110 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 80 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -110 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 40 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -110 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 40 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -110 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 40 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -110 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 40 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -110 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 40 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -110 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 40 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -110 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 40 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -110 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 40 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -110 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 40 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -110 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 40 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -110 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 40 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 -110 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 40 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -110 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 40 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -110 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 40 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -110 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 40 2 0 {name=l62 sig_type=std_logic lab=vdd}
