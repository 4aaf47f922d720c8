"""Resistance from each port to the diode terminals of an rc-extracted input_clamp.

Each diode group's terminals on one side are held at 0 V and the port at 1 V,
and the nodal equations of the extracted resistors give the port current.
Usage: python3 doc/studies/well_resistance.py build/signoff/guarded_input/netlists/input_clamp.spice
"""
import collections
import sys

import numpy as np

lines = open(sys.argv[1]).read().split("\n")
resistors = [line.split() for line in lines if line.startswith("R")]
diodes = [line.split() for line in lines if line.startswith("X") and "diode" in line]
if not resistors:
    sys.exit("no wiring resistors: extract with parasitics = rc")

nodes = {}
def index(name):
    return nodes.setdefault(name, len(nodes))

for resistor in resistors:
    index(resistor[1]), index(resistor[2])
for diode in diodes:
    index(diode[1]), index(diode[2])
count = len(nodes)
conductance = np.zeros((count, count))
for _, a, b, value in (r[:4] for r in resistors):
    i, j, g = index(a), index(b), 1.0 / float(value)
    conductance[i, i] += g
    conductance[j, j] += g
    conductance[i, j] -= g
    conductance[j, i] -= g
conductance += np.eye(count) * 1e-12

def resistance(port, terminals):
    fixed = {nodes[port]: 1.0}
    fixed.update({nodes[t]: 0.0 for t in terminals})
    free = np.array([i for i in range(count) if i not in fixed])
    held = np.array(list(fixed))
    volts = np.zeros(count)
    volts[held] = list(fixed.values())
    volts[free] = np.linalg.solve(conductance[np.ix_(free, free)],
                                  -conductance[np.ix_(free, held)] @ volts[held])
    return 1.0 / (conductance[nodes[port]] @ volts)

def net(name):
    return name.split("__")[0]

groups = collections.defaultdict(list)
for diode in diodes:
    groups[(diode[3].split("__")[-1], net(diode[1]), net(diode[2]))].append(diode)

print(f"{'model':18s} {'anode':>6s} {'cathode':>8s} {'units':>5s} {'anode side':>11s} {'cathode side':>13s}")
for (model, anode, cathode), group in sorted(groups.items()):
    print(f"{model:18s} {anode:>6s} {cathode:>8s} {len(group):5d} "
          f"{resistance(anode, [d[1] for d in group]):9.4f} Ω {resistance(cathode, [d[2] for d in group]):11.4f} Ω")
