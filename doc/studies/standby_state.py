"""Standby pad current of one run of the standby bench, read again by other methods.

RUN is the folder of a run of the standby bench by signoff sim (run.sp and
cells.spice). Its deck is run again with the sweep turned round, with reltol
at 1e-5 and 1e-2, with vntol at 5 mV and 50 mV, with gmin ten times lower,
with gmin, abstol and chgtol ten times lower and reltol ten times tighter,
and as a transient from en high that holds the bottom, middle and top level
for 1000 s and for 10000 s. SCHEMATIC, the folder of a run with --schematic,
lends its bias, tracking_buffer and standby_gate to a last sweep beside the
signed input_clamp of RUN. Each run writes its deck and log to
build/studies/standby_state.
Usage: python3 doc/studies/standby_state.py RUN [SCHEMATIC]
"""
import os
import re
import subprocess
import sys

run = sys.argv[1]
deck = open(os.path.join(run, "run.sp")).read()
cells = open(os.path.join(run, "cells.spice")).read()
scratch = os.path.join("build", "studies", "standby_state")

low, high, step = (float(v) for v in re.search(r"(?m)^dc vpad (\S+) (\S+) (\S+)$", deck).groups())
last = int(round((high - low) / step))
centre = int(re.search(r"(?m)^let iin_middle = iin\[(\d+)\]$", deck).group(1))
levels = [low, low + centre * step, high]


def subcircuits(text):
    found = {}
    for block in re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", text):
        found[block.split()[1]] = block
    return found


def simulate(name, text, netlist):
    folder = os.path.join(scratch, name)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "cells.spice"), "w").write(netlist)
    open(os.path.join(folder, "run.sp"), "w").write(text)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = log.stdout + log.stderr
    open(os.path.join(folder, "run.log"), "w").write(output)
    trouble = re.search(r"(?im)^.*(aborted|too small;|could not|transient op).*$", output)
    if trouble:
        sys.exit(f"{name}: {trouble.group(0)}")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", output))


def control(text, body):
    return re.sub(r"(?s)\.control\n.*?\.endc\n", ".control\n" + body + ".endc\n", text)


def sweep(name, text, netlist, start, stop, increment):
    first = 0 if increment > 0 else last
    index = [abs(k - first) for k in (0, centre, last)]
    body = (f"set num_threads=1\noptran 1 1 1 0 0 0\ndc vpad {start:g} {stop:g} {increment:g}\n"
            "let iin = -1e12*i(vpad)\n"
            f"let low = iin[{index[0]}]\nlet middle = iin[{index[1]}]\nlet high = iin[{index[2]}]\n"
            "let isum = 1e12*vecmax(abs(i(vpad) + i(vdd) + i(vss) + i(ven)))\n"
            "print low middle high isum\n")
    values = simulate(name, control(text, body), netlist)
    return [float(values[key]) for key in ("low", "middle", "high", "isum")]


# The enable edge stops with a time step too small at chgtol = 1e-19, so the
# transient keeps ngspice's default chgtol.
def settle(hold):
    currents, sums = [], []
    for level in levels:
        text = re.sub(r"(?m)^Vpad pad 0 \S+$", f"Vpad pad 0 {level:g}", deck)
        text = re.sub(r"(?m)^Ven en 0 0$", "Ven en 0 PWL(0 {vdd} 1u {vdd} 2u 0)", text)
        text = re.sub(r" chgtol=\S+", "", text)
        body = (f"set num_threads=1\ntran 1u {hold:g} 0 50\nlet last = length(time) - 1\n"
                "let current = -1e12*i(vpad)[last]\n"
                "let isum = 1e12*abs(i(vpad)[last] + i(vdd)[last] + i(vss)[last] + i(ven)[last])\n"
                "print current isum\n")
        values = simulate(f"settle_{hold:g}_{level:g}", control(text, body), cells)
        currents.append(float(values["current"]))
        sums.append(float(values["isum"]))
    return currents + [max(sums)]


def options(line):
    return re.sub(r"(?m)^\.option method=gear .*$", ".option method=gear " + line, deck)


variants = [
    ("reltol 1e-5", "reltol_1e-5", "reltol=1e-5 gmin=1e-16 abstol=1e-16 chgtol=1e-19 vntol=20m"),
    ("reltol 1e-2", "reltol_1e-2", "reltol=1e-2 gmin=1e-16 abstol=1e-16 chgtol=1e-19 vntol=20m"),
    ("vntol 5 mV", "vntol_5m", "gmin=1e-16 abstol=1e-16 chgtol=1e-19 vntol=5m"),
    ("vntol 50 mV", "vntol_50m", "gmin=1e-16 abstol=1e-16 chgtol=1e-19 vntol=50m"),
    ("gmin 1e-17 S", "gmin_1e-17", "gmin=1e-17 abstol=1e-16 chgtol=1e-19 vntol=20m"),
    ("tolerances ten times tighter", "tight", "reltol=1e-4 gmin=1e-17 abstol=1e-17 chgtol=1e-20 vntol=20m"),
]
rows = [
    ("dc sweep up, as the bench", sweep("up", deck, cells, low, high, step)),
    ("dc sweep down", sweep("down", deck, cells, high, low, -step)),
]
for method, name, line in variants:
    rows.append((method, sweep(name, options(line), cells, low, high, step)))
rows.append(("transient from en high, 1000 s", settle(1000)))
rows.append(("transient from en high, 10000 s", settle(10000)))
if len(sys.argv) > 2:
    drawn = subcircuits(cells)
    schematic = subcircuits(open(os.path.join(sys.argv[2], "cells.spice")).read())
    mixed = "\n".join([drawn["input_clamp"]] + [schematic[c] for c in ("bias", "tracking_buffer", "standby_gate")])
    rows.append(("schematic bias, buffer and standby gate", sweep("schematic", deck, mixed + "\n", low, high, step)))

print(f"{'method':42s} {low:>8g} V {levels[1]:>8g} V {high:>8g} V {'sum':>9s}")
for method, (a, b, c, total) in rows:
    print(f"{method:42s} {a:8.3f} pA {b:8.3f} pA {c:8.3f} pA {total:6.3f} pA")
