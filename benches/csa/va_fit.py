# ---------------------------------------------------------------------------
# va_fit.py    csa.va dynamic parameters from the cell's pulses
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

ELECTRON = 1.602176634e-19
CHARGES = ((4000, "out_4ke.txt", "6u"), (20000, "out_20ke.txt", "20u"))

RISE = ("tau_dominant", "tau_second", "deficit")
RECOVERY = ("c_tail", "c_mirror", "v_pair", "v_mirror")
UNIT = {"tau_dominant": 1e-9, "tau_second": 1e-9, "deficit": 1e-2,
        "c_tail": 1e-15, "c_mirror": 1e-15, "v_pair": 1e-3, "v_mirror": 1e-3}
START = {"tau_dominant": 10.0, "tau_second": 3.0, "deficit": 1.0,
         "c_tail": 20.0, "c_mirror": 30.0, "v_pair": 35.0, "v_mirror": 35.0}
STEP = {"tau_dominant": 2.0, "tau_second": 1.0, "deficit": 0.5,
        "c_tail": 5.0, "c_mirror": 10.0, "v_pair": 5.0, "v_mirror": 5.0}


def read_wave(path):
    """Return time and cell OUT from a wrdata file of the va bench."""
    if not os.path.isfile(path):
        sys.exit(f"va_fit: {path}: no such file (run the va bench first)")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as err:
        sys.exit(f"va_fit: {path}: does not parse: {err}")
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 100:
        sys.exit(f"va_fit: {path}: expected rows of time and OUT, found shape {data.shape}")
    return data[:, 0], data[:, 1]


def simulate(osdi, params, electrons, stop, work, tag):
    """Run the model alone for one charge; return time and OUT."""
    fixed = " ".join(f"{k}={v:.6g}" for k, v in sorted(params.items()))
    current = electrons * ELECTRON / 1e-9
    deck = os.path.join(work, tag + ".sp")
    wave = os.path.join(work, tag + ".txt")
    with open(deck, "w") as f:
        f.write(f"""* csa.va alone
vdd  vdd   0 1.8
vbl  VBL   0 0.8
vinj INJ   0 0.9
vbp  VBP   0 0.67
vbn  VBN   0 1.13
vcn  VCN   0 1.33
vcp  VCP   0 0.47
vfb  VFB   0 1.09
nva  IN OUT INJ VBL VBP VBN VCN VCP VFB vdd 0 csa_model
.model csa_model csa_va {fixed}
cd   IN    0 200f
cl   OUT   0 20f
iq   IN    0 pwl(0 0 20n 0 20.1n {current:.6g} 21n {current:.6g} 21.1n 0)
.options rshunt=1e12 reltol=1e-4 abstol=1e-14
.control
pre_osdi {osdi}
tran 0.1n {stop} 0 2n
set wr_singlescale
wrdata {wave} v(OUT)
.endc
.end
""")
    if os.path.exists(wave):
        os.remove(wave)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, env=env)
    if run.returncode != 0 or not os.path.isfile(wave):
        sys.exit(f"va_fit: ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(wave)
    return data[:, 0], data[:, 1]


def rise_cost(cell, model):
    """Squared error of the 4 ke- edge, 20 to 150 ns, over the amplitude squared."""
    t, v = cell
    tm, vm = model
    window = (t > 20e-9) & (t < 150e-9)
    base = v[t < 19e-9][-1]
    amp = v[window].max() - base
    fit = np.interp(t[window], tm, vm) - vm[0]
    return float(np.mean((fit - (v[window] - base)) ** 2) / amp ** 2)


def recovery_cost(cell, model):
    """Squared error after 0.2 us, over the amplitude squared."""
    t, v = cell
    tm, vm = model
    window = t > 0.2e-6
    base = v[t < 19e-9][-1]
    amp = np.abs(v[window] - base).max()
    fit = np.interp(t[window], tm, vm) - vm[0]
    return float(np.mean((fit - (v[window] - base)) ** 2) / amp ** 2)


def nelder_mead(cost, start, step, count):
    """Minimise cost from start in count iterations; return point and cost."""
    n = len(start)
    points = [start] + [start + np.eye(n)[i] * step[i] for i in range(n)]
    values = [cost(p) for p in points]
    for _ in range(count):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0]] + [points[0] + 0.5 * (p - points[0]) for p in points[1:]]
                values = [values[0]] + [cost(p) for p in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit(osdi, cells, fixed, count, work):
    """Fit the rise, then the recovery, then the rise again; return parameters and costs."""
    params = dict(fixed)
    params.update({k: START[k] * UNIT[k] for k in RISE + RECOVERY})
    costs = {}

    def stage(names, judge):
        def cost(x):
            if np.any(x <= 0):
                return 1e9
            trial = dict(params)
            trial.update({k: x[i] * UNIT[k] for i, k in enumerate(names)})
            total = 0.0
            for electrons, name, stop in CHARGES:
                if judge is rise_cost and electrons != 4000:
                    continue
                model = simulate(osdi, trial, electrons, stop, work, f"q{electrons}")
                total += judge(cells[electrons], model)
            return total
        start = np.array([params[k] / UNIT[k] for k in names])
        step = np.array([STEP[k] for k in names])
        best, value = nelder_mead(cost, start, step, count)
        params.update({k: best[i] * UNIT[k] for i, k in enumerate(names)})
        return value

    costs["rise"] = stage(RISE, rise_cost)
    costs["recovery"] = stage(RECOVERY, recovery_cost)
    costs["rise"] = stage(RISE, rise_cost)
    return params, costs


def main():
    parser = argparse.ArgumentParser(description="fit csa.va to the cell's pulses")
    parser.add_argument("--run", default="build/signoff/csa/spec/va/tt",
                        help="folder of a va bench run (out_4ke.txt, out_20ke.txt)")
    parser.add_argument("--osdi", default="build/osdi/csa.osdi")
    parser.add_argument("--iterations", type=int, default=60)
    parser.add_argument("--set", action="append", default=[],
                        help="fixed model parameter NAME=VALUE")
    args = parser.parse_args()
    if not os.path.isfile(args.osdi):
        sys.exit(f"va_fit: {args.osdi}: no such file (run make)")
    fixed = {}
    for item in args.set:
        name, _, value = item.partition("=")
        try:
            fixed[name] = float(value)
        except ValueError:
            sys.exit(f"va_fit: --set {item}: not NAME=NUMBER")
    cells = {electrons: read_wave(os.path.join(args.run, name))
             for electrons, name, _ in CHARGES}
    with tempfile.TemporaryDirectory() as work:
        params, costs = fit(os.path.abspath(args.osdi), cells, fixed, args.iterations, work)
    for k in RISE + RECOVERY:
        print(f"{k} = {params[k]:.4g}")
    for k, v in costs.items():
        print(f"{k}_rms_pct = {100 * np.sqrt(v):.3g}")


if __name__ == "__main__":
    main()
