"""plots: the datasheet's waveform plots from the runs of reg, step and startup.

Usage: python3 tools/plots.py REG_RUN STEP_RUN STARTUP_RUN OUT_DIR
Each run folder is one that `signoff sim` or `signoff run` left (reg at tt and 1 mA, step and
startup at tt), whose deck wrote vout_trace.txt. Writes ripple_1ma.png, load_step.png and
startup.png into OUT_DIR, each naming its run in the PNG's metadata.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VREF = 0.9
TPER = 20e-9


def trace(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
        rows = [list(map(float, line.split())) for line in f if line.strip()]
    if not rows or any(len(r) != len(names) for r in rows):
        raise SystemExit(f"plots: {path} is empty or garbled")
    return {n: [r[i] for r in rows] for i, n in enumerate(names)}


def save(fig, out, run):
    meta = {"Title": os.path.basename(out), "Source": f"tools/plots.py from {run} (comparator and branch extracted)"}
    fig.savefig(out, dpi=100, metadata=meta)
    plt.close(fig)


def ripple(run, out):
    d = trace(os.path.join(run, "vout_trace.txt"))
    # the last 8 cycles of the measured window (it ends 60 ns + 214 cycles after t = 0)
    t1 = 60e-9 + 214 * TPER
    t0 = t1 - 8 * TPER
    idx = [i for i, t in enumerate(d["time"]) if t0 <= t <= t1]
    t = [(d["time"][i] - t0) * 1e9 for i in idx]
    v = [(d["v(vout)"][i] - VREF) * 1e3 for i in idx]
    up = [d["v(xdut.up)"][i] for i in idx]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1]})
    a1.plot(t, v, lw=1)
    a1.set_ylabel("VOUT - VREF (mV)")
    a1.set_title("1 mA, tt: mode-1 limit cycle (reg, core extracted)")
    a1.grid(True, lw=0.3)
    a2.plot(t, up, lw=1, color="C1")
    a2.set_ylabel("UP (V)")
    a2.set_xlabel("time (ns)")
    a2.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, out, run)


def step(run, out):
    d = trace(os.path.join(run, "vout_trace.txt"))
    ts = 2.66e-6
    idx = [i for i, t in enumerate(d["time"]) if ts - 0.3e-6 <= t <= ts + 1e-6]
    t = [(d["time"][i] - ts) * 1e9 for i in idx]
    v = [(d["v(vout)"][i] - VREF) * 1e3 for i in idx]
    fig, a = plt.subplots(figsize=(6, 3))
    a.plot(t, v, lw=0.8)
    a.axvline(0, color="k", lw=0.5, ls=":")
    a.set_xlabel("time after the step (ns)")
    a.set_ylabel("VOUT - VREF (mV)")
    a.set_title("load step 1.0 to 1.2 mA in 20 ns, tt (step, core extracted)")
    a.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, out, run)


def startup(run, out):
    d = trace(os.path.join(run, "vout_trace.txt"))
    t = [x * 1e6 for x in d["time"]]
    fig, a = plt.subplots(figsize=(6, 3))
    a.plot(t, d["v(vout)"], lw=0.8, label="VOUT")
    a.plot(t, d["v(xdut.vbp)"], lw=0.8, label="VBP")
    a.axvline(2.0, color="k", lw=0.5, ls=":")
    a.set_xlabel("time from power-up (us); RST_N released at 2 us")
    a.set_ylabel("V")
    a.set_title("start-up from rest, 900 ohm load, tt (startup, core extracted)")
    a.legend(loc="lower right")
    a.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, out, run)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 tools/plots.py REG_RUN STEP_RUN STARTUP_RUN OUT_DIR")
    outdir = sys.argv[4]
    jobs = [(ripple, sys.argv[1], "ripple_1ma.png"),
            (step, sys.argv[2], "load_step.png"),
            (startup, sys.argv[3], "startup.png")]
    for fn, run, name in jobs:
        if not os.path.isfile(os.path.join(run, "vout_trace.txt")):
            raise SystemExit(f"plots: no vout_trace.txt in {run}")
        fn(run, os.path.join(outdir, name))
        print(f"plots: {name} from {run}")


if __name__ == "__main__":
    main()
