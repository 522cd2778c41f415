import sys
from sch import Sheet

P, N, PL, NL = "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
rl, w3 = sys.argv[2], sys.argv[3]
s = Sheet()
s.pins(-400, -600, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vpb"), ("opin", "vpt"), ("opin", "vnb")])

s.text(0, -420, "core", 0.3)
s.mos(0, -300, "MP1", P, "vpb", "vpb", "vdd", "vdd", 89.6, 10, 160, "160 units of W 0.56 L 10: the oscillator mirror unit, so vpb copies 1:1")
s.mos(0, -100, "MN5", NL, "vpb", "vnb", "nk", "vss", 8, 0.5, 1, "lvt W 8 L 0.5 cascode on vnb: MN2 drain near 0.2 V whatever vdd")
s.mos(0, 100, "MN2", N, "nk", "vnb", "ns", "vss", 8, 2, 8, "8 fingers of MN1: K = 8 sets UT ln 8 across the resistors")
s.mos(500, -300, "MP2", P, "vnb", "vpb", "vdd", "vdd", 89.6, 10, 160, "same as MP1: 1:1 mirror of the core")
s.mos(500, -100, "MN1", N, "vnb", "vnb", "vss", "vss", 1, 2, 1, "W 1 L 2: the vnb unit, weak inversion")
chain = ["ns", "nr1", "nr2", "nr3", "vss"]
for i in range(4):
    note = f"L {rl}: four in series put 18 nA on vpb at tt, mid-way in the corner spread" if i == 0 else ""
    s.res(0, 300 + 120 * i, f"R{i + 1}", chain[i], chain[i + 1], "vss", rl, note)

s.text(1000, -420, "vpt leg", 0.3)
s.mos(1000, -300, "MP3", P, "vpt", "vpt", "vdd", "vdd", 1, 1, 1, "W 1 L 1: vpt unit at 50 nA")
s.mos(1000, -100, "MN4", NL, "vpt", "vnb", "nc", "vss", 8, 0.5, 1, "lvt W 8 L 0.5 cascode on vnb: MN3 drain stays low whatever vdd")
s.mos(1000, 100, "MN3", N, "nc", "vnb", "vss", "vss", w3, 2, 1, f"W {w3} L 2: MN1 copy for the 50 nA of MP3")

s.text(1500, -420, "start-up", 0.3)
s.mos(1500, -300, "MS2", P, "x", "vpb", "vdd", "vdd", 2.8, 10, 5, "5 units, L 10: lifts x once the loop runs")
s.mos(1500, -100, "MS3", NL, "x", "vss", "vss", "vss", 2, 0.35, 1, "lvt W 2 L 0.35, held off: its leakage pulls x low in the zero-current state")
s.cap(1520, 100, "CS", "cap_mim_m3_1", "x", "vss", 6, 6, "6 x 6: holds x low through the supply ramp")
s.mos(2100, -300, "MS4", PL, "y", "x", "vdd", "vdd", 0.42, 1, 1, "W 0.42 L 1: y = not x, no current once x is at vdd")
s.mos(2100, -100, "MS5", N, "y", "x", "vss", "vss", 0.42, 1, 1, "same size as MS4")
s.mos(2100, 100, "MS1", N, "vpb", "y", "vss", "vss", 0.42, 1, 1, "W 0.42 L 1: pulls vpb down hard while the loop is off")
s.write(sys.argv[1])
