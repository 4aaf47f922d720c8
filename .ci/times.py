"""Time table of a sign-off run: each check, each testbench run, the fault copies."""
import json
import pathlib
import re
import sys

report_path = pathlib.Path(sys.argv[1])
report = json.loads(report_path.read_text())
folder = report_path.parent

print(f"{'check':24s} {'seconds':>8s}")
for name, check in report["checks"].items():
    label = name
    if name == "faults":
        label = f"faults ({len(check['items'])} copies)"
    print(f"{label:24s} {check['seconds']:8.1f}")

# ngspice's own elapsed time leaves out loading the models; the spec check's
# time above holds the whole of every run.
elapsed = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")
runs = sorted((folder / "spec").glob("*/*/run.log"))
print()
print(f"{'testbench run':32s} {'ngspice s':>10s}")
for log in runs:
    found = elapsed.findall(log.read_text(errors="replace"))
    if not found:
        sys.exit(f"times: no finished run in {log.parent}")
    print(f"{log.parent.parent.name + '/' + log.parent.name:32s} {float(found[-1]):10.2f}")
print(f"{len(runs)} testbench runs in {report['checks']['spec']['seconds']:.1f} s of spec check")
