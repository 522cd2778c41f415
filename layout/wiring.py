import re
import sys
from collections import Counter

# wiring capacitance per net in an extracted netlist, coupling counted on both nets
SCALE = {"": 1e15, "f": 1, "p": 1e3, "n": 1e6, "a": 1e-3}
netlist, nets = sys.argv[1], sys.argv[2:]
total = Counter()
for line in open(netlist):
    words = line.split()
    if len(words) >= 4 and words[0][0] in "Cc":
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", words[3])
        if not match:
            sys.exit(f"unread capacitor: {line.strip()}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        for net in words[1:3]:
            total[net] += value
for net in nets:
    print(f"{net} = {total[net]:.1f} fF")
