#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noisedev.py    largest device contributions to the output noise
# ---------------------------------------------------------------------------
import re
import sys

rows = []
for line in open(sys.argv[1]):
    match = re.match(r"\s*onoise_total\.(\S+)\s*=\s*(\S+)", line)
    if match and re.search(r"(nfet_01v8|pfet_01v8|x0\.brb\w*|xrb_\d+)$", match.group(1)):
        rows.append((float(match.group(2)), match.group(1)))
rows.sort(reverse=True)
total = sum(v * v for v, _ in rows) ** 0.5
print(f"sum of device contributions {total*1e6:.1f} uV")
for value, name in rows[: int(sys.argv[2]) if len(sys.argv) > 2 else 12]:
    print(f"{value*1e6:8.1f} uV  {100*value*value/total/total:5.1f} %  {name}")
