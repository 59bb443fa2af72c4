#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_breakdown.py    ENC of each device from a .noise raw file
# ---------------------------------------------------------------------------
"""Usage: noise_breakdown.py noise.raw PEAK_V_PER_E [TAU_S]

Reads an ngspice ASCII raw file of a .noise run at OUT written with the points-per-summary
argument, and the CR-RC peak for one electron; prints `enc_<element>_e = value` lines, largest
first, and the total. Contributions add in quadrature."""
import math
import sys


def read_raw(path):
    """Variables and real values of an ngspice ASCII raw file with one plot."""
    lines = open(path).read().split("\n")
    nvars = npoints = None
    names, i = [], 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for k in range(nvars):
                names.append(lines[i + 1 + k].split()[1])
            i += nvars
        elif line.startswith("Values:"):
            i += 1
            break
        i += 1
    if not names or npoints is None:
        sys.exit(f"{path}: not an ngspice ASCII raw file")
    words = " ".join(lines[i:]).split()
    data = {name: [] for name in names}
    pos = 0
    for _ in range(npoints):
        pos += 1  # point index
        for name in names:
            data[name].append(float(words[pos].split(",")[0]))
            pos += 1
    return data


def weighted(freq, dens, tau):
    """Integral of dens^2 |H|^2 over frequency, trapezoids, H the CR-RC of time constant tau."""
    total = 0.0
    for k in range(1, len(freq)):
        def term(j):
            x = (2 * math.pi * freq[j] * tau) ** 2
            return dens[j] ** 2 * x / (1 + x) ** 2
        total += 0.5 * (term(k) + term(k - 1)) * (freq[k] - freq[k - 1])
    return total


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    data = read_raw(sys.argv[1])
    peak = float(sys.argv[2])
    tau = float(sys.argv[3]) if len(sys.argv) > 3 else 100e-9
    freq = data["frequency"]
    rows = []
    for name, dens in data.items():
        parts = name.split(".")
        if not (name.startswith("onoise.") or name.startswith("onoise_r")) or len(parts) < 2:
            continue
        if parts[-1] in ("id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb"):
            continue
        if "_thermal" in name or "_1overf" in name:
            continue
        rows.append((math.sqrt(weighted(freq, dens, tau)) / peak, name))
    total = math.sqrt(weighted(freq, data["onoise_spectrum"], tau)) / peak
    for enc, name in sorted(rows, reverse=True):
        print(f"enc_{name.split('.', 1)[1]}_e = {enc:.2f}")
    print(f"enc_total_e = {total:.2f}")


main()
