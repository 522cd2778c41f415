import sys
from sch import Sheet

P = "pfet_01v8_lvt"
rl = sys.argv[2]
s = Sheet()
s.pins(-400, -600, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vth"), ("opin", "vcas")])

s.text(0, -420, "divider", 0.3)
chain = ["vdd"] + [f"n{i}" for i in range(11, 4, -1)] + ["vth", "vcas", "n2", "n1", "vss"]
for i in range(12):
    note = {0: f"12 equal segments of L {rl}, 4.25 Mohm: 0.5 uA at 1.8 V with res low",
            7: "vth = vdd/3, 0.94 Mohm seen at the tap",
            8: "vcas = vdd/4"}.get(i, "")
    s.res(0, -300 + 120 * i, f"R{12 - i}", chain[i], chain[i + 1], "vss", rl, note)

s.text(600, -420, "vth decoupling", 0.3)
s.text(600, -390, "split 1:2 between vdd and vss as the divider is, so vth starts at vdd/3 during the supply ramp")
s.text(600, -360, "every device in accumulation (gate above its well), near full cox from vdd 0.9 V, 0 C up")
for i in range(12):
    to_vdd = i < 4
    if i == 0:
        note = "W 180 L 10, 1800 um2, about 13 pF: twelve hold a 25 fC reset kick near 0.16 mV"
    elif i == 4:
        note = "as MC1, gate on vth and well on vss: the two thirds to ground"
    else:
        note = "as MC1" if to_vdd else "as MC5"
    gate, plate = ("vdd", "vth") if to_vdd else ("vth", "vss")
    s.mos(600 + 600 * (i % 2), -280 + 180 * (i // 2), f"MC{i + 1}", "pfet_01v8", plate, gate, plate, plate, 180, 10, 18, note)

s.text(600, 880, "vcas decoupling", 0.3)
s.mos(600, 1000, "MC13", P, "vdd", "vcas", "vdd", "vdd", 40, 10, 4, "W 40 L 10, 400 um2, about 3 pF: damps kicks on the cascode gates")
s.write(sys.argv[1])
