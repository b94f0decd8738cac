#!/usr/bin/env python3
"""Limit-cycle mode counter of cicldoripple (product code).

Reads a transient trace of the comparator decision UP (with VBP and the keeper's frac bits) and
reports the settled limit-cycle mode over a measured window, as the specification, section 5,
and the architecture, section 5, define it:

  * UP is sampled once a clock cycle, at mid-period: s[i] = UP(t0 + (i + 1/2) T), i = 0..N-1,
    where t0 is a rising clock edge at the comparator and N >= 64.
  * lco_mode = mean interval between rising edges of s, in cycles, / 2.  A pure mode-m sequence
    (m ones, m zeros) reads m; one slip in the window reads above 1.
  * lco_median_mode = median interval / 2; lco_slips = cycles in which s did not toggle.
  * a stuck UP (fewer than two rising edges) reports half the window, N / 2.

It refuses (exit status 1, no figure) a missing, garbled or short trace, a window in which the
keeper stepped (frac changed) and a VBP drift above 1 mV over the window (mean of the last
quarter of the per-cycle mid-period samples minus that of the first quarter).

Trace format: the text that ngspice writes with `set wr_singlescale`, `set wr_vecnames` and
`wrdata FILE v(up) v(vbp) v(f0) v(f1) v(f2)`: a header line of names, then one row per time
point. Window arguments: --t0, --period, --cycles, --vdd; with --post they are read from the
file lco.args (key=value words) that the deck writes into its run folder ($SIGNOFF_DIR).
"""
import argparse
import math
import os
import statistics
import sys

MIN_CYCLES = 64
VBP_DRIFT_MAX_V = 1e-3
# A mid-period sample between these fractions of the supply is neither 0 nor 1: garbled.
LOW_FRAC, HIGH_FRAC = 0.3, 0.7


class TraceError(Exception):
    """The trace cannot give a figure."""


def read_trace(path):
    """Return {name: [values]} and the time column from an ngspice wrdata file."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise TraceError(f"cannot read trace {path}: {e.strerror}")
    if len(lines) < 3:
        raise TraceError(f"trace {path} is empty or has no data rows")
    names = [n.lower() for n in lines[0]]
    cols = {n: [] for n in names}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise TraceError(f"trace {path} line {k}: {len(row)} fields, header has {len(names)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise TraceError(f"trace {path} line {k}: not a number: {' '.join(row)}")
        for n, v in zip(names, vals):
            cols[n].append(v)
    time = cols.get("time")
    if time is None:
        raise TraceError(f"trace {path} has no time column")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise TraceError(f"trace {path}: time is not increasing")
    return time, cols


def column(cols, key):
    """The column whose name is key or v(key)."""
    for n in (key, f"v({key})"):
        if n in cols:
            return cols[n]
    raise TraceError(f"trace has no column {key}")


def sample(time, values, t):
    """Linear interpolation of values at time t (t inside the trace)."""
    lo, hi = 0, len(time) - 1
    if t < time[lo] or t > time[hi]:
        raise TraceError(f"sample time {t:.4g} s lies outside the trace")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = time[lo], time[hi]
    w = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
    return values[lo] + w * (values[hi] - values[lo])


def to_bits(levels, vdd, what):
    bits = []
    for i, v in enumerate(levels):
        if v >= HIGH_FRAC * vdd:
            bits.append(1)
        elif v <= LOW_FRAC * vdd:
            bits.append(0)
        else:
            raise TraceError(f"{what} sample {i} is {v:.3f} V, neither 0 nor 1 (supply {vdd} V)")
    return bits


def mode_of_bits(bits):
    """(lco_mode, median mode, slips) of a decision sequence, one bit a cycle."""
    n = len(bits)
    rises = [i for i in range(1, n) if bits[i - 1] == 0 and bits[i] == 1]
    slips = sum(1 for i in range(1, n) if bits[i] == bits[i - 1])
    if len(rises) < 2:
        return n / 2, n / 2, slips
    intervals = [b - a for a, b in zip(rises, rises[1:])]
    return statistics.mean(intervals) / 2, statistics.median(intervals) / 2, slips


def measure(time, cols, t0, period, cycles, vdd):
    if cycles < MIN_CYCLES:
        raise TraceError(f"window of {cycles} cycles is shorter than {MIN_CYCLES}")
    if not (period > 0 and vdd > 0 and t0 >= 0):
        raise TraceError("period and supply must be positive, t0 not negative")
    t_end = t0 + cycles * period
    if time[-1] < t_end:
        raise TraceError(f"trace ends at {time[-1]:.4g} s, before the window's end {t_end:.4g} s")
    ts = [t0 + (i + 0.5) * period for i in range(cycles)]
    up = to_bits([sample(time, column(cols, "up"), t) for t in ts], vdd, "UP")
    vbp = [sample(time, column(cols, "vbp"), t) for t in ts]
    frac_bits = [to_bits([sample(time, column(cols, f"f{k}"), t) for t in ts], vdd, f"frac{k}")
                 for k in range(3)]
    frac = [sum(fb[i] for fb in frac_bits) for i in range(cycles)]
    steps = sum(1 for a, b in zip(frac, frac[1:]) if a != b)
    if steps:
        raise TraceError(f"the keeper stepped {steps} times in the window (frac {frac[0]} to {frac[-1]})")
    q = max(1, cycles // 4)
    drift = statistics.mean(vbp[-q:]) - statistics.mean(vbp[:q])
    if abs(drift) > VBP_DRIFT_MAX_V:
        raise TraceError(f"VBP drifted {drift * 1e3:.3f} mV over the window (limit 1 mV)")
    mode, median, slips = mode_of_bits(up)
    return {
        "lco_mode": mode,
        "lco_median_mode": median,
        "lco_slips": slips,
        "lco_ones": sum(up),
        "keeper_steps": steps,
        "frac": frac[-1],
        "vbp_drift_mv": drift * 1e3,
    }


def read_args_file(path):
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise TraceError(f"cannot read window file {path}: {e.strerror}")
    out = {}
    for w in words:
        if "=" not in w:
            raise TraceError(f"window file {path}: unparsed word {w!r}")
        k, v = w.split("=", 1)
        try:
            out[k] = float(v)
        except ValueError:
            raise TraceError(f"window file {path}: {k} is not a number: {v!r}")
    for k in ("t0", "period", "cycles", "vdd"):
        if k not in out:
            raise TraceError(f"window file {path} lacks {k}")
    if out["cycles"] != int(out["cycles"]):
        raise TraceError(f"window file {path}: cycles is not a whole number")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("trace", nargs="?", help="wrdata trace (default with --post: lco_trace.txt)")
    ap.add_argument("--post", action="store_true",
                    help="run as the reg bench's post script, in $SIGNOFF_DIR")
    ap.add_argument("--t0", type=float)
    ap.add_argument("--period", type=float)
    ap.add_argument("--cycles", type=int)
    ap.add_argument("--vdd", type=float)
    a = ap.parse_args(argv)
    try:
        if a.post:
            d = os.environ.get("SIGNOFF_DIR")
            if not d:
                raise TraceError("--post needs SIGNOFF_DIR")
            w = read_args_file(os.path.join(d, "lco.args"))
            trace = a.trace or os.path.join(d, "lco_trace.txt")
            t0, period, cycles, vdd = w["t0"], w["period"], int(w["cycles"]), w["vdd"]
        else:
            if None in (a.trace, a.t0, a.period, a.cycles, a.vdd):
                raise TraceError("give TRACE --t0 --period --cycles --vdd, or --post")
            trace, t0, period, cycles, vdd = a.trace, a.t0, a.period, a.cycles, a.vdd
        time, cols = read_trace(trace)
        res = measure(time, cols, t0, period, cycles, vdd)
    except TraceError as e:
        print(f"lco: no figure: {e}", file=sys.stderr)
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) and not math.isnan(v) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
