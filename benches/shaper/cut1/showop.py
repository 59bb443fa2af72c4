#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# showop.py    table of device currents from an ngspice show all
# ---------------------------------------------------------------------------
import re
import sys

fields = ("id", "gm", "vgs", "vds", "vth", "vdsat")
table = {}
names = []
for line in open(sys.argv[1]):
    words = line.split()
    if not words:
        continue
    if words[0] == "device":
        names = words[1:]
        continue
    if words[0] in fields and names and len(words) == len(names) + 1:
        for name, value in zip(names, words[1:]):
            table.setdefault(name, {})[words[0]] = float(value)
pattern = re.compile(sys.argv[2] if len(sys.argv) > 2 else ".")
for name in sorted(table):
    if pattern.search(name) and "id" in table[name]:
        row = table[name]
        print(f"{name[:28]:28s} id={row['id']*1e9:9.2f}n gm={row.get('gm',0)*1e9:9.1f}n "
              f"vgs={row.get('vgs',0):6.3f} vds={row.get('vds',0):6.3f} vth={row.get('vth',0):6.3f}")
